# ---------------------------------------------------------------------------
# test_rtl.py      sequencer tests and their planted fault
# ---------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULTS = [ROOT / "tests" / "faults" / "set_into_csl.patch"]
COPIED = ["Makefile", "rtl", "ruttrimsense", "model", "tests/rtl", "tests/faults"]


def run_make(root, target):
    return subprocess.run(["make", "-C", str(root), target], capture_output=True, text=True)


def copy_project(destination):
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, destination / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, destination / name)


def test_reset_test_passes():
    result = run_make(ROOT, "test-rtl")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "reset_unknown_outputs = 0" in result.stdout
    assert " 0 failed" in result.stdout


def bench_failures(output):
    found = re.findall(r"^bench_failures = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


def test_sequencer_bench_passes():
    result = run_make(ROOT, "test-rtl")
    assert result.returncode == 0, result.stdout + result.stderr
    assert bench_failures(result.stdout) == 0
    assert "FAIL" not in result.stdout


def test_sequencer_builds_for_cosim():
    result = run_make(ROOT, "rtl")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (ROOT / "build" / "rtl" / "sequencer.vvp").is_file()


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_planted_fault_is_caught(patch, tmp_path):
    assert patch.read_text().lower().startswith("deliberate test bug")
    copy_project(tmp_path)
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    result = run_make(tmp_path, "test-rtl")
    assert result.returncode != 0
    assert "FAIL" in result.stdout
    assert "SET and CSL high together" in result.stdout
    assert bench_failures(result.stdout) > 0

    # the signoff bench's command still prints its figures
    figures = run_make(tmp_path, "logic-figures")
    assert figures.returncode == 0, figures.stdout + figures.stderr
    assert bench_failures(figures.stdout) > 0


def test_logic_figures_need_both_figures(tmp_path):
    copy_project(tmp_path)
    (tmp_path / "model" / "params").mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["make", "-C", str(tmp_path), "logic-figures",
                             "MODEL_PARAMS=model/params/nokit.txt"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "bench_failures" not in result.stdout

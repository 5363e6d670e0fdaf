# ---------------------------------------------------------------------------
# test_model.py      column model against its own equations
# ---------------------------------------------------------------------------

import math
import pathlib
import subprocess

import pytest

from ruttrimsense import phases

ROOT = pathlib.Path(__file__).resolve().parent.parent
KNOWN = ROOT / "tests" / "cases" / "model_known_answer.txt"
BENCH = ROOT / "build" / "rtl" / "model_sense_tb.vvp"

# The sense testbench starts its first access at 11.25 ns, and its inputs
# cross 50 % half way through a 50 ps edge.
FIRST_START_NS = 11.275
ACCESS_NS = phases.ACCESS_HALF_TICKS * phases.HALF_TICK_NS


# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def sense_bench():
    built = subprocess.run(["make", "-C", str(ROOT), "build/rtl/model_sense_tb.vvp"],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return BENCH


def read_values(text):
    values = {}
    for line in text.splitlines():
        line = line.split("#")[0].strip()
        if line:
            name, value = line.split()
            values[name] = float(value)
    return values


def write_params(folder, text):
    path = folder / "params.txt"
    path.write_text(text)
    return path


def run(bench, params, *options):
    return subprocess.run(["vvp", "-n", str(bench), f"+model_params={params}", *options],
                          capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name.strip(), []).append(float(value))
    return found


def expected(values, cell_volts):
    """Sense time, resolve time and bit of each read, from the model's equations."""
    half = phases.HALF_TICK_NS
    wl_rise, _ = phases.PHASES["wl"]
    csl_rise, _ = phases.PHASES["csl"]
    residual = 0.0
    results = []
    for access, start_volts in enumerate(cell_volts):
        wl_half_ns = FIRST_START_NS + access * ACCESS_NS + wl_rise * half + values["wl_delay_ns"]

        # cells preset at the start of the run
        age_us = wl_half_ns * 1e-3
        if start_volts > values["vblp"]:
            cell = max(values["vblp"], start_volts - values["droop_one_v_per_us"] * age_us)
        else:
            cell = min(values["vblp"], start_volts + values["droop_zero_v_per_us"] * age_us)
        split = values["transfer_ratio"] * (cell - values["vblp"]) + values["wl_coupling_v"] + residual
        offset = values["offset_mean_v"]
        log_term = math.log(1.0 / max(abs(split - offset), 1e-6))
        resolve_ns = values["resolve_base_ns"] + values["resolve_slope_ns"] * log_term
        io_ns = values["io_base_ns"] + values["io_slope_ns"] * log_term
        sense_time_ns = ((csl_rise - wl_rise) * half + values["csl_delay_ns"] - values["wl_delay_ns"]
                         + io_ns)
        bit = int(split > offset)
        results.append((sense_time_ns, resolve_ns, bit))
        residual = values["eq_residual_v"] if bit else -values["eq_residual_v"]
    return results


def check_known_answer(bench, folder, text):
    values = read_values(text)
    result = run(bench, write_params(folder, text), "+no_mismatch")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    want = expected(values, [0.9 * values["vdd"], 0.1 * values["vdd"]])
    assert found["sense_time_ns"] == pytest.approx([w[0] for w in want], rel=0.01)
    assert found["resolve_ns"] == pytest.approx([w[1] for w in want], rel=0.01)
    assert found["read_bit"] == [w[2] for w in want]
    return found


# ---------------------------------------------------------------------------
# known answers
# ---------------------------------------------------------------------------
def test_resolve_and_sense_times_follow_the_equations(sense_bench, tmp_path):
    found = check_known_answer(sense_bench, tmp_path, KNOWN.read_text())

    # split 0.09 V against a 5 mV offset for the 1
    assert found["resolve_ns"][0] == pytest.approx(0.5 + 0.4 * math.log(1 / 0.085), rel=0.01)
    assert found["read_bit"] == [1, 0]


def test_offset_past_the_split_misreads(sense_bench, tmp_path):
    text = KNOWN.read_text().replace("offset_mean_v        0.005", "offset_mean_v        0.095")
    found = check_known_answer(sense_bench, tmp_path, text)
    assert found["read_bit"] == [0, 0]


def test_droop_moves_both_cells_towards_vblp(sense_bench, tmp_path):
    text = KNOWN.read_text()
    text = text.replace("droop_one_v_per_us   0.0", "droop_one_v_per_us   2.0")
    text = text.replace("droop_zero_v_per_us  0.0", "droop_zero_v_per_us  2.0")
    drooped = check_known_answer(sense_bench, tmp_path, text)
    fresh = figures(run(sense_bench, KNOWN, "+no_mismatch").stdout)
    assert drooped["resolve_ns"][0] > fresh["resolve_ns"][0]
    assert drooped["resolve_ns"][1] > fresh["resolve_ns"][1]


# ---------------------------------------------------------------------------
# broken parameter files
# ---------------------------------------------------------------------------
BROKEN = {
    "missing": lambda text: text.replace("io_slope_ns          0.3\n", ""),
    "unknown": lambda text: text + "bitline_cap_ff       310\n",
    "garbled": lambda text: text.replace("transfer_ratio       0.25", "transfer_ratio       0.2S"),
    "not_a_number": lambda text: text.replace("vblp                 0.5", "vblp                 half"),
    "third_field": lambda text: text.replace("vdd                  1.0", "vdd                  1.0 V"),
    "twice": lambda text: text + "vdd                  1.2\n",
}


@pytest.mark.parametrize("damage", BROKEN, ids=list(BROKEN))
def test_broken_parameter_file_fails(sense_bench, tmp_path, damage):
    text = KNOWN.read_text()
    broken = BROKEN[damage](text)
    assert broken != text
    result = run(sense_bench, write_params(tmp_path, broken), "+no_mismatch")
    assert result.returncode != 0
    assert "sense_time_ns" not in result.stdout


def test_missing_parameter_file_fails(sense_bench, tmp_path):
    result = run(sense_bench, tmp_path / "absent.txt", "+no_mismatch")
    assert result.returncode != 0
    assert "sense_time_ns" not in result.stdout


def test_resolve_only_run_needs_no_io_law(sense_bench, tmp_path):
    text = "\n".join(line for line in KNOWN.read_text().splitlines() if not line.startswith("io_"))
    params = write_params(tmp_path, text + "\n")
    result = run(sense_bench, params, "+no_mismatch", "+no_io_law")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert "sense_time_ns" not in found
    assert found["read_bit"] == [1.0, 0.0]
    full = figures(run(sense_bench, KNOWN, "+no_mismatch").stdout)
    assert found["resolve_ns"] == pytest.approx(full["resolve_ns"])
    assert run(sense_bench, params, "+no_mismatch").returncode != 0

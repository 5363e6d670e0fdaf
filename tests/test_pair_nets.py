# ---------------------------------------------------------------------------
# test_pair_nets.py      pair-net table of the extracted core
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

from ruttrimsense import pair_nets

CASES = pathlib.Path(__file__).parent / "cases"


def table(name):
    return {row["net"]: row for row in pair_nets.rows(pair_nets.read((CASES / name).read_text()))}


# ---------------------------------------------------------------------------
# known answers
# ---------------------------------------------------------------------------
def test_totals_sum_every_capacitor_on_a_net():
    rows = table("pair_nets_known.spice")
    assert rows["xsa_xt"]["total"] == pytest.approx(1.0 + 0.2 + 0.4 + 0.05 + 0.5)
    assert rows["xsa_xc"]["total"] == pytest.approx(1.5 + 0.3 + 0.4 + 0.07)
    assert rows["xsa_yt"]["total"] == pytest.approx(0.05 + 0.11 + 0.6)
    assert rows["bl"]["total"] == pytest.approx(2.0 + 0.8)


def test_true_and_complement_keep_their_own_values():
    rows = table("pair_nets_known.spice")
    assert rows["xsa_xt"]["trim"] == pytest.approx(0.2)
    assert rows["xsa_xc"]["trim"] == pytest.approx(0.3)
    assert rows["xsa_yt"]["set"] == pytest.approx(0.11)
    assert rows["xsa_yc"]["set"] == pytest.approx(0.13)
    assert rows["bl"]["lat_en"] == pytest.approx(0.8)
    assert rows["bl"]["lat_en_b"] == 0.0
    assert rows["blb"]["lat_en_b"] == pytest.approx(0.9)


def test_pair_and_own_output_couplings():
    rows = table("pair_nets_known.spice")
    assert rows["xsa_xt"]["pair"] == rows["xsa_xc"]["pair"] == pytest.approx(0.4)
    assert rows["xsa_yt"]["pair"] == pytest.approx(0.6)
    assert rows["xsa_xt"]["own_output"] == pytest.approx(0.05)
    assert rows["xsa_xc"]["own_output"] == pytest.approx(0.07)
    assert rows["xsa_yt"]["own_output"] is None


def test_rows_put_true_beside_complement():
    nets = [row["net"] for row in pair_nets.rows(pair_nets.read((CASES / "pair_nets_known.spice").read_text()))]
    assert nets == ["xsa_xt", "xsa_xc", "xsa_yt", "xsa_yc", "bl", "blb"]


def test_a_swapped_pair_is_caught():
    text = (CASES / "pair_nets_known.spice").read_text()
    swapped = text.replace("xsa_xt", "@").replace("xsa_xc", "xsa_xt").replace("@", "xsa_xc")
    rows = {row["net"]: row for row in pair_nets.rows(pair_nets.read(swapped))}
    assert rows["xsa_xt"]["trim"] == pytest.approx(0.3)
    assert rows["xsa_xt"]["trim"] != table("pair_nets_known.spice")["xsa_xt"]["trim"]


def test_suffixed_and_plain_values_agree():
    assert pair_nets.farads("0.8f") == pytest.approx(0.8e-15)
    assert pair_nets.farads("8e-16") == pytest.approx(0.8e-15)


# ---------------------------------------------------------------------------
# bad inputs fail
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["pair_nets_garbled.spice", "pair_nets_short_line.spice",
                                  "pair_nets_missing_net.spice"])
def test_bad_netlists_fail(name):
    with pytest.raises(pair_nets.NetlistError):
        pair_nets.read((CASES / name).read_text())


def test_empty_netlist_fails():
    with pytest.raises(pair_nets.NetlistError):
        pair_nets.read("* nothing\n")


def test_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ruttrimsense.pair_nets", str(tmp_path / "absent.spice")],
                          capture_output=True, text=True, cwd=pathlib.Path(__file__).parents[1])
    assert done.returncode != 0
    assert "pair_nets" in done.stderr


def test_command_prints_the_table():
    done = subprocess.run([sys.executable, "-m", "ruttrimsense.pair_nets", str(CASES / "pair_nets_known.spice")],
                          capture_output=True, text=True, cwd=pathlib.Path(__file__).parents[1])
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[1].split()[:2] == ["net", "total"]
    assert [line.split()[0] for line in lines[2:]] == ["xsa_xt", "xsa_xc", "xsa_yt", "xsa_yc", "bl", "blb"]

# ---------------------------------------------------------------------------
# test_plots.py      datasheet plot script's readers and phase traces
# ---------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

from ruttrimsense import phases

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("make_plots", ROOT / "doc" / "plots" / "make_plots.py")
make_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_plots)


def spreads_of(path):
    return make_plots.offset_spreads(make_plots.read_values(path))


# ---------------------------------------------------------------------------
# offset figures
# ---------------------------------------------------------------------------
def test_known_offsets():
    spreads = spreads_of(CASES / "offset_values.csv")
    assert list(spreads) == ["tt", "ss_cold"]
    assert spreads["tt"]["after"] == (-1.0, 5.0, 30)
    assert spreads["ss_cold"]["before"] == (-20.0, 26.0, 30)
    assert make_plots.spread_figure(*spreads["ss_cold"]["after"][:2]) == pytest.approx(10.2)
    assert make_plots.spread_figure(*spreads["tt"]["before"][:2]) == pytest.approx(24.5)


def test_spread_takes_the_larger_end_in_both_orders():
    assert make_plots.spread_figure(-24.5, 18.5) == pytest.approx(24.5)
    assert make_plots.spread_figure(18.5, -24.5) == pytest.approx(24.5)
    assert make_plots.spread_figure(-3.0, 10.2) == pytest.approx(10.2)
    assert make_plots.spread_figure(10.2, -3.0) == pytest.approx(10.2)


def test_worst_corner_in_both_orders():
    spreads = spreads_of(CASES / "offset_values.csv")
    reversed_spreads = dict(reversed(list(spreads.items())))
    assert make_plots.worst_corner(spreads) == "ss_cold"
    assert make_plots.worst_corner(reversed_spreads) == "ss_cold"
    assert make_plots.worst_corner(spreads, "before") == "ss_cold"
    assert make_plots.worst_corner(reversed_spreads, "before") == "ss_cold"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(make_plots.PlotError, match="no values file"):
        make_plots.read_values(tmp_path / "values.csv")


def test_garbled_values_file_fails():
    with pytest.raises(make_plots.PlotError, match="line 5"):
        make_plots.read_values(CASES / "offset_values_garbled.csv")


@pytest.mark.parametrize("old, new, message", [
    ("10.2,mV", "ten,mV", "not a number"),
    ("10.2,mV", "nan,mV", "not finite"),
    ("row,where,value", "row,place,value", "columns missing"),
    ("ss_cold, 3sigma of 30 samples\",10.2", "ss_cold\",10.2", "is not 'CORNER"),
    ("10.2,mV", "10.2,V", "expected mV"),
])
def test_damaged_values_fail(tmp_path, old, new, message):
    text = (CASES / "offset_values.csv").read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(make_plots.PlotError, match=message):
        spreads_of(path)


def test_missing_offset_figures_fail(tmp_path):
    lines = (CASES / "offset_values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"

    path.write_text("\n".join(line for line in lines if "ss_cold" not in line or "before" not in line) + "\n")
    with pytest.raises(make_plots.PlotError, match="offset_before_trim has no figure"):
        spreads_of(path)

    path.write_text("\n".join(line for line in lines if line != lines[2]) + "\n")
    with pytest.raises(make_plots.PlotError, match="1 values"):
        spreads_of(path)

    path.write_text("\n".join(line for line in lines if "offset_" not in line or "stretch" in line) + "\n")
    with pytest.raises(make_plots.PlotError, match="no offset_after_trim"):
        spreads_of(path)


def test_offset_limit_is_the_locked_one():
    assert make_plots.offset_limit() == 12


# ---------------------------------------------------------------------------
# phase traces
# ---------------------------------------------------------------------------
def test_high_intervals():
    assert make_plots.high_intervals(9, 10, 16) == [(9, 10)]
    assert make_plots.high_intervals(14, 8, 16) == [(0, 8), (14, 16)]
    assert make_plots.high_intervals(5, 5, 16) == []


def test_every_phase_is_drawn():
    drawn = {name for _, read, write in make_plots.TIMING_ROWS for name in (read, write) if name}
    assert drawn == set(phases.PHASES)


def test_trace_joins_accesses_and_starts_high_at_zero():
    times, levels = make_plots.step_trace([(0, 8), (14, 16), (16, 24), (30, 32)], 32)
    assert (times[0], levels[0]) == (0, 1)
    assert list(zip(times, levels)).count((16, 0)) == 0
    assert levels[-1] == 1


# ---------------------------------------------------------------------------
# read waveform
# ---------------------------------------------------------------------------
def test_waveform_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time  v(io)  v(iob)\n 0.0  1.2  1.2\n 1e-9  1.1  0.2\n")
    assert make_plots.read_waveform_table(path) == {"time": [0.0, 1e-9], "v(io)": [1.2, 1.1], "v(iob)": [1.2, 0.2]}

    path.write_text(" time  v(io)  v(iob)\n 0.0  1.2  1.2\n 1e-9  1.1\n")
    with pytest.raises(make_plots.PlotError, match="2 fields"):
        make_plots.read_waveform_table(path)

    with pytest.raises(make_plots.PlotError, match="no waveform file"):
        make_plots.read_waveform_table(tmp_path / "none.txt")


def test_rerun_deck_saves_before_and_writes_after_the_transient():
    deck = ".control\nsave v(a)\ntran 100p 10n 0 100p uic\nmeas tran x find v(a) at=1n\n.endc\n"
    lines = make_plots.rerun_deck(deck, "save v(b)", "wrdata wave.txt v(b)").splitlines()
    assert lines.index("save v(b)") == lines.index("tran 100p 10n 0 100p uic") - 1
    assert lines.index("wrdata wave.txt v(b)") == lines.index("tran 100p 10n 0 100p uic") + 1
    with pytest.raises(make_plots.PlotError, match="no tran line"):
        make_plots.rerun_deck(".control\n.endc\n", "save v(b)", "")

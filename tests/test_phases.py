# ---------------------------------------------------------------------------
# test_phases.py      phase table and its generated files
# ---------------------------------------------------------------------------

import pathlib

from ruttrimsense import phases

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_generated_files_are_current():
    assert (ROOT / "rtl" / "phases.svh").read_text() == phases.svh_text()
    assert (ROOT / "benches" / "phases.inc").read_text() == phases.spice_text()


def overlap(first, second):
    (rise_a, fall_a), (rise_b, fall_b) = phases.PHASES[first], phases.PHASES[second]
    return max(rise_a, rise_b) < min(fall_a, fall_b)


def test_set_and_csl_never_overlap():
    assert not overlap("set", "csl")


def test_trim_and_sense_never_overlap():
    assert not overlap("trim", "sense")


def test_write_trims_after_its_sense():
    # a write holds SENSE, then trims in its last half tick, and a read may follow it directly
    rise, fall = phases.PHASES["sense_write"]
    assert rise == 0
    assert fall < phases.PHASES["trim_write"][0]
    assert phases.PHASES["trim_write"][1] == phases.ACCESS_HALF_TICKS
    assert phases.PHASES["sense"][1] < phases.ACCESS_HALF_TICKS


def test_write_eq_held_until_the_pair_has_latched():
    assert phases.PHASES["eq_write"][1] > phases.PHASES["sense_write"][0] + 2
    assert phases.PHASES["eq_write"][1] < phases.PHASES["wl"][0]


def test_wordline_after_trim_and_sense_after_wordline():
    assert phases.PHASES["trim"][1] < phases.PHASES["wl"][0] < phases.PHASES["sense"][0]
    assert phases.PHASES["wl"][1] < phases.PHASES["lat_en"][1]


def test_eq_falls_a_full_tick_before_trim():
    assert phases.PHASES["trim"][1] - phases.PHASES["eq"][1] >= 2


def test_precharge_off_around_csl():
    off_from, off_to = phases.PHASES["iopre"][1], phases.PHASES["iopre"][0]
    for name in ("csl", "csl_write"):
        csl_rise, csl_fall = phases.PHASES[name]
        assert off_from < csl_rise and off_to > csl_fall


def test_write_pull_downs_within_write_csl():
    wen_rise, wen_fall = phases.PHASES["wen"]
    csl_rise, csl_fall = phases.PHASES["csl_write"]
    assert csl_rise <= wen_rise and wen_fall <= csl_fall


def test_write_csl_before_latch():
    assert phases.PHASES["csl_write"][0] < phases.PHASES["lat_en"][0]


def test_edges_in_ns():
    assert phases.edges_ns("wl") == (8.75, 18.75)
    assert phases.edges_ns("trim") == (0.0, 7.5)


# ---------------------------------------------------------------------------
# sequencer output sources
# ---------------------------------------------------------------------------
def test_sequencer_points_follow_the_table():
    points = phases.sequencer_points("set", [False], 5.0, 0.05)
    rise, fall = (5.0 + edge * phases.HALF_TICK_NS for edge in phases.PHASES["set"])
    assert points == [(0.0, False), (rise, False), (rise + 0.05, True), (fall, True), (fall + 0.05, False)]


def test_sequencer_points_start_at_the_first_access_level():
    trim = phases.sequencer_points("trim", [False, False], 0.0, 0.05)
    assert trim[0] == (0.0, True)
    assert all(later > earlier for (earlier, _), (later, _) in zip(trim, trim[1:]))
    assert phases.sequencer_points("eq", [False], 0.0, 0.05)[0] == (0.0, True)


def test_sequencer_points_of_a_write_hold_no_set():
    assert phases.sequencer_points("set", [True], 5.0, 0.05) == [(0.0, False)]
    assert phases.sequencer_points("wen", [False], 5.0, 0.05) == [(0.0, False)]

# ---------------------------------------------------------------------------
# test_budget.py      error budget arithmetic
# ---------------------------------------------------------------------------

import statistics

import pytest

from ruttrimsense import budget, phases, spice


# known signal
# Cs 45 fF, Cbl 260 fF, 1.08 V, cell at 90 % of its rail: 63.7 mV before
# droop, coupling and imbalance
def test_signal_known_answer():
    assert budget.signal_mv(45e-15, 260e-15, 1.08, 0.90) == pytest.approx(63.7, abs=0.1)


def test_shortfall_taken_from_vdd_not_half():
    ratio = 45 / 305
    halved = 1e3 * ratio * (1.08 / 2 - 0.1 * 1.08 / 2)
    assert abs(budget.signal_mv(45e-15, 260e-15, 1.08, 0.90) - halved) > 7


def test_signal_loses_droop_coupling_and_imbalance():
    base = budget.signal_mv(70e-15, 310e-15, 1.08, 0.90)
    worse = budget.signal_mv(70e-15, 310e-15, 1.08, 0.90, droop_v=0.010, coupling_v=0.005, imbalance_v=0.002)
    ratio = 70 / 380
    assert base - worse == pytest.approx(1e3 * (ratio * 0.010 + 0.005 + 0.002), rel=1e-6)


# corner capacitor models
def test_fast_corner_takes_best_case_mim():
    table = budget.corners()
    assert table["ff_hot"]["cap"] == "bcs"
    area = budget.MIM_AREA_F_PER_UM2 * 6.85 ** 2
    edge = budget.mim_f(6.85, "typ") - area
    assert budget.mim_f(6.85, "bcs") == pytest.approx(0.9 * area + edge, rel=1e-9)
    assert budget.mim_f(6.85, "bcs") < 0.92 * budget.mim_f(6.85, "typ")


# drawn storage node
# 6.85 um MIM at typical is 70.38 fF of area and 1.10 fF of edge, plus 1.72 fF
# of extracted wiring that no capacitor corner scales
def test_storage_capacitance_known_answer():
    assert 1e15 * budget.storage_f(budget.DESIGN) == pytest.approx(73.20, abs=0.01)
    wiring = budget.storage_f(budget.DESIGN, "bcs") - budget.mim_f(6.85, "bcs")
    assert 1e15 * wiring == pytest.approx(1.72, rel=1e-9)


def test_rule_based_pitch():
    assert budget.cell_pitch_um() == pytest.approx(6.85 + 0.60)
    assert budget.bitline_length_um() == pytest.approx(128 * 7.45)


# offset expression
def test_residual_offset_plan_figures():
    # A near 20, k near 0.6 and 18 mV of trip mismatch leave about 3.1 mV
    assert 1e3 * budget.residual_offset_v(18e-3, 20, 0.6) == pytest.approx(3.16, abs=0.05)


def test_residual_grows_as_k_and_gain_fall():
    nominal = budget.residual_offset_v(18e-3, 20, 0.6)
    assert budget.residual_offset_v(18e-3, 20, 0.3) == pytest.approx(2 * nominal)
    assert budget.residual_offset_v(18e-3, 5, 0.6) > 2 * nominal


def test_miller_load_lowers_k():
    plain = budget.coupling_ratio(60e-15, 3e-15, 0.0, 20, 3e-15)
    loaded = budget.coupling_ratio(60e-15, 3e-15, 1e-15, 20, 3e-15)
    assert plain == pytest.approx(60 / 66)
    assert loaded == pytest.approx(60 / 87)


def test_history_term():
    assert budget.history_v(budget.DESIGN, 0.5) == pytest.approx(1.0e-3)


def test_half_ticks_round_up():
    assert budget.half_ticks_for(1.25e-9) == 1
    assert budget.half_ticks_for(1.26e-9) == 2
    assert budget.half_ticks_for(6.0e-9) == 5


# ngspice output
def test_parse_reads_values():
    assert spice.parse("leak_one = 1.5e-15\nsplit = -2\n") == {"leak_one": 1.5e-15, "split": -2.0}


def test_parse_fails_on_error_line():
    with pytest.raises(spice.SpiceError):
        spice.parse("Error: unknown subckt\nleak_one = 1e-15\n")


def test_parse_fails_on_empty_output():
    with pytest.raises(spice.SpiceError):
        spice.parse("Circuit: leak\nno. of data rows : 1\n")


def test_signal_items_use_the_corner_capacitor():
    figures = {"drain_f": 0.3e-15, "leak_one_a": 0.0, "leak_zero_a": 0.0, "eq_offset_v": 0.0, "eq_split_v": 0.0}
    table = budget.corners()
    fast = budget.signal_items(budget.DESIGN, table["ff_hot"], figures)
    typical = dict(table["ff_hot"], cap="typ")
    assert fast["cs_ff"] == pytest.approx(1e15 * budget.mim_f(6.85, "bcs") + 1.72)
    assert fast["signal_zero_mv"] < budget.signal_items(budget.DESIGN, typical, figures)["signal_zero_mv"] - 3


# untrimmed devices
def test_three_sigma_known_answer():
    # mean 1 mV, sample sigma sqrt(2) mV
    values = [-1e-3, 1e-3, 3e-3, 1e-3, 1e-3]
    assert budget.three_sigma(values) == pytest.approx(1e-3 + 3 * 1e-3 * 2 ** 0.5, rel=1e-9)
    assert budget.three_sigma([-v for v in values]) == pytest.approx(budget.three_sigma(values))


def test_three_sigma_needs_two_samples():
    with pytest.raises(statistics.StatisticsError):
        budget.three_sigma([1e-3])


def offset_figures(set_3sigma_v):
    return {"gm_s": 230e-6, "go_s": 8.3e-6, "cgs_f": 1.5e-15, "cgd_f": 0.3e-15,
            "trip_mismatch_3sigma_v": 22e-3, "set_3sigma_v": set_3sigma_v, "latch_3sigma_v": 30e-3}


def test_set_pair_referred_through_k_and_gain():
    corner = budget.corners()["tt"]
    items = budget.offset_items(budget.DESIGN, corner, offset_figures(20e-3))
    assert items["set_mv"] == pytest.approx(20 / (items["k"] * items["gain"]), rel=1e-9)
    doubled = budget.offset_items(budget.DESIGN, corner, offset_figures(40e-3))
    random = (items["offset_mv"] - items["history_mv"]) ** 2
    grown = (doubled["offset_mv"] - doubled["history_mv"]) ** 2
    assert grown - random == pytest.approx(3 * items["set_mv"] ** 2, rel=1e-6)
    assert items["latch_mv"] == pytest.approx(30.0)


# offset sum
def test_offset_total_known_answer():
    # 1 mV systematic, 3 and 4 mV at 3 sigma: 1 + 5 mV
    assert budget.offset_total_v(1e-3, [3e-3, 4e-3]) == pytest.approx(6e-3, rel=1e-9)
    assert budget.offset_total_v(-1e-3, [4e-3, 3e-3]) == pytest.approx(6e-3, rel=1e-9)
    assert budget.offset_total_v(0.0, [3e-3]) == pytest.approx(3e-3, rel=1e-9)


def summary_of(gains_and_offsets):
    corners = {name: {"offset": {"gain": gain, "offset_mv": offset},
                      "energy": {"energy_pj": 1.3}, "energy_write": {"energy_pj": 1.1}}
               for name, (gain, offset) in gains_and_offsets.items()}
    return budget.summary({"corners": corners})


def test_summary_takes_the_lowest_gain_corner_in_either_order():
    first = summary_of({"tt": (28.0, 4.0), "ff_hot": (22.0, 5.5)})
    second = summary_of({"ff_hot": (22.0, 5.5), "tt": (28.0, 4.0)})
    for found in (first, second):
        assert found["lowest_gain_corner"] == "ff_hot"
        assert found["offset_at_lowest_gain_mv"] == pytest.approx(5.5)
        assert found["offset_budget_met"]
    assert not summary_of({"tt": (28.0, 4.0), "ff_hot": (22.0, 6.5)})["offset_budget_met"]


# energy
def energy_figures():
    return {"drain_f": 0.3e-15, "bias_a": 10e-6, "cgs_f": 2e-15, "wordline_j": 0.5e-12,
            "row_input_j": 0.01e-12, "vblp_j": 0.005e-12}


def test_pair_bias_known_answer():
    # two inverters at 10 uA, 1.2 V, from TRIM rise to SENSE rise
    corner = budget.corners()["tt"]
    items = budget.energy_items(budget.DESIGN, corner, energy_figures())
    span_ns = (phases.PHASES["sense"][0] - phases.PHASES["trim"][0]) * phases.HALF_TICK_NS
    assert items["pair_bias_pj"] == pytest.approx(2 * 10e-6 * 1.2 * span_ns * 1e-9 * 1e12, rel=1e-9)
    assert items["wordline_pj"] == pytest.approx(0.5)
    assert items["energy_pj"] == pytest.approx(sum(value for name, value in items.items() if name != "energy_pj"))


def test_write_biases_the_pair_only_through_its_closing_trim():
    corner = budget.corners()["tt"]
    read = budget.energy_items(budget.DESIGN, corner, energy_figures())
    write = budget.energy_items(budget.DESIGN, corner, energy_figures(), write=True)
    rise, fall = phases.PHASES["trim_write"]
    span = (fall - rise) / (phases.PHASES["sense"][0] - phases.PHASES["trim"][0])
    assert write["pair_bias_pj"] == pytest.approx(span * read["pair_bias_pj"], rel=1e-9)
    assert "set" not in budget.toggled_lines(True) and "set" in budget.toggled_lines(False)


def test_bias_span_in_ns():
    assert budget.bias_ns(False) == pytest.approx(9 * 1.25)
    assert budget.bias_ns(True) == pytest.approx(1 * 1.25)


def test_restore_is_half_cbl_vdd_squared():
    corner = budget.corners()["tt"]
    figures = energy_figures()
    cbl = budget.bitline_f(budget.DESIGN, figures)
    items = budget.energy_items(budget.DESIGN, corner, figures)
    assert items["restore_pj"] == pytest.approx(1e12 * cbl * 1.2 * 1.2 / 2, rel=1e-9)


def test_control_lines_follow_the_gate_widths():
    # EQ drives the short and both precharge devices: 16 + 2 x 2 um against 16 + 2 x 4 um
    small = budget.control_lines_f(budget.DESIGN)["eq"]
    large = budget.control_lines_f(budget.FIRST_CUT)["eq"]
    assert 1e15 * small == pytest.approx(1e15 * (20.0 * budget.GATE_F_PER_UM + budget.LINE_WIRE_F), rel=1e-9)
    assert 1e15 * (large - small) == pytest.approx(1e15 * 4.0 * budget.GATE_F_PER_UM, rel=1e-9)


def test_control_item_books_lines_and_kit_cells():
    # a read toggles eleven lines once, each charged from VDD with its kit cells' share on top
    corner = budget.corners()["tt"]
    lines = budget.control_lines_f(budget.DESIGN)
    read = budget.toggled_lines(False)
    expected = (1 + budget.BUFFER_SHARE) * sum(lines[name] for name in read) * 1.2 * 1.2
    items = budget.energy_items(budget.DESIGN, corner, energy_figures())
    assert len(read) == 11
    assert items["control_pj"] == pytest.approx(1e12 * expected, rel=1e-9)
    assert 0.2 < items["control_pj"] < 0.4


def test_missing_simulation_output_fails():
    corner = budget.corners()["tt"]
    figures = energy_figures()
    del figures["bias_a"]
    with pytest.raises(KeyError):
        budget.energy_items(budget.DESIGN, corner, figures)


def test_garbled_simulation_output_fails():
    with pytest.raises(ValueError):
        spice.parse("bias = 1.2.3e-6\n")
    assert "bias" not in spice.parse("gm = 1e-4\nbias = garbled\n")


def test_scaled_pair_keeps_ratios():
    half = budget.scaled(budget.FIRST_CUT, 0.5)
    assert half.inv_wn_um == pytest.approx(0.35)
    assert half.inv_wp_um == pytest.approx(0.70)
    assert half.coupling_side_um == pytest.approx(6.30 * 0.5 ** 0.5, abs=0.03)
    assert half.set_w_um == budget.FIRST_CUT.set_w_um

# ---------------------------------------------------------------------------
# test_model_fit.py      model bench fits, parameter files and error rate
# ---------------------------------------------------------------------------

import math
import re

import pytest

from ruttrimsense import ber, model_fit, model_params

VDD = 1.08
VPP = 3.0
MeasurementError = model_fit.MeasurementError


# ---------------------------------------------------------------------------
# drawn wire capacitance
# ---------------------------------------------------------------------------
EXTRACTED = """\
* extracted core
.subckt sense_core bl blb eq eq_b vblp trim trim_b sense sense_b set lat_en lat_en_b vdd vss
X1 xsa_yt xsa_xt vss vss sg13_lv_nmos w=0.2u l=0.3u
C1 xsa_xt vss 10f
C2 xsa_xt xsa_yt 2f
C3 bl vss 0.03p
C4 xlat_sink bl 1.5f
.ends
.subckt offset_trim_sa bl blb trim trim_b sense sense_b set vdd vss
xtrue bl xt xt yt xc trim trim_b sense sense_b foot vdd vss sense_half
.ends offset_trim_sa
.subckt restore_latch bl blb lat_en lat_en_b vdd vss
xn bl blb sink vss sg13_lv_nmos w=2u l=0.3u
.ends restore_latch
"""


def test_spice_numbers_keep_their_scale():
    assert model_fit.spice_number("13.5f") == pytest.approx(13.5e-15)
    assert model_fit.spice_number("0.03p") == pytest.approx(30e-15)
    assert model_fit.spice_number("2e-15") == pytest.approx(2e-15)
    with pytest.raises(MeasurementError):
        model_fit.spice_number("x13f")


def test_wire_capacitance_counts_couplings_on_both_nets():
    wires = model_fit.wire_capacitance(EXTRACTED)
    assert wires["xsa_xt"] == pytest.approx(12e-15)
    assert wires["xsa_yt"] == pytest.approx(2e-15)
    assert wires["bl"] == pytest.approx(31.5e-15)
    assert wires["xlat_sink"] == pytest.approx(1.5e-15)
    assert "vss" not in wires


def test_wire_capacitance_needs_an_extraction():
    with pytest.raises(MeasurementError):
        model_fit.wire_capacitance(EXTRACTED.replace("C1 ", "* ").replace("C2 ", "* ")
                                   .replace("C3 ", "* ").replace("C4 ", "* "))
    with pytest.raises(MeasurementError):
        model_fit.wire_capacitance(EXTRACTED.replace("10f", "ten"))
    with pytest.raises(MeasurementError):
        model_fit.wire_capacitance(EXTRACTED, cell="nokit_core")


def test_wire_loads_go_into_their_schematic_blocks():
    placed = model_fit.placed_wire_loads(model_fit.wire_capacitance(EXTRACTED))
    assert placed["offset_trim_sa"]["xt"] == pytest.approx(12e-15)
    assert placed["restore_latch"]["sink"] == pytest.approx(1.5e-15)
    assert placed[None]["bl"] == pytest.approx(31.5e-15)
    text = model_fit.annotated_netlist(EXTRACTED, placed)
    body = text.split(".subckt offset_trim_sa", 1)[1].split(".ends", 1)[0]
    assert "cwire_xt  xt  vss  12.000f" in body
    with pytest.raises(MeasurementError):
        model_fit.placed_wire_loads({"xnokit_net": 1e-15})


# ---------------------------------------------------------------------------
# fits
# ---------------------------------------------------------------------------
def resolve_time(split, base=0.3, slope=1.2):
    return base + slope * math.log(1.0 / abs(split))


def test_log_fit_recovers_base_and_slope_in_either_order():
    splits = (0.110, -0.050)
    times = tuple(resolve_time(split) for split in splits)
    assert model_fit.log_fit(splits, times) == pytest.approx((0.3, 1.2))
    assert model_fit.log_fit(splits[::-1], times[::-1]) == pytest.approx((0.3, 1.2))
    with pytest.raises(MeasurementError):
        model_fit.log_fit((0.1, -0.1), (1.0, 1.0))


def cell_values(ratio=0.18, coupling=-0.005, residual=0.002, before=(0.50, 0.54)):
    values = {}
    for index, level in ((0, model_fit.LEVEL_ONE), (1, model_fit.LEVEL_ZERO)):
        shift = residual if index == 1 else 0.0
        share = ratio * (level * VDD - before[index]) + coupling
        values.update({
            f"in_{index}": 10e-9 + index * 20e-9, f"wl_{index}": 10.8e-9 + index * 20e-9,
            f"bl_wl_{index}": before[index], f"blb_wl_{index}": before[index] - shift,
            f"bl_sense_{index}": before[index] + share, f"blb_sense_{index}": before[index] - shift,
            f"cell_end_{index}": (0.98 if index == 0 else 0.01) * VDD,
        })
    return values


def test_cell_fit_gives_ratio_coupling_and_residual_with_their_signs():
    fitted = model_fit.cell_parameters(cell_values(), VDD, VPP)
    assert fitted["transfer_ratio"] == pytest.approx(0.18)
    assert fitted["wl_coupling_v"] == pytest.approx(-0.005)
    assert fitted["eq_residual_v"] == pytest.approx(0.002)
    assert fitted["vblp"] == pytest.approx(0.54)
    assert fitted["level_one"] == pytest.approx(0.98)
    assert fitted["wl_delay_ns"] == pytest.approx(0.8)


def test_cell_fit_rejects_a_missing_value_and_a_wordline_before_its_input():
    values = cell_values()
    del values["bl_sense_1"]
    with pytest.raises(MeasurementError):
        model_fit.cell_parameters(values, VDD, VPP)
    values = cell_values()
    values["wl_0"] = values["in_0"] - 1e-10
    with pytest.raises(MeasurementError):
        model_fit.cell_parameters(values, VDD, VPP)


def resolve_values(splits=(0.110, -0.050), restored=(True, True), io_peaks=(1.0, 1.0)):
    values = {}
    for index, split in enumerate(splits):
        start = index * 20e-9
        sense, csl = start + 11.3e-9, start + 12.8e-9
        one = split > 0
        if not restored[index]:
            one = not one
        values.update({
            f"sense_in_{index}": sense - 0.06e-9, f"sense_{index}": sense,
            f"csl_in_{index}": csl - 0.3e-9, f"csl_{index}": csl,
            f"bl_sense_{index}": 0.54 + split, f"blb_sense_{index}": 0.54,
            f"pair_{index}": sense + resolve_time(split) * 1e-9,
            f"io_{index}": csl + resolve_time(split, base=-1.0, slope=1.5) * 1e-9,
            f"io_peak_{index}": io_peaks[index],
            f"bl_end_{index}": VDD if one else 0.0, f"blb_end_{index}": 0.0 if one else VDD,
        })
    return values


def test_resolve_fit_recovers_both_time_laws_and_delays():
    fitted = model_fit.resolve_parameters(resolve_values(), VDD)
    assert fitted["resolve_base_ns"] == pytest.approx(0.3, abs=1e-6)
    assert fitted["resolve_slope_ns"] == pytest.approx(1.2, abs=1e-6)
    assert fitted["io_base_ns"] == pytest.approx(-1.0, abs=1e-6)
    assert fitted["io_slope_ns"] == pytest.approx(1.5, abs=1e-6)
    assert fitted["sense_delay_ns"] == pytest.approx(0.06)
    assert fitted["csl_delay_ns"] == pytest.approx(0.3)


def test_resolve_fit_leaves_out_the_io_law_where_the_lines_never_part():
    fitted = model_fit.resolve_parameters(resolve_values(io_peaks=(1.0, 0.85)), VDD)
    assert fitted["resolve_slope_ns"] == pytest.approx(1.2, abs=1e-6)
    assert "io_base_ns" not in fitted
    assert "read 1 (-50.0 mV)" in fitted["io_law_missing"]
    assert "850 mV" in fitted["io_law_missing"]
    both = model_fit.resolve_parameters(resolve_values(io_peaks=(0.86, 1.0)), VDD)
    assert "read 0" in both["io_law_missing"] and "read 1" not in both["io_law_missing"]


def test_resolve_fit_rejects_swapped_splits_and_a_misread():
    with pytest.raises(MeasurementError):
        model_fit.resolve_parameters(resolve_values(splits=(-0.050, 0.110)), VDD)
    with pytest.raises(MeasurementError):
        model_fit.resolve_parameters(resolve_values(restored=(True, False)), VDD)


def test_hold_fit_gives_droop_rates():
    fitted = model_fit.hold_parameters({"one_start": 0.972, "one_drop": 0.002,
                                        "zero_start": 0.108, "zero_rise": 0.001}, VDD)
    assert fitted["droop_one_v_per_us"] == pytest.approx(2e-4)
    assert fitted["droop_zero_v_per_us"] == pytest.approx(1e-4)
    with pytest.raises(MeasurementError):
        model_fit.hold_parameters({"one_start": 0.1, "one_drop": 0.0, "zero_start": 0.9, "zero_rise": 0.0}, VDD)


def test_error_sign_follows_the_model():
    assert model_fit.error_pct(5.5, 5.0) == pytest.approx(10.0)
    assert model_fit.error_pct(4.5, 5.0) == pytest.approx(-10.0)
    with pytest.raises(MeasurementError):
        model_fit.error_pct(1.0, 0.0)


# ---------------------------------------------------------------------------
# simulation output
# ---------------------------------------------------------------------------
def test_tagged_values_fail_on_errors_and_garbled_values():
    assert model_fit.tagged_values("CELL a=1 b=2e-3\n", "CELL") == {"a": 1.0, "b": 0.002}
    with pytest.raises(MeasurementError):
        model_fit.tagged_values("Error: measure a failed\nCELL a=1\n", "CELL")
    with pytest.raises(MeasurementError):
        model_fit.tagged_values("CELL a=one\n", "CELL")
    with pytest.raises(MeasurementError):
        model_fit.tagged_values("nothing here\n", "CELL")


def test_column_and_model_figures_need_both_reads():
    good = "sense_time_ns = 4.9\nsense_time_ns = 5.0\nresolve_ns = 2.9\nresolve_ns = 3.1\n"
    assert model_fit.column_sense_figures(good)["resolve_ns"] == [2.9, 3.1]
    with pytest.raises(MeasurementError):
        model_fit.column_sense_figures(good.replace("resolve_ns = 3.1\n", ""))
    with pytest.raises(MeasurementError):
        model_fit.column_sense_figures(good.replace("3.1", "x"))
    with pytest.raises(MeasurementError):
        model_fit.model_figures(good + "read_bit = 0\nread_bit = 1\n")
    assert model_fit.model_figures(good + "read_bit = 1\nread_bit = 0\n")["sense_time_ns"] == [4.9, 5.0]
    resolve_only = "resolve_ns = 2.9\nresolve_ns = 3.1\nread_bit = 1\nread_bit = 0\n"
    assert model_fit.model_figures(resolve_only, io_law=False)["resolve_ns"] == [2.9, 3.1]
    with pytest.raises(MeasurementError):
        model_fit.model_figures(good + "read_bit = 1\nread_bit = 0\n", io_law=False)
    with pytest.raises(MeasurementError):
        model_fit.model_figures(resolve_only)


def full_parameters(**changes):
    values = {name: 0.0 for name in model_fit.PARAMETER_ORDER}
    values.update(vdd=VDD, vblp=0.54, transfer_ratio=0.18, level_one=0.98, level_zero=0.0,
                  offset_mean_v=0.004, offset_sigma_v=0.002, seed=1)
    values.update(changes)
    return values


def test_parameter_file_round_trip_and_missing_name(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(model_fit.parameter_text(full_parameters(), ["test"]))
    assert model_fit.read_parameter_file(path)["transfer_ratio"] == pytest.approx(0.18)
    values = full_parameters()
    del values["io_slope_ns"]
    with pytest.raises(MeasurementError):
        model_fit.parameter_text(values, [])
    values = full_parameters()
    del values["io_base_ns"], values["io_slope_ns"]
    text = model_fit.parameter_text(values, [], io_law=False)
    assert "io_base_ns" not in text and "resolve_base_ns" in text
    path.write_text("transfer_ratio 0.18\nnokit_name 1\n")
    with pytest.raises(MeasurementError):
        model_fit.read_parameter_file(path)


# ---------------------------------------------------------------------------
# offset samples
# ---------------------------------------------------------------------------
def sample_folders(root, values, corner="tt"):
    for index, value in enumerate(values, 1):
        folder = root / "spec" / "offset" / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"offset_after_mv = {value}\nk = 0.4\n")


def test_offset_samples_give_mean_and_sigma(tmp_path):
    sample_folders(tmp_path, [1.0, 3.0, 5.0])
    values = model_params.offset_samples_mv(tmp_path, "tt")
    assert sorted(values) == [1.0, 3.0, 5.0]
    assert model_params.mean_sigma(values) == pytest.approx((3.0, 2.0))


def test_offset_samples_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        model_params.offset_samples_mv(tmp_path, "tt")
    sample_folders(tmp_path, [1.0, "nan"])
    with pytest.raises(MeasurementError):
        model_params.offset_samples_mv(tmp_path, "tt")
    with pytest.raises(MeasurementError):
        model_params.mean_sigma([1.0])


# ---------------------------------------------------------------------------
# error rate
# ---------------------------------------------------------------------------
def test_poisson_bounds_match_the_tables():
    assert ber.poisson_upper(0) == pytest.approx(2.996, abs=1e-3)
    assert ber.poisson_upper(1) == pytest.approx(4.744, abs=1e-3)
    assert ber.poisson_upper(10) == pytest.approx(17.0, abs=0.05)


def test_gaussian_tail_in_and_beyond_float_range():
    assert ber.log10_gaussian_tail(3.0) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    assert ber.log10_gaussian_tail(10.0) == pytest.approx(math.log10(7.6199e-24), abs=1e-3)
    assert ber.log10_gaussian_tail(40.0) < -300


def test_worst_read_margin_and_corner():
    values = full_parameters(vblp=0.54, transfer_ratio=0.2, level_one=1.0, level_zero=0.0,
                             offset_mean_v=0.004, offset_sigma_v=0.002)
    # a 1 at 1.08 V: 0.2 * 0.54 - 0.004 = 0.104; a 0: 0.004 + 0.108 = 0.112
    assert ber.worst_read_margin_v(values) == pytest.approx(0.104)
    assert ber.margin_sigmas(values) == pytest.approx(52.0)
    assert ber.worst_corner({"tt": 50.0, "ff_hot": 40.0}) == "ff_hot"
    assert ber.worst_corner({"ff_hot": 40.0, "tt": 50.0}) == "ff_hot"
    with pytest.raises(MeasurementError):
        ber.margin_sigmas(full_parameters(offset_sigma_v=0.0))


def test_pattern_log_must_be_complete():
    log = ("accesses = 10\nreads = 6\nwrites = 4\nholds = 0\nbit_errors = 0\n"
           "worst_margin_mv = 80.0\nworst_split_mv = 82.0\n")
    assert ber.parse_run(log)["reads"] == 6
    with pytest.raises(MeasurementError):
        ber.parse_run(log.replace("bit_errors = 0\n", ""))
    with pytest.raises(MeasurementError):
        ber.parse_run(log.replace("reads = 6", "reads = six"))
    with pytest.raises(MeasurementError):
        ber.parse_run(log.replace("writes = 4", "writes = 5"))


# ---------------------------------------------------------------------------
# column deck
# ---------------------------------------------------------------------------
def test_root_paths_become_lower_case_links(tmp_path):
    root = tmp_path / "Project"
    (root / "build").mkdir(parents=True)
    (root / "build" / "Seq.vvp").write_text("x")
    run = tmp_path / "run"
    run.mkdir()
    text = model_fit.linked_root_paths('sim_args=["$ROOT/build/Seq.vvp"] and $ROOT/build/Seq.vvp', run, root)
    assert text == 'sim_args=["root_file_0"] and root_file_0'
    assert (run / "root_file_0").resolve() == (root / "build" / "Seq.vvp").resolve()
    with pytest.raises(MeasurementError):
        model_fit.linked_root_paths('sim_args=["$ROOT/build/nokit.vvp"]', run, root)


def test_column_deck_keeps_the_leaf_cells_out(tmp_path):
    deck = model_fit.column_sense_deck("HEADER.spice", "NETLIST.spice", tmp_path)
    assert deck.splitlines()[1:3] == [".include HEADER.spice", ".include NETLIST.spice"]
    assert ".include cells/sense_core.sp" not in deck.replace("* .include cells/sense_core.sp", "")
    assert "$ROOT" not in deck


def test_column_deck_stops_after_the_two_compared_reads(tmp_path):
    deck = model_fit.column_sense_deck("HEADER.spice", "NETLIST.spice", tmp_path)
    assert re.findall(r"^\.param\s+reads\s*=.*$", deck, re.MULTILINE) == [".param reads = 2"]
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "sense.sp").write_text("sense bench without a read count\n.end\n")
    with pytest.raises(MeasurementError):
        model_fit.column_sense_deck("HEADER.spice", "NETLIST.spice", tmp_path, root)


# ---------------------------------------------------------------------------
# test_offset.py      offset bench measurement code
# ---------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

import pytest

from ruttrimsense import offset

VDD = 1.2


# ---------------------------------------------------------------------------
# synthetic logs
# ---------------------------------------------------------------------------
def trial_line(label, **values):
    return "TRIAL " + label + " " + " ".join(f"{name}={value}" for name, value in values.items())


def synthetic_log(threshold_mv=3.0, true_trip=0.510, complement_trip=0.500, history_shift=0.0,
                  k=0.6, gain=25.0, ratio=0.1):
    """A log as the deck writes it, for a pair with known figures."""
    trips = dict(xt0=true_trip, xc0=complement_trip, xts=true_trip, xcs=complement_trip)
    lines = []
    for label, sign in (("up", 1), ("down", -1)):
        bitline = sign * ratio * offset.CALIBRATION_V
        lines.append(trial_line(
            label, **trips,
            bl_before=0.6, blb_before=0.6, xt_before=true_trip, yt_before=true_trip,
            bl_sense=0.6 + bitline, blb_sense=0.6,
            xt_sense=true_trip + k * bitline, yt_sense=true_trip - gain * k * bitline,
            bl_end=VDD if sign > 0 else 0.0, blb_end=0.0 if sign > 0 else VDD))
    lines.append(trial_line("history", xt0=true_trip, xc0=complement_trip,
                            xts=true_trip + history_shift, xcs=complement_trip))
    lines.append(f"RATIO {ratio}")
    low, high = offset.search_bracket_mv((true_trip - complement_trip) * 1e3)
    lines.append(trial_line("bracket", low=f"{low:.6g}", high=f"{high:.6g}"))

    def reads_one(step):
        one = step > threshold_mv
        lines.append(trial_line(f"search {step:.6g}", **trips, bl_end=VDD if one else 0.0, blb_end=0.0 if one else VDD))
        return one

    offset.bisect(reads_one, float(f"{low:.6g}"), float(f"{high:.6g}"), offset.SEARCH_TRIALS)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# known answers
# ---------------------------------------------------------------------------
def test_trip_difference_keeps_value_and_sign():
    assert offset.trip_difference_mv(0.510, 0.500) == pytest.approx(10.0)
    assert offset.trip_difference_mv(0.500, 0.510) == pytest.approx(-10.0)


def test_offset_before_is_not_divided_by_k():
    figures = offset.figures(synthetic_log(true_trip=0.510, complement_trip=0.500, k=0.5))
    assert figures["offset_before_mv"] == pytest.approx(10.0)
    swapped = offset.figures(synthetic_log(true_trip=0.500, complement_trip=0.510, k=0.5))
    assert swapped["offset_before_mv"] == pytest.approx(-10.0)


@pytest.mark.parametrize("threshold", [-17.3, 0.0, 4.2, 31.0])
def test_bisection_finds_a_synthetic_threshold(threshold):
    found = offset.bisect(lambda step: step > threshold, -40.0, 40.0, 9)
    assert found == pytest.approx(threshold, abs=80.0 / 2 ** 9)


def test_figures_from_a_synthetic_log():
    figures = offset.figures(synthetic_log(threshold_mv=-6.0, k=0.6, gain=25.0, history_shift=0.0005))
    assert figures["offset_after_mv"] == pytest.approx(-6.0, abs=0.2)
    assert figures["k"] == pytest.approx(0.6, rel=1e-6)
    assert figures["gain"] == pytest.approx(25.0, rel=1e-6)
    assert figures["history_mv"] == pytest.approx(0.5, rel=1e-6)


def test_steps_logged_to_six_digits_replay():
    # a bracket of -18.0 to 22.0 mV has steps such as 21.53125 mV, logged as 21.5312
    figures = offset.figures(synthetic_log(threshold_mv=21.6, k=0.6, gain=25.0))
    assert figures["offset_after_mv"] == pytest.approx(21.6, abs=0.2)


def search_steps(log):
    return [float(line.split()[2]) for line in log.splitlines() if line.startswith("TRIAL search")]


@pytest.mark.parametrize("stored_mv", [10.0, -10.0])
def test_search_starts_from_the_stored_trip_points(stored_mv):
    log = synthetic_log(threshold_mv=0.4 * stored_mv, true_trip=0.5 + stored_mv / 1e3, complement_trip=0.5)
    low, high = offset.search_bracket_mv(stored_mv)
    assert (low + high) / 2 == pytest.approx(offset.BRACKET_SHARE * stored_mv)
    assert search_steps(log)[0] == pytest.approx(offset.BRACKET_SHARE * stored_mv, abs=1e-4)
    assert offset.figures(log)["offset_after_mv"] == pytest.approx(0.4 * stored_mv, abs=0.2)


def test_bracket_keeps_the_resolution_in_fewer_trials():
    width = 2 * offset.BRACKET_HALF_MV
    assert offset.SEARCH_TRIALS < 9
    assert width / 2 ** offset.SEARCH_TRIALS <= 80.0 / 2 ** 9
    steps = search_steps(synthetic_log(threshold_mv=1.0))
    assert len(steps) == offset.SEARCH_TRIALS
    assert abs(steps[-1] - steps[-2]) == pytest.approx(width / 2 ** offset.SEARCH_TRIALS, rel=1e-3)


@pytest.mark.parametrize("outside", [1.0, -1.0])
def test_flip_just_outside_the_bracket_fails(outside):
    # stored 10 mV gives a bracket of -18 to 22 mV
    low, high = offset.search_bracket_mv(10.0)
    threshold = high + outside if outside > 0 else low + outside
    with pytest.raises(offset.MeasurementError):
        offset.figures(synthetic_log(threshold_mv=threshold, true_trip=0.510, complement_trip=0.500))


def test_bracket_that_the_trip_points_do_not_give_fails():
    log = synthetic_log(threshold_mv=3.0)
    line = next(line for line in log.splitlines() if line.startswith("TRIAL bracket"))
    shifted = re.sub(r"low=(\S+) high=(\S+)",
                     lambda match: f"low={float(match[1]) - 5} high={float(match[2]) - 5}", line)
    with pytest.raises(offset.MeasurementError):
        offset.figures(log.replace(line, shifted))


def test_missing_bracket_fails():
    log = "\n".join(line for line in synthetic_log().splitlines() if not line.startswith("TRIAL bracket"))
    with pytest.raises(offset.MeasurementError):
        offset.figures(log)


def test_history_sign_follows_the_previous_read():
    assert offset.figures(synthetic_log(history_shift=-0.002))["history_mv"] == pytest.approx(-2.0)


# ---------------------------------------------------------------------------
# bad input
# ---------------------------------------------------------------------------
def test_missing_log_fails():
    with pytest.raises(offset.MeasurementError):
        offset.figures("")


def test_garbled_value_fails():
    log = synthetic_log().replace("xts=0.51", "xts=0.5x1", 1)
    with pytest.raises(offset.MeasurementError):
        offset.figures(log)


def test_missing_search_trial_fails():
    lines = synthetic_log().splitlines()
    last_search = max(index for index, line in enumerate(lines) if line.startswith("TRIAL search"))
    with pytest.raises(offset.MeasurementError):
        offset.figures("\n".join(lines[:last_search]))


def test_ngspice_error_fails():
    with pytest.raises(offset.MeasurementError):
        offset.figures(synthetic_log() + "Error: &bl_end: no such variable.\n")


def test_threshold_outside_the_range_fails():
    with pytest.raises(offset.MeasurementError):
        offset.figures(synthetic_log(threshold_mv=55.0))


def test_unresolved_trial_at_the_threshold_counts_by_sign():
    lines = synthetic_log(threshold_mv=3.0).splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith("TRIAL search"))
    lines[last] = re.sub(r"bl_end=(\S+) blb_end=(\S+)",
                         lambda match: "bl_end=0.62 blb_end=0.58" if float(match[1]) > float(match[2])
                         else "bl_end=0.58 blb_end=0.62", lines[last])
    assert offset.figures("\n".join(lines))["offset_after_mv"] == pytest.approx(3.0, abs=0.2)


def test_mismatch_redrawn_between_trials_fails():
    lines = synthetic_log().splitlines()
    down = next(index for index, line in enumerate(lines) if line.startswith("TRIAL down"))
    lines[down] = lines[down].replace("xcs=0.5 ", "xcs=0.52 ")
    log = "\n".join(lines)
    assert "xcs=0.52 " in log
    with pytest.raises(offset.MeasurementError):
        offset.figures(log)


def test_bench_outside_signoff_exits_nonzero(tmp_path):
    environment = {"PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "benches/offset.py"], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


# ---------------------------------------------------------------------------
# directed read
# ---------------------------------------------------------------------------
def test_mismatch_header_switches_sections_and_seed():
    header = (".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerCAP.lib cap_typ_mismatch\n"
              ".lib /kit/cornerDIO.lib dio_tt\n.option seed=1 \n")
    text = offset.mismatch_header(header, 77)
    assert "mos_tt_mismatch" in text
    assert "cap_typ_mismatch\n" in text and "_mismatch_mismatch" not in text
    assert "dio_tt\n" in text
    assert ".option seed=77" in text


def test_read_bit_follows_the_restored_bitlines():
    one = trial_line("read 15", xt0=0.525, xc0=0.500, xts=0.5, xcs=0.5, bl_end=VDD, blb_end=0.0)
    zero = trial_line("read 15", xt0=0.500, xc0=0.525, xts=0.5, xcs=0.5, bl_end=0.0, blb_end=VDD)
    up = trial_line("up", xt0=0.5, xc0=0.5)
    assert offset.read_figures(up + "\n" + one, VDD) == {"read_bit": 1, "trip_mismatch_mv": pytest.approx(25.0)}
    assert offset.read_figures(up + "\n" + zero, VDD) == {"read_bit": 0, "trip_mismatch_mv": pytest.approx(-25.0)}
    unresolved = one.replace(f"bl_end={VDD} blb_end=0.0", "bl_end=0.7 blb_end=0.5")
    assert offset.read_figures(up + "\n" + unresolved, VDD)["read_bit"] == 0


def test_trip_mismatch_sign_follows_the_read_side():
    read = trial_line("read 15", xt0=0.500, xc0=0.520, xts=0.5, xcs=0.5, bl_end=VDD, blb_end=0.0)
    up = trial_line("up", xt0=0.5, xc0=0.5)
    assert offset.read_figures(up + "\n" + read, VDD)["trip_mismatch_mv"] == pytest.approx(-20.0)
    assert offset.read_figures(up + "\n" + read, VDD, cell_on_complement=True)["trip_mismatch_mv"] == pytest.approx(20.0)


# ---------------------------------------------------------------------------
# mismatch on one part
# ---------------------------------------------------------------------------
CASES = pathlib.Path(__file__).parent / "cases"


def switched_off(text):
    return {line.split()[0] for line in text.splitlines() if line.endswith(" mm_ok=0")}


def test_header_mismatch_is_seen():
    assert offset.has_mismatch(".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.temp -40\n")
    assert offset.has_mismatch(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerCAP.lib cap_wcs_mismatch\n")
    assert not offset.has_mismatch(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerCAP.lib cap_wcs\n.option seed=1\n")


def test_flat_netlist_keeps_mismatch_on_the_latch_alone():
    text, counts = offset.part_mismatch((CASES / "core_flat.spice").read_text(), "latch")
    assert counts == {True: 6, False: 6}
    assert switched_off(text) == {"X1", "X8", "X11", "X22", "X26", "X27"}


def test_flat_netlist_keeps_mismatch_on_all_but_the_latch():
    text, counts = offset.part_mismatch((CASES / "core_flat.spice").read_text(), "others")
    assert switched_off(text) == {"X0", "X4", "X7", "X10", "X12", "X17"}
    assert "C0 bl vss 12.5f\n" in text


def test_schematic_netlist_splits_by_subcircuit():
    source = (CASES / "core_schematic.spice").read_text()
    latch, counts = offset.part_mismatch(source, "latch")
    assert counts == {True: 6, False: 5}
    assert switched_off(latch) == {"xcc", "xmp", "xmn", "xtn", "xset"}
    others, _ = offset.part_mismatch(source, "others")
    assert switched_off(others) == {"xn", "xnb", "xp", "xpb", "xfoot", "xhead"}


def test_all_leaves_the_netlist_as_it_is():
    source = (CASES / "core_flat.spice").read_text()
    text, counts = offset.part_mismatch(source, "all")
    assert text == source and counts == {True: 6, False: 6}


def test_bench_capacitors_lose_mismatch_with_the_latch_part():
    deck = offset.deck_text("header.spice", "netlist.spice", "latch")
    assert switched_off(deck) == {"xcinj", "xcinjb"}
    assert not switched_off(offset.deck_text("header.spice", "netlist.spice", "others"))


def test_netlist_without_a_latch_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("\n".join(line for line in (CASES / "core_flat.spice").read_text().splitlines()
                                 if "xlat_" not in line) + "\n")
    with pytest.raises(offset.MeasurementError):
        offset.isolated_netlist(netlist, "latch", tmp_path)


def test_unknown_part_fails():
    with pytest.raises(offset.MeasurementError):
        offset.part_mismatch((CASES / "core_flat.spice").read_text(), "pair")


# ---------------------------------------------------------------------------
# nominal figure
# ---------------------------------------------------------------------------
def run_main(tmp_path, monkeypatch, capsys, header_text, arguments=()):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "core_flat.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(offset, "run_ngspice", lambda deck, folder, name: synthetic_log(threshold_mv=0.7))
    offset.main(list(arguments))
    return capsys.readouterr().out


def test_nominal_offset_printed_without_mismatch(tmp_path, monkeypatch, capsys):
    out = run_main(tmp_path, monkeypatch, capsys, ".lib /kit/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    nominal = re.search(r"^offset_nominal_mv = (\S+)$", out, re.MULTILINE)
    assert nominal and float(nominal[1]) == pytest.approx(0.7, abs=0.2)


def test_nominal_offset_never_printed_with_mismatch(tmp_path, monkeypatch, capsys):
    out = run_main(tmp_path, monkeypatch, capsys, ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.option seed=4\n")
    assert "offset_after_mv" in out and "offset_nominal_mv" not in out


def test_latch_part_without_mismatch_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(offset.MeasurementError):
        run_main(tmp_path, monkeypatch, capsys, ".lib /kit/cornerMOSlv.lib mos_tt\n", ["--mismatch", "latch"])


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "core_flat.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(offset.MeasurementError):
        offset.main([])


# ---------------------------------------------------------------------------
# latched start
# ---------------------------------------------------------------------------
def test_clipped_points_keep_the_level_at_the_start():
    points = [(0.0, False), (5.0, False), (5.05, True), (12.0, True), (12.05, False)]
    assert offset.clipped_points(points, 8.0) == [(0.0, True), (pytest.approx(4.0), True),
                                                  (pytest.approx(4.05), False)]
    assert offset.clipped_points(points, 0.0) == [(0.0, False)] + points[1:]


def test_clipped_points_refuse_an_edge_across_the_start():
    with pytest.raises(offset.MeasurementError):
        offset.clipped_points([(0.0, False), (5.0, False), (5.05, True)], 5.02)


def test_latched_deck_starts_with_sense_and_latch_on():
    deck = offset.deck_text("header.spice", "netlist.spice")
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("v")}
    assert "pwl(0.0000n {vdd}" in sources["vsense"] and "pwl(0.0000n {vdd}" in sources["vlat_en"]
    assert "pwl(0.0000n 0" in sources["veq"] and "pwl(0.0000n 0" in sources["vtrim"]
    assert ".nodeset v(bl)={vdd*(previous>0)} v(blb)={vdd*(previous<0)}" in deck

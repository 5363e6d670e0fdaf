# ---------------------------------------------------------------------------
# test_design_numbers.py      cell files hold the error budget's sizes
# ---------------------------------------------------------------------------

import math
import pathlib
import re

import pytest

from ruttrimsense import budget, phases

CELLS = pathlib.Path(__file__).resolve().parent.parent / "cells"
LAYOUT = CELLS.parent / "layout"


def device(cell, name):
    text = (CELLS / f"{cell}.sp").read_text()
    line = re.search(rf"^{name}\s.*$", text, re.M).group(0)
    return {key: float(value) for key, value in re.findall(r"\b(w|l)=([\d.]+)u", line)}


def test_storage_and_access_device():
    design = budget.DESIGN
    assert device("bitcell", "xstore") == {"w": design.mim_side_um, "l": design.mim_side_um}
    assert device("bitcell", "xaccess") == {"w": design.access_w_um, "l": design.access_l_um}
    assert device("bitcell", "xaccess")["l"] >= 0.5


def layout_value(script, name):
    text = (LAYOUT / script).read_text()
    return float(re.search(rf"^set {name}\s+([\d.]+)", text, re.M).group(1))


def test_drawn_cell():
    design = budget.DESIGN
    assert layout_value("bitcell.tcl", "mim_side") == design.mim_side_um
    assert layout_value("bitcell.tcl", "cell_height") == design.cell_height_um
    assert layout_value("bitcell.tcl", "access_w") == design.access_w_um
    assert layout_value("bitcell.tcl", "access_l") == design.access_l_um


# 128 rows of 7.45 um at 0.2 fF/um, and 0.3 um wide at 88 mohm/sq
def test_bitline_wire_spans_the_drawn_rows():
    text = (CELLS / "bitline_load.sp").read_text()
    caps = [float(value) for value in re.findall(r"^cwire\d+\s+\S+\s+vss\s+([\d.]+)f$", text, re.M)]
    ohms = [float(value) for value in re.findall(r"^rwire\d+\s+\S+\s+\S+\s+([\d.]+)$", text, re.M)]
    assert len(caps) == 7 and len(ohms) == 6
    assert sum(caps) == pytest.approx(1e15 * budget.DESIGN.wire_f_per_um * budget.bitline_length_um(), rel=2e-3)
    assert sum(ohms) == pytest.approx(0.088 * budget.bitline_length_um() / 0.3, rel=2e-3)


def test_sense_inverters_and_coupling_capacitor():
    design = budget.DESIGN
    assert device("offset_trim_sa", "xmn") == {"w": design.inv_wn_um, "l": design.inv_ln_um}
    assert device("offset_trim_sa", "xmp") == {"w": design.inv_wp_um, "l": design.inv_lp_um}
    assert device("offset_trim_sa", "xcc") == {"w": design.coupling_side_um, "l": design.coupling_side_um}
    assert device("offset_trim_sa", "xtn")["w"] == design.switch_w_um
    assert device("offset_trim_sa", "xtp")["w"] == design.switch_w_um
    assert device("offset_trim_sa", "xsn")["w"] == design.cross_w_um
    assert device("offset_trim_sa", "xsp")["w"] == design.cross_w_um


def test_pair_is_the_first_cut_scaled():
    assert budget.DESIGN.inv_wn_um == budget.scaled(budget.FIRST_CUT, budget.PAIR_SCALE).inv_wn_um
    assert budget.DESIGN.coupling_side_um == budget.scaled(budget.FIRST_CUT, budget.PAIR_SCALE).coupling_side_um


def test_equalizer():
    design = budget.DESIGN
    assert device("equalizer", "xshort")["w"] == design.eq_short_w_um
    assert device("equalizer", "xpre")["w"] == design.eq_precharge_w_um
    assert device("equalizer", "xpreb")["w"] == design.eq_precharge_w_um
    assert device("equalizer", "xdum")["w"] == design.eq_dummy_w_um
    assert device("equalizer", "xdumb")["w"] == design.eq_dummy_w_um


def test_trim_window_covers_the_slow_corner():
    # 0.71 ns at ss_cold from the budget's operating-point run
    tau = 0.713e-9
    needed = budget.half_ticks_for(tau * math.log(1.08 / 2 / budget.DESIGN.trim_error_v))
    rise, fall = phases.PHASES["trim"]
    assert fall - rise >= needed

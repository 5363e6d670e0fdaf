# ---------------------------------------------------------------------------
# test_design_numbers.py      cell files hold the error budget's sizes
# ---------------------------------------------------------------------------

import math
import pathlib
import re

from ruttrimsense import budget, phases

CELLS = pathlib.Path(__file__).resolve().parent.parent / "cells"


def device(cell, name):
    text = (CELLS / f"{cell}.sp").read_text()
    line = re.search(rf"^{name}\s.*$", text, re.M).group(0)
    return {key: float(value) for key, value in re.findall(r"\b(w|l)=([\d.]+)u", line)}


def test_storage_and_access_device():
    design = budget.DESIGN
    assert device("bitcell", "xstore") == {"w": design.mim_side_um, "l": design.mim_side_um}
    assert device("bitcell", "xaccess") == {"w": design.access_w_um, "l": design.access_l_um}
    assert device("bitcell", "xaccess")["l"] >= 0.5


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

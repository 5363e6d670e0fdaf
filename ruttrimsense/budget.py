# ---------------------------------------------------------------------------
# budget.py      error budget of the column
# ---------------------------------------------------------------------------
"""Signal, offset, timing and energy budget of the ruttrimsense column.

Each item is taken at the corner that is worst for it, with that corner's
capacitor model. Device figures (leakage, inverter gain, trip mismatch,
equalizer conductance, drain capacitance) come from short ngspice runs of the
kit's models; everything else is arithmetic on the numbers in DESIGN.
"""

import argparse
import json
import math
import pathlib
import statistics
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, asdict, replace

from . import phases, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ruttrimsense.limits.toml"

BOLTZMANN = 1.380649e-23
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}    # cornerCAP.lib, cap_carea
MIM_AREA_F_PER_UM2 = 1.5e-15                        # cornerCAP.lib, typical
MIM_EDGE_F_PER_UM = 40e-18                          # capacitors_mod.lib, CJSW


# ---------------------------------------------------------------------------
# design numbers
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    # storage cell, as drawn
    mim_side_um: float = 6.85         # Cs near 70 fF
    cell_height_um: float = 7.45      # MIM and rule MIM.b, plates shared along the column
    storage_wiring_f: float = 1.72e-15  # all the storage node's wiring in the cell's extraction
    access_w_um: float = 0.50        # less channel charge against a stored 0
    access_l_um: float = 0.50         # hv at L 0.5 um or more
    cells_per_side: int = 128
    restore_level: float = 0.90       # restore_level row floor

    # bitline wire, Metal2 between neighbours under the MIM plate
    wire_f_per_um: float = 0.20e-15
    sense_node_f: float = 45e-15      # equalizer with its dummies, latch, set and column-select devices

    # sense inverters and coupling capacitor
    inv_wn_um: float = 0.7           # gain near 28, gm near 110 uS at ss_cold
    inv_ln_um: float = 0.3
    inv_wp_um: float = 1.4
    inv_lp_um: float = 0.3
    coupling_side_um: float = 6.30    # Cc near 60 fF
    switch_f: float = 3e-15           # TG junctions and the far inverter's cross-couple switch
    output_f: float = 5e-15           # inverter drains and switches, without the set gate
    set_gate_f: float = 3e-15         # set NMOS gate on each inverter output
    switch_w_um: float = 0.8          # trim TG, each device
    switch_l_um: float = 0.13
    cross_w_um: float = 1.0           # cross-couple TG, each device
    trim_error_v: float = 0.25e-3     # history term e, each side
    injection_mismatch: float = 0.10  # share of switch channel charge left unmatched

    # equalizer and wordline
    eq_short_w_um: float = 16.0       # VDD/2 of gate drive at ss_cold
    eq_precharge_w_um: float = 4.0
    eq_dummy_w_um: float = 10.0       # injection dummy on each bitline
    eq_edge_s: float = 0.15e-9        # EQ rise and fall, 10 to 90 %
    set_w_um: float = 1.0             # set device under each half, untrimmed
    set_l_um: float = 0.3
    latch_wn_um: float = 2.0          # restore latch pairs, untrimmed
    latch_wp_um: float = 3.0
    latch_l_um: float = 0.3
    eq_l_um: float = 0.13
    hold_s: float = 10e-6
    io_f: float = 50e-15
    wordline_wire_f: float = 20e-15
    hv_cox_f_per_um2: float = 4.7e-15   # about 7 nm of gate oxide
    hv_overlap_f_per_um: float = 0.30e-15
    hv_vt_v: float = 0.75


# First-cut column, before the energy closure
FIRST_CUT = Design()


def scaled(design, scale):
    """The pair's devices and coupling capacitors scaled together.

    Widths follow the scale on a 0.05 um grid and the capacitor side its
    square root, so gm, Cc and the switch charge keep their ratios and k and
    the trim time constant stay near their values. The set devices are not
    scaled, since they pull the bitline and their mismatch is untrimmed.
    """
    def width(value):
        return max(round(value * scale / 0.05) * 0.05, 0.15)
    wn = width(design.inv_wn_um)
    ratio = wn / design.inv_wn_um
    return replace(
        design,
        inv_wn_um=round(wn, 2), inv_wp_um=round(width(design.inv_wp_um), 2),
        coupling_side_um=round(round(design.coupling_side_um * math.sqrt(ratio) / 0.05) * 0.05, 2),
        switch_w_um=round(width(design.switch_w_um), 2), cross_w_um=round(width(design.cross_w_um), 2),
        switch_f=design.switch_f * ratio, output_f=design.output_f * ratio,
    )


# Pair scale chosen with `--scales`: the smallest that keeps the offset at the
# lowest-gain corner within 6 mV.
PAIR_SCALE = 0.57

DESIGN = replace(
    scaled(FIRST_CUT, PAIR_SCALE),
    # equalizer for the common-mode residual alone; the trim stores the split
    eq_short_w_um=16.0, eq_precharge_w_um=2.0, eq_dummy_w_um=9.0,
    # the cross-couple switches hold the pair inputs while a write swings the
    # bitlines, and the trim switches settle the trim on the drawn core
    cross_w_um=FIRST_CUT.cross_w_um, switch_w_um=2.6,
    # set devices twice the first cut's, so that the pair's decision reaches
    # the bitlines before the untrimmed latch at ss_cold; their gates load
    # the outputs in proportion
    set_w_um=2.0, set_gate_f=2 * FIRST_CUT.set_gate_f,
)

OFFSET_BUDGET_V = 6e-3                # half the 12 mV limit


def corners(path=LIMITS):
    """The locked corners, with the capacitor model each one names."""
    table = tomllib.loads(pathlib.Path(path).read_text())
    found = {}
    for corner in table["corner"]:
        found[corner["name"]] = {
            "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
            "cap": corner.get("cap", "typ"), "vpp": corner["params"]["vpp"],
        }
    return found


# ---------------------------------------------------------------------------
# capacitances and signal
# ---------------------------------------------------------------------------

def mim_f(side_um, cap="typ"):
    return MIM_AREA_F_PER_UM2 * CAP_SCALE[cap] * side_um ** 2 + MIM_EDGE_F_PER_UM * 4 * side_um


def storage_f(design, cap="typ"):
    """Cs: the MIM at the corner's capacitor model and the drawn node's wiring."""
    return mim_f(design.mim_side_um, cap) + design.storage_wiring_f


def cell_pitch_um(design=DESIGN):
    return design.cell_height_um


def bitline_length_um(design=DESIGN):
    # folded pair: one BL and one BLB cell side by side on each row pitch
    return design.cells_per_side * cell_pitch_um(design)


def transfer_ratio(cs, cbl):
    return cs / (cs + cbl)


def signal_mv(cs, cbl, vdd, level, droop_v=0.0, coupling_v=0.0, imbalance_v=0.0):
    """Bitline signal of a stored 1 (or, mirrored, a stored 0) at a restore level.

    ratio * VDD/2 less the restore shortfall ratio * (1 - level) * VDD, the
    droop of the storage node seen through the ratio, and the coupling and
    imbalance that act against the data.
    """
    ratio = transfer_ratio(cs, cbl)
    ideal = ratio * vdd / 2
    shortfall = ratio * (1 - level) * vdd
    return 1e3 * (ideal - shortfall - ratio * droop_v - coupling_v - imbalance_v)


def wordline_charge_c(design, vpp, vbl):
    """Overlap and channel charge pushed onto bitline and cell as the wordline rises.

    Once the access device conducts, the storage node and the bitline are one
    node, so both overlaps and the whole channel charge act on it.
    """
    overlap = 2 * design.hv_overlap_f_per_um * design.access_w_um * vpp
    channel = design.hv_cox_f_per_um2 * design.access_w_um * design.access_l_um * max(vpp - design.hv_vt_v - vbl, 0)
    return overlap + channel


# ---------------------------------------------------------------------------
# offset
# ---------------------------------------------------------------------------

def residual_offset_v(trip_mismatch_v, gain, k):
    """Trip mismatch left after trim, Miller-loaded k and the latch term 2/(A-1)."""
    return trip_mismatch_v * (0.4 + 2 / (gain - 1)) / (k * (0.8 + 0.2 * gain))


def coupling_ratio(cc, cgs, cgd, gain, cpar):
    """Share of a bitline step that reaches the inverter input, (1 + A) Cgd as Miller load."""
    return cc / (cc + cgs + (1 + gain) * cgd + cpar)


def history_v(design, k):
    return 2 * design.trim_error_v / k


def trim_tau_s(cx, cy, gm, go, r_switch):
    return (cx + cy + go * r_switch * cx) / (gm + go)


def half_ticks_for(seconds):
    return math.ceil(seconds / (phases.HALF_TICK_NS * 1e-9) - 1e-9)


# ---------------------------------------------------------------------------
# device runs
# ---------------------------------------------------------------------------

def _inverter_deck(design, corner, seed=None):
    header = spice.corner_header(corner["process"], corner["temp"], corner["cap"],
                                 mismatch=seed is not None, seed=seed or 1)
    return header + f"""
vdd vdd 0 {corner['vdd']}
* true and complement inverters, each closed on itself as in trim
xnt xt xt 0 0 sg13_lv_nmos w={design.inv_wn_um}u l={design.inv_ln_um}u
xpt xt xt vdd vdd sg13_lv_pmos w={design.inv_wp_um}u l={design.inv_lp_um}u
xnc xc xc 0 0 sg13_lv_nmos w={design.inv_wn_um}u l={design.inv_ln_um}u
xpc xc xc vdd vdd sg13_lv_pmos w={design.inv_wp_um}u l={design.inv_lp_um}u
.control
op
let trip_t = v(xt)
let trip_c = v(xc)
let gm = @n.xnt.nsg13_lv_nmos[gm] + @n.xpt.nsg13_lv_pmos[gm]
let go = @n.xnt.nsg13_lv_nmos[gds] + @n.xpt.nsg13_lv_pmos[gds]
let cgs = @n.xnt.nsg13_lv_nmos[cgs] + @n.xpt.nsg13_lv_pmos[cgs]
let cgd = @n.xnt.nsg13_lv_nmos[cgdol] + @n.xpt.nsg13_lv_pmos[cgdol]
let bias = -i(vdd) / 2
print trip_t trip_c gm go cgs cgd bias
.endc
.end
"""


def _untrimmed_deck(design, corner, seed):
    """Set and latch pairs, each device diode-connected at the same current:
    the gate-voltage difference of a pair is its untrimmed offset."""
    header = spice.corner_header(corner["process"], corner["temp"], corner["cap"],
                                 mismatch=True, seed=seed)
    return header + f"""
vdd vdd 0 {corner['vdd']}
* measurement currents, near each device's current as the pair starts to move
iset1 vdd s1 10u
iset2 vdd s2 10u
ilat1 vdd n1 20u
ilat2 vdd n2 20u
ilp1  p1 0 20u
ilp2  p2 0 20u
xs1 s1 s1 0 0 sg13_lv_nmos w={design.set_w_um}u l={design.set_l_um}u
xs2 s2 s2 0 0 sg13_lv_nmos w={design.set_w_um}u l={design.set_l_um}u
xn1 n1 n1 0 0 sg13_lv_nmos w={design.latch_wn_um}u l={design.latch_l_um}u
xn2 n2 n2 0 0 sg13_lv_nmos w={design.latch_wn_um}u l={design.latch_l_um}u
xp1 p1 p1 vdd vdd sg13_lv_pmos w={design.latch_wp_um}u l={design.latch_l_um}u
xp2 p2 p2 vdd vdd sg13_lv_pmos w={design.latch_wp_um}u l={design.latch_l_um}u
.control
op
let set_diff = v(s1) - v(s2)
let latn_diff = v(n1) - v(n2)
let latp_diff = v(p1) - v(p2)
print set_diff latn_diff latp_diff
.endc
.end
"""


def _device_deck(design, corner):
    header = spice.corner_header(corner["process"], corner["temp"], corner["cap"])
    vdd = corner["vdd"]
    high = design.restore_level * vdd
    return header + f"""
* access device off, storage node at the 1 floor and at 0, bitline at VBLP
vblp bl 0 {vdd / 2}
vhi  snh 0 {high}
vlo  snl 0 0
xa1  bl 0 snh 0 sg13_hv_nmos w={design.access_w_um}u l={design.access_l_um}u
xa2  bl 0 snl 0 sg13_hv_nmos w={design.access_w_um}u l={design.access_l_um}u
* one off drain for the bitline capacitance
vdr  dr 0 dc {vdd / 2} ac 1
xdr  dr 0 0 0 sg13_hv_nmos w={design.access_w_um}u l={design.access_l_um}u
.control
op
let leak_one = i(vhi)
let leak_zero = -i(vlo)
print leak_one leak_zero
ac lin 1 1meg 1meg
let drain_c = abs(imag(i(vdr))) / (2 * pi * 1e6)
print drain_c
.endc
.end
"""


def _equalize_deck(design, corner, cbl):
    header = spice.corner_header(corner["process"], corner["temp"], corner["cap"])
    vdd = corner["vdd"]
    t_fall = phases.edges_ns("eq")[1]
    edge = design.eq_edge_s * 1e9 / 0.8
    return header + f"""
* bitlines left at the rails by the last restore, lumped (wire estimate)
cbl  bl  0 {cbl} ic={vdd}
cblb blb 0 {cbl} ic=0
veq  eqs 0 pwl(0 0 {edge}n {vdd} {t_fall}n {vdd} {t_fall + edge}n 0)
veqb eqbs 0 pwl(0 {vdd} {edge}n 0 {t_fall}n 0 {t_fall + edge}n {vdd})
req  eqs eq 100
reqb eqbs eq_b 100
vblp vblp_s 0 {vdd / 2}
rblp vblp_s vblp 1k
xe1  bl  eq vblp 0 sg13_lv_nmos w={design.eq_precharge_w_um}u l={design.eq_l_um}u
xe2  blb eq vblp 0 sg13_lv_nmos w={design.eq_precharge_w_um}u l={design.eq_l_um}u
xe3  bl  eq blb  0 sg13_lv_nmos w={design.eq_short_w_um}u l={design.eq_l_um}u
xd1  bl  eq_b bl  0 sg13_lv_nmos w={design.eq_dummy_w_um}u l={design.eq_l_um}u
xd2  blb eq_b blb 0 sg13_lv_nmos w={design.eq_dummy_w_um}u l={design.eq_l_um}u
.control
tran 10p {t_fall + edge + 0.5}n uic
let split = abs(v(bl)[length(v(bl)) - 1] - v(blb)[length(v(blb)) - 1])
let offset = max(abs(v(bl)[length(v(bl)) - 1] - {vdd / 2}), abs(v(blb)[length(v(blb)) - 1] - {vdd / 2}))
let vblp_power = -{vdd / 2} * i(vblp)
let vblp_joules = abs(integ(vblp_power)[length(vblp_power) - 1])
print split offset vblp_joules
.endc
.end
"""


def _wordline_deck(design, corner):
    """One level shifter and wordline pulse from the cell files, one cell and the wire."""
    header = spice.corner_header(corner["process"], corner["temp"], corner["cap"])
    vdd, vpp = corner["vdd"], corner["vpp"]
    return header + f"""
.include {ROOT / 'cells' / 'wordline_driver.sp'}
.include {ROOT / 'cells' / 'bitcell.sp'}
vdd  vdd 0 {vdd}
vpp  vpp 0 {vpp}
vbl  bls 0 {vdd / 2}
rbl  bls bl 1k
cbl  bl  0 {design.wire_f_per_um * bitline_length_um(design)}
vin  src 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
rin  src in 500
xdrv in wl vdd vpp 0 wordline_driver
xcel bl wl 0 bitcell
cwl  wl 0 {design.wordline_wire_f}
.ic v(xdrv.select_b)={vpp} v(xdrv.select)=0 v(wl)=0 v(xcel.sn)=0
.control
tran 5p 20n uic
let wordline_power = -v(vpp) * i(vpp)
let input_power = -v(vdd) * i(vdd)
meas tran wordline_integral integ wordline_power from=1.5n to=20n
meas tran input_integral integ input_power from=1.5n to=20n
let wordline_joules = wordline_integral
let input_joules = input_integral
print wordline_joules input_joules
.endc
.end
"""


def three_sigma(values):
    """|mean| + 3 sigma of a sample."""
    return abs(statistics.fmean(values)) + 3 * statistics.stdev(values)


def device_figures(design, table, folder, samples=30):
    """Leakage at ff_hot, drain capacitance, equalizer conductance at ss_cold,
    inverter small-signal figures and the 3-sigma trip mismatch at every corner."""
    folder = pathlib.Path(folder)
    jobs = {}
    with ThreadPoolExecutor(max_workers=4) as pool:
        for name, corner in table.items():
            jobs[(name, "device")] = pool.submit(spice.run, _device_deck(design, corner), folder / name, "device")
            cbl = design.wire_f_per_um * bitline_length_um(design) + design.cells_per_side * 0.3e-15
            jobs[(name, "equalize")] = pool.submit(spice.run, _equalize_deck(design, corner, cbl), folder / name, "equalize")
            jobs[(name, "inverter")] = pool.submit(spice.run, _inverter_deck(design, corner), folder / name, "inverter")
            jobs[(name, "wordline")] = pool.submit(spice.run, _wordline_deck(design, corner), folder / name, "wordline")
            for seed in range(1, samples + 1):
                jobs[(name, seed)] = pool.submit(spice.run, _inverter_deck(design, corner, seed),
                                                 folder / name, f"mismatch_{seed}")
                jobs[(name, "untrimmed", seed)] = pool.submit(spice.run, _untrimmed_deck(design, corner, seed),
                                                              folder / name, f"untrimmed_{seed}")
        results = {key: job.result() for key, job in jobs.items()}
    figures = {}
    for name in table:
        device, inverter = results[(name, "device")], results[(name, "inverter")]
        equalize, wordline = results[(name, "equalize")], results[(name, "wordline")]
        diffs = [results[(name, seed)]["trip_t"] - results[(name, seed)]["trip_c"] for seed in range(1, samples + 1)]
        untrimmed = [results[(name, "untrimmed", seed)] for seed in range(1, samples + 1)]
        figures[name] = {
            "set_3sigma_v": three_sigma([run["set_diff"] for run in untrimmed]),
            "latch_3sigma_v": three_sigma([run["latn_diff"] + run["latp_diff"] for run in untrimmed]),
            "leak_one_a": abs(device["leak_one"]), "leak_zero_a": abs(device["leak_zero"]),
            "eq_split_v": equalize["split"], "eq_offset_v": equalize["offset"], "drain_f": device["drain_c"],
            "trip_v": inverter["trip_t"], "gm_s": inverter["gm"], "go_s": inverter["go"],
            "cgs_f": inverter["cgs"], "cgd_f": inverter["cgd"], "bias_a": inverter["bias"],
            "trip_mismatch_3sigma_v": three_sigma(diffs),
            "vblp_j": equalize["vblp_joules"],
            "wordline_j": wordline["wordline_joules"], "row_input_j": wordline["input_joules"],
        }
    return figures


# ---------------------------------------------------------------------------
# the budget
# ---------------------------------------------------------------------------

def bitline_f(design, figures, cap="typ"):
    cc = mim_f(design.coupling_side_um, cap)
    wire = design.wire_f_per_um * bitline_length_um(design)
    drains = design.cells_per_side * figures["drain_f"]
    return wire + drains + design.sense_node_f + cc * 0.4


def signal_items(design, corner, figures):
    cs = storage_f(design, corner["cap"])
    cbl = bitline_f(design, figures, corner["cap"])
    vdd = corner["vdd"]
    ratio = transfer_ratio(cs, cbl)
    droop_one = figures["leak_one_a"] * design.hold_s / cs
    droop_zero = figures["leak_zero_a"] * design.hold_s / cs
    coupling = wordline_charge_c(design, corner["vpp"], vdd / 2) / (cs + cbl)
    # a bitline left off VBLP at trim release shifts the charge-sharing start,
    # while the BL - BLB split itself is stored by the trim
    settle = ratio * figures["eq_offset_v"]
    return {
        "cs_ff": cs * 1e15, "cbl_ff": cbl * 1e15, "ratio": ratio,
        "ideal_mv": 1e3 * ratio * vdd / 2,
        "shortfall_mv": 1e3 * ratio * (1 - design.restore_level) * vdd,
        "droop_one_mv": 1e3 * ratio * droop_one, "droop_zero_mv": 1e3 * ratio * droop_zero,
        "coupling_mv": 1e3 * coupling, "imbalance_mv": 1e3 * settle,
        "eq_split_mv": 1e3 * figures["eq_split_v"],
        "signal_one_mv": signal_mv(cs, cbl, vdd, design.restore_level, droop_one, 0.0, settle),
        "signal_zero_mv": signal_mv(cs, cbl, vdd, design.restore_level, droop_zero, coupling, settle),
    }


def offset_total_v(systematic_v, random_3sigma_v):
    """|mean| + 3 sigma: systematic terms add, independent 3-sigma terms add in quadrature."""
    return abs(systematic_v) + math.sqrt(sum(term ** 2 for term in random_3sigma_v))


def offset_items(design, corner, figures):
    cc = mim_f(design.coupling_side_um, corner["cap"])
    gain = figures["gm_s"] / figures["go_s"]
    k = coupling_ratio(cc, figures["cgs_f"], figures["cgd_f"], gain, design.switch_f)
    residual = residual_offset_v(figures["trip_mismatch_3sigma_v"], gain, k)
    cx = cc + figures["cgs_f"] + design.switch_f
    switch_q = 8.5e-15 * design.switch_w_um * design.switch_l_um * corner["vdd"] / 2
    injection = design.injection_mismatch * switch_q / cx / k
    history = history_v(design, k)
    ktc = math.sqrt(BOLTZMANN * (corner["temp"] + 273.15) / cx)
    # Untrimmed devices. Both set devices conduct as SENSE closes the pair, so
    # their mismatch acts on the bitlines against a split amplified by k*A.
    # The latch is judged against the weakest bitline signal alone, leaving
    # out the gain of the pair and set before it (conservative).
    set_offset = figures["set_3sigma_v"] / (k * gain)
    # kT/C is printed beside the total and left out of it, because the offset
    # row is a transient mismatch figure in which the devices are silent.
    total = offset_total_v(history, [residual, injection, set_offset])
    r_switch = 1 / (2 * figures["gm_s"])
    tau = trim_tau_s(cx, design.output_f + design.set_gate_f, figures["gm_s"], figures["go_s"], r_switch)
    return {
        "gain": gain, "k": k, "cc_ff": cc * 1e15,
        "trip_mismatch_mv": 1e3 * figures["trip_mismatch_3sigma_v"],
        "residual_mv": 1e3 * residual, "injection_mv": 1e3 * injection,
        "history_mv": 1e3 * history, "ktc_rms_mv": 1e3 * ktc,
        "set_mv": 1e3 * set_offset, "latch_mv": 1e3 * figures["latch_3sigma_v"],
        "offset_mv": 1e3 * total,
        "trim_tau_ns": 1e9 * tau,
    }


def timing_items(design, corner, offsets):
    tau = offsets["trim_tau_ns"] * 1e-9
    # A read after an opposite write enters trim with the input at one rail
    # and EQ pushing it a further k VDD/2 through Cc.
    start_v = corner["vdd"] / 2 * (1 + offsets["k"])
    from_rail = tau * math.log(start_v / design.trim_error_v)
    after_eq = tau * math.log(5e-3 / design.trim_error_v)
    eq_rise, eq_fall = phases.PHASES["eq"]
    trim_rise, trim_fall = phases.PHASES["trim"]
    return {
        "trim_needed_half_ticks": half_ticks_for(from_rail),
        "trim_after_eq_needed_half_ticks": half_ticks_for(after_eq),
        "trim_half_ticks": trim_fall - trim_rise,
        "trim_after_eq_half_ticks": trim_fall - eq_fall,
    }


# ---------------------------------------------------------------------------
# energy
# ---------------------------------------------------------------------------
GATE_F_PER_UM = 1.3e-15         # lv gate, 0.13 um, charge switched per um
LINE_WIRE_F = 5e-15             # each control line (estimate)
IO_DEVICE_F = 10e-15            # transfer-gate and precharge drains on each I/O line
ROW_BUFFER_F = 10e-15           # row-enable buf_1 and its wire
# Kit cells' own switching against the line and gate load they drive. Both
# this share and the gate figure come from a copy of the energy bench whose
# column fed every kit cell and line through its own ammeter (read of a 0,
# tt): 86 fJ of the cells' own against 198 fJ into the lines.
BUFFER_SHARE = 0.44


def control_lines_f(design):
    """Capacitance of each control line, from the gate widths it drives."""
    gates = {
        "eq": design.eq_short_w_um + 2 * design.eq_precharge_w_um,
        "eq_b": 2 * design.eq_dummy_w_um,
        "trim": 2 * design.switch_w_um, "trim_b": 2 * design.switch_w_um,
        "sense": 2 * design.cross_w_um, "sense_b": 2 * design.cross_w_um,
        "set": 2.0, "lat_en": 4.0, "lat_en_b": 8.0, "csl": 6.0, "iopre_b": 1.5, "write": 3.0,
    }
    return {name: width * GATE_F_PER_UM + LINE_WIRE_F for name, width in gates.items()}


def toggled_lines(write):
    """Lines that pulse once in an access; a write that does not sense has no set pulse."""
    lines = ["eq", "eq_b", "sense", "sense_b", "lat_en", "lat_en_b", "csl", "iopre_b"]
    if write:
        lines.append("write")
        if "sense_write" not in phases.PHASES or "trim_write" in phases.PHASES:
            lines += ["trim", "trim_b"]
    else:
        lines += ["trim", "trim_b", "set"]
    return lines


def bias_ns(write):
    """Time the two inverters sit at their trip points.

    A read biases them from TRIM rise to SENSE rise, a write only through its
    closing trim.
    """
    if write:
        rise, fall = phases.PHASES["trim_write"]
        return (fall - rise) * phases.HALF_TICK_NS
    return (phases.PHASES["sense"][0] - phases.PHASES["trim"][0]) * phases.HALF_TICK_NS


def energy_items(design, corner, figures, write=False):
    """Supply energy of one access, item by item as the energy bench splits it."""
    vdd = corner["vdd"]
    cbl = bitline_f(design, figures, corner["cap"])
    cc = mim_f(design.coupling_side_um, corner["cap"])
    bias = 2 * figures["bias_a"] * vdd * bias_ns(write) * 1e-9
    # a read drives one input and one output of the pair from mid-rail to VDD
    regenerate = 0.0 if bias == 0.0 else (cc + figures["cgs_f"] + design.output_f + design.set_gate_f) * vdd * vdd / 2
    restore = cbl * vdd * vdd / 2
    lines = control_lines_f(design)
    control = (1 + BUFFER_SHARE) * sum(lines[name] for name in toggled_lines(write)) * vdd * vdd
    io = (design.io_f + IO_DEVICE_F) * vdd * vdd
    wordline = figures["wordline_j"]
    row = figures["row_input_j"] + ROW_BUFFER_F * vdd * vdd
    vblp = figures["vblp_j"]
    items = {
        "pair_bias_pj": bias, "pair_switching_pj": regenerate, "restore_pj": restore,
        "control_pj": control, "io_pj": io, "wordline_pj": wordline, "row_pj": row, "vblp_pj": vblp,
    }
    items = {name: 1e12 * value for name, value in items.items()}
    items["energy_pj"] = sum(items.values())
    return items


def build(design=DESIGN, folder=ROOT / "build" / "budget", samples=30, table=None):
    table = table or corners()
    figures = device_figures(design, table, folder, samples)
    result = {"design": asdict(design), "pitch_um": cell_pitch_um(design),
              "bitline_um": bitline_length_um(design), "corners": {}}
    for name, corner in table.items():
        offsets = offset_items(design, corner, figures[name])
        signals = signal_items(design, corner, figures[name])
        offsets["latch_margin_mv"] = min(signals["signal_one_mv"], signals["signal_zero_mv"]) - offsets["latch_mv"]
        result["corners"][name] = {
            "figures": figures[name],
            "signal": signals,
            "offset": offsets,
            "timing": timing_items(design, corner, offsets),
            "energy": energy_items(design, corner, figures[name]),
            "energy_write": energy_items(design, corner, figures[name], write=True),
        }
    result["summary"] = summary(result)
    return result


def summary(result):
    """Offset at the lowest-gain corner against the 6 mV budget, and the worst access."""
    by_gain = sorted(result["corners"], key=lambda name: result["corners"][name]["offset"]["gain"])
    lowest = by_gain[0]
    offset = result["corners"][lowest]["offset"]["offset_mv"]
    worst = max(result["corners"].values(), key=lambda corner: corner["offset"]["offset_mv"])
    typical = result["corners"].get("tt", result["corners"][lowest])
    return {
        "lowest_gain_corner": lowest,
        "lowest_gain": result["corners"][lowest]["offset"]["gain"],
        "offset_at_lowest_gain_mv": offset,
        "offset_worst_mv": worst["offset"]["offset_mv"],
        "offset_budget_met": offset <= 1e3 * OFFSET_BUDGET_V,
        "read_pj": typical["energy"]["energy_pj"],
        "write_pj": typical["energy_write"]["energy_pj"],
    }


def scale_search(scales, base=FIRST_CUT, folder=ROOT / "build" / "budget" / "scales", samples=30):
    """Offset at the lowest-gain corner and read energy at tt for each pair scale."""
    table = corners()
    rows = []
    for scale in scales:
        design = replace(scaled(base, scale), eq_short_w_um=DESIGN.eq_short_w_um,
                         eq_precharge_w_um=DESIGN.eq_precharge_w_um, eq_dummy_w_um=DESIGN.eq_dummy_w_um,
                         eq_edge_s=DESIGN.eq_edge_s)
        result = build(design, pathlib.Path(folder) / f"{scale:.2f}", samples, table)
        timing = max(corner["timing"]["trim_needed_half_ticks"] for corner in result["corners"].values())
        rows.append({"scale": scale, "inv_wn_um": design.inv_wn_um, "coupling_side_um": design.coupling_side_um,
                     "trim_needed_half_ticks": timing, **result["summary"]})
    return rows


def report(result):
    lines = [f"cell height {result['pitch_um']:.2f} um, bitline {result['bitline_um']:.1f} um", ""]
    rows = [
        ("Cs", "signal", "cs_ff", "fF"), ("Cbl", "signal", "cbl_ff", "fF"),
        ("transfer ratio", "signal", "ratio", ""), ("ideal signal", "signal", "ideal_mv", "mV"),
        ("restore shortfall", "signal", "shortfall_mv", "mV"),
        ("droop of a 1, 10 us", "signal", "droop_one_mv", "mV"),
        ("droop of a 0, 10 us", "signal", "droop_zero_mv", "mV"),
        ("wordline coupling", "signal", "coupling_mv", "mV"),
        ("equalize split at EQ fall", "signal", "eq_split_mv", "mV"),
        ("equalize imbalance", "signal", "imbalance_mv", "mV"),
        ("signal, stored 1", "signal", "signal_one_mv", "mV"),
        ("signal, stored 0", "signal", "signal_zero_mv", "mV"),
        ("inverter gain A", "offset", "gain", ""), ("coupling ratio k", "offset", "k", ""),
        ("trip mismatch 3 sigma", "offset", "trip_mismatch_mv", "mV"),
        ("residual after trim", "offset", "residual_mv", "mV"),
        ("switch injection", "offset", "injection_mv", "mV"),
        ("history 2e/k", "offset", "history_mv", "mV"),
        ("kT/C rms, estimate", "offset", "ktc_rms_mv", "mV"),
        ("set pair, at the input", "offset", "set_mv", "mV"),
        ("offset after trim", "offset", "offset_mv", "mV"),
        ("latch pair 3 sigma, at BL", "offset", "latch_mv", "mV"),
        ("weakest signal less latch", "offset", "latch_margin_mv", "mV"),
        ("trim time constant", "offset", "trim_tau_ns", "ns"),
        ("trim needed, half ticks", "timing", "trim_needed_half_ticks", ""),
        ("trim after EQ needed", "timing", "trim_after_eq_needed_half_ticks", ""),
        ("pair bias, read", "energy", "pair_bias_pj", "pJ"),
        ("pair switching, read", "energy", "pair_switching_pj", "pJ"),
        ("bitline restore", "energy", "restore_pj", "pJ"),
        ("control lines, read", "energy", "control_pj", "pJ"),
        ("control lines, write", "energy_write", "control_pj", "pJ"),
        ("column select and I/O", "energy", "io_pj", "pJ"),
        ("wordline, VPP", "energy", "wordline_pj", "pJ"),
        ("row enable, VDD", "energy", "row_pj", "pJ"),
        ("VBLP", "energy", "vblp_pj", "pJ"),
        ("energy per read", "energy", "energy_pj", "pJ"),
        ("energy per write", "energy_write", "energy_pj", "pJ"),
    ]
    names = list(result["corners"])
    lines.append(f"{'item':<26}" + "".join(f"{name:>10}" for name in names) + "  unit")
    for label, group, key, unit in rows:
        cells = "".join(f"{result['corners'][name][group][key]:>10.3g}" for name in names)
        lines.append(f"{label:<26}{cells}  {unit}")
    found = result["summary"]
    lines += ["", f"lowest gain {found['lowest_gain']:.3g} at {found['lowest_gain_corner']}, "
              f"offset there {found['offset_at_lowest_gain_mv']:.3g} mV against {1e3 * OFFSET_BUDGET_V:.3g} mV: "
              + ("met" if found["offset_budget_met"] else "MISSED")]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="error budget of the ruttrimsense column")
    parser.add_argument("--out", default=str(ROOT / "build" / "budget"))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--scales", type=float, nargs="+", help="search the pair scale instead")
    args = parser.parse_args()
    if args.scales:
        rows = scale_search(args.scales, folder=pathlib.Path(args.out) / "scales", samples=args.samples)
        print(f"{'scale':>6}{'Wn um':>7}{'Cc side':>8}{'gain':>7}{'corner':>9}{'offset mV':>10}{'trim':>6}{'read pJ':>8}")
        for row in rows:
            print(f"{row['scale']:>6.2f}{row['inv_wn_um']:>7.2f}{row['coupling_side_um']:>8.2f}{row['lowest_gain']:>7.3g}"
                  f"{row['lowest_gain_corner']:>9}{row['offset_at_lowest_gain_mv']:>10.3g}"
                  f"{row['trim_needed_half_ticks']:>6}{row['read_pj']:>8.3g}")
        return
    result = build(folder=args.out, samples=args.samples)
    pathlib.Path(args.out, "budget.json").write_text(json.dumps(result, indent=1))
    print(report(result))


if __name__ == "__main__":
    main()

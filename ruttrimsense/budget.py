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
from dataclasses import dataclass, asdict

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
    # storage cell
    mim_side_um: float = 6.85         # Cs near 70 fF
    mim_space_um: float = 0.60        # rule MIM.b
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
    output_f: float = 8e-15           # inverter drains, set NMOS gate, switches
    switch_w_um: float = 0.8          # trim TG, each device
    switch_l_um: float = 0.13
    trim_error_v: float = 0.25e-3     # history term e, each side
    injection_mismatch: float = 0.10  # share of switch channel charge left unmatched

    # equalizer and wordline
    eq_short_w_um: float = 16.0       # VDD/2 of gate drive at ss_cold
    eq_precharge_w_um: float = 4.0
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


DESIGN = Design()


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


def cell_pitch_um(design=DESIGN):
    return design.mim_side_um + design.mim_space_um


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
print trip_t trip_c gm go cgs cgd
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
    return header + f"""
* bitlines left at the rails by the last restore, lumped (wire estimate)
cbl  bl  0 {cbl} ic={vdd}
cblb blb 0 {cbl} ic=0
veq  eqs 0 pwl(0 0 0.1n {vdd} {t_fall}n {vdd} {t_fall + 0.1}n 0)
req  eqs eq 100
vblp vblp_s 0 {vdd / 2}
rblp vblp_s vblp 1k
xe1  bl  eq vblp 0 sg13_lv_nmos w={design.eq_precharge_w_um}u l={design.eq_l_um}u
xe2  blb eq vblp 0 sg13_lv_nmos w={design.eq_precharge_w_um}u l={design.eq_l_um}u
xe3  bl  eq blb  0 sg13_lv_nmos w={design.eq_short_w_um}u l={design.eq_l_um}u
.control
tran 10p {t_fall}n uic
let split = abs(v(bl)[length(v(bl)) - 1] - v(blb)[length(v(blb)) - 1])
let offset = max(abs(v(bl)[length(v(bl)) - 1] - {vdd / 2}), abs(v(blb)[length(v(blb)) - 1] - {vdd / 2}))
print split offset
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
            for seed in range(1, samples + 1):
                jobs[(name, seed)] = pool.submit(spice.run, _inverter_deck(design, corner, seed),
                                                 folder / name, f"mismatch_{seed}")
                jobs[(name, "untrimmed", seed)] = pool.submit(spice.run, _untrimmed_deck(design, corner, seed),
                                                              folder / name, f"untrimmed_{seed}")
        results = {key: job.result() for key, job in jobs.items()}
    figures = {}
    for name in table:
        device, inverter = results[(name, "device")], results[(name, "inverter")]
        equalize = results[(name, "equalize")]
        diffs = [results[(name, seed)]["trip_t"] - results[(name, seed)]["trip_c"] for seed in range(1, samples + 1)]
        untrimmed = [results[(name, "untrimmed", seed)] for seed in range(1, samples + 1)]
        figures[name] = {
            "set_3sigma_v": three_sigma([run["set_diff"] for run in untrimmed]),
            "latch_3sigma_v": three_sigma([run["latn_diff"] + run["latp_diff"] for run in untrimmed]),
            "leak_one_a": abs(device["leak_one"]), "leak_zero_a": abs(device["leak_zero"]),
            "eq_split_v": equalize["split"], "eq_offset_v": equalize["offset"], "drain_f": device["drain_c"],
            "trip_v": inverter["trip_t"], "gm_s": inverter["gm"], "go_s": inverter["go"],
            "cgs_f": inverter["cgs"], "cgd_f": inverter["cgd"],
            "trip_mismatch_3sigma_v": three_sigma(diffs),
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
    cs = mim_f(design.mim_side_um, corner["cap"])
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
    total = residual + injection + history
    # Untrimmed devices. Both set devices conduct as SENSE closes the pair, so
    # their mismatch acts on the bitlines against a split amplified by k*A.
    # The latch is judged against the weakest bitline signal alone, leaving
    # out the gain of the pair and set before it (conservative).
    set_offset = figures["set_3sigma_v"] / (k * gain)
    r_switch = 1 / (2 * figures["gm_s"])
    tau = trim_tau_s(cx, design.output_f, figures["gm_s"], figures["go_s"], r_switch)
    return {
        "gain": gain, "k": k, "cc_ff": cc * 1e15,
        "trip_mismatch_mv": 1e3 * figures["trip_mismatch_3sigma_v"],
        "residual_mv": 1e3 * residual, "injection_mv": 1e3 * injection,
        "history_mv": 1e3 * history, "ktc_rms_mv": 1e3 * ktc,
        "set_mv": 1e3 * set_offset, "latch_mv": 1e3 * figures["latch_3sigma_v"],
        "offset_mv": 1e3 * (total + set_offset),
        "trim_tau_ns": 1e9 * tau,
    }


def timing_items(design, corner, offsets):
    tau = offsets["trim_tau_ns"] * 1e-9
    from_rail = tau * math.log((corner["vdd"] / 2) / design.trim_error_v)
    after_eq = tau * math.log(5e-3 / design.trim_error_v)
    eq_rise, eq_fall = phases.PHASES["eq"]
    trim_rise, trim_fall = phases.PHASES["trim"]
    return {
        "trim_needed_half_ticks": half_ticks_for(from_rail),
        "trim_after_eq_needed_half_ticks": half_ticks_for(after_eq),
        "trim_half_ticks": trim_fall - trim_rise,
        "trim_after_eq_half_ticks": trim_fall - eq_fall,
    }


def energy_items(design, corner, figures):
    vdd, vpp = corner["vdd"], corner["vpp"]
    cbl = bitline_f(design, figures, corner["cap"])
    cs = mim_f(design.mim_side_um, corner["cap"])
    restore = cbl * vdd * vdd / 2
    io = design.io_f * vdd * vdd * 0.8
    wordline = (design.wordline_wire_f + 2e-15 + 12e-15) * vpp * vpp
    control = 60e-15 * vdd * vdd
    crowbar = 2 * 40e-6 * vdd * 6.25e-9
    return {
        "restore_pj": 1e12 * restore, "io_pj": 1e12 * io, "wordline_pj": 1e12 * wordline,
        "control_pj": 1e12 * control, "crowbar_pj": 1e12 * crowbar,
        "energy_pj": 1e12 * (restore + io + wordline + control + crowbar + cs * vdd * vdd / 2),
    }


def build(design=DESIGN, folder=ROOT / "build" / "budget", samples=30):
    table = corners()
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
        }
    return result


def report(result):
    lines = [f"cell pitch {result['pitch_um']:.2f} um, bitline {result['bitline_um']:.0f} um", ""]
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
        ("energy per access", "energy", "energy_pj", "pJ"),
    ]
    names = list(result["corners"])
    lines.append(f"{'item':<26}" + "".join(f"{name:>10}" for name in names) + "  unit")
    for label, group, key, unit in rows:
        cells = "".join(f"{result['corners'][name][group][key]:>10.3g}" for name in names)
        lines.append(f"{label:<26}{cells}  {unit}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="error budget of the ruttrimsense column")
    parser.add_argument("--out", default=str(ROOT / "build" / "budget"))
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args()
    result = build(folder=args.out, samples=args.samples)
    pathlib.Path(args.out, "budget.json").write_text(json.dumps(result, indent=1))
    print(report(result))


if __name__ == "__main__":
    main()

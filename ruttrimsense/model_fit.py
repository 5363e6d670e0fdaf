# ---------------------------------------------------------------------------
# model_fit.py      block runs and parameters of the column model
# ---------------------------------------------------------------------------
"""Block runs that set the real-number column model's parameters.

The sense path is simulated from the schematic blocks (equalizer,
offset_trim_sa, restore_latch) with the drawn core's wire capacitance taken
from its extraction and grounded on the same nets. The model is then
compared with the whole column on the extracted core, so a block whose
drawn devices differ from its schematic shows up as a model error.
"""

import collections
import math
import os
import pathlib
import re
import subprocess
import sys

from ruttrimsense import phases
from ruttrimsense.offset import MeasurementError, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# bench settings
# ---------------------------------------------------------------------------
EDGE_NS = 0.05                # logic edge into the column's buffers
CONTROL_OHMS = 200            # logic output resistance
FIRST_ACCESS_NS = 5.0         # supplies ramp over 2 ns, then idle
LEVEL_ONE = 0.9               # cell presets, share of VDD, as in the sense bench
LEVEL_ZERO = 0.1
RESOLVE_ONE = 1.0             # presets of the resolve fit, splits either side of the sense bench's
RESOLVE_ZERO = 0.2 
HOLD_US = 10.0
SPLIT_UNIT_V = 1.0            # the log argument of the resolve and I/O times is in volts

# extracted net prefixes of the drawn core and the schematic subcircuit of each
CORE_INSTANCES = {"xsa": "offset_trim_sa", "xlat": "restore_latch", "xeq": "equalizer"}
CORE_PORTS = ("bl", "blb", "eq", "eq_b", "vblp", "trim", "trim_b", "sense", "sense_b",
              "set", "lat_en", "lat_en_b")
SUPPLY_NETS = ("vdd", "vss", "0", "gnd")

PARAMETER_ORDER = (
    "vdd", "vblp", "transfer_ratio", "wl_coupling_v", "eq_residual_v", "level_one", "level_zero",
    "droop_one_v_per_us", "droop_zero_v_per_us", "offset_mean_v", "offset_sigma_v",
    "wl_delay_ns", "sense_delay_ns", "csl_delay_ns", "resolve_base_ns", "resolve_slope_ns",
    "io_base_ns", "io_slope_ns", "seed",
)


# ---------------------------------------------------------------------------
# drawn wire capacitance
# ---------------------------------------------------------------------------
_NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def spice_number(text):
    match = _NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"unreadable value {text!r}")
    suffix = match[2].lower()
    if suffix.startswith("meg"):
        scale = 1e6
    elif suffix[:1] in _SCALE:
        scale = _SCALE[suffix[:1]]
    else:
        raise MeasurementError(f"unreadable value {text!r}")
    return float(match[1]) * scale


def subcircuit_body(netlist_text, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in netlist_text.splitlines():
        words = raw.split()
        if not words or raw.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            found = found or inside
            if inside:
                lines.append(raw)
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            if words[0] == "+" or raw.startswith("+"):
                lines[-1] += " " + raw.lstrip("+ ")
            else:
                lines.append(raw)
    if not found:
        raise MeasurementError(f"subcircuit {name} not in the netlist")
    return lines


def wire_capacitance(netlist_text, cell="sense_core"):
    """Capacitance on each net of the extracted cell, couplings counted on both nets, in F."""
    totals = collections.Counter()
    for line in subcircuit_body(netlist_text, cell)[1:]:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise MeasurementError(f"garbled capacitor: {line}")
        value = spice_number(words[3])
        if value < 0:
            raise MeasurementError(f"negative capacitor: {line}")
        for net in words[1:3]:
            totals[net.lower()] += value
    if not totals:
        raise MeasurementError(f"{cell} holds no capacitor, so it is not an extraction")
    return {net: value for net, value in totals.items() if net not in SUPPLY_NETS}


def placed_wire_loads(wires):
    """Wire loads by schematic subcircuit (None for the top level) and net."""
    placed = collections.defaultdict(dict)
    for net, value in wires.items():
        if net in CORE_PORTS:
            placed[None][net] = value
            continue
        prefix, _, inner = net.partition("_")
        if prefix not in CORE_INSTANCES or not inner:
            raise MeasurementError(f"extracted net {net} has no schematic place")
        placed[CORE_INSTANCES[prefix]][inner] = value
    return placed


def annotated_netlist(netlist_text, placed):
    """The netlist with each schematic block's drawn wire loads added inside it."""
    out, current = [], None
    for raw in netlist_text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        out.append(raw)
        if words and words[0].lower() == ".subckt" and current in placed:
            out.append("* drawn wire loads from the core's extraction")
            for net, value in sorted(placed[current].items()):
                out.append(f"cwire_{net}  {net}  vss  {value * 1e15:.3f}f")
    missing = [name for name in placed if name is not None and f".subckt {name} " not in netlist_text]
    if missing:
        raise MeasurementError("schematic blocks missing from the netlist: " + ", ".join(missing))
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------
# control sources
# ---------------------------------------------------------------------------
def access_ns():
    return phases.ACCESS_HALF_TICKS * phases.HALF_TICK_NS


def control_points(name, accesses, start_ns=FIRST_ACCESS_NS, edge_ns=EDGE_NS):
    """PWL points of one sequencer output over the given accesses (True is a write)."""
    return phases.sequencer_points(name, accesses, start_ns, edge_ns)


def row_points(row, rows_of, start_ns=FIRST_ACCESS_NS, edge_ns=EDGE_NS):
    """PWL points of one row enable over the accesses (rows_of: row of each access or None)."""
    rise, fall = phases.PHASES["wl"]
    points = [(0.0, False)]
    for index, selected in enumerate(rows_of):
        if selected != row:
            continue
        start = start_ns + index * access_ns()
        on, off = start + rise * phases.HALF_TICK_NS, start + fall * phases.HALF_TICK_NS
        points += [(on, False), (on + edge_ns, True), (off, True), (off + edge_ns, False)]
    return points


def tick_ns(index, name, write=False):
    """Time of a phase's rising tick in access `index`."""
    return FIRST_ACCESS_NS + index * access_ns() + phases.PHASES[phases.phase_name(name, write)][0] * phases.HALF_TICK_NS


# ---------------------------------------------------------------------------
# read path circuit
# ---------------------------------------------------------------------------
CONTROLS = ("eq", "trim", "sense", "set", "lat_en", "csl", "iopre", "wen")


def read_path_text(header, netlist, rows_of):
    """Control buffers, the schematic sense core, 16 cells with the column's loads, select and I/O.

    Row 0 and row 1 have wordline drivers; the other 14 cells hold their
    wordlines at VSS.
    """
    accesses = [False] * len(rows_of)
    lines = [
        "column read path from schematic blocks with the drawn core's wire loads",
        "",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies",
        "vdd       vdd      0  pwl(0 0 2n {vdd})",
        "vpp       vpp      0  pwl(0 0 2n {vpp})",
        "vblps     vblp_s   0  pwl(0 0 2n {vdd/2})",
        "rblp      vblp_s   vblp  100",
        "",
        "* sequencer outputs",
    ]
    for name in CONTROLS:
        lines.append(f"v{name:<9} {name}_s  0  {phases.pwl(control_points(name, accesses))}")
        lines.append(f"r{name:<9} {name}_s  {name}_in  {CONTROL_OHMS}")
    lines += ["vdin      din_s    0  0", f"rdin      din_s    din_in  {CONTROL_OHMS}", ""]
    for row in (0, 1):
        lines.append(f"vrow{row}     row{row}_s  0  {phases.pwl(row_points(row, rows_of))}")
        lines.append(f"rrow{row}     row{row}_s  wl_in{row}  {CONTROL_OHMS}")
    lines += [
        "",
        "* control lines",
        "xctl eq_in trim_in sense_in set_in lat_en_in csl_in iopre_in wen_in din_in",
        "+ eq eq_b trim trim_b sense sense_b set lat_en lat_en_b csl iopre_b write_zero write_one",
        "+ vdd 0 control_buffers",
        "",
        "* wordlines of rows 0 and 1, with their wire",
    ]
    for row in (0, 1):
        lines += [f"xwlb{row}  wlb{row}  wl_in{row}  vdd 0 sg13g2_buf_1",
                  f"xwld{row}  wlb{row}  wl{row}  vdd vpp 0 wordline_driver",
                  f"cwl{row}   wl{row}  0  20f"]
    lines += ["", "* cells and bitline loads as in the column"]
    for row in range(16):
        wordline = f"wl{row}" if row < 2 else "0"
        lines.append(f"xcell{row}  bl  {wordline}  0  bitcell")
    lines += [
        "xload_bl  bl  0 bitline_load drains=112",
        "xload_blb blb 0 bitline_load drains=128",
        "",
        "* sense core from its schematic blocks",
        "xeq   bl  blb  eq  eq_b  vblp  0                       equalizer",
        "xsa   bl  blb  trim  trim_b  sense  sense_b  set  vdd  0  offset_trim_sa",
        "xlat  bl  blb  lat_en  lat_en_b  vdd  0                restore_latch",
        "",
        "* column select and the I/O lines' next stage",
        "xsel  bl blb io iob csl iopre_b write_zero write_one vdd 0 column_select",
        "cio   io   0  50f",
        "ciob  iob  0  50f",
        "",
    ]
    return "\n".join(lines)


def top_wire_loads(placed):
    lines = ["* drawn wire loads of the core's ports"]
    for net, value in sorted(placed.get(None, {}).items()):
        lines.append(f"cwire_{net}  {net}  0  {value * 1e15:.3f}f")
    return "\n".join(lines) + "\n"


def probe(name, expression):
    return f"meas tran {name} {expression}"


def presets(one, zero):
    """Row 0 and row 1 start at these shares of VDD, with the MIM's inner node.

    x0 is the MIM of the extracted cell, whose devices signoff renumbers.
    """
    return [
        ".ic v(xcell0.sn)={%s*vdd} v(xcell1.sn)={%s*vdd}" % (one, zero),
        ".ic v(xcell0.x0.1)={%s*vdd} v(xcell1.x0.1)={%s*vdd}" % (one, zero),
        "",
    ]


def cell_read_control(vdd, vpp):
    """Reads of row 0 (a 1) and row 1 (a 0): signal, residual, restore and wordline delay."""
    stop = FIRST_ACCESS_NS + 2 * access_ns()
    lines = [
        *presets(LEVEL_ONE, LEVEL_ZERO),
        ".control",
        "set num_threads=1",
        "save v(bl) v(blb) v(wl0) v(wl1) v(wl_in0) v(wl_in1) v(xcell0.sn) v(xcell1.sn)",
        f"tran 20p {stop:.4f}n 0 20p uic",
    ]
    for index in (0, 1):
        wl_tick, sense_tick = tick_ns(index, "wl"), tick_ns(index, "sense")
        end = FIRST_ACCESS_NS + (index + 1) * access_ns() - 0.1
        lines += [
            probe(f"in_{index}", f"when v(wl_in{index})={0.5 * vdd:.4f} rise=1"),
            probe(f"wl_{index}", f"when v(wl{index})={0.5 * vpp:.4f} rise=1"),
            probe(f"bl_wl_{index}", f"find v(bl) at={wl_tick:.4f}n"),
            probe(f"blb_wl_{index}", f"find v(blb) at={wl_tick:.4f}n"),
            probe(f"bl_sense_{index}", f"find v(bl) at={sense_tick:.4f}n"),
            probe(f"blb_sense_{index}", f"find v(blb) at={sense_tick:.4f}n"),
            probe(f"cell_end_{index}", f"find v(xcell{index}.sn) at={end:.4f}n"),
        ]
    names = [f"{kind}_{index}" for index in (0, 1)
             for kind in ("in", "wl", "bl_wl", "blb_wl", "bl_sense", "blb_sense", "cell_end")]
    lines.append('echo "CELL ' + " ".join(f"{name}=$&{name}" for name in names) + '"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resolve_read_control(vdd):
    """Reads of a full 1 and a weak 0: resolve and I/O times against the split, control delays."""
    stop = FIRST_ACCESS_NS + 2 * access_ns()
    lines = [
        *presets(RESOLVE_ONE, RESOLVE_ZERO),
        ".control",
        "set num_threads=1",
        "save v(bl) v(blb) v(sense) v(csl) v(sense_in) v(csl_in) v(xsa.yt) v(xsa.yc) v(io) v(iob)",
        f"tran 20p {stop:.4f}n 0 20p uic",
        "let pair_split = abs(v(xsa.yt) - v(xsa.yc))",
        "let io_split = abs(v(io) - v(iob))",
    ]
    for index in (0, 1):
        start = FIRST_ACCESS_NS + index * access_ns()
        end = start + access_ns()
        sense_tick = tick_ns(index, "sense")
        lines += [
            probe(f"sense_in_{index}", f"when v(sense_in)={0.5 * vdd:.4f} rise=1 from={start:.4f}n to={end:.4f}n"),
            probe(f"sense_{index}", f"when v(sense)={0.5 * vdd:.4f} rise=1 from={start:.4f}n to={end:.4f}n"),
            probe(f"csl_in_{index}", f"when v(csl_in)={0.5 * vdd:.4f} rise=1 from={start:.4f}n to={end:.4f}n"),
            probe(f"csl_{index}", f"when v(csl)={0.5 * vdd:.4f} rise=1 from={start:.4f}n to={end:.4f}n"),
            probe(f"bl_sense_{index}", f"find v(bl) at={sense_tick:.4f}n"),
            probe(f"blb_sense_{index}", f"find v(blb) at={sense_tick:.4f}n"),
            probe(f"pair_{index}", f"when pair_split={0.8 * vdd:.4f} rise=1 from=$&sense_{index} to={end:.4f}n"),
            probe(f"io_peak_{index}", f"max io_split from=$&csl_{index} to={end:.4f}n"),
            # The high I/O line can sag below VDD less a threshold as CSL
            # opens on a weak split, and the lines then never part by 80 %.
            f"if io_peak_{index} > {0.8 * vdd:.4f}",
            "  " + probe(f"io_{index}", f"when io_split={0.8 * vdd:.4f} rise=1 from=$&csl_{index} to={end:.4f}n"),
            "else",
            f"  let io_{index} = 0",
            "end",
            probe(f"bl_end_{index}", f"find v(bl) at={end - 0.6:.4f}n"),
            probe(f"blb_end_{index}", f"find v(blb) at={end - 0.6:.4f}n"),
        ]
    names = [f"{kind}_{index}" for index in (0, 1)
             for kind in ("sense_in", "sense", "csl_in", "csl", "bl_sense", "blb_sense", "pair", "io_peak",
                          "io", "bl_end", "blb_end")]
    lines.append('echo "RESOLVE ' + " ".join(f"{name}=$&{name}" for name in names) + '"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_text(header, netlist):
    """A stored 1 and a stored 0 on a bitline at VBLP, wordlines held low, for the hold time."""
    return "\n".join([
        "cell droop over a hold",
        "",
        f".include {header}",
        f".include {netlist}",
        "",
        "vdd       vdd      0  {vdd}",
        "vpp       vpp      0  {vpp}",
        "vblps     vblp_s   0  {vdd/2}",
        "rblp      vblp_s   bl  100",
        "vin       in_s     0  0",
        f"rin       in_s     in  {CONTROL_OHMS}",
        "xwld      in  wl  vdd vpp 0 wordline_driver",
        "cwl       wl  0  20f",
        "xone      bl  wl  0  bitcell",
        "xzero     bl  wl  0  bitcell",
        "xload     bl  0  bitline_load drains=126",
        "",
        ".ic v(xone.sn)={%s*vdd} v(xone.x0.1)={%s*vdd}" % (LEVEL_ONE, LEVEL_ONE),
        ".ic v(xzero.sn)={%s*vdd} v(xzero.x0.1)={%s*vdd}" % (LEVEL_ZERO, LEVEL_ZERO),
        "",
        ".control",
        "set num_threads=1",
        "save v(xone.sn) v(xzero.sn)",
        f"tran 10n {HOLD_US}u 0 20n uic",
        probe("one_start", "find v(xone.sn) at=5n"),
        probe("one_end", f"find v(xone.sn) at={HOLD_US}u"),
        probe("zero_start", "find v(xzero.sn) at=5n"),
        probe("zero_end", f"find v(xzero.sn) at={HOLD_US}u"),
        "* the changes are taken here, because $& prints six digits",
        "let one_drop = one_start - one_end",
        "let zero_rise = zero_end - zero_start",
        'echo "HOLD one_start=$&one_start one_drop=$&one_drop zero_start=$&zero_start zero_rise=$&zero_rise"',
        ".endc",
        ".end",
    ]) + "\n"


# ---------------------------------------------------------------------------
# log reading
# ---------------------------------------------------------------------------
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such variable|"
                        r"no such vector|measure .* failed",
                        re.IGNORECASE | re.MULTILINE)


def tagged_values(text, tag):
    """Values of the one line starting with `tag`; an error line or a garbled value fails."""
    errors = ERROR_LINE.findall(text)
    if errors:
        raise MeasurementError(f"ngspice reported {len(errors)} error line(s)")
    lines = [line for line in text.splitlines() if line.startswith(tag + " ")]
    if len(lines) != 1:
        raise MeasurementError(f"{len(lines)} {tag} lines in the log, one expected")
    values = {}
    for word in lines[0].split()[1:]:
        name, equals, number = word.partition("=")
        if not equals:
            raise MeasurementError(f"garbled word {word!r} in the {tag} line")
        try:
            values[name] = float(number)
        except ValueError:
            raise MeasurementError(f"garbled value in the {tag} line: {word}") from None
        if not math.isfinite(values[name]):
            raise MeasurementError(f"non-finite value in the {tag} line: {word}")
    return values


def require(values, names, tag):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{tag} line lacks " + ", ".join(missing))


# ---------------------------------------------------------------------------
# fits
# ---------------------------------------------------------------------------
def log_fit(splits, times):
    """base and slope of t = base + slope * ln(1 V / |split|) through two points."""
    (first, second), (time_first, time_second) = splits, times
    x_first, x_second = (math.log(SPLIT_UNIT_V / abs(value)) for value in (first, second))
    if abs(x_first - x_second) < 0.1:
        raise MeasurementError("the two splits of the fit are too close")
    slope = (time_first - time_second) / (x_first - x_second)
    return time_first - slope * x_first, slope


def cell_parameters(values, vdd, vpp):
    """Transfer ratio, coupling, residual, restore levels and wordline delay from the cell reads."""
    require(values, [f"{kind}_{index}" for index in (0, 1)
                     for kind in ("in", "wl", "bl_wl", "blb_wl", "bl_sense", "blb_sense", "cell_end")], "CELL")
    before = [values[f"bl_wl_{index}"] for index in (0, 1)]
    residual = [values[f"bl_wl_{index}"] - values[f"blb_wl_{index}"] for index in (0, 1)]
    shared = [values[f"bl_sense_{index}"] - values[f"blb_sense_{index}"] - residual[index] for index in (0, 1)]
    steps = [LEVEL_ONE * vdd - before[0], LEVEL_ZERO * vdd - before[1]]
    ratio = (shared[0] - shared[1]) / (steps[0] - steps[1])
    if not 0.02 < ratio < 0.5:
        raise MeasurementError(f"transfer ratio {ratio:.4f} out of range")
    coupling = shared[0] - ratio * steps[0]
    delays = [(values[f"wl_{index}"] - values[f"in_{index}"]) * 1e9 for index in (0, 1)]
    if min(delays) <= 0:
        raise MeasurementError("wordline before its input")
    return {
        "vdd": vdd,
        # bitline level at WL rise after a previous access, which EQ's release sets
        "vblp": before[1],
        "transfer_ratio": ratio,
        "wl_coupling_v": coupling,
        # the second read follows the first read's 1
        "eq_residual_v": residual[1],
        "level_one": values["cell_end_0"] / vdd,
        "level_zero": values["cell_end_1"] / vdd,
        "wl_delay_ns": sum(delays) / 2,
    }


def resolve_parameters(values, vdd):
    """Control delays and the resolve and I/O fits from the two reads of the resolve run.

    Where a read's I/O lines never part by 80 % of VDD, the I/O law is left
    out and io_law_missing says why.
    """
    require(values, [f"{kind}_{index}" for index in (0, 1)
                     for kind in ("sense_in", "sense", "csl_in", "csl", "bl_sense", "blb_sense", "pair", "io_peak",
                                  "io", "bl_end", "blb_end")], "RESOLVE")
    splits = [values[f"bl_sense_{index}"] - values[f"blb_sense_{index}"] for index in (0, 1)]
    if not (splits[0] > 0 > splits[1]):
        raise MeasurementError(f"resolve run splits {splits} do not have the signs of a 1 then a 0")
    for index, split in enumerate(splits):
        read_one = values[f"bl_end_{index}"] - values[f"blb_end_{index}"] > 0.8 * vdd
        read_zero = values[f"blb_end_{index}"] - values[f"bl_end_{index}"] > 0.8 * vdd
        if not (read_one if split > 0 else read_zero):
            raise MeasurementError(f"resolve run read {index} did not restore its split's sign")
    resolve = [(values[f"pair_{index}"] - values[f"sense_{index}"]) * 1e9 for index in (0, 1)]
    resolve_base, resolve_slope = log_fit(splits, resolve)
    sense_delay = [(values[f"sense_{index}"] - values[f"sense_in_{index}"]) * 1e9 for index in (0, 1)]
    csl_delay = [(values[f"csl_{index}"] - values[f"csl_in_{index}"]) * 1e9 for index in (0, 1)]
    fitted = {
        "sense_delay_ns": sum(sense_delay) / 2,
        "csl_delay_ns": sum(csl_delay) / 2,
        "resolve_base_ns": resolve_base,
        "resolve_slope_ns": resolve_slope,
        "resolve_split_one_mv": splits[0] * 1e3,
        "resolve_split_zero_mv": splits[1] * 1e3,
    }
    short = [index for index in (0, 1) if not values[f"io_peak_{index}"] > 0.8 * vdd]
    if short:
        fitted["io_law_missing"] = "; ".join(
            f"read {index} ({splits[index] * 1e3:+.1f} mV) parted the I/O lines by "
            f"{values[f'io_peak_{index}'] * 1e3:.0f} mV at most" for index in short)
        return fitted
    io = [(values[f"io_{index}"] - values[f"csl_{index}"]) * 1e9 for index in (0, 1)]
    fitted["io_base_ns"], fitted["io_slope_ns"] = log_fit(splits, io)
    return fitted


def hold_parameters(values, vdd):
    require(values, ("one_start", "one_drop", "zero_start", "zero_rise"), "HOLD")
    if not values["one_start"] > vdd / 2 > values["zero_start"]:
        raise MeasurementError("held cells did not start at their presets")
    return {
        "droop_one_v_per_us": values["one_drop"] / HOLD_US,
        "droop_zero_v_per_us": values["zero_rise"] / HOLD_US,
    }


# ---------------------------------------------------------------------------
# parameter file
# ---------------------------------------------------------------------------
IO_LAW = ("io_base_ns", "io_slope_ns")


def parameter_text(parameters, source, io_law=True):
    """The model's parameter file; every name of PARAMETER_ORDER must be present.

    Without io_law the I/O time law is left out, for the model's +no_io_law.
    """
    names = [name for name in PARAMETER_ORDER if io_law or name not in IO_LAW]
    missing = [name for name in names if name not in parameters]
    if missing:
        raise MeasurementError("parameters missing: " + ", ".join(missing))
    lines = [f"# {line}" for line in source]
    width = max(len(name) for name in PARAMETER_ORDER)
    for name in names:
        value = parameters[name]
        text = f"{int(value)}" if name == "seed" else f"{value:.6g}"
        lines.append(f"{name:<{width}}  {text}")
    return "\n".join(lines) + "\n"


def read_parameter_file(path):
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in PARAMETER_ORDER:
            raise MeasurementError(f"{path}:{number}: unreadable parameter line")
        values[words[0]] = float(words[1])
    return values


# ---------------------------------------------------------------------------
# column sense bench on the extracted core
# ---------------------------------------------------------------------------
_INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
# leaf cells that come from the netlist, never from the deck's own includes
LEAF_FILES = {"cells/sense_core.sp"}


def expanded_deck(path, root=ROOT):
    """A bench deck with its project includes inlined and its leaf-cell includes dropped."""
    path = pathlib.Path(path)
    text = (root / path).read_text() if not path.is_absolute() else path.read_text()

    def inline(match):
        name = match[1]
        if name in LEAF_FILES:
            return "* " + match[0]
        included = root / name
        if not included.is_file():
            raise MeasurementError(f"include {name} not found")
        return _INCLUDE.sub(inline, included.read_text())

    return _INCLUDE.sub(inline, text)


_ROOT_PATH = re.compile(r"\$ROOT/([^\"\]\s]+)")


def linked_root_paths(text, folder, root=ROOT):
    """Each $ROOT/PATH of a deck as a link in the run folder.

    ngspice lowers the case of the deck's text, file names in sim_args too,
    so a project path is reached through a link with a lower-case name.
    """
    folder = pathlib.Path(folder)
    links = {}

    def link(match):
        target = root / match[1]
        if not target.exists():
            raise MeasurementError(f"{match[0]} not found; build it first")
        if match[1] not in links:
            name = f"root_file_{len(links)}"
            path = folder / name
            if path.is_symlink() or path.exists():
                path.unlink()
            path.symlink_to(target.resolve())
            links[match[1]] = name
        return links[match[1]]

    return _ROOT_PATH.sub(link, text)


_READS = re.compile(r"^\.param\s+reads\s*=\s*\d+\s*$", re.IGNORECASE | re.MULTILINE)


def column_sense_deck(header, netlist, folder, root=ROOT):
    """benches/sense.sp with the corner's header and the leaf netlist in place of its includes.

    The deck stops after its first two reads, the 1 and the 0 at 90 % of
    their rails, which are the ones compared with the model.
    """
    body = linked_root_paths(expanded_deck("benches/sense.sp", root), folder, root)
    body, count = _READS.subn(".param reads = 2", body)
    if count != 1:
        raise MeasurementError(f"{count} '.param reads' lines in benches/sense.sp, one expected")
    title, _, rest = body.partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", rest])


def column_sense_figures(text):
    """sense_time_ns and resolve_ns of the column bench, stored 1 then stored 0."""
    errors = ERROR_LINE.findall(text)
    if errors:
        raise MeasurementError(f"ngspice reported {len(errors)} error line(s) in the column run")
    figures = {}
    for name in ("sense_time_ns", "resolve_ns"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 2:
            raise MeasurementError(f"{len(found)} {name} lines in the column run, two expected")
        try:
            figures[name] = [float(value) for value in found]
        except ValueError:
            raise MeasurementError(f"garbled {name} in the column run") from None
        if not all(math.isfinite(value) and value > 0 for value in figures[name]):
            raise MeasurementError(f"{name} of the column run is not a positive time")
    return figures


def model_figures(text, io_law=True):
    """sense_time_ns, resolve_ns and read_bit printed by the model's testbench, row 0 then row 1.

    Without io_law the testbench prints no sense_time_ns, and none may appear.
    """
    figures = {}
    if not io_law and re.search(r"^sense_time_ns\s*=", text, re.MULTILINE):
        raise MeasurementError("the model printed a sense time without its I/O law")
    for name in ("sense_time_ns", "resolve_ns", "read_bit") if io_law else ("resolve_ns", "read_bit"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 2:
            raise MeasurementError(f"{len(found)} {name} lines from the model, two expected")
        try:
            figures[name] = [float(value) for value in found]
        except ValueError:
            raise MeasurementError(f"garbled {name} from the model") from None
    if figures["read_bit"] != [1.0, 0.0]:
        raise MeasurementError(f"the model read {figures['read_bit']}, not 1 then 0")
    return figures


def error_pct(model, transistor):
    """Model error against the transistors, in % of the transistor figure."""
    if transistor <= 0:
        raise MeasurementError("transistor figure is not positive")
    return (model - transistor) / transistor * 100.0


# ---------------------------------------------------------------------------
# running
# ---------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VPP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def block_parameters(settings):
    """Run the block decks of one corner and return the model's fitted parameters."""
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    vdd, vpp = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VPP"])
    netlist_text = pathlib.Path(settings["SIGNOFF_NETLIST"]).read_text()
    placed = placed_wire_loads(wire_capacitance(netlist_text))
    annotated = folder / "blocks.spice"
    annotated.write_text(annotated_netlist(netlist_text, placed))

    header = settings["SIGNOFF_HEADER"]
    cell_deck = read_path_text(header, annotated, rows_of=[0, 1]) + top_wire_loads(placed) + cell_read_control(vdd, vpp)
    resolve_deck = read_path_text(header, annotated, rows_of=[0, 1]) + top_wire_loads(placed) + resolve_read_control(vdd)
    parameters = {}
    parameters.update(cell_parameters(tagged_values(run_ngspice(cell_deck, folder, "cell"), "CELL"), vdd, vpp))
    parameters.update(resolve_parameters(tagged_values(run_ngspice(resolve_deck, folder, "resolve"), "RESOLVE"), vdd))
    parameters.update(hold_parameters(tagged_values(run_ngspice(hold_text(header, annotated), folder, "hold"),
                                                    "HOLD"), vdd))
    return parameters


# ---------------------------------------------------------------------------
# model in Icarus
# ---------------------------------------------------------------------------
MODEL_SOURCES = ("rtl/sequencer.sv", "model/column_model.sv", "model/sense_tb.sv")


def run_model(parameter_path, folder, root=ROOT, io_law=True):
    """Build the model's sense testbench in the run folder and run it on the parameter file."""
    folder = pathlib.Path(folder)
    binary = folder / "model_sense_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(root / "rtl"),
                            "-s", "sense_tb", "-o", str(binary), *(str(root / name) for name in MODEL_SOURCES)],
                           capture_output=True, text=True)
    (folder / "model_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise MeasurementError("the model did not build, see model_build.log")
    options = [f"+model_params={parameter_path}", "+no_mismatch"] + ([] if io_law else ["+no_io_law"])
    done = subprocess.run(["vvp", "-n", str(binary), *options], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR)", log, re.MULTILINE):
        raise MeasurementError("the model run failed, see model.log")
    return log


def main():
    settings = environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    parameters = block_parameters(settings)
    # Nominal devices: the systematic offset is already inside the resolve fit.
    parameters.update(offset_mean_v=0.0, offset_sigma_v=0.0, seed=1)
    io_law = "io_law_missing" not in parameters
    source = [f"column model parameters at {settings['SIGNOFF_CORNER']}, written by the model bench",
              "from the cell, resolve and hold runs in this folder"]
    if not io_law:
        source.append("no I/O law: " + parameters["io_law_missing"])
    parameter_path = folder / "model_params.txt"
    parameter_path.write_text(parameter_text(parameters, source, io_law))

    model = model_figures(run_model(parameter_path, folder, io_law=io_law), io_law)
    deck = column_sense_deck(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], folder)
    column = column_sense_figures(run_ngspice(deck, folder, "column_sense"))

    for name in PARAMETER_ORDER[:-3] + ("resolve_split_one_mv", "resolve_split_zero_mv"):
        if name in parameters and not name.startswith("offset"):
            print(f"{name} = {parameters[name]:.6g}")
    for label, index in (("one", 0), ("zero", 1)):
        if io_law:
            print(f"model_sense_time_{label}_ns = {model['sense_time_ns'][index]:.4f}")
        print(f"column_sense_time_{label}_ns = {column['sense_time_ns'][index]:.4f}")
        print(f"model_resolve_{label}_ns = {model['resolve_ns'][index]:.4f}")
        print(f"column_resolve_{label}_ns = {column['resolve_ns'][index]:.4f}")
    # Without an I/O law the model has no sense time, so model_agreement
    # is left unmeasured and fails; the resolve comparison still stands.
    if io_law:
        for index in (0, 1):
            print(f"sense_time_error_pct = {error_pct(model['sense_time_ns'][index], column['sense_time_ns'][index]):.3f}")
    else:
        print("model: no sense time, because the resolve run's " + parameters["io_law_missing"], file=sys.stderr)
    for index in (0, 1):
        print(f"resolve_error_pct = {error_pct(model['resolve_ns'][index], column['resolve_ns'][index]):.3f}")

# ---------------------------------------------------------------------------
# offset.py      sense amplifier offset by bisection on the bitline step
# ---------------------------------------------------------------------------
"""Sense-core offset decks and their results.

Every trial follows a first read, so that the one under test enters trim
from the rails latched by it. The core is driven through the column's
control buffers and loaded with its column select and I/O lines. Offsets
are in mV of BL - BLB, and a positive offset_after_mv is the step a stored
1 needs to read as 1.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess

from ruttrimsense import phases

# ---------------------------------------------------------------------------
# search settings
# ---------------------------------------------------------------------------
CALIBRATION_V = 0.02          # injection source swing for the small-signal trials
PREVIOUS_V = 0.6              # first read's injection swing, or the sign of its data
ACCESSES = 2
EDGE_NS = 0.05                # sequencer output edge
INJECTION_EDGE_NS = 0.1
CONTROL_OHMS = 200            # sequencer output resistance
SEQUENCER_OUTPUTS = ("eq", "trim", "sense", "set", "lat_en", "csl", "iopre", "wen")

# The offset bench starts late in the first read, with SENSE and LAT_EN on,
# from an operating point that nodesets hold to that read's data, so no trial
# spends time on the first read's decision. The directed read starts idle,
# where its scan takes the trip points with both trim loops closed.
LATCHED_START_NS = 14.5 * phases.HALF_TICK_NS

# The search starts about the share of the stored trip difference that trim
# leaves (slopes of 0.09 to 0.23 of offset after against before, 30 samples a
# corner). The half width covers what trim cannot see, the latch and the drawn
# core's systematic offset, which lay within -4.8 to 8.8 mV of that start
# over 217 samples at the five corners.
SEARCH_RESOLUTION_MV = 80.0 / 2 ** 9
BRACKET_SHARE = 0.2
BRACKET_HALF_MV = 20.0
SEARCH_TRIALS = math.ceil(math.log2(2 * BRACKET_HALF_MV / SEARCH_RESOLUTION_MV))

# A print step alone would also cap the time step, since ngspice takes the
# smaller of it and a fiftieth of the run. The source corners are breakpoints,
# and a 0.25 ns cap moved no threshold by more than one search step against
# 0.1 ns.
PRINT_STEP_NS = 0.02
MAX_STEP_NS = 0.25

# inner nets of the drawn core, as its extraction names them
TRUE_IN, TRUE_OUT = "xcore.xsa_xt", "xcore.xsa_yt"
COMP_IN, COMP_OUT = "xcore.xsa_xc", "xcore.xsa_yc"


class MeasurementError(RuntimeError):
    """A simulation result that is missing, garbled or out of range."""


# ---------------------------------------------------------------------------
# bench times
# ---------------------------------------------------------------------------
def access_ns():
    return phases.ACCESS_HALF_TICKS * phases.HALF_TICK_NS


def probe_times_ns(origin_ns=0.0):
    """Sampling times within the access under test, on a bench that starts at origin_ns."""
    start = (ACCESSES - 1) * access_ns() - origin_ns
    trim_fall = phases.edges_ns("trim")[1]
    wl_rise = phases.edges_ns("wl")[0]
    sense_rise = phases.edges_ns("sense")[0]
    lat_fall = phases.edges_ns("lat_en")[1]
    return {
        "store": start + trim_fall + 0.4,
        "before": start + wl_rise - 0.05,
        "sense": start + sense_rise - 0.05,
        "end": start + lat_fall - 0.5,
    }


def stop_ns(origin_ns=0.0):
    return ACCESSES * access_ns() - origin_ns


# ---------------------------------------------------------------------------
# deck text
# ---------------------------------------------------------------------------
def clipped_points(points, origin_ns):
    """PWL points moved to start at origin_ns; no edge may cross it."""
    level = points[0][1]
    kept = []
    for time, value in points:
        if time <= origin_ns:
            level = value
        else:
            kept.append((time - origin_ns, value))
    if kept and kept[0][0] < EDGE_NS and kept[0][1] != level:
        raise MeasurementError(f"a source edge crosses the bench start at {origin_ns} ns")
    return [(0.0, level)] + kept


def control_sources(origin_ns=0.0):
    """Sequencer outputs of back-to-back reads into the column's control buffers."""
    lines = []
    for name in SEQUENCER_OUTPUTS:
        points = phases.sequencer_points(name, [False] * ACCESSES, 0.0, EDGE_NS)
        lines += [f"v{name:<9} {name}_s   0  {phases.pwl(clipped_points(points, origin_ns))}",
                  f"r{name:<9} {name}_s   {name}_in  {CONTROL_OHMS}"]
    lines += ["vdin      din_s    0  0",
              f"rdin      din_s    din_in  {CONTROL_OHMS}"]
    return lines


def injection_source(origin_ns=0.0):
    """Bitline step source: the latching read in the first access, the trial step in the last."""
    first = phases.edges_ns("wl")[0] - origin_ns
    last = first + (ACCESSES - 1) * access_ns()
    edge = INJECTION_EDGE_NS
    if first <= 0.0:
        return f"vinj      inj_src  0  pwl(0 0 {last:.4f}n 0 {last + edge:.4f}n {{step}})"
    return (f"vinj      inj_src  0  pwl(0 0 {first:.4f}n 0 {first + edge:.4f}n {{previous}} "
            f"{last:.4f}n {{previous}} {last + edge:.4f}n {{previous+step}})")


def latched_nodesets():
    """The first read's data, a 1 for previous > 0: bitlines at the rails, the pair cross-coupled."""
    one, zero = "{vdd*(previous>0)}", "{vdd*(previous<0)}"
    return [f".nodeset v(bl)={one} v(blb)={zero}",
            f".nodeset v({TRUE_IN})={one} v({TRUE_OUT})={zero}",
            f".nodeset v({COMP_IN})={zero} v({COMP_OUT})={one}"]


def circuit_text(header, netlist, cell_on_complement=False, origin_ns=0.0):
    """Sense core on lumped bitlines, driven and loaded as in the column, with the step injection.

    The step goes on bench node bl. With cell_on_complement it reaches the
    core's blb port, as for a cell on the complement bitline. A bench that
    starts after the first read's decision (origin_ns) holds its data by
    nodesets.
    """
    ports = "blb bl" if cell_on_complement else "bl blb"
    nodesets = ["", "* the first read's data", *latched_nodesets()] if origin_ns > 0.0 else []
    return "\n".join([
        "sense core offset by bisection on the bitline step",
        "",
        f".include {header}",
        f".include {netlist}",
        ".options method=gear reltol=1e-4",
        ".param previous=0 step=0",
        "",
        "* supplies",
        "vdd       vdd      0  {vdd}",
        "vblp_src  vblp_s   0  {vdd/2}",
        "rblp      vblp_s   vblp  100",
        "",
        "* sequencer outputs and the column's control buffers",
        *control_sources(origin_ns),
        "xctl eq_in trim_in sense_in set_in lat_en_in csl_in iopre_in wen_in din_in",
        "+ eq eq_b trim trim_b sense sense_b set lat_en lat_en_b csl iopre_b write_zero write_one",
        "+ vdd 0 control_buffers",
        "",
        "* lumped bitlines, every position an off drain",
        "xload_bl  bl   0  bitline_load  drains=128",
        "xload_blb blb  0  bitline_load  drains=128",
        "",
        "* bitline step through a kit capacitor, matched on BLB",
        injection_source(origin_ns),
        "rinj      inj_src  inj   1k",
        "xcinj     inj      bl    cap_cmim  w=4.83u  l=4.83u",
        "vinjb     injb_src 0  0",
        "rinjb     injb_src injb  1k",
        "xcinjb    injb     blb   cap_cmim  w=4.83u  l=4.83u",
        "",
        "* device under test",
        f"xcore  {ports} eq eq_b vblp trim trim_b sense sense_b set lat_en lat_en_b vdd 0  sense_core",
        "",
        "* column select and the I/O lines' next stage",
        f"xsel   {ports} io iob csl iopre_b write_zero write_one vdd 0  column_select",
        "cio       io       0  50f",
        "ciob      iob      0  50f",
        *nodesets,
        "",
    ])


def measure_lines(label, upto="end", origin_ns=0.0):
    """Measures of one trial up to its store, sense or end probe, and the TRIAL line."""
    times = probe_times_ns(origin_ns)
    probes = [("xt0", TRUE_IN, 0.001), ("xc0", COMP_IN, 0.001),
              ("xts", TRUE_IN, times["store"]), ("xcs", COMP_IN, times["store"])]
    if upto in ("sense", "end"):
        for when in ("before", "sense"):
            probes += [(f"bl_{when}", "bl", times[when]), (f"blb_{when}", "blb", times[when]),
                       (f"xt_{when}", TRUE_IN, times[when]), (f"yt_{when}", TRUE_OUT, times[when])]
    if upto == "end":
        probes += [("bl_end", "bl", times["end"]), ("blb_end", "blb", times["end"])]
    lines = [f"meas tran {name} find v({node}) at={time:.4f}n" for name, node, time in probes]
    values = " ".join(f"{name}=$&{name}" for name, _, _ in probes)
    lines.append(f'echo "TRIAL {label} {values}"')
    return lines


def tran_line(stop_ns):
    return f"tran {PRINT_STEP_NS * 1e3:g}p {stop_ns:.4f}n 0 {MAX_STEP_NS * 1e3:g}p"


def search_bracket_mv(stored_mv):
    """Bisection range about the share of the stored trip difference that trim leaves."""
    center = BRACKET_SHARE * stored_mv
    return center - BRACKET_HALF_MV, center + BRACKET_HALF_MV


def control_text(origin_ns=0.0):
    # the calibration trials need no decision, so they stop at SENSE
    stop_store = probe_times_ns(origin_ns)["store"] + 0.1
    stop_sense = probe_times_ns(origin_ns)["sense"] + 0.1
    tran_full = tran_line(stop_ns(origin_ns))
    lines = [
        ".control",
        "set num_threads=1",
        f"save v(bl) v(blb) v({TRUE_IN}) v({TRUE_OUT}) v({COMP_IN}) v({COMP_OUT})",
        "",
        "* small-signal trials after a latched 0",
        f"alterparam previous = {-PREVIOUS_V}",
        f"alterparam step = {CALIBRATION_V}",
        "reset",
        tran_line(stop_sense),
        *measure_lines("up", "sense", origin_ns),
        "let split_up = (bl_sense - blb_sense) - (bl_before - blb_before)",
        'set split_up = "$&split_up"',
        "let stored = (xts - xcs) * 1000",
        'set stored = "$&stored"',
        "destroy all",
        f"alterparam step = {-CALIBRATION_V}",
        "reset",
        tran_line(stop_sense),
        *measure_lines("down", "sense", origin_ns),
        "let split_down = (bl_sense - blb_sense) - (bl_before - blb_before)",
        'set split_down = "$&split_down"',
        "destroy all",
        "",
        "* trim entered after a latched 1",
        f"alterparam previous = {PREVIOUS_V}",
        "alterparam step = 0",
        "reset",
        tran_line(stop_store),
        *measure_lines("history", "store", origin_ns),
        "destroy all",
        "",
        "* bisection on the bitline step, after a latched 0",
        f"alterparam previous = {-PREVIOUS_V}",
        f"let ratio = ($split_up - $split_down) / {2 * CALIBRATION_V}",
        'set ratio = "$&ratio"',
        'echo "RATIO $ratio"',
        f"let low = {BRACKET_SHARE} * ($stored) - {BRACKET_HALF_MV}",
        'set low = "$&low"',
        f"let high = {BRACKET_SHARE} * ($stored) + {BRACKET_HALF_MV}",
        'set high = "$&high"',
        'echo "TRIAL bracket low=$low high=$high"',
        f"repeat {SEARCH_TRIALS}",
        "  let middle = ($low + $high) / 2",
        '  set middle = "$&middle"',
        "  let amplitude = middle / 1000 / $ratio",
        "  alterparam step = $&amplitude",
        "  reset",
        f"  {tran_full}",
        *("  " + line for line in measure_lines("search $middle", origin_ns=origin_ns)),
        "  if bl_end > blb_end",
        '    set high = "$middle"',
        "  else",
        '    set low = "$middle"',
        "  end",
        "  destroy all",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck_text(header, netlist, part="all"):
    circuit, _ = part_mismatch(circuit_text(header, netlist, origin_ns=LATCHED_START_NS), part)
    return circuit + control_text(LATCHED_START_NS)


# ---------------------------------------------------------------------------
# log reading
# ---------------------------------------------------------------------------
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such variable",
                        re.IGNORECASE | re.MULTILINE)


def parse_trials(text):
    """TRIAL lines of a log as a list of (label words, {name: value})."""
    errors = ERROR_LINE.findall(text)
    if errors:
        raise MeasurementError(f"ngspice reported {len(errors)} error line(s)")
    trials = []
    for line in text.splitlines():
        if not line.startswith("TRIAL "):
            continue
        words = line.split()[1:]
        label = [word for word in words if "=" not in word]
        values = {}
        for word in words:
            if "=" not in word:
                continue
            name, _, number = word.partition("=")
            try:
                values[name] = float(number)
            except ValueError:
                raise MeasurementError(f"garbled value in: {line}") from None
            if not math.isfinite(values[name]):
                raise MeasurementError(f"non-finite value in: {line}")
        trials.append((label, values))
    return trials


def trip_difference_mv(true_volts, complement_volts):
    """Trip point of the true inverter minus that of the complement, in mV."""
    return (true_volts - complement_volts) * 1e3


def bisect(reads_one, low, high, count):
    """Step at which reads_one(step) turns true, searched over [low, high] in count trials."""
    if not low < high or count < 1:
        raise ValueError("empty search range")
    for _ in range(count):
        middle = (low + high) / 2
        if reads_one(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def replay_search(search_trials, low, high, count=SEARCH_TRIALS):
    """Threshold from the logged search trials, checking that they follow the bisection."""
    if len(search_trials) != count:
        raise MeasurementError(f"{len(search_trials)} search trials logged, {count} expected")
    pending = list(search_trials)

    def reads_one(step):
        logged_step, bl_end, blb_end = pending.pop(0)
        # ngspice logs each step to six significant digits
        if abs(logged_step - step) > 1e-5 * max(1.0, abs(step)):
            raise MeasurementError(f"search trial at {logged_step} mV, bisection expected {step} mV")
        return bl_end > blb_end

    threshold = bisect(reads_one, low, high, count)
    resolution = (high - low) / 2 ** count
    if threshold - low < resolution or high - threshold < resolution:
        raise MeasurementError(f"read flips outside the {low} to {high} mV search range")
    return threshold


def restored_one(bl_end, blb_end, vdd):
    """A read of 1 restored to 80% of the supply or more."""
    return bl_end - blb_end >= 0.8 * vdd


def figures(text):
    """Figures of one sample from the ngspice log."""
    trials = parse_trials(text)
    by_label = {" ".join(label): values for label, values in trials}
    for needed in ("up", "down", "history", "bracket"):
        if needed not in by_label:
            raise MeasurementError(f"trial '{needed}' missing from the log")
    up, down, history, bracket = (by_label[name] for name in ("up", "down", "history", "bracket"))

    # every trial after a latched 0 is the same circuit until its step
    for values in (down, *(v for l, v in trials if l[0] == "search")):
        for name in ("xts", "xcs"):
            if abs(values[name] - up[name]) > 1e-6:
                raise MeasurementError("stored trip points differ between trials, so the mismatch was not kept")

    input_swing = (up["xt_sense"] - up["xt_before"]) - (down["xt_sense"] - down["xt_before"])
    output_swing = (up["yt_sense"] - up["yt_before"]) - (down["yt_sense"] - down["yt_before"])
    bitline_swing = (up["bl_sense"] - up["bl_before"]) - (down["bl_sense"] - down["bl_before"])
    if bitline_swing <= 0 or input_swing <= 0:
        raise MeasurementError("the calibration step did not reach the input")

    search = []
    for label, values in trials:
        if label[0] == "search":
            search.append((float(label[1]), values["bl_end"], values["blb_end"]))

    # the deck's bracket must be the one that the logged trip points give,
    # to the six digits that ngspice logs
    stored_mv = trip_difference_mv(up["xts"], up["xcs"])
    low, high = search_bracket_mv(stored_mv)
    if abs(bracket["low"] - low) > 0.01 or abs(bracket["high"] - high) > 0.01:
        raise MeasurementError(f"search bracket {bracket['low']} to {bracket['high']} mV, "
                               f"the stored trip points give {low:.4f} to {high:.4f} mV")

    return {
        "offset_after_mv": replay_search(search, bracket["low"], bracket["high"]),
        "offset_before_mv": stored_mv,
        "k": input_swing / bitline_swing,
        "gain": -output_swing / input_swing,
        "history_mv": trip_difference_mv(history["xts"], history["xcs"]) - trip_difference_mv(up["xts"], up["xcs"]),
    }


# ---------------------------------------------------------------------------
# mismatch of a part of the core
# ---------------------------------------------------------------------------
MISMATCH_SECTION = re.compile(r"^\.lib\s+\S+\s+\w+_mismatch\s*$", re.IGNORECASE | re.MULTILINE)
MISMATCH_PARTS = ("all", "latch", "others")
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"}
# the restore latch's own sink and source, as the extraction names them
LATCH_NETS = {"xlat_sink", "xlat_source"}
LATCH_CELL = "restore_latch"


def has_mismatch(header_text):
    """Whether a model header loads any of the kit's mismatch sections."""
    return bool(MISMATCH_SECTION.search(header_text))


def part_mismatch(text, part):
    """SPICE text with the kit's mismatch switched off (mm_ok=0) outside one part.

    part "latch" keeps it on the restore latch's devices alone, "others" on
    every device but the latch's, "all" leaves the text as it is. Returns the
    text and the number of latch (True) and other (False) devices. A latch
    device is one inside the restore_latch subcircuit (schematic) or one with
    a terminal on the latch's sink or source net (extracted, flat).
    """
    if part not in MISMATCH_PARTS:
        raise MeasurementError(f"unknown mismatch part {part!r}")
    lines = text.splitlines()
    subcircuit = None
    counts = {True: 0, False: 0}
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuit = words[1].lower()
            continue
        if keyword.startswith(".ends"):
            subcircuit = None
            continue
        models = [word for word in words[1:] if "=" not in word]
        if not keyword.startswith("x") or not models or models[-1].lower() not in KIT_DEVICES:
            continue
        nodes = {word.lower() for word in models[:-1]}
        latch = subcircuit == LATCH_CELL or bool(nodes & LATCH_NETS)
        counts[latch] += 1
        if part != "all" and latch != (part == "latch"):
            if re.search(r"\bmm_ok\s*=", line, re.IGNORECASE):
                raise MeasurementError(f"device already sets mm_ok: {line}")
            lines[index] = line.rstrip() + " mm_ok=0"
    return "\n".join(lines) + "\n", counts


def isolated_netlist(netlist_path, part, folder):
    """The core's netlist, written to folder, with mismatch on one part only."""
    text, counts = part_mismatch(pathlib.Path(netlist_path).read_text(), part)
    if counts[True] < 4 or counts[False] < 4:
        raise MeasurementError(f"{counts[True]} latch and {counts[False]} other devices found in the netlist")
    path = pathlib.Path(folder) / f"netlist_{part}_mismatch.spice"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# running
# ---------------------------------------------------------------------------
def run_ngspice(deck, folder, name):
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}, see {name}.log")
    return log


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="sense-core offset of one mismatch sample")
    parser.add_argument("--mismatch", choices=MISMATCH_PARTS, default="all",
                        help="devices that keep the kit's mismatch (default all)")
    options = parser.parse_args(arguments)
    settings = environment()
    folder = settings["SIGNOFF_DIR"]
    header_path = pathlib.Path(settings["SIGNOFF_HEADER"])
    if not header_path.is_file():
        raise MeasurementError(f"model header {header_path} not found")
    mismatch = has_mismatch(header_path.read_text())

    netlist = settings["SIGNOFF_NETLIST"]
    if options.mismatch != "all":
        if not mismatch:
            raise MeasurementError(f"mismatch on the {options.mismatch} part asked for, but the header has none")
        netlist = isolated_netlist(netlist, options.mismatch, folder)
    deck = deck_text(header_path, netlist, options.mismatch)
    log = run_ngspice(deck, folder, "offset")

    results = figures(log)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    # printed only where no mismatch section is loaded, so that the nominal
    # row can never take a mismatch sample's figure
    if not mismatch:
        print(f"offset_nominal_mv = {results['offset_after_mv']:.4f}")


# ---------------------------------------------------------------------------
# directed read with a large trip mismatch
# ---------------------------------------------------------------------------
MISMATCH_LIBRARY = re.compile(r"^(\.lib\s+\S+\s+)(mos_\w+?|res_\w+?|cap_\w+?|hbt_\w+?)(_mismatch)?\s*$", re.MULTILINE)


def mismatch_header(text, seed):
    """A header with the kit's mismatch sections and the given seed."""
    text = MISMATCH_LIBRARY.sub(lambda match: f"{match[1]}{match[2]}_mismatch", text)
    text, count = re.subn(r"(?m)^\.option\s+seed=\d+", f".option seed={seed}", text)
    if count != 1:
        raise MeasurementError("header holds no .option seed line")
    return text


def trip_control_text():
    """Operating point with both trim loops closed, for a seed scan."""
    return "\n".join([
        ".control",
        "set num_threads=1",
        "save v(bl) v(blb) v(" + TRUE_IN + ") v(" + COMP_IN + ")",
        "tran 1p 2p",
        *measure_lines("trip", "store")[:2],
        'echo "TRIAL trip xt0=$&xt0 xc0=$&xc0"',
        ".endc",
        ".end",
    ]) + "\n"


def read_control_text(step_mv):
    """Calibration trials, then one read of the given bitline step after a latched 0."""
    text = control_text()
    head = text[:text.index("* trim entered after a latched 1")]
    tran_full = tran_line(stop_ns())
    return head + "\n".join([
        f"alterparam previous = {-PREVIOUS_V}",
        f"let amplitude = {step_mv / 1000} / (($split_up - $split_down) / {2 * CALIBRATION_V})",
        "alterparam step = $&amplitude",
        "reset",
        tran_full,
        *measure_lines(f"read {step_mv}"),
        ".endc",
        ".end",
    ]) + "\n"


def read_figures(text, vdd, cell_on_complement=False):
    """Bit read on bench node bl, and the trip point of its side less the other side's."""
    trials = {" ".join(label[:1]): values for label, values in parse_trials(text)}
    if "read" not in trials or "up" not in trials:
        raise MeasurementError("read trial missing from the log")
    read = trials["read"]
    return {
        "read_bit": 1 if restored_one(read["bl_end"], read["blb_end"], vdd) else 0,
        "trip_mismatch_mv": (-1 if cell_on_complement else 1) * trip_difference_mv(read["xt0"], read["xc0"]),
    }

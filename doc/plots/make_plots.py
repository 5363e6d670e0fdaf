#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_plots.py      datasheet plots from the phase table and a run
# ---------------------------------------------------------------------------
"""Generate the datasheet's PNG files in doc/plots, beside this script.

timing.png is drawn from the phase table (ruttrimsense.phases). offset.png is
read from spec/values.csv of a signoff run folder (--run, by default the whole
run build/signoff/ruttrimsense), and read.png reruns the sense deck of the same
folder in a temporary folder with its waveforms written out. layout.png is the
drawn core (build/layout/sense_core.gds) rendered by KLayout in the kit's
layer colours. Every plot names the run or file that it was made from.
"""

import argparse
import csv
import io
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ruttrimsense import phases  # noqa: E402

PLOTS = pathlib.Path(__file__).resolve().parent
LIMITS = ROOT / "signoff" / "ruttrimsense.limits.toml"
DPI = 100
PALETTE_COLOURS = 64

# label, read phase, write phase (None where the access has no such phase)
TIMING_ROWS = [
    ("EQ",     "eq",     "eq_write"),
    ("TRIM",   "trim",   "trim_write"),
    ("WL",     "wl",     "wl"),
    ("SENSE",  "sense",  "sense_write"),
    ("SET",    "set",    None),
    ("LAT_EN", "lat_en", "lat_en"),
    ("CSL",    "csl",    "csl_write"),
    ("IOPRE",  "iopre",  "iopre"),
    ("WEN",    None,     "wen"),
]

OFFSET_ROWS = {"after": "offset_after_trim", "before": "offset_before_trim"}
OFFSET_WHERE = re.compile(r"^\s*(?P<corner>[^,]+?)\s*,\s*3sigma of (?P<samples>\d+) samples?\s*$")

# sense bench nodes: label, vector
READ_TRACES = [
    ("WL0",  "v(xcol.wl0)"),
    ("WL1",  "v(xcol.wl1)"),
    ("YT",   "v(xcol.xcore.xsa_yt)"),
    ("YC",   "v(xcol.xcore.xsa_yc)"),
    ("BL",   "v(xcol.bl)"),
    ("BLB",  "v(xcol.blb)"),
    ("IO",   "v(io)"),
    ("IOB",  "v(iob)"),
]
READ_PANELS = [("wordlines", ["WL0", "WL1"]), ("pair outputs", ["YT", "YC"]),
               ("bitlines", ["BL", "BLB"]), ("I/O lines", ["IO", "IOB"])]
NGSPICE_SECONDS = 900


class PlotError(RuntimeError):
    pass


def save(figure, path):
    """Write a figure as a palette PNG, which keeps the files small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=PALETTE_COLOURS).save(path, optimize=True)


def display_path(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# ---------------------------------------------------------------------------
# phase table
# ---------------------------------------------------------------------------
def high_intervals(rise, fall, length):
    """Intervals in which a phase is high within one access.

    A phase whose rise comes after its fall (the I/O precharge) is high from
    the access start to its fall and again from its rise to the access end.
    """
    if rise == fall:
        return []
    if rise < fall:
        return [(rise, fall)]
    return [(0, fall), (rise, length)]


def phase_intervals(name):
    if name is None:
        return []
    rise, fall = phases.PHASES[name]
    return high_intervals(rise, fall, phases.ACCESS_HALF_TICKS)


def merged(intervals):
    """Sorted intervals with touching or overlapping ones joined."""
    joined = []
    for start, end in sorted(intervals):
        if joined and start <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], end))
        else:
            joined.append((start, end))
    return joined


def step_trace(intervals, length):
    """Corner points of a logic trace from 0 to length, in half ticks.

    A trace high at 0 starts high and one high at length ends high, so the
    frame shows no edge that the table does not give.
    """
    joined = merged(intervals)
    times, levels = [0], [1 if joined and joined[0][0] == 0 else 0]
    for start, end in joined:
        times += [start, start, min(end, length)]
        levels += [levels[-1], 1, 1]
        if end < length:
            times.append(end)
            levels.append(0)
    times.append(length)
    levels.append(levels[-1])
    return times, levels


def plot_timing(path):
    length = phases.ACCESS_HALF_TICKS
    half = phases.HALF_TICK_NS
    clock = [(2 * tick, 2 * tick + 1) for tick in range(length // 2)]
    rows = [("CLK", clock, clock)]
    rows += [(label, phase_intervals(read), phase_intervals(write)) for label, read, write in TIMING_ROWS]

    figure, axes = plt.subplots(figsize=(8.0, 4.6))
    for index, (label, read, write) in enumerate(rows):
        base = (len(rows) - 1 - index) * 1.5
        both = read + [(start + length, end + length) for start, end in write]
        times, levels = step_trace(both, 2 * length)
        axes.plot([t * half for t in times], [base + 0.9 * level for level in levels],
                  color="black", linewidth=1.0)
        axes.text(-0.4, base + 0.45, label, ha="right", va="center", fontsize=8)

    # access frames and half-tick grid
    for tick in range(2 * length + 1):
        axes.axvline(tick * half, color="0.85", linewidth=0.5, zorder=0)
    top = len(rows) * 1.5
    for offset, name in ((0, "read"), (length, "write")):
        axes.axvline(offset * half, color="0.4", linewidth=1.0)
        axes.text((offset + length / 2) * half, top, name, ha="center", va="bottom", fontsize=9)
    axes.axvline(2 * length * half, color="0.4", linewidth=1.0)

    axes.set_xlim(-0.2, 2 * length * half + 0.2)
    axes.set_ylim(-0.3, top + 0.8)
    axes.set_yticks([])
    axes.set_xticks([tick * half for tick in range(0, 2 * length + 1, 4)])
    axes.set_xlabel(f"time (ns), half tick {half:g} ns")
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    axes.set_title("One read and one write, from the phase table (ruttrimsense/phases.py)", fontsize=9)
    figure.tight_layout()
    save(figure, path)


# ---------------------------------------------------------------------------
# offset figures of a run
# ---------------------------------------------------------------------------
def read_values(path):
    """Rows of a run's spec/values.csv, each value a finite float."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no values file; the run folder must hold spec/values.csv")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
        if missing:
            raise PlotError(f"{path}: columns missing: {', '.join(sorted(missing))}")
        rows = []
        for number, record in enumerate(reader, start=2):
            if None in record or any(record[key] is None for key in ("row", "where", "value", "unit")):
                raise PlotError(f"{path}, line {number}: wrong number of fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise PlotError(f"{path}, line {number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}, line {number}: value {record['value']!r} is not finite")
            rows.append({"row": record["row"].strip(), "where": record["where"], "value": value,
                         "unit": record["unit"].strip()})
    return rows


def spread_figure(low, high):
    """|mean| + 3 sigma from the two ends mean - 3 sigma and mean + 3 sigma."""
    return max(abs(low), abs(high))


def offset_spreads(rows):
    """Corner -> {"after", "before"} -> (low, high, samples), in file order.

    Each offset row gives two values a corner, mean - 3 sigma and mean + 3
    sigma over its samples. Anything else is an error.
    """
    found = {}
    for record in rows:
        kinds = [kind for kind, name in OFFSET_ROWS.items() if name == record["row"]]
        if not kinds:
            continue
        match = OFFSET_WHERE.match(record["where"])
        if match is None:
            raise PlotError(f"row {record['row']}: place {record['where']!r} is not 'CORNER, 3sigma of N samples'")
        if record["unit"] != "mV":
            raise PlotError(f"row {record['row']}: unit {record['unit']!r}, expected mV")
        entry = found.setdefault(match["corner"], {}).setdefault(kinds[0], {"values": [], "samples": set()})
        entry["values"].append(record["value"])
        entry["samples"].add(int(match["samples"]))

    if not found:
        raise PlotError("no offset_after_trim or offset_before_trim figure in the run")
    spreads = {}
    for corner, kinds in found.items():
        spreads[corner] = {}
        for kind, name in OFFSET_ROWS.items():
            if kind not in kinds:
                raise PlotError(f"corner {corner}: row {name} has no figure")
            entry = kinds[kind]
            if len(entry["values"]) != 2 or len(entry["samples"]) != 1:
                raise PlotError(f"corner {corner}: row {name} has {len(entry['values'])} values, expected "
                                "mean - 3 sigma and mean + 3 sigma")
            low, high = sorted(entry["values"])
            spreads[corner][kind] = (low, high, entry["samples"].pop())
    return spreads


def worst_corner(spreads, kind="after"):
    """The corner with the largest |mean| + 3 sigma of one offset row."""
    return max(spreads, key=lambda corner: spread_figure(*spreads[corner][kind][:2]))


def offset_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    row = next(row for row in rows if row["name"] == OFFSET_ROWS["after"])
    return row["max"]


def plot_offset(run, path, label=None):
    spreads = offset_spreads(read_values(run / "spec" / "values.csv"))
    limit = offset_limit()
    corners = list(spreads)
    samples = sorted({spreads[corner][kind][2] for corner in corners for kind in OFFSET_ROWS})

    figure, axes = plt.subplots(figsize=(7.0, 3.6))
    styles = {"before": ("before trim", "tab:red", -0.15), "after": ("after trim", "tab:blue", 0.15)}
    for kind, (label, colour, shift) in styles.items():
        for index, corner in enumerate(corners):
            low, high, _ = spreads[corner][kind]
            x = index + shift
            axes.plot([x, x], [low, high], color=colour, linewidth=4, solid_capstyle="butt",
                      label=label if index == 0 else None)
            axes.plot(x, (low + high) / 2, marker="_", color="black", markersize=10)
            axes.text(x, high, f"{spread_figure(low, high):.1f}", ha="center", va="bottom", fontsize=7)
    for level in (-limit, limit):
        axes.axhline(level, color="0.3", linestyle="--", linewidth=0.8)
    axes.text(len(corners) - 0.5, limit, f"limit after trim, {limit:g} mV", ha="right", va="bottom", fontsize=7)
    axes.axhline(0, color="0.7", linewidth=0.5)

    axes.set_xticks(range(len(corners)))
    axes.set_xticklabels(corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.margins(y=0.12)
    axes.set_ylabel("offset (mV)")
    axes.legend(loc="lower left", fontsize=7, frameon=False)
    sample_text = " or ".join(str(count) for count in samples)
    axes.set_title(f"Offset, mean - 3 sigma to mean + 3 sigma of {sample_text} samples, |mean| + 3 sigma "
                   f"printed\n{label or 'run ' + display_path(run)}", fontsize=8)
    figure.tight_layout()
    save(figure, path)
    return spreads


# ---------------------------------------------------------------------------
# read waveform
# ---------------------------------------------------------------------------
def read_waveform_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: ngspice wrote no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise PlotError(f"{path}: no waveform points")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise PlotError(f"{path}, line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise PlotError(f"{path}, line {number}: not a number") from None
    return columns


def rerun_deck(text, save_line, after_lines):
    """The sense deck with the traces saved and written after its transient."""
    match = re.search(r"^tran\s.*$", text, re.M)
    if match is None:
        raise PlotError("the sense deck has no tran line")
    return text[:match.start()] + save_line + "\n" + match.group(0) + "\n" + after_lines + text[match.end():]


def plot_read(run, corner, path, label=None):
    deck_folder = run / "spec" / "sense" / corner
    if not (deck_folder / "run.sp").is_file():
        raise PlotError(f"{deck_folder}: no sense deck at corner {corner} in this run")
    vectors = " ".join(vector for _, vector in READ_TRACES)

    with tempfile.TemporaryDirectory(prefix="read_plot_") as work:
        work = pathlib.Path(work)
        for item in deck_folder.iterdir():
            if item.is_file() and item.suffix not in (".log", ".cmd"):
                shutil.copy(item, work / item.name)
        deck = rerun_deck((deck_folder / "run.sp").read_text(), f"save {vectors}",
                          "\n".join(["set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt {vectors}",
                                     'echo "plot_t_first = $&t_first"', 'echo "plot_span = $&span"']))
        (work / "run.sp").write_text(deck)

        # the kit's OSDI models load from the run's own start-up file
        environment = dict(os.environ, SPICE_USERINIT_DIR=str((run / "spice").resolve()), PDK="ihp-sg13g2")
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=environment, text=True,
                                    capture_output=True, timeout=NGSPICE_SECONDS)
        except subprocess.TimeoutExpired:
            raise PlotError(f"ngspice on the sense deck took over {NGSPICE_SECONDS} s") from None
        output = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small", output, re.M):
            raise PlotError(f"ngspice failed on the sense deck (exit {result.returncode}):\n{output[-2000:]}")
        columns = read_waveform_table(work / "wave.txt")

    marks = dict(re.findall(r"^plot_(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M))
    if set(marks) != {"t_first", "span"}:
        raise PlotError("the sense deck did not print its access times (t_first, span)")
    # the first two reads are row 0 (a stored 1) and row 1 (a stored 0)
    t_one, span = (float(marks[name]) * 1e9 for name in ("t_first", "span"))
    t_zero = t_one + span
    for _, vector in READ_TRACES:
        if vector not in columns:
            raise PlotError(f"waveform file lacks {vector}")

    time_ns = [value * 1e9 for value in columns["time"]]
    start = t_one - phases.HALF_TICK_NS
    first = next(index for index, value in enumerate(time_ns) if value >= start)
    traces = {label: columns[vector][first:] for label, vector in READ_TRACES}
    time_ns = time_ns[first:]

    figure, panels = plt.subplots(len(READ_PANELS), 1, sharex=True, figsize=(7.6, 6.4))
    for axes, (title, labels) in zip(panels, READ_PANELS):
        for label, colour in zip(labels, ("tab:blue", "tab:red")):
            axes.plot(time_ns, traces[label], color=colour, linewidth=0.9, label=label)
        for mark in (t_one, t_zero, t_zero + span):
            axes.axvline(mark, color="0.6", linewidth=0.6, linestyle=":")
        axes.set_ylabel(f"{title} (V)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=7, frameon=False)
    panels[0].text((t_one + t_zero) / 2, 1.02, "read of row 0 (stored 1)", transform=panels[0].get_xaxis_transform(),
                   ha="center", va="bottom", fontsize=8)
    panels[0].text(t_zero + span / 2, 1.02, "read of row 1 (stored 0)", transform=panels[0].get_xaxis_transform(),
                   ha="center", va="bottom", fontsize=8)
    panels[-1].set_xlabel("time (ns)")
    figure.suptitle(f"Sense bench at {corner}, {label or 'run ' + display_path(run)}", fontsize=9)
    figure.tight_layout()
    save(figure, path)


# ---------------------------------------------------------------------------
# layout
# ---------------------------------------------------------------------------
def plot_layout(gds, path):
    if not gds.is_file():
        raise PlotError(f"{gds}: no layout; run make layout first")
    import klayout.db
    import klayout.lay

    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" \
        / "tech" / "sg13g2.lyp"
    if not properties.is_file():
        raise PlotError(f"{properties}: no layer properties of the kit")
    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()

    figure, axes = plt.subplots(figsize=(3.6, 12.0))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=8)
    axes.set_ylabel("y (um)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.set_title(f"{top.name}, {box.width():.2f} x {box.height():.2f} um\n{display_path(gds)}", fontsize=8)
    figure.tight_layout()

    # KLayout renders the cell's box at the axes' own pixel size, so the
    # raster is never resampled and thin shapes stay visible
    figure.set_dpi(DPI)
    figure.canvas.draw()
    extent = axes.get_window_extent()
    with tempfile.TemporaryDirectory(prefix="layout_plot_") as work:
        raster = pathlib.Path(work) / "layout.png"
        view.save_image_with_options(str(raster), round(extent.width), round(extent.height), 0, 0, 0, box, False)
        image = plt.imread(raster)
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="nearest")
    save(figure, path)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/ruttrimsense", help="signoff run folder, from the project root")
    parser.add_argument("--corner", default="ss_cold", help="corner of the read waveform")
    parser.add_argument("--label", help="name of the run in the plot titles, by default its folder")
    parser.add_argument("--gds", default="build/layout/sense_core.gds", help="drawn core, from the project root")
    parser.add_argument("--only", nargs="+", choices=["timing", "offset", "read", "layout"],
                        default=["timing", "offset", "read", "layout"], help="plots to make")
    args = parser.parse_args(argv)
    run = ROOT / args.run

    try:
        if "timing" in args.only:
            plot_timing(PLOTS / "timing.png")
        if "offset" in args.only:
            spreads = plot_offset(run, PLOTS / "offset.png", args.label)
            print(f"offset.png: {len(spreads)} corners, worst after trim at {worst_corner(spreads)}")
        if "read" in args.only:
            plot_read(run, args.corner, PLOTS / "read.png", args.label)
        if "layout" in args.only:
            plot_layout(ROOT / args.gds, PLOTS / "layout.png")
    except PlotError as error:
        sys.exit(f"make_plots: {error}")
    for name in args.only:
        print(f"{name}.png: {(PLOTS / f'{name}.png').stat().st_size} bytes")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# directed_read.py      small read against a large trip mismatch
# ---------------------------------------------------------------------------
"""Read a 15 mV stored 1 on a sense core whose inverters trip 20 mV or more apart.

The mismatch sample is found by a scan that runs only the operating point of
the same deck with both trim loops closed, one seed a run, from seed 1 up to
LAST_SEED, and stops at the first sample whose trip points differ by 20 mV
or more. Any change to the cells moves every draw, so the scan is part of
the bench. The cell is put on the side whose inverter trips higher, so that
the mismatch works against a read of 1. About one seed in 150 qualifies.
"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ruttrimsense import offset  # noqa: E402

LAST_SEED = 2000
STEP_MV = 15.0
LEAST_MISMATCH_MV = 20.0


def header_file(folder, seed):
    text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    path = pathlib.Path(folder) / f"header_seed{seed}.spice"
    path.write_text(offset.mismatch_header(text, seed))
    return path


def trip_mismatch_mv(settings, seed):
    header = header_file(settings["SIGNOFF_DIR"], seed)
    text = offset.circuit_text(header, settings["SIGNOFF_NETLIST"]) + offset.trip_control_text()
    log = offset.run_ngspice(text, settings["SIGNOFF_DIR"], "scan")
    _, values = offset.parse_trials(log)[0]
    return offset.trip_difference_mv(values["xt0"], values["xc0"])


def scan(first, last):
    """Seeds in a range whose trip points differ by the least mismatch or more."""
    settings = offset.environment()
    for seed in range(first, last + 1):
        mismatch = trip_mismatch_mv(settings, seed)
        if abs(mismatch) >= LEAST_MISMATCH_MV:
            yield seed, mismatch


def read():
    found = next(scan(1, LAST_SEED), None)
    if found is None:
        raise offset.MeasurementError(f"no seed up to {LAST_SEED} trips {LEAST_MISMATCH_MV} mV apart")
    seed, mismatch = found
    settings = offset.environment()
    header = header_file(settings["SIGNOFF_DIR"], seed)
    on_complement = mismatch < 0
    text = offset.circuit_text(header, settings["SIGNOFF_NETLIST"], cell_on_complement=on_complement)
    text += offset.read_control_text(STEP_MV)
    log = offset.run_ngspice(text, settings["SIGNOFF_DIR"], "directed_read")
    figures = offset.read_figures(log, float(settings["SIGNOFF_VDD"]), cell_on_complement=on_complement)
    if figures["trip_mismatch_mv"] < LEAST_MISMATCH_MV:
        raise offset.MeasurementError(f"seed {seed} trips only {figures['trip_mismatch_mv']:.2f} mV apart")
    print(f"seed {seed}, cell on the {'complement' if on_complement else 'true'} bitline")
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--scan", nargs=2, type=int, metavar=("FIRST", "LAST"), help="list seeds of large trip mismatch")
    arguments = parser.parse_args()
    try:
        if arguments.scan:
            for seed, mismatch in scan(*arguments.scan):
                print(f"seed {seed}: trip mismatch {mismatch:.2f} mV")
        else:
            read()
    except offset.MeasurementError as error:
        sys.exit(f"directed_read: {error}")

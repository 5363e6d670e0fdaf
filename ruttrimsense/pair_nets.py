# ---------------------------------------------------------------------------
# pair_nets.py      pair-net capacitance table of the extracted core
# ---------------------------------------------------------------------------
"""Wire capacitance of the pair nets and bitlines of the extracted sense core.

Each net's total is the sum of every extracted capacitor on it. Couplings
are given to each switching control line, between the two nets of a pair,
and from each input to its own output, true beside complement, in fF.
"""

import argparse
import math
import re
import sys

PAIRS = (("xsa_xt", "xsa_xc"), ("xsa_yt", "xsa_yc"), ("bl", "blb"))
OWN_OUTPUT = {"xsa_xt": "xsa_yt", "xsa_xc": "xsa_yc"}
CONTROLS = ("eq", "eq_b", "trim", "trim_b", "sense", "sense_b", "set", "lat_en", "lat_en_b")

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fapn]?)[fF]?$")


class NetlistError(RuntimeError):
    """An extracted netlist that is missing, garbled or lacks a net."""


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"garbled capacitance value '{text}'")
    value = float(match[1]) * SCALE[match[2].lower()]
    if not math.isfinite(value) or value < 0:
        raise NetlistError(f"capacitance value '{text}' out of range")
    return value


def read(text):
    """Capacitors of a netlist as {(net, net): farads}, nets in sorted order."""
    couplings = {}
    nets = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx" or words[0].lower() == ".subckt":
            nets.update(words[1:])
        if words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise NetlistError(f"line {number}: capacitor with {len(words)} fields: {line}")
        first, second = sorted(words[1:3])
        if first == second:
            raise NetlistError(f"line {number}: capacitor on one net: {line}")
        couplings[(first, second)] = couplings.get((first, second), 0.0) + farads(words[3])
        nets.update((first, second))
    if not couplings:
        raise NetlistError("no capacitors in the netlist")
    missing = [net for pair in PAIRS for net in pair if net not in nets]
    if missing:
        raise NetlistError("nets missing from the netlist: " + ", ".join(missing))
    return couplings


def coupling(couplings, first, second):
    return couplings.get(tuple(sorted((first, second))), 0.0)


def total(couplings, net):
    return sum(value for nets, value in couplings.items() if net in nets)


def rows(couplings):
    """One row a net, true beside complement, in fF."""
    table = []
    for pair in PAIRS:
        for net in pair:
            other = pair[1] if net == pair[0] else pair[0]
            row = {"net": net, "total": total(couplings, net) * 1e15}
            for control in CONTROLS:
                row[control] = coupling(couplings, net, control) * 1e15
            row["pair"] = coupling(couplings, net, other) * 1e15
            row["own_output"] = (coupling(couplings, net, OWN_OUTPUT[net]) * 1e15
                                 if net in OWN_OUTPUT else None)
            table.append(row)
    return table


def format_table(table):
    columns = ["total", *CONTROLS, "pair", "own_output"]
    widths = [max(len(name), 6) + 2 for name in columns]
    lines = ["net".ljust(8) + "".join(name.rjust(width) for name, width in zip(columns, widths))]
    for row in table:
        cells = ["-".rjust(width) if row[name] is None else f"{row[name]:{width}.3f}"
                 for name, width in zip(columns, widths)]
        lines.append(row["net"].ljust(8) + "".join(cells))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            table = rows(read(handle.read()))
    except (OSError, NetlistError) as error:
        sys.exit(f"pair_nets: {error}")
    print(f"Pair-net wire capacitance of {args.netlist} (fF)")
    print(format_table(table))


if __name__ == "__main__":
    main()

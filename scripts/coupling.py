#!/usr/bin/env python3
"""Wiring capacitance between pairs of nets of extracted netlists, summed over every capacitor, as a table in fF."""

import argparse
import sys
from pathlib import Path

from fold_extracted import FoldError, capacitor_farads, logical_lines, split_instance

PAIRS = ("inn-x", "inp-y", "inn-y", "inp-x", "inn-inp", "x-y", "inn-vss", "inp-vss", "x-vss", "y-vss")


class CouplingError(Exception):
    pass


def couplings(text):
    """The capacitance in F between each pair of nets (a frozenset), and every net the netlist names."""
    farads = {}
    nets = set()
    subcircuits = 0
    inside = False
    for line in logical_lines(text):
        words = line["text"].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = f"line {line['number']}"
        if head == ".subckt":
            subcircuits += 1
            inside = True
            nets.update(words[2:])
        elif head == ".ends":
            inside = False
        elif head.startswith("."):
            continue
        elif not inside:
            raise CouplingError(f"{where}: {words[0]} outside the subcircuit")
        elif head[0] == "c":
            try:
                value = capacitor_farads(words)
            except FoldError as error:
                raise CouplingError(f"{where}: {error}") from None
            ends = frozenset(words[1:3])
            nets.update(ends)
            if len(ends) == 2:
                farads[ends] = farads.get(ends, 0.0) + value
        elif head[0] in "xmr":
            try:
                nodes, _, _ = split_instance(words[1:])
            except FoldError as error:
                raise CouplingError(f"{where}: {words[0]}: {error}") from None
            nets.update(nodes)
        else:
            raise CouplingError(f"{where}: unknown element {words[0]}")
    if subcircuits != 1:
        raise CouplingError(f"{subcircuits} subcircuits, not one")
    if inside:
        raise CouplingError("no .ends")
    if not farads:
        raise CouplingError("no capacitors between two nets")
    return farads, nets


def table(columns, pairs):
    """Markdown rows: one a pair, one column a netlist, in fF."""
    rows = ["| Nets | " + " | ".join(label for label, _ in columns) + " |",
            "|---" * (len(columns) + 1) + "|"]
    for pair in pairs:
        cells = [f"{farads.get(frozenset(pair), 0.0) * 1e15:.3f}" for _, farads in columns]
        rows.append(f"| {'-'.join(pair)} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", type=Path, nargs="+", help="flat netlists written by signoff extract")
    parser.add_argument("--label", action="append", default=[], help="column heading, one a netlist in order")
    parser.add_argument("--pairs", default=",".join(PAIRS), help="comma-separated pairs such as inn-x,x-vss")
    arguments = parser.parse_args(argv)

    pairs = [tuple(pair.split("-")) for pair in arguments.pairs.split(",")]
    if any(len(pair) != 2 or not all(pair) or pair[0] == pair[1] for pair in pairs):
        print(f"coupling: bad pair list {arguments.pairs!r}: give two different nets a pair", file=sys.stderr)
        return 2
    if arguments.label and len(arguments.label) != len(arguments.netlists):
        print("coupling: give one --label for every netlist, or none", file=sys.stderr)
        return 2

    columns = []
    for index, path in enumerate(arguments.netlists):
        try:
            try:
                text = path.read_text()
            except (OSError, UnicodeDecodeError) as error:
                raise CouplingError(f"cannot read: {error}") from None
            farads, nets = couplings(text)
            missing = sorted({net for pair in pairs for net in pair} - nets)
            if missing:
                raise CouplingError(f"no net {', '.join(missing)}")
        except CouplingError as error:
            print(f"coupling: {path}: {error}", file=sys.stderr)
            return 1
        columns.append((arguments.label[index] if arguments.label else str(path), farads))

    print(table(columns, pairs))
    return 0


if __name__ == "__main__":
    sys.exit(main())

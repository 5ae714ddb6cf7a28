#!/usr/bin/env python3
"""Prints netgen's verdict from the LVS run of 'signoff extract'."""

import argparse
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def verdict(text):
    """(lines of netgen's final result, devices, nets). The counts are those of the top cell's summary, as
    (layout, schematic) pairs."""
    found = text.rfind("Final result:")
    if found < 0:
        raise ReportError("no 'Final result:' line, so netgen did not finish")
    lines = [line.strip() for line in text[found + len("Final result:"):].split("\n")]
    result = [line for line in lines if line and line != "."]
    if not result:
        raise ReportError("the final result is empty")
    counts = []
    for name in ("devices", "nets"):
        pairs = re.findall(rf"(?m)^Number of {name}: *(\d+)[^|\n]*\|Number of {name}: *(\d+)", text[:found])
        if not pairs:
            raise ReportError(f"no line 'Number of {name}' ahead of the final result")
        counts.append(tuple(map(int, pairs[-1])))
    return result, *counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", help="netgen.out of the extraction, under build/signoff/CONFIG.extract.CELL/cells/CELL")
    parser.add_argument("--cell", default="rb_opamp")
    args = parser.parse_args(argv)
    path = Path(args.report)
    try:
        if not path.is_file():
            raise ReportError("no such file: run 'signoff extract' first")
        result, devices, nets = verdict(path.read_text(errors="replace"))
    except ReportError as problem:
        print(f"lvs_result: {path}: {problem}", file=sys.stderr)
        return 2
    words = " ".join(result)
    sizes = (f"{devices[0]} devices and {nets[0]} nets in the layout, {devices[1]} and {nets[1]} in the schematic"
             if (devices[0], nets[0]) != (devices[1], nets[1]) else f"{devices[0]} devices and {nets[0]} nets in each")
    # signoff extract has already judged the comparison and stops make on a mismatch; this only shows its words
    print(f"LVS of {args.cell}: netgen says '{words}' ({sizes})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

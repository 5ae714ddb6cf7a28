#!/usr/bin/env python3
"""The worst loop of the opamp_ac bench, for the gain and phase margin rows: op-amp A in phase 2, and op-amp B in
phase 1 and in phase 2."""

import argparse
import os
import sys
from pathlib import Path

import run_log

FIGURES = ("gain", "pm")
UNITS = {"gain": "db", "pm": "deg"}
LOOPS = {"a": "op-amp A's", "b": "op-amp B's in phase 1", "b_hold": "op-amp B's in phase 2"}


class MeasureError(Exception):
    pass


def read_figure(text, name):
    try:
        return run_log.figure(text, name)
    except run_log.FigureError as problem:
        raise MeasureError(f"the log has {problem}") from None


def worst(text):
    """{figure: (value, loop)} with the lowest gain and the lowest phase margin of the three loops."""
    result = {}
    for figure in FIGURES:
        values = {loop: read_figure(text, f"{figure}_{loop}_{UNITS[figure]}") for loop in LOOPS}
        loop = min(values, key=values.get)
        result[figure] = (values[loop], loop)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding run.log (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    log = Path(args.folder) / "run.log"
    try:
        if not log.is_file():
            raise MeasureError(f"no log {log}")
        result = worst(log.read_text(errors="replace"))
    except MeasureError as problem:
        print(f"opamp_worst: {problem}", file=sys.stderr)
        return 2
    for figure in FIGURES:
        value, loop = result[figure]
        print(f"{figure}_{UNITS[figure]} = {value:.4f}")
        print(f"{figure}_{UNITS[figure]} is {LOOPS[loop]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""The worse of the two op-amps of the opamp_ac bench, for the gain and phase margin rows."""

import argparse
import os
import sys
from pathlib import Path

import run_log

FIGURES = ("gain", "pm")
UNITS = {"gain": "db", "pm": "deg"}


class MeasureError(Exception):
    pass


def read_figure(text, name):
    try:
        return run_log.figure(text, name)
    except run_log.FigureError as problem:
        raise MeasureError(f"the log has {problem}") from None


def worst(text):
    """{figure: (value, op-amp)} with the lower gain and the lower phase margin of op-amps A and B."""
    result = {}
    for figure in FIGURES:
        values = {amp: read_figure(text, f"{figure}_{amp}_{UNITS[figure]}") for amp in ("a", "b")}
        amp = min(values, key=values.get)
        result[figure] = (values[amp], amp)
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
        value, amp = result[figure]
        print(f"{figure}_{UNITS[figure]} = {value:.4f}")
        print(f"{figure}_{UNITS[figure]} is op-amp {amp.upper()}'s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Logic bench: the self-checking search bench and the reset test of rb_cal under Icarus Verilog."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "rb_cal.sv"
BENCHES = {
    "search": (ROOT / "tests" / "tb_rb_cal_search.sv", "tb_rb_cal_search", ("failures", "off_nearest_codes")),
    "reset": (ROOT / "tests" / "tb_rb_cal_reset.sv", "tb_rb_cal_reset", ("reset_unknowns",)),
}
# The benches' own lines are passed on, except their result lines and the simulator's $finish note. A line
# with '=' in it could pass for a figure, so it is never echoed.
FINISH = re.compile(r"\$finish called at")


class BenchError(Exception):
    pass


def result(text, name):
    """The count that a bench prints once as 'name = N' on a line of its own."""
    lines = [line.strip() for line in text.splitlines() if line.strip().split(" ", 1)[0] == name]
    if not lines:
        raise BenchError(f"no '{name} = N' line in the bench output")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name}' lines in the bench output, expected one")
    match = re.fullmatch(re.escape(name) + r" = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled result line {lines[0]!r}")
    return int(match.group(1))


def run(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what}: {error}") from None
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def run_bench(name, folder, rtl):
    source, top, names = BENCHES[name]
    binary = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(binary), str(source), str(rtl)], folder,
        f"iverilog on {source.name}")
    text = run(["vvp", "-n", str(binary)], folder, f"vvp on {top}")
    (folder / f"{top}.log").write_text(text)
    counts = {figure: result(text, figure) for figure in names}
    return counts, [line for line in text.splitlines() if "=" not in line and not FINISH.search(line)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the compiled benches and their logs (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=str(RTL), help="rb_cal source")
    args = parser.parse_args(argv)

    try:
        if not args.dir:
            raise BenchError("no run folder: give --dir or set SIGNOFF_DIR")
        folder = Path(args.dir).resolve()
        if not folder.is_dir():
            raise BenchError(f"run folder {folder} does not exist")
        rtl = Path(args.rtl).resolve()
        if not rtl.is_file():
            raise BenchError(f"no RTL file {rtl}")
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found on PATH")

        figures = {}
        for name in BENCHES:
            counts, details = run_bench(name, folder, rtl)
            figures.update(counts)
            for line in details:
                print(line)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for figure, count in figures.items():
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

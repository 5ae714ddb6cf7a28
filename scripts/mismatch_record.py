#!/usr/bin/env python3
"""Record of the trim bench over many mismatch samples (make mismatch): residuals, offsets before trim, codes."""

import argparse
import re
import statistics
import sys
from pathlib import Path

import run_log

LIMIT_MV = 0.6
CODES = 64
FIGURES = ("trim_untrimmed_mv", "trim_signed_mv", "trim_vos_mv", "trim_code")


class RecordError(Exception):
    pass


def read_sample(log):
    """Figures of one run, or the reason that it has none."""
    if not log.is_file():
        return None, "no run.log"
    text = log.read_text(errors="replace")
    # A failed measure leaves later figures printed from stale values, so any error voids the run.
    if error := re.search(r"(?m)^Error\b.*$", text):
        return None, f"ngspice reports '{error.group(0)[:80]}'"
    values = {}
    for name in FIGURES:
        try:
            values[name] = run_log.figure(text, name)
        except run_log.FigureError as problem:
            return None, f"{problem} in run.log"
    code = values["trim_code"]
    if code != int(code) or not 0 <= code < CODES:
        return None, f"trim_code reads {code:g}"
    values["trim_code"] = int(code)
    return values, None


def read_samples(folder, count):
    """{sample: figures} and {sample: reason} for samples 1 to count of the trim bench at tt."""
    runs = Path(folder) / "spec" / "trim"
    if not runs.is_dir():
        raise RecordError(f"no trim runs under {runs}")
    found = sorted(int(match.group(1)) for path in runs.iterdir()
                   if (match := re.fullmatch(r"tt_sample_(\d+)", path.name)))
    if found != list(range(1, count + 1)):
        raise RecordError(f"{runs} holds samples {found[:3]}... ({len(found)} in all), expected 1 to {count}")
    samples, broken = {}, {}
    for sample in found:
        values, reason = read_sample(runs / f"tt_sample_{sample}" / "run.log")
        if values is None:
            broken[sample] = reason
        else:
            samples[sample] = values
    return samples, broken


def summary(samples):
    """Worst residual with its sample, untrimmed mean and sigma, code histogram, and the samples that miss."""
    if len(samples) < 2:
        raise RecordError("fewer than two samples ran")
    worst = max(samples, key=lambda sample: samples[sample]["trim_vos_mv"])
    untrimmed = [values["trim_untrimmed_mv"] for values in samples.values()]
    histogram = [0] * CODES
    for values in samples.values():
        histogram[values["trim_code"]] += 1
    misses = {sample: values for sample, values in samples.items()
              if values["trim_vos_mv"] > LIMIT_MV or values["trim_code"] in (0, CODES - 1)}
    return {"worst": worst, "worst_mv": samples[worst]["trim_vos_mv"],
            "mean_mv": statistics.fmean(untrimmed), "sigma_mv": statistics.stdev(untrimmed),
            "histogram": histogram, "misses": misses}


def record_text(command, samples, broken, result):
    lines = ["# Trim bench over mismatch samples", "",
             f"Made by `{command}` (signoff sim of the trim bench at tt, 1.8 V, 27 C, then "
             "scripts/mismatch_record.py). Each sample is one seeded mismatch draw of every device. The bench "
             "powers up the whole filter with its co-simulated logic and runs the search of op-amp A alone "
             "(transistors, with the op-amp's folded extraction).", "",
             "| Figure | Value |", "|---|---|",
             f"| samples run | {len(samples)} of {len(samples) + len(broken)} |",
             f"| worst residual after trim | {result['worst_mv']:.3f} mV (sample {result['worst']}), "
             f"limit {LIMIT_MV} mV |",
             f"| offset before trim, mean | {result['mean_mv']:.3f} mV |",
             f"| offset before trim, sigma | {result['sigma_mv']:.3f} mV |",
             f"| codes at 0 or 63 | {result['histogram'][0] + result['histogram'][CODES - 1]} |", "",
             "## Codes", "", "| Code | Samples |", "|---|---|"]
    lines += [f"| {code} | {count} |" for code, count in enumerate(result["histogram"]) if count]
    lines += ["", "## Failing samples", ""]
    if not result["misses"] and not broken:
        lines.append("None: every sample ran, met the limit and ended inside the code range.")
    else:
        lines += ["| Sample | Residual (mV) | Code | Reason |", "|---|---|---|---|"]
        for sample, values in sorted(result["misses"].items()):
            reason = "residual over the limit" if values["trim_vos_mv"] > LIMIT_MV else "code at the end of the range"
            lines.append(f"| {sample} | {values['trim_signed_mv']:.3f} | {values['trim_code']} | {reason} |")
        for sample, reason in sorted(broken.items()):
            lines.append(f"| {sample} | | | run failed: {reason} |")
    return "\n".join(lines) + "\n"


def plot(histogram, path, count):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 2.8), dpi=100)
    axis.bar(range(CODES), histogram, width=0.8)
    axis.set_xlim(-0.5, CODES - 0.5)
    axis.set_xlabel("trim code of op-amp A")
    axis.set_ylabel("samples")
    axis.set_title(f"Trim codes over {count} mismatch samples at tt (transistors)", fontsize=9)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of signoff sim (--out)")
    parser.add_argument("--samples", type=int, required=True, help="number of samples that were run")
    parser.add_argument("--record", required=True, help="Markdown record to write")
    parser.add_argument("--plot", help="PNG of the code histogram to write")
    parser.add_argument("--command", default="make mismatch", help="command named in the record")
    args = parser.parse_args(argv)
    try:
        samples, broken = read_samples(args.folder, args.samples)
        result = summary(samples)
    except RecordError as problem:
        print(f"mismatch_record: {problem}", file=sys.stderr)
        return 2
    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    Path(args.record).write_text(record_text(args.command, samples, broken, result))
    if args.plot:
        plot(result["histogram"], args.plot, len(samples))
    print(f"worst residual {result['worst_mv']:.3f} mV (sample {result['worst']}), offset before trim "
          f"{result['mean_mv']:.3f} mV mean, {result['sigma_mv']:.3f} mV sigma, "
          f"{len(result['misses'])} samples miss, {len(broken)} runs failed; written to {args.record}")
    return 1 if result["misses"] or broken else 0


if __name__ == "__main__":
    sys.exit(main())

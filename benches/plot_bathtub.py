#!/usr/bin/env python3
# =============================================================================
# plot_bathtub.py    bathtub curves of link train runs as a PNG
# =============================================================================
import argparse
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TITLE_HEAD = "# bathtub curves of the link model: "
COLUMNS = "# phase_ui random_0 random_1 random_2 random_3 prbs7_0 prbs7_1 prbs7_2 prbs7_3"
SLICER_FIELDS = ("threshold_mv", "eye_low_ui", "eye_high_ui", "random_low_ui", "random_high_ui", "prbs7_low_ui", "prbs7_high_ui",
                 "sampled_low_ui", "sampled_high_ui", "margin_ui", "margin_prbs7_ui")
RATE = 1e-12
FLOOR = -16          # log10, the plot's lower edge
COLOURS = ("tab:blue", "tab:red", "tab:green", "tab:purple")


# ------------------------------------------------------------------ reading
def read_bathtub(path):
    run, slicers, rows, columns = None, {}, [], False
    with open(path) as f:
        for number, line in enumerate(f, 1):
            if line.startswith(TITLE_HEAD):
                run = line[len(TITLE_HEAD):].strip()
            elif line.startswith("# slicer ") and line[9:10].isdigit():
                parts = line.split()[2:]
                if len(parts) != 1 + len(SLICER_FIELDS):
                    raise ValueError(f"{path}:{number}: a slicer line of {len(parts)} fields")
                slicers[int(parts[0])] = dict(zip(SLICER_FIELDS, (float(p) for p in parts[1:])))
            elif line.startswith(COLUMNS):
                columns = True
            elif line.startswith("#") or not line.strip():
                continue
            else:
                try:
                    row = [float(p) for p in line.split()]
                except ValueError:
                    raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'")
                if len(row) != 9:
                    raise ValueError(f"{path}:{number}: {len(row)} columns, expected 9")
                rows.append(row)
    if run is None or not columns:
        raise ValueError(f"{path}: not a bathtub file of link train (no title or column line)")
    if sorted(slicers) != [0, 1, 2, 3]:
        raise ValueError(f"{path}: expected slicer lines 0 to 3")
    if not rows:
        raise ValueError(f"{path}: no rows")
    return run, slicers, np.array(rows)


# A straight line in the rate's logarithm between rows, outwards from the
# row nearest phase 0, as the model reads its own ends
def crossings(phase, rate, level=RATE):
    log_rate = np.log10(np.maximum(rate, 1e-300))
    middle = int(np.argmin(np.abs(phase)))
    ends = []
    for step in (-1, 1):
        end = math.nan
        i = middle
        while 0 <= i + step < len(phase):
            if rate[i + step] > level:
                a, b = log_rate[i], log_rate[i + step]
                end = phase[i] + (phase[i + step] - phase[i]) * (math.log10(level) - a) / (b - a)
                break
            i += step
        ends.append(end)
    return ends


def label_of(run, path):
    # channel, ppm and seed after the folder
    parts = run.split(", ")
    return ", ".join(parts[2:]) if len(parts) > 2 and parts[0] == "link train" else Path(path).name


# ---------------------------------------------------------------- plotting
def main(argv):
    parser = argparse.ArgumentParser(description="bathtub curves of link train runs as a PNG")
    parser.add_argument("files", nargs="+", help="files of link train --bathtub")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--title", required=True, help="the run that made the files")
    args = parser.parse_args(argv[1:])
    try:
        runs = [(path, *read_bathtub(path)) for path in args.files]
    except (OSError, ValueError) as e:
        print(f"plot_bathtub.py: {e}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    phase_low = min(data[0, 0] for _, _, _, data in runs)
    phase_high = max(data[-1, 0] for _, _, _, data in runs)
    for n, (path, run, slicers, data) in enumerate(runs):
        colour = COLOURS[n % len(COLOURS)]
        label = label_of(run, path)
        phase = data[:, 0]
        worst = min(range(4), key=lambda j: slicers[j]["margin_ui"])
        figures = slicers[worst]

        # the other slicers faint, the margin's slicer bold
        for j in range(4):
            if j != worst:
                axes.plot(phase, np.log10(np.maximum(data[:, 1 + j], 1e-300)), color=colour, lw=0.5, alpha=0.3)
        axes.plot(phase, np.log10(np.maximum(data[:, 1 + worst], 1e-300)), color=colour, lw=1.6,
                  label=f"{label}: random, slicer {worst}, margin {figures['margin_ui']:.3f} UI")
        axes.plot(phase, np.log10(np.maximum(data[:, 5 + worst], 1e-300)), color=colour, lw=1.0, ls="--",
                  label=f"{label}: PRBS7, slicer {worst}, margin {figures['margin_prbs7_ui']:.3f} UI")

        # sampled phases and the margin
        low, high = figures["sampled_low_ui"], figures["sampled_high_ui"]
        axes.axvspan(low, high, color=colour, alpha=0.15, lw=0)
        tub_low, tub_high = figures["random_low_ui"], figures["random_high_ui"]
        if not (math.isnan(tub_low) or math.isnan(tub_high)):
            start, end = (low, tub_low) if low - tub_low < tub_high - high else (high, tub_high)
            y = math.log10(RATE) - 0.6 - 0.9 * n
            axes.annotate("", xy=(end, y), xytext=(start, y),
                          arrowprops=dict(arrowstyle="<->", color=colour, lw=1.0))
            axes.text(0.5 * (start + end), y + 0.15, f"{figures['margin_ui']:.3f} UI", color=colour,
                      ha="center", va="bottom", fontsize=8)

        # where the curves cross 1e-12, for the run's record
        random_ends = crossings(phase, data[:, 1 + worst])
        prbs7_ends = crossings(phase, data[:, 5 + worst])
        print(f"{path}: {label}: margin {figures['margin_ui']:.4f} UI (slicer {worst}), "
              f"random data crosses 1e-12 at {random_ends[0]:+.4f} and {random_ends[1]:+.4f} UI, "
              f"PRBS7 at {prbs7_ends[0]:+.4f} and {prbs7_ends[1]:+.4f} UI, "
              f"sampled {low:+.4f} to {high:+.4f} UI")

    axes.axhline(math.log10(RATE), color="0.3", lw=0.8, ls=":")
    axes.text(0.5, 0.98, "shaded: the phases the margin's slicer sampled after training",
              transform=axes.transAxes, ha="center", va="top", fontsize=7, color="0.3")
    axes.text(phase_low + 0.01, math.log10(RATE) + 0.15, "1e-12", color="0.3", fontsize=8)
    axes.set_xlim(phase_low, phase_high)
    axes.set_ylim(FLOOR, 0.5)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("log10 error rate")
    axes.set_title(args.title, fontsize=9)
    axes.grid(alpha=0.3)

    # legend below the axes, clear of the curves
    rows = len(runs)
    figure.legend(*axes.get_legend_handles_labels(), loc="lower center", ncol=2, fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.035 * rows + 0.01, 1, 1))
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

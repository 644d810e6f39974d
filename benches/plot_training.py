#!/usr/bin/env python3
# =============================================================================
# plot_training.py    training trace of the link model as a PNG
# =============================================================================
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TRACE_HEAD = "# training trace of the link model: "


# ------------------------------------------------------------------ trace
# run title and rows
def read_trace(path):
    run = None
    rows = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            if line.startswith(TRACE_HEAD):
                run = line[len(TRACE_HEAD):].strip()
                continue
            if line.startswith("#") or not line.strip():
                continue
            parts = line.split()
            if len(parts) != 4:
                raise ValueError(f"{path}:{number}: {len(parts)} columns, expected time_us fine band tap1")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'")
    if not rows:
        raise ValueError(f"{path}: no trace lines")
    return run, np.array(rows)


# ---------------------------------------------------------------------- main
def main(argv):
    parser = argparse.ArgumentParser(description="training trace of the link model as a PNG")
    parser.add_argument("trace")
    parser.add_argument("out", nargs="?")
    parser.add_argument("--title")
    args = parser.parse_args(argv[1:])
    try:
        run, data = read_trace(args.trace)
    except (OSError, ValueError) as e:
        print(f"plot_training.py: {e}", file=sys.stderr)
        return 1
    out = Path(args.out) if args.out else Path(args.trace).with_suffix(".png")
    title = args.title or (f"Training, link model: {run}" if run else f"Training, link model: {args.trace}")

    # fine, band and tap 1 against time
    time_us, fine, band, tap1 = data.T
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 4.8), dpi=80, sharex=True,
                                gridspec_kw={"height_ratios": [2, 1, 1]})
    axes[0].plot(time_us, fine, color="tab:blue", lw=0.7)
    axes[0].set_ylabel("fine code")
    axes[1].step(time_us, band, where="post", color="tab:orange", lw=0.9)
    axes[1].set_ylabel("band")
    axes[1].set_yticks(range(int(band.min()), int(band.max()) + 1))
    axes[2].step(time_us, tap1, where="post", color="tab:green", lw=0.9)
    axes[2].set_ylabel("tap 1 code")
    axes[2].set_xlabel("time from reset release (µs)")
    for a in axes:
        a.grid(alpha=0.3)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

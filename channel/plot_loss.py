#!/usr/bin/env python3
# =============================================================================
# plot_loss.py    channel loss picture from the channel loss deck
# =============================================================================
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


# arguments, a run folder of benches/blocks/channel_loss.sp and the picture
def main(argv):
    run = argv[1]
    out = argv[2] if len(argv) > 2 else os.path.join(
        os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "channel_loss.png")

    # loss table (frequency, long dB, short dB) and the deck's figures
    d = np.loadtxt(os.path.join(run, "channel_loss.dat"), skiprows=1)
    f, lng, sht = d[:, 0], d[:, 1], d[:, 2]
    figs = dict(re.findall(r"^fig: (\w+) = (\S+)", open(os.path.join(run, "deck.log")).read(), re.M))
    l1, s1 = float(figs["long_loss_db"]), float(figs["short_loss_db"])

    # picture
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.semilogx(f, lng, label="long: 80 cm FR4 stripline, two connectors")
    ax.semilogx(f, sht, label="short: 10 cm trace, two package traces, via stubs")
    for v, c, lim, ty in ((l1, "C0", (16.0, 16.5), 28.0), (s1, "C1", (4.0, 4.5), 20.0)):
        ax.plot([1e9], [v], "o", color=c)
        ax.annotate(f"{v:.2f} dB at 1 GHz (limit {lim[0]:g}-{lim[1]:g} dB)", (1e9, v), xytext=(1.3e7, ty),
                    fontsize=8, color=c, arrowprops=dict(arrowstyle="-", color=c, lw=0.5))
    ax.axvline(1e9, color="0.6", lw=0.6, ls=":")
    ax.set_xlim(1e7, 5e9)
    ax.set_ylim(0, max(lng.max(), sht.max()) * 1.05)
    ax.invert_yaxis()
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("insertion loss (dB), 50 ohm ports, pads excluded")
    ax.set_title("Board channels: benches/blocks/channel_loss.sp (ngspice AC)", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

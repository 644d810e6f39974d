#!/usr/bin/env python3
# =============================================================================
# plot_eye.py    eye at the slicer inputs as a PNG
# =============================================================================
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12


# ---------------------------------------------------------------------- main
def main(argv):
    # run folder and its figures
    run, title = Path(argv[1]), argv[2]
    out = Path(argv[3]) if len(argv) > 3 else ROOT / "doc" / "eye_tt.png"
    info = dict(l.split(" = ", 1) for l in (run / "lane.txt").read_text().splitlines() if " = " in l)
    t_from, t_to, t0 = (float(info[k]) for k in ("eye_from_s", "eye_to_s", "eye_t0_s"))
    ui = UI / (1 + float(info["far_end_ppm"]) * 1e-6)        # far end's UI

    # the eye tool's centre and figures
    p = subprocess.run([str(ROOT / "build/model/bin/eye"), "--wave", str(run / "eye_in.txt"),
                        "--bits", str(run / "sent.txt"), "--t0", f"{t0:.6e}", "--from", f"{t_from:.6e}",
                        "--to", f"{t_to:.6e}", "--lat-min", "-6", "--lat-max", "6", "--ui", f"{ui:.9e}"],
                       capture_output=True, text=True, check=True)
    fig_eye = {k.strip(): float(v) for k, v in (l.split("=", 1) for l in p.stdout.splitlines() if "=" in l)}

    # traces folded over two UIs
    d = np.loadtxt(run / "eye_in.txt")
    t, v = d[:, 0], d[:, 1]
    m = (t >= t_from) & (t <= t_to)
    t, v = t[m], v[m]
    # centred on a bit centre
    tc = fig_eye["t_bit0_s"]
    x = ((t - tc + ui) % (2 * ui)) - ui
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    order = np.argsort(t)
    xs, vs = x[order], v[order]
    breaks = np.nonzero(np.diff(xs) < 0)[0] + 1
    for seg_x, seg_v in zip(np.split(xs, breaks), np.split(vs, breaks)):
        ax.plot(seg_x / ui, seg_v * 1e3, color="tab:blue", lw=0.4, alpha=0.35)

    # axes and labels
    ax.axhline(0, color="0.5", lw=0.5)
    ax.set_xlabel("time from the eye centre (UI)")
    ax.set_ylabel("v(sl_p) - v(sl_n) (mV)")
    ax.set_xlim(-1, 1)
    ax.set_title(title, fontsize=9)
    ax.text(0.02, 0.97, f"height {fig_eye['eye_height_mv']:.0f} mV, width {fig_eye['eye_width_ui']:.2f} UI, "
            f"{int(fig_eye['bits'])} bits on transistors", transform=ax.transAxes, va="top", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)

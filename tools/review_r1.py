#!/usr/bin/env python3
# =============================================================================
# review_r1.py    filter steps at two amplitudes, review R1
# =============================================================================
"""Each tap of the filter alone at full code, at the lane's full step and at
half of it (benches/blocks/ctf_step.sp with taps = 1 and full = 1), at tt,
slow and fast, and the largest gap between the full step and twice the half
step over the 5 ns after it, as a share of the full step's end value.

    python3 tools/review_r1.py OUT

The ring codes are the lane bench's lock codes at each corner (runs L1 to
L3 of the design notes). Prints a table and writes OUT/results.md; a run
that fails is recorded as failed and makes the exit non-zero.
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import deck_run  # noqa: E402
import lane      # noqa: E402

# ------------------------------------------------------------------ corners
# name, header arguments, ring band and fine code at lock
CORNERS = [("tt",   ["tt", "1.8", "27", "nom", "nom"],     4, 285),
           ("slow", ["ss", "1.71", "125", "high", "high"], 7, 208),
           ("fast", ["ff", "1.89", "-40", "low", "low"],   1, 261)]


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else ROOT / "build" / "review")
    out.mkdir(parents=True, exist_ok=True)
    cells = Path(subprocess.run(["bash", str(ROOT / "benches" / "dev_cells.sh")], check=True,
                                capture_output=True, text=True).stdout.strip())
    p = lane.PRESET["long"]
    rows, fails = [], 0
    for name, args, band, fine in CORNERS:
        header = out / f"header_{name}.spice"
        subprocess.run(["bash", str(ROOT / "tools" / "corner_header.sh"), str(header)] + args, check=True)
        run = out / f"r1_{name}"
        try:
            f = deck_run.run(ROOT / "benches" / "blocks" / "ctf_step.sp", run, header, cells,
                             dict(band=band, fine=fine, c0=p["tap0"], c2=p["tap2"], gsel=p["gsel"], taps=1, full=1))
            f["_dir"] = run
            rows.append(f"| {name} | {band} | {fine} | {lane.r1_gap_pct(f):.2f} |")
        except (deck_run.DeckFailed, lane.BenchError, OSError) as e:
            rows.append(f"| {name} | {band} | {fine} | run failed: {e} |")
            fails += 1
    text = "\n".join(["# Review R1, filter steps at two amplitudes", "",
                      f"Cells: {cells}", "",
                      "| corner | band | fine | largest gap (%) |", "|---|---|---|---|"] + rows) + "\n"
    (out / "results_r1.md").write_text(text)
    print(text)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

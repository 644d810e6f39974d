#!/usr/bin/env python3
# =============================================================================
# review_r1.py    filter steps at two amplitudes
# =============================================================================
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


# ---------------------------------------------------------------------- main
def main(argv):
    out = Path(argv[1] if len(argv) > 1 else ROOT / "build" / "review")
    out.mkdir(parents=True, exist_ok=True)
    cells = Path(subprocess.run(["bash", str(ROOT / "benches" / "dev_cells.sh")], check=True,
                                capture_output=True, text=True).stdout.strip())
    p = lane.PRESET["long"]
    rows, fails = [], 0

    # one run a corner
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

    # results table
    text = "\n".join(["# Review R1, filter steps at two amplitudes", "",
                      f"Cells: {cells}", "",
                      "| corner | band | fine | largest gap (%) |", "|---|---|---|---|"] + rows) + "\n"
    (out / "results_r1.md").write_text(text)
    print(text)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

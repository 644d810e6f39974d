#!/usr/bin/env python3
# =============================================================================
# drift.py    train at one temperature end, hold to the other
# =============================================================================
import argparse
import concurrent.futures as futures
import datetime
import json
import math
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import deck_run  # noqa: E402

BUILD = ROOT / "build" / "drift"
DECK = ROOT / "benches" / "blocks" / "ring_table.sp"
CELLS = ROOT / "build" / "dev" / "cells.spice"
SYNTHETIC = ROOT / "tests" / "cases" / "model" / "synthetic"
SIGNOFF_BUILD = ROOT / "build" / "signoff"
DOC = ROOT / "doc" / "drift.md"
RESULTS = BUILD / "results.json"

# ------------------------------------------------------------------ corners
# name, kit process, supply, passives, sign-off corner
PROCESSES = [
    ("tt", "tt", 1.80, "nom",  "tt"),
    ("ss", "ss", 1.71, "high", "slow"),
    ("ff", "ff", 1.89, "low",  "fast"),
]
TEMPERATURES = (-40, 27, 125)
DIRECTIONS = ((-40, 125), (125, -40))
PPMS = (+300, -300)

# ------------------------------------------------------------------- model
CHANNEL = "long"
SEED = 1
MIN_STEPS = 40
STEP_BITS = 4096                # integral, half an LSB in 1024
HOLD_BITS = 65536               # before and after the steps
TARGET = 500e6                  # Hz, ring at 2 Gb/s
FINE_TOP = 511
SPARE_BUDGET_PCT = 1.0          # left after the drift
NGSPICE_SLOTS = 2
MODEL_SLOTS = 2

# ----------------------------------------------------------- table codes
# Run a band's inner codes again on their own where the deck left them out,
# since a band trained at one end may lack them at the other.
INNER = (64, 128, 192, 256, 320, 384, 448)
FIGURE = re.compile(r"ring_b\{?(\d+)\}?_f\{?(\d+)\}?_hz")

# synthetic table factors
SYNTHETIC_PROCESS = {"tt": 1.0, "ss": 0.87, "ff": 1.13}
SYNTHETIC_TEMPERATURE = {-40: 1.071, 27: 1.0, 125: 0.915}


class RunFailed(RuntimeError):
    pass


# progress on standard error
def log(*words):
    print(*words, file=sys.stderr, flush=True)


# ------------------------------------------------------------ ring tables
# model.txt lines and ring table
def read_model(path):
    lines = path.read_text().splitlines()
    table = {}
    for line in lines:
        fields = line.split("#")[0].split()
        if len(fields) == 4 and fields[0] == "ring":
            table[(int(fields[1]), int(fields[2]))] = float(fields[3])
    return lines, table


# synthetic folder's ring, scaled
def synthetic_table(process, temperature):
    _, table = read_model(SYNTHETIC / "model.txt")
    factor = SYNTHETIC_PROCESS[process] * SYNTHETIC_TEMPERATURE[temperature]
    tau = 2e-9
    return {code: hz * factor for code, hz in table.items()}, tau


# ring table deck, a few at once
class Deck:

    def __init__(self):
        self.slots = threading.Semaphore(NGSPICE_SLOTS)
        self.count = 0
        self.lock = threading.Lock()

    # table and other figures
    def run(self, process, temperature, name, codes=()):
        corner, kit, supply, passives, _ = process
        folder = BUILD / f"{corner}_{temperature}"
        header = folder / "header.spice"
        if not header.exists():
            subprocess.run(["bash", str(ROOT / "tools" / "corner_header.sh"), str(header), kit,
                            f"{supply}", f"{temperature}", passives, passives, "1"],
                           check=True, capture_output=True)
        params = {f"code{k + 1}": 1000 * b + f for k, (b, f) in enumerate(codes)}
        with self.slots:
            start = time.time()
            try:
                figures = deck_run.run(DECK, folder / name, header, CELLS, params)
            except deck_run.DeckFailed as failure:
                raise RunFailed(f"ring_table.sp {corner} {temperature} C {name}: {failure}")
            finally:
                with self.lock:
                    self.count += 1
                log(f"  {corner} {temperature} C {name}: {time.time() - start:.0f} s")
        table = {}
        for key in list(figures):
            match = FIGURE.fullmatch(key)
            if match:
                table[(int(match[1]), int(match[2]))] = figures.pop(key)
        dead = [code for code, hz in table.items() if not hz > 0]
        if dead:
            raise RunFailed(f"ring_table.sp {corner} {temperature} C: no oscillation at "
                            f"band {dead[0][0]} fine {dead[0][1]}")
        return table, figures

    # band ends, inner codes, settling
    def table(self, process, temperature):
        table, figures = self.run(process, temperature, "ring_table")
        if "ring_fine_tau_s" not in figures:
            raise RunFailed(f"ring_table.sp {process[0]} {temperature} C printed no ring_fine_tau_s")
        return table, figures["ring_fine_tau_s"]

    # missing inner codes
    def complete(self, process, temperature, table, bands):
        for band in sorted(bands):
            if all((band, f) in table for f in INNER):
                continue
            more, _ = self.run(process, temperature, f"ring_band{band}",
                               [(band, f) for f in INNER])
            table.update(more)


# table the model accepts
def rising(table):
    for band in range(8):
        points = sorted((f, hz) for (b, f), hz in table.items() if b == band)
        if not points or points[0][0] != 0 or points[-1][0] != FINE_TOP:
            return f"band {band} lacks an end code"
        if any(b[1] <= a[1] for a, b in zip(points, points[1:])):
            return f"band {band} does not rise with the fine code"
    return ""


# fractional fine code at hz
def code_for(table, band, hz):
    points = sorted((f, v) for (b, f), v in table.items() if b == band)
    for (f0, v0), (f1, v1) in zip(points, points[1:]):
        if v0 <= hz <= v1:
            return f0 + (f1 - f0) * (hz - v0) / (v1 - v0)
    return None


# band as the blocks bench picks it
def band_for(table):
    best = None
    for band in range(8):
        low, high = table[(band, 0)], table[(band, FINE_TOP)]
        if low <= TARGET <= high:
            place = (TARGET - low) / (high - low)
            if best is None or abs(place - 0.5) < abs(best[1] - 0.5):
                best = (band, place)
    if best is None:
        return None, None
    return best[0], code_for(table, best[0], TARGET)


# -------------------------------------------------------------- the folders
# blocks bench folder, else synthetic
def base_folder(signoff_corner):
    found = []
    if SIGNOFF_BUILD.is_dir():
        for model in SIGNOFF_BUILD.rglob("model_params/model.txt"):
            lines, _ = read_model(model)
            corner = next((l.split("=", 1)[1].strip() for l in lines
                           if re.match(r"\s*corner\s*=", l)), "")
            if corner == signoff_corner:
                found.append((model.stat().st_mtime, model.parent))
    if found:
        return max(found)[1], "blocks bench"
    return SYNTHETIC, "synthetic"


# base folder with this ring table
def write_folder(folder, base, table, tau, source):
    folder.mkdir(parents=True, exist_ok=True)
    lines, _ = read_model(base / "model.txt")
    kept = []
    for line in lines:
        fields = line.split("#")[0].split()
        if fields and fields[0] == "ring":
            continue
        if re.match(r"\s*ring_fine_tau_s\s*=", line):
            line = f"ring_fine_tau_s = {tau:.6e}"
        kept.append(line)
    text = [f"# written by tools/drift.py: {base.relative_to(ROOT)} with the ring table of {source}"]
    text += kept + [f"ring {b} {f} {hz:.6e}" for (b, f), hz in sorted(table.items())]
    (folder / "model.txt").write_text("\n".join(text) + "\n")
    for data in base.glob("*.txt"):
        if data.name == "model.txt":
            continue
        link = folder / data.name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(data.resolve())
    return folder


# ----------------------------------------------------------------- the runs
# one link drift run
def drift_run(link, start, end, ppm, run):
    run.mkdir(parents=True, exist_ok=True)
    args = [str(link), "drift", "--params", str(start), "--to", str(end), "--channel", CHANNEL,
            "--ppm", f"{ppm:+d}", "--seed", str(SEED), "--steps", str(MIN_STEPS),
            "--step-bits", str(STEP_BITS), "--hold-bits", str(HOLD_BITS),
            "--trace", str(run / "trace.txt")]
    done = subprocess.run(args, capture_output=True, text=True)
    (run / "link.txt").write_text(" ".join(args) + "\n" + done.stdout + done.stderr)
    if done.returncode not in (0, 2):
        raise RunFailed(f"link drift exit {done.returncode}: {done.stderr.strip()[-300:]}")
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ", 1)
            figures[key.strip()] = float(value)
    return figures


# held, or the first reason
def verdict(f):
    if not f.get("ready"):
        return "fail, never trained"
    if not f.get("in_range"):
        return "fail, the band cannot reach the far end"
    if f.get("spare_codes", -1) <= 0:
        return "fail, fine code at an end"
    if f.get("lock_lost_words") or f.get("ready_lost_words"):
        return "fail, lock flag dropped"
    if f.get("slip"):
        return "fail, cycle slip"
    if f.get("errors") != 0 or f.get("prbs_errors") != 0:
        return "fail, bit errors"
    return "held" if f.get("held") else "fail"


# ------------------------------------------------------------------ results
# figure or no figure
def number(value, form="{:.0f}"):
    return "no figure" if value is None or not math.isfinite(value) else form.format(value)


# drift document
def write_doc(command, synthetic, today, sources, tables, rows, bits, minutes, ngspice):
    ring_source = ("synthetic tables from formulas, not from transistor runs" if synthetic
                   else "the ring table deck on the transistor schematic")
    lines = [
        "<!-- generated by tools/drift.py from its runs -->",
        "# Drift of the trained code over temperature",
        "",
        "## 1. Operation",
        "",
        "The link model trains on the parameters of one temperature end, then keeps",
        "receiving while its ring table moves in equal steps to the table of the",
        "other end. Each step changes every code's frequency by the same fraction of",
        "its whole drift. A step moves the ring at the trained code by half a fine LSB",
        f"or less and lasts {STEP_BITS} bits. A run takes {MIN_STEPS} steps or more and holds",
        f"{HOLD_BITS} bits before the first step and after the last. The ring takes a new",
        "table at the logic's next fine code change, which its proportional path makes",
        "on most words.",
        "The logic's lock flag stays set until the loop is disabled, so errors and",
        "slips are what show a loss of lock.",
        "",
        "A run holds when the lock flag never drops after training, no bit is in",
        "error, no cycle slips, the far end's rate stays inside the trained band and",
        "the fine code never reaches an end of its range. The architecture budgets",
        f"{SPARE_BUDGET_PCT:.0f} % of frequency left on either side of the code after the drift.",
        "Every figure below is a model estimate from the link model, which runs the",
        "Verilated logic bit by bit.",
        "",
        "## 2. Conditions",
        "",
        f"The runs of {today} used the settings in the following table.",
        "",
        "| setting | value |",
        "|---|---|",
        f"| command | `{command}` |" if "`" not in command else f"| command | {command} |",
        f"| ring tables | {ring_source} |",
        f"| channel | {CHANNEL} |",
        f"| far end | +300 and −300 ppm |",
        f"| seed | {SEED} |",
        f"| runs | {len(rows)} drift runs and {ngspice} ngspice runs in {minutes:.0f} minutes |",
        "",
    ]
    if synthetic:
        lines += [
            "The synthetic tables are the synthetic folder's ring times a process factor",
            "(0.87 at ss, 1 at tt, 1.13 at ff) and a temperature factor (1.071 at −40 °C,",
            "1 at 27 °C, 0.915 at 125 °C). The temperature factors are the drift at a",
            "fixed code in the design review, item R13. These rows test the tool and say",
            "nothing of the design.",
            "",
        ]
    lines += [
        "The model's other parameters (front-end pulses, tap steps, calibration table)",
        "came from the folders in the following table.",
        "",
        "| process | supply (V) | resistors and capacitors | other parameters |",
        "|---|---|---|---|",
    ]
    for name, _, supply, passives, _ in PROCESSES:
        folder, kind = sources[name]
        lines.append(f"| {name} | {supply:.2f} | {passives} | {kind}, `{folder.relative_to(ROOT)}` |")
    lines += [
        "",
        "## 3. Ring tables",
        "",
        "The following table gives, for each table, the band that holds 500 MHz",
        "nearest its middle, the code there and the band's ends. Its figures come",
        f"from {ring_source}.",
        "",
        "| process | temperature (°C) | band | code for 500 MHz | band low (MHz) | band high (MHz) | fine step time constant (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, *_ in PROCESSES:
        for temperature in TEMPERATURES:
            entry = tables.get((name, temperature))
            if isinstance(entry, str):
                lines.append(f"| {name} | {temperature} | failed, {entry} | | | | |")
                continue
            table, tau = entry
            band, code = band_for(table)
            if band is None:
                lines.append(f"| {name} | {temperature} | none holds 500 MHz | | | | {1e9 * tau:.2f} |")
                continue
            lines.append(f"| {name} | {temperature} | {band} | {code:.0f} | "
                         f"{table[(band, 0)] / 1e6:.1f} | {table[(band, FINE_TOP)] / 1e6:.1f} | "
                         f"{1e9 * tau:.2f} |")
    failures = sum(1 for r in rows if r["verdict"] != "held")
    short = sum(1 for r in rows if r["budget"] == "short")
    lines += [
        "",
        "## 4. Results",
        "",
        "The following table gives one drift run a row. The drift is the change of",
        "the ring's frequency at the trained code from the first table to the last.",
        "The code the table needs is where the last table meets the far end's rate in",
        "the trained band. The least spare is taken over every step, to the nearer end",
        "of the fine range.",
        "",
        "| process | trained at (°C) | held to (°C) | far end (ppm) | band | drift at the trained code (%) | fine at training | fine at the end | code the table needs | least spare (codes) | least spare (%) | budget | lock flag | slip | errors | bits | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        f = r["figures"]
        lock = ("no figure" if "lock_lost_words" not in f else
                "held" if f["lock_lost_words"] == 0 and f["ready_lost_words"] == 0 else "dropped")
        slip = "no figure" if "slip" not in f else "yes" if f["slip"] else "no"
        needed = number(f.get("needed_fine_end"), "{:.1f}")
        if "needed_fine_end" in f and not math.isfinite(f["needed_fine_end"]):
            needed = "outside the band"
        errors = number(f.get("errors"))
        if "errors" in f and not math.isfinite(f["errors"]):
            errors = "not compared"
        lines.append("| " + " | ".join([
            r["process"], str(r["from"]), str(r["to"]), f"{r['ppm']:+d}",
            number(f.get("band")), number(f.get("drift_pct"), "{:+.1f}"),
            number(f.get("fine_start")), number(f.get("fine_end")),
            needed, number(f.get("spare_codes")),
            number(f.get("spare_pct"), "{:.2f}"), r["budget"], lock, slip, errors,
            number(f.get("bits")), r["verdict"]]) + " |")
    drifts = [abs(r["figures"]["drift_pct"]) for r in rows
              if math.isfinite(r["figures"].get("drift_pct", math.nan))]
    lines += [
        "",
        f"Of {len(rows)} runs, {len(rows) - failures} held and {failures} failed. "
        f"{short} left less than the {SPARE_BUDGET_PCT:.0f} % budget.",
        f"The runs received {bits} bits after training in all.",
    ]
    if drifts:
        lines.append(f"The ring moved by {min(drifts):.1f} % to {max(drifts):.1f} % at the trained "
                     "code from one temperature end to the other.")
    lines += [
        "",
    ]
    text = "\n".join(lines)
    return text


# --------------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description="drift runs of the link model")
    parser.add_argument("--synthetic", action="store_true", help="synthetic ring tables")
    parser.add_argument("--link", default=str(ROOT / "build" / "model" / "bin" / "link"))
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--report", action="store_true", help="the document from the last runs")
    given = parser.parse_args()
    if given.report:
        saved = json.loads(RESULTS.read_text())
        saved["command"] = (f"`{saved['command']}`, written out by "
                            "`python3 tools/drift.py --report`")
        return report(saved, Path(given.doc))
    link = Path(given.link)
    if not link.exists():
        log(f"drift: {link} is not built (make build)")
        return 2
    synthetic = given.synthetic
    if not synthetic and not DECK.exists():
        log(f"drift: {DECK.relative_to(ROOT)} is not there; run with --synthetic")
        return 2
    command = " ".join(["python3 tools/drift.py"] + sys.argv[1:]) if sys.argv[1:] else "make drift"
    BUILD.mkdir(parents=True, exist_ok=True)
    start = time.time()

    # ring tables
    tables = {}
    deck = Deck()
    if synthetic:
        for name, *_ in PROCESSES:
            for temperature in TEMPERATURES:
                tables[(name, temperature)] = synthetic_table(name, temperature)
    else:
        subprocess.run(["bash", str(ROOT / "benches" / "dev_cells.sh")], check=True,
                       capture_output=True)
        with futures.ThreadPoolExecutor(NGSPICE_SLOTS) as pool:
            jobs = {(process[0], temperature): pool.submit(deck.table, process, temperature)
                    for process in PROCESSES for temperature in TEMPERATURES}
            for key, job in jobs.items():
                try:
                    tables[key] = job.result()
                except (RunFailed, subprocess.CalledProcessError, OSError, ValueError) as error:
                    log(f"drift: {error}")
                    tables[key] = str(error)[:200]

            # the bands either end may train in, measured at both ends
            jobs = {}
            for process in PROCESSES:
                ends = [tables[(process[0], t)] for t in TEMPERATURES if t != 27]
                if any(isinstance(e, str) for e in ends):
                    continue
                bands = set()
                for table, _ in ends:
                    bands |= {b for b in range(8) if (b, 0) in table and (b, FINE_TOP) in table
                              and table[(b, 0)] <= TARGET * 1.0003
                              and table[(b, FINE_TOP)] >= TARGET * 0.9997}
                for temperature in TEMPERATURES:
                    if temperature != 27:
                        jobs[(process[0], temperature)] = pool.submit(
                            deck.complete, process, temperature,
                            tables[(process[0], temperature)][0], bands)
            for key, job in jobs.items():
                try:
                    job.result()
                except (RunFailed, subprocess.CalledProcessError, OSError, ValueError) as error:
                    log(f"drift: {error}")
                    tables[key] = str(error)[:200]
    for key, entry in list(tables.items()):
        if not isinstance(entry, str) and rising(entry[0]):
            tables[key] = rising(entry[0])

    # parameter folders
    sources = {}
    folders = {}
    for name, _, _, _, signoff_corner in PROCESSES:
        base, kind = base_folder(signoff_corner)
        sources[name] = (base, kind)
        for temperature in TEMPERATURES:
            entry = tables[(name, temperature)]
            if isinstance(entry, str):
                continue
            source = "synthetic formulas" if synthetic else f"ring_table.sp at {temperature} C"
            folders[(name, temperature)] = write_folder(
                BUILD / f"{name}_{temperature}" / "params", base, entry[0], entry[1], source)

    # drift runs
    cases = [(name, a, b, ppm) for name, *_ in PROCESSES for a, b in DIRECTIONS for ppm in PPMS]
    rows = []
    with futures.ThreadPoolExecutor(MODEL_SLOTS) as pool:
        jobs = {}
        for name, a, b, ppm in cases:
            if (name, a) in folders and (name, b) in folders:
                run = BUILD / "runs" / f"{name}_{a}_to_{b}_{ppm:+d}"
                jobs[(name, a, b, ppm)] = pool.submit(drift_run, link, folders[(name, a)],
                                                      folders[(name, b)], ppm, run)
        for name, a, b, ppm in cases:
            row = {"process": name, "from": a, "to": b, "ppm": ppm, "figures": {}}
            job = jobs.get((name, a, b, ppm))
            if job is None:
                row["verdict"] = "fail, no ring table"
            else:
                try:
                    row["figures"] = job.result()
                    row["verdict"] = verdict(row["figures"])
                except RunFailed as error:
                    log(f"drift: {name} {a} to {b} C {ppm:+d} ppm: {error}")
                    row["verdict"] = "fail, model run failed"
            spare = row["figures"].get("spare_pct")
            row["budget"] = ("met" if spare is not None and math.isfinite(spare)
                             and spare >= SPARE_BUDGET_PCT else "short")
            log(f"  {name} {a} to {b} C {ppm:+d} ppm: {row['verdict']}")
            rows.append(row)

    saved = {"command": command, "synthetic": synthetic, "date": datetime.date.today().isoformat(),
             "minutes": (time.time() - start) / 60, "ngspice": deck.count,
             "sources": {k: [str(v[0]), v[1]] for k, v in sources.items()},
             "tables": [[k[0], k[1], v if isinstance(v, str) else
                         [[[b, f, hz] for (b, f), hz in sorted(v[0].items())], v[1]]]
                        for k, v in tables.items()],
             "rows": rows}
    RESULTS.write_text(json.dumps(saved, indent=1) + "\n")
    return report(saved, Path(given.doc))


# document from saved runs
def report(saved, doc):
    sources = {k: (Path(v[0]), v[1]) for k, v in saved["sources"].items()}
    tables = {(name, temperature): entry if isinstance(entry, str) else
              ({(b, f): hz for b, f, hz in entry[0]}, entry[1])
              for name, temperature, entry in saved["tables"]}
    rows = saved["rows"]
    bits = int(sum(r["figures"].get("bits", 0) for r in rows))
    text = write_doc(saved["command"], saved["synthetic"], saved["date"], sources, tables, rows,
                     bits, saved["minutes"], saved["ngspice"])
    doc.write_text(text)
    print(text)
    return 1 if any(r["verdict"] != "held" for r in rows) else 0


if __name__ == "__main__":
    sys.exit(main())

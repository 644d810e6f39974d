#!/usr/bin/env python3
# =============================================================================
# cross_corners.py    blocks and the trained model at crossed corners
# =============================================================================
import concurrent.futures as futures
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import deck_run  # noqa: E402
import lane  # noqa: E402
import lane_deck  # noqa: E402

BUILD = ROOT / "build" / "cross"
SNAPSHOT = BUILD / "snapshot"
DECKS = SNAPSHOT / "benches" / "blocks"
RETURN_LOSS = ROOT / "build" / "model" / "bin" / "rl"

# ------------------------------------------------------------------ corners
# name, process, supply, temperature, passives, reason
CORNERS = [
    ("ss_cold",  "ss", 1.71, -40, "high",
     "slow and cold: the least headroom, high resistors and the ring slowest"),
    ("ff_hot",   "ff", 1.71, 125, "low",
     "fast and hot at low supply: the most leakage, the ring fast"),
    ("ff_hot_high", "ff", 1.89, 125, "low",
     "fast and hot at high supply: the rated crossing that ff_hot leaves out, the ring fastest"),
    ("ss_high",  "ss", 1.89,  27, "low",
     "slow transistors against low passives at high supply"),
    ("ff_low",   "ff", 1.71,  27, "high",
     "fast transistors against high passives at low supply"),
    ("sf",       "sf", 1.80,  27, "nom",
     "slow NMOS against fast PMOS: loads, clock buffers, latches"),
    ("fs",       "fs", 1.80,  27, "nom",
     "fast NMOS against slow PMOS: the other skew"),
]

# ------------------------------------------------------------ codes, limits
RING_TARGET = 500e6
FINE_TOP = 511
BAND_STEP = 1.10                # the ring's band step, first guess
RING_REFINES = 2                # runs after the band's ends
RING_ERROR_PPM = 600
BOOST_LOW = {"c0": 15, "c1": 0, "c2": 7, "gsel": 0}
BOOST_HIGH = {"c0": 15, "c1": 31, "gsel": 0}
DC_GAIN_FLOOR = 0.1             # V/V at the highest-boost codes
TRAIN_LIMIT_US = 300            # calibration, lock and tap search after reset
NGSPICE_SLOTS = int(os.environ.get("CROSS_SLOTS", "2"))   # runs at once


class RunFailed(RuntimeError):
    pass


# progress on standard error
def log(*words):
    print(*words, file=sys.stderr, flush=True)


# ------------------------------------------------------------------- set-up
# Copy the netlists, decks and run script once, so that other work in the
# tree cannot change a block between two runs of the sweep.
def take_snapshot():
    if SNAPSHOT.exists():
        shutil.rmtree(SNAPSHOT)
    for folder in ("analog", "channel", "benches/blocks"):
        shutil.copytree(ROOT / folder, SNAPSHOT / folder)
    shutil.copy2(ROOT / "benches" / "run_deck.sh", SNAPSHOT / "benches" / "run_deck.sh")
    # folded extraction for the filter
    folded = ROOT / "build" / "layout" / "ctf_folded.spice"
    if not folded.exists():
        raise RunFailed(f"no {folded} (make layout)")
    shutil.copy2(folded, SNAPSHOT / "ctf_folded.spice")


# leaf cells from the snapshot
def write_cells(path):
    parts = ["* leaf cells for the cross-corner sweep, written by tools/cross_corners.py"]
    for spice in sorted((SNAPSHOT / "analog").glob("*.spice")):
        if spice.name in ("afe.spice", "ring.spice"):
            continue
        if spice.name == "ctf.spice":
            spice = SNAPSHOT / "ctf_folded.spice"
        parts.append(spice.read_text())
    path.write_text("\n".join(parts) + "\n")


# digest of the netlists
def analog_digest(root):
    digest = hashlib.sha256()
    for spice in sorted((root / "analog").glob("*.spice")):
        digest.update(spice.name.encode() + spice.read_bytes())
    return digest.hexdigest()[:12]


# corner's model header
def write_header(corner):
    name, process, supply, temperature, passives, _ = corner
    header = BUILD / name / "header.spice"
    subprocess.run(["bash", str(ROOT / "tools" / "corner_header.sh"), str(header), process,
                    f"{supply}", f"{temperature}", passives, passives, "1"], check=True)
    return header


# --------------------------------------------------------------------- runs
# ngspice runs, a few at once
class Runner:

    def __init__(self, cells):
        self.cells = cells
        self.slots = threading.Semaphore(NGSPICE_SLOTS)
        self.count = 0
        self.lock = threading.Lock()

    def run(self, header, folder, deck, **params):
        with self.slots:
            start = time.time()
            try:
                figures = deck_run.run(DECKS / deck, folder, header, self.cells, params,
                                       script=SNAPSHOT / "benches" / "run_deck.sh")
            except deck_run.DeckFailed as failure:
                raise RunFailed(str(failure))
            finally:
                with self.lock:
                    self.count += 1
                log(f"  {folder.relative_to(BUILD)}: {time.time() - start:.0f} s")
        figures["_folder"] = folder
        return figures


# figure or failure
def need(figures, key, deck):
    if key not in figures:
        raise RunFailed(f"{deck} printed no {key}")
    return figures[key]


# least return loss from zin.txt
def return_loss(folder):
    process = subprocess.run([str(RETURN_LOSS), str(folder / "zin.txt")],
                             capture_output=True, text=True)
    if process.returncode != 0:
        raise RunFailed(f"rl on {folder / 'zin.txt'}: {process.stderr.strip()[-200:]}")
    for line in process.stdout.splitlines():
        if line.startswith("rl_min_db"):
            return float(line.split("=", 1)[1].split()[0])
    raise RunFailed("rl printed no rl_min_db")


# ------------------------------------------------------------------ results
# one check a row
class Table:
    def __init__(self):
        self.rows = []
        self.lock = threading.Lock()

    def add(self, corner, block, figure, limit, verdict):
        with self.lock:
            self.rows.append((corner, block, figure, limit, verdict))

    def check(self, corner, block, label, value, limit, passed, unit=""):
        text = f"{label} {value:.4g}{unit}" if isinstance(value, float) else f"{label} {value}{unit}"
        self.add(corner, block, text, limit, "pass" if passed else "fail")

    def note(self, corner, block, text):
        self.add(corner, block, text, "", "")

    def failed(self, corner, block, error):
        self.add(corner, block, f"no figure ({error})", "", "fail")


# Record a step's failure in the table rather than raise it, so that one
# block cannot stop the sweep.
def guarded(table, corner, block):
    def wrap(step):
        def inner(*args):
            try:
                return step(*args)
            except (RunFailed, subprocess.CalledProcessError, OSError) as error:
                table.failed(corner, block, str(error)[:300])
                log(f"{corner} {block}: {error}")
                return None
        return inner
    return wrap


# ------------------------------------------------------------- block steps
# termination
def termination(runner, table, name, header, base):
    @guarded(table, name, "term")
    def calibration():
        figures = runner.run(header, base / "term_cal", "term_cal.sp")
        code = int(round(need(figures, "term_code", "term_cal")))
        error = need(figures, "rterm_cal_err_pct", "term_cal")
        undecided = need(figures, "cal_q_undecided", "term_cal")
        resistance = [need(figures, f"rterm_{k}", "term_cal") for k in range(32)]
        step = max(abs(resistance[k + 1] / resistance[k] - 1) for k in range(31)) * 100
        inside = 0 <= code < 31
        table.check(name, "term", "calibrated code", code, "0 to 30 (inside the range)", inside)
        table.check(name, "term", "error at the code", error, "within 4 %", inside and abs(error) <= 4, " %")
        table.check(name, "term", "undecided cal_q", int(undecided), "0", undecided == 0)
        table.check(name, "term", "largest code step", step, "2 % at most", step <= 2, " %")
        table.note(name, "term", f"code 0 {resistance[0]:.1f} ohm, code 31 {resistance[31]:.1f} ohm")
        return code

    code = calibration()

    @guarded(table, name, "term")
    def pad_capacitance(end):
        figures = runner.run(header, base / f"term_rl_{end}", "term_rl.sp", code=end)
        capacitance = need(figures, "term_pad_cap_ff", "term_rl")
        table.check(name, "term", f"pad capacitance at code {end}", capacitance,
                    "150 fF at most", capacitance <= 150, " fF")

    @guarded(table, name, "term")
    def match(at):
        figures = runner.run(header, base / f"term_rl_{at}", "term_rl.sp", code=at)
        need(figures, "rl_min_db", "term_rl")
        loss = return_loss(figures["_folder"])
        table.check(name, "term", f"return loss at code {at}", loss, "20 dB at least (row)",
                    loss >= 20, " dB")
        table.check(name, "term", f"return loss at code {at}", loss, "21 dB at least (budget)",
                    loss >= 21, " dB")

    @guarded(table, name, "term")
    def centre_tap():
        figures = runner.run(header, base / "term_cm", "term_cm.sp")
        settle = need(figures, "ct_settle_us", "term_cm")
        table.check(name, "term", "centre tap settles", settle, "32 us at most",
                    0 <= settle <= 32, " us")

    with futures.ThreadPoolExecutor(4) as pool:
        jobs = [pool.submit(pad_capacitance, 0), pool.submit(pad_capacitance, 31),
                pool.submit(centre_tap)]
        if code is not None:
            jobs.append(pool.submit(match, code))
        for job in jobs:
            job.result()


# bias
def bias(runner, table, name, header, base):
    @guarded(table, name, "bias")
    def step():
        figures = runner.run(header, base / "bias", "bias.sp")
        started = need(figures, "bias_start", "bias")
        table.check(name, "bias", "every output started", int(started), "1", started == 1)
        table.note(name, "bias", f"ring current {need(figures, 'bias_ib_ring_ua', 'bias'):.1f} uA")
    step()


# slicer
def slicer(runner, table, name, header, base):
    @guarded(table, name, "slicer")
    def step():
        figures = runner.run(header, base / "slicer", "slicer.sp")
        delay = need(figures, "slicer_delay_ps", "slicer")
        kick = need(figures, "kickback_mv", "slicer")
        table.check(name, "slicer", "delay at 10 mV", delay, "400 ps at most", delay <= 400, " ps")
        table.check(name, "slicer", "kickback", kick, "5 mV at most", kick <= 5, " mV")
    step()


# deserialiser at 1 and 300 mV
def deserialiser(runner, table, name, header, base):
    @guarded(table, name, "deser")
    def step(millivolts):
        figures = runner.run(header, base / f"deser_{millivolts}mv", "deser.sp", vin_mv=millivolts)
        errors = need(figures, "deser_errors", "deser")
        setup = need(figures, "deser_setup_ps", "deser")
        hold = need(figures, "deser_hold_ps", "deser")
        table.check(name, "deser", f"errors at {millivolts} mV", int(errors), "0", errors == 0)
        table.check(name, "deser", f"setup at {millivolts} mV", setup, "100 ps at least", setup >= 100, " ps")
        table.check(name, "deser", f"hold at {millivolts} mV", hold, "100 ps at least", hold >= 100, " ps")

    with futures.ThreadPoolExecutor(2) as pool:
        for job in [pool.submit(step, 1), pool.submit(step, 300)]:
            job.result()


# -------------------------------------------------------------------- ring
# range ends, then band and fine code
def ring(runner, table, name, header, base):
    frequency = {}

    def measure(codes):
        def one(band, fine):
            figures = runner.run(header, base / f"ring_b{band}_f{fine}", "ring.sp", band=band, fine=fine)
            return need(figures, "ring_freq_hz", "ring")
        with futures.ThreadPoolExecutor(max(1, len(codes))) as pool:
            jobs = {code: pool.submit(one, *code) for code in codes if code not in frequency}
            for code, job in jobs.items():
                frequency[code] = job.result()

    @guarded(table, name, "ring")
    def ends():
        measure([(0, 0), (7, FINE_TOP), (4, 0), (4, FINE_TOP)])
        low, high = frequency[(0, 0)], frequency[(7, FINE_TOP)]
        table.check(name, "ring", "lowest frequency", low / 1e6, "150 MHz at least (divider)",
                    low >= 150e6, " MHz")
        table.check(name, "ring", "highest frequency", high / 1e6, "900 MHz at most (divider)",
                    high <= 900e6, " MHz")
        return low, high

    @guarded(table, name, "ring")
    def search():
        step = (frequency[(4, 0)] / frequency[(0, 0)]) ** 0.25
        if not 1.02 < step < 1.5:
            step = BAND_STEP
        middle = math.sqrt(frequency[(4, 0)] * frequency[(4, FINE_TOP)])
        guess = 4 + math.log(RING_TARGET / middle) / math.log(step)
        candidates = sorted({min(7, max(0, int(guess // 1))), min(7, max(0, int(-(-guess // 1))))})
        measure([(band, fine) for band in candidates for fine in (0, FINE_TOP)])
        best = None
        for band in range(8):
            if (band, 0) not in frequency or (band, FINE_TOP) not in frequency:
                continue
            low, high = frequency[(band, 0)], frequency[(band, FINE_TOP)]
            if low <= RING_TARGET <= high:
                position = (RING_TARGET - low) / (high - low)
                if best is None or abs(position - 0.5) < abs(best[1] - 0.5):
                    best = (band, position)
        if best is None:
            for band in candidates:
                neighbour = [b for b in (band - 1, band + 1) if 0 <= b <= 7 and (b, 0) not in frequency]
                measure([(b, fine) for b in neighbour for fine in (0, FINE_TOP)])
            for band in range(8):
                if (band, 0) in frequency and (band, FINE_TOP) in frequency:
                    low, high = frequency[(band, 0)], frequency[(band, FINE_TOP)]
                    if low <= RING_TARGET <= high:
                        position = (RING_TARGET - low) / (high - low)
                        if best is None or abs(position - 0.5) < abs(best[1] - 0.5):
                            best = (band, position)
        if best is None:
            measured = ", ".join(f"b{b} f{f} {v / 1e6:.0f}" for (b, f), v in sorted(frequency.items()))
            table.check(name, "ring", "500 MHz in a band", "no", "yes", False)
            table.note(name, "ring", f"measured (MHz): {measured}")
            return None
        band = best[0]
        low, high = frequency[(band, 0)], frequency[(band, FINE_TOP)]
        fine = int(round(best[1] * FINE_TOP))
        for _ in range(RING_REFINES + 1):
            measure([(band, fine)])
            measured = {f: v for (b, f), v in frequency.items() if b == band}
            lower = max(f for f, v in measured.items() if v <= RING_TARGET)
            upper = min(f for f, v in measured.items() if v >= RING_TARGET)
            if lower == upper:
                break
            slope = (measured[upper] - measured[lower]) / (upper - lower)
            following = int(round(lower + (RING_TARGET - measured[lower]) / slope))
            following = min(FINE_TOP, max(0, following))
            if following in measured:
                break
            fine = following
        fine = min((f for (b, f) in frequency if b == band),
                   key=lambda f: abs(frequency[(band, f)] - RING_TARGET))
        error = (frequency[(band, fine)] / RING_TARGET - 1) * 1e6
        spare = 100 * min(best[1], 1 - best[1])
        table.check(name, "ring", f"band {band} fine {fine}", error, f"within {RING_ERROR_PPM} ppm of 500 MHz",
                    abs(error) <= RING_ERROR_PPM, " ppm")
        table.note(name, "ring", f"band {band} spans {low / 1e6:.1f} to {high / 1e6:.1f} MHz, "
                                 f"{spare:.0f} % of its fine range spare on the nearer side")
        return band, fine

    extremes = ends()
    code = search() if extremes is not None else None
    with (base / "ring_table.json").open("w") as out:
        json.dump({f"{b},{f}": v for (b, f), v in sorted(frequency.items())}, out, indent=1)
    return extremes, code


# divider at both range ends
def divider(runner, table, name, header, base, extremes):
    @guarded(table, name, "div4")
    def step(label, frequency):
        figures = runner.run(header, base / f"div4_{label}", "div4.sp", fin=f"{frequency:.6g}")
        working = need(figures, "div4_ok", "div4")
        table.check(name, "div4", f"starts at {frequency / 1e6:.0f} MHz ({label})", int(working), "1",
                    working == 1)

    with futures.ThreadPoolExecutor(2) as pool:
        for job in [pool.submit(step, "lowest", extremes[0]), pool.submit(step, "highest", extremes[1])]:
            job.result()


# clock edges at the code
def clock_edges(runner, table, name, header, base, code):
    @guarded(table, name, "clkbuf")
    def step():
        figures = runner.run(header, base / "clock_edges", "clock_edges.sp", band=code[0], fine=code[1])
        error = need(figures, "edge_err_max_ps", "clock_edges")
        table.check(name, "clkbuf", "largest edge error", error, "10 ps at most", error <= 10, " ps")
    step()


# filter boost and spacing
def filter_blocks(runner, table, name, header, base, code):
    ring_codes = {"band": code[0], "fine": code[1]}

    @guarded(table, name, "ctf")
    def low():
        figures = runner.run(header, base / "ctf_ac_low", "ctf_ac.sp", **ring_codes, **BOOST_LOW)
        boost = need(figures, "ctf_boost_db", "ctf_ac")
        table.check(name, "ctf", "lowest boost", boost, "1 dB at most (row)", boost <= 1, " dB")

    @guarded(table, name, "ctf")
    def high():
        results = {}

        def one(tap2):
            return runner.run(header, base / f"ctf_ac_high_c2_{tap2}", "ctf_ac.sp",
                              **ring_codes, **BOOST_HIGH, c2=tap2)
        with futures.ThreadPoolExecutor(8) as pool:
            jobs = {tap2: pool.submit(one, tap2) for tap2 in range(8)}
            for tap2, job in jobs.items():
                results[tap2] = job.result()
        usable = [t for t in range(8) if need(results[t], "ctf_dc_gain_v", "ctf_ac") >= DC_GAIN_FLOOR]
        if not usable:
            table.check(name, "ctf", "highest boost", "none", f"DC gain {DC_GAIN_FLOOR} V/V at least", False)
            return
        best = max(usable, key=lambda t: need(results[t], "ctf_boost_db", "ctf_ac"))
        boost = results[best]["ctf_boost_db"]
        label = f"highest boost (tap 2 = {best}, DC gain {results[best]['ctf_dc_gain_v']:.2f} V/V)"
        table.check(name, "ctf", label, boost, "9 dB at least (row)", boost >= 9, " dB")
        table.check(name, "ctf", label, boost, "11 dB at least (budget)", boost >= 11, " dB")

    @guarded(table, name, "ctf")
    def spacing():
        figures = runner.run(header, base / "ctf_spacing", "ctf_spacing.sp", **ring_codes)
        worst = need(figures, "tap_spacing_ps", "ctf_spacing")
        table.check(name, "ctf", "tap spacing, worst of four", worst, "450 to 550 ps (row)",
                    450 <= worst <= 550, " ps")
        table.check(name, "ctf", "tap spacing, worst of four", worst, "475 to 525 ps (budget)",
                    475 <= worst <= 525, " ps")

    with futures.ThreadPoolExecutor(3) as pool:
        for job in [pool.submit(low), pool.submit(high), pool.submit(spacing)]:
            job.result()


# -------------------------------------------------------------------- model
# The link model trained at the corner from the corner's own block runs: the
# runs a training folder needs, made as the blocks bench makes them, then the
# blocks bench's four trainings with the clock edges drawn. One slot is held
# for the whole step, since its runs go one at a time.
def model(runner, table, name, header, supply, cells, base):
    st = {"header": header, "cells": cells, "corner": name, "base": base / "model",
          "vdd": supply, "workers": 1, "runs": 0, "channel": "long",
          "decks": DECKS, "script": SNAPSHOT / "benches" / "run_deck.sh"}
    st["base"].mkdir(parents=True, exist_ok=True)
    with runner.slots:
        log(f"{name}: block runs for the model")
        try:
            code, cal_q = lane.term_runs(st)
            ring = lane.ring_lock(st)
            steps = lane.tap_steps(st, ring, (0, 1), 0)
            edges = lane.run_deck(st, "clock_edges.sp", "clock_edges", band=ring["band"], fine=ring["fine"])
            fe = lane.fe_step(st, ring, code)
            load = lane.summer_load(st, ring)
            params = lane.write_params(st, "model_params", cal_q, ring, steps, fe, edges, load)
        except (lane.BenchError, lane_deck.DeckError, OSError) as error:
            table.failed(name, "model", f"block runs: {str(error)[:300]}")
            log(f"{name} model: {error}")
            return st["runs"]
        table.note(name, "model", f"folder from termination code {code}, ring band {ring['band']} "
                                  f"fine {ring['fine']}, {st['runs']} ngspice runs")

        for channel, ppm in lane.TRAININGS:
            label = f"{channel} channel, {ppm:+d} ppm"
            log(f"{name}: model training, {label}")
            try:
                trained = lane.tool("link", "train", "--params", params, "--channel", channel,
                                    "--ppm", f"{ppm:+d}", "--bits", lane.TRAIN_BITS, "--seed", 1)
                train_us = lane.need(trained, "train_us", "link train")
                errors = int(lane.need(trained, "errors", "link train"))
                bits = int(lane.need(trained, "bits", "link train"))
                margin = lane.need(trained, "margin_ui", "link train")
                jitter = lane.need(trained, "margin_rj_ps", "link train")
            except (lane.BenchError, lane_deck.DeckError) as error:
                table.failed(name, "model", f"training, {label}: {str(error)[:300]}")
                log(f"{name} model, {label}: {error}")
                continue
            table.check(name, "model", f"training, {label}", train_us,
                        f"{TRAIN_LIMIT_US} us at most (row)", train_us <= TRAIN_LIMIT_US, " us")
            table.check(name, "model", f"errors in {bits} bits after training, {label}", errors,
                        "0 (row)", errors == 0 and bits >= lane.TRAIN_BITS)
            table.note(name, "model", f"margin at 1e-12 of random data, {label}: {margin:.3f} UI "
                                      f"(estimate with the clock edges drawn and {jitter:g} ps rms "
                                      f"jitter; stretch 0.2 UI)")
    return st["runs"]


# ------------------------------------------------------------------ corners
# one corner, blocks side by side
def sweep_corner(runner, table, corner, cells):
    name, supply = corner[0], corner[2]
    base = BUILD / name
    base.mkdir(parents=True, exist_ok=True)
    header = write_header(corner)
    log(f"{name}: start")

    with futures.ThreadPoolExecutor(5) as pool:
        independent = [pool.submit(step, runner, table, name, header, base)
                       for step in (bias, termination, slicer, deserialiser)]
        extremes, code = ring(runner, table, name, header, base)
        if extremes is not None:
            divider(runner, table, name, header, base, extremes)
        else:
            table.failed(name, "div4", "not run: the ring gave no frequency range")
        if code is not None:
            clock_edges(runner, table, name, header, base, code)
            filter_blocks(runner, table, name, header, base, code)
        else:
            for block in ("clkbuf", "ctf"):
                table.failed(name, block, "not run: the ring gave no code for 500 MHz")
        for job in independent:
            job.result()
    runs = model(runner, table, name, header, supply, cells, base)
    with runner.lock:
        runner.count += runs
    log(f"{name}: done")


BLOCK_ORDER = ["bias", "term", "ring", "div4", "clkbuf", "slicer", "deser", "ctf", "model"]


# results document
def write_results(table, corners, digest_start, digest_end, runs, minutes):
    lines = ["<!-- generated by tools/cross_corners.py from its runs -->", "# Cross corners", "",
             "Every block figure below comes from a transistor run made by `make cross-corners`",
             "(tools/cross_corners.py). The filter is simulated from its drawn layout's",
             "folded extraction and every other block from its schematic with estimated",
             "wire loads. The rows of block model come from the link model, trained at",
             "the corner from that corner's own block runs as the blocks bench trains it",
             "(10^6 bits after each training, margins estimated from the statistical eye).",
             "The corners cross the specification's ranges as the following",
             "table shows.", "",
             "| corner | process | supply (V) | temperature (C) | resistors and capacitors | reason |",
             "|---|---|---|---|---|---|"]
    for name, process, supply, temperature, passives, reason in corners:
        lines.append(f"| {name} | {process} | {supply:.2f} | {temperature} | {passives} | {reason} |")
    lines += ["", "The results follow, one check a row. A row without a verdict is a note.", "",
              "| corner | block | figure | limit or budget | result |", "|---|---|---|---|---|"]
    order = {c[0]: i for i, c in enumerate(corners)}
    rows = sorted(table.rows, key=lambda r: (order.get(r[0], 99), BLOCK_ORDER.index(r[1])
                                             if r[1] in BLOCK_ORDER else 99))
    for row in rows:
        lines.append("| " + " | ".join(str(x) for x in row) + " |")
    failures = sum(1 for row in rows if row[4] == "fail")
    lines += ["", f"The sweep made {runs} ngspice runs in {minutes:.0f} minutes and recorded "
                  f"{failures} failing rows.",
              f"Every run used one snapshot of the netlists and decks, taken at the start "
              f"(analog digest {digest_start}).",
              f"The tree's analog digest was {digest_end} at the end."]
    text = "\n".join(lines) + "\n"
    (BUILD / "results.md").write_text(text)
    return text, failures


# ---------------------------------------------------------------------- main
def main():
    names = sys.argv[1:]
    corners = [c for c in CORNERS if not names or c[0] in names]
    unknown = set(names) - {c[0] for c in CORNERS}
    if unknown:
        log(f"cross_corners: no corner {', '.join(sorted(unknown))}")
        return 2
    for tool in (RETURN_LOSS, lane.LINK):
        if not tool.exists():
            log(f"cross_corners: {tool} is not built (make measure)")
            return 2
    BUILD.mkdir(parents=True, exist_ok=True)
    take_snapshot()
    cells = BUILD / "cells.spice"
    write_cells(cells)
    digest_start = analog_digest(SNAPSHOT)
    runner = Runner(cells)
    table = Table()
    start = time.time()
    with futures.ThreadPoolExecutor(len(corners)) as pool:
        for job in [pool.submit(sweep_corner, runner, table, corner, cells) for corner in corners]:
            job.result()
    text, failures = write_results(table, corners, digest_start, analog_digest(ROOT),
                                   runner.count, (time.time() - start) / 60)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

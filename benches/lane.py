#!/usr/bin/env python3
# =============================================================================
# lane.py    the lane's block runs, model training and transistor lane
# =============================================================================
import concurrent.futures as cf
import math
import os
import re
import resource
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import deck_run  # noqa: E402
import lane_deck  # noqa: E402

UI = 500e-12
LINK = ROOT / "build" / "model" / "bin" / "link"

# ------------------------------------------------------------------ presets
# The logic's presets (logic/regs.sv); tap 1 is the tap search's.
PRESET = {
    "long":  {"tap0": 15, "tap2": 4, "gsel": 0},
    "short": {"tap0": 15, "tap2": 7, "gsel": 1},
}
TAP1_MID = 16                    # tap 1 of the front-end pulse runs
FILTER_TAP1 = (0, 11, 21, 31)    # tap 1 of the whole filter's steps, 16 not among them
TAP_FULL = (15, 31, 7)
STEP_AMP_V = 0.7                 # ctf_step.sp's full step at the inbuf input (the model's: twice its half)
FE_T50 = 4.0e-9                  # fe_step.sp's transmitter step, 50 % point

# The filter's lowest-boost codes, and the highest-boost codes' taps 0 and 1
# (tap 2 searched over codes whose DC gain is at least 0.1 V/V).
BOOST_LOW = {"c0": 15, "c1": 0, "c2": 7, "gsel": 0}
BOOST_HIGH = {"c0": 15, "c1": 31, "gsel": 0}
DC_GAIN_MIN = 0.1

# Offset sigmas the model draws from: the mismatch rows' last recorded runs
# (slicer: offset bench, 40 samples at tt). The path takes the larger of two
# 40-sample draws at tt on commit 61ee47d, 11.53 mV on the schematic (run
# P12) against 9.49 on the extracted filter (P11), since each layout
# redraws the extracted samples.
SLICER_SIGMA_V = 8.24e-3
PATH_SIGMA_V = 11.53e-3
OFFSET_SEED = 1

# The clock edges' mismatch the model draws from: the sigma of the eight
# edges' errors over seeds 1 to 8 of clock_edges.sp at tt with the kit's
# mismatch on, each seed's eight less their mean (run E1).
EDGE_SIGMA_S = 14.23e-12
EDGE_SEED = 1

# Far-end offsets of the training runs.
TRAININGS = [("long", +300), ("long", -300), ("short", +300), ("short", -300)]
TRAIN_BITS = 1000000


def log(*words):
    print(*words, file=sys.stderr, flush=True)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------- progress
# The sign-off tool prints a bench's output when the bench ends, and writes
# it to the run's command.log as it comes, which make lane and make blocks
# follow.
PROGRESS_S = 30
WORD_S = 16 * UI


class Progress:
    """A line on standard error every PROGRESS_S seconds: ngspice runs and
    model trainings done of those planned, and the lane transient's
    simulated time against its stop time from the words that the logic in
    d_cosim writes to the deck's log (benches/cosim/lane_cosim.sv)."""

    def __init__(self, bench):
        self.bench = bench
        self.start = time.time()
        self.lock = threading.Lock()
        self.runs = [0, 0]
        self.trainings = [0, 0]
        self.transient = None
        self.done = threading.Event()
        self.thread = threading.Thread(target=self.beat, daemon=True)

    def plan(self, runs=0, trainings=0):
        with self.lock:
            self.runs[1] += runs
            self.trainings[1] += trainings

    def ran(self):
        with self.lock:
            self.runs[0] += 1

    def trained(self):
        with self.lock:
            self.trainings[0] += 1

    def watch(self, words_file, stop_s):
        with self.lock:
            self.transient = (words_file, stop_s)

    def line(self):
        with self.lock:
            parts = [f"ngspice runs {self.runs[0]} of {self.runs[1]} done"]
            if self.trainings[1]:
                parts.append(f"model trainings {self.trainings[0]} of {self.trainings[1]} done")
            transient = self.transient
        if transient and transient[0].exists():
            with open(transient[0], "rb") as deck_log:
                deck_log.seek(max(0, deck_log.seek(0, os.SEEK_END) - 4096))
                words = re.findall(rb"^lane_cosim: word ([0-9]+)$", deck_log.read(), re.M)
            # the first word's line comes at the initial edge, at time zero
            words = int(words[-1]) if words else 0
            parts.append(f"{transient[0].parent.name} transient about {max(words - 1, 0) * WORD_S * 1e9:.0f} "
                         f"of {transient[1] * 1e9:.0f} ns simulated ({words} word clocks)")
        return f"progress: {self.bench} at {time.time() - self.start:.0f} s, " + ", ".join(parts)

    def beat(self):
        while not self.done.wait(PROGRESS_S):
            log(self.line())

    def __enter__(self):
        self.thread.start()
        return self

    def __exit__(self, *_):
        self.done.set()
        log(self.line())


# ------------------------------------------------------------------- set-up
def setting():
    hdr = os.environ.get("SIGNOFF_HEADER") or os.environ.get("HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST") or os.environ.get("CELLS")
    if not hdr or not cells:
        raise BenchError("no header or netlist: run under the sign-off tool or set HEADER and CELLS")
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "dev")
    base = Path(os.environ.get("SIGNOFF_DIR") or (ROOT / "build" / "lane" / corner))
    vdd = float(os.environ.get("SIGNOFF_VDD") or os.environ.get("VDD", "1.8"))
    # one ngspice run at a time unless told: the sign-off tool runs the
    # benches of every corner side by side, and a run's CPU time grows when
    # more runs than cores share the machine
    workers = int(os.environ.get("LANE_WORKERS", "0")) or 1
    # the lane's channel: the check's lane is the long one; `make lane-short`
    # runs the same bench over the short channel at its preset
    channel = os.environ.get("LANE_CHANNEL", "long")
    if channel not in PRESET:
        raise BenchError(f"LANE_CHANNEL must be long or short, not '{channel}'")
    return {"header": hdr, "cells": cells, "corner": corner, "base": base,
            "vdd": vdd, "workers": workers, "runs": 0, "channel": channel}


def run_deck(st, deck, name, **params):
    """Runs benches/blocks/DECK in a run folder of its own; returns its figures."""
    run = st["base"] / name
    st["runs"] += 1
    # decks and run script from a snapshot where the caller took one
    decks = st.get("decks", ROOT / "benches" / "blocks")
    try:
        figs = deck_run.run(decks / deck, run, st["header"], st["cells"], params, script=st.get("script"))
    except deck_run.DeckFailed as e:
        raise BenchError(f"{deck} ({name}): {e}")
    if st.get("progress"):
        st["progress"].ran()
    figs["_dir"] = run
    return figs


def need(figs, key, what):
    if key not in figs or figs[key] is None or (isinstance(figs[key], float) and math.isnan(figs[key])):
        raise BenchError(f"{what}: no figure {key}")
    return figs[key]


def pmap(st, jobs):
    """jobs: list of (key, deck, name, params), run side by side."""
    out = {}
    with cf.ThreadPoolExecutor(max_workers=st["workers"]) as ex:
        futs = {ex.submit(run_deck, st, deck, name, **params): key for key, deck, name, params in jobs}
        for f in cf.as_completed(futs):
            out[futs[f]] = f.result()
    return out


def together(st, **calls):
    """Runs the given calls, st["workers"] at a time (memory: a transient of
    the filter holds up to 2 GB); returns their results by name."""
    with cf.ThreadPoolExecutor(max_workers=st["workers"]) as ex:
        futs = {k: ex.submit(f) for k, f in calls.items()}
        return {k: f.result() for k, f in futs.items()}


tool = lane_deck.measure


# ---------------------------------------------------------------- block runs
def term_runs(st):
    """Calibration comparator's answer at each code, from the transistor
    replica and comparator at the real cal_clk rate."""
    f = run_deck(st, "term_cal.sp", "term_cal")
    cal_q = [int(need(f, f"cal_q_{k}", "term_cal")) for k in range(32)]
    if any(q not in (0, 1) for q in cal_q):
        raise BenchError(f"term_cal: undecided comparator answers {cal_q}")
    code = int(need(f, "term_code", "term_cal"))
    log(f"termination: end code of the search {code}")
    return code, cal_q


def return_loss(st, code):
    # the search's end code and its neighbours (the logic's calibration may end
    # one code away), and both end codes
    codes = {c for c in (code - 1, code, code + 1) if 0 <= c <= 31} | {0, 31}
    if st.get("progress"):
        st["progress"].plan(runs=len(codes) - 5)
    jobs = [(c, "term_rl.sp", f"term_rl_{c}", {"code": c}) for c in sorted(codes)]
    rl = {}
    for c, f in pmap(st, jobs).items():
        m = tool("rl", f["_dir"] / "zin.txt")
        rl[c] = (need(m, "rl_min_db", f"rl at code {c}"), f.get("term_pad_cap_ff"))
    return rl


RING_CODE = re.compile(r"^ring_b\{?(\d+)\}?_f\{?(\d+)\}?_hz$")


def ring_lock(st, near=2):
    """The ring table in one ngspice run (benches/blocks/ring_table.sp): both
    end codes of every band, nine codes in the NEAR bands next to 500 MHz
    (the lane's training needs its lock band alone), the code
    nearest 500 MHz with the spare on each side, and a one-LSB fine step's
    settling."""
    f = run_deck(st, "ring_table.sp", "ring_table", target=500e6, near=near, step=1)
    table = {}
    for k, v in f.items():
        m = RING_CODE.match(k)
        if m:
            if not v > 0:
                raise BenchError(f"ring_table: no frequency at band {m.group(1)} fine {m.group(2)}")
            table[(int(m.group(1)), int(m.group(2)))] = v
    if len(table) < 16:
        raise BenchError(f"ring_table: {len(table)} codes in the table, fewer than the 16 end codes")
    return {"table": table,
            "band": int(need(f, "ring_lock_band", "ring_table")),
            "fine": int(need(f, "ring_lock_fine", "ring_table")),
            "spare_low_pct": need(f, "ring_spare_down_pct", "ring_table"),
            "spare_high_pct": need(f, "ring_spare_up_pct", "ring_table"),
            "lsb_ppm": need(f, "ring_lsb_max_ppm", "ring_table"),
            "band_step_pct": need(f, "ring_band_step_max_pct", "ring_table"),
            "tau": need(f, "ring_fine_tau_s", "ring_table"),
            "settle": need(f, "ring_fine_settle_s", "ring_table") * 1e9}


def filter_figures(st, ring):
    """Boost at the lowest-boost codes, the most boost over tap-2 codes whose
    DC gain is at least 0.1 V/V with taps 0 and 1 at full scale, and the tap
    spacing, at the ring's code."""
    rc = dict(band=ring["band"], fine=ring["fine"])
    jobs = [("min", "ctf_ac.sp", "ctf_ac_min", dict(rc, **BOOST_LOW)),
            ("spacing", "ctf_spacing.sp", "ctf_spacing", rc)]
    jobs += [(("max", c2), "ctf_ac.sp", f"ctf_ac_max_c2_{c2}", dict(rc, **BOOST_HIGH, c2=c2)) for c2 in range(8)]
    res = pmap(st, jobs)
    ok = [c2 for c2 in range(8) if need(res[("max", c2)], "ctf_dc_gain_v", "ctf_ac") >= DC_GAIN_MIN]
    res["max"] = None
    if ok:
        c2 = max(ok, key=lambda c: need(res[("max", c)], "ctf_boost_db", "ctf_ac"))
        res["max"] = dict(res[("max", c2)], c2=c2)
    else:
        # the row then has no figure and fails as not measured; the bench
        # goes on to the figures that do not need it
        log(f"no tap-2 code keeps the filter's DC gain at {DC_GAIN_MIN} V/V with taps 0 and 1 full: "
            + ", ".join(f"c2 {c}: {need(res[('max', c)], 'ctf_dc_gain_v', 'ctf_ac'):.3f} V/V" for c in range(8)))
    return res


def step_cases(g):
    """The step deck's cases k = 0 to 6 (ctf_step.sp holds the same list):
    each tap alone at full code, then the whole filter at the preset of gain
    select g with tap 1 at FILTER_TAP1."""
    p = next(p for p in PRESET.values() if p["gsel"] == g)
    return [(TAP_FULL[0], 0, 0), (0, TAP_FULL[1], 0), (0, 0, TAP_FULL[2])] + \
           [(p["tap0"], c1, p["tap2"]) for c1 in FILTER_TAP1]


def tap_steps(st, ring, gsels, taps_gsel):
    """The whole filter's steps at each gain select's preset over tap 1 at
    half amplitude, the model's; at gain select taps_gsel (None: none) each
    tap alone at half and at full amplitude as well, for the model's codes
    off the presets and for the two-amplitude comparison."""
    runs = {}
    # one after the other: the bench's runs stay within two at a time
    for g in gsels:
        p = next(p for p in PRESET.values() if p["gsel"] == g)
        runs[g] = run_deck(st, "ctf_step.sp", f"ctf_step_g{g}", band=ring["band"], fine=ring["fine"],
                           c0=p["tap0"], c2=p["tap2"], gsel=g, taps=int(g == taps_gsel))
        runs[g]["_taps"] = g == taps_gsel
    return runs


def r1_gap_pct(f):
    """Review R1: the largest gap between each tap alone's step at full
    amplitude and twice its step at half amplitude, over the 5 ns after the
    step, as a share of the full step's end value."""
    worst = 0.0
    for k in range(3):
        full = np.loadtxt(f["_dir"] / f"ctf_step_full_{k}.txt", ndmin=2)
        half = np.loadtxt(f["_dir"] / f"ctf_step_{k}.txt", ndmin=2)
        # from the input step's 50 % point, the same at both amplitudes
        t50 = need(f, f"step_in_t50_s_{k}", "ctf_step")
        t = full[:, 0] - t50
        m = (t >= -0.1e-9) & (t <= 4.95e-9)
        if m.sum() < 100:
            raise BenchError(f"{f['_dir']}/ctf_step_full_{k}.txt: {m.sum()} points after the step")
        gap = 2 * np.interp(t[m], half[:, 0] - t50, half[:, 1]) - full[m, 1]
        worst = max(worst, 100 * np.max(np.abs(gap)) / abs(need(f, f"step_full_final_v_{k}", "ctf_step")))
    return worst


def fe_step(st, ring, code):
    """The front end's step over both channels at the presets, at the inbuf
    input and at the slicer inputs (benches/blocks/fe_step.sp)."""
    lp, sp = PRESET["long"], PRESET["short"]
    return run_deck(st, "fe_step.sp", "fe_step", band=ring["band"], fine=ring["fine"], tcode=code,
                    lc0=lp["tap0"], lc1=TAP1_MID, lc2=lp["tap2"],
                    sc0=sp["tap0"], sc1=TAP1_MID, sc2=sp["tap2"])


# ------------------------------------------------------------ model params
def write_cols(path, t, v, what):
    path.write_text(f"# {what}\n# generated by benches/lane.py from a transistor run\n" +
                    "".join(f"{a:.6e} {b:.6e}\n" for a, b in zip(t, v)))


def pulse_of_step(t, s):
    """One-UI pulse from a step: the step less the step one UI later."""
    return s - np.interp(t - UI, t, s, left=s[0])


def summer_load(st, ring):
    """The summer's node as G + sC with no tap on and each tap alone at full
    code (benches/blocks/ctf_load.sp), which the model needs because the
    taps' steps, each taken alone, do not add."""
    return run_deck(st, "ctf_load.sp", "ctf_load", band=ring["band"], fine=ring["fine"])


def write_params(st, name, cal_q, ring, steps, fe, edges, load):
    """The model's parameter folder (model/link reads it) from this run's
    block runs: nothing is taken from another bench or an earlier run.
    With cal_q, ring and load None it is a front-end folder, which the
    model's eye, tapscan and pulse read and its training refuses."""
    d = st["base"] / name
    d.mkdir(parents=True, exist_ok=True)
    front_end = cal_q is None and ring is None and load is None
    if not front_end and None in (cal_q, ring, load):
        raise BenchError(f"{name}: a training folder needs the comparator's table, the ring and the summer's load")
    lines = [
        "# link model parameters, generated by benches/lane.py from transistor block runs",
        f"corner = {st['corner']}", f"ui_s = {UI:.6e}", f"step_amp_v = {STEP_AMP_V}",
        f"tap0_full = {TAP_FULL[0]}", f"tap1_full = {TAP_FULL[1]}", f"tap2_full = {TAP_FULL[2]}",
        # the slicer's sampling instant is taken at its clock's 50 % crossing
        "slicer_delay_s = 0",
        *[f"edge_offset_s_{k} = {(need(edges, f'edge_{k}_ps', 'clock_edges') if edges else 0.0) * 1e-12:.6e}"
          for k in range(8)],
        # without the edges' run (the lane's folders, the front end's) the
        # edges stay at their nominal crossings, as in the transistor lane
        f"edge_sigma_s = {EDGE_SIGMA_S if edges else 0.0:.6e}", f"edge_seed = {EDGE_SEED}",
        f"slicer_sigma_v = {SLICER_SIGMA_V}", f"path_sigma_v = {PATH_SIGMA_V}", f"offset_seed = {OFFSET_SEED}",
    ]
    if not front_end:
        lines += [
            f"ring_fine_tau_s = {ring['tau']:.6e}",
            *[f"summer_{q}_{k}_{u} = {need(load, f'summer_{q}_{k}_{u}', 'ctf_load'):.6e}"
              for k in ("none", "tap0", "tap1", "tap2") for q, u in (("g", "s"), ("c", "f"))],
            *[f"cal_q {k} {q}" for k, q in enumerate(cal_q)],
            *[f"ring {b} {f} {hz:.6e}" for (b, f), hz in sorted(ring["table"].items())],
        ]
    (d / "model.txt").write_text("\n".join(lines) + "\n")
    # steps, each in its own file: time from the input step's 50 % point at
    # the inbuf input itself, which its 50 ohm source and the input's
    # capacitance put after the source's own (1.05 ns). The model takes
    # twice the step at half amplitude: the front end's one-UI pulse, which
    # it convolves, stays in the filter's small-signal range, where the full
    # step's compression (up to 5 %) put the pulse's peak 5.5 % low at
    # slow.
    filters = []
    for g, f in steps.items():
        for k, (c0, c1, c2) in enumerate(step_cases(g)):
            if k < 3 and not f["_taps"]:
                continue
            # ngspice wrdata, no header: a time column, then the step
            w = np.loadtxt(f["_dir"] / f"ctf_step_{k}.txt", ndmin=2)
            if w.shape[1] != 2 or w.shape[0] < 100:
                raise BenchError(f"{f['_dir']}/ctf_step_{k}.txt: {w.shape} is not a step table")
            t = w[:, 0] - need(f, f"step_in_t50_s_{k}", "ctf_step")
            step = 2 * w[:, 1]
            m = t >= -0.5e-9
            amp = f"twice the step for a {STEP_AMP_V / 2} V step at the inbuf input at t = 0"
            if k < 3:
                write_cols(d / f"step_tap{k}_g{g}.txt", t[m], step[m],
                           f"tap {k} path alone at full code, gsel {g}: at the slicer inputs, {amp}")
            else:
                write_cols(d / f"step_filter_g{g}_{c0}_{c1}_{c2}.txt", t[m], step[m],
                           f"whole filter at {c0}, {c1}, {c2}, gsel {g}: at the slicer inputs, {amp}")
                filters.append(f"filter_step {g} {c0} {c1} {c2}")
        if f["_taps"]:
            filters.append(f"tap_steps {g}")
    with open(d / "model.txt", "a") as out:
        out.write("".join(line + "\n" for line in filters))
    # front-end pulses: time from the transmitter's bit start (its 50 % point)
    w = lane_deck.read_wrdata(fe["_dir"] / "fe_step.txt")
    t = w["time"] - FE_T50
    # a long-only folder (the lane's) has no gain-select-1 steps and no short pulse
    for ch in ("long", "short") if 1 in steps else ("long",):
        s = w[f"in_{ch}"]
        s = s - np.median(s[t < -1e-9])
        p = pulse_of_step(t, s)
        m = t >= -1e-9
        write_cols(d / f"pulse_fe_{ch}.txt", t[m], p[m],
                   f"front end's pulse at the inbuf input, {ch} channel, one UI one from the bench transmitter")
    return d


def transistor_pulse(fe, ch):
    """The transistor pulse at the slicer inputs from fe_step.sp, at the
    preset codes with tap 1 = TAP1_MID."""
    w = lane_deck.read_wrdata(fe["_dir"] / "fe_step.txt")
    t = w["time"] - FE_T50
    s = w[f"out_{ch}"]
    s = s - np.median(s[t < -1e-9])
    p = pulse_of_step(t, s)
    i = int(np.argmax(np.abs(p)))
    if not 0 < i < len(p) - 1:
        raise BenchError(f"{fe['_dir']}/fe_step.txt: the {ch} pulse peaks at the end of its run")
    # peak time at the vertex of the parabola through the largest sample
    # and its neighbours: the samples are up to 20 ps apart
    a, b, c = abs(p[i - 1]), abs(p[i]), abs(p[i + 1])
    shift = 0.5 * (a - c) / (a - 2 * b + c)
    dt = t[i + 1] - t[i] if shift > 0 else t[i] - t[i - 1]
    return t[i] + shift * dt, p[i]


def model_runs(st, params, fe):
    """Four training runs with the clock edges' mismatch drawn, the same four
    with the edges at their nominal crossings for the margin without them,
    the tap-1 scans and the pulse comparison."""
    figs = {}
    runs, nominal = {}, {}
    trained = st["progress"].trained if st.get("progress") else (lambda: None)
    with cf.ThreadPoolExecutor(max_workers=st["workers"]) as ex:
        futs = {ex.submit(tool, "link", "train", "--params", params, "--channel", ch, "--ppm", f"{ppm:+d}",
                          "--bits", TRAIN_BITS, "--seed", 1,
                          "--trace", st["base"] / f"trace_{ch}_{ppm:+d}.txt"): (runs, ch, ppm)
                for ch, ppm in TRAININGS}
        futs.update({ex.submit(tool, "link", "train", "--params", params, "--channel", ch, "--ppm", f"{ppm:+d}",
                               "--bits", TRAIN_BITS, "--seed", 1, "--nominal-edges"): (nominal, ch, ppm)
                     for ch, ppm in TRAININGS})
        for f in cf.as_completed(futs):
            into, ch, ppm = futs[f]
            into[(ch, ppm)] = f.result()
            trained()
    for (ch, ppm), r in sorted(runs.items()):
        log(f"model {ch} {ppm:+d} ppm: " + ", ".join(f"{k} {v}" for k, v in r.items()))
    for (ch, ppm), r in sorted(nominal.items()):
        log(f"model {ch} {ppm:+d} ppm, nominal edges: " + ", ".join(f"{k} {v}" for k, v in r.items()))
    figs["model_train_us"] = max(need(r, "train_us", "link train") for r in runs.values())
    figs["model_errors"] = int(sum(need(r, "errors", "link train") for r in runs.values()))
    figs["model_bits"] = int(min(need(r, "bits", "link train") for r in runs.values()))
    # margins at 1e-12 from random data's statistical eye, with the edges
    # drawn and without them; then the PRBS7 pattern eye's
    figs["model_margin_ui"] = min(need(r, "margin_ui", "link train") for r in runs.values())
    figs["model_margin_no_edges_ui"] = min(need(r, "margin_ui", "link train") for r in nominal.values())
    figs["model_edge_sigma_ps"] = need(runs[("long", 300)], "edge_sigma_ps", "link train")
    figs["model_edge_seed"] = int(need(runs[("long", 300)], "edge_seed", "link train"))
    figs["model_margin_prbs7_ui"] = min(need(r, "margin_prbs7_ui", "link train") for r in runs.values())
    figs["model_margin_prbs7_no_edges_ui"] = min(need(r, "margin_prbs7_ui", "link train")
                                                 for r in nominal.values())
    figs["model_margin_rj_ps"] = need(runs[("long", 300)], "margin_rj_ps", "link train")
    figs["model_margin_bits"] = int(min(need(r, "margin_bits", "link train") for r in runs.values()))
    # inner eyes at the long channel's trained codes: random data's at 1e-12, PRBS7's
    figs["model_eye_long_random_mv"] = need(runs[("long", 300)], "eye_random_mv", "link train")
    figs["model_eye_long_prbs7_mv"] = need(runs[("long", 300)], "eye_prbs7_mv", "link train")
    figs["model_tap1_long"] = int(need(runs[("long", 300)], "tap1", "link train"))
    figs["model_tap1_short"] = int(need(runs[("short", 300)], "tap1", "link train"))
    # each channel's own figures for the datasheet: the worse of its two
    # offsets, and the eyes at the codes its +300 ppm training ended on
    for ch in ("long", "short"):
        mine = [r for (c, _), r in runs.items() if c == ch]
        bare = [r for (c, _), r in nominal.items() if c == ch]
        figs[f"model_{ch}_train_us"] = max(need(r, "train_us", "link train") for r in mine)
        figs[f"model_{ch}_errors"] = int(sum(need(r, "errors", "link train") for r in mine))
        figs[f"model_{ch}_bits"] = int(sum(need(r, "bits", "link train") for r in mine))
        figs[f"model_{ch}_margin_ui"] = min(need(r, "margin_ui", "link train") for r in mine)
        figs[f"model_{ch}_margin_no_edges_ui"] = min(need(r, "margin_ui", "link train") for r in bare)
        figs[f"model_{ch}_margin_prbs7_ui"] = min(need(r, "margin_prbs7_ui", "link train") for r in mine)
        figs[f"model_{ch}_margin_prbs7_no_edges_ui"] = min(need(r, "margin_prbs7_ui", "link train") for r in bare)
        figs[f"model_{ch}_eye_random_mv"] = min(need(r, "eye_random_mv", "link train") for r in mine)
        figs[f"model_{ch}_eye_prbs7_mv"] = min(need(r, "eye_prbs7_mv", "link train") for r in mine)
        figs[f"model_{ch}_dither_uipp"] = max(need(r, "dither_uipp", "link train") for r in mine)
        t = runs[(ch, 300)]
        e = tool("link", "eye", "--params", params, "--channel", ch, "--tap0", int(need(t, "tap0", "link train")),
                 "--tap1", int(need(t, "tap1", "link train")), "--tap2", int(need(t, "tap2", "link train")),
                 "--gsel", int(need(t, "gsel", "link train")))
        figs[f"model_{ch}_eye_height_mv"] = need(e, "eye_height_mv", "link eye")
        figs[f"model_{ch}_eye_width_ui"] = need(e, "eye_width_ui", "link eye")
        figs[f"model_{ch}_eye_random_width_ui"] = need(e, "eye_random_width_ui", "link eye")
    for ch in ("long", "short"):
        p = PRESET[ch]
        s = tool("link", "tapscan", "--params", params, "--channel", ch,
                 "--tap0", p["tap0"], "--tap2", p["tap2"], "--gsel", p["gsel"])
        for k, name in (("error_free_low", "range_low"), ("error_free_high", "range_high"),
                        ("tap1_chosen", "chosen"), ("tap1_best", "best"), ("eye_chosen_mv", "chosen_eye_mv"),
                        ("eye_best_mv", "best_eye_mv"), ("tap_edge", "edge"), ("tap_fail", "fail")):
            figs[f"model_tap1_{ch}_{name}"] = need(s, k, "link tapscan")
        figs[f"model_tap1_{ch}_chosen_share_pct"] = 100 * need(s, "chosen_over_best", "link tapscan")
    # the model's pulse against the transistors' at the same codes
    p = PRESET["long"]
    m = tool("link", "pulse", "--params", params, "--channel", "long", "--tap0", p["tap0"],
             "--tap1", TAP1_MID, "--tap2", p["tap2"], "--gsel", p["gsel"],
             "--out", st["base"] / "model_pulse_long.txt")
    t_pk, v_pk = transistor_pulse(fe, "long")
    figs["model_pulse_peak_time_err_ps"] = (need(m, "pulse_peak_time_s", "link pulse") - t_pk) * 1e12
    figs["model_pulse_peak_err_pct"] = 100 * (need(m, "pulse_peak_mv", "link pulse") * 1e-3 / v_pk - 1)
    return figs, runs


# -------------------------------------------------------------------- benches
# ngspice runs of the blocks bench: channel loss, termination calibration,
# ring table, centre tap; return loss at up to five codes; the filter's ten
# AC and spacing runs, two step runs, clock edges, front-end step, load
BLOCK_RUNS = 4 + 5 + 10 + 2 + 3


def blocks(st):
    figs = {}
    if st.get("progress"):
        st["progress"].plan(runs=BLOCK_RUNS, trainings=2 * len(TRAININGS))
    r = together(st, ch=lambda: run_deck(st, "channel_loss.sp", "channel_loss"),
                 term=lambda: term_runs(st), ring=lambda: ring_lock(st),
                 r8=lambda: run_deck(st, "term_cm.sp", "term_cm"))
    ch, (code, cal_q), ring = r["ch"], r["term"], r["ring"]
    figs["long_loss_db"] = need(ch, "long_loss_db", "channel_loss")
    figs["short_loss_db"] = need(ch, "short_loss_db", "channel_loss")
    figs["r8_ct_settle_us"] = need(r["r8"], "ct_settle_us", "term_cm")
    figs["ring_band"], figs["ring_fine"] = ring["band"], ring["fine"]
    figs["ring_spare_low_pct"], figs["ring_spare_high_pct"] = ring["spare_low_pct"], ring["spare_high_pct"]
    figs["ring_lsb_ppm"] = ring["lsb_ppm"]
    figs["ring_fine_tau_ns"] = ring["tau"] * 1e9
    figs["ring_fine_settle_ns"] = ring["settle"]
    figs["ring_band_step_max_pct"] = ring["band_step_pct"]

    # The deserialiser's setup and hold read no row. They are in the
    # recorded `make review-runs`, outside the check.
    r = together(st, rl=lambda: return_loss(st, code), fl=lambda: filter_figures(st, ring),
                 steps=lambda: tap_steps(st, ring, (0, 1), 0),
                 edges=lambda: run_deck(st, "clock_edges.sp", "clock_edges", band=ring["band"], fine=ring["fine"]),
                 fe=lambda: fe_step(st, ring, code), load=lambda: summer_load(st, ring))
    rl, fl, steps, edges, fe, load = r["rl"], r["fl"], r["steps"], r["edges"], r["fe"], r["load"]
    figs["term_code"] = code
    figs["rl_code0_db"], figs["rl_code31_db"] = rl[0][0], rl[31][0]
    for c in (0, 31):
        if rl[c][1] is not None:
            figs[f"term_pad_cap_code{c}_ff"] = rl[c][1]
    figs["ctf_boost_min_db"] = need(fl["min"], "ctf_boost_db", "ctf_ac min")
    if fl["max"] is not None:
        figs["ctf_boost_max_db"] = need(fl["max"], "ctf_boost_db", "ctf_ac max")
        figs["ctf_boost_max_tap2"] = fl["max"]["c2"]
        figs["ctf_dc_gain"] = need(fl["max"], "ctf_dc_gain_v", "ctf_ac max")
        figs["ctf_gain_1g_db"] = need(fl["max"], "ctf_gain_1g_db", "ctf_ac max")
    figs["tap_spacing_ps"] = need(fl["spacing"], "tap_spacing_ps", "ctf_spacing")
    figs["r7_edge_err_max_ps"] = need(edges, "edge_err_max_ps", "clock_edges")

    params = write_params(st, "model_params", cal_q, ring, steps, fe, edges, load)
    mf, runs = model_runs(st, params, fe)
    figs.update(mf)
    # return loss at the code the logic's calibration chose on the model
    trained = {int(need(r, "term", "link train")) for r in runs.values()}
    if len(trained) != 1 or not trained <= set(rl):
        raise BenchError(f"the logic's calibration codes {sorted(trained)} are not among the return-loss runs {sorted(rl)}")
    figs["term_code_logic"] = trained.pop()
    figs["rl_min_db"] = rl[figs["term_code_logic"]][0]
    return figs


def table_frequency(table, band, fine):
    """The ring table's frequency at a band and fine code, interpolated
    linearly between its codes as the model does."""
    codes = sorted(f for b, f in table if b == band)
    fine = min(max(fine, codes[0]), codes[-1])
    j = next((i for i in range(1, len(codes)) if fine <= codes[i]), len(codes) - 1)
    f0, f1 = codes[j - 1], codes[j]
    return table[(band, f0)] + (table[(band, f1)] - table[(band, f0)]) * (fine - f0) / (f1 - f0)


def train_lane(st, params, ppm, ch):
    trained = tool("link", "train", "--params", params, "--channel", ch, "--ppm", f"{ppm:+d}",
                   "--bits", 20000, "--seed", 1)
    if st.get("progress"):
        st["progress"].trained()
    for k in ("term", "band", "fine", "integral", "tap0", "tap1", "tap2", "gsel", "start_latency_s"):
        need(trained, k, "link train")
    trained["ppm"] = ppm
    return trained


def lane(st):
    ch = st["channel"]
    # calibration, ring table, steps at each gain select, front end, load,
    # ring pass, pulse, data pass; two trainings
    if st.get("progress"):
        st["progress"].plan(runs=8 + (ch == "short"), trainings=2)
    r = together(st, term=lambda: term_runs(st), ring=lambda: ring_lock(st, near=1))
    (code, cal_q), ring = r["term"], r["ring"]
    # the model's logic starts from the long preset's codes before the short
    # mode's preset loads, so the short channel's folder needs both presets' steps
    gsels = (0,) if ch == "long" else (0, 1)
    r = together(st, steps=lambda: tap_steps(st, ring, gsels, None),
                 fe=lambda: fe_step(st, ring, code),
                 load=lambda: summer_load(st, ring))
    steps, fe, load = r["steps"], r["fe"], r["load"]
    # The lane's training takes the eight clock edges at their nominal
    # crossings: the blocks bench measures them within about 1 ps of it
    # (clock_edges.sp), and the run would cost a fifth of the lane.
    params = write_params(st, "model_params", cal_q, ring, steps, fe, None, load)
    ppm = 300
    first = train_lane(st, params, ppm, ch)
    log("trained on the model: " + ", ".join(f"{k} {v}" for k, v in first.items()))
    if int(first["band"]) != ring["band"]:
        raise BenchError(f"the training chose band {int(first['band'])}, but the lane's ring table holds "
                         f"its inner codes in band {ring['band']} alone")

    # The ring in the whole lane runs a few hundred ppm from the ring alone
    # in ring_table.sp, more than the phase loop pulls in within the lane's
    # bits. The lane's own ring at the trained codes scales the model's
    # table, and the model trains again on it.
    codes = lane_deck.start_codes({k: int(first[k]) for k in
                                   ("term", "band", "integral", "tap0", "tap1", "tap2", "gsel")})
    ring_run = lane_deck.ring_pass(st, codes)
    f_table = table_frequency(ring["table"], codes["band"], codes["fine"])
    scale = (1 / ring_run["period"]) / f_table
    lane_ring = dict(ring, table={c: hz * scale for c, hz in ring["table"].items()})
    params = write_params(st, "model_params_lane", cal_q, lane_ring, steps, fe, None, load)
    trained = train_lane(st, params, ppm, ch)
    log("trained again on the lane's ring: " + ", ".join(f"{k} {v}" for k, v in trained.items()))
    trained = lane_deck.start_codes(trained)
    period_scale = f_table / table_frequency(ring["table"], int(trained["band"]), trained["fine"])
    if int(trained["band"]) != codes["band"]:
        raise BenchError(f"the second training chose band {int(trained['band'])}, the first {codes['band']}")

    # The data starts at the transistor pulse's eye centre at the trained
    # codes plus the model's own offset of its lock phase from its eye
    # centre. The model's absolute timing against the transistors is
    # printed as model_start_error_ui.
    eye = tool("link", "eye", "--params", params, "--channel", ch, "--tap0", int(trained["tap0"]),
               "--tap1", int(trained["tap1"]), "--tap2", int(trained["tap2"]), "--gsel", int(trained["gsel"]))
    codes = {k: int(trained[k]) for k in ("term", "band", "fine", "tap0", "tap1", "tap2", "gsel")}
    pulse_lat = lane_deck.pulse_run(st, "lane_pulse", codes)["latency"]     # from the bit's centre
    centre = pulse_lat + UI / 2
    model_start = trained["start_latency_s"]
    trained["start_latency_s"] = centre + (model_start - need(eye, "eye_centre_s", "link eye"))
    figs = lane_deck.lane_run_closed(st, trained, ring_run, period_scale=period_scale, pulse_latency_s=pulse_lat)
    figs["ring_lane_offset_ppm"] = (scale - 1) * 1e6
    figs["model_start_error_ui"] = (model_start - centre) / UI
    figs["model_eye_height_mv"] = need(eye, "eye_height_mv", "link eye")
    figs["eye_height_gap_pct"] = 100 * abs(figs["model_eye_height_mv"] - figs["eye_height_mv"]) / figs["eye_height_mv"]
    figs["term_code"] = int(trained["term"])
    figs["tap1_code"] = int(trained["tap1"])
    figs["ring_band"], figs["ring_fine_trained"] = int(trained["band"]), int(trained["fine"])
    return figs


def main():
    # run by benches/lane.sh from the project root under the sign-off tool
    # (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER), or with
    # HEADER, CELLS and CORNER while designing; figures to standard output
    modes = {"blocks": blocks, "lane": lane}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        log("usage: lane.py blocks|lane  (LANE_CHANNEL=short for the short channel's lane)")
        return 2
    try:
        st = setting()
        st["base"].mkdir(parents=True, exist_ok=True)
        with Progress(f"{sys.argv[1]} at {st['corner']}") as st["progress"]:
            figs = modes[sys.argv[1]](st)
    except (BenchError, lane_deck.DeckError) as e:
        log(f"lane.py {sys.argv[1]}: {e}")
        return 1
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    figs["cpu_s"] = ru.ru_utime + ru.ru_stime
    figs["ngspice_runs"] = st["runs"]
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

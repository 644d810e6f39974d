#!/usr/bin/env python3
"""The lane's two command benches for the sign-off tool: `blocks` and `lane`.

    python3 benches/lane.py blocks     block runs at the corner, then their figures
    python3 benches/lane.py lane       the code-finding block runs, then the whole
                                       transistor lane over the long channel

Run by benches/lane.sh from the project root, with the sign-off tool's
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set (or, while
designing, HEADER, CELLS and a corner name). Figures go to standard output as
'name = number', the form the tool reads; everything else goes to standard
error as plain words. A block run that fails, or a figure that is missing,
makes the bench exit non-zero: it is never read as a pass or a zero.

Until the logic and the model exist, this script finds the codes itself from
transistor block runs at the corner: the termination code from the replica and
comparator at the real cal_clk rate, the ring's band and fine code from ring
runs, and the filter's tap-1 code from front-end pulse runs at the long-channel
preset. The lane then runs with the ring open-loop: kicked by .ic, a first
short pass reads its phase, and the data starts so that the eye centre meets
the data slicers' clocks. That is written plainly in signoff/pending.
"""
import os
import sys
import math
import subprocess
import concurrent.futures as cf
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane_deck  # noqa: E402

UI = 500e-12

# Long-channel preset of the filter (the registers' preset once the logic
# exists): tap 0 and tap 2 fixed, tap 1 searched over its range.
# tap 2 = 4 from front-end pulse runs at tt (the PRBS7 eye by superposition:
# 123 mV at tap 1 = 23, against 116 mV with tap 2 = 2 and 119 mV with 6).
LONG_PRESET = {"tap0": 15, "tap2": 4, "gsel": 0}
TAP1_CANDIDATES = [14, 17, 20, 23, 26, 29, 31]
# The filter's lowest- and highest-boost codes (c0 c1 c2 = tap 0, 1, 2): no
# negative tap and the most of tap 2; the most of taps 0 and 1, with the tap-2
# code searched (filter_figures) (benches/blocks/ctf_ac.sp).
BOOST_LOW = {"c0": 15, "c1": 0, "c2": 7, "gsel": 0}
BOOST_HIGH = {"c0": 15, "c1": 31, "gsel": 0}          # tap 2 searched


def log(*words):
    print(*words, file=sys.stderr, flush=True)


class BenchError(RuntimeError):
    pass


# --------------------------------------------------------------------- set-up
def setting():
    hdr = os.environ.get("SIGNOFF_HEADER") or os.environ.get("HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST") or os.environ.get("CELLS")
    if not hdr or not cells:
        raise BenchError("no header or netlist: run under the sign-off tool or set HEADER and CELLS")
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "dev")
    base = Path(os.environ.get("SIGNOFF_DIR") or (ROOT / "build" / "lane" / corner))
    vdd = float(os.environ.get("SIGNOFF_VDD") or os.environ.get("VDD", "1.8"))
    workers = int(os.environ.get("LANE_WORKERS", "0")) or max(1, (os.cpu_count() or 2) // 3)
    return {"header": hdr, "cells": cells, "corner": corner, "base": base,
            "vdd": vdd, "workers": workers}


def run_deck(st, deck, name, **params):
    """Runs benches/blocks/DECK through run_deck.sh; returns its figures."""
    run = st["base"] / name
    env = dict(os.environ, HEADER=st["header"], CELLS=st["cells"])
    args = ["bash", str(ROOT / "benches" / "run_deck.sh"), str(ROOT / "benches" / "blocks" / deck),
            str(run)] + [f"{k}={v}" for k, v in params.items()]
    p = subprocess.run(args, env=env, capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"{deck} ({name}) failed: {p.stderr.strip()[-600:]}")
    figs = {}
    for line in p.stdout.splitlines():
        if line.startswith("fig: ") and "=" in line:
            k, v = line[5:].split("=", 1)
            try:
                figs[k.strip()] = float(v.split()[0])
            except (ValueError, IndexError):
                raise BenchError(f"{deck} ({name}): unparsed figure line: {line}")
    figs["_dir"] = run
    return figs


def need(figs, key, what):
    if key not in figs or figs[key] is None or (isinstance(figs[key], float) and math.isnan(figs[key])):
        raise BenchError(f"{what}: no figure {key}")
    return figs[key]


measure = lane_deck.measure     # the C++ tools of model/measure


def pmap(st, jobs):
    """jobs: list of (key, deck, name, params). Runs them side by side."""
    out = {}
    with cf.ThreadPoolExecutor(max_workers=st["workers"]) as ex:
        futs = {ex.submit(run_deck, st, deck, name, **params): key for key, deck, name, params in jobs}
        for f in cf.as_completed(futs):
            out[futs[f]] = f.result()
    return out


def bits_of(code, n):
    return [(code >> i) & 1 for i in range(n)]


# -------------------------------------------------------------- block runs
def find_term_code(st):
    """Termination calibration on transistors: cal_q at each code from the
    replica and comparator at the real cal_clk rate (second review, case 4)."""
    f = run_deck(st, "term_cal.sp", "term_cal")
    code = int(round(need(f, "term_code", "term_cal")))
    log(f"termination: calibrated code {code}")
    return code, f


def return_loss(st, code):
    """Return loss at the pad at a code: the deck writes Zin, the C++ tool reads it."""
    jobs = [(c, "term_rl.sp", f"term_rl_{c}", {"code": c}) for c in sorted({code, 0, 31})]
    res = pmap(st, jobs)
    rl = {}
    for c, f in res.items():
        m = measure("rl", f["_dir"] / "zin.txt")
        rl[c] = (need(m, "rl_min_db", f"rl at code {c}"), f.get("term_pad_cap_ff"))
    return rl


def ring_runs(st, codes):
    """Ring frequency at each (band, fine) of codes, side by side."""
    jobs = [((b, f), "ring.sp", f"ring_b{b}_f{f}", {"band": b, "fine": f}) for b, f in codes]
    return {k: need(v, "ring_freq_hz", f"ring {k}") for k, v in pmap(st, jobs).items()}


def ring_code(st, table):
    """From band ends in table: the band that puts 500 MHz nearest the middle
    of its fine range (second review, case 1), then the fine code nearest
    500 MHz, refined by up to two runs and checked by a last one."""
    best = None
    for band in range(8):
        if (band, 0) not in table or (band, 255) not in table:
            continue
        lo, hi = table[(band, 0)], table[(band, 255)]
        if lo <= 500e6 <= hi:
            pos = (500e6 - lo) / (hi - lo)
            if best is None or abs(pos - 0.5) < abs(best[1] - 0.5):
                best = (band, pos)
    if best is None:
        raise BenchError("the ring reaches 500 MHz in no band measured: " +
                         ", ".join(f"b{b} f{f}: {v/1e6:.0f} MHz" for (b, f), v in sorted(table.items())))
    band = best[0]
    lo, hi = table[(band, 0)], table[(band, 255)]
    lsb = (hi - lo) / 255
    fine = int(round((500e6 - lo) / lsb))
    fr = None
    for it in range(3):
        f = run_deck(st, "ring.sp", f"ring_b{band}_f{fine}_r{it}", band=band, fine=fine)
        fr = need(f, "ring_freq_hz", "ring refine")
        step = int(round((500e6 - fr) / lsb))
        if step == 0:
            break
        fine = min(255, max(0, fine + step))
    else:
        f = run_deck(st, "ring.sp", f"ring_b{band}_f{fine}_final", band=band, fine=fine)
        fr = need(f, "ring_freq_hz", "ring final")
    err_ppm = (fr / 500e6 - 1) * 1e6
    log(f"ring: band {band} fine {fine} at {fr/1e6:.3f} MHz ({err_ppm:+.0f} ppm)")
    return {"band": band, "fine": fine, "freq": fr, "err_ppm": err_ppm, "table": table,
            "spare_pct": 100 * min(best[1], 1 - best[1])}


def ring_table(st):
    """The whole band table (both ends of all eight bands), then the code."""
    table = ring_runs(st, [(b, f) for b in range(8) for f in (0, 255)])
    return ring_code(st, table)


def ring_search(st):
    """The code for 500 MHz from few runs: the middle band's ends give the
    band step, then only the bands that may hold 500 MHz are measured."""
    table = ring_runs(st, [(4, 0), (4, 255)])
    lo, hi = table[(4, 0)], table[(4, 255)]
    step = 1.10                                  # the ring's band step, about 10 %
    guess = 4 + math.log(500e6 / math.sqrt(lo * hi)) / math.log(step)
    cands = sorted({min(7, max(0, int(math.floor(guess)))), min(7, max(0, int(math.ceil(guess))))} - {4})
    if cands:
        table.update(ring_runs(st, [(b, f) for b in cands for f in (0, 255)]))
    return ring_code(st, table)


def filter_figures(st, ring):
    """Boost at the lowest-boost codes and at the highest-boost codes, and the
    tap spacing, all at the ring's code. The highest-boost codes are tap 0 and
    tap 1 at full scale with the tap-2 code that gives the most boost while
    the filter's gain at DC stays positive (a negative one inverts the data's
    low frequencies): searched at each corner over the eight tap-2 codes."""
    rc = dict(band=ring["band"], fine=ring["fine"])
    jobs = [("min", "ctf_ac.sp", "ctf_ac_min", dict(rc, **BOOST_LOW)),
            ("spacing", "ctf_spacing.sp", "ctf_spacing", rc)]
    jobs += [(("max", c2), "ctf_ac.sp", f"ctf_ac_max_c2_{c2}", dict(rc, **BOOST_HIGH, c2=c2)) for c2 in range(8)]
    res = pmap(st, jobs)
    ok = [c2 for c2 in range(8) if need(res[("max", c2)], "ctf_dc_gain_v", "ctf_ac") > 0]
    if not ok:
        raise BenchError("no tap-2 code keeps the filter's DC gain positive at full taps 0 and 1")
    c2 = max(ok, key=lambda c: need(res[("max", c)], "ctf_boost_db", "ctf_ac"))
    res["max"] = dict(res[("max", c2)], c2=c2)
    return res


def choose_taps(st, ring, term_code):
    """Front-end pulse runs (channel, pad, term, inbuf, filter, ring) at the
    long-channel preset over tap-1 candidates; the eye is computed from each
    pulse over a PRBS7 pattern (peak distortion), and the tap-1 code at the
    centre of the open range is taken, as the logic's tap search will do."""
    jobs = []
    for t1 in TAP1_CANDIDATES:
        p = dict(band=ring["band"], fine=ring["fine"], term=term_code, tap0=LONG_PRESET["tap0"],
                 tap1=t1, tap2=LONG_PRESET["tap2"], gsel=LONG_PRESET["gsel"])
        jobs.append((t1, p))
    res = {}
    with cf.ThreadPoolExecutor(max_workers=st["workers"]) as ex:
        futs = {ex.submit(lane_deck.pulse_run, st, f"pulse_t1_{t1}", p): t1 for t1, p in jobs}
        for fu in cf.as_completed(futs):
            res[futs[fu]] = fu.result()
    heights = {t1: r["height"] for t1, r in res.items()}
    log("tap search: " + ", ".join(f"tap1 {t}: {h*1e3:.0f} mV" for t, h in sorted(heights.items())))
    good = [t for t in sorted(heights) if heights[t] > 0.5 * max(heights.values())]
    if not good or max(heights.values()) <= 0:
        raise BenchError("no tap-1 code opens the eye of the front-end pulse")
    t1 = min(good, key=lambda t: abs(t - (good[0] + good[-1]) / 2))
    r = res[t1]
    log(f"taps: tap0 {LONG_PRESET['tap0']} tap1 {t1} tap2 {LONG_PRESET['tap2']}; latency {r['latency']*1e9:.3f} ns")
    return {"tap0": LONG_PRESET["tap0"], "tap1": t1, "tap2": LONG_PRESET["tap2"],
            "gsel": LONG_PRESET["gsel"], "latency": r["latency"], "pulse_height": r["height"]}


# ------------------------------------------------------------------ benches
def blocks(st):
    figs = {}
    ch = run_deck(st, "channel_loss.sp", "channel_loss")
    figs["long_loss_db"] = need(ch, "long_loss_db", "channel_loss")
    figs["short_loss_db"] = need(ch, "short_loss_db", "channel_loss")

    code, cal = find_term_code(st)
    rl = return_loss(st, code)
    figs["term_code"] = code
    figs["rl_min_db"] = rl[code][0]
    figs["rl_code0_db"] = rl[0][0]
    figs["rl_code31_db"] = rl[31][0]
    if rl[0][1] is not None:
        figs["term_pad_cap_code0_ff"] = rl[0][1]
    if rl[31][1] is not None:
        figs["term_pad_cap_code31_ff"] = rl[31][1]

    ring = ring_table(st)
    figs["ring_band"] = ring["band"]
    figs["ring_fine"] = ring["fine"]
    figs["ring_err_ppm"] = ring["err_ppm"]
    figs["ring_spare_pct"] = ring["spare_pct"]
    for (b, f), v in sorted(ring["table"].items()):
        figs[f"ring_b{b}_f{f}_mhz"] = v / 1e6

    fl = filter_figures(st, ring)
    figs["ctf_boost_min_db"] = need(fl["min"], "ctf_boost_db", "ctf_ac min")
    figs["ctf_boost_max_db"] = need(fl["max"], "ctf_boost_db", "ctf_ac max")
    figs["ctf_boost_max_tap2"] = fl["max"]["c2"]
    figs["ctf_boost_max_dc_gain"] = need(fl["max"], "ctf_dc_gain_v", "ctf_ac max")
    figs["tap_spacing_ps"] = need(fl["spacing"], "tap_spacing_ps", "ctf_spacing")

    # The design review's runs (doc/design_review.rst): R1, R4, R7, R8.
    rv = pmap(st, [
        ("r1", "ctf_step.sp", "ctf_step", dict(band=ring["band"], fine=ring["fine"])),
        ("r4_1mv", "deser.sp", "deser_1mv", dict(vin_mv=1)),
        ("r4_300mv", "deser.sp", "deser_300mv", dict(vin_mv=300)),
        ("r7", "clock_edges.sp", "clock_edges", dict(band=ring["band"], fine=ring["fine"])),
        ("r8", "term_cm.sp", "term_cm", {}),
    ])
    figs["r1_step_gap_pct"] = need(rv["r1"], "r1_step_gap_pct", "ctf_step")
    figs["r4_setup_ps"] = min(need(rv[k], "deser_setup_ps", "deser") for k in ("r4_1mv", "r4_300mv"))
    figs["r4_hold_ps"] = min(need(rv[k], "deser_hold_ps", "deser") for k in ("r4_1mv", "r4_300mv"))
    figs["r4_errors"] = sum(need(rv[k], "deser_errors", "deser") for k in ("r4_1mv", "r4_300mv"))
    figs["r7_edge_err_max_ps"] = need(rv["r7"], "edge_err_max_ps", "clock_edges")
    figs["r8_ct_settle_us"] = need(rv["r8"], "ct_settle_us", "term_cm")
    return figs


def lane(st):
    figs = {}
    code, _ = find_term_code(st)
    ring = ring_search(st)
    taps = choose_taps(st, ring, code)
    codes = {"term": code, "band": ring["band"], "fine": ring["fine"], **taps}
    res = lane_deck.lane_run(st, codes)
    figs.update(res)
    figs["ring_err_ppm"] = ring["err_ppm"]
    figs["term_code"] = code
    figs["tap1_code"] = taps["tap1"]
    return figs


def lane_behavioural(st):
    """The lane harness on the behavioural stand-ins of sim/behavioural (no
    sign-off bench runs this): fixed codes, the latency from a pulse run."""
    st["behavioural"] = True
    codes = {"term": 16, "band": 3, "fine": 128, "tap0": 15, "tap1": 16, "tap2": 2, "gsel": 0}
    r = lane_deck.pulse_run(st, "pulse_behavioural", codes)
    log(f"behavioural pulse: eye {r['height']*1e3:.0f} mV, latency {r['latency']*1e9:.3f} ns")
    codes["latency"] = r["latency"]
    return lane_deck.lane_run(st, codes)


def main():
    modes = {"blocks": blocks, "lane": lane, "lane-behavioural": lane_behavioural}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        log("usage: lane.py blocks|lane|lane-behavioural")
        return 2
    try:
        st = setting()
        st["base"].mkdir(parents=True, exist_ok=True)
        figs = modes[sys.argv[1]](st)
    except (BenchError, lane_deck.DeckError) as e:
        log(f"lane.py {sys.argv[1]}: {e}")
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

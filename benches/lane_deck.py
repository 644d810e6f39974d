"""Decks of the whole lane and of the front end, written for one corner's run.

Each deck is a plain ngspice deck written into its run folder next to the
links that benches/run_deck.sh also makes (header.spice, cells.spice, root).
The control inputs of the analog top reach it through one kit standard-cell
buffer each (sky130_fd_sc_hd__buf_2, its transistor netlist), on a supply of
their own that the energy figure leaves out, as the logic will drive them.
"""
import os
import resource
import subprocess
from pathlib import Path

import numpy as np

import tx

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
KIT_HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Transient: the lane's finest node needs a few ps; the channel's T line sets
# breakpoints of its own.
TSTEP = "5p"
TMAX = "20p"     # 0.3 mV from a 4 ps step at the slicer inputs; the channel needs <= 20 ps
PHASE_PASS_NS = 15.0     # first pass: transmitter idle while the ring runs
SETTLE_BITS = 32         # bits skipped at the start of the comparison


class DeckError(RuntimeError):
    pass


def kit_buf2(run: Path):
    """Copies the kit's buf_2 subcircuit (only) into the run folder."""
    out, on = [], False
    with open(KIT_HD) as f:
        for line in f:
            if line.startswith(".subckt sky130_fd_sc_hd__buf_2 "):
                on = True
            if on:
                out.append(line)
                if line.startswith(".ends"):
                    break
    if not out:
        raise DeckError(f"no sky130_fd_sc_hd__buf_2 in {KIT_HD}")
    (run / "buf2.spice").write_text("* sky130_fd_sc_hd__buf_2, copied at run time from the kit\n" + "".join(out))


def control_lines(codes, vdd):
    """DC levels for every control bit, each through a kit buf_2 (on vdl)."""
    bits = {}
    def put(name, code, n):
        for i in range(n):
            bits[f"{name}{i}" if name in ("term", "band", "fine") else f"{name}_{i}"] = (code >> i) & 1
    put("term", codes["term"], 5)
    put("band", codes["band"], 3)
    put("fine", codes["fine"], 9)
    put("tap0", codes["tap0"], 4)
    put("tap1", codes["tap1"], 5)
    put("tap2", codes["tap2"], 3)
    bits["gsel"] = codes.get("gsel", 0)
    bits["cm_fast"] = 0
    lines = ["* control inputs: a DC level into a kit buf_2 each, as the logic will drive them"]
    for net, b in bits.items():
        lines.append(f"Vc_{net} c_{net} 0 {vdd if b else 0}")
        lines.append(f"Xb_{net} c_{net} 0 0 vdl vdl {net} sky130_fd_sc_hd__buf_2")
    # cal_clk idles low after calibration
    lines.append("Vc_cal_clk c_cal_clk 0 0")
    lines.append("Xb_cal_clk c_cal_clk 0 0 vdl vdl cal_clk sky130_fd_sc_hd__buf_2")
    return lines


def write_and_run(run: Path, text: str, st):
    run.mkdir(parents=True, exist_ok=True)
    for name, target in (("header.spice", st["header"]), ("cells.spice", st["cells"]), ("root", ROOT)):
        link = run / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(Path(target).resolve())
    kit_buf2(run)
    (run / "deck.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True)
    (run / "deck.log").write_text(p.stdout + p.stderr)
    bad = [l for l in (p.stdout + p.stderr).splitlines()
           if l.lower().startswith(("error", "syntax error")) or "aborted" in l.lower() or "could not find" in l.lower()
           or "unknown subckt" in l.lower() or "no such vector" in l.lower()]
    if p.returncode != 0 or bad:
        raise DeckError(f"ngspice failed in {run}: {' | '.join(bad[:5]) or p.stderr[-400:]}")


def write_tx(path: Path, bits, t0=0.0, name="PRBS7 (x^7 + x^6 + 1, seed all ones)"):
    """The bench transmitter's sources (benches/tx.py): idle until t0, where bit
    0 starts (50 % crossing), then the bits; the last level holds. The 200 fF
    transmitter pads are the decks' own (Ctx_p, Ctx_n)."""
    path.write_text(tx.fragment(list(bits), 0, UI, 0.0, 0.45, t0, name))


def read_wrdata(path: Path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: one header line."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2:
        raise DeckError(f"{path}: no data")
    return {n: data[:, i] for i, n in enumerate(names)}


def rising_edges(t, v, thr):
    s = v > thr
    idx = np.nonzero(~s[:-1] & s[1:])[0]
    # linear interpolation of each crossing
    return t[idx] + (thr - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def sample(t, v, times):
    return np.interp(times, t, v)


# ------------------------------------------------------------- front end pulse
FRONTEND = """* hemmer-tap front end: one-UI pulse from the bench transmitter through the
* long channel, pad, termination, input buffer and filter (ring and bias for the
* filter's sections; eight slicers, idle, as the filter's load)
.include header.spice
.include cells.spice
{ring_inc}
.include buf2.spice
.include root/channel/long.spice
.include tx.spice
Vdd vdd 0 {{vdd}}
Vdl vdl 0 {{vdd}}
Ctx_p tx_p 0 200f
Ctx_n tx_n 0 200f
Xch tx_p tx_n pad_p pad_n channel_long
Rext rext 0 400
Xbias ib_term ib_inbuf ib_ctf ib_ring ib_clk vdd 0 bias
Rclk ib_clk vdd 10k
Xpad pad_p pad_n pin_p pin_n vdd 0 rx_pad
Xterm pin_p pin_n tin_p tin_n rext term4 term3 term2 term1 term0 cal_clk cal_q cm_fast ib_term vdd 0 term
Xinbuf tin_p tin_n bin_p bin_n gsel ib_inbuf vdd 0 inbuf
Xctf bin_p bin_n sl_p sl_n vbn vbp band2 band1 band0 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_2 tap2_1 tap2_0 ib_ctf vdd 0 ctf
Xring ckp3 ckp2 ckp1 ckp0 ckn3 ckn2 ckn1 ckn0 vbn vbp band2 band1 band0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ib_ring vdd 0 ring
{slicers}
{controls}
.save v(sl_p) v(sl_n)
.ic {kick}
.tran {tstep} {tstop} 0 {tmax}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata slicer_in.txt v(sl_p)-v(sl_n)
.endc
.end
"""


def ring_include(st):
    """The ring is a level above cml_stage, so the decks include it; the
    behavioural stand-ins (used by no sign-off bench) bring their own."""
    return "" if st.get("behavioural") else ".include root/analog/ring.spice"


def ring_kick(prefix, vdd):
    """An unbalanced start for the ring: stage 0 driven one way, the rest the other."""
    hi, lo = vdd, vdd - 0.4
    parts = [f"v({prefix}ckp0)={hi}", f"v({prefix}ckn0)={lo}"]
    for i in (1, 2, 3):
        parts += [f"v({prefix}ckp{i})={lo}", f"v({prefix}ckn{i})={hi}"]
    return " ".join(parts)


def pulse_run(st, name, codes):
    """Front-end pulse at the codes; returns the eye of a PRBS7 pattern built
    from the pulse by superposition, its best sampling phase and the latency
    from the transmitter's bit centre to that phase."""
    run = st["base"] / name
    run.mkdir(parents=True, exist_ok=True)
    vdd = st["vdd"]
    idle_ui = 20
    write_tx(run / "tx.spice", [1], t0=idle_ui * UI, name="one step (0 to a 1)")
    t_pulse_centre = (idle_ui + 0.5) * UI
    tstop = (idle_ui + 40) * UI     # the cursor comes about 12 UI after the bit
    slicers = "\n".join(f"Xs{k} sl_p sl_n 0 q{k} qb{k} vdd 0 slicer" for k in range(8))
    text = FRONTEND.format(vdd=vdd, ring_inc=ring_include(st), slicers=slicers, controls="\n".join(control_lines(codes, vdd)),
                           kick=ring_kick("", vdd), tstep=TSTEP, tmax=TMAX, tstop=f"{tstop*1e9:.3f}n")
    write_and_run(run, text, st)
    w = read_wrdata(run / "slicer_in.txt")
    t = w[list(w)[0]]
    s_step = w[list(w)[1]]
    # the pulse of a one-UI bit is the step less the step one UI later
    v = s_step - np.interp(t - UI, t, s_step, left=s_step[0])
    v = v - np.median(v[t < idle_ui * UI * 0.9])
    # Pulse samples on a UI grid at 64 phases; the PRBS7 eye by superposition
    # v_m = sum_j b(m-j) p_j over one period, decided on the cursor j = d.
    prbs = np.array(tx.prbs7(127), dtype=float) * 2 - 1
    best = (-1e9, 0.0)
    n = int((tstop - t_pulse_centre) / UI) - 1
    for ph in np.arange(0, UI, UI / 64):
        p = sample(t, v, t_pulse_centre + ph + np.arange(n) * UI)
        d = int(np.argmax(p))
        vm = np.array([sum(prbs[(m - j) % 127] * p[j] for j in range(n)) for m in range(127)])
        sent = np.array([prbs[(m - d) % 127] for m in range(127)])
        h = vm[sent > 0].min() - vm[sent < 0].max()
        if h > best[0]:
            best = (h, ph + d * UI)
    height, latency = best      # latency: from the bit's centre at the transmitter
    return {"height": height, "latency": latency}


# ------------------------------------------------------------------ the lane
LANE = """* hemmer-tap lane: PRBS7 at 2 Gb/s from the bench transmitter over the long
* channel into the whole analog top on transistors; controls through kit buffers
.include header.spice
.include cells.spice
{ring_inc}
.include root/analog/afe.spice
.include buf2.spice
.include root/channel/long.spice
.include tx.spice
* the analog lane's supply (its energy figure) and the control buffers' own
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Ctx_p tx_p 0 200f
Ctx_n tx_n 0 200f
Xch tx_p tx_n pad_p pad_n channel_long
Rext rext 0 400
{controls}
Xafe pad_p pad_n rext cal_clk cal_q cm_fast gsel term4 term3 term2 term1 term0
+ band2 band1 band0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ tap0_3 tap0_2 tap0_1 tap0_0 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_2 tap2_1 tap2_0
+ d8_7 d8_6 d8_5 d8_4 d8_3 d8_2 d8_1 d8_0 e8_7 e8_6 e8_5 e8_4 e8_3 e8_2 e8_1 e8_0
+ ck2 ck4 vdd 0 hemmer_tap_afe
* the logic's inputs, estimated as 5 fF each
{dloads}
.save {saves}
.ic {kick}
.tran {tstep} {tstop} 0 {tmax}
.control
set num_threads=1
run
wrdata eye_in.txt v(xafe.sl_p)-v(xafe.sl_n)
set wr_singlescale
set wr_vecnames
wrdata clocks.txt v(xafe.ph0) v(xafe.ph1) v(xafe.ph2) v(xafe.ph3) v(xafe.ph4) v(xafe.ph5) v(xafe.ph6) v(xafe.ph7) v(ck2) v(ck4)
wrdata slicers.txt v(xafe.d0) v(xafe.d1) v(xafe.d2) v(xafe.d3) v(xafe.e0) v(xafe.e1) v(xafe.e2) v(xafe.e3)
wrdata words.txt {words}
wrdata supply.txt i(Vdd)
.endc
.end
"""


def lane_text(st, codes, vdd, tstop):
    words = " ".join(f"v(d8_{i})" for i in range(8)) + " " + " ".join(f"v(e8_{i})" for i in range(8))
    saves = " ".join([f"v(xafe.ph{k})" for k in range(8)] + ["v(ck2)", "v(ck4)", "v(xafe.sl_p)", "v(xafe.sl_n)", "i(vdd)"]
                     + [f"v(xafe.{x}{k})" for x in "de" for k in range(4)]
                     + [f"v(d8_{i})" for i in range(8)] + [f"v(e8_{i})" for i in range(8)])
    dloads = "\n".join(f"Cl_{n} {n} 0 5f" for n in
                       [f"d8_{i}" for i in range(8)] + [f"e8_{i}" for i in range(8)] + ["ck2", "ck4"])
    return LANE.format(vdd=vdd, ring_inc=ring_include(st), controls="\n".join(control_lines(codes, vdd)), dloads=dloads,
                       kick=ring_kick("xafe.", vdd), tstep=TSTEP, tmax=TMAX,
                       tstop=f"{tstop*1e9:.3f}n", words=words, saves=saves)


def lane_run(st, codes, bits_sent=330):
    """The transistor lane over the long channel at the corner, ring open-loop.
    Pass 1 (transmitter idle) reads the ring's phase; pass 2 starts the data
    so that the eye centre meets the data slicers' clocks. Returns figures."""
    vdd = st["vdd"]
    # pass 1: idle, read the phase of crossing 0
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run1 = st["base"] / "lane_phase"
    run1.mkdir(parents=True, exist_ok=True)
    t1 = PHASE_PASS_NS * 1e-9
    write_tx(run1 / "tx.spice", [], t0=t1 + UI, name="idle")
    write_and_run(run1, lane_text(st, codes, vdd, t1), st)
    c = read_wrdata(run1 / "clocks.txt")
    t = c["time"] if "time" in c else c[list(c)[0]]
    e0 = rising_edges(t, c["v(xafe.ph0)"], vdd / 2)
    e0 = e0[e0 > 0.5 * t1]
    if len(e0) < 3:
        raise DeckError(f"the ring gave {len(e0)} edges of crossing 0 in the second half of the first pass")
    period = float(np.mean(np.diff(e0)))
    t_edge = float(e0[-1])
    # pass 2: data from t_start, bit n centred on a data slicer's clock
    lat = codes["latency"]
    j = int(np.ceil((t1 + lat + 0.5 * UI - t_edge) / UI)) + 1
    t_start = t_edge + j * UI - lat - 0.5 * UI
    tstop = t_start + bits_sent * UI
    bits = tx.prbs7(bits_sent)
    run2 = st["base"] / "lane_data"
    run2.mkdir(parents=True, exist_ok=True)
    write_tx(run2 / "tx.spice", bits, t0=t_start)
    (run2 / "sent.txt").write_text("".join(str(b) for b in bits) + "\n")
    write_and_run(run2, lane_text(st, codes, vdd, tstop), st)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu0
    figs = analyse_lane(run2, st, codes, bits, t_start, tstop, period)
    # both passes' CPU time over the bits of transient they simulated
    figs["cpu_s_per_bit"] = cpu / figs["transient_bits"]
    return figs


def measure(tool, *args):
    exe = ROOT / "build" / "model" / "bin" / tool
    if not exe.exists():
        raise DeckError(f"the measurement tool {exe} is not built (make measure)")
    p = subprocess.run([str(exe)] + [str(a) for a in args], capture_output=True, text=True)
    if p.returncode != 0:
        raise DeckError(f"{tool} {' '.join(map(str, args))}: exit {p.returncode}: "
                        f"{(p.stdout + p.stderr).strip()[-400:]}")
    out = {}
    for line in p.stdout.splitlines():
        if "=" in line:
            k, v = line.split("=", 1)
            try:
                out[k.strip()] = float(v.split()[0])
            except (ValueError, IndexError):
                pass
    return out


def analyse_lane(run, st, codes, bits, t_start, tstop, period):
    """Bits out of the deserialiser (and, as a cross-check, straight from the
    data slicers) against those sent; eye at the slicer inputs; energy."""
    vdd = st["vdd"]
    lat = codes["latency"]
    t_arrive = t_start + lat                    # bit 0's start at the slicer inputs
    clk = read_wrdata(run / "clocks.txt")
    t = clk["time"]
    words = read_wrdata(run / "words.txt")
    tw = words["time"]
    # d8/e8 change on ck2's falling edges; read them on its rising edges
    ck2_up = rising_edges(t, clk["v(ck2)"], vdd / 2)
    ck2_up = ck2_up[ck2_up > t_arrive + 4e-9]
    rx = []
    for te in ck2_up:
        rx += [int(np.interp(te, tw, words[f"v(d8_{i})"]) > vdd / 2) for i in range(8)]
    (run / "rx_deser.txt").write_text("".join(map(str, rx)) + "\n")
    # cross-check: each data slicer's q one nanosecond after its own clock edge
    sl = read_wrdata(run / "slicers.txt")
    dec = []
    for k in range(4):
        edges = rising_edges(t, clk[f"v(xafe.ph{2*k})"], vdd / 2)
        edges = edges[(edges > t_arrive) & (edges + 1e-9 < tstop)]
        for te in edges:
            dec.append((te, int(np.interp(te + 1e-9, sl["time"], sl[f"v(xafe.d{k})"]) > vdd / 2)))
    dec.sort()
    rx_sl = [b for _, b in dec]
    (run / "rx_slicers.txt").write_text("".join(map(str, rx_sl)) + "\n")
    sent = run / "sent.txt"
    # expected offset: the first word read at ck2_up[0] holds bits about 8 ns old
    exp_deser = int(round((ck2_up[0] - 8e-9 - t_arrive) / UI)) if len(ck2_up) else 0
    if st.get("behavioural"):               # the stand-in has no deserialiser
        (run / "rx_deser.txt").write_text("".join(map(str, rx_sl)) + "\n")
        exp_deser = 0
    e = measure("errors", "--rx", run / "rx_deser.txt", "--tx", sent, "--skip", SETTLE_BITS // 2,
                "--offset-min", -40, "--offset-max", len(bits), "--expect", exp_deser, "--min-bits", 127)
    es = measure("errors", "--rx", run / "rx_slicers.txt", "--tx", sent, "--skip", 8,
                 "--offset-min", -8, "--offset-max", 40, "--expect", 0, "--min-bits", 127)
    eye_t0, eye_from, eye_to = t_arrive + 0.5 * UI, t_arrive + 10e-9, tstop - 1e-9
    eye = measure("eye", "--wave", run / "eye_in.txt", "--bits", sent, "--t0", f"{eye_t0:.6e}",
                  "--from", f"{eye_from:.6e}", "--to", f"{eye_to:.6e}", "--lat-min", -6, "--lat-max", 6)
    sup = read_wrdata(run / "supply.txt")
    m = (sup["time"] > t_arrive + 5e-9) & (sup["time"] < tstop)
    ts, isup = sup["time"][m], -sup[list(sup)[1]][m]
    i_avg = float(np.trapezoid(isup, ts) / (ts[-1] - ts[0]))
    figs = {
        "errors": int(e["errors"]), "bits": int(e["bits"]),
        "eye_height_mv": eye["eye_height_mv"], "eye_width_ui": eye["eye_width_ui"],
        "energy_pj": i_avg * vdd / 2e9 * 1e12,
        "supply_ma": i_avg * 1e3,
        "slicer_errors": int(es["errors"]), "slicer_bits": int(es["bits"]),
        "eye_bits": int(eye["bits"]), "ring_period_ps": period * 1e12,
        "bits_sent": len(bits), "transient_bits": int(round((tstop + PHASE_PASS_NS * 1e-9) / UI)),
    }
    # the run's record, for the eye plot (benches/plot_eye.py) and the datasheet
    rec = dict(figs, eye_t0_s=eye_t0, eye_from_s=eye_from, eye_to_s=eye_to, t_start_s=t_start,
               latency_s=lat, **{f"code_{k}": v for k, v in codes.items() if k != "latency"})
    (run / "lane.txt").write_text("".join(f"{k} = {v}\n" for k, v in rec.items()))
    return figs

#!/usr/bin/env python3
"""Checks of the board channel models, channel/long.spice and channel/short.spice.

    python3 tests/test_channel.py [--tmax SECONDS]

For each channel, ngspice (batch, one thread) runs between 50 ohm ports
(100 ohm differential):
  - AC: S21 from 10 MHz to 20 GHz every 10 MHz, a point at 1 MHz that stands
    for DC (the 100 nF coupling blocks DC; its corner, 16 kHz, is far below
    what a 30 ns window sees), and an exact point at 1 GHz;
  - transient: a one-UI pulse (500 ps at 50 %, 80 ps 10-90 % linear edges),
    0.8 V differential open circuit, with the step held to --tmax (the largest
    step the channel is stated to need; default 10 ps).
The transient is compared with the inverse Fourier transform of S21 times the
pulse's spectrum (trapezoid: 0.8 V * 500 ps * sinc(f 500 ps) * sinc(f 100 ps)).
Tolerances: peak within 3 % of the reference peak, peak time within 10 ps, and
no point of the response more than 3 % of the peak away from the reference.
The loss at 1 GHz must lie in the specification's window: long [16.0, 16.5] dB,
short [4.0, 4.5] dB.
The bench transmitter (benches/tx.py) is checked too: PRBS7's first bits and
period, and its fragment in ngspice into a matched 100 ohm load: +/- 400 mV
(within 1 mV) at the middle of every UI with the sign of the bit sent, and
80 ps (within 2 ps) from 10 % to 90 % on an edge.
Prints one line a check ('ok' or 'FAIL'), then 'N passed, N failed'; exits
non-zero on a failure.
"""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHANNELS = [("channel_long", "long.spice", (16.0, 16.5)),
            ("channel_short", "short.spice", (4.0, 4.5))]
UI, TR, VPP = 500e-12, 100e-12, 0.8      # 50 % width, full linear ramp (80 ps 10-90 %), volts
T0 = 1e-9                                 # pulse start
TSTOP = 30e-9
DF, FMAX = 10e6, 20e9
TOL_PEAK, TOL_TPK, TOL_WAVE = 0.03, 10e-12, 0.03

DECK = """* {sub}: AC and one-UI pulse between 50 ohm ports
.include {lib}
vp sp 0 dc 0 ac 0.5 pulse(0 {a} {t0} {tr} {tr} {pw} 1)
vn sn 0 dc 0 ac 0.5 180 pulse(0 {na} {t0} {tr} {tr} {pw} 1)
rsp sp tx_p 50
rsn sn tx_n 50
x1 tx_p tx_n rx_p rx_n {sub}
rlp rx_p 0 50
rln rx_n 0 50
.control
set num_threads=1
set wr_singlescale
ac lin 1 1g 1g
let h = 2*(v(rx_p)-v(rx_n))
wrdata {d}/ac1g.dat real(h) imag(h)
ac lin 1 1meg 1meg
let h = 2*(v(rx_p)-v(rx_n))
wrdata {d}/acdc.dat real(h) imag(h)
ac lin {nf} {df} {fmax}
let h = 2*(v(rx_p)-v(rx_n))
wrdata {d}/ac.dat real(h) imag(h)
tran 1p {tstop} 0 {tmax}
let y = v(rx_p)-v(rx_n)
wrdata {d}/tran.dat y
.endc
.end
"""


def ngspice(sub, lib, d, tmax):
    deck = DECK.format(sub=sub, lib=lib, a=VPP / 2, na=-VPP / 2, t0=T0, tr=TR, pw=UI - TR,
                       d=d, nf=int(round(FMAX / DF)), df=DF, fmax=FMAX, tstop=TSTOP, tmax=tmax)
    path = os.path.join(d, "deck.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    p = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=d)
    log = p.stdout + p.stderr
    if p.returncode != 0 or "rror" in log:
        raise RuntimeError(f"ngspice failed on {sub}:\n{log[-2000:]}")
    return log


def load_c(fn):
    a = np.loadtxt(fn, ndmin=2)
    return a[:, 0], a[:, 1] + 1j * a[:, 2]


def reference(f, h, hdc, t):
    """v(t) = IFFT of S21/2 * P(f) on a uniform grid (DC from 1 MHz), zero beyond FMAX."""
    fpad = 40 * FMAX                                   # sets the reference's time grid, 1.25 ps
    n = int(round(fpad / DF))
    spec = np.zeros(n + 1, complex)
    k = np.rint(f / DF).astype(int)
    spec[k] = h
    spec[0] = hdc.real
    fg = np.arange(n + 1) * DF
    tc = T0 + TR + (UI - TR) / 2                       # centre of the trapezoid
    pul = VPP * UI * np.sinc(fg * UI) * np.sinc(fg * TR) * np.exp(-2j * np.pi * fg * tc)
    x = spec / 2 * pul
    v = np.fft.irfft(x, 2 * n) * (2 * n) * DF           # continuous inverse transform
    tg = np.arange(2 * n) / (2 * n * DF)
    return np.interp(t, tg, v), tg, v


def peak(t, v):
    i = int(np.argmax(v))
    if 0 < i < len(v) - 1:
        y0, y1, y2 = v[i - 1], v[i], v[i + 1]
        den = y0 - 2 * y1 + y2
        if den != 0 and abs(t[i + 1] - t[i - 1]) > 0:
            dx = 0.5 * (y0 - y2) / den
            h = 0.5 * (t[i + 1] - t[i - 1])
            return y1 - 0.25 * (y0 - y2) * dx, t[i] + dx * h
    return v[i], t[i]


TX_DECK = """* bench transmitter into a matched load
.include {frag}
rlp tx_p 0 50
rln tx_n 0 50
.control
set num_threads=1
tran 1p {tstop} 0 1p
let y = v(tx_p)-v(tx_n)
wrdata {d}/tx.dat y
.endc
.end
"""
PRBS7_HEAD = "11111110000001000001100001010001111001000101100111010100111110100001110001"


def check_tx(check):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import tx
    b = tx.prbs7(3 * 127)
    seq = "".join(map(str, b))
    check(seq.startswith(PRBS7_HEAD) and b[:127] == b[127:254] and sum(b[:127]) == 64,
          "tx: PRBS7 x^7 + x^6 + 1 from all ones: known start, period 127, 64 ones")
    nb, idle, ppm = 40, 4, 300.0
    with tempfile.TemporaryDirectory() as d:
        frag = os.path.join(d, "tx.spice")
        tx.main([frag, "--bits", str(nb), "--idle", str(idle), "--ppm", str(ppm), "--vcm", "0.45"])
        sent = open(os.path.join(d, "tx.bits")).read().strip()
        u = tx.UI_DEFAULT * (1 + ppm * 1e-6)
        deck = os.path.join(d, "deck.sp")
        with open(deck, "w") as fh:
            fh.write(TX_DECK.format(frag=frag, tstop=(idle + nb + 1) * u, d=d))
        p = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=d)
        if p.returncode != 0 or "rror" in p.stdout + p.stderr:
            check(False, "tx: ngspice ran the fragment")
            return
        w = np.loadtxt(os.path.join(d, "tx.dat"), ndmin=2)
    t, y = w[:, 0], w[:, 1]
    mid = np.interp((idle + np.arange(nb) + 0.5) * u, t, y)
    want = np.array([0.4 if c == "1" else -0.4 for c in sent])
    check(sent == seq[:nb] and np.max(np.abs(mid - want)) <= 1e-3,
          f"tx: {nb} bits at mid-UI are +/-400 mV with the bits sent (worst {1e3 * np.max(np.abs(mid - want)):.3f} mV off)")
    k = next(i for i in range(1, nb) if sent[i - 1] == "0" and sent[i] == "1")
    tb = (idle + k) * u
    sel = (t > tb - 0.25 * u) & (t < tb + 0.25 * u)
    ts, ys = t[sel], y[sel]
    t10 = np.interp(-0.4 + 0.1 * 0.8, ys, ts)
    t90 = np.interp(-0.4 + 0.9 * 0.8, ys, ts)
    check(abs((t90 - t10) - 80e-12) <= 2e-12,
          f"tx: rising edge 10-90 % {1e12 * (t90 - t10):.1f} ps (80 ps), 50 % at {1e12 * (0.5 * (t10 + t90) - tb):+.1f} ps "
          f"from its boundary, UI {u * 1e12:.3f} ps at {ppm:+g} ppm")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--tmax", type=float, default=10e-12, help="largest transient step, s")
    a = ap.parse_args(argv)
    results = []

    def check(ok, text):
        results.append(ok)
        print(("ok   " if ok else "FAIL ") + text)

    for sub, fn, win in CHANNELS:
        lib = os.path.join(ROOT, "channel", fn)
        with tempfile.TemporaryDirectory() as d:
            try:
                ngspice(sub, lib, d, a.tmax)
            except RuntimeError as e:
                check(False, f"{sub}: ngspice ran ({e})")
                continue
            _, h1g = load_c(os.path.join(d, "ac1g.dat"))
            _, hdc = load_c(os.path.join(d, "acdc.dat"))
            f, h = load_c(os.path.join(d, "ac.dat"))
            tr = np.loadtxt(os.path.join(d, "tran.dat"), ndmin=2)
        t, y = tr[:, 0], tr[:, 1]
        loss = -20 * np.log10(abs(h1g[0]))
        check(win[0] <= loss <= win[1], f"{sub}: loss at 1 GHz {loss:.3f} dB in [{win[0]}, {win[1]}] dB")
        check(f.max() >= 20e9 * (1 - 1e-9) and np.allclose(np.diff(f), DF, rtol=1e-6),
              f"{sub}: S21 on a {DF / 1e6:g} MHz grid to {f.max() / 1e9:.1f} GHz")
        ref, tg, vg = reference(f, h, hdc[0], t)
        pk_r, tp_r = peak(tg[tg <= TSTOP], vg[tg <= TSTOP])
        pk_t, tp_t = peak(t, y)
        e_pk = abs(pk_t - pk_r) / pk_r
        e_tp = abs(tp_t - tp_r)
        e_wave = np.max(np.abs(y - ref)) / pk_r
        check(e_pk <= TOL_PEAK, f"{sub}: pulse peak {pk_t * 1e3:.2f} mV vs IFFT {pk_r * 1e3:.2f} mV, "
              f"error {100 * e_pk:.2f} % (tolerance {100 * TOL_PEAK:g} %)")
        check(e_tp <= TOL_TPK, f"{sub}: peak time {tp_t * 1e9:.4f} ns vs IFFT {tp_r * 1e9:.4f} ns, "
              f"{e_tp * 1e12:.1f} ps apart (tolerance {TOL_TPK * 1e12:g} ps)")
        check(e_wave <= TOL_WAVE, f"{sub}: largest waveform error {100 * e_wave:.2f} % of the peak over "
              f"0-{TSTOP * 1e9:g} ns (tolerance {100 * TOL_WAVE:g} %), step <= {a.tmax * 1e12:g} ps, "
              f"{len(t)} points")
    check_tx(check)
    npass = sum(results)
    print(f"{npass} passed, {len(results) - npass} failed")
    return 0 if npass == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# =============================================================================
# test_channel.py    checks of the board channels and bench transmitter
# =============================================================================
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "channel"))
import touchstone  # noqa: E402

# channels, loss windows at 1 GHz in dB
CHANNELS = [("channel_long", "long", (16.0, 16.5)),
            ("channel_short", "short", (4.0, 4.5))]

# one-UI pulse
UI, TR, VPP = 500e-12, 100e-12, 0.8      # 50 % width, full linear ramp (80 ps 10-90 %), volts
T0 = 1e-9                                 # pulse start
TSTOP = 30e-9

# AC grid
DF, FMAX = 10e6, 20e9

# pulse against the IFFT
TOL_PEAK, TOL_TPK, TOL_WAVE = 0.03, 10e-12, 0.03

# Touchstone files against the test's AC run
# Both are ngspice AC solutions of the same netlist at the same frequencies and
# agree to the 9 digits that the test's run writes, about 1e-8 dB. The
# tolerances sit five decades above that so that another ngspice build passes,
# while a wrong port order, S formula or frequency moves Sdd21 by decibels or
# degrees.
S4P_DIR = os.path.join(ROOT, "build", "channel")
F_CHECK = (100e6, 1e9, 2e9, 5e9)
TOL_DB, TOL_DEG = 0.001, 0.01
CASES = os.path.join(ROOT, "tests", "cases", "channel")

# unit network, S worked by hand
# Series 50 ohm from tx_p to rx_p, so S11 = S33 = 50/150 and S31 = S13 = 100/150.
# A 50 ohm line of 100 ps from tx_n to rx_n, so S22 = S44 = 0 and
# S42 = S24 = exp(-j 2 pi f 100 ps). Nothing couples the two sides.
UNIT_TD = 100e-12
UNIT_NETWORK = f"""* unit network of the S-parameter check, written by tests/test_channel.py
.subckt unit_network tx_p tx_n rx_p rx_n
rser tx_p rx_p 50
tline tx_n 0 rx_n 0 z0=50 td={UNIT_TD:g}
.ends unit_network
"""
UNIT_SWEEPS = tuple((1, f, f) for f in F_CHECK)


# ------------------------------------------------------------- pulse deck --
# The 1 MHz point stands for DC. The 100 nF coupling blocks DC, but its corner,
# 16 kHz, is far below what a 30 ns window sees. The 1 GHz point is exact.
DECK = """* {sub} AC and one-UI pulse between 50 ohm ports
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


# IFFT of S21/2 times the pulse's spectrum, zero beyond FMAX
# The pulse is a trapezoid, 0.8 V * 500 ps * sinc(f 500 ps) * sinc(f 100 ps).
def reference(f, h, hdc, t):
    fpad = 40 * FMAX                                   # padding to 800 GHz, a 0.625 ps time grid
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


# peak by a parabola through the highest sample and its neighbours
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


# -------------------------------------------------------------- touchstone --
class Rejected(Exception):
    pass


def read_s4p(path, need=F_CHECK):
    if not os.path.isfile(path):
        shown = os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path
        raise Rejected(f"{shown} is missing (make touchstone writes it)")
    try:
        import skrf
    except ImportError:
        raise Rejected("scikit-rf is missing (make setup installs it)")
    try:
        net = skrf.Network(path)
    except Exception as e:
        raise Rejected(f"scikit-rf can't read {os.path.basename(path)} ({type(e).__name__}: {e})")
    name = os.path.basename(path)
    if net.s.ndim != 3 or net.s.shape[1:] != (4, 4):
        raise Rejected(f"{name} holds {net.s.shape[1] if net.s.ndim == 3 else '?'} ports, not 4")
    if tuple(net.port_names or ()) != touchstone.PORTS:
        raise Rejected(f"{name} names its ports {net.port_names}, not {list(touchstone.PORTS)}")
    if not np.allclose(net.z0, touchstone.Z0, rtol=0, atol=1e-9):
        raise Rejected(f"{name} is not referred to {touchstone.Z0:g} ohm")
    f = net.f
    if f.size == 0 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(net.s)):
        raise Rejected(f"{name}: frequencies that do not rise, or values that are not finite")
    missing = [x for x in need if not np.any(np.abs(f - x) <= 1.0)]
    if missing:
        raise Rejected(f"{name} lacks " + ", ".join(f"{x / 1e9:g} GHz" for x in missing))
    return net


# differential S21 by port name
# Half of S(rx_p,tx_p) - S(rx_p,tx_n) - S(rx_n,tx_p) + S(rx_n,tx_n).
def sdd21(s, names):
    tp, tn, rp, rn = (list(names).index(p) for p in ("tx_p", "tx_n", "rx_p", "rx_n"))
    return 0.5 * (s[..., rp, tp] - s[..., rp, tn] - s[..., rn, tp] + s[..., rn, tn])


# values at the check frequencies
def at(f, x, fs):
    k = [int(np.argmin(np.abs(f - y))) for y in fs]
    if any(abs(f[i] - y) > 1.0 for i, y in zip(k, fs)):
        raise Rejected("the test's AC grid lacks a check frequency")
    return x[k]


def check_s4p(check, sub, stem, folder, f, h):
    path = os.path.join(folder, f"{stem}.s4p")
    try:
        net = read_s4p(path)
        sf = at(net.f, sdd21(net.s, net.port_names), F_CHECK)
        st = at(f, h, F_CHECK)
    except Rejected as e:
        check(False, f"{sub}: Touchstone file ({e})")
        return
    e_db = np.abs(20 * np.log10(np.abs(sf) / np.abs(st)))
    e_deg = np.abs(np.degrees(np.angle(sf / st)))
    check(e_db.max() <= TOL_DB and e_deg.max() <= TOL_DEG,
          f"{sub}: Sdd21 of {stem}.s4p against the test's AC run at "
          + ", ".join(f"{x / 1e9:g}" for x in F_CHECK)
          + f" GHz, worst {e_db.max():.2g} dB and {e_deg.max():.2g} deg apart "
          f"(tolerance {TOL_DB:g} dB, {TOL_DEG:g} deg), {20 * np.log10(abs(sf[1])):.3f} dB at 1 GHz")


def check_unit(check):
    fc = np.array(F_CHECK)
    delay = np.exp(-2j * np.pi * fc * UNIT_TD)
    hand = np.zeros((fc.size, 4, 4), complex)
    hand[:, 0, 0] = hand[:, 2, 2] = 1 / 3
    hand[:, 2, 0] = hand[:, 0, 2] = 2 / 3
    hand[:, 3, 1] = hand[:, 1, 3] = delay
    with tempfile.TemporaryDirectory() as d:
        lib = os.path.join(d, "unit_network.spice")
        with open(lib, "w") as fh:
            fh.write(UNIT_NETWORK)

        # S from the port voltages
        try:
            f, s, version = touchstone.s_parameters(lib, "unit_network", os.path.join(d, "run"), UNIT_SWEEPS)
        except (RuntimeError, ValueError, OSError) as e:
            check(False, f"unit network: touchstone.py's ngspice runs ({e})")
            return
        err = np.max(np.abs(s - hand))
        check(err <= 1e-9, f"unit network: S from the port voltages against S by hand, "
              f"S11 {s[1, 0, 0].real:.6f} (1/3), S31 {s[1, 2, 0].real:.6f} (2/3), "
              f"S42 at 1 GHz {np.degrees(np.angle(s[1, 3, 1])):.3f} deg (-36), worst {err:.1g} apart")

        # round trip through the writer and the reader
        path = os.path.join(d, "unit.s4p")
        try:
            source = [f" Written by channel/touchstone.py through scikit-rf {touchstone.skrf_version()}",
                      " for the unit network of tests/test_channel.py."]
            touchstone.write(path, f, s, touchstone.header("unit.s4p", "unit_network", lib, "run/deck.sp",
                                                           UNIT_SWEEPS, version, source))
            net = read_s4p(path)
            err = np.max(np.abs(net.s - s))
            dd = sdd21(net.s, net.port_names)
            err_dd = np.max(np.abs(dd - 0.5 * (2 / 3 + delay)))
            ok = err <= 1e-12 and err_dd <= 1e-9
            text = f"worst {err:.1g} apart, Sdd21 {err_dd:.1g} from (2/3 + exp(-j 2 pi f 100 ps))/2"
        except Exception as e:
            ok, text = False, f"{type(e).__name__}: {e}"
        check(ok, f"unit network: written by skrf, read back, port order {','.join(touchstone.PORTS)}, {text}")

        # files the reader must refuse, and the reason it must give
        refused = [(os.path.join(CASES, "garbled.s4p"), "garbled file", "can't read"),
                   (os.path.join(CASES, "truncated.s4p"), "truncated file", "can't read"),
                   (os.path.join(d, "absent.s4p"), "missing file", "is missing")]
        try:
            import skrf
            net = skrf.Network(path)
            two = net.subnetwork([0, 2])
            two.port_names = ["tx_p", "rx_p"]
            two.write_touchstone(os.path.join(d, "two_ports.s2p"), skrf_comment=False)
            refused.append((os.path.join(d, "two_ports.s2p"), "2-port file", "2 ports, not 4"))
            net[:3].write_touchstone(os.path.join(d, "short_grid.s4p"), skrf_comment=False)
            refused.append((os.path.join(d, "short_grid.s4p"), "file without 5 GHz", "lacks 5 GHz"))
        except Exception as e:
            check(False, f"unit network: the damaged files written ({type(e).__name__}: {e})")
        for p, what, reason in refused:
            try:
                read_s4p(p)
                check(False, f"reader: {what} {os.path.basename(p)} was read")
            except Rejected as e:
                check(reason in str(e), f"reader: {what} refused ({e})")


# -------------------------------------------------------- bench transmitter --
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


# PRBS7 and the transmitter's fragment into a matched 100 ohm load
# Each UI's middle must be +/- 400 mV within 1 mV with the sign of the bit
# sent, and an edge 80 ps from 10 % to 90 % within 2 ps.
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


# ------------------------------------------------------------------- main --
def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--tmax", type=float, default=10e-12, help="largest transient step, s")
    ap.add_argument("--touchstone", default=S4P_DIR, help="folder of long.s4p and short.s4p")
    a = ap.parse_args(argv)
    results = []

    def check(ok, text):
        results.append(ok)
        print(("ok   " if ok else "FAIL ") + text)

    for sub, stem, win in CHANNELS:
        lib = os.path.join(ROOT, "channel", f"{stem}.spice")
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

        # loss and grid
        loss = -20 * np.log10(abs(h1g[0]))
        check(win[0] <= loss <= win[1], f"{sub}: loss at 1 GHz {loss:.3f} dB in [{win[0]}, {win[1]}] dB")
        check(f.max() >= 20e9 * (1 - 1e-9) and np.allclose(np.diff(f), DF, rtol=1e-6),
              f"{sub}: S21 on a {DF / 1e6:g} MHz grid to {f.max() / 1e9:.1f} GHz")

        # pulse against the IFFT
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

        # Touchstone file
        check_s4p(check, sub, stem, a.touchstone, f, h)
    check_unit(check)
    check_tx(check)
    npass = sum(results)
    print(f"{npass} passed, {len(results) - npass} failed")
    return 0 if npass == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())

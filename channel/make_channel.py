#!/usr/bin/env python3
# =============================================================================
# make_channel.py    long and short board channel models
# =============================================================================
import argparse
import os
import sys

import numpy as np

C0 = 299792458.0
Z0 = 50.0
NSEC = 4                                          # ladder sections, enough for 0.2 to 0.4 dB to 3 GHz, 1 dB to 6 GHz
FK = np.logspace(np.log10(0.3e6), np.log10(30e9), 11)  # rung corners, two a decade
CAC = 100e-9                                      # AC coupling at the receiver end

# long channel, 80 cm FR4 stripline through two backplane connectors
LONG = dict(
    name="channel_long", target_db=16.25, window=(16.0, 16.5),
    trace=dict(length=0.80, er=4.1, tand=0.02, rdc=7.5),   # 6 ohm a side, 0.5 dB at DC
    conn=dict(l=0.8e-9, c=0.55e-12),                         # 54 ohm and 30 ps, a press-fit connector
)

# short channel, 10 cm of the same stripline between two packages
# A via with an open stub sits at each end of the board trace.
SHORT = dict(
    name="channel_short", target_db=4.25, window=(4.0, 4.5),
    trace=dict(length=0.10, er=4.1, tand=0.02, rdc=7.5),
    pkg=dict(length=0.020, er=3.5, tand=0.015, rdc=57.0),    # 20 um x 15 um build-up trace
    stub=dict(z=35.0, td=3e-3 * np.sqrt(4.1) / C0),          # 3 mm stub below the stripline layer
)


# ----------------------------------------------------------------- physics --
# wideband Debye permittivity, eps'(1 GHz) = er and tan d(1 GHz) = tand
def eps_debye(f, er, tand, f1=1e3, f2=1e12):
    w1, w2 = 2 * np.pi * f1, 2 * np.pi * f2
    g = lambda w: np.log((w2 + 1j * w) / (w1 + 1j * w)) / np.log(w2 / w1)
    gr = g(2 * np.pi * 1e9)
    d_eps = -tand * er / gr.imag
    e_inf = er - d_eps * gr.real
    return e_inf + d_eps * g(2 * np.pi * np.asarray(f, float))


# skin corner fs that gives Re(rdc sqrt(1 + j 1GHz/fs)) = rac1g
def skin_corner(rdc, rac1g):
    rho = rac1g / rdc
    x = np.sqrt((2 * rho ** 2 - 1) ** 2 - 1)
    return 1e9 / x


# lossy line, skin loss in series and dielectric loss in shunt
def line_abcd(f, length, er, tand, rdc, rac1g, z0=Z0):
    w = 2 * np.pi * f
    lpm = z0 * np.sqrt(er) / C0
    cpm = np.sqrt(er) / (C0 * z0) * eps_debye(f, er, tand) / er
    z = rdc * np.sqrt(1 + 1j * f / skin_corner(rdc, rac1g)) + 1j * w * lpm
    y = 1j * w * cpm
    g = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    ch, sh = np.cosh(g * length), np.sinh(g * length)
    return np.array([[ch, zc * sh], [sh / zc, ch]])


def ser(z):
    z = np.asarray(z, complex)
    return np.array([[np.ones_like(z), z], [np.zeros_like(z), np.ones_like(z)]])


def shu(y):
    y = np.asarray(y, complex)
    return np.array([[np.ones_like(y), np.zeros_like(y)], [y, np.ones_like(y)]])


def cascade(*ms):
    m = ms[0]
    for n in ms[1:]:
        m = np.einsum("ijf,jkf->ikf", m, n)
    return m


def s21(m):
    return 2 / (m[0, 0] + m[0, 1] / Z0 + m[1, 0] * Z0 + m[1, 1])


def tline(f, td, z0=Z0):
    wt = 2 * np.pi * f * td
    return np.array([[np.cos(wt) + 0j, 1j * z0 * np.sin(wt)],
                     [1j * np.sin(wt) / z0, np.cos(wt) + 0j]])


def conn_abcd(f, conn):
    jw = 2j * np.pi * f
    return cascade(ser(jw * conn["l"]), shu(jw * conn["c"]), ser(jw * conn["l"]))


# open stub as series L-C to ground
# C is the stub's whole capacitance and L resonates it at the quarter wave, 1/(4 td).
def stub_lc(stub):
    c = stub["td"] / stub["z"]
    l = 4 * stub["z"] * stub["td"] / np.pi ** 2
    return l, c


def stub_abcd(f, stub):
    l, c = stub_lc(stub)
    jw = 2j * np.pi * f
    return shu(1 / (jw * l + 1 / (jw * c)))


def cac_abcd(f):
    return ser(1 / (2j * np.pi * f * CAC))


# ------------------------------------------------------------------ ladder --
# symmetric T sections, half series arms at the ends
# Each shunt arm holds the duals of the series rungs (R' = Z0^2/R, C' = L/Z0^2),
# which keeps every section at 50 ohm while it carries loss.
def ladder_abcd(f, r0, rk, n=NSEC):
    zr = sum(r * (1j * f / fk) / (1 + 1j * f / fk) for r, fk in zip(rk, FK))
    zs = (r0 + zr) / n
    ys = (zr / Z0 ** 2) / n
    ms = [ser(zs / 2)]
    for i in range(n):
        ms += [shu(ys), ser(zs if i < n - 1 else zs / 2)]
    return cascade(*ms)


# Lawson-Hanson non-negative least squares
def nnls(a, b, iters=500):
    n = a.shape[1]
    p = np.zeros(n, bool)
    x = np.zeros(n)
    wv = a.T @ (b - a @ x)
    for _ in range(iters):
        if p.all() or wv[~p].max() <= 1e-12:
            break
        p[np.argmax(np.where(p, -np.inf, wv))] = True
        while True:
            z = np.zeros(n)
            z[p] = np.linalg.lstsq(a[:, p], b, rcond=None)[0]
            if (z[p] > 0).all():
                x = z
                break
            q = p & (z <= 0)
            x = x + np.min(x[q] / (x[q] - z[q])) * (z - x)
            p &= x > 1e-15
        wv = a.T @ (b - a @ x)
    return x


# Levenberg-Marquardt
def levmar(fun, p, iters=80):
    r = fun(p)
    cost = r @ r
    lam = 1e-2
    for _ in range(iters):
        jac = np.empty((r.size, p.size))
        for i in range(p.size):
            d = 1e-6 * max(1.0, abs(p[i]))
            dp = np.zeros_like(p)
            dp[i] = d
            jac[:, i] = (fun(p + dp) - r) / d
        g = jac.T @ r
        h = jac.T @ jac
        while True:
            step = -np.linalg.solve(h + lam * np.diag(np.diag(h) + 1e-12), g)
            r2 = fun(p + step)
            c2 = r2 @ r2
            if c2 < cost:
                p, r, cost, lam = p + step, r2, c2, max(lam / 3, 1e-7)
                break
            lam *= 4
            if lam > 1e8:
                return p
        if abs(step).max() < 1e-9:
            break
    return p


# fit grid and weights
FGRID = np.logspace(5, np.log10(20e9), 500)
WEIGHT = (np.where((FGRID >= 1e7) & (FGRID <= 6e9), 1.0, 0.3)
          * np.where((FGRID >= 3e8) & (FGRID <= 2e9), 3.0, 1.0))   # the band around Nyquist counts most


# rungs and T delay of the core, T and ladder, inside the whole channel
# s_lines and tau0 are the lossy lines' S21 and delay, for the first guess.
# around(core) gives the whole channel's model and physical S21, for the
# refinement. tau_core is the delay the core's T starts from.
def fit_ladder(s_lines, tau0, r0, around, tau_core):
    f, w = FGRID, 2 * np.pi * FGRID
    th = -np.log(s_lines * np.exp(1j * w * tau0))
    th = th.real + 1j * np.unwrap(th.imag)
    rhs = th - r0 / (2 * Z0)
    h = np.array([(1j * f / fk) / (1 + 1j * f / fk) for fk in FK]).T / Z0
    zcol = np.zeros_like(w)
    a = np.vstack([np.hstack([h.real, np.c_[zcol, zcol]]),
                   np.hstack([h.imag, np.c_[w * 1e-9, -w * 1e-9]])])
    wt2 = np.r_[WEIGHT, WEIGHT]

    # first guess, linear in the rungs
    x = nnls(a * wt2[:, None], np.r_[rhs.real, rhs.imag] * wt2)
    rk0 = np.maximum(x[:-2], 1e-3)
    dt0 = (x[-2] - x[-1]) * 1e-9 * 1e12

    # refinement on the exact cascade
    def resid(p):
        rk = np.exp(np.clip(p[:-1], -30.0, 12.0))
        sm, sp = around(cascade(tline(f, tau_core + p[-1] * 1e-12), ladder_abcd(f, r0, rk)))
        r = np.log(sm / sp)
        return np.r_[r.real * WEIGHT, r.imag * WEIGHT]

    p = levmar(resid, np.r_[np.log(rk0), dt0])
    rk = np.exp(p[:-1])
    rk = np.where(rk < 0.01, 0.0, rk)             # rungs under 10 mohm are dropped
    return rk, tau_core + p[-1] * 1e-12


# ---------------------------------------------------------------- channels --
# one channel fitted for given skin resistances
def build(ch, rac_tr, rac_pkg=None):
    f = FGRID
    tr = ch["trace"]
    line_tr = line_abcd(f, tr["length"], tr["er"], tr["tand"], tr["rdc"], rac_tr)
    tau_tr = tr["length"] * np.sqrt(tr["er"]) / C0
    r0 = tr["rdc"] * tr["length"]
    if "conn" in ch:
        cn = conn_abcd(f, ch["conn"])
        cac = cac_abcd(f)

        def around(core):
            return (s21(cascade(cn, core, cn, cac)), s21(cascade(cn, line_tr, cn, cac)))
        d = dict(ch=ch, rac_tr=rac_tr)
        d["rk"], d["td"] = fit_ladder(s21(line_tr), tau_tr, r0, around, tau_tr)
        d["r0"] = r0
    else:
        pk = ch["pkg"]
        line_pk = line_abcd(f, pk["length"], pk["er"], pk["tand"], pk["rdc"], rac_pkg)
        td_pk = pk["length"] * np.sqrt(pk["er"]) / C0
        tpk = tline(f, td_pk)
        st = stub_abcd(f, ch["stub"])
        cac = cac_abcd(f)
        r0 = r0 + 2 * pk["rdc"] * pk["length"]
        lines = cascade(line_pk, line_tr, line_pk)

        def around(core):
            return (s21(cascade(tpk, st, core, st, tpk, cac)),
                    s21(cascade(line_pk, st, line_tr, st, line_pk, cac)))
        d = dict(ch=ch, rac_tr=rac_tr, rac_pkg=rac_pkg, td_pkg=td_pk)
        d["rk"], d["td"] = fit_ladder(s21(lines), tau_tr + 2 * td_pk, r0, around, tau_tr)
        d["r0"] = r0
    return d


def model_abcd(d, f):
    ch = d["ch"]
    core = cascade(tline(f, d["td"]), ladder_abcd(f, d["r0"], d["rk"]))
    if "conn" in ch:
        cn = conn_abcd(f, ch["conn"])
        return cascade(cn, core, cn, cac_abcd(f))
    tpk = tline(f, d["td_pkg"])
    st = stub_abcd(f, ch["stub"])
    return cascade(tpk, st, core, st, tpk, cac_abcd(f))


def physics_abcd(d, f):
    ch = d["ch"]
    tr = ch["trace"]
    lt = line_abcd(f, tr["length"], tr["er"], tr["tand"], tr["rdc"], d["rac_tr"])
    if "conn" in ch:
        cn = conn_abcd(f, ch["conn"])
        return cascade(cn, lt, cn, cac_abcd(f))
    pk = ch["pkg"]
    lp = line_abcd(f, pk["length"], pk["er"], pk["tand"], pk["rdc"], d["rac_pkg"])
    st = stub_abcd(f, ch["stub"])
    return cascade(lp, st, lt, st, lp, cac_abcd(f))


def group_delay(d, f=1e9, df=1e6):
    s = s21(model_abcd(d, np.array([f - df, f + df])))
    return float(-np.angle(s[1] / s[0]) / (4 * np.pi * df))


def loss_db(d, f=1e9):
    return float(-20 * np.log10(abs(s21(model_abcd(d, np.array([f]))))[0]))


# secant on one skin resistance until the model's loss at 1 GHz is the target
def tune(ch, knob, x0, x1, build_at):
    y0 = loss_db(build_at(x0)) - ch["target_db"]
    for _ in range(12):
        d = build_at(x1)
        y1 = loss_db(d) - ch["target_db"]
        if abs(y1) < 0.005:
            return d
        x0, x1, y0 = x1, x1 - y1 * (x1 - x0) / (y1 - y0), y1
    raise SystemExit(f"{ch['name']}: {knob} did not converge")


def design():
    long_d = tune(LONG, "Rac1g", 150.0, 200.0, lambda x: build(LONG, x))
    rac_tr = long_d["rac_tr"]                     # the short channel's board trace is the same stripline
    short_d = tune(SHORT, "Rac1g pkg", 400.0, 600.0, lambda x: build(SHORT, rac_tr, x))
    return long_d, short_d


# ----------------------------------------------------------------- netlist --
def g(x):
    return f"{x:.6g}"


# element lines of one side, s is p or n
def side_netlist(d, s):
    ch = d["ch"]
    out = []
    rk = [(r, fk) for r, fk in zip(d["rk"], FK) if r > 0]
    n = NSEC
    node = f"tx_{s}"

    def lcl(tag, a, b, conn):
        m = f"{tag}m_{s}"
        return [f"L{tag}a_{s} {a} {m}a {g(conn['l'])}",
                f"C{tag}_{s} {m}a 0 {g(conn['c'])}",
                f"L{tag}b_{s} {m}a {b} {g(conn['l'])}"]

    if "conn" in ch:
        out.append("* connector at the transmitter's card")
        out += lcl("cn1", node, f"ln_{s}", ch["conn"])
        node = f"ln_{s}"
    else:
        out.append("* transmitter package trace, via and open stub")
        out.append(f"Tpk1_{s} {node} 0 via1_{s} 0 z0=50 td={g(d['td_pkg'])} rel=10")
        l, c = stub_lc(ch["stub"])
        out += [f"Lsb1_{s} via1_{s} sb1_{s} {g(l)}", f"Csb1_{s} sb1_{s} 0 {g(c)}"]
        node = f"via1_{s}"
    out.append("* line bulk delay")
    out.append(f"Tln_{s} {node} 0 lad0_{s} 0 z0=50 td={g(d['td'])} rel=10")
    # ladder, series arm k between its boundary nodes, shunt arm k + 1 at the next
    for k in range(n + 1):
        frac = 0.5 if k in (0, n) else 1.0
        a = f"lad{k}_{s}" if k == 0 else f"sh{k}_{s}"
        b = f"sh{k + 1}_{s}" if k < n else f"lout_{s}"
        if k == 0:
            a = f"lad0_{s}"
        chain = [a] + [f"s{k}r{i}_{s}" for i in range(len(rk))] + [b]
        out.append(f"* ladder series arm {k}" + (", half" if frac < 1 else ""))
        out.append(f"Rdc{k}_{s} {chain[0]} {chain[1]} {g(d['r0'] / n * frac)}")
        for i, (r, fk) in enumerate(rk):
            rr = r / n * frac
            ll = rr / (2 * np.pi * fk)
            out.append(f"Rsk{k}_{i}_{s} {chain[i + 1]} {chain[i + 2]} {g(rr)}")
            out.append(f"Lsk{k}_{i}_{s} {chain[i + 1]} {chain[i + 2]} {g(ll)}")
        if k < n:
            out.append(f"* ladder shunt arm {k + 1}, rung duals")
            for i, (r, fk) in enumerate(rk):
                rr = r / n
                ll = rr / (2 * np.pi * fk)
                out.append(f"Rdi{k + 1}_{i}_{s} sh{k + 1}_{s} d{k + 1}_{i}_{s} {g(Z0 ** 2 / rr)}")
                out.append(f"Cdi{k + 1}_{i}_{s} d{k + 1}_{i}_{s} 0 {g(ll / Z0 ** 2)}")
    node = f"lout_{s}"
    if "conn" in ch:
        out.append("* connector at the receiver's card")
        out += lcl("cn2", node, f"ac_{s}", ch["conn"])
    else:
        out.append("* via and open stub, receiver package trace")
        l, c = stub_lc(ch["stub"])
        out += [f"Lsb2_{s} {node} sb2_{s} {g(l)}", f"Csb2_{s} sb2_{s} 0 {g(c)}"]
        out.append(f"Tpk2_{s} {node} 0 ac_{s} 0 z0=50 td={g(d['td_pkg'])} rel=10")
    out.append("* AC coupling at the receiver end")
    out.append(f"Cac_{s} ac_{s} rx_{s} {g(CAC)}")
    return out


def netlist(d, fn):
    ch = d["ch"]
    rk = [(r, fk) for r, fk in zip(d["rk"], FK) if r > 0]
    tr = ch["trace"]
    loss = loss_db(d)
    dcl = float(-20 * np.log10(abs(s21(model_abcd(d, np.array([1e6]))))[0]))
    total = d["td"] + (2 * d["td_pkg"] if "td_pkg" in d else 0.0)
    rule = "*" + "=" * 78

    def title(text):
        return f"*------ {text} ".ljust(79, "-")

    def row(label, value):
        return f"* {label:<22} {value}"

    def hertz(x):
        return f"{x / 1e9:.3g} GHz" if x >= 1e9 else f"{x / 1e6:.3g} MHz"

    # banner
    h = [rule,
         f"* {fn}    {'long' if 'conn' in ch else 'short'} board channel, from channel/make_channel.py",
         rule,
         "* Do not edit by hand, run python3 channel/make_channel.py to write it again.",
         "",
         title("model")]

    # parts
    if "conn" in ch:
        cn = ch["conn"]
        h += [row("trace", f"{tr['length'] * 100:.0f} cm of FR4 stripline, er {tr['er']}, tan d {tr['tand']}, "
                           f"50 ohm, {tr['rdc'] * tr['length']:.2g} ohm DC"),
              row("connectors", f"one at each end, L-C-L, {g(cn['l'] * 1e9)} nH, {g(cn['c'] * 1e12)} pF, "
                                f"{g(cn['l'] * 1e9)} nH"),
              row("skin resistance", f"{d['rac_tr']:.4g} ohm/m at 1 GHz, tuned to the loss at 1 GHz")]
    else:
        pk = ch["pkg"]
        lsb, csb = stub_lc(ch["stub"])
        h += [row("package traces", f"{pk['length'] * 1000:.0f} mm, er {pk['er']}, tan d {pk['tand']}, "
                                    f"{d['rac_pkg']:.4g} ohm/m at 1 GHz"),
              row("via stubs", f"open, {g(lsb * 1e9)} nH and {g(csb * 1e12)} pF, quarter wave at "
                               f"{1 / (4 * ch['stub']['td']) / 1e9:.3g} GHz"),
              row("board trace", f"{tr['length'] * 100:.0f} cm of the long channel's stripline, "
                                 f"{d['rac_tr']:.4g} ohm/m at 1 GHz"),
              row("order", "package trace, via and stub, board trace, via and stub, package trace")]
    h += [row("AC coupling", f"{g(CAC * 1e9)} nF at the receiver end"),
          row("sides", "identical and uncoupled, ground at node 0"),
          row("each side", f"lossless T (rel=10) for the bulk delay, then a dual ladder of {NSEC} sections"),
          row("loss", f"{loss:.3f} dB at 1 GHz, {dcl:.2f} dB at 1 MHz"),
          row("delay in T elements", f"{total * 1e9:.3f} ns"),
          row("group delay", f"{group_delay(d) * 1e9:.3f} ns at 1 GHz"),
          "",
          title("rungs, total a side"),
          "* corner      R"]
    h += [f"* {hertz(fk):<11} {float(f'{r:.3g}'):g} ohm" for r, fk in rk]
    h += ["", f".subckt {ch['name']} tx_p tx_n rx_p rx_n"]
    body = side_netlist(d, "p") + side_netlist(d, "n")
    return "\n".join(h + body + [f".ends {ch['name']}", ""])


def report(d):
    ch = d["ch"]
    f = np.array([1e6, 1e7, 1e8, 5e8, 1e9, 2e9, 3e9, 5e9, 6e9, 1e10, 2e10])
    sm, sp = s21(model_abcd(d, f)), s21(physics_abcd(d, f))
    print(f"{ch['name']}: T {d['td'] * 1e9:.4f} ns, rungs " + ", ".join(f"{r:.3g}" for r in d["rk"]))
    print("   f/Hz      physics dB  model dB   phase err deg (delay removed)")
    for i in range(f.size):
        print(f"  {f[i]:9.3g}  {-20 * np.log10(abs(sp[i])):9.3f}  {-20 * np.log10(abs(sm[i])):9.3f}"
              f"  {np.degrees(np.angle(sm[i] / sp[i])):8.2f}")


def s11(m):
    return (m[0, 0] + m[0, 1] / Z0 - m[1, 0] * Z0 - m[1, 1]) / (m[0, 0] + m[0, 1] / Z0 + m[1, 0] * Z0 + m[1, 1])


# contrast, the long line's loss lumped as the line has it
# Series skin and shunt dielectric loss go into n L-C sections that hold tl of
# the delay, and a T holds the rest.
def report_lumped_as_line(d, tl=0.2e-9, n=8):
    tr = d["ch"]["trace"]
    f = np.array([1e7, 1e8, 1e9, 2e9])
    w = 2 * np.pi * f
    ln = tr["length"]
    zint = tr["rdc"] * np.sqrt(1 + 1j * f / skin_corner(tr["rdc"], d["rac_tr"])) * ln
    eps = eps_debye(f, tr["er"], tr["tand"])
    cpm = np.sqrt(tr["er"]) / (C0 * Z0)
    ydi = 1j * w * cpm * ln * (eps - eps.real) / tr["er"]
    ms = []
    for _ in range(n):
        ms += [ser(zint / n + 1j * w * Z0 * tl / n), shu(ydi / n + 1j * w * tl / Z0 / n)]
    tau = ln * np.sqrt(tr["er"]) / C0
    m = cascade(tline(f, tau - tl), *ms)
    ref = s21(line_abcd(f, ln, tr["er"], tr["tand"], tr["rdc"], d["rac_tr"]))
    dual = cascade(tline(f, d["td"]), ladder_abcd(f, d["r0"], d["rk"]))
    print(f"  contrast, the long line alone: loss lumped as the line has it ({n} sections, {tl * 1e9:g} ns)"
          " against the fitted dual ladder")
    print("   f/Hz      line dB  lumped dB  lumped RL dB  dual dB  dual RL dB")
    for i in range(f.size):
        print(f"  {f[i]:9.3g}  {-20 * np.log10(abs(ref[i])):7.2f}  {-20 * np.log10(abs(s21(m)[i])):8.2f}"
              f"  {-20 * np.log10(abs(s11(m)[i])):11.1f}  {-20 * np.log10(abs(s21(dual)[i])):7.2f}"
              f"  {-20 * np.log10(abs(s11(dual)[i])):9.1f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="long and short board channel models")
    ap.add_argument("--report", action="store_true", help="print the fit against the physics")
    ap.add_argument("--outdir", default=os.path.dirname(os.path.abspath(__file__)))
    a = ap.parse_args(argv)
    long_d, short_d = design()
    for d, fn in ((long_d, "long.spice"), (short_d, "short.spice")):
        with open(os.path.join(a.outdir, fn), "w") as fh:
            fh.write(netlist(d, fn))
        print(f"wrote {fn}: {d['ch']['name']} loss at 1 GHz {loss_db(d):.3f} dB")
        if a.report:
            report(d)
            if "conn" in d["ch"]:
                report_lumped_as_line(d)
    return 0


if __name__ == "__main__":
    sys.exit(main())

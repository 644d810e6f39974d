#!/usr/bin/env python3
# =============================================================================
# touchstone.py    4-port Touchstone files of the board channels
# =============================================================================
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
Z0 = 50.0
PORTS = ("tx_p", "tx_n", "rx_p", "rx_n")           # the subcircuits' own order
CHANNELS = (("channel_long", "long"),
            ("channel_short", "short"))

# sweeps, the channel test's AC grid
# The 100 nF coupling at rx_p and rx_n blocks DC, so the lowest point is the
# test's 1 MHz, which stands for DC there too.
SWEEPS = ((1, 1e6, 1e6),                         # points, first, last
          (2000, 10e6, 20e9))


# ----------------------------------------------------------------- ngspice --
def spice_number(x):
    for scale, suffix in ((1e9, "g"), (1e6, "meg"), (1e3, "k")):
        if x >= scale:
            return f"{x / scale:.12g}{suffix}"
    return f"{x:.12g}"


def sweep_line(n, first, last):
    return f"ac lin {n} {spice_number(first)} {spice_number(last)}"


def deck(lib, subckt, sweeps):
    lines = [f"* {subckt} driven port by port, written by channel/touchstone.py",
             f".include {lib}"]

    # port sources, each behind 50 ohm
    for k, port in enumerate(PORTS, 1):
        lines += [f"v{k} e{k} 0 dc 0 ac {1 if k == 1 else 0}",
                  f"r{k} e{k} {port} {Z0:g}"]
    lines += [f"x1 {' '.join(PORTS)} {subckt}",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set numdgt=15"]

    # one pass a driven port
    probes = " ".join(f"v({p})" for p in PORTS)
    for k in range(1, len(PORTS) + 1):
        if k > 1:
            lines += [f"alter v{k - 1} acmag=0", f"alter v{k} acmag=1"]
        for i, sweep in enumerate(sweeps):
            lines += [sweep_line(*sweep),
                      f"wrdata port{k}_sweep{i}.dat {probes}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# S of the four ports, with the frequencies and ngspice's version
def s_parameters(lib, subckt, folder, sweeps=SWEEPS):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as fh:
        fh.write(deck(os.path.abspath(lib), subckt, sweeps))
    p = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=folder)
    log = p.stdout + p.stderr
    with open(os.path.join(folder, "deck.log"), "w") as fh:
        fh.write(log)
    if p.returncode != 0 or "rror" in log:
        raise RuntimeError(f"ngspice failed on {subckt} ({path}):\n{log[-2000:]}")
    v = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    m = re.search(r"ngspice-(\S+)", v)
    version = f"ngspice-{m.group(1)}" if m else "ngspice"

    # nominal grid, ngspice's own checked against it
    f = np.concatenate([np.linspace(first, last, n) for n, first, last in sweeps])
    if np.any(np.diff(f) <= 0):
        raise ValueError(f"{subckt}: the sweeps overlap or go back")
    nports = len(PORTS)
    s = np.empty((f.size, nports, nports), complex)
    for j in range(nports):
        rows = []
        for i in range(len(sweeps)):
            fn = os.path.join(folder, f"port{j + 1}_sweep{i}.dat")
            rows.append(np.loadtxt(fn, ndmin=2))
        a = np.vstack(rows)
        if a.shape != (f.size, 1 + 2 * nports) or np.max(np.abs(a[:, 0] / f - 1)) > 1e-9:
            raise ValueError(f"{subckt}: port {j + 1}'s table does not hold the sweeps")
        vport = a[:, 1::2] + 1j * a[:, 2::2]

        # S from the port voltages
        # With 1 V behind Z0 at port j and none elsewhere, a_j = 1/(2 sqrt Z0)
        # and b_i = (v_i - Z0 i_i)/(2 sqrt Z0) = (2 v_i - e_i)/(2 sqrt Z0), so
        # S_ij is 2 v_i, less 1 where i = j.
        s[:, :, j] = 2 * vport
        s[:, j, j] -= 1
    return f, s, version


# -------------------------------------------------------------- touchstone --
def shown(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def hertz(x):
    return f"{x / 1e9:g} GHz" if x >= 1e9 else f"{x / 1e6:g} MHz"


def skrf_version():
    import skrf
    return skrf.__version__


# origin of a channel's file
def origin():
    return [f" Written by channel/touchstone.py through scikit-rf {skrf_version()}. Do not edit",
            " it by hand, run make touchstone to write it again."]


# no point at DC
NOTE = [" The file holds no point at DC. The 100 nF coupling at rx_p and rx_n blocks",
        " DC below its corner near 16 kHz, and the 1 MHz point stands for DC, as it",
        " does in the channel test."]


def header(name, subckt, lib, deck_path, sweeps, version, source, note=()):
    rule = "=" * 78
    span = ", then ".join(hertz(first) if n == 1 else
                          f"{hertz(first)} to {hertz(last)} every {hertz((last - first) / (n - 1))}"
                          for n, first, last in sweeps)
    runs = " and ".join(sweep_line(*sweep) for sweep in sweeps)
    order = ", ".join(f"{k} {p}" for k, p in enumerate(PORTS, 1))
    where = shown(lib) if os.path.abspath(lib).startswith(ROOT + os.sep) else os.path.basename(lib)
    lines = [rule,
             f" {name}    {subckt} as 4-port S-parameters",
             rule,
             *source,
             "",
             f" circuit          {subckt} in {where}",
             f" order of ports   {order}",
             f" reference        {Z0:g} ohm at every port",
             f" frequencies      {span}, in Hz",
             f" ngspice runs     {deck_path}, {version} in batch, one thread,",
             f"                  each port driven in turn, {runs}",
             f" S(i,j)           2 v(i) where port j is driven by 1 V behind {Z0:g} ohm and every",
             f"                  other port ends in {Z0:g} ohm, less 1 where i = j"]
    if note:
        lines += ["", *note]
    return "\n".join(lines + [rule])


def write(path, f, s, comments):
    import skrf
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=Z0,
                       comments=comments, port_names=list(PORTS))
    net.write_touchstone(path, skrf_comment=False, form="ri")


# ------------------------------------------------------------------- main --
def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "channel"), help="output folder")
    a = ap.parse_args(argv)
    for subckt, stem in CHANNELS:
        lib = os.path.join(ROOT, "channel", f"{stem}.spice")
        folder = os.path.join(a.out, stem)
        path = os.path.join(a.out, f"{stem}.s4p")
        if os.path.exists(path):
            os.remove(path)                       # no stale file if the runs fail
        try:
            f, s, version = s_parameters(lib, subckt, folder)
        except (RuntimeError, ValueError, OSError) as e:
            print(f"touchstone: {e}", file=sys.stderr)
            return 1
        deck_path = shown(os.path.join(folder, "deck.sp"))
        write(path, f, s, header(f"{stem}.s4p", subckt, lib, deck_path, SWEEPS, version, origin(), NOTE))

        # differential S21 at 1 GHz, for the log
        k = int(np.argmin(np.abs(f - 1e9)))
        sdd21 = 0.5 * (s[k, 2, 0] - s[k, 2, 1] - s[k, 3, 0] + s[k, 3, 1])
        print(f"wrote {shown(path)}, {subckt}, {f.size} points, Sdd21 {20 * np.log10(abs(sdd21)):.3f} dB at 1 GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())

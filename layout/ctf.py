#==============================================================================
# ctf.py    layout of the three-tap transversal filter
#==============================================================================
import sys
import klayout.db as db

GRID = 5


def u(x):
    return int(round(x * 1000 / GRID)) * GRID


def half(v):
    return v // (2 * GRID) * GRID


LAYERS = {
    "nwell": (64, 20),  "diff": (65, 20),  "tap": (65, 44),    "poly": (66, 20),
    "licon": (66, 44),  "li": (67, 20),    "mcon": (67, 44),   "m1": (68, 20),
    "via1": (68, 44),   "m2": (69, 20),    "via2": (69, 44),   "m3": (70, 20),
    "via3": (70, 44),   "m4": (71, 20),    "nsdm": (93, 44),   "psdm": (94, 20),
    "npc": (95, 20),    "lvtn": (125, 44), "rpm": (86, 20),    "polyres": (66, 13),
    "capm": (89, 44),   "m1pin": (68, 16), "m2pin": (69, 16),  "m3pin": (70, 16),
    "m4pin": (71, 16),
}
WIRES = ("poly", "li", "m1", "m2", "m3", "m4")

# metal widths, each landing its vias
WM1, WM2, WM3, WM4 = 260, 300, 400, 400
TRK = 440


#------ drawing ---------------------------------------------------------------
class Draw:
    def __init__(self, cell):
        self.cell = cell
        ly = cell.layout()
        self.idx = {k: ly.layer(*v) for k, v in LAYERS.items()}
        self.tags = []
        self.rails = []
        self.vext = {}
        self.mx = None
        self.my = None

    def box(self, layer, x0, y0, x1, y1, net=None):
        if self.mx is not None:
            x0, x1 = 2 * self.mx - x0, 2 * self.mx - x1
        if self.my is not None:
            y0, y1 = 2 * self.my - y0, 2 * self.my - y1
        x0, y0, x1, y1 = (int(round(v / GRID)) * GRID for v in (x0, y0, x1, y1))
        b = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.idx[layer]).insert(b)
        if net is not None and layer in WIRES:
            self.tags.append((layer, b, net))
        return b

    def cbox(self, layer, xc, yc, w, h, net=None):
        return self.box(layer, xc - w // 2, yc - h // 2, xc + w - w // 2, yc + h - h // 2, net)

    def hwire(self, layer, x0, x1, y, w, net):
        return self.box(layer, x0, y - w // 2, x1, y + w - w // 2, net)

    def vwire(self, layer, x, y0, y1, w, net):
        return self.box(layer, x - w // 2, y0, x + w - w // 2, y1, net)

    def dedupe(self, layer, space):
        """Drops cuts that overlap or crowd an earlier one; a stub from above
        and one from below may land on one track at nearly one x."""
        shapes = self.cell.shapes(self.idx[layer])
        kept, drop = [], []
        for sh in shapes.each():
            b = sh.box
            if any(b.enlarged(db.Vector(space - 1, space - 1)).overlaps(k) for k in kept
                   if abs(k.center().y - b.center().y) < 500 and abs(k.center().x - b.center().x) < 500):
                drop.append(sh)
            else:
                kept.append(b)
        for sh in drop:
            shapes.erase(sh)

    def label(self, layer, x, y, text):
        pin = {"m1": "m1pin", "m2": "m2pin", "m3": "m3pin", "m4": "m4pin"}[layer]
        if self.mx is not None:
            x = 2 * self.mx - x
        if self.my is not None:
            y = 2 * self.my - y
        self.cbox(pin, x, y, 200, 200)
        self.cell.shapes(self.idx[pin]).insert(db.Text(text, db.Trans(x, y)))

    # via stack from lo up to hi
    def via(self, x, y, lo, hi, net):
        order = ["li", "m1", "m2", "m3", "m4"]
        for a in order[order.index(lo):order.index(hi)]:
            if a == "li":
                self.cbox("li", x, y, 290, 290, net)
                self.cbox("mcon", x, y, 170, 170)
                self.cbox("m1", x, y, 260, 320, net)
            elif a == "m1":
                self.cbox("m1", x, y, 260, 320, net)
                self.cbox("via1", x, y, 150, 150)
                self.cbox("m2", x, y, 320, 300, net)
            elif a == "m2":
                self.cbox("m2", x, y, 480, 300, net)
                self.cbox("via2", x, y, 200, 200)
                self.cbox("m3", x, y, 400, 400, net)
            elif a == "m3":
                self.cbox("m3", x, y, 400, 400, net)
                self.cbox("via3", x, y, 200, 200)
                self.cbox("m4", x, y, 400, 400, net)


#------ transistor rows -------------------------------------------------------
def arrange(units):
    """Orients each unit (gate, drain, source) so that it shares its left
    column with the one before; returns the columns and the gates for Row."""
    cols, gates = [], []
    for g, d, s in units:
        if g is None:
            cols.append(None)
            continue
        if cols and cols[-1] is not None and cols[-1] in (d, s):
            right = s if cols[-1] == d else d
        else:
            if cols and cols[-1] is not None:
                cols.append(None)
            left, right = (s, d)
            cols.append(left)
        gates.append((len(cols) - 1, g))
        cols.append(right)
    return cols, gates


def row_width(units, l, cw=290):
    cols, gates = arrange(units)
    l = u(l)
    if cw + l < 540:
        cw = max(cw, 460 - l)
    x = 0
    for i, net in enumerate(cols):
        if net is None:
            x += 270
            continue
        if i > 0 and cols[i - 1] is not None:
            x += l
        x += cw
    return x


class Row:
    """A row of unit transistors on one diffusion strip, broken where two
    neighbours share no net. Source and drain columns run down in metal 1
    to the tracks below, gates up to the tracks above. A track is a y for
    a metal 2 line, or ("m1", y) for a metal 1 rail that the caller draws."""

    def __init__(self, d, kind, w, l, units, x0, y0, below, above, cw=290, flip=False, li_cols=None,
                 li_nets=()):
        self.d, self.kind, self.w, self.l = d, kind, u(w), u(l)
        self.below, self.above = below, above
        if flip:
            # mirrored, tracks above, gates below
            my = y0 + half(self.w)
            mir = lambda spec: (spec[0], 2 * my - spec[1]) if isinstance(spec, tuple) else 2 * my - spec
            below = {n: mir(v) for n, v in below.items()}
            above = {n: mir(v) for n, v in above.items()}
            y0 = 2 * my - y0 - self.w
            d.my = my
        cols, gates = arrange(units)
        w, l = self.w, self.l
        stagger = cw + l < 540
        if stagger:
            cw = max(cw, 460 - l)
        self.cw, self.pitch = cw, cw + l

        # column centres and gate edges
        x, colx = x0, []
        for i, net in enumerate(cols):
            if net is None:
                colx.append(None)
                x += 270
                continue
            if i > 0 and cols[i - 1] is not None:
                x += l
            colx.append(x + cw // 2)
            x += cw
        self.x0, self.x1, self.y0 = x0, x, y0
        self.cols, self.colx = cols, colx
        self.gates = [(colx[c] - cw // 2 + cw, g) for c, g in gates]

        # diffusion islands and implants
        start, islands = None, []
        for i, net in enumerate(cols + [None]):
            if net is not None and start is None:
                start = i
            if net is None and start is not None:
                islands.append((colx[start] - cw // 2, colx[i - 1] + cw - cw // 2))
                start = None
        self.islands = islands
        for xa, xb in islands:
            d.box("diff", xa, y0, xb, y0 + w)
        d.box("nsdm" if kind == "n" else "psdm", x0 - 125, y0 - 125, x + 125, y0 + w + 125)
        if kind == "plvt":
            d.box("lvtn", x0 - 180, y0 - 180, x + 180, y0 + w + 180)

        # source and drain columns
        nlic = max(1, (w - 120 - 170) // 340 + 1)
        span = (nlic - 1) * 340 + 170
        ly0 = y0 + (w - span) // 2
        nmc = max(1, (span + 160 - 170) // 360 + 1)
        mspan = (nmc - 1) * 360 + 170
        my0 = y0 + (w - mspan) // 2
        # Up to 2 um a column's local interconnect carries its current alone
        # and meets metal 1 under the strip, away from the other column's.
        if li_cols is None:
            li_cols = w <= 2000
        self.sd = []
        for i, net in enumerate(cols):
            if net is None:
                continue
            xc = colx[i]
            for k in range(nlic):
                d.cbox("licon", xc, ly0 + k * 340 + 85, 170, 170)
            spec = below[net]
            if li_cols or net in li_nets:
                land = y0 - 300
                d.box("li", xc - 85, land - 85, xc + 85, ly0 + span + 80, net)
                d.cbox("mcon", xc, land, 170, 170)
                top = land + 145
                if isinstance(spec, tuple):
                    d.box("m1", xc - 130, spec[1], xc + 130, top, net)
                else:
                    d.box("m1", xc - 130, min(land - 145, spec - 160), xc + 130, top, net)
                    d.cbox("via1", xc, spec, 150, 150)
            else:
                d.box("li", xc - 85, ly0 - 80, xc + 85, ly0 + span + 80, net)
                for k in range(nmc):
                    d.cbox("mcon", xc, my0 + k * 360 + 85, 170, 170)
                if isinstance(spec, tuple):
                    d.box("m1", xc - 130, spec[1], xc + 130, max(my0 + mspan + 60, y0 + w), net)
                else:
                    d.box("m1", xc - 130, min(my0 - 60, spec - 160), xc + 130, max(my0 + mspan + 60, y0 + w), net)
                    d.cbox("via1", xc, spec, 150, 150)
            self.sd.append((xc, net))

        # gates, pads and metal 1
        self.top = y0 + w
        levels = set()
        for k, (gx, net) in enumerate(self.gates):
            lvl = (k % 2) if stagger else 0
            levels.add(lvl)
            cy = y0 + w + 335 + lvl * 710
            pw = max(l, 330)
            px = gx + l // 2
            d.box("poly", gx, y0 - 130, gx + l, cy - 165, net)
            d.box("poly", px - pw // 2, cy - 165, px + pw - pw // 2, cy + 165, net)
            d.cbox("licon", px, cy, 170, 170)
            d.cbox("li", px, cy, 330, 190, net)
            spec = above.get(net)
            if not (spec is None and net == "vss" and li_cols):
                d.cbox("mcon", px, cy, 170, 170)
            if spec is None and net == "vss":
                # shorted dummy, tied to vss
                cxs = [x for x, n in zip(colx, cols) if n == "vss" and abs(x - px) <= l // 2 + cw]
                xa = min(cxs + [px]) - 130
                xb = max(cxs + [px]) + 130
                if li_cols:
                    d.box("li", xa + 45, ly0 + span - 100, xb - 45, cy + 95, net)
                else:
                    d.box("m1", xa, y0 + w - 200, xb, cy + 175, net)
            elif isinstance(spec, tuple):
                d.box("m1", px - 130, cy - 145, px + 130, spec[1], net)
            else:
                d.box("m1", px - 130, min(cy - 145, spec - 160), px + 130, max(cy + 175, spec + 160), net)
                d.cbox("via1", px, spec, 150, 150)
            self.top = max(self.top, cy + 185)

        # one nitride cut a pad level, since pads closer than 0.27 um must merge
        for lvl in levels:
            cy = y0 + w + 335 + lvl * 710
            d.box("npc", self.gates[0][0] + l // 2 - 185, cy - 185, self.gates[-1][0] + l // 2 + 185, cy + 185)

        # metal 2 tracks of the row
        used = set(c for c in cols if c) | set(g for _, g in self.gates)
        for net, spec in list(below.items()) + list(above.items()):
            if net in used and not isinstance(spec, tuple):
                d.hwire("m2", x0 - 200, x + 200, spec, WM2, net)
        if flip:
            self.top = 2 * d.my - self.top
            d.my = None


def tap_strip(d, kind, x0, x1, y, net):
    """Substrate (p) or well (n) tap along x at height y, in metal 1; the
    diffusion stops 0.4 um inside the span so that strips meet in metal only."""
    d.rails.append((x0, x1, y, net))
    m0, m1 = x0 + 150, x1 - 150
    x0, x1 = x0 + 400, x1 - 400
    d.box("tap", x0, y - 145, x1, y + 145)
    d.box("psdm" if kind == "p" else "nsdm", x0 - 125, y - 270, x1 + 125, y + 270)
    n = (x1 - x0 - 240 - 170) // 340 + 1
    xs = x0 + (x1 - x0 - (n - 1) * 340 - 170) // 2
    for k in range(n):
        d.box("licon", xs + k * 340, y - 85, xs + k * 340 + 170, y + 85)
    d.box("li", m0, y - 85, m1, y + 85, net)
    n2 = (x1 - x0 - 200 - 170) // 360 + 1
    xs2 = x0 + (x1 - x0 - (n2 - 1) * 360 - 170) // 2
    for k in range(n2):
        d.box("mcon", xs2 + k * 360, y - 85, xs2 + k * 360 + 170, y + 85)
    d.box("m1", m0, y - 145, m1, y + 145, net)


#------ passive devices -------------------------------------------------------
def resistor(d, x, y, w, l, net_bot, net_top, npc=True):
    """res_high_po body from (x, y) upward, width w and length l in um, heads
    of 2.08 um with slot contacts. Returns the heads' via1 points."""
    w, l = u(w), u(l)
    d.box("polyres", x, y, x + w, y + l)
    d.box("poly", x, y - 2080, x + w, y + l + 2080)
    if npc:
        d.box("npc", x - 95, y - 2175, x + w + 95, y + l + 2175)
    ns = max(1, (w - 160 - 190) // 710 + 1)
    sx = x + (w - (ns - 1) * 710 - 190) // 2
    pins = []
    for net, ya, yb in ((net_bot, y - 2000, y), (net_top, y + l, y + l + 2000)):
        for k in range(ns):
            d.box("licon", sx + k * 710, ya, sx + k * 710 + 190, yb)
        d.box("li", x, ya - 80, x + w, yb + 80, net)
        mx = x + w // 2
        for k in range(5):
            d.cbox("mcon", mx, ya + 160 + k * 360 + 85, 170, 170)
        d.box("m1", mx - max(130, w // 2 - 50), ya + 100, mx + max(130, w // 2 - 50), yb - 100, net)
        pins.append((mx, (ya + yb) // 2, net))
    return pins


def mim(d, x, y, w, l, net_top):
    """cap_mim_m3_1 top plate w by l um at (x, y), contacted by one row of
    via3 along its top edge under a metal 4 strip: metal 4 over the plate
    would add its overlap with the bottom plate to the node. The caller
    draws the metal 3 bottom plate around it. Returns the strip's centre y."""
    w, l = u(w), u(l)
    d.box("capm", x, y, x + w, y + l)
    n = max(1, (w - 280 - 200) // 400 + 1)
    vx = x + half(w - (n - 1) * 400 - 200)
    vy = y + l - 140 - 200
    for i in range(n):
        d.box("via3", vx + i * 400, vy, vx + i * 400 + 200, vy + 200)
    d.box("m4", vx - 65, vy - 65, vx + (n - 1) * 400 + 265, vy + 265, net_top)
    return vy + 100


def vtap(d, kind, x, y0, y1, net):
    """Tap strip along y at x, in metal 1."""
    d.box("tap", x - 145, y0, x + 145, y1)
    d.box("psdm" if kind == "p" else "nsdm", x - 270, y0 - 125, x + 270, y1 + 125)
    n = (y1 - y0 - 240 - 170) // 340 + 1
    ys = y0 + (y1 - y0 - (n - 1) * 340 - 170) // 2
    for k in range(n):
        d.box("licon", x - 85, ys + k * 340, x + 85, ys + k * 340 + 170)
    d.box("li", x - 85, y0, x + 85, y1, net)
    n2 = (y1 - y0 - 200 - 170) // 360 + 1
    ys2 = y0 + (y1 - y0 - (n2 - 1) * 360 - 170) // 2
    for k in range(n2):
        d.box("mcon", x - 85, ys2 + k * 360, x + 85, ys2 + k * 360 + 170)
    d.box("m1", x - 130, y0, x + 130, y1, net)


#------ netlist ---------------------------------------------------------------
def read_netlist(path):
    """Devices of the filter's netlist: name -> (nets, model, w, l, m)."""
    devs = {}
    for line in open(path):
        if not line.startswith("X"):
            continue
        f = line.split()
        i = next(k for k, t in enumerate(f) if t.startswith("sky130"))
        p = dict(t.split("=") for t in f[i + 1:] if "=" in t)
        model = f[i]
        if model.startswith("sky130_fd_pr__res_high_po_"):
            p["w"] = model[-4:].replace("p", ".")
        devs[f[0]] = (f[1:i], model, float(p.get("w", 0)), float(p.get("l", 0)), int(p.get("m", 1)))
    return devs


#------ self-check ------------------------------------------------------------
def check(cell, tags):
    """Extracts the drawn wiring and compares it with the nets each shape was
    drawn for: two nets in one piece are a short, one net in two an open."""
    ly = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    lay = {k: l2n.make_layer(ly.layer(*LAYERS[k]), k) for k in
           ("poly", "polyres", "licon", "li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "capm", "diff")}
    poly = lay["poly"] - lay["polyres"]
    licon = lay["licon"] - lay["diff"]
    v3m3 = lay["via3"] - lay["capm"]
    v3cap = lay["via3"] & lay["capm"]
    for name, r in (("polyc", poly), ("liconp", licon), ("v3m3", v3m3), ("v3cap", v3cap)):
        l2n.register(r, name)
    chain = [(poly, licon), (licon, lay["li"]), (lay["li"], lay["mcon"]), (lay["mcon"], lay["m1"]),
             (lay["m1"], lay["via1"]), (lay["via1"], lay["m2"]), (lay["m2"], lay["via2"]),
             (lay["via2"], lay["m3"]), (lay["m3"], v3m3), (v3m3, lay["m4"]), (v3cap, lay["m4"]),
             (v3cap, lay["capm"])]
    for r in (poly, licon, v3m3, v3cap, lay["li"], lay["mcon"], lay["m1"], lay["via1"], lay["m2"],
              lay["via2"], lay["m3"], lay["m4"], lay["capm"]):
        l2n.connect(r)
    for a, b in chain:
        l2n.connect(a, b)
    l2n.extract_netlist()
    region = {"poly": poly, "li": lay["li"], "m1": lay["m1"], "m2": lay["m2"], "m3": lay["m3"], "m4": lay["m4"]}
    owner, pieces = {}, {}
    for layer, box, net in tags:
        n = l2n.probe_net(region[layer], box.center())
        if n is None:
            continue
        key = n.cluster_id
        owner.setdefault(key, {}).setdefault(net, (layer, box))
        pieces.setdefault(net, {}).setdefault(key, (layer, box))
    shorts = {k: v for k, v in owner.items() if len(v) > 1}
    opens = {k: v for k, v in pieces.items() if len(v) > 1}
    for k, v in shorts.items():
        print("short:", ", ".join(f"{n} ({l} {b})" for n, (l, b) in v.items()))
    for n, v in opens.items():
        print("open:", n, " | ".join(f"{l} {b}" for (l, b) in v.values()))
    return len(shorts), len(opens)




#------ floorplan constants ---------------------------------------------------
SW = 32000        # section pitch, set by section 1's capacitors and the channel
CH = 900          # s-node lines either side of the channel's vss shield
HALO = 1340       # capm to unrelated metal 3


def dev(devs, name):
    """nets, w, l and m of one device."""
    nets, model, w, l, m = devs[name]
    return nets, w, l, m


def section_levels(devs, yb):
    """Heights shared by the four sections, from the bottom of the capacitor
    band at yb upward."""
    L = {}
    hf = max(u(devs[f"XC{k}{t}p"][2]) for k in range(1, 5) for t in "fx") + 280
    hb = max(u(devs[f"XC{k}{j}p"][2]) for k in range(1, 5) for j in range(3)) + 280
    L["fixed"] = yb + hf // 2
    L["fixed_h"] = hf
    L["band"] = yb + hf + 1200 + hb // 2
    L["band_h"] = hb
    top = yb + hf + 1200 + hb

    # band-capacitor switches
    L["d_rail"] = top + 1000
    L["d_c"] = [L["d_rail"] + 800 + i * TRK for i in range(3)]
    L["d_y0"] = L["d_c"][-1] + 500
    L["d_g"] = [L["d_y0"] + 2000 + 335 + 710 + i * TRK for i in range(3)]

    # loads, pairs and tails
    L["c_rail"] = L["d_g"][-1] + 800
    L["c_y0"] = L["c_rail"] + 4300
    L["c_b"] = {n: L["c_y0"] - 500 - i * TRK
                for i, n in enumerate(("s_p", None, "s_n", None, "x_p", "x_n", "x_m", "vdd")) if n}
    t0 = L["c_y0"] + 6500 + 335
    L["c_t"] = {n: t0 + i * TRK for i, n in enumerate(("vbp", "vbn", None, "i_p", None, None, "i_n")) if n}

    # degeneration and band legs
    L["r_b"] = L["c_t"]["i_n"] + 800
    L["r_y0"] = L["r_b"] + 2080 + 700
    lmax = max(u(devs[f"XR{k}{t}p"][3]) for k in range(1, 5) for t in ("", "b0", "b1", "b2"))
    rt = L["r_y0"] + lmax + 2080 + 700
    L["r_t"] = {n: rt + i * TRK for i, n in enumerate(("x_m", "g0p", "g0n", "g1p", "g1n", "g2p", "g2n"))}

    # band-leg switches
    L["a_y0"] = L["r_t"]["g2n"] + 500
    L["a_g"] = [L["a_y0"] + 6000 + 335 + 710 + i * TRK for i in range(3)]
    L["a_rail"] = L["a_g"][-1] + 800
    L["top"] = L["a_rail"] + 500
    return L


def section(d, devs, k, xs, L):
    """Delay section k between xs and xs + SW."""
    sp, sn = f"s{k}p", f"s{k}n"
    ip, inn = ("in_p", "in_n") if k == 1 else (f"s{k-1}p", f"s{k-1}n")
    xp, xn, xm = f"x{k}p", f"x{k}n", f"x{k}m"
    xc = xs + SW // 2
    net = {"s_p": sp, "s_n": sn, "x_p": xp, "x_n": xn, "x_m": xm, "vdd": "vdd",
           "vbp": "vbp", "vbn": "vbn", "i_p": ip, "i_n": inn}
    out = {}

    # capacitor band, p half then mirror
    for side in "pn":
        d.mx = None if side == "p" else xc
        snet = sp if side == "p" else sn
        chx = xc - CH
        cf, cx = u(devs[f"XC{k}f{side}"][2]), u(devs[f"XC{k}x{side}"][2])
        yt = L["fixed"] + half(L["fixed_h"]) - 140
        x0 = xs + 440
        ys = mim(d, x0, yt - cf, cf / 1000, cf / 1000, snet)
        mim(d, x0 + cf + 840, yt - cx, cx / 1000, cx / 1000, snet)
        d.box("m3", xs - 300, yt + 140 - L["fixed_h"], x0 + cf + 840 + cx + 140, yt + 140, "vss")
        d.hwire("m4", x0 + 200, chx, ys, 330, snet)
        d.via(chx, ys, "m3", "m4", snet)

        yc = L["band"]
        ybt = yc + half(L["band_h"]) - 140
        bx = xs + 300 + HALO
        for j in (2, 1, 0):
            c = u(devs[f"XC{k}{j}{side}"][2])
            cnet = f"c{k}{j}{side}"
            ys = mim(d, bx, ybt - c, c / 1000, c / 1000, snet)
            d.box("m3", bx - 140, ybt - c - 140, bx + c + 140, ybt + 140, cnet)
            sx = bx + half(c)
            d.vwire("m3", sx, ybt - half(c), L["d_c"][j] + 200, WM3, cnet)
            d.via(sx, L["d_c"][j], "m2", "m3", cnet)
            d.hwire("m2", xs + 1000, xc - 500, L["d_c"][j], WM2, cnet)
            bx += c + 280 + 1200
        d.hwire("m4", xs + 300 + HALO + 200, chx, ys, 330, snet)
        d.via(chx, ys, "m3", "m4", snet)

        below = {f"c{k}{j}{side}": L["d_c"][j] for j in range(3)}
        below["vss"] = ("m1", L["d_rail"])
        above = {f"bb{j}": L["d_g"][j] for j in range(3)}
        wa = Row(d, "n", devs[f"XW{k}1{side}"][2], 0.15,
                 [("bb1", "vss", f"c{k}1{side}"), ("bb2", f"c{k}2{side}", "vss")],
                 xs + 3000, L["d_y0"], below, above)
        Row(d, "n", devs[f"XW{k}0{side}"][2], 0.15, [("bb0", "vss", f"c{k}0{side}")],
            wa.x1 + 1200, L["d_y0"], below, above)
    d.mx = None

    # loads, pairs and tails
    y0 = L["c_y0"]
    below = {net[n]: y for n, y in L["c_b"].items()}
    above = {net[n]: y for n, y in L["c_t"].items()}
    below["vss"] = ("m1", L["c_rail"])
    _, wp, lp, mp = dev(devs, f"XM{k}p")
    a, b = (ip, sn, xp), (inn, sp, xn)
    pairs = Row(d, "n", wp, lp, [a] * (mp // 2) + [b] * mp + [a] * (mp // 2), xs + 1500, y0, below, above,
                li_nets=(sp, sn))
    _, wl, ll, _ = dev(devs, f"XL{k}p")
    loads = Row(d, "plvt", wl, ll, [("vbp", "vdd", sp), ("vbp", sn, "vdd")], pairs.x1 + 2000, y0, below, above)
    tx = loads.x1 + 270 + 145
    vtap(d, "n", tx, y0, y0 + loads.w, "vdd")
    d.vwire("m1", tx, L["c_b"]["vdd"] - 160, y0 + 200, 260, "vdd")
    d.cbox("via1", tx, L["c_b"]["vdd"], 150, 150)
    d.box("nwell", loads.x0 - 180, y0 - 400, tx + 145 + 180, y0 + loads.w + 400)
    _, wt, lt, _ = dev(devs, f"XT{k}p")
    tails = Row(d, "n", wt, lt, [("vbn", "vss", xp), ("vbn", xn, "vss"), ("vbn", xm, "vss")],
                tx + 145 + 180 + 1200, y0, below, above)
    for n, yy in L["c_b"].items():
        if n in ("s_p", "s_n"):
            d.hwire("m2", pairs.x0 - 200, xc + CH + 300, yy, WM2, net[n])
        else:
            d.hwire("m2", xs + 700, xs + SW - 700, yy, WM2, net[n])
    out["pairs"] = (pairs.x0, pairs.x1)

    # degeneration and band legs
    rb, rt = L["r_b"], L["r_t"]
    order = [("b2", "g2"), ("b1", "g1"), ("b0", "g0"), ("", "x_m")]
    cols = {}
    for side in "pn":
        x = xc - 600
        for name, top in reversed(order):
            nets_, w, l, m = dev(devs, f"XR{k}{name}{side}")
            wd = u(w)
            rx = x - wd if side == "p" else 2 * xc - x
            tnet = xm if top == "x_m" else f"x{k}{top}{side}"
            bnet = xp if side == "p" else xn
            pins = resistor(d, rx, L["r_y0"], w, l, bnet, tnet)
            cx_ = rx + wd // 2
            d.vwire("m1", cx_, rb - 160, pins[0][1], 260, bnet)
            d.cbox("via1", cx_, rb, 150, 150)
            ty = rt["x_m"] if top == "x_m" else rt[top + side]
            d.vwire("m1", cx_, pins[1][1], ty + 160, 260, tnet)
            d.cbox("via1", cx_, ty, 150, 150)
            cols[(name, side)] = cx_
            x -= wd + 600
    lo, hi = cols[("b2", "p")], cols[("b2", "n")]
    ltop = max(u(devs[f"XR{k}{t}p"][3]) for t in ("", "b0", "b1", "b2"))
    wide = max(u(devs[f"XR{k}b2p"][2]), 1000)
    d.box("rpm", lo - wide // 2 - 400, L["r_y0"] - 2280, hi + wide // 2 + 400, L["r_y0"] + ltop + 2280)
    d.box("psdm", lo - wide // 2 - 400, L["r_y0"] - 2280, hi + wide // 2 + 400, L["r_y0"] + ltop + 2280)
    d.hwire("m2", lo - 300, cols[("", "p")] + 300, rb, WM2, xp)
    d.hwire("m2", cols[("", "n")] - 300, hi + 300, rb, WM2, xn)
    d.hwire("m2", cols[("", "p")] - 300, cols[("", "n")] + 300, rt["x_m"], WM2, xm)
    out["res"] = (lo, hi, cols)

    # band-leg switches
    units = [(f"band{j}", f"x{k}g{j}n", f"x{k}g{j}p") for j in range(3)]
    below = {f"x{k}g{j}{s}": rt[f"g{j}{s}"] for j in range(3) for s in "pn"}
    above = {f"band{j}": L["a_g"][j] for j in range(3)}
    sw = Row(d, "n", devs[f"XS{k}b0"][2], 0.15, units, xs + 1500, L["a_y0"], below, above)
    for j in range(3):
        for s in "pn":
            n = f"x{k}g{j}{s}"
            xsw = [x for x, nn in sw.sd if nn == n][0]
            xr = cols[(f"b{j}", s)]
            d.hwire("m2", min(xsw, xr) - 300, max(xsw, xr) + 300, rt[f"g{j}{s}"], WM2, n)

    # x-node verticals to the tails
    for n, x, y1, y2 in ((xp, cols[("b2", "p")], rb, L["c_b"]["x_p"]),
                         (xn, cols[("b2", "n")], rb, L["c_b"]["x_n"]),
                         (xm, xc - 2000, rt["x_m"], L["c_b"]["x_m"])):
        d.vwire("m3", x, y2, y1, WM3, n)
        d.via(x, y1, "m2", "m3", n)
        d.via(x, y2, "m2", "m3", n)
    d.hwire("m2", xc - 2300, cols[("", "n")] + 300, rt["x_m"], WM2, xm)

    # s-node lines and their shield
    out["xc"] = xc
    return out


#------ tap arrays ------------------------------------------------------------
BREAK = (None, None, None)


def runs(n):
    """Order of n p-side and n n-side units in runs that share their drains:
    p n p for a quarter, a half and a quarter of the bit, so that both sides
    have the same count of drains and one centroid; a bit of two slices side
    by side."""
    if n <= 2:
        return [("p", n), ("n", n)]
    return [("p", n // 2), ("n", n), ("p", n // 2)]


def pair_units(bits):
    """bits: list of (n, p unit, n unit); a break after every run."""
    units = []
    for n, up, un in bits:
        for side, c in runs(n):
            units += [up if side == "p" else un] * c + [BREAK]
    return units[:-1]


class Stack:
    """Rows stacked downward from y: gate tracks, devices, source and drain
    tracks, then a substrate tap."""

    def __init__(self, d, x0, x1, y):
        self.d, self.x0, self.x1, self.y = d, x0, x1, y

    def row(self, kind, w, l, units, x, gates, sds, rail="vss", gap=0, li_nets=()):
        w = u(w)
        tg = {n: self.y - 300 - i * TRK for i, n in enumerate(gates)}
        lowest = self.y - 300 - (len(gates) - 1) * TRK
        stagger = 290 + u(l) < 540
        y0 = lowest - 335 - w - (710 if stagger else 0)
        ts = {n: y0 - 500 - i * TRK for i, n in enumerate(sds) if n}
        yr = y0 - 500 - (len(sds) - 1) * TRK - 700 if sds else y0 - 700
        below = dict(ts)
        if rail:
            below[rail] = ("m1", yr)
        r = Row(self.d, kind, w / 1000, l, units, x, y0, below, {n: y for n, y in tg.items() if n}, li_nets=li_nets)
        if rail:
            tap_strip(self.d, "p" if kind == "n" else "n", self.x0, self.x1, yr, rail)
        if kind != "n":
            self.d.box("nwell", self.x0, yr - 450, self.x1, y0 + w + 300)
            if w > 8000:
                for tx in (r.x0 - 270 - 145, r.x1 + 270 + 145):
                    vtap(self.d, "n", tx, y0, y0 + w, rail)
                    self.d.vwire("m1", tx, yr, y0 + 200, 260, rail)
        self.y = yr - 300 - gap
        r.tg, r.ts, r.yr = tg, ts, yr
        return r


def res_row(d, x, y, items, bot, top, w_gap=400):
    """Resistors side by side from x, bodies from y up; items are (w, l,
    bottom net, top net). Returns the heads' x and the row's extent."""
    xs, xstart = [], x
    ltop = max(u(l) for _, l, _, _ in items)
    for w, l, nb, nt in items:
        wd = u(w)
        pins = resistor(d, x, y, w, l, nb, nt, npc=False)
        cx = x + half(wd)
        d.vwire("m1", cx, bot[nb] - 160, pins[0][1], 260, nb)
        d.cbox("via1", cx, bot[nb], 150, 150)
        d.vwire("m1", cx, pins[1][1], top[nt] + 160, 260, nt)
        d.cbox("via1", cx, top[nt], 150, 150)
        xs.append((cx, nb, nt))
        x += wd + w_gap
    x1 = x - w_gap
    d.box("npc", xstart - 95, y - 2175, x1 + 95, y + ltop + 2175)
    d.box("rpm", xstart - 400, y - 2280, x1 + 400, y + ltop + 2280)
    d.box("psdm", xstart - 400, y - 2280, x1 + 400, y + ltop + 2280)
    return xs, x1


def verticals(d, tracks, free, ybottom, vx=None):
    """One metal 3 line a net, from ybottom up to its highest track (or to
    the line it already has), with a via on each of its tracks; tracks are
    (net, y, x0, x1) and are drawn out to the line. New lines take x from
    free."""
    where = {}
    for n, yy, a, b in tracks:
        where.setdefault(n, []).append((yy, a, b))
    vx = dict(vx or {})
    order = sorted(where, key=lambda n: -max(t[0] for t in where[n]))
    free = [x for x in free if x not in vx.values()]
    for n in order:
        if n not in vx:
            vx[n] = free.pop(0)
        x = vx[n]
        top = max(t[0] for t in where[n]) + 200
        if (n, x) in d.vext:
            top = max(top, d.vext[(n, x)][0] + 200)
        d.vwire("m3", x, ybottom, top, WM3, n)
        lo, hi = d.vext.get((n, x), (ybottom, top))
        d.vext[(n, x)] = (min(lo, ybottom), max(hi, top))
        for yy, a, b in where[n]:
            d.via(x, yy, "m2", "m3", n)
            d.hwire("m2", min(a, x - 300), max(b, x + 300), yy, WM2, n)
    return vx


def res_tracks(d, x, ytop, items):
    """A resistor row under ytop: n ends' tracks above, p ends' below.
    Returns its tracks as (net, y, x0, x1) and the y under it."""
    rl = max(u(it[1]) for it in items)
    tops, bots = [], []
    for it in items:
        tops += [it[3]] if it[3] not in tops else []
        bots += [it[2]] if it[2] not in bots else []
    yt = {n: ytop - 300 - i * TRK for i, n in enumerate(tops)}
    ry0 = ytop - 300 - (len(tops) - 1) * TRK - 700 - 2080 - rl
    yb = {n: ry0 - 2080 - 700 - i * TRK for i, n in enumerate(bots)}
    xr, x1 = res_row(d, x, ry0, items, yb, yt)
    tracks = []
    for n, yy in list(yt.items()) + list(yb.items()):
        xx = [c for c, a, b in xr if n in (a, b)]
        tracks.append((n, yy, min(xx) - 300, max(xx) + 300))
        d.hwire("m2", min(xx) - 300, max(xx) + 300, yy, WM2, n)
    return tracks, ry0 - 2080 - 700 - (len(bots) - 1) * TRK - 500


def row_tracks(r):
    """The tracks below row r that its columns use: (net, y, x0, x1)."""
    used = set(c for c in r.cols if c)
    return [(n, yy, r.x0 - 200, r.x1 + 200) for n, yy in r.below.items()
            if n in used and not isinstance(yy, tuple)]


#------ tap current steering, tails and bit inverters -------------------------
def band(d, x0, x1, ytop, rows, gap=300, rail="vss"):
    """Rows side by side under ytop sharing track levels: rows are (kind, w,
    l, units, x, gates, sds) with gates and sds lists of nets by level, None
    for a level the row does not use; tops aligned. Returns the rows with
    their tracks, and the y under the band."""
    ng = max(len(r[5]) for r in rows)
    ns = max(len(r[6]) for r in rows)
    lowest = ytop - 300 - (ng - 1) * TRK
    top = min(lowest - 335 - (710 if 290 + u(r[2]) < 540 else 0) for r in rows)
    ybot = min(top - u(r[1]) for r in rows)
    out = []
    for kind, w, l, units, x, gates, sds in rows:
        above = {n: ytop - 300 - i * TRK for i, n in enumerate(gates) if n}
        below = {n: ybot - 500 - i * TRK for i, n in enumerate(sds) if n}
        yr = ybot - 500 - (ns - 1) * TRK - 700
        if rail:
            below[rail] = ("m1", yr)
        r = Row(d, kind, w, l, units, x, top - u(w), below, above, li_nets=("out_p", "out_n"))
        used = set(c for c in r.cols if c) | set(g for _, g in r.gates)
        r.tracks = [(n, y, r.x0 - 200, r.x1 + 200) for n, y in list(below.items()) + list(above.items())
                    if n in used and not isinstance(y, tuple)]
        out.append(r)
    yr = ybot - 500 - (ns - 1) * TRK - 700
    if rail:
        tap_strip(d, "p", x0, x1, yr, rail)
    return out, yr - 300 - gap


def steer_units(devs, t, bits):
    """Steering pairs of tap t, a strip x S t D o D t S x a side and bit,
    grouped by finger width."""
    groups = {}
    for b in bits:
        w = devs[f"Xtap{t}S{b}p"][2]
        units = groups.setdefault(w, [])
        for side in "pn":
            S, D = devs[f"Xtap{t}S{b}{side}"], devs[f"Xtap{t}D{b}{side}"]
            su = (S[0][1], S[0][2], S[0][0])
            du = (D[0][1], D[0][0], D[0][2])
            if units:
                units.append(BREAK)
            for i in range(S[4]):
                units += [su, du] if i % 2 == 0 else [du, su]
    return groups


def pair_rows(devs, prefix, bits):
    """(gate, drain, source) of each bit's p and n device of a steering pair."""
    up = {b: tuple(devs[f"{prefix}{b}p"][0][i] for i in (1, 0, 2)) for b in bits}
    un = {b: tuple(devs[f"{prefix}{b}n"][0][i] for i in (1, 0, 2)) for b in bits}
    return up, un


def dummy_rows(st, kind, w, l, seq, x0, x1, gates, extra=()):
    """Rows of units between x0 and x1 with a shorted dummy at each end."""
    per = (x1 - x0 - 1000 - 290) // (u(l) + 290) - 2
    dummy = ("vss", "vss", "vss") if kind == "n" else ("vdd", "vdd", "vdd")
    rows = []
    for i in range(0, len(seq), per):
        units = [dummy] + seq[i:i + per] + [dummy]
        nets = []
        for g, dd, ss in units:
            for n in (dd, ss):
                if n not in ("vss", "vdd") and n not in nets:
                    nets.append(n)
        width = row_width(units, l)
        rows.append(st.row(kind, w, l, units, (x0 + x1) // 2 - half(width), gates, nets + list(extra), gap=300))
    return rows


def tails(d, devs, t, x0, x1, y, vx, free, ybottom):
    """Tail units of tap t, p and n interleaved in runs of two, with a
    shorted dummy at each end of a row; rows between x0 and x1 under y."""
    bits = sorted((int(n[len(f"Xtap{t}T"):-1]) for n in devs if n.startswith(f"Xtap{t}T") and n.endswith("p")), reverse=True)
    seq = []
    for b in bits:
        tp, tn = devs[f"Xtap{t}T{b}p"], devs[f"Xtap{t}T{b}n"]
        up, un = (tp[0][1], tp[0][0], tp[0][2]), (tn[0][1], tn[0][0], tn[0][2])
        left = {"p": tp[4], "n": tn[4]}
        side = "p"
        while left["p"] or left["n"]:
            c = min(2, left[side])
            seq += [up if side == "p" else un] * c
            left[side] -= c
            side = "n" if side == "p" else "p"
    w, l = devs[f"Xtap{t}T0p"][2], devs[f"Xtap{t}T0p"][3]
    ib = devs[f"Xtap{t}T0p"][0][1]
    st = Stack(d, x0, x1, y)
    tracks = []
    for r in dummy_rows(st, "n", w, l, seq, x0, x1, [ib]):
        tracks += row_tracks(r) + [(ib, r.tg[ib], r.x0 - 200, r.x1 + 200)]
    vx = verticals(d, tracks, free, min(ybottom, st.y), vx)
    return vx, st.y


def inverters(d, devs, names, x0, x1, y, vx, free, ybottom):
    """Bit inverters: the nfets in one row, the pfets in the next, in an n-well."""
    st = Stack(d, x0, x1, y)
    tracks = []
    for kind, suffix, rail in (("n", "n", "vss"), ("p", "p", "vdd")):
        units = []
        gates = []
        sds = []
        for i, name in enumerate(names):
            nets_, model, w, l, m = devs[name + suffix]
            dd, g, ss = nets_[0], nets_[1], nets_[2]
            units.append((g, ss, dd) if i % 2 == 0 else (g, dd, ss))
            gates.append(g)
            sds.append(dd)
        width = row_width(units, 0.15)
        r = st.row(kind, devs[names[0] + suffix][2], 0.15, units, (x0 + x1) // 2 - half(width), gates, sds, rail=rail, gap=300)
        tracks += row_tracks(r)
        tracks += [(n_, yy, r.x0 - 200, r.x1 + 200) for n_, yy in r.tg.items()]
    vx = verticals(d, tracks, free, min(st.y, ybottom), vx)
    return vx, st.y


def summer(d, devs, x0, x1, y, xc):
    """The summer's bleeds with their reference under them, and its load
    resistors beside the bleeds on the same output tracks, centred on xc.
    Returns their tracks and the y below."""
    bp, bn, bd = devs["XBp"], devs["XBn"], devs["XMpbd"]
    up, un = (bp[0][1], bp[0][0], bp[0][2]), (bn[0][1], bn[0][0], bn[0][2])
    seq, left, side = [], {"p": bp[4], "n": bn[4]}, "p"
    while left["p"] or left["n"]:
        c = min(2, left[side])
        seq += [up if side == "p" else un] * c
        left[side] -= c
        side = "n" if side == "p" else "p"
    seq += [(bd[0][1], bd[0][0], bd[0][2])]
    pb = bd[0][0]
    items = [(devs[n][2], devs[n][3], devs[n][0][1], devs[n][0][0]) for n in ("XRLp", "XRLn")]
    wr = sum(u(it[0]) + 400 for it in items) - 400
    wb = row_width(seq, bp[3])
    xb = xc - half(wb + 2500 + wr)
    st = Stack(d, xb - 1500, xb + wb + 1500, y)
    r = st.row("p", bp[2], bp[3], seq, xb, [pb], [up[1], None, un[1], None, pb], rail="vdd", gap=300)
    tracks = row_tracks(r) + [(pb, r.tg[pb], r.x0 - 200, r.x1 + 200)]
    # well rail to the supply
    xv = xb + wb + 700
    d.cbox("m1", xv, r.yr, 320, 290, "vdd")
    d.cbox("via1", xv, r.yr, 150, 150)
    d.cbox("m2", xv, r.yr, 320, 300, "vdd")
    tracks.append(("vdd", r.yr, xv - 300, xv + 300))

    # loads beside the bleeds
    bot = {n: yy for n, yy in r.below.items() if n in ("out_p", "out_n")}
    ry = max(bot.values()) + 2780
    ltop = max(u(it[1]) for it in items)
    top = {items[0][3]: ry + ltop + 2780}
    xr, xr1 = res_row(d, xb + wb + 2500, ry, items, bot, top)
    for n, yy in list(bot.items()) + list(top.items()):
        xx = [c for c, a, b in xr if n in (a, b)]
        d.hwire("m2", min(xx) - 300, max(xx) + 300, yy, WM2, n)
        tracks.append((n, yy, min(xx) - 300, max(xx) + 300))
        if n in bot:
            d.hwire("m2", r.x1, min(xx), yy, WM2, n)

    st2 = Stack(d, x0, x1, st.y)
    ref, mr = devs["XMpb0"], devs["XMref"]
    seq = [(ref[0][1], ref[0][0], ref[0][2])] * ref[4] + [(mr[0][1], mr[0][0], mr[0][2])] * mr[4]
    ib = mr[0][1]
    for r in dummy_rows(st2, "n", ref[2], ref[3], seq, x0, x1, [ib]):
        tracks += row_tracks(r) + [(ib, r.tg[ib], r.x0 - 200, r.x1 + 200)]
    return tracks, st2.y


#------ top level -------------------------------------------------------------
def build(netlist, gds):
    """Draws the whole filter from its netlist and writes the GDS; returns
    the layout, its top cell and the drawing (whose tags the check reads)."""
    devs = read_netlist(netlist)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ctf")
    d = Draw(top)

    x1 = 40000
    c0 = x1 - SW
    xe = x1 + 4 * SW
    c5 = xe + 9000
    yb = 0
    L = section_levels(devs, yb)
    secs = [section(d, devs, k, x1 + (k - 1) * SW, L) for k in range(1, 5)]
    cols = {0: c0, 1: x1, 2: x1 + SW, 3: x1 + 2 * SW, 4: x1 + 3 * SW}
    xcol = {k: cols[k] + SW // 2 for k in cols}
    xch = x1 - 2200
    for key in ("d_rail", "c_rail", "a_rail"):
        tap_strip(d, "p", x1 - 1200, xe + 1200, L[key], "vss")

    def slots(k, avoid=(), lo=1300, hi=2100):
        xs = cols[k]
        return [x for x in range(xs + lo, xs + SW - hi, 700) if all(abs(x - a) > 1700 for a in avoid)]

    # lines shared by the sections
    for n, yy in (("vbp", L["c_t"]["vbp"]), ("vbn", L["c_t"]["vbn"]), ("vdd", L["c_b"]["vdd"])):
        d.hwire("m2", xch + 2000, c5, yy, WM2, n)
    for j in range(3):
        d.hwire("m2", xch + 2000, c5, L["d_g"][j], WM2, f"bb{j}")
        d.hwire("m2", xch + 2000, c5, L["a_g"][j], WM2, f"band{j}")

    # s-node channels to the next section
    for k, s in enumerate(secs, 1):
        xc = s["xc"]
        nxt = secs[k]["pairs"][0] if k < 4 else None
        for side, x, ty in (("p", xc - CH, L["c_t"]["i_p"]), ("n", xc + CH, L["c_t"]["i_n"])):
            n = f"s{k}{side}"
            top_y = ty if k < 4 else L["c_b"]["s_" + side]
            d.vwire("m3", x, yb - 2600, top_y + 200, WM3, n)
            d.via(x, L["c_b"]["s_" + side], "m2", "m3", n)
            if k < 4:
                d.via(x, ty, "m2", "m3", n)
                d.hwire("m2", x - 300, nxt + 200, ty, WM2, n)
    p0 = secs[0]["pairs"][0] + 200
    for x, n, key in ((xch - CH, "in_p", "i_p"), (xch + CH, "in_n", "i_n")):
        yy = L["c_t"][key]
        d.hwire("m2", x - 300, p0, yy, WM2, n)
        d.via(x, yy, "m2", "m3", n)
    d.label("m3", xch - CH, L["c_t"]["i_p"] - 2000, "in_p")
    d.label("m3", xch + CH, L["c_t"]["i_n"] - 2000, "in_n")

    # band C, tap 1 and the dummies
    ytop = yb - 2500
    tracks = {k: [] for k in cols}
    gtr = {k: [] for k in cols}
    st = {k: Stack(d, cols[k], cols[k] + SW, ytop) for k in (1, 2, 3, 4)}
    w1, l1 = devs["Xtap1M0p"][2], devs["Xtap1M0p"][3]
    up1, un1 = pair_rows(devs, "Xtap1M", (4, 3, 2, 1, 0))
    for bits in ((4,), (3, 2, 1, 0)):
        units = pair_units([(1 << b, up1[b], un1[b]) for b in bits])
        width = row_width(units, l1)
        sds = ["out_p", None, "out_n", None]
        for b in bits:
            sds += [up1[b][2], un1[b][2]]
        for k in (1, 2, 3):
            if k == 2:
                u_, s_ = units, sds
            else:
                dp, dn = devs[f"XDG{k}p"][0], devs[f"XDG{k}n"][0]
                u_ = pair_units([(1 << b, (dp[1], dp[0], dp[2]), (dn[1], dn[0], dn[2])) for b in bits])
                s_ = [dp[0], None, None, None, dp[2], dn[2]] + [None] * (len(sds) - 6)
            r = st[k].row("n", w1, l1, u_, xcol[k] - half(width), [f"s{k}p", None, None, f"s{k}n"], s_, gap=400)
            tracks[k] += row_tracks(r)
            gtr[k] += [(n, y, r.x0 - 200, r.x1 + 200) for n, y in r.tg.items() if n]
    for k in (1, 3):
        nets_, _, rw, rl, m = devs[f"XDGR{k}"]
        items = [(rw, rl, nets_[0], nets_[1])] * m
        width = len(items) * (u(rw) + 400) - 400
        rt, st[k].y = res_tracks(d, xcol[k] - half(width), st[k].y, items)
        tracks[k] += rt
    dp, dn = devs["XDSp"], devs["XDSn"]
    a_, b_ = (dp[0][1], dp[0][0], dp[0][2]), (dn[0][1], dn[0][0], dn[0][2])
    dsu = [a_] * (dp[4] // 2) + [b_] * dp[4] + [a_] * (dp[4] // 2)
    r = st[4].row("n", dp[2], dp[3], dsu, xcol[4] - half(row_width(dsu, dp[3])), ["s4p", None, None, "s4n"],
                  [a_[1], a_[2], b_[2]], gap=400, li_nets=("vdd",))
    tracks[4] += row_tracks(r)
    gtr[4] += [(n, y, r.x0 - 200, r.x1 + 200) for n, y in r.tg.items() if n]
    items = [(devs[n][2], devs[n][3], devs[n][0][0], devs[n][0][1]) for n in ("XDSRp", "XDSRn")]
    rt, st[4].y = res_tracks(d, xcol[4] - 2800, st[4].y, items)
    tracks[4] += [t_ for t_ in rt if t_[0] != "dsxm"]

    # channels down to the gate tracks
    for k in (1, 2, 3, 4):
        for x, n in ((xcol[k] - CH, f"s{k}p"), (xcol[k] + CH, f"s{k}n")):
            gs = [g for g in gtr[k] if g[0] == n]
            d.vwire("m3", x, min(g[1] for g in gs) - 200, yb - 2400, WM3, n)
            for g in gs:
                d.via(x, g[1], "m2", "m3", n)
                d.hwire("m2", min(x, g[2]) - 300, max(x, g[3]) + 300, g[1], WM2, n)

    # dummy nets, a line each
    vxd = {}
    for k in (1, 3, 4):
        vxd[k] = verticals(d, tracks[k], slots(k, avoid=(xcol[k],)), st[k].y)

    # output cluster under sections 2 and 3
    xk0, xk1 = cols[2], cols[3] + SW
    yk = min(st[2].y, st[3].y)
    w0, l0 = devs["Xtap0M0p"][2], devs["Xtap0M0p"][3]
    up0, un0 = pair_rows(devs, "Xtap0M", (3, 2, 1, 0))
    w2, l2 = devs["Xtap2M0p"][2], devs["Xtap2M0p"][3]
    up2, un2 = pair_rows(devs, "Xtap2M", (2, 1, 0))
    u0 = pair_units([(1 << b, up0[b], un0[b]) for b in (3, 2, 1, 0)])
    u2 = pair_units([(1 << b, up2[b], un2[b]) for b in (2, 1, 0)])
    s0 = ["out_p", None, "out_n", None] + [n for b in (3, 2, 1, 0) for n in (up0[b][2], un0[b][2])]
    s2 = ["out_p", None, "out_n", None] + [n for b in (2, 1, 0) for n in (up2[b][2], un2[b][2])]
    # Taps 0 and 2 meet at the output lines, so that their tracks stay short.
    fr2 = slots(2, avoid=(xcol[2],))
    xm = (fr2[-7] + fr2[-4]) // 2
    k1, yk = band(d, xk0, xk1, yk, [
        ("n", w0, l0, u0, xm - 600 - row_width(u0, l0), ["in_p", None, None, "in_n"], s0),
        ("n", w2, l2, u2, xm + 600, ["s4p", None, None, "s4n"], s2)])
    def steer_specs(t, x):
        bits = sorted((int(n[len(f"Xtap{t}S"):-1]) for n in devs if n.startswith(f"Xtap{t}S") and n.endswith("p")),
                      reverse=True)
        gates = [n for b in bits for n in (devs[f"Xtap{t}S{b}p"][0][1], devs[f"Xtap{t}D{b}p"][0][1])]
        sds = ["out_p", None, "out_n", None]
        sds += [n for b in bits for n in (devs[f"Xtap{t}S{b}p"][0][0], devs[f"Xtap{t}S{b}n"][0][0])]
        sds += [n for b in bits for n in (devs[f"Xtap{t}S{b}p"][0][2], devs[f"Xtap{t}S{b}n"][0][2])]
        out = []
        for w, units in sorted(steer_units(devs, t, bits).items(), reverse=True):
            out.append(("n", w, 0.15, units, x, gates, sds))
            x += row_width(units, 0.15) + 800
        return out, x - 800
    specs, xr = steer_specs(1, 0)
    specs, xr = steer_specs(1, xm - half(xr))
    k2a, yk = band(d, xk0, xk1, yk, specs)
    specs0, xr = steer_specs(0, 0)
    specs0, _ = steer_specs(0, xm - 600 - xr)
    specs2, _ = steer_specs(2, xm + 600)
    k2b, yk = band(d, xk0, xk1, yk, specs0 + specs2)
    k3, yk = summer(d, devs, xk0, xk1, yk, xm)
    t1 = [(w, l, nt[0], nt[1]) for b in (4, 3, 2, 1, 0) for nt, _, w, l, m in [devs[f"Xtap1R{b}"]] for i in range(m)]
    t2 = [(w, l, nt[0], nt[1]) for b in (2, 1, 0) for nt, _, w, l, m in [devs[f"Xtap2R{b}"]] for i in range(m)]
    rt1, ya = res_tracks(d, xk0 + 2500, yk, t1)
    rt2, yb2 = res_tracks(d, xk1 - 2500 - (len(t2) * 900 - 400), yk, t2)
    yk = min(ya, yb2)

    # tap 0's degeneration and capacitors
    t0 = [(w, l, nt[0], nt[1]) for b in (3, 2, 1, 0) for nt, _, w, l, m in [devs[f"Xtap0R{b}"]] for i in range(m)]
    rt0, y0 = res_tracks(d, c0 + 8600, ytop, t0)

    # inputs down to tap 0
    for x, n in ((xch - CH, "in_p"), (xch + CH, "in_n")):
        g = [t_ for t_ in k1[0].tracks if t_[0] == n][0]
        d.vwire("m3", x, g[1] - 200, L["c_t"]["i_p" if n == "in_p" else "i_n"] + 200, WM3, n)
        d.via(x, g[1], "m2", "m3", n)
        d.hwire("m2", x - 300, g[3], g[1], WM2, n)

    # section 4 down to tap 2
    for x, n in ((xcol[4] - CH, "s4p"), (xcol[4] + CH, "s4n")):
        g = [t_ for t_ in k1[1].tracks if t_[0] == n][0]
        d.vwire("m3", x, g[1] - 200, ytop, WM3, n)
        d.via(x, g[1], "m2", "m3", n)
        d.hwire("m2", g[2], x + 300, g[1], WM2, n)

    # cluster verticals by column
    outs = [t_ for r in k1 + k2a + k2b for t_ in r.tracks if t_[0] in ("out_p", "out_n")]
    outs += [t_ for t_ in tracks[2] + k3 if t_[0] in ("out_p", "out_n")]
    vout = verticals(d, outs, [], yk, {"out_p": fr2[-7], "out_n": fr2[-4]})
    clear = lambda xs_: [x for x in xs_ if min(abs(x - v) for v in vout.values()) > 1500]
    tr1 = [t_ for t_ in tracks[2] + rt1 + [t_ for r in k2a for t_ in r.tracks] if t_[0].startswith("tap1")]
    tr1 += [t_ for t_ in k3 if t_[0] not in ("out_p", "out_n")]
    x1n = sorted(set(t_[0] for t_ in tr1 if t_[0].startswith("tap1x")))
    fr1 = clear(fr2)
    vx1 = verticals(d, tr1, clear([x for x in fr2 + slots(3) if x not in fr1[:len(x1n)] and x < xk1 - 14000]),
                    yk, dict(zip(x1n, fr1)))
    tr0 = [t_ for r in k1[:1] + k2b[:len(specs0)] for t_ in r.tracks if t_[0].startswith("tap0")] + rt0
    x0n = sorted(set(t_[0] for t_ in tr0 if t_[0].startswith("tap0x")))
    vx0 = verticals(d, tr0, slots(1, avoid=(xcol[1],)), yk, dict(zip(x0n, range(c0 + 1300, c0 + 8000, 700))))
    tr2 = [t_ for r in k1[1:] + k2b[len(specs0):] for t_ in r.tracks if t_[0].startswith("tap2")] + rt2
    used = set(vx1.values())
    vx2 = verticals(d, tr2, slots(4, avoid=(xcol[4],)), yk, {})
    tap0_caps(d, devs, c0 + 8600, y0 - 300, vx0)
    yk = min(yk, min(lo for (n, x), (lo, hi) in d.vext.items()))
    for n in ("out_p", "out_n"):
        t_ = [t_ for t_ in k3 if t_[0] == n][0]
        d.label("m2", t_[2] + 500, t_[1], n)
    return finish(d, devs, L, cols, xch, xe, c5, yk, {0: vx0, 1: vx1, 2: vx2}, vxd, ly, top, gds)


def finish(d, devs, L, cols, xch, xe, c5, yk, vxt, vxd, ly, top, gds):
    """Tails, bit inverters, supplies, the bias line and the ports."""
    c0, x1 = cols[0], cols[1]
    yb = 0

    def slots(k, lo=1300, hi=2100):
        return list(range(cols[k] + lo, cols[k] + SW - hi, 700))

    # tails and bit inverters
    spans = {0: (0, 1), 1: (2, 3), 2: (4, 4)}
    ybot = {}
    for t, (ka, kb) in spans.items():
        y = yk - 1000
        free = [x for x in slots(ka) + slots(kb) if x not in vxt[t].values()]
        vxt[t], y = tails(d, devs, t, cols[ka], cols[kb] + SW, y, vxt[t], free, y)
        names = [f"Xtap{t}I{b}" for b in sorted((int(n[len(f"Xtap{t}I"):-1]) for n in devs
                 if n.startswith(f"Xtap{t}I") and n.endswith("p")), reverse=True)]
        free = [x for x in slots(ka) + slots(kb) if x not in vxt[t].values()]
        vxt[t], ybot[t] = inverters(d, devs, names, cols[ka], cols[kb] + SW, y - 600, vxt[t], free, y)
    ylow = min(ybot.values()) - 1500

    # bit inputs and the bias line
    yib = ylow - 1000
    d.hwire("m4", c0 + 400, xe - 400, yib, 600, "ibias")
    d.label("m4", c0 + 1000, yib, "ibias")
    for t, v in vxt.items():
        for n, x in v.items():
            if n == "ibias":
                d.vwire("m3", x, yib - 300, d.vext[("ibias", x)][1], WM3, "ibias")
                d.via(x, yib, "m3", "m4", "ibias")
    ybottom = yib - 2500
    for t, v in vxt.items():
        for n, x in v.items():
            if n.startswith(f"tap{t}_"):
                d.vwire("m3", x, ybottom, d.vext[(n, x)][1], WM3, n)
                d.label("m3", x, ybottom + 300, n)

    # band-bit inverters
    names = ["XIb0", "XIb1", "XIb2"]
    gl = [(f"band{j}", L["a_g"][j], xe + 500, c5) for j in range(3)]
    gl += [(f"bb{j}", L["d_g"][j], xe + 500, c5) for j in range(3)]
    vxb, _ = inverters(d, devs, names, xe, c5, L["d_rail"] - 1200, {}, list(range(xe + 1900, xe + 6300, 700)), yb)
    verticals(d, gl, [], yb, vxb)

    # vdd risers at the column edges
    risers = [xe + 7000] + [cols[k] + SW - 1400 for k in cols if k]
    d.hwire("m4", c0, xe + 7400, ybottom + 1200, 800, "vdd")
    for x in risers:
        y_hi = L["c_b"]["vdd"] if x > xe else yb - 2500
        d.vwire("m3", x, ybottom, y_hi + 300, WM3, "vdd")
        d.via(x, ybottom + 1200, "m3", "m4", "vdd")
    for (n, x), (lo, hi) in list(d.vext.items()):
        if n == "vdd" and x not in risers:
            xr = min((r for r in risers[1:] if r > x), default=risers[-1])
            d.via(x, lo + 200, "m3", "m4", "vdd")
            d.hwire("m4", x, xr, lo + 200, 400, "vdd")
            d.via(xr, lo + 200, "m3", "m4", "vdd")
    d.via(xe + 7000, L["c_b"]["vdd"], "m2", "m3", "vdd")
    d.label("m2", xch + 2600, L["c_b"]["vdd"], "vdd")

    # vss spines at the column edges
    spines = [c0 + k * SW for k in range(6)]
    for x in spines:
        d.vwire("m3", x, ybottom, L["a_rail"] + 300, 600, "vss")
    d.label("m3", spines[1], L["a_rail"], "vss")
    for x0r, x1r, yr, net in d.rails:
        for x in (spines if net == "vss" else risers):
            xv = x if x0r < x < x1r else x + 500 if x == x0r else x - 500 if x == x1r else None
            if xv is None:
                continue
            d.cbox("m1", xv, yr, 320, 290, net)
            d.cbox("via1", xv, yr, 150, 150)
            d.cbox("m2", xv, yr, 320, 300, net)
            d.via(xv, yr, "m2", "m3", net)
            if xv != x:
                d.hwire("m3", min(x, xv), max(x, xv), yr, 400, net)

    # ports on the bias and band tracks
    for n, yy in (("vbp", L["c_t"]["vbp"]), ("vbn", L["c_t"]["vbn"])):
        d.label("m2", xch + 2600, yy, n)
    for j in range(3):
        d.label("m2", xch + 2600, L["a_g"][j], f"band{j}")

    d.dedupe("via1", 170)
    ly.write(gds)
    return ly, top, d


def tap0_caps(d, devs, x0, ycap, vx):
    """Tap 0's crossed capacitors, a plate a bit and side, stacked down from
    ycap with their lines on the left; both plates join them in metal 4."""
    y = ycap
    for b in (3, 2, 1, 0):
        for side in "ab":
            nets_, _, cw, cl, m = devs[f"Xtap0C{b}{side}"]
            top, bot = nets_
            c = u(cw)
            ncol = min(m, 4)
            nrow = (m + ncol - 1) // ncol
            xr = x0 + ncol * (c + 840) - 840
            yt = y - 140
            for j in range(nrow):
                ys = None
                for i in range(ncol):
                    if j * ncol + i < m:
                        ys = mim(d, x0 + i * (c + 840), yt - c - j * (c + 840), cw, cl, top)
                d.hwire("m4", vx[top], xr - 200, ys, 330, top)
                d.via(vx[top], ys, "m3", "m4", top)
            yl = yt - nrow * (c + 840) + 840
            d.box("m3", x0 - 1000, yl - 140, xr + 140, yt + 140, bot)
            yv = yl + 300
            d.via(x0 - 600, yv, "m3", "m4", bot)
            d.hwire("m4", vx[bot], x0 - 600, yv, 400, bot)
            d.via(vx[bot], yv, "m3", "m4", bot)
            y = yl - 140 - 1200
    for n in vx:
        if n.startswith("tap0x"):
            lo, hi = d.vext[(n, vx[n])]
            d.vwire("m3", vx[n], min(lo, y), hi, WM3, n)
            d.vext[(n, vx[n])] = (min(lo, y), hi)


if __name__ == "__main__":
    ly, top, d = build(sys.argv[1], sys.argv[2])
    if "--check" in sys.argv:
        s, o = check(top, d.tags)
        print(f"check: {s} shorts, {o} opens")

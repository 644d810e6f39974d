#==============================================================================
# fold.py    folds the filter's extraction into m=N devices
#==============================================================================
import sys
from collections import OrderedDict

AREA = ("ad", "as", "pd", "ps")


def parse(path):
    head, subckt, devs, caps, tail = [], None, [], [], []
    lines = open(path).read().split("\n")
    merged = []
    for ln in lines:
        if ln.startswith("+") and merged:
            merged[-1] += " " + ln[1:].strip()
        else:
            merged.append(ln)
    for ln in merged:
        f = ln.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            subckt = ln
        elif f[0].lower() == ".ends":
            tail.append(ln)
        elif subckt is None:
            head.append(ln)
        elif f[0][0] in "Xx":
            i = next(k for k, t in enumerate(f) if t.startswith("sky130_"))
            params = OrderedDict(t.split("=", 1) for t in f[i + 1:])
            devs.append((f[0], f[1:i], f[i], params))
        elif f[0][0] in "Cc":
            caps.append(ln)
        else:
            sys.exit(f"fold: unread line in {path}: {ln}")
    if subckt is None or not tail:
        sys.exit(f"fold: no subcircuit in {path}")
    return head, subckt, devs, caps, tail


def key(nets, model, params):
    """Devices that differ only in their unit's junctions fold together;
    a transistor's source and drain, and a resistor's ends, are swappable."""
    p = dict(params)
    if "fet" in model:
        d, g, s, b = nets
        flip = d > s
        if flip:
            d, s = s, d
            p["ad"], p["as"], p["pd"], p["ps"] = p.get("as"), p.get("ad"), p.get("ps"), p.get("pd")
        nets = (d, g, s, b)
    elif "res_" in model:
        a, b = sorted(nets[:2])
        nets = (a, b) + tuple(nets[2:])
    size = tuple((k, v) for k, v in p.items() if k not in AREA + ("m", "mult"))
    return (model, tuple(nets), size), p


def fold(src, dst):
    head, subckt, devs, caps, tail = parse(src)
    groups = OrderedDict()
    for name, nets, model, params in devs:
        k, p = key(nets, model, params)
        m = int(float(params.get("m", 1)))
        groups.setdefault(k, []).extend([(name, p)] * m)
    out = [f"* {subckt.split()[1]}: Magic's extraction ({src}) with each group of",
           "* parallel unit copies folded into one m=N mult=N device and every",
           "* capacitor kept; written by layout/fold.py, do not edit"]
    out += [subckt]
    for (model, nets, size), members in groups.items():
        n = len(members)
        params = [f"{k}={v}" for k, v in size]
        if "fet" in model:
            for a in AREA:
                vals = [float(str(p[a]).rstrip("pu") or 0) for _, p in members]
                params.append(f"{a}={sum(vals) / n:.6g}")
        if n > 1:
            params += [f"m={n}", f"mult={n}"]
        out.append(" ".join([members[0][0]] + list(nets) + [model] + params))
    out += caps + tail
    open(dst, "w").write("\n".join(out) + "\n")
    units = sum(len(m) for m in groups.values())
    print(f"fold: {len(devs)} devices ({units} units) into {len(groups)}, {len(caps)} capacitors kept")


if __name__ == "__main__":
    fold(sys.argv[1], sys.argv[2])

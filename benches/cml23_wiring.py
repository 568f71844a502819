"""cml23's wiring: each net's capacitance from the extracted netlist, and the cell's area.

The extraction (capacitance only) gives the drawing's wiring as capacitors between net pairs, a
net and vss (the substrate) among them. A net's wiring is the sum of every capacitor that touches
it, to vss and to other nets alike: what the net's driver charges when its neighbours stand
still. The budgets (design review R-17) are on the clock nets (the tank side of the coupling,
clkp and clkn; the gate side, ckp and ckn; the nets between the clock pairs and the latches, s1-s4
and h1-h4) and on F (outp, outn). Magic also extracts capacitance between the two plates of each
MIM (the top plate's metal4 over the bottom plate's metal3), in parallel with the MIM: it counts in
the figures as the extraction gives it, and a second figure leaves it out. The area is the top
cell's bounding box in the GDS.

Usage: python3 benches/cml23_wiring.py NETLIST [GDS]; as a module, report(netlist, gds).
The GDS defaults to build/layout/cml23.gds (make layout), from the project's root.
"""
import os
import re
import struct
import sys

CELL = "cml23"
GROUND = ("vss", "0", "gnd")
CLOCK = ("clkp", "clkn", "ckp", "ckn", "s1", "h1", "s2", "h2", "s3", "h3", "s4", "h4")
F = ("outp", "outn")
GDS = "build/layout/cml23.gds"

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class WiringError(RuntimeError):
    """The netlist or the GDS can't be read as this module expects."""


def value(text):
    """A SPICE number: 1.5e-15, 1.5f, 10fF, 2.3meg."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not m:
        raise WiringError(f"not a number: {text}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def subckt_lines(text, cell=CELL):
    """The lines of .subckt CELL (continuations joined), without the .subckt and .ends lines,
    and the subckt's ports."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    body, ports, inside = [], None, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, [w for w in words[2:] if "=" not in w]
            continue
        if inside and words[0].lower() == ".ends":
            return body, ports
        if inside:
            body.append(words)
    raise WiringError(f"no complete .subckt {cell}")


def capacitors(text, cell=CELL):
    """[(net a, net b, farads)] of the cell's capacitors, and the set of every net named."""
    body, ports = subckt_lines(text, cell)
    caps, nets = [], set(ports)
    for words in body:
        name = words[0]
        if name[0] in "cC":
            if len(words) < 4:
                raise WiringError(f"capacitor line too short: {' '.join(words)}")
            caps.append((words[1], words[2], value(words[3])))
            nets.update(words[1:3])
        elif name[0] in "xXmM":
            nets.update(w for w in words[1:] if "=" not in w)
    return caps, nets


def per_net(caps):
    """{net: {other net or 'vss': farads}}: each capacitor counted at both its ends; a net's
    capacitance to a ground name is filed under 'vss'."""
    out = {}
    for a, b, c in caps:
        a2 = "vss" if a.lower() in GROUND else a
        b2 = "vss" if b.lower() in GROUND else b
        if a2 == b2:
            continue
        out.setdefault(a2, {}).setdefault(b2, 0.0)
        out[a2][b2] += c
        out.setdefault(b2, {}).setdefault(a2, 0.0)
        out[b2][a2] += c
    return out


def parallel_to_capacitors(text, cell=CELL):
    """{(a, b), (b, a)} for each drawn capacitor device (a MIM) of the cell: the extraction's
    capacitance between the same two nets lies across its plates, in parallel with it."""
    body, _ = subckt_lines(text, cell)
    pairs = set()
    for words in body:
        if words[0][0] in "xX" and len(words) > 3 and "cap_mim" in words[3]:
            pairs.update({(words[1], words[2]), (words[2], words[1])})
    return pairs


def total(table, net, skip=()):
    """A net's wiring: every capacitor at it, less those between the pairs in skip."""
    return sum(c for other, c in table.get(net, {}).items() if (net, other) not in skip)


def worst(table, nets, named, skip=()):
    """(largest wiring among nets in fF, its net); each net must be in the netlist."""
    missing = [n for n in nets if n not in named]
    if missing:
        raise WiringError(f"nets {', '.join(missing)} are not in the netlist")
    best = max(nets, key=lambda n: total(table, n, skip))
    return total(table, best, skip) * 1e15, best


# ---- the GDS's bounding box ----
def _real8(b):
    """GDSII's eight-byte real (excess-64, base 16)."""
    sign = -1.0 if b[0] & 0x80 else 1.0
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:8], "big") / float(1 << 56)
    return sign * mant * 16.0 ** exp


def _records(data):
    i = 0
    while i + 4 <= len(data):
        n, rtype = struct.unpack(">HB", data[i:i + 3])
        if n < 4:
            raise WiringError(f"GDS record of length {n} at byte {i}")
        yield rtype, data[i + 4:i + n]
        i += n
        if rtype == 0x04:      # ENDLIB
            return
    raise WiringError("GDS ends without ENDLIB")


def _cells(data):
    """{cell: (points [(x, y)], refs [(child, strans, angle, [(x, y)], colrow)])}, um per unit."""
    cells, cur, elem, um = {}, None, None, None
    for rtype, body in _records(data):
        if rtype == 0x03:                                  # UNITS
            um = _real8(body[8:16]) * 1e6
        elif rtype == 0x06:                                # STRNAME
            cur = body.rstrip(b"\0").decode()
            cells[cur] = ([], [])
        elif rtype in (0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x2D):  # element starts
            elem = {"type": rtype, "strans": 0, "angle": 0.0, "width": 0, "colrow": None}
        elif elem is not None and rtype == 0x12:           # SNAME
            elem["sname"] = body.rstrip(b"\0").decode()
        elif elem is not None and rtype == 0x1A:           # STRANS
            elem["strans"] = struct.unpack(">H", body[:2])[0]
        elif elem is not None and rtype == 0x1C:           # ANGLE
            elem["angle"] = _real8(body)
        elif elem is not None and rtype == 0x1B:           # MAG
            if abs(_real8(body) - 1.0) > 1e-9:
                raise WiringError("GDS reference with a magnification")
        elif elem is not None and rtype == 0x0F:           # WIDTH
            elem["width"] = abs(struct.unpack(">i", body)[0])
        elif elem is not None and rtype == 0x13:           # COLROW
            elem["colrow"] = struct.unpack(">hh", body)
        elif elem is not None and rtype == 0x10:           # XY
            v = struct.unpack(f">{len(body) // 4}i", body)
            elem["xy"] = list(zip(v[0::2], v[1::2]))
        elif elem is not None and rtype == 0x11:           # ENDEL
            pts, refs = cells[cur]
            if elem["type"] in (0x08, 0x2D):
                pts.extend(elem["xy"])
            elif elem["type"] == 0x09:
                w = elem["width"] / 2
                pts.extend((x + dx, y + dy) for x, y in elem["xy"] for dx in (-w, w) for dy in (-w, w))
            elif elem["type"] in (0x0A, 0x0B):
                refs.append((elem["sname"], elem["strans"], elem["angle"], elem["xy"], elem["colrow"]))
            elem = None
    if um is None:
        raise WiringError("GDS has no UNITS record")
    return cells, um


def _place(x, y, strans, angle, ox, oy):
    if strans & 0x8000:
        y = -y
    a = round(angle) % 360
    if a == 90:
        x, y = -y, x
    elif a == 180:
        x, y = -x, -y
    elif a == 270:
        x, y = y, -x
    elif a != 0:
        raise WiringError(f"GDS reference at {angle} degrees")
    return x + ox, y + oy


def gds_bbox(path, top=CELL):
    """(x1, y1, x2, y2) of the top cell in um, references flattened."""
    with open(path, "rb") as f:
        cells, um = _cells(f.read())
    if top not in cells:
        raise WiringError(f"{path}: no cell {top}")
    memo = {}

    def bbox(name, depth=0):
        if name in memo:
            return memo[name]
        if name not in cells or depth > 50:
            raise WiringError(f"{path}: cell {name} missing or nested too deep")
        pts, refs = cells[name]
        allp = list(pts)
        for child, strans, angle, xy, colrow in refs:
            b = bbox(child, depth + 1)
            if b is None:
                continue
            corners = [(b[0], b[1]), (b[0], b[3]), (b[2], b[1]), (b[2], b[3])]
            origins = [xy[0]]
            if colrow:      # AREF: the origin, the column end and the row end points
                (x0, y0), (xc, yc), (xr, yr) = xy[:3]
                cols, rows = colrow
                dc = ((xc - x0) / cols, (yc - y0) / cols)
                dr = ((xr - x0) / rows, (yr - y0) / rows)
                origins = [(x0 + i * dc[0] + j * dr[0], y0 + i * dc[1] + j * dr[1])
                           for i in (0, cols - 1) for j in (0, rows - 1)]
            for ox, oy in origins:
                allp.extend(_place(x, y, strans, angle, ox, oy) for x, y in corners)
        memo[name] = None if not allp else (min(p[0] for p in allp), min(p[1] for p in allp),
                                             max(p[0] for p in allp), max(p[1] for p in allp))
        return memo[name]

    b = bbox(top)
    if b is None:
        raise WiringError(f"{path}: cell {top} is empty")
    return tuple(v * um for v in b)


def area_um2(path, top=CELL):
    x1, y1, x2, y2 = gds_bbox(path, top)
    return (x2 - x1) * (y2 - y1)


def report(netlist, gds=GDS, out=sys.stdout):
    """Prints every net's wiring (comments) and the figures: wiring_clk_max_ff, wiring_f_max_ff,
    each clock net's and F's own wiring_NET_ff, wiring_clk_max_less_mim_ff (the largest clock
    net's wiring less what lies across a MIM's plates), wiring_total_ff and layout_area_um2
    (named apart from signoff's own CELL.area_um2, which the lvs check prints)."""
    with open(netlist) as f:
        text = f.read()
    caps, named = capacitors(text)
    table = per_net(caps)
    par = parallel_to_capacitors(text)
    for net in sorted(table, key=lambda n: -total(table, n)):
        if net == "vss":
            continue
        parts = sorted(table[net].items(), key=lambda kv: -kv[1])
        detail = ", ".join(f"{o} {c * 1e15:.2f}" for o, c in parts)
        print(f"# wiring {net}: {total(table, net) * 1e15:.2f} fF ({detail})", file=out)
    clk, clk_net = worst(table, CLOCK, named)
    f_max, f_net = worst(table, F, named)
    for net in CLOCK + F:
        print(f"wiring_{net}_ff = {total(table, net) * 1e15:.3f}", file=out)
    print(f"# largest clock net: {clk_net}; larger side of F: {f_net}", file=out)
    print(f"wiring_clk_max_ff = {clk:.3f}", file=out)
    print(f"wiring_f_max_ff = {f_max:.3f}", file=out)
    less, less_net = worst(table, CLOCK, named, par)
    print(f"# less the capacitance across the MIMs' plates (Magic's metal4-metal3 overlap inside "
          f"each coupling MIM, in parallel with it): largest clock net {less_net}", file=out)
    print(f"wiring_clk_max_less_mim_ff = {less:.3f}", file=out)
    print(f"wiring_total_ff = {sum(c for _, _, c in caps) * 1e15:.3f}", file=out)
    print(f"layout_area_um2 = {area_um2(gds):.1f}", file=out)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    try:
        report(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else GDS)
    except (WiringError, OSError) as e:
        print(f"cml23_wiring: {e}", file=sys.stderr)
        sys.exit(1)

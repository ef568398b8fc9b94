# ------------------------------------------------------------------------------
# uvov_core.py  draws the supervisor core on sky130
# ------------------------------------------------------------------------------
# Devices and their nets are read from the four block netlists, so the drawing
# and the schematic name the same parts. Placement is typed below as rows.
# Each row has a wiring channel below it with one met2 track per net, pins
# reach their track on straight stubs, and a net that spans channels climbs
# a met4 spine, beside its own pins or at the right margin.

import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "hvi": (75, 20), "hvntm": (125, 20), "lvtn": (125, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# ------------------------------------------------------------------------------
# Rules used (um)
# ------------------------------------------------------------------------------
SD       = 0.29    # source/drain strip between gates
CUT      = 0.17    # licon and mcon
GATE_TOP = 0.49    # poly past the diffusion, gate contact row
GATE_CUT = 0.24    # gate contacts above the diffusion, licon.9 for P
GATE_BOT = 0.20    # poly endcap
NPC_ENC  = 0.10    # npc past a gate cut, licon.15
STUB     = 0.30    # met1 stub width
TRACK    = 0.30    # met2 track width
PITCH    = 0.60    # track pitch
SPINE    = 0.40    # met3 stub and met4 spine width
RES_W    = 1.41    # res_high_po width
RES_HEAD = 2.08    # contact head of a poly resistor
RES_GAP  = 0.48    # poly resistor spacing, as the kit's arrays

cell = gdstk.Cell("uvov_core")


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 > x0 and y1 > y0:
        l, d = LAYER[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=d))


def cuts(layer, x0, y0, x1, y1, size, space):
    """Centred array of square cuts inside a box."""
    nx = max(int((x1 - x0 - size) // (size + space)) + 1, 1)
    ny = max(int((y1 - y0 - size) // (size + space)) + 1, 1)
    ox = x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2
    oy = y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = snap(ox + i * (size + space)), snap(oy + j * (size + space))
            rect(layer, cx, cy, cx + size, cy + size)


def label(layer, text, x, y):
    l, d = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=l, texttype=d))


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def read_block(name):
    """Ports and kit devices of one block: name -> (model, nets, w, l)."""
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    ports, devices = [], {}
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line.startswith(".subckt"):
            ports = line.split()[2:]
        elif line[:1] == "x" and "sky130_fd_pr__" in line:
            words = line.split()
            model = next(w for w in words if w.startswith("sky130_fd_pr__"))
            nets = words[1:words.index(model)]
            par = dict(w.split("=") for w in words if "=" in w)
            devices[words[0]] = (model[14:], nets, float(par["w"]), float(par["l"]))
    return ports, devices


def core_devices():
    """Every device of the core, named inst_dev, on core net names."""
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / "uvov_core.spice").read_text())
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("xdiv", "xfol", "xclp", "xdet"):
            ports, devices = read_block(words[-1])
            outer = dict(zip(ports, words[1:-1]))
            for name, (model, nets, w, l) in devices.items():
                mapped = [outer.get(n, f"{words[0]}_{n}") for n in nets]
                found[f"{words[0]}_{name}"] = (model, mapped, w, l)
    return found


DEV = core_devices()

# ------------------------------------------------------------------------------
# Pins and channels
# ------------------------------------------------------------------------------
# A pin is (net, x, y, side): a stub leaves (x, y) upward (side +1, met1) or
# downward (side -1, met3) and lands on its net's track.
PINS = []
STRIPS = []      # drawn resistor strips: (device, x, y, length) at their centres


def pin(net, x, y, side):
    PINS.append((net, snap(x), snap(y), side))


def via1(x, y):
    rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


class Channel:
    """Horizontal met2 tracks between two rows. A track holds one net, or
    several that never overlap (written "a b c")."""

    def __init__(self, y0, tracks):
        self.y0, self.tracks = y0, [t.split() for t in tracks]
        self.nets = [n for t in self.tracks for n in t]
        self.top = y0 + 0.3 + PITCH * len(self.tracks)

    def y(self, net):
        k = next(i for i, t in enumerate(self.tracks) if net in t)
        return snap(self.y0 + 0.45 + PITCH * k)


CHANNELS = []


def wire(spines, local):
    """Stubs to tracks, tracks across their pins, spines between channels.

    Pins from the row below climb on met1; pins from the row above come down
    on met3, so the two sets never meet however their tracks interleave.
    Nets in local climb at the nearest column beside their own pins that
    meets nothing, in the order given; spines holds the other columns.
    """
    span, stubs = {}, []
    for net, x, y, side in PINS:
        ch = [c for c in CHANNELS if net in c.nets and (c.y0 - y) * side > -0.01]
        assert ch, f"no track for {net} at ({x}, {y})"
        ch = min(ch, key=lambda c: abs(c.y(net) - y))
        ty = ch.y(net)
        if side > 0:
            rect("met1", x - STUB / 2, y, x + STUB / 2, ty + 0.165)
            via1(x, ty)
            lo, hi = y, ty + 0.165
        else:
            rect("met1", x - 0.15, y, x + 0.15, y + 0.4)
            via1(x, y + 0.2)
            rect("met2", x - 0.2, y, x + 0.2, y + 0.4)
            via2(x, y + 0.2)
            rect("met3", x - SPINE / 2, ty - 0.2, x + SPINE / 2, y + 0.4)
            via2(x, ty)
            lo, hi = ty - 0.2, y + 0.4
        for other, oside, ox, olo, ohi in stubs:
            room = STUB + 0.14 if side > 0 else SPINE + 0.3
            assert other == net or oside != side or abs(ox - x) >= room \
                or hi <= olo or ohi <= lo, f"stub of {net} at ({x}, {y}) meets {other}"
        stubs.append((net, side, x, lo, hi))
        span.setdefault((id(ch), net), [ch, []])[1].append(x)

    def run(key, sx=None):
        ch, xs = span[key]
        xs = xs + ([sx] if sx is not None else [])
        return ch.y(key[1]), min(xs) - 0.2, max(xs) + 0.2

    def tracks(net):
        return [key for key in span if key[1] == net]

    def apart(sx, lo, hi, ox, olo, ohi):
        """Two spines keep their spacing, met3 pads included, end to end as
        well as side by side."""
        return abs(ox - sx) > SPINE + 0.399 or hi + 0.5 <= olo or ohi + 0.5 <= lo

    def clear(net, sx, drawn):
        """A spine of net at sx, its track runs and pads, meet nothing."""
        keys = tracks(net)
        ys = [span[k][0].y(net) for k in keys]
        lo, hi = min(ys) - 0.2, max(ys) + 0.2
        for other, ox, olo, ohi in drawn:
            if other != net and not apart(sx, lo, hi, ox, olo, ohi):
                return False
        for ty in ys:
            for other, oside, ox, olo, ohi in stubs:
                if oside < 0 and not (other == net and ox == sx) and abs(ox - sx) < SPINE + 0.35 \
                        and ty + 0.6 > olo and ohi > ty - 0.6:
                    return False
        for key in keys:
            ty, a, b = run(key, sx)
            for other, (oty, c, e) in runs.items():
                if other[0] == key[0] and oty == ty and other[1] != net and b + 0.3 > c and e + 0.3 > a:
                    return False
        return True

    # Track runs, first over the pins alone, then out to each spine.
    runs = {key: run(key) for key in span}
    for net, sx in spines.items():
        for key in tracks(net):
            runs[key] = run(key, sx)
    drawn = [(net, sx, -1e9, 1e9) for net, sx in spines.items()]
    for net in local:
        keys = tracks(net)
        if len(keys) < 2:
            continue
        pins = [p[1] for p in PINS if p[0] == net]
        if net in LOWEST_PINS:
            low = min(p[2] for p in PINS if p[0] == net)
            pins = [p[1] for p in PINS if p[0] == net and p[2] == low]
        candidates = sorted({snap(x + k * 0.05) for x in pins for k in range(-120, 121)},
                            key=lambda c: min(abs(c - x) for x in pins))
        sx = next((c for c in candidates if c > X0 + 0.5 and clear(net, c, drawn)), None)
        assert sx is not None, f"no column for the spine of {net}"
        spines[net] = sx
        for key in keys:
            runs[key] = run(key, sx)
        ys = [span[k][0].y(net) for k in keys]
        drawn.append((net, sx, min(ys) - 0.2, max(ys) + 0.2))

    by_track = {}
    for (ch_id, net), (ty, a, b) in runs.items():
        for other, c, e in by_track.setdefault((ch_id, ty), []):
            assert b + 0.3 <= c or e + 0.3 <= a, f"{net} meets {other} on a track"
        by_track[(ch_id, ty)].append((net, a, b))
        rect("met2", a, ty - TRACK / 2, b, ty + TRACK / 2)

    # Spines run in met4, which only the capacitors' top plates use above
    # the channels; a met3 pad at each track must miss the met3 stubs.
    drawn = []
    for net, sx in spines.items():
        ys = [span[k][0].y(net) for k in tracks(net)]
        if len(ys) < 2:
            continue
        lo, hi = min(ys) - 0.2, max(ys) + 0.2
        for other, ox, olo, ohi in drawn:
            assert apart(sx, lo, hi, ox, olo, ohi), f"spine of {net} meets {other}"
        drawn.append((net, sx, lo, hi))
        rect("met4", sx - SPINE / 2, lo, sx + SPINE / 2, hi)
        for ty in ys:
            for other, oside, ox, olo, ohi in stubs:
                assert oside > 0 or (other == net and ox == sx) or abs(ox - sx) >= SPINE + 0.35 \
                    or ty + 0.6 <= olo or ohi <= ty - 0.6, f"spine of {net} meets {other}"
            via2(sx, ty)
            rect("met3", sx - 0.25, ty - 0.3, sx + 0.25, ty + 0.3)
            rect("via3", sx - 0.1, ty - 0.1, sx + 0.1, ty + 0.1)
    return spines


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def diff_strip(x, y0, y1):
    """Contacted source/drain strip centred on x, met1 on top."""
    rect("li", x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.02)
    cuts("licon", x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06, CUT, 0.17)
    cuts("mcon", x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06, CUT, 0.19)
    rect("met1", x - 0.115, y0, x + 0.115, y1)


def mos(x0, y0, name, nf=1, flip=False):
    """Fingered HV or native FET, gate contacted along one edge.

    Sources leave downward, drains and the gate upward from a pad left of the
    diffusion. flip mirrors the device top to bottom, so drains and gate
    leave downward. Returns the right edge.
    """
    model, (d, g, s, b), w, l = DEV[name] if isinstance(name, str) else name
    kind = "p" if model.startswith("pfet") else "nat" if "nvt" in model else "n"
    fw = snap(w / nf)
    pitch = l + SD
    x1 = x0 + nf * l + (nf + 1) * SD
    yt = y0 + fw
    rect("diff", x0, y0, x1, yt)
    gy = y0 - GATE_CUT - CUT if flip else yt + GATE_CUT
    for i in range(nf):
        gx = x0 + SD + i * pitch
        if flip:
            rect("poly", gx, y0 - GATE_TOP, gx + l, yt + GATE_BOT)
        else:
            rect("poly", gx, y0 - GATE_BOT, gx + l, yt + GATE_TOP)
        cuts("licon", gx + NPC_ENC, gy, gx + l - NPC_ENC, gy + CUT, CUT, 0.17)
    rect("npc", x0 + SD, gy - NPC_ENC, x1 - SD, gy + CUT + NPC_ENC)
    rect("li", x0 - 0.535, gy, x1 - SD, gy + CUT)
    rect("mcon", x0 - 0.535, gy, x0 - 0.365, gy + CUT)
    rect("met1", x0 - 0.6, gy - 0.06, x0 - 0.3, gy + CUT + 0.06)
    if flip:
        pin(g, x0 - 0.45, gy - 0.06, -1)
    else:
        pin(g, x0 - 0.45, gy + CUT + 0.06, +1)
    for i in range(nf + 1):
        x = x0 + SD / 2 + i * pitch
        diff_strip(x, y0, yt)
        up = (i % 2 == 1) != flip
        pin(d if i % 2 else s, x, yt if up else y0, +1 if up else -1)
    grow = 0.125
    rect("psdm" if kind == "p" else "nsdm", x0 - grow, y0 - grow, x1 + grow, yt + grow)
    if kind == "nat":
        rect("lvtn", x0 + SD - 0.18, y0 - 0.18, x1 - SD + 0.18, yt + 0.18)
    return x1


def ring(x0, y0, x1, y1, kind, net, pin_x):
    """Tap ring around a row; its pin leaves the bottom edge downward."""
    for a, b, c, e in ((x0, y0, x1, y0 + 0.29), (x0, y1 - 0.29, x1, y1)):
        rect("tap", a, b, c, e)
        rect("li", a + 0.06, b + 0.06, c - 0.06, e - 0.06)
        cuts("licon", a + 0.14, b + 0.06, c - 0.14, e - 0.06, CUT, 0.17)
    for a, c in ((x0, x0 + 0.29), (x1 - 0.29, x1)):
        rect("tap", a, y0, c, y1)
        rect("li", a + 0.06, y0 + 0.06, c - 0.06, y1 - 0.06)
        cuts("licon", a + 0.06, y0 + 0.40, c - 0.06, y1 - 0.40, CUT, 0.17)
    imp = "nsdm" if kind == "p" else "psdm"
    rect(imp, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.415)
    rect(imp, x0 - 0.125, y1 - 0.415, x1 + 0.125, y1 + 0.125)
    rect(imp, x0 - 0.125, y0 - 0.125, x0 + 0.415, y1 + 0.125)
    rect(imp, x1 - 0.415, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect("mcon", pin_x - 0.085, y0 + 0.06, pin_x + 0.085, y0 + 0.23)
    rect("met1", pin_x - 0.15, y0 - 0.01, pin_x + 0.15, y0 + 0.29)
    pin(net, pin_x, y0 + 0.03, -1)


def resistor(x0, y0, length, top, bottom):
    """One res_high_po strip of width 1.41, heads at both ends."""
    y1 = y0 + length + 2 * RES_HEAD
    rect("poly", x0, y0, x0 + RES_W, y1)
    rect("polyres", x0, y0 + RES_HEAD, x0 + RES_W, y1 - RES_HEAD)
    rect("npc", x0 - 0.095, y0 - 0.095, x0 + RES_W + 0.095, y1 + 0.095)
    for hy in (y0, y1 - RES_HEAD - 0.08):
        for sx in (0.255, 0.965):
            rect("licon", x0 + sx, hy + 0.08, x0 + sx + 0.19, hy + 2.08)
        rect("li", x0, hy, x0 + RES_W, hy + 2.16)
        cuts("mcon", x0 + 0.08, hy + 0.095, x0 + RES_W - 0.08, hy + 2.065, CUT, 0.19)
        rect("met1", x0 + 0.05, hy + 0.03, x0 + RES_W - 0.05, hy + 2.135)
    xc = x0 + RES_W / 2
    pin(top, xc, y1 - 0.03, +1)
    pin(bottom, xc, y0 + 0.03, -1)
    return x0 + RES_W


def mim(x0, y0, side, top, bottom):
    """cap_mim_m3_1; both plates reach met3 pins below the cap."""
    rect("capm", x0, y0, x0 + side, y0 + side)
    rect("met3", x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    cuts("via3", x0 + 0.4, y0 + 0.4, x0 + side - 0.4, y0 + side - 0.4, 0.2, 0.2)
    rect("met4", x0 + 0.195, y0 + 0.195, x0 + side - 0.195, y0 + side - 0.195)
    # bottom plate tab at the left, top plate tab at the right
    rect("met3", x0 - 0.2, y0 - 1.6, x0 + 0.6, y0)
    pin(bottom, x0 + 0.2, y0 - 1.4, -1)
    rect("met4", x0 + side - 1.2, y0 - 2.4, x0 + side - 0.195, y0 + side - 0.195)
    rect("met3", x0 + side - 1.0, y0 - 2.4, x0 + side - 0.2, y0 - 1.6)
    rect("via3", x0 + side - 0.7, y0 - 2.1, x0 + side - 0.5, y0 - 1.9)
    pin(top, x0 + side - 0.6, y0 - 2.2, -1)
    return x0 + side


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
GAP = 1.2          # diffusion to diffusion in a row
RING_GAP = 2.0     # tap ring to tap ring, side by side


def part(name, w, nets=None):
    """A share of a device drawn apart for matching, or a dummy."""
    model, n, _, l = DEV[name]
    return (model, nets or n, w, l)


def fet_row(x0, y0, items, kind):
    """FETs bottom-aligned at y0 inside one tap ring from x0; items (device,
    nf) with "flip" or "top" after them, the latter for a device raised to
    the row's top. Returns the ring's right edge and top."""
    specs = [DEV[item[0]] if isinstance(item[0], str) else item[0] for item in items]
    top = max(spec[2] / item[1] for spec, item in zip(specs, items))
    x = x0 + 1.5
    for spec, item in zip(specs, items):
        lift = top - snap(spec[2] / item[1]) if "top" in item[2:] else 0
        x = mos(x, y0 + lift, spec, item[1], flip="flip" in item[2:]) + GAP
    x1 = x - GAP + 0.9
    y1 = y0 + top + GATE_TOP + 0.6
    if kind != "p":
        # one HV N implant over the row; per device they would sit too close
        rect("hvntm", x0 + 1.315, y0 - 0.185, x - GAP + 0.185, y0 + top + 0.185)
    net = "vdd" if kind == "p" else "vss"
    ring(x0, y0 - 1.2, x1, y1, kind, net, x0 + 0.145)
    grow = 0.33 if kind == "p" else 0.185
    rect("hvi", x0 - grow, y0 - 1.2 - grow, x1 + grow, y1 + grow)
    if kind == "p":
        rect("nwell", x0 - grow, y0 - 1.2 - grow, x1 + grow, y1 + grow)
    return x1 + grow, y1 + grow


def res_row(y0, strips):
    """Resistor strips at the kit's array pitch, each centred on the row's
    middle, so every strip's centroid lies on one line; strips (length, top,
    bottom, device) and the device is None for a dummy."""
    x = X0 + 0.3
    tall = max(s[0] for s in strips) + 2 * RES_HEAD
    for length, top, bottom, device in strips:
        lift = snap((tall - length - 2 * RES_HEAD) / 2)
        resistor(x, y0 + lift, length, top, bottom)
        STRIPS.append((device, x + RES_W / 2, y0 + tall / 2, length))
        x += RES_W + RES_GAP
    rect("rpm", X0 + 0.1, y0 - 0.2, x - RES_GAP + 0.2, y0 + tall + 0.2)
    rect("psdm", X0 + 0.19, y0 - 0.11, x - RES_GAP + 0.11, y0 + tall + 0.11)
    return y0 + tall + 0.2


def oriented(name, up):
    """One strip of a series chain; up when its first net is at the bottom."""
    model, (a, b, body), w, length = DEV[name]
    return (length, b, a, name) if up else (length, a, b, name)


def chain(units, first_up=True):
    """Series units, alternately joined at top and bottom."""
    return [oriented(name, (k % 2 == 0) == first_up) for k, name in enumerate(units)]


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
X0 = 0.0
FINGER = 20.0      # widest finger of a device found from the netlist

# Native row. The clamp unit sits on the four detector units' centroid, M2
# beside them, with one orientation and a dummy at each end, since the
# clamp's match to the detector's density sets the OV trip. The follower
# stands apart with its cascode, facing down so that its drain meets the
# cascode's source in the channel below.
NAT_DUMMY = part("xdet_xm1a", 16, ["vss", "vss", "vss", "vss"])
ROW_NATIVE = [(NAT_DUMMY, 1), ("xdet_xm1a", 1), ("xdet_xm1b", 1), ("xclp_xc", 1),
              ("xdet_xm1c", 1), ("xdet_xm1d", 1), ("xdet_xm2", 1), (NAT_DUMMY, 1),
              ("xfol_xf", 1, "flip"), ("xfol_xfc", 1)]

# Unit row. The L sink is split into halves placed ABBA about its own
# centre, beside the detector, with a dummy at each end. The nine
# drain-limit units alternate with the eight sinks about one centre, since
# their 9 to 8 ratio sets the clamp current.
UNIT_DUMMY = part("xfol_xs1", 20, ["vss", "vss", "vss", "vss"])
SINK = ["xdet_xnd", "xdet_xns"]
ROW_UNITS = ([(UNIT_DUMMY, 1), (part("xdet_xnd", 20), 1), (part("xdet_xns", 19.2), 1),
              (part("xdet_xns", 19.2), 1), (part("xdet_xnd", 20), 1), (UNIT_DUMMY, 1),
              ("xdet_xlgn", 1), (UNIT_DUMMY, 1)]
             + [(f"xfol_x{k}", 1) for k in
                "r1 s1 r2 s2 r3 s3 r4 s4 r5 s5 r6 s6 r7 s7 r8 s8 r9".split()]
             + [(UNIT_DUMMY, 1)])


def detector(kind, known, down=(), high=()):
    """The detector's devices of one kind, the known ones in the order that
    their wiring was tuned for, then any others in netlist order. A device
    whose gate or drain is in down faces down, and one whose gate or drain
    is in high sits at the row's top."""
    placed = {k for row in (ROW_NATIVE, ROW_UNITS) for k, *_ in row if isinstance(k, str)}
    found = [k for k in DEV if k.startswith("xdet_") and DEV[k][0] == kind
             and k not in placed and k not in SINK]
    found.sort(key=lambda k: known.index(k) if k in known else len(known))
    items = []
    for k in found:
        drain, gate = DEV[k][1][:2]
        options = (("flip",) * bool({drain, gate} & set(down))
                   + ("top",) * bool({drain, gate} & set(high)))
        items.append((k, FINGERS.get(k, math.ceil(DEV[k][2] / FINGER))) + options)
    return items


# The hysteresis dummy's open drain lies between two fingers, so that dn
# holds both outer strips.
FINGERS = {"xdet_xswd": 2}

# Small NMOS row: the detector's devices over the native row, then the
# follower's cascodes. The NMOS that drive dp, c and out sit at the row's
# top, so their drains reach the channel above on short stubs, since a
# femtofarad more on c slows both flag edges by several ns. So do the
# hysteresis switch and its dummy, whose gate stubs would otherwise run
# 20 um beside dn.
ROW_SMALL = (detector("nfet_g5v0d10v5", ["xdet_xmc", "xdet_xsw", "xdet_xswd", "xdet_xnrc",
                                         "xdet_xgn", "xdet_xnr", "xdet_xcgd", "xdet_xlgc",
                                         "xdet_xcd1", "xdet_xcd2"],
                      high=("xdet_dp", "xdet_c", "out", "hyst", "hyst_n"))
             + [("xfol_xsc", 2), ("xfol_xrc", 1)])

# Switch row under the array: the trim switches in ladder order, as the
# divider netlist lists them, and the reference switch. Their nets stay out
# of the detector's channels.
ROW_SWITCH = ([(k, 4) for k in DEV if re.fullmatch(r"xdiv_xs[ud][0-9h]", k)]
              + [("xdiv_xnr", 4)])

# Native catches, in a ring of their own left of the PMOS row, so that c and
# dp meet them in the channel below and vdd and pcas in the one above.
ROW_CATCH = [("xdet_xdk", 1), ("xdet_xck", 1)]

# PMOS row, one well on the rail, the detector's load first. Its load
# diode, comparator copy, L-sink copy and gain PMOS face down, so dp, c and
# out stay in the one channel below, next to their NMOS. So do any PMOS
# driven from those nets and the two cascodes that drive dp and kd, whose
# sources dm and km then climb short spines.
FACING_DOWN = ("xdet_dp", "xdet_c", "out", "xdet_kd")
ROW_PMOS = (sorted(detector("pfet_g5v0d10v5",
                            ["xdet_xgp", "xdet_xpc", "xdet_xpd", "xdet_xpdc", "xdet_xpk",
                             "xdet_xpkc", "xdet_xcgc", "xdet_xcgp", "xdet_xcb", "xdet_xcbc",
                             "xdet_xlgp", "xdet_xlim"],
                            FACING_DOWN), key=lambda item: len(item) < 3)
            + [("xfol_xpr", 1), ("xfol_xpl", 1), ("xdiv_xpt", 2)])

# Divider, in series order from t to vss. Strips alternate at top and
# bottom along the whole chain, and every trim segment has an even count of
# strips but the shortest, so the ladder's nodes reach the switches below.
TOP = [k for k in DEV if re.fullmatch(r"xdiv_xrt\d+", k)]
XU = [k for k in DEV if re.fullmatch(r"xdiv_xrxu\d+", k)]
LADDER = [k for k in DEV if re.fullmatch(r"xdiv_xr[ud][0-9h][a-z]?", k)]
UL = [k for k in DEV if re.fullmatch(r"xdiv_xrul\d+", k)]
LOW = [k for k in DEV if re.fullmatch(r"xdiv_xrl\d+", k)]
SERIES = TOP + XU + LADDER + UL + LOW
FIRST = len(TOP + XU)
UPWARD = {name: (k - FIRST) % 2 == 0 for k, name in enumerate(SERIES)}


def segments():
    """Trim segments in ladder order: name -> its strips."""
    found = {}
    for name in LADDER:
        found.setdefault(re.match(r"xdiv_xr[ud][0-9h]", name).group(0), []).append(name)
    return found


def spread(groups):
    """Slots of several groups interleaved evenly: {group: count}."""
    keyed = sorted(((j + 0.5) / n, k, group) for k, (group, n) in enumerate(groups.items())
                   if n for j in range(n))
    return [group for *_, group in keyed]


def divider_row():
    """Unit array. Rtop, R_XU, R_UL and R_L units and the trim segments are
    placed in mirrored pairs of columns about one centre, since Rtop's ratio
    to the string is not trimmed out and goes straight into the UV trip, and
    so each group and each segment has its centroid there. The smallest
    group with an odd count holds the centre. Any other odd group puts its
    odd unit next to the centre against a dummy, which moves that group's
    centroid by one column over its count. A segment of one strip pairs
    with the other of its length, or with a dummy, beside those."""
    units = {"T": TOP, "X": XU, "U": UL, "L": LOW}
    odd = sorted((g for g, names in units.items() if len(names) % 2), key=lambda g: len(units[g]))
    middle, beside = odd[:1], odd[1:]
    split = [names for names in segments().values() if len(names) > 1]
    singles = sorted((names[0] for names in segments().values() if len(names) == 1),
                     key=lambda k: DEV[k][3])
    lone = [singles[k:k + 2] for k in range(0, len(singles), 2)]

    # Half of the row, from the centre outward
    half = (beside + ["S"] * len(lone)
            + spread({**{g: len(n) // 2 for g, n in units.items()},
                      "R": sum(len(n) for n in split) // 2}))
    width = 2 * len(half) + len(middle)
    columns = {}
    for k, group in enumerate(half):
        columns.setdefault(group, []).append(k)

    # Column of every strip; centre at len(half)
    where = {}
    centre = len(half)
    dummies = []
    for group, names in units.items():
        paired = [k for k in columns.get(group, []) if group not in beside or k != columns[group][0]]
        cols = ([centre - 1 - k for k in paired] + [centre + len(middle) + k for k in paired])
        if group in middle:
            cols.append(centre)
        if group in beside:
            cols.append(centre - 1 - columns[group][0])
            dummies.append(centre + len(middle) + columns[group][0])
        assert len(cols) == len(names), group
        where.update(zip(names, sorted(cols)))
    slots = iter(columns.get("R", []))
    for names in split:
        mine = [next(slots) for _ in range(len(names) // 2)]
        cols = sorted([centre - 1 - k for k in mine] + [centre + len(middle) + k for k in mine])
        where.update(zip(names, cols))
    row = [None] * width
    for name, col in where.items():
        row[col] = oriented(name, UPWARD[name])
    unit = DEV[TOP[0]][3]
    for col in dummies:
        row[col] = (unit, "vss", "vss", None)
    for k, pair in enumerate(lone):
        left, right = centre - 1 - columns["S"][k], centre + len(middle) + columns["S"][k]
        row[left] = oriented(pair[0], UPWARD[pair[0]])
        row[right] = (oriented(pair[1], UPWARD[pair[1]]) if len(pair) > 1
                      else (DEV[pair[0]][3], "vss", "vss", None))
    assert None not in row, "a column of the divider is empty"
    return row


# The clamp's tap (A over B) follows the divider with its own centre and
# dummies. Its 15 and 3 units are both odd, so no mirrored order exists. A
# dummy (-) holds the centre, and B sits 5 and 2 columns left of it and 7
# right, which puts both centroids on the centre.
CLAMP = "AAAABAABA-AAAAAABAA"
CLAMP_UNITS = {"A": [k for k in DEV if re.fullmatch(r"xclp_xrt\d+", k)],
               "B": [k for k in DEV if re.fullmatch(r"xclp_xrb\d+", k)]}


def array_strips():
    unit = DEV[TOP[0]][3]
    clamp_unit = DEV[CLAMP_UNITS["A"][0]][3]
    dummy, clamp_dummy = (unit, "vss", "vss", None), (clamp_unit, "vss", "vss", None)
    assert all(CLAMP.count(k) == len(v) for k, v in CLAMP_UNITS.items()), "clamp order"

    # B starts on the side where A ends, so vm stays on one side
    tap = {"A": chain(CLAMP_UNITS["A"]),
           "B": chain(CLAMP_UNITS["B"], first_up=len(CLAMP_UNITS["A"]) % 2 == 0)}
    return ([dummy] + divider_row() + [dummy, clamp_dummy]
            + [clamp_dummy if letter == "-" else tap[letter].pop(0) for letter in CLAMP]
            + [clamp_dummy])


# Capacitors, top plate first; the 1 pF at a sits over the detector's
# column, so a climbs one short spine.
CAPS = ["xfol_xca", "xdiv_xctop", "xdiv_xcxu", "xdiv_xcul", "xdiv_xcl"]


def cap_row(y0):
    x = X0 + 1.0
    top = 0
    for name in CAPS:
        model, (a, b), w, l = DEV[name]
        x = mim(x, y0 + 2.6, w, a, b) + 3.0
        top = max(top, w)
    return y0 + 2.6 + top + 0.2


def jumpers(groups, side):
    """Shared tracks for the joints inside the unit chains on one side. Each
    group's units run left to right in series order, so its joints on one
    side never overlap; the clamp's groups lie beside the divider's."""
    strips = array_strips()
    tracks = []
    for group in groups:
        nets = [s[1] if side > 0 else s[2] for s in strips if s[3] in group]
        inner = [n for n in nets if nets.count(n) == 2]
        tracks.append(" ".join(dict.fromkeys(inner)))
    return [t for t in tracks if t]


ROWS = [
    ("fet", (ROW_NATIVE, "n")),
    ("fet", (ROW_UNITS, "n")),
    ("fet", (ROW_SMALL, "n")),
    ("fet", (ROW_CATCH, "n"), (ROW_PMOS, "p")),
    ("fet", (ROW_SWITCH, "n")),
    ("res", array_strips),
    ("cap",),
]

# Jumper tracks of the array. R_XU's joints span R_L's, so it has a track of
# its own, which stays empty while R_XU is a single unit.
UNIT_GROUPS = [TOP + CLAMP_UNITS["A"], UL + CLAMP_UNITS["B"], LOW, XU]

# The switch gates under the array. hyst and hyst_n swing the rail whenever
# the flag changes, so each lies between two gate lines that hold still in
# operation, away from the ladder's nodes. Charge that they couple into the
# ladder moves the taps before the hysteresis has settled, and the flag
# chatters.
TRIM_GATES = ([f"trim_p{k}" for k in range(6, -1, -1)] + ["hyst", "cal", "hyst_n"]
              + [f"trim_n{k}" for k in range(6, -1, -1)])

# Channel track order, from the bottom of the channel below each row. nbias
# and ncas lie beside ground-referred lines and pbias and pcas beside the
# rail, since charge coupled from moving nets shifts every mirror. The gain
# node c takes the top track, beside a bias line and next to its PMOS pins,
# away from hyst, dp and out, since every femtofarad on c slows the flag and
# one to a net that moves against it counts double or more.
ORDER = {
    1: ["xdet_dn", "xdet_m2", "vss", "a", "xfol_fd", "dcas"],
    2: ["nbias", "vss", "xdet_lgs", "xdet_kd", "l", "xfol_rd", "xfol_sd"],
    3: ["ncas", "xdet_cg", "xdet_cr", "hyst", "hyst_n xdet_dx", "vdd", "pcas", "a", "xdet_dn",
        "xfol_pref", "xdet_lg", "dcas", "xdet_nc1", "xdet_dp", "out", "vss", "xdet_dm", "xdet_km",
        "xdet_kd", "xdet_cgp", "xdet_cb", "xdet_c"],
    4: ["vdd", "pbias", "pcas", "xdet_cgp", "xdet_cb", "xdet_lg"],
    5: jumpers(UNIT_GROUPS, -1) + TRIM_GATES,
    6: jumpers(UNIT_GROUPS, +1),
}

# Spines. The detector's nets climb at the nearest free column beside their
# own pins, since each femtofarad on them slows the flag; dp, c and out need
# none, as their PMOS face down. Node a climbs beside the native row to its
# capacitor, and pcas beside its cascodes, which keeps its track in the
# detector's channel short. hyst and hyst_n climb beside their own
# switches, so that no long run of them lies beside the detector or the
# ladder. Other nets climb at the right margin.
LOCAL = ["xdet_dn", "xdet_m2", "xdet_cr", "xdet_kd", "xdet_cg", "xdet_nc1", "dcas",
         "xdet_cgp", "xdet_lg", "xdet_cb", "xfol_pref", "xfol_fd", "a", "pcas", "hyst", "hyst_n"]
MARGIN = ["vss", "vdd"]

# Of these, only the lowest pins choose the column, so that the spine rises
# beside the detector's switches and the long run lies under the array.
LOWEST_PINS = ["hyst", "hyst_n"]


def draw_row(row, y):
    if row[0] == "fet":
        x, top = X0, 0
        for items, kind in row[1:]:
            x, y1 = fet_row(x, y + 1.2, items, kind)
            x, top = x + RING_GAP, max(top, y1)
        return top
    if row[0] == "res":
        return res_row(y, row[1]())
    return cap_row(y)


def draw():
    global cell
    # Dry run: which nets each row sends up and down.
    real, sends = cell, []
    for row in ROWS:
        cell = gdstk.Cell("dry")
        PINS.clear()
        draw_row(row, 0.0)
        sends.append(([p[0] for p in PINS if p[3] < 0], [p[0] for p in PINS if p[3] > 0]))
    cell = real
    PINS.clear()
    STRIPS.clear()

    y = 0.0
    for i, row in enumerate(ROWS):
        up = sends[i - 1][1] if i else []
        down = sends[i][0]
        # Typed tracks come first, from the bottom. Of the rest, nets from the
        # row below take the low tracks and nets from the row above the high
        # ones, which keeps their stubs short.
        rank = {n: (n not in up) + (n in down) for n in up + down}
        typed = [t for t in ORDER.get(i, []) if set(t.split()) & set(rank)]
        inner = {n for t in typed for n in t.split()}
        rest = [n for n in dict.fromkeys(up + down) if n not in inner]
        rest.sort(key=lambda n: rank[n])
        tracks = typed + rest
        CHANNELS.append(Channel(y, tracks))
        y = draw_row(row, CHANNELS[-1].top + 0.6) + 0.6
    multi = {}
    for c in CHANNELS:
        for n in c.nets:
            multi[n] = multi.get(n, 0) + 1
    right = max(p[1] for p in PINS) + 2.0
    local = [n for n in dict.fromkeys(LOCAL + sorted(n for n in multi if n.startswith("xdet_")))
             if multi.get(n, 0) > 1]
    margin = [n for n in dict.fromkeys(MARGIN + list(multi))
              if multi.get(n, 0) > 1 and n not in local]
    spines = {n: snap(right + 0.8 * k) for k, n in enumerate(margin)}
    return wire(spines, local)


PORTS = re.search(r"\.subckt uvov_core ([^\n]*)",
                  re.sub(r"\n\+", " ", (ROOT / "cells" / "uvov_core.spice").read_text())
                  ).group(1).split() + ["u", "x"]


def labels(spines):
    for k, net in enumerate(PORTS):
        if not any(net in c.nets for c in CHANNELS):
            # a port that no device of the core uses, kept for the level above
            rect("met2", X0 + 1.0 * k, -1.5, X0 + 1.0 * k + 0.5, -1.0)
            label("met2", net, X0 + 1.0 * k + 0.25, -1.25)
        elif net in spines:
            ys = [c.y(net) for c in CHANNELS if net in c.nets]
            label("met3", net, spines[net], ys[0])
        else:
            c = next(c for c in CHANNELS if net in c.nets)
            xs = [p[1] for p in PINS if p[0] == net]
            label("met2", net, xs[0], c.y(net))


def plot(path):
    """Small picture of the drawn core, for the datasheet."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    shown = [("nwell", "#d8e8d0"), ("rpm", "#f3e0c0"), ("diff", "#7fbf7f"), ("poly", "#d04040"),
             ("met2", "#8080e0"), ("met4", "#707070"), ("capm", "#c0a0d0")]
    (x0, y0), (x1, y1) = cell.bounding_box()
    fig, ax = plt.subplots(figsize=(3.2, 3.2 * (y1 - y0) / (x1 - x0)), dpi=110)
    for layer, colour in shown:
        l, d = LAYER[layer]
        polys = [p.points for p in cell.polygons if (p.layer, p.datatype) == (l, d)]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=0.8))
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"uvov_core, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=8)
    ax.tick_params(labelsize=6)
    fig.tight_layout()
    fig.savefig(path)


if __name__ == "__main__":
    spines = draw()
    labels(spines)
    out = ROOT / "build" / "gds" / "uvov_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lib.add(cell)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"uvov_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(DEV)} devices")
    if "--png" in sys.argv:
        plot(sys.argv[sys.argv.index("--png") + 1])

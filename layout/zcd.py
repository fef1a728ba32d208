"""Layout of the comparator core zcd (ip/zcd.spice), drawn with klayout.db.

    python3 layout/zcd.py OUT_DIR      writes OUT_DIR/zcd.gds (top cell zcd) and
                                       OUT_DIR/zcd_tiles.gds (top cell zcd_tiles: zcd_s, zcd_a,
                                       zcd_b side by side, for the floorplan and the picture)

The devices are read from ip/zcd.spice (and the gates of ip/gates.spice), so the drawing
cannot drift from the schematic: every device is placed exactly once (split devices by parts
that add up to its width), or the script stops.

Floorplan. Devices stand in blocks, each inside its own guard ring (p+ tap on VSS around the
nfets, n+ tap in an nwell on VCTL around the pfets); blocks stand side by side in bands.
Every device has its diffusion top on the band's line and brings each terminal up in li1 to
one pin line above its gate contacts, so no wire crosses a device. A terminal on the ring's
own supply runs up into the ring instead. From each pin a met2 riser climbs into the channel
above its band, where each net has one met3 track; nets that leave the channel (or are ports)
reach a met4 column of their own, over the devices near the median of their pins. Risers,
tracks and columns each sit on one layer and one direction, so no two nets can touch.

Coupling. A few tens of fF between the comparator's high-gain nodes (x, y, d2, vg) make the
clamp loop ring and the search miss its code; a few fF from a switching net kick the high-
impedance bias lines (IB, pb, nr, pq, pdr, vcn) by millivolts. So: columns stand 1.26 um
apart (not at minimum space), a bias line's column has no neighbour within 2.86 um, a bias
line's track has a supply track on either side (extra VSS shields where the channel has too
few), signal tracks have logic tracks between them where a channel has any, and the signal
path (pair, cascodes, stage 2 and 3, their pfets) sits in neighbouring bands.
Stage 2 is the most sensitive: D2 moves by tens of mV while X swings by over a volt, so each
fF between them costs as much delay as several fF from D2 to ground. So D2 takes the lowest
track with M2's drain and VG (quiet nodes) between it and X; risers are minimum met2 width
between their pads; on each device whose gate and one terminal are two gain nodes (MN2,
MFN, MFP, MN3, MP3G, the inverter after Y; and MP2, whose gate is the bias line PQ) the gate
pin stands 1 um from that terminal's pin, moved toward the quiet one; MFP is drawn turned
over, its D2 source away from MP2's drain (X); and the I0 row has one gate poly with one
contact, so no PB riser stands beside D2's.

Matching.
  - Input pair M1/M2 (each split in two, W = 3 um) and cascodes MC1/MC2 (two of W = 1 um):
    ABBA, common centroid in the row, with a shorted dummy at each end of each group.
  - Trim DAC: the 46 long-L unit pfets (13 reference units, 31 binary units, the series half
    unit) in one array on one gate poly, at one pitch, each bit spread symmetrically about the
    array's centre, two shorted dummies at each end.
  - Bias mirrors (L = 4 um units, drawn with their current along y to keep rows short): the
    I0 sources A A A B B B B B B A A A (M1 side A, D2 side B: common centroid, the D2 side
    together, for a short D2) on one gate poly, the pfet reference diode with its nfet-line
    copy at its centre, the nfet reference line interleaved with its copies, dummies at the
    ends.
Dummies have gate, source, drain and body on the ring's supply, so LVS drops them.

Layer numbers and minimum rules: the kit's GDS map (sky130A) and the device geometry that the
kit's own Magic generator draws (contact to gate 0.06 um, poly contact 0.235 um from p+
diffusion, npc 0.1 um around a poly contact, the 2.0 um contact slot of a precision poly
resistor), and the rules that Magic's full deck showed (0.12 um of tap past a tap contact).
"""

import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---- layers (GDS layer, datatype) ----------------------------------------------------------
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "met4_label": (71, 5), "met4_pin": (71, 16),
    "boundary": (235, 4),
}

GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


# ---- rules used (um) -----------------------------------------------------------------------
CO = 0.17          # licon and mcon size
CO_SP = 0.17       # licon spacing
CO_DIFF = 0.06     # licon to diffusion edge and to gate
POLY_END = 0.13    # gate poly past diffusion
HEAD_GAP = 0.16    # diffusion top to the poly contact head (its licon 0.24 from p+ diffusion)
HEAD = 0.33        # poly contact head (licon + 2 x 0.08)
PIN_DY = 0.9       # pin line above the diffusion top
PIN_PITCH = 0.5    # least distance between two pins
PAD_W, PAD_H = 0.30, 0.34   # met1 / met2 pad around a via1
DEV_GAP = 0.6      # diffusion to diffusion between devices
RING_W = 0.34      # guard ring width (tap, li, met1)
RING_CLR = 0.8     # device extent to the ring
TRACK_W, TRACK_PITCH = 0.34, 0.7   # met3 tracks
COL_W, COL_PITCH = 0.34, 1.6       # met4 columns, 1.26 um apart against coupling
RISER_W = 0.14     # met2 risers (pads of PAD_W at both ends)
DUM_POLY = 0.24 + CO + 0.08   # DAC dummy poly past its diffusion, to hold its contact


class Art:
    """Shapes by layer; merged on output."""

    def __init__(self):
        self.reg = {k: db.Region() for k in L}
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((x1, x2))
        ya, yb = sorted((y1, y2))
        self.reg[layer].insert(db.Box(int(round(snap(xa) * 1000)), int(round(snap(ya) * 1000)),
                                      int(round(snap(xb) * 1000)), int(round(snap(yb) * 1000))))

    def cbox(self, layer, x, y, w, h):
        self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def write(self, layout, cell):
        for name, reg in self.reg.items():
            if reg.is_empty():
                continue
            li = layout.layer(*L[name])
            cell.shapes(li).insert(reg.merged())
        for layer, text, x, y in self.labels:
            li = layout.layer(*L[layer])
            cell.shapes(li).insert(db.Text(text, db.Trans(int(round(x * 1000)), int(round(y * 1000)))))


# ---- schematic -------------------------------------------------------------------------------
class Dev:
    def __init__(self, name, model, d, g, s, b, w, l):
        self.name, self.model = name, model
        self.d, self.g, self.s, self.b, self.w, self.l = d, g, s, b, w, l


def _read_subckts(paths):
    subs = {}
    for path in paths:
        cur = None
        lines = []
        for raw in open(path):
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            tok = line.split()
            if tok[0].lower() == ".subckt":
                ports, params = [], {}
                for t in tok[2:]:
                    if "=" in t:
                        k, v = t.split("=")
                        params[k.lower()] = float(v)
                    else:
                        ports.append(t)
                cur = {"ports": ports, "params": params, "body": []}
                subs[tok[1]] = cur
            elif tok[0].lower() == ".ends":
                cur = None
            elif cur is not None:
                cur["body"].append(tok)
    return subs


def _value(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return float(eval(text[1:-1], {"__builtins__": {}}, dict(params)))
    return float(text)


def flatten(subs, top):
    """Leaf MOS and resistor devices of subckt top, with hierarchical names."""
    devs = []

    def walk(name, prefix, netmap, params):
        sub = subs[name]
        for tok in sub["body"]:
            inst = tok[0]
            args = [t for t in tok[1:] if "=" not in t]
            kv = {}
            for t in tok[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    kv[k.lower()] = v
            model = args[-1]
            nodes = args[:-1]

            def net(n):
                if n in netmap:
                    return netmap[n]
                return prefix + n

            full = prefix + inst
            if model.startswith("sky130_fd_pr__") and "res_" not in model:
                d, g, s, b = (net(n) for n in nodes)
                devs.append(Dev(full, model, d, g, s, b, _value(kv["w"], params), _value(kv["l"], params)))
            elif model.startswith("sky130_fd_pr__res_"):
                a, c, b = (net(n) for n in nodes)
                devs.append(Dev(full, model, a, None, c, b, 0.35, _value(kv["l"], params)))
            else:
                child = subs[model]
                cparams = dict(child["params"])
                for k, v in kv.items():
                    cparams[k] = _value(v, params)
                cmap = {p: net(n) for p, n in zip(child["ports"], nodes)}
                walk(model, full + ".", cmap, cparams)

    ports = subs[top]["ports"]
    walk(top, "", {p: p for p in ports}, {})
    return devs, ports


# ---- devices ----------------------------------------------------------------------------------
class Pin:
    """A terminal brought to the pin line: li1 below it (mcon added here), or, on a ring
    (on_met1), met1 already under it."""

    def __init__(self, net, x, y, on_met1=False):
        self.net, self.x, self.y, self.on_met1 = net, x, y, on_met1


def riser_pins(art, terminals, dummy, rail, ring_top, y0):
    """li risers of a device's terminals (net, x, lowest y): a dummy's or a rail net's up into
    the ring above, any other's up to the pin line, where it becomes a Pin."""
    pins = []
    for net, x, y_lo in terminals:
        if dummy or net == rail:
            art.box("li", x - CO / 2, y_lo, x + CO / 2, ring_top + 0.1)
        else:
            art.box("li", x - CO / 2, y_lo, x + CO / 2, y0 + PIN_DY + CO / 2 + 0.08)
            pins.append(Pin(net, x, y0 + PIN_DY))
    return pins


def sd_ext(l):
    """Diffusion past the gate on each side: the contact at the outer end, and source, gate
    and drain pins at least PIN_PITCH apart."""
    return max(CO_DIFF * 2 + CO, PIN_PITCH + CO_DIFF + CO / 2 - l / 2)


def contacts_along(y_lo, y_hi):
    """Centres of licons spread along a strip from y_lo to y_hi (edges inclusive of 0.06)."""
    span = y_hi - y_lo - 2 * CO_DIFF
    n = max(1, int((span - CO) // (CO + CO_SP)) + 1)
    used = n * CO + (n - 1) * CO_SP
    y0 = y_lo + (y_hi - y_lo - used) / 2 + CO / 2
    return [y0 + i * (CO + CO_SP) for i in range(n)]


class Mos:
    """One single-finger MOS: current along x, gate poly along y, diffusion top at y = 0.
    shift > 0 moves the gate's contact and pin that far toward the drain (< 0: toward the
    source) over a longer diffusion on that side, so the gate pin stands 2 x PIN_PITCH from
    the pin on the other side: used where gate and that terminal are two gain nodes."""

    def __init__(self, name, w, l, d, g, s, dummy=False, shift=0.0):
        self.name, self.w, self.l = name, w, l
        self.d, self.g, self.s = d, g, s
        self.dummy = dummy
        self.shift = shift
        self.sd = sd_ext(l)
        self.sd_s = self.sd + max(0.0, -shift)
        self.sd_d = self.sd + max(0.0, shift)
        self.width = self.sd_s + l + self.sd_d
        self.bottom = -w - POLY_END

    def draw(self, art, x0, y0, rail, ring_top, ring_bot=None):
        w, l = self.w, self.l
        art.box("diff", x0, y0 - w, x0 + self.width, y0)
        xg0, xg1 = x0 + self.sd_s, x0 + self.sd_s + l
        xg = (xg0 + xg1) / 2
        xh = xg + self.shift
        art.box("poly", xg0, y0 - w - POLY_END, xg1, y0 + HEAD_GAP)
        hw = max(HEAD, l)
        art.box("poly", min(xg - hw / 2, xh - HEAD / 2), y0 + HEAD_GAP,
                max(xg + hw / 2, xh + HEAD / 2), y0 + HEAD_GAP + HEAD)
        yc = y0 + HEAD_GAP + HEAD / 2
        art.cbox("licon", xh, yc, CO, CO)
        art.cbox("npc", xh, yc, CO + 0.2, CO + 0.2)
        pins = []
        xs = x0 + CO_DIFF + CO / 2
        xd = x0 + self.width - CO_DIFF - CO / 2
        for x in (xs, xd):
            for y in contacts_along(y0 - w, y0):
                art.cbox("licon", x, y, CO, CO)
        ybot = contacts_along(y0 - w, y0)[0] - CO / 2 - 0.08
        terminals = ((self.s, xs, ybot), (self.g, xh, yc - CO / 2 - 0.08), (self.d, xd, ybot))
        return pins + riser_pins(art, terminals, self.dummy, rail, ring_top, y0)

    def implant_box(self, x0, y0):
        return (x0, y0 - self.w, x0 + self.width, y0)


class VMos:
    """One single-finger MOS with its current along y, for long channels: diffusion W wide
    (top at y = 0, drain contacts there), gate poly across it, the gate contact beside it on
    the right, source contacts at the bottom into the ring below. The source must be on the
    ring's supply. Takes W + 0.5 um of row instead of L + 0.58 um. join: the gate poly runs on
    across the gap into the next device's gate, with no contact or pin of its own (a row of
    devices on one gate net then has one gate contact, on its last device)."""

    def __init__(self, name, w, l, d, g, s, dummy=False):
        self.name, self.w, self.l = name, w, l
        self.d, self.g, self.s = d, g, s
        self.dummy = dummy
        self.join = False
        self.sd = 2 * CO_DIFF + CO
        self.h = l + 2 * self.sd
        self.gx = 0.24 + CO + 0.08          # poly past the diffusion, to hold the gate contact
        self.width = w + self.gx
        self.bottom = -self.h - 0.3

    def draw(self, art, x0, y0, rail, ring_top, ring_bot=None):
        w, sd = self.w, self.sd
        yb = y0 - self.h
        art.box("diff", x0, yb, x0 + w, y0)
        yg0, yg1 = yb + sd, y0 - sd
        xp1 = x0 + w + self.gx + (DEV_GAP if self.join else 0.0)
        art.box("poly", x0 - POLY_END, yg0, xp1, yg1)
        xg = x0 + w + 0.24 + CO / 2
        ygc = y0 - sd - CO / 2 - 0.08
        if not self.join:
            art.cbox("licon", xg, ygc, CO, CO)
            art.cbox("npc", xg, ygc, CO + 0.2, CO + 0.2)
        # drain contacts along the top, source contacts along the bottom
        xs = contacts_along(x0, x0 + w)
        for x in xs:
            art.cbox("licon", x, y0 - CO_DIFF - CO / 2, CO, CO)
            art.cbox("licon", x, yb + CO_DIFF + CO / 2, CO, CO)
        art.box("li", xs[0] - CO / 2, y0 - CO_DIFF - CO - 0.08, xs[-1] + CO / 2, y0 - CO_DIFF + 0.08)
        art.box("li", xs[0] - CO / 2, yb + CO_DIFF - 0.08, xs[-1] + CO / 2, yb + CO_DIFF + CO + 0.08)
        assert self.dummy or self.s == rail, f"{self.name}: source must be on {rail}"
        art.box("li", x0 + w / 2 - CO / 2, ring_bot - 0.1, x0 + w / 2 + CO / 2, yb + CO_DIFF + CO)
        xd = x0 + w / 2
        terminals = [(self.d, xd, y0 - CO_DIFF - CO)]
        if not self.join:
            terminals.append((self.g, xg, ygc - CO / 2 - 0.08))
        return riser_pins(art, terminals, self.dummy, rail, ring_top, y0)

    def implant_box(self, x0, y0):
        return (x0, y0 - self.h, x0 + self.width, y0)


class Res:
    """res_high_po_0p35 lying along x, top edge of its poly at y = 0: body, the kit's 2.08 um
    heads with the 0.19 x 2.0 um contact slot, psdm, npc, rpm; pins at the heads' centres."""
    HEAD_LEN = 2.08
    W = 0.35

    def __init__(self, name, l, a, b):
        self.name, self.l, self.a, self.b = name, l, a, b
        self.width = l + 2 * self.HEAD_LEN + 2 * 0.46
        self.bottom = -self.W - 0.46

    def draw(self, art, x0, y0, rail, ring_top, ring_bot=None):
        xp0 = x0 + 0.46                       # rpm reaches 0.2 past the poly's ends; keep 0.46
        xb0 = xp0 + self.HEAD_LEN
        xb1 = xb0 + self.l
        xp1 = xb1 + self.HEAD_LEN
        yp0, yp1 = y0 - self.W, y0
        art.box("poly", xp0, yp0, xp1, yp1)
        art.box("polyres", xb0, yp0, xb1, yp1)
        art.box("psdm", xp0 - 0.11, yp0 - 0.11, xp1 + 0.11, yp1 + 0.11)
        art.box("npc", xp0 - 0.095, yp0 - 0.095, xp1 + 0.095, yp1 + 0.095)
        art.box("rpm", xp0 - 0.2, yp0 - 0.46, xp1 + 0.2, yp1 + 0.46)
        pins = []
        for net, xa, xb in ((self.a, xb0 - 2.0, xb0), (self.b, xb1, xb1 + 2.0)):
            art.box("licon", xa, yp0 + 0.08, xb, yp1 - 0.08)
            art.box("li", xa - 0.08, yp0, xb + 0.08, yp1)
            xc = (xa + xb) / 2
            art.box("li", xc - CO / 2, yp0, xc + CO / 2, y0 + PIN_DY + CO / 2 + 0.08)
            pins.append(Pin(net, xc, y0 + PIN_DY))
        return pins

    def implant_box(self, x0, y0):
        return None


def ring(art, x1, y1, x2, y2, kind):
    """Guard ring whose inner edge is (x1, y1, x2, y2): tap, licons, li, mcons, met1."""
    w = RING_W
    sides = [(x1 - w, y2, x2 + w, y2 + w), (x1 - w, y1 - w, x2 + w, y1),
             (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
    for s in sides:
        art.box("tap", *s)
        art.box("li", *s)
        art.box("met1", *s)
    # contacts along each side
    for (xa, ya, xb, yb) in sides:
        horiz = (xb - xa) > (yb - ya)
        if horiz:
            # 0.12 of tap past the end contacts (licon.7)
            n = int((xb - xa - 0.24 - CO) // 0.36) + 1
            for i in range(n):
                x = xa + 0.12 + 0.085 + i * 0.36
                art.cbox("licon", x + 0.0, (ya + yb) / 2, CO, CO)
                art.cbox("mcon", x, (ya + yb) / 2, CO, CO)
        else:
            n = int((yb - ya - 0.5) // 0.36)
            for i in range(n):
                y = ya + 0.25 + 0.085 + i * 0.36
                art.cbox("licon", (xa + xb) / 2, y, CO, CO)
                art.cbox("mcon", (xa + xb) / 2, y, CO, CO)
    imp = "psdm" if kind == "n" else "nsdm"
    g = 0.125
    for (xa, ya, xb, yb) in sides:
        art.box(imp, xa - g, ya - g, xb + g, yb + g)
    if kind == "p":
        art.box("nwell", x1 - w - 0.18, y1 - w - 0.18, x2 + w + 0.18, y2 + w + 0.18)


class Block:
    """A row of devices inside one guard ring. kind 'n' (ring VSS) or 'p' (nwell, ring VCTL)."""

    def __init__(self, name, kind, items, lvt=False):
        self.name, self.kind, self.items, self.lvt = name, kind, items, lvt
        self.rail = "VSS" if kind == "n" else "VCTL"

    def size(self):
        width = sum(it.width for it in self.items) + DEV_GAP * (len(self.items) - 1)
        bottom = min(it.bottom for it in self.items)
        return width, bottom

    def extent(self):
        """Outer box relative to (x0 = first device, y0 = diffusion top)."""
        width, bottom = self.size()
        return (-RING_CLR - RING_W, bottom - RING_CLR - RING_W,
                width + RING_CLR + RING_W, PIN_DY + 0.77 + RING_W)

    def draw(self, art, x0, y0):
        width, bottom = self.size()
        ring_top = y0 + PIN_DY + 0.77
        pins = []
        x = x0
        imps = []
        for it in self.items:
            pins += it.draw(art, x, y0, self.rail, ring_top, y0 + bottom - RING_CLR)
            ib = it.implant_box(x, y0)
            if ib:
                imps.append(ib)
            x += it.width + DEV_GAP
        if imps:
            xa = min(b[0] for b in imps) - 0.125
            ya = min(b[1] for b in imps) - 0.125
            xb = max(b[2] for b in imps) + 0.125
            yb = max(b[3] for b in imps) + 0.125
            art.box("nsdm" if self.kind == "n" else "psdm", xa, ya, xb, yb)
            if self.lvt:
                art.box("lvtn", xa - 0.06, ya - 0.2, xb + 0.06, y0 + HEAD_GAP + HEAD + 0.18)
        x1, y1 = x0 - RING_CLR, y0 + bottom - RING_CLR
        x2, y2 = x0 + width + RING_CLR, ring_top
        ring(art, x1, y1, x2, y2, self.kind)
        # the ring's own pin, on its top side at the left corner
        pins.append(Pin(self.rail, x1 - RING_W / 2, y2 + RING_W / 2, on_met1=True))
        return pins


class DacArray:
    """The trim DAC's unit pfets (W = 0.42, L = 12) in one array: current along y, one
    common gate poly (PDR) taken up through a gap at the centre, sources at the bottom into
    the ring (VCTL), drains up to the pin line. The series half unit (XUH_0, XUH_1) stands at
    the centre with XUH_0 turned over: their bottoms are joined (net uhm). Two dummies at each
    end on their own poly, all on VCTL."""
    PITCH = 0.69
    W, LG = 0.42, 12.0
    SD = 2 * CO_DIFF + CO
    GAP = 0.6          # diffusion gap at the centre, for the gate riser
    DUM_GAP = 0.47     # unit poly end 0.13 + poly space 0.21 + dummy poly end 0.13

    def __init__(self, left, right, units, gate, rail="VCTL"):
        """left, right: unit instance names from the centre outward; units: name -> Dev."""
        self.left, self.right, self.units, self.gate = left, right, units, gate
        self.kind, self.rail = "p", rail
        self.h = self.LG + 2 * self.SD
        P, W = self.PITCH, self.W
        cols = []          # (x of the diffusion's left edge, kind, name), left to right
        x = 0.0
        for _ in range(2):
            cols.append((x, "dummy", None))
            x += P
        x += self.DUM_GAP + W - P
        for name in reversed(left):
            cols.append((x, "unit", name))
            x += P
        x += self.GAP + W - P
        self.xgate = x - self.GAP / 2
        for name in right:
            cols.append((x, "unit", name))
            x += P
        x += self.DUM_GAP + W - P
        for _ in range(2):
            cols.append((x, "dummy", None))
            x += P
        self.cols = cols
        self.width = cols[-1][0] + W

    def extent(self):
        return (-RING_CLR - RING_W - DUM_POLY, -self.h - RING_CLR - RING_W,
                self.width + DUM_POLY + RING_CLR + RING_W, PIN_DY + 0.77 + RING_W)

    def draw(self, art, x0, y0):
        W = self.W
        cols = [(x0 + x, k, n) for (x, k, n) in self.cols]
        xgate = x0 + self.xgate
        ytop, ybot = y0, y0 - self.h
        ring_top = y0 + PIN_DY + 0.77
        xr0 = cols[0][0] - DUM_POLY - RING_CLR
        xr1 = cols[-1][0] + W + DUM_POLY + RING_CLR
        ring_bot = ybot - RING_CLR
        pins = []
        yg0, yg1 = ybot + self.SD, ytop - self.SD
        # unit gate poly, from the first unit's left end to the last unit's right end
        units = [c for c in cols if c[1] == "unit"]
        art.box("poly", units[0][0] - POLY_END, yg0, units[-1][0] + W + POLY_END, yg1)
        # gate riser through the centre gap, head above the diffusion top
        art.box("poly", xgate - 0.075, yg1, xgate + 0.075, ytop + HEAD_GAP)
        art.box("poly", xgate - HEAD / 2, ytop + HEAD_GAP, xgate + HEAD / 2, ytop + HEAD_GAP + HEAD)
        yc = ytop + HEAD_GAP + HEAD / 2
        art.cbox("licon", xgate, yc, CO, CO)
        art.cbox("npc", xgate, yc, CO + 0.2, CO + 0.2)
        art.box("li", xgate - CO / 2, yc - CO / 2 - 0.08, xgate + CO / 2, ytop + PIN_DY + CO / 2 + 0.08)
        pins.append(Pin(self.gate, xgate, ytop + PIN_DY))
        # dummy polys: each end's pair on one poly, contact on the outer side, li to the ring
        for grp, outer in ((cols[:2], -1), (cols[-2:], 1)):
            xa = grp[0][0] - POLY_END
            xb = grp[-1][0] + W + POLY_END
            if outer < 0:
                xa = grp[0][0] - DUM_POLY
                xcon = grp[0][0] - 0.24 - CO / 2
            else:
                xb = grp[-1][0] + W + DUM_POLY
                xcon = grp[-1][0] + W + 0.24 + CO / 2
            art.box("poly", xa, yg0, xb, yg1)
            ym = (yg0 + yg1) / 2
            art.cbox("licon", xcon, ym, CO, CO)
            art.cbox("npc", xcon, ym, CO + 0.2, CO + 0.2)
            art.box("li", xcon - CO / 2, ring_bot - 0.1, xcon + CO / 2, ym + CO / 2 + 0.08)
        # diffusions, contacts, wires
        uh = {"XUH_0": None, "XUH_1": None}
        for (x, kind, name) in cols:
            art.box("diff", x, ybot, x + W, ytop)
            xc = x + W / 2
            yt = ytop - CO_DIFF - CO / 2
            yb = ybot + CO_DIFF + CO / 2
            art.cbox("licon", xc, yt, CO, CO)
            art.cbox("licon", xc, yb, CO, CO)
            if kind == "dummy":
                top_net = bot_net = self.rail
            else:
                dev = self.units[name]
                assert dev.g == self.gate and dev.b == self.rail, name
                if name == "XUH_0.XM":
                    top_net, bot_net = dev.s, dev.d      # turned over: its drain (uhm) below
                else:
                    top_net, bot_net = dev.d, dev.s
                if name in ("XUH_0.XM", "XUH_1.XM"):
                    uh[name[:5]] = (xc, yb)
            # top
            if top_net == self.rail:
                art.box("li", xc - CO / 2, yt - CO / 2 - 0.08, xc + CO / 2, ring_top + 0.1)
            else:
                art.box("li", xc - CO / 2, yt - CO / 2 - 0.08, xc + CO / 2, ytop + PIN_DY + CO / 2 + 0.08)
                pins.append(Pin(top_net, xc, ytop + PIN_DY))
            # bottom
            if bot_net == self.rail:
                art.box("li", xc - CO / 2, ring_bot - 0.1, xc + CO / 2, yb + CO / 2 + 0.08)
            else:
                assert name in ("XUH_0.XM", "XUH_1.XM"), name
        (xa, ya), (xb, yb_) = uh["XUH_0"], uh["XUH_1"]
        assert abs(ya - yb_) < 1e-9 and abs(abs(xb - xa) - self.PITCH) < 1e-6, "half unit pair must be adjacent"
        art.box("li", min(xa, xb) - CO / 2 - 0.08, ya - CO / 2, max(xa, xb) + CO / 2 + 0.08, ya + CO / 2)
        art.box("psdm", cols[0][0] - 0.125, ybot - 0.125, cols[-1][0] + W + 0.125, ytop + 0.125)
        ring(art, xr0, ring_bot, xr1, ring_top, "p")
        pins.append(Pin(self.rail, xr0 - RING_W / 2, ring_top + RING_W / 2, on_met1=True))
        return pins


# ---- the comparator ------------------------------------------------------------------------
def spread(counts):
    """Order of group labels so that each group is spread evenly (largest first)."""
    total = sum(counts.values())
    slots = [None] * total
    for label, n in sorted(counts.items(), key=lambda kv: -kv[1]):
        free = [i for i, s in enumerate(slots) if s is None]
        for k in range(n):
            idx = free[int((k + 0.5) * len(free) / n)]
            slots[idx] = label
    return slots


def dac_halves(devs):
    """Unit names for the two halves of the DAC array, from the centre outward: each bit's
    units split equally (bit 0 and one reference unit beside the centre on the right, the
    half-unit pair beside it on the left) and spread the same way in both halves."""
    groups = {}
    for d in devs:
        m = re.match(r"(XU\d|XUR)", d.name)
        if m and d.name.startswith(("XU0_", "XU1_", "XU2_", "XU3_", "XU4_", "XUR")):
            groups.setdefault(m.group(1), []).append(d.name)
    for k in groups:
        groups[k].sort(key=lambda n: int(re.findall(r"\d+", n.split(".")[0])[-1]))
    left = ["XUH_1.XM", "XUH_0.XM"]
    right = [groups["XU0"].pop(), groups["XUR"].pop()]
    half_counts = {k: len(v) // 2 for k, v in groups.items() if k != "XU0"}
    assert not groups["XU0"]
    order = spread(half_counts)
    for label in order:
        left.append(groups[label].pop())
    for label in order:
        right.append(groups[label].pop())
    for k, v in groups.items():
        assert not v, (k, v)
    return left, right


def build():
    subs = _read_subckts([os.path.join(ROOT, "ip", "zcd.spice"), os.path.join(ROOT, "ip", "gates.spice")])
    devs, ports = flatten(subs, "zcd")
    by = {d.name: d for d in devs}
    placed = {}

    def use(name, part=0, parts=1, shape=None, shift=0.0, swap=False):
        """Part `part` of `parts` of device `name`, drawn once only (Mos, or VMos for long
        channels)."""
        d = by[name]
        key = (name, part)
        assert key not in placed, key
        placed[key] = parts
        if shift or swap:
            # swap: source drawn on the right, drain on the left (LVS permutes them)
            dd, ss = (d.s, d.d) if swap else (d.d, d.s)
            return Mos(f"{name}#{part}", d.w / parts, d.l, dd, d.g, ss, shift=shift)
        return (shape or Mos)(f"{name}#{part}", d.w / parts, d.l, d.d, d.g, d.s)

    def vuse(name, part=0, parts=1):
        return use(name, part, parts, VMos)

    def vdummy(w, l):
        return VMos("dummy", w, l, None, None, None, dummy=True)

    def halves(name):
        return [use(name, 0, 2), use(name, 1, 2)]

    def res(name):
        d = by[name]
        placed[(name, 0)] = 1
        return Res(name, d.l, d.d, d.s)

    def dummy(w, l):
        return Mos("dummy", w, l, None, None, None, dummy=True)

    m1, m2, mc1, mc2 = halves("XM1"), halves("XM2"), halves("XMC1"), halves("XMC2")
    resb = Block("res", "n", [res("XRP"), res("XRN")])
    nsw = Block("nsw", "n", [use(n) for n in ("XSPC", "XSPR", "XSNR", "XSNC")])
    nbias = Block("nbias", "n", [vdummy(1, 4)] + [vuse(n) for n in (
        "XMNPQ1", "XMNPQ2", "XMNPQ3", "XMNR1", "XMNPD1", "XMNR2", "XMNPD2", "XMNR3",
        "XMNPQ4", "XMNPQ5", "XMNPQ6")] + [vdummy(1, 4)] + [use(n) for n in ("XMSIB", "XMNROFF")])
    nlogic = Block("nlogic", "n", [use(n) for n in (
        "XIEN.XMN", "XICAL.XMN", "XGRUN.XMNA", "XGRUN.XMNB", "XGCAL.XMNA", "XGCAL.XMNB",
        "XIT0.XMN", "XIT1.XMN", "XIT2.XMN", "XIT3.XMN", "XIT4.XMN",
        "XNO.XMNA", "XNO.XMNB", "XIO.XMN")])
    # pfet reference diode and its nfet-line copy
    ref = [vuse(f"XMPB{i}", k, 2) for i in (1, 2, 3, 4) for k in (0, 1)]
    nr = [vuse("XMPNR", k, 2) for k in (0, 1)]
    pmirror = Block("pmirror", "p", [vdummy(1, 4)] + ref[:4] + nr + ref[4:] + [vdummy(1, 4)])
    # The signal path in one band, so that its nodes (d2, x, y, vg, m2d, vcn) stay in one
    # channel on short tracks: the I0 sources (M1 side A, D2 side B: A B B A, common centroid,
    # the D2 side together) and the stage 2 and 3 pfets | stage 2 and 3 nfets | MFN, the
    # cascodes and the input pair (lvt) | the DAC's steering switches.
    a = [vuse(f"XMP0A{i}", k, 2) for i in (1, 2, 3) for k in (0, 1)]
    b = [vuse(f"XMP0B{i}", k, 2) for i in (1, 2, 3) for k in (0, 1)]
    # one gate poly (PB) along the I0 row, contacted on its last device: no PB riser beside
    # each D2 drain
    i0 = a[:3] + b + a[3:]
    for dev in i0[:-1]:
        dev.join = True
    # Where a gate and a terminal of one device are two gain nodes (d2 and x, x and y, y and
    # yb), or a bias line and a gain node (MP2: PQ and X), the gate's pin moves 0.5 um toward
    # the quiet terminal (shift), 1 um from the other
    pcore = Block("pcore", "p", [vdummy(1, 4)] + i0 + [vdummy(1, 4)] + [
        use("XMP3L"), use("XMYON"), use("XI2.XMP", shift=-0.5), use("XMP3G", shift=-0.5),
        use("XMP2", shift=-0.5), use("XMFP", shift=-0.5, swap=True)])
    ncore = Block("ncore", "n", [use("XMVGOFF"), use("XI2.XMN", shift=-0.5),
                                 use("XMN3", shift=-0.5), use("XMXOFF"), use("XMN2", shift=-0.5)])
    # lvt: the follower MFN, the cascodes and the input pair, each group A B B A with dummies
    pair = Block("pair", "n", [use("XMFN", shift=0.5), dummy(1, 0.5), mc1[0], mc2[0], mc2[1],
                               mc1[1], dummy(1, 0.5), dummy(3, 1), m1[0], m2[0], m2[1], m1[1],
                               dummy(3, 1)], lvt=True)
    # the DAC's steering switches, beside the pair (they end on VG and M2's drain)
    psw = Block("psw", "p", [use(n) for n in (
        "XSA0", "XSB0", "XSA1", "XSB1", "XSA2", "XSB2", "XSA3", "XSB3", "XSA4", "XSB4",
        "XSAH", "XSBH")])
    # the bias switches and the logic's pfets
    plogic = Block("plogic", "p", [use(n) for n in (
        "XMPOFF", "XMPQ", "XMPQOFF", "XMPDOFF",
        "XIEN.XMP", "XICAL.XMP", "XGRUN.XMPA", "XGRUN.XMPB", "XGCAL.XMPA", "XGCAL.XMPB",
        "XIT0.XMP", "XIT1.XMP", "XIT2.XMP", "XIT3.XMP", "XIT4.XMP",
        "XNO.XMPA", "XNO.XMPB", "XIO.XMP")])
    units = {d.name: d for d in devs if d.name.startswith("XU")}
    lh, rh = dac_halves(devs)
    for n in units:
        placed[(n, 0)] = 1
    dac = DacArray(lh, rh, units, gate=by["XUR0.XM"].g)
    # every device exactly once, every part present
    names = {k[0] for k in placed}
    missing = [d.name for d in devs if d.name not in names]
    assert not missing, f"devices not drawn: {missing}"
    for name in names:
        parts = placed[(name, 0)]
        assert all((name, k) in placed for k in range(parts)), name
    bands = [[nbias, nlogic], [pmirror, plogic], [resb, nsw], [pcore, ncore, pair, psw], [dac]]
    return bands, ports


# Supplies: shields. Bias lines: high impedance (a diode's 1/gm and a large gate
# load), kicked by any switching net beside them; each gets a supply track on either side.
# Logic nets: low impedance, placed between the comparator's signal nets where they can be.
SUPPLY = ("VSS", "VCTL")
BIAS = ("IB", "pb", "nr", "pq", "pdr", "vcn")
LOGIC = ("EN", "CAL", "T4", "T3", "T2", "T1", "T0", "enb", "calb", "t4b", "t3b", "t2b",
         "t1b", "t0b", "grun", "gcal")
# The high-gain nodes take the lowest tracks, bottom up: d2 lowest (its 11 risers shortest),
# then M2's drain and VG, which move by millivolts only and so stand between d2 and x as quiet
# neighbours (each fF of d2 to x is multiplied by stage 2's gain), then x and y.
CRITICAL = ("d2", "m2d", "vg", "x", "y")
SHIELD = "VSS"        # net of the extra shield tracks (a port: its column spans every channel)


def track_order(nets):
    """Tracks of one channel, bottom up, as (net, extra shield?): the high-gain nodes first
    (shortest risers), each with an empty row (None) above it; each bias line between two
    supply tracks (the channel's own supply tracks first, then extra VSS shields); then the
    other signal nets with logic nets between them where there are any."""
    supplies = [n for n in SUPPLY if n in nets]
    bias = sorted(n for n in nets if n in BIAS)
    logic = sorted(n for n in nets if n in LOGIC)
    signal = sorted(n for n in nets if n not in BIAS and n not in LOGIC and n not in SUPPLY)

    def shield():
        return (supplies.pop(0), False) if supplies else (SHIELD, True)

    order = []
    for n in [c for c in CRITICAL if c in signal]:
        signal.remove(n)
        order += [(n, False), (None, True)]
    if bias:
        for n in bias:
            order += [shield(), (n, False)]
        order.append(shield())
    while signal or logic:
        if signal:
            order.append((signal.pop(0), False))
        if logic:
            order.append((logic.pop(0), False))
    order += [(n, False) for n in supplies]
    return order


def draw(bands, ports):
    art = Art()
    band_gap = 1.7        # ring to ring; nwells (0.18 past their rings) 1.34 apart, over nwell.2a
    y = 0.0
    channels = []          # (y of the first track, pins, track order)
    width = 0.0
    for band in bands:
        exts = [blk.extent() for blk in band]
        y0 = y - min(e[1] for e in exts)      # diffusion line of this band
        x = 0.0
        pins = []
        for blk, e in zip(band, exts):
            x0 = x - e[0]
            pins += blk.draw(art, x0, y0)
            x = x0 + e[2] + band_gap
        width = max(width, x - band_gap)
        top = y0 + max(e[3] for e in exts)
        order = track_order({p.net for p in pins})
        channels.append((top + 0.6, pins, order))
        y = top + 0.6 + len(order) * TRACK_PITCH + 1.0
    # nets that leave their channel, or are ports, get a met4 column
    where = {}
    for i, (_, pins, _) in enumerate(channels):
        for p in pins:
            where.setdefault(p.net, set()).add(i)
    missing_ports = [p for p in ports if p not in where]
    assert not missing_ports, f"ports with no pin: {missing_ports}"
    vertical = [n for n, chans in where.items() if len(chans) > 1 or n in ports]
    # each column on a slot of COL_PITCH near the median of its pins; nets with the most
    # channels choose first
    slots = [COL_PITCH / 2 + i * COL_PITCH for i in range(int(width // COL_PITCH) + 60)]
    free = set(range(len(slots)))
    col_x = {}
    near_port = set()      # slots within two of a port's column: no other port there
    # bias lines choose first and keep both neighbouring slots empty (2.86 um of space)
    for net in sorted(vertical, key=lambda n: (n not in BIAS, -len(where[n]), n)):
        xs = sorted(p.x for _, pins, _ in channels for p in pins if p.net == net)
        want = xs[len(xs) // 2]
        ok = free - near_port if net in ports else free
        if net in BIAS:
            ok = {i for i in ok if i - 1 in free and i + 1 in free}
        k = min(ok, key=lambda i: (abs(slots[i] - want), i))
        free.discard(k)
        if net in BIAS:
            free.discard(k - 1)
            free.discard(k + 1)
        col_x[net] = slots[k]
        if net in ports:
            near_port.update(range(k - 2, k + 3))
    col_span = {}
    for y0c, pins, order in channels:
        xs = sorted({round(p.x, 3) for p in pins})
        for a_, b_ in zip(xs, xs[1:]):
            assert b_ - a_ >= PIN_PITCH - 1e-6, f"pins too close at x = {a_}, {b_}"
        # extent of each track: its pins and its column; a shield (or a supply track used
        # as one) also covers the tracks beside it
        span = []
        for net, extra in order:
            if net is None:                # an empty row beside a high-gain node
                span.append(None)
                continue
            mine = [p.x for p in pins if p.net == net and not extra]
            if net in col_x:
                mine.append(col_x[net])
            span.append([min(mine), max(mine)])
        for k, (net, extra) in enumerate(order):
            if net in SUPPLY:
                for j in (k - 1, k + 1):
                    if 0 <= j < len(order) and order[j][0] in BIAS:
                        span[k] = [min(span[k][0], span[j][0]), max(span[k][1], span[j][1])]
        for k, (net, extra) in enumerate(order):
            if net is None:
                continue
            yt = y0c + TRACK_W / 2 + k * TRACK_PITCH
            mine = [] if extra else [p for p in pins if p.net == net]
            xa, xb = span[k]
            if net in col_x:
                xc = col_x[net]
                art.cbox("via3", xc, yt, 0.2, 0.2)
                lo, hi = col_span.get(net, (yt, yt))
                col_span[net] = (min(lo, yt), max(hi, yt))
            if xb - xa < 0.4:              # a lone via: met3 area at least 0.24 um2
                xm = (xa + xb) / 2
                xa, xb = xm - 0.2, xm + 0.2
            art.box("met3", xa - 0.25, yt - TRACK_W / 2, xb + 0.25, yt + TRACK_W / 2)
            for p in mine:
                if not p.on_met1:
                    art.cbox("mcon", p.x, p.y, CO, CO)
                art.cbox("met1", p.x, p.y, PAD_W, PAD_H)
                art.cbox("via1", p.x, p.y, 0.15, 0.15)
                art.box("met2", p.x - RISER_W / 2, p.y, p.x + RISER_W / 2, yt)
                art.cbox("met2", p.x, p.y, PAD_W, PAD_H)
                art.cbox("met2", p.x, yt, PAD_W, 0.37)
                art.cbox("via2", p.x, yt, 0.2, 0.2)
    y_top = channels[-1][0] + len(channels[-1][2]) * TRACK_PITCH + 1.0
    for net, x in col_x.items():
        lo, hi = col_span[net]
        top = y_top if net in ports else hi + 0.25
        art.box("met4", x - COL_W / 2, lo - 0.25, x + COL_W / 2, top)
        if net in ports:
            art.box("met4_pin", x - COL_W / 2, top - 0.6, x + COL_W / 2, top)
            art.labels.append(("met4_label", net, x, top - 0.3))
            art.labels.append(("met4_pin", net, x, top - 0.3))
    return art


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    bands, ports = build()
    art = draw(bands, ports)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("zcd")
    art.write(layout, top)
    bb = top.dbbox()
    layout.write(os.path.join(out, "zcd.gds"))
    # three tiles side by side: zcd_s, zcd_a, zcd_b
    tiles = layout.create_cell("zcd_tiles")
    pitch = bb.width() + 5.0
    lb = layout.layer(*L["boundary"])
    for k, name in enumerate(("zcd_s", "zcd_a", "zcd_b")):
        dx = k * pitch
        tiles.insert(db.DCellInstArray(top.cell_index(), db.DTrans(db.DVector(dx, 0))))
        tiles.shapes(lb).insert(db.DBox(bb.left + dx, bb.bottom, bb.right + dx, bb.top))
        tiles.shapes(lb).insert(db.DText(name, db.DTrans(db.DVector(bb.left + dx + 1.0, bb.top - 3.0))))
    layout.write(os.path.join(out, "zcd_tiles.gds"))
    print(f"zcd: {bb.width():.2f} x {bb.height():.2f} um; zcd_tiles: {tiles.dbbox().width():.2f} x "
          f"{tiles.dbbox().height():.2f} um -> {out}")


if __name__ == "__main__":
    main()

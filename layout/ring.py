#!/usr/bin/env python3
"""Layout of the Gatvo ring (ip/ring.sp with ip/delay_cell.sp) in sky130A.

Draws the ring flat in one cell "ring" with gdstk, from the kit's layers
and rules, and writes build/gds/ring.gds. Every position follows from the
size table below; nothing is placed by hand.

Floorplan, bottom to top, each band across the four stage columns:
  substrate tap rail; the four tails in one row, interdigitated
  (1234 4321 ..., dummies at both ends); one tc track a stage; over each
  tail unit the cascode unit of the same stage, its source strips bridged
  on metal1 to the tail unit's drain at that stage's track; the tracks vcas
  and t1..t4 and a substrate tap rail; the four tail capacitors on one VDD
  bottom plate; the four input pairs (dummy, A B B A, dummy), gates below
  and drains above, each in its own p-well on its tail inside one deep
  n-well, whose n-well ring and walls run on up into the loads' n-well;
  the link channel on metal3, where the crossed link 4 -> 1 is drawn; the
  symmetric loads (dummy, D1 B1 B2 D2, dummy) under a VDD tap rail; the
  band switches and their vbp-gated pfets; the eight band banks, their
  units at the column's edges.
Every other column is drawn mirrored (its p node on the left), so that the
banks that face each other across a column's edge carry nodes one stage
(45 degrees) apart, and a column's own p and n banks stand a column apart.
Layers: li and metal1 inside the rows, metal2 horizontal tracks, metal4
(and metal3 for the bank plates) vertical risers, metal3 link tracks and
supply spines, the MIM between metal3 (bottom) and metal4 (top plate).
"""
import argparse
import pathlib

import gdstk

# ---- Size table (um), as in ip/delay_cell.sp and ip/ring.sp --------------
# nf: fingers of one device; the pair, load, cascode and tail come in units
# of two fingers that share a drain.
PAIR = dict(w=24, l=0.15, nf=4)      # XMN1, XMN2: A B B A in units
LOAD = dict(w=10, l=0.15, nf=2)      # XMPD1, XMPB1, XMPB2, XMPD2
CASC = dict(w=100, l=0.15, nf=12)    # XMC of each stage, one unit over each tail unit
TAIL = dict(w=100, l=0.5, nf=12)     # XMT of each stage, in the tail row
CTAIL = dict(w=11.2, l=11.2)         # XCT, tail to VDD
UNIT = dict(w=2.85, l=2.85)          # one band unit capacitor
UNITS = (1, 2, 4)                    # units of XC0, XC1, XC2 (their m)
SWITCH = (dict(w=2, l=0.15, nf=1),   # XS0, XS1, XS2
          dict(w=4, l=0.15, nf=2),
          dict(w=8, l=0.15, nf=4))
BIAS = dict(w=0.42, l=0.15, nf=1)    # XPB0, XPB1, XPB2
DUMMIES = 1                          # dummy fingers at each end of a row

# The link from each stage's outputs to the next stage's inputs (inp, inn),
# as in ip/ring.sp: stage 1 takes stage 4 crossed.
INPUTS = {1: ("o4n", "o4p"), 2: ("o1p", "o1n"), 3: ("o2p", "o2n"), 4: ("o3p", "o3n")}
# Link tracks from the bottom of the channel up: each is one stage (45
# degrees of the cycle) from its neighbours, never a node's complement.
LINK_ORDER = ("o1p", "o2p", "o3p", "o4p", "o1n", "o2n", "o3n", "o4n")

# ---- Kit layers (GDS layer, datatype) and grid ----------------------------
LAYER = dict(dnwell=(64, 18), nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20),
             licon=(66, 44), npc=(95, 20), nsdm=(93, 44), psdm=(94, 20),
             li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44),
             m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44),
             m4=(71, 20), capm=(89, 44))
TEXT = dict(m1=(68, 5), m2=(69, 5), m3=(70, 5), m4=(71, 5))
GRID = 5  # nm; every coordinate below is in nm

# Cut size and spacing (nm): licon, mcon, via1, via2, via3.
CUT = dict(licon=(170, 170), mcon=(170, 190), via1=(150, 170),
           via2=(200, 200), via3=(200, 200))
TRACK = 320      # metal2 track: a via1 with 0.085 um on two sides
RAIL = 800       # metal2 supply rail over a tap row
SPACE = 200      # between metal2 tracks
BAR0, BAR1 = 170, 500  # gate bar from the diffusion's edge: its contact 0.25 um off (licon.9)
BARZONE = 700    # diffusion edge to the first track
BRIDGE = 300     # a tail or cascode row to the metal1 of the tc bridges (m1.2 with margin)
RISER = 600      # metal4 riser width
TAILR = 1000     # metal4 tail riser width, at the column's middle
NODE_SPACE = 400  # between the tracks of ring nodes, where p and n run side by side
LINK = 400       # metal3 link track width
LINK_GAP = 600   # between link tracks
SRISER = 400     # metal3 risers from the s tracks down to a bank's lower groups
SGAP = 400       # between them (m3.3cd: 0.4 um beside a plate wider than 3 um)
MID_GAP = 2500   # between the innermost risers of a column's two banks: s0 of o_kp and of o_kn apart
MIM_KEEP = 1400  # unrelated metal3 to a MIM (capm.11, Magic 1.34 um)
MIM_GAP = 1600   # capm to capm on different bottom plates (capm.2b)
MIM_SAME = 840   # capm to capm on one bottom plate (capm.2a)
NDIFF_WELL = 500  # n diffusion and p tap to the n-well around them (difftap.9: 0.34 um)
DNW_IN = 1030    # deep n-well beyond an isolated p-well (nwell.6), and the ring's overlap inside (nwell.5a)
DNW_OUT = 400    # the ring's n-well beyond the deep n-well (nwell.5a)

CELL = gdstk.Cell("ring")
TARGET = [CELL]  # where box() and label() draw; a scratch cell while planning


def nm(um):
    return int(round(um * 1000 / GRID)) * GRID


def snap(v):
    return (v // GRID) * GRID


def box(layer, x0, y0, x1, y1):
    lay, dt = LAYER[layer]
    TARGET[0].add(gdstk.rectangle((x0 / 1e3, y0 / 1e3), (x1 / 1e3, y1 / 1e3), layer=lay, datatype=dt))


def label(text, layer, x, y):
    lay, tt = TEXT[layer]
    TARGET[0].add(gdstk.Label(text, (x / 1e3, y / 1e3), layer=lay, texttype=tt))


def cuts(layer, x0, y0, x1, y1):
    """As many cuts as fit in the box, centred on the grid."""
    size, space = CUT[layer]

    def fit(a, b):
        n = max(1, (b - a + space) // (size + space))
        start = a + ((b - a - n * size - (n - 1) * space) // (2 * GRID)) * GRID
        return [start + i * (size + space) for i in range(n)]

    for x in fit(x0, x1):
        for y in fit(y0, y1):
            box(layer, x, y, x + size, y + size)


# ---- Multi-finger MOS row ------------------------------------------------
def plan(devices):
    """Diffusion segments of a row: each device (d, g, s, nf) goes on from
    the strip its neighbour ended on (a shared source or drain), or starts a
    new diffusion; a device with an odd finger count starts on its drain, so
    that it ends on its source. A device given as (d, g, s, nf, x) starts a
    diffusion of its own at x (nm from the row's origin)."""
    segs = []
    for dev in devices:
        d, g, s, nf = dev[:4]
        at = dev[4] if len(dev) > 4 else None
        if at is None and segs and segs[-1]["strips"][-1] in (s, d):
            seg, a = segs[-1], segs[-1]["strips"][-1]
        else:
            a = d if nf % 2 else s
            seg = {"strips": [a], "gates": [], "at": at}
            segs.append(seg)
        b = d if a == s else s
        for i in range(nf):
            seg["gates"].append(g)
            seg["strips"].append(b if i % 2 == 0 else a)
    return segs


def geometry(devices, l, pitch=None):
    """Strip centres, fingers (left edge, gate, left and right strip) and
    diffusion spans from x = 0: contact 0.17 um, 0.055 um to the gate,
    0.06 um to the diffusion's end, 0.27 um between diffusions. pitch: a
    least strip-to-strip step, the gate centred in it."""
    step = max(280 + l, pitch or 0)
    strips, fingers, diffs, x = [], [], [], 0
    for seg in plan(devices):
        if seg["at"] is not None:
            if seg["at"] < x:
                raise ValueError("a placed diffusion overlaps the one before it")
            x = seg["at"]
        c = x + 145
        strips.append(dict(x=c, net=seg["strips"][0], end=True))
        for g, net in zip(seg["gates"], seg["strips"][1:]):
            fingers.append(dict(x=c + snap((step - l) // 2), gate=g, lo=len(strips) - 1, hi=len(strips)))
            c += step
            strips.append(dict(x=c, net=net, end=False))
        strips[-1]["end"] = True
        diffs.append((x, c + 145))
        x = c + 145 + 270
    return strips, fingers, diffs, x - 270


def gate_runs(strips, fingers, l, up, prefer):
    """Group fingers into runs of one gate net and give each run a side
    (top or bottom) and the strips where its poly bar is contacted: a strip
    of the gate's own net that leaves on that side, else one whose metal1
    leaves on the other side. Bars on one side keep 0.21 um apart."""
    side = lambda net: "top" if net in up else "bot"
    runs = []
    for i, f in enumerate(fingers):
        if runs and runs[-1]["gate"] == f["gate"] and runs[-1]["last"] == i - 1:
            runs[-1]["last"] = i
        else:
            runs.append(dict(gate=f["gate"], first=i, last=i))
    bars = {"top": [], "bot": []}
    sides = (prefer, "bot" if prefer == "top" else "top")
    for r in runs:
        lo, hi = fingers[r["first"]]["lo"], fingers[r["last"]]["hi"]
        poly = (fingers[r["first"]]["x"], fingers[r["last"]]["x"] + l)
        inner = list(range(lo + 1, hi))
        outer = [k for k in (lo, hi) if strips[k]["end"]]
        other = [k for k in (lo, hi) if not strips[k]["end"]]
        same = lambda ks, s: [k for k in ks if strips[k]["net"] == r["gate"] and side(r["gate"]) == s]
        free = lambda ks, s: [k for k in ks if side(strips[k]["net"]) != s]
        options = []
        for pick in (same, free):
            for ks in (inner, outer, other):
                options += [(s, pick(ks, s)) for s in sides]
        for s, pads in options:
            if not pads:
                continue
            b0 = min(poly[0], strips[pads[0]]["x"] - 165)
            b1 = max(poly[1], strips[pads[-1]]["x"] + 165)
            if all(b0 >= c1 + 210 or b1 + 210 <= c0 for c0, c1 in bars[s]):
                break
        else:
            raise ValueError(f"no room for the gate contact of {r['gate']}")
        bars[s].append((b0, b1))
        r.update(side=s, pads=pads, bar=(b0, b1), own=bool(same(pads, s)))
    return runs


def mos(x, y, kind, w, l, devices, up, prefer="top", pitch=None):
    """One row of fingers, its diffusion's lower left at (x, y). up: the nets
    whose metal1 leaves upward (the rest leave downward). Returns the stubs
    (x, net, y) that the channels above and below connect."""
    l = nm(l)
    strips, fingers, diffs, width = geometry(devices, l, pitch)
    runs = gate_runs(strips, fingers, l, up, prefer)
    y1 = y + w
    for d0, d1 in diffs:
        box("diff", x + d0, y, x + d1, y1)
    box("nsdm" if kind == "n" else "psdm", x - 125, y - 125, x + width + 125, y1 + 125)
    stubs = []
    for s in strips:
        c = x + s["x"]
        cuts("licon", c - 85, y + 60, c + 85, y1 - 60)
        box("li", c - 85, y - 20, c + 85, y1 + 20)
        cuts("mcon", c - 85, y + 60, c + 85, y1 - 60)
        box("m1", c - 115, y, c + 115, y1)
        stubs.append((c, s["net"], y1 if s["net"] in up else y))
    for r in runs:
        top = r["side"] == "top"
        for f in fingers[r["first"]:r["last"] + 1]:
            box("poly", x + f["x"], y - (130 if top else BAR1), x + f["x"] + l, y1 + (BAR1 if top else 130))
        p0, p1 = (y1 + BAR0, y1 + BAR1) if top else (y - BAR1, y - BAR0)
        box("poly", x + r["bar"][0], p0, x + r["bar"][1], p1)
        xs = [x + strips[k]["x"] for k in r["pads"]]
        box("li", xs[0] - 165, p0 + 80, xs[-1] + 165, p1 - 80)
        for c in xs:
            box("licon", c - 85, p0 + 80, c + 85, p1 - 80)
            box("mcon", c - 85, p0 + 80, c + 85, p1 - 80)
            if r["own"]:  # the strip's own metal1 passes over its gate bar
                box("m1", c - 115, min(p0 + 20, y), c + 115, max(p1 - 20, y1))
            else:
                box("m1", c - 115, p0 + 20, c + 115, p1 - 20)
                stubs.append((c, r["gate"], p1 - 20 if top else p0 + 20))
    for s in ("top", "bot"):
        bars = [r["bar"] for r in runs if r["side"] == s]
        if bars:
            n0, n1 = (y1 + BAR0 - 20, y1 + BAR1 + 20) if s == "top" else (y - BAR1 - 20, y - BAR0 + 20)
            box("npc", x + min(b[0] for b in bars) - 100, n0, x + max(b[1] for b in bars) + 100, n1)
    return stubs


def row_width(devices, l, pitch=None):
    return geometry(devices, nm(l), pitch)[3]


# ---- Taps, tracks and vias -------------------------------------------------
def tap_rail(yc, x0, x1, kind, m2=None):
    """A substrate or p-well (p) or n-well (n) tap under a metal2 rail; the
    rail's metal2 may run on beyond the tap, over m2 = (x0, x1)."""
    box("tap", x0, yc - 205, x1, yc + 205)
    box("psdm" if kind == "p" else "nsdm", x0 - 125, yc - 330, x1 + 125, yc + 330)
    cuts("licon", x0 + 120, yc - 85, x1 - 120, yc + 85)
    box("li", x0 + 40, yc - 85, x1 - 40, yc + 85)
    cuts("mcon", x0 + 120, yc - 85, x1 - 120, yc + 85)
    box("m1", x0 + 90, yc - 160, x1 - 90, yc + 160)
    cuts("via1", x0 + 150, yc - 75, x1 - 150, yc + 75)
    m0, m1 = m2 or (x0, x1)
    box("m2", m0, yc - RAIL // 2, m1, yc + RAIL // 2)


def land(xs, yfrom, yc, rail=False):
    """Metal1 from stubs' ends (x, y) to a track at yc, with a via1 on it;
    landing pads less than 0.3 um apart are joined. A rail's own metal1 and
    vias take the stubs that reach it."""
    for x, y in zip(xs, yfrom):
        box("m1", x - 115, min(y, yc), x + 115, max(y, yc))
    if rail:
        return
    xs = sorted(xs)
    for x in xs:
        box("via1", x - 75, yc - 75, x + 75, yc + 75)
    start = xs[0]
    for a, b in zip(xs, xs[1:] + [None]):
        if b is None or b - a > 320 + 300:
            box("m1", start - 160, yc - 160, a + 160, yc + 160)
            start = b


def stack(x0, x1, ys, top="m4"):
    """Via2 (and via3 to metal4) from metal2 tracks at ys up to a riser
    [x0, x1]; one metal3 pad spans the tracks."""
    for yc in ys:
        cuts("via2", x0 + 90, yc - 100, x1 - 90, yc + 100)
    if top == "m4":
        box("m3", x0, min(ys) - 250, x1, max(ys) + 250)
        for yc in ys:
            cuts("via3", x0 + 90, yc - 160, x1 - 90, yc + 160)


def channel(y, roles, space=SPACE):
    """Tracks stacked upward from y, in the order given: {role: yc}, end y."""
    out = {}
    for role in roles:
        out[role] = y + TRACK // 2
        y += TRACK + space
    return out, y - space


# ---- A band: one kind of row repeated over the columns ---------------------
GLOBAL = {"VDD", "VSS", "vbp", "vbn", "vcas", "b0", "b1", "b2", "t1", "t2", "t3", "t4"}


class Band:
    """Rows of one template at one height, one for each instance (x, nets);
    below and above, a channel of metal2 tracks, with a tap rail outermost
    where given. A global role's track spans the core; a local one spans
    what its instance reaches; a rail in local_rails is drawn under each
    instance alone, on the instance's net. Roles in joined get no track:
    their stubs are kept in self.joined for the caller to connect. order:
    roles nearest the row first; space: between its tracks; pitch: the
    rows' least strip step. y0: the row's height, where the band has no
    channel below it."""

    def __init__(self, y, kind, w, l, devices, instances, up, prefer, rails=(None, None), order=(),
                 well=False, local_rails=(), joined=(), y0=None, space=SPACE, pitch=None):
        self.kind, self.w, self.l, self.devices, self.pitch = kind, nm(w), l, devices, pitch
        self.instances, self.up, self.prefer, self.rails, self.well = instances, up, prefer, rails, well
        self.local_rails, self.joined_roles, self.joined = set(local_rails), set(joined), []
        # plan once on the template's nets, to learn which roles leave where
        TARGET[0] = gdstk.Cell("plan")  # only planning: nothing of it is kept
        stubs = mos(0, 0, kind, self.w, l, devices, up, prefer, pitch)
        TARGET[0] = CELL
        rank = lambda n: (list(order).index(n) if n in order else len(order), [s[1] for s in stubs].index(n))
        side = lambda top: sorted({n for _, n, sy in stubs if (sy > 0) == top} - set(rails) - self.joined_roles,
                                  key=rank)
        if y0 is not None:
            if rails[0] or side(False):
                raise ValueError("a band placed by its row's height has nothing below the row")
            self.bot, self.y0 = {}, y0
        else:
            if rails[0]:
                self.rail_bot = y + RAIL // 2
                y += RAIL + SPACE
            self.bot, y = channel(y, side(False)[::-1], space)
            self.y0 = y + BARZONE
        self.y1 = self.y0 + self.w
        self.top, y = channel(self.y1 + BARZONE, side(True), space)
        if rails[0]:
            self.bot[rails[0]] = self.rail_bot
        if rails[1]:
            self.top[rails[1]] = y + SPACE + RAIL // 2
            y += SPACE + RAIL
        self.y_end = y
        self.spans = [(x, x + row_width(devices, l, pitch)) for x, _ in instances]

    def has(self, role):
        return role in self.bot or role in self.top

    def where(self, role):
        """The centre of the track of a role, in either channel."""
        return self.bot[role] if role in self.bot else self.top[role]

    def draw(self, x_lo, x_hi, reach=lambda x, role: []):
        """Draw every instance, its tracks and the rails over [x_lo, x_hi];
        reach(x, role): the spans [x0, x1] of the risers that the local
        track of the instance at x must reach too."""
        for role in list(self.bot) + list(self.top):
            yc = self.where(role)
            if role in self.local_rails:
                continue
            if role in self.rails:
                tap_rail(yc, x_lo, x_hi, "p" if role == "VSS" else "n")
            elif role in GLOBAL:
                box("m2", GLOBAL_X0, yc - TRACK // 2, GLOBAL_X1, yc + TRACK // 2)
        for (x, nets), (x0, x1) in zip(self.instances, self.spans):
            rename = lambda n: nets.get(n, n)
            devs = [(rename(d), rename(g), rename(s)) + tuple(rest) for d, g, s, *rest in self.devices]
            stubs = mos(x, self.y0, self.kind, self.w, self.l, devs, {rename(n) for n in self.up}, self.prefer,
                        self.pitch)
            # a rail's net takes the stubs of every role renamed onto it
            role_of = {}
            for n in sorted(list(self.bot) + list(self.top) + sorted(self.joined_roles),
                            key=lambda r: r not in self.rails):
                role_of.setdefault(rename(n), n)
            ends = {}
            for sx, net, sy in stubs:
                ends.setdefault(role_of[net], []).append((sx, sy, net))
            for role, xy in ends.items():
                if role in self.joined_roles:
                    self.joined += xy
                    continue
                yc = self.where(role)
                land([p[0] for p in xy], [p[1] for p in xy], yc, rail=role in self.rails)
                if role in self.local_rails:
                    tap_rail(yc, x0, x1, "p")
                elif role not in GLOBAL:
                    spans = [(p[0] - 200, p[0] + 200) for p in xy] + reach(x, role)
                    box("m2", min(a for a, _ in spans), yc - TRACK // 2, max(b for _, b in spans), yc + TRACK // 2)
        if self.well:
            top = self.where(self.rails[1]) if self.rails[1] else self.y1
            box("nwell", x_lo - 400, self.y0 - BARZONE, x_hi + 400, top + 400)


GLOBAL_X0 = GLOBAL_X1 = 0


def templates():
    """The rows' devices (d, g, s, nf) on the nets of ip/delay_cell.sp and
    band_bank; "tail", "outn" and so on are renamed per instance. The
    tail row is one instance on the nets tc1..tc4; the cascode row's
    devices are placed by the tail row's units (cascodes())."""
    dummy = lambda net: [(net, net, net, DUMMIES)] if DUMMIES else []
    pair = dummy("tail")
    for i in range(PAIR["nf"] // 2):
        for a in ("AB" if i % 2 == 0 else "BA"):
            pair.append(("outn", "inp", "tail", 2) if a == "A" else ("outp", "inn", "tail", 2))
    pair += dummy("tail")
    u = LOAD["nf"] // 2
    load = dummy("VDD") + [("outn", "outn", "VDD", 2)] * u + [("outn", "vbp", "VDD", 2)] * u \
        + [("outp", "vbp", "VDD", 2)] * u + [("outp", "outp", "VDD", 2)] * u + dummy("VDD")
    tail = dummy("VSS")
    for i in range(TAIL["nf"] // 2):
        for k in ((1, 2, 3, 4) if i % 2 == 0 else (4, 3, 2, 1)):
            tail.append((f"tc{k}", "vbn", "VSS", 2))
    tail += dummy("VSS")
    switch = [(f"s{i}", f"b{i}", "VSS", SWITCH[i]["nf"]) for i in range(3)]
    bias = [(f"s{i}", "vbp", "VDD", BIAS["nf"]) for i in range(3)]
    return pair, load, tail, switch, bias


def tail_pitch():
    """The tail row's strip step: its own, or half a cascode unit and the
    gap to the next, so that each cascode unit fits over its tail unit."""
    unit_w = 290 + 2 * (280 + nm(CASC["l"]))
    return snap((unit_w + 270 + 1) // 2 + GRID - 1)


def cascodes(tail):
    """The cascode row: one unit of two fingers (tc, t, tc) centred over the
    drain strip of each tail unit, on the same stage, each its own
    diffusion; a dummy at each end. x from the tail row's origin."""
    l_c, l_t = nm(CASC["l"]), nm(TAIL["l"])
    unit_w = 290 + 2 * (280 + l_c)
    if CASC["nf"] != TAIL["nf"]:
        raise ValueError("CASC and TAIL: one cascode unit stands over each tail unit: give them one finger count")
    strips = geometry(tail, l_t, tail_pitch())[0]
    drains = [(s["x"], s["net"]) for s in strips if s["net"].startswith("tc")]
    row = []
    for xc, net in drains:
        k = net[2:]
        row.append((f"t{k}", "vcas", f"tc{k}", 2, xc - 145 - 280 - l_c))
    dummy_w = 290 + DUMMIES * (280 + l_c)
    if DUMMIES:
        first, last = row[0][4], row[-1][4] + unit_w
        row = [("VSS", "VSS", "VSS", DUMMIES, first - 270 - dummy_w)] + row \
            + [("VSS", "VSS", "VSS", DUMMIES, last + 270)]
    shift = min(0, row[0][4])
    return [d[:4] + (d[4] - shift,) for d in row], shift


def bank_height():
    """From the lowest group's capm to the top of the highest one's plate."""
    unit_l = nm(UNIT["l"])
    return sum(n * unit_l + (n - 1) * MIM_SAME for n in UNITS) + (len(UNITS) - 1) * MIM_GAP + 140


def bank(xb, y0, node, outer_right, bank_w, s_tracks, spine_low, link):
    """One node's band bank in [xb, xb + bank_w]: C0, C1 and C2 stacked
    upward from y0 on the bank's outer side (the column's edge), each group
    on its own metal3 bottom plate; its switch and bias rows stand above
    it. The top group (C2) reaches their s tracks by a tongue of its plate;
    each group below by a riser on the bank's inner side, the lowest group's
    innermost, so that a riser passes only the groups whose plates reach
    out to risers nearer the units. The node's metal4 spine, over the via3
    cuts of every unit, is the units' only metal4 (a full metal4 plate over
    each capm would add its edges' fringe onto the bottom plate); it runs
    on down to the pair's outputs."""
    unit_w, unit_l = nm(UNIT["w"]), nm(UNIT["l"])
    # x as if the outer side were the left; flip() mirrors within the bank
    flip = (lambda a, b: (xb + bank_w - b, xb + bank_w - a)) if outer_right else (lambda a, b: (xb + a, xb + b))
    edge = MIM_GAP // 2
    cap = flip(edge, edge + unit_w)
    xc = snap((cap[0] + cap[1]) // 2)
    yy, plates = y0, []
    for n in UNITS:
        y_lo = yy
        for _ in range(n):
            box("capm", cap[0], yy, cap[1], yy + unit_l)
            cuts("via3", xc - RISER // 2 + 65, yy + 140, xc + RISER // 2 - 65, yy + unit_l - 140)
            yy += unit_l + MIM_SAME
        plates.append((y_lo - 140, yy - MIM_SAME + 140))
        box("m3", cap[0] - 140, plates[-1][0], cap[1] + 140, plates[-1][1])
        yy += MIM_GAP - MIM_SAME
    top = len(UNITS) - 1
    conn = {top: flip(edge + unit_w - 500, edge + unit_w)}
    box("m3", conn[top][0], plates[top][1] - 200, conn[top][1], max(s_tracks[top]) + 250)
    for i in range(top):
        j = top - 1 - i  # the group just below the top one nearest the units
        a = edge + unit_w + MIM_KEEP + i * (SRISER + SGAP)
        conn[j] = flip(a, a + SRISER)
        box("m3", conn[j][0], plates[j][0], conn[j][1], max(s_tracks[j]) + 250)
        box("m3", min(conn[j][0], cap[0]), plates[j][0], max(conn[j][1], cap[1]), plates[j][1])
    for i, (r0, r1) in conn.items():
        stack(r0, r1, s_tracks[i], top="m3")
    box("m4", xc - RISER // 2, spine_low, xc + RISER // 2, yy - MIM_GAP)
    cuts("via3", xc - RISER // 2 + 90, link[node] - 160, xc + RISER // 2 - 90, link[node] + 160)
    return dict(spine=xc, **{f"s{i}": r for i, r in conn.items()})


def stage_nets(s, mirrored):
    """The template's nets in the column of stage s: a mirrored column has
    its p node on the left, so the template's n side carries p."""
    p, n, tail = f"o{s}p", f"o{s}n", f"t{s}"
    ip, inn = INPUTS[s]
    if mirrored:
        return dict(outn=p, outp=n, inp=inn, inn=ip, tail=tail)
    return dict(outn=n, outp=p, inp=ip, inn=inn, tail=tail)


def build():
    global GLOBAL_X0, GLOBAL_X1
    pair, load, tail, switch, bias = templates()
    casc, casc_shift = cascodes(tail)
    if len({s["w"] / s["nf"] for s in SWITCH}) != 1 or len({s["l"] for s in SWITCH}) != 1:
        raise ValueError("the three switches share one row: give them one finger width and length")
    for name, dev in (("PAIR", PAIR), ("LOAD", LOAD), ("CASC", CASC), ("TAIL", TAIL)):
        if dev["nf"] % 2:
            raise ValueError(f"{name}: the finger count must be even (units of two fingers)")

    # widths: a stage column holds two banks, the pair (in its p-well) or
    # the load, a tail capacitor, or a quarter of the tail row
    unit_w = nm(UNIT["w"])
    ct_w, ct_l = nm(CTAIL["w"]), nm(CTAIL["l"])
    sw_row, bias_row = row_width(switch, SWITCH[0]["l"]), row_width(bias, BIAS["l"])
    # a bank, from its outer side: half the gap to the next column's units,
    # a unit, the keep-out of the other groups' plates, the risers of the
    # groups below the top one, half the gap to the column's other bank
    risers = (len(UNITS) - 1) * (SRISER + SGAP) - SGAP
    bank_w = max(MIM_GAP // 2 + unit_w + MIM_KEEP + risers + MID_GAP // 2, max(sw_row, bias_row) + 800)
    tail_w, casc_w = row_width(tail, TAIL["l"], tail_pitch()), row_width(casc, CASC["l"])
    pw, lw = row_width(pair, PAIR["l"]), row_width(load, LOAD["l"])
    # input risers just beside the pair row; node spines over the units
    inputs = pw // 2 + 500 + RISER // 2
    col_w = snap(max(2 * bank_w, ct_w + MIM_SAME, 2 * (inputs + RISER + 1000 + unit_w // 2 + MIM_GAP // 2),
                     lw + 2 * RISER + 2000, max(tail_w, casc_w) // 4 + 500) + 2 * GRID)
    x_core = 2600                          # VSS spine and vbp spine to its left
    cols = [x_core + k * col_w for k in range(4)]
    x_end = x_core + 4 * col_w
    x_hi = x_end + 2000                    # VDD spine to the right
    GLOBAL_X0, GLOBAL_X1 = 1400, x_end
    centred = lambda width, x0, span: snap(x0 + (span - width) // 2)
    col_of = lambda x: next(k for k in range(4) if cols[k] <= x < cols[k] + col_w)
    mid = [c + col_w // 2 for c in cols]
    mirrored = [k % 2 == 1 for k in range(4)]
    nets = [stage_nets(k + 1, mirrored[k]) for k in range(4)]
    # risers of each column, metal4: the node spines over its two banks'
    # units (at the column's edges), the inputs from the link channel beside
    # the pair row (inn beside the outn spine: one stage apart), the tail
    spine_x = lambda k, side: snap(cols[k] + MIM_GAP // 2 + unit_w // 2) if side == "outn" \
        else snap(cols[k] + col_w - MIM_GAP // 2 - unit_w // 2)
    riser = lambda k, role: {"outn": (spine_x(k, "outn") - RISER // 2, spine_x(k, "outn") + RISER // 2),
                             "outp": (spine_x(k, "outp") - RISER // 2, spine_x(k, "outp") + RISER // 2),
                             "inn": (mid[k] - inputs - RISER // 2, mid[k] - inputs + RISER // 2),
                             "inp": (mid[k] + inputs - RISER // 2, mid[k] + inputs + RISER // 2),
                             "tail": (mid[k] - TAILR // 2, mid[k] + TAILR // 2)}[role]

    # ---- tails, and the cascodes over them ----
    tail_x = centred(tail_w, x_core, 4 * col_w)
    tail_band = Band(0, "n", TAIL["w"] / TAIL["nf"], TAIL["l"], tail, [(tail_x, {})],
                     up={"tc1", "tc2", "tc3", "tc4"}, prefer="bot", rails=("VSS", None),
                     joined=("tc1", "tc2", "tc3", "tc4"), pitch=tail_pitch())
    tail_band.draw(0, x_hi)
    # one tc track a stage between the rows; each tail unit's drain strip
    # and the source strips of the cascode unit over it bridge on metal1 at
    # their stage's track
    tc = {f"tc{k}": tail_band.y1 + BRIDGE + TRACK // 2 + (k - 1) * (TRACK + SPACE) for k in range(1, 5)}
    casc_band = Band(0, "n", CASC["w"] / CASC["nf"], CASC["l"], casc, [(tail_x + casc_shift, {})],
                     up={"t1", "t2", "t3", "t4", "VSS"}, prefer="top", rails=(None, "VSS"),
                     order=("vcas",), joined=("tc1", "tc2", "tc3", "tc4"), y0=tc["tc4"] + TRACK // 2 + BRIDGE)
    casc_band.draw(0, x_hi)
    for net, yc in tc.items():
        box("m2", tail_x, yc - TRACK // 2, tail_x + tail_w, yc + TRACK // 2)
        up_ = sorted(x for x, _, n in casc_band.joined if n == net)
        for xt in sorted(x for x, _, n in tail_band.joined if n == net):
            xs = [x for x in up_ if abs(x - xt) < 280 + nm(CASC["l"]) + 100]
            if len(xs) != 2:
                raise ValueError(f"the cascode unit over the tail unit of {net} at {xt} is not where it should be")
            box("m1", xt - 115, tail_band.y1, xt + 115, yc + TRACK // 2)
            for x in xs:
                box("m1", x - 115, yc - TRACK // 2, x + 115, casc_band.y0)
            box("m1", min(xs) - 160, yc - TRACK // 2, max(xs) + 160, yc + TRACK // 2)
            for x in [xt] + xs:
                box("via1", x - 75, yc - 75, x + 75, yc + 75)

    # ---- tail capacitors, then the pairs in their p-wells ----
    cap_y0 = casc_band.y_end + MIM_KEEP + 300
    cap_y1 = cap_y0 + ct_l
    isl = Band(cap_y1 + MIM_KEEP + 300, "n", PAIR["w"] / PAIR["nf"], PAIR["l"], pair,
               [(centred(pw, cols[k], col_w), nets[k]) for k in range(4)],
               up={"outn", "outp"}, prefer="bot", rails=("tail", None), local_rails=("tail",),
               order=("outn", "outp", "inn", "inp"), space=NODE_SPACE)
    isl.draw(0, x_hi, lambda x, role: [riser(col_of(x), role)] if role != "tail" else [])

    # ---- link channel: one metal3 track per ring node ----
    y = isl.y_end + 600
    link = {}
    for n in LINK_ORDER:
        link[n] = y + LINK // 2
        y += LINK + LINK_GAP
    y_link_end = y - LINK_GAP

    # ---- loads ----
    load_band = Band(y_link_end + 600, "p", LOAD["w"] / LOAD["nf"], LOAD["l"], load,
                     [(centred(lw, cols[k], col_w), nets[k]) for k in range(4)],
                     up={"VDD"}, prefer="top", rails=(None, "VDD"), space=NODE_SPACE)
    load_band.draw(0, x_hi, lambda x, role: [riser(col_of(x), role)])

    # ---- deep n-well under the pairs: each pair's p-well a hole in one
    # n-well that closes the deep n-well and runs on up into the loads' ----
    holes = []
    for x0, x1 in isl.spans:
        y_tap = isl.where("tail") - 205
        holes.append(gdstk.rectangle(((x0 - NDIFF_WELL) / 1e3, (y_tap - NDIFF_WELL) / 1e3),
                                     ((x1 + NDIFF_WELL) / 1e3, (isl.y1 + NDIFF_WELL) / 1e3)))
    h_y0 = min(h.bounding_box()[0][1] for h in holes) * 1e3
    h_y1 = max(h.bounding_box()[1][1] for h in holes) * 1e3
    dnw = (0, snap(h_y0 - DNW_IN), x_hi, snap(h_y1 + DNW_IN))
    box("dnwell", *dnw)
    well = gdstk.rectangle(((dnw[0] - DNW_OUT) / 1e3, (dnw[1] - DNW_OUT) / 1e3),
                           ((dnw[2] + DNW_OUT) / 1e3, (load_band.where("VDD") + 400) / 1e3))
    for p in gdstk.boolean(well, holes, "not", layer=LAYER["nwell"][0], datatype=LAYER["nwell"][1]):
        CELL.add(p)

    # ---- the band banks on the loads, their switches and bias pfets above
    # them, one row each per bank ----
    banks = []  # (x, node, outer on the right)
    for k in range(4):
        banks += [(cols[k], nets[k]["outn"], False), (cols[k] + col_w - bank_w, nets[k]["outp"], True)]
    bank_nets = lambda node: {f"s{i}": f"s{i}_{node}" for i in range(3)}
    over = lambda width, b, right: snap(b + bank_w - 400 - width if right else b + 400)
    bank_y0 = load_band.y_end + 600
    sw_band = Band(bank_y0 + bank_height() + 400, "n", SWITCH[0]["w"] / SWITCH[0]["nf"], SWITCH[0]["l"],
                   switch, [(over(sw_row, b, r), bank_nets(n)) for b, n, r in banks],
                   up={"s0", "s1", "s2"}, prefer="top", rails=("VSS", None))
    bias_band = Band(sw_band.y_end + SPACE, "p", BIAS["w"] / BIAS["nf"], BIAS["l"], bias,
                     [(over(bias_row, b, r), bank_nets(n)) for b, n, r in banks],
                     up={"VDD"}, prefer="top", rails=(None, "VDD"), well=True)
    # the banks first: their risers are what the s tracks must reach
    s_tracks = [[band_.where(f"s{i}") for band_ in (sw_band, bias_band)] for i in range(3)]
    reach = {}
    for b, node, r in banks:
        role = "outp" if r else "outn"
        out = bank(b, bank_y0, node, r, bank_w, s_tracks, isl.where(role) - 250, link)
        reach[b] = {f"s{i}": [out[f"s{i}"]] for i in range(3)}
        for band_ in (isl, load_band):  # one stack each: the link channel lies between
            stack(out["spine"] - RISER // 2, out["spine"] + RISER // 2, [band_.where(role)])
    bank_of = lambda x: next(b for b, _, _ in banks if b <= x < b + bank_w)
    sw_band.draw(0, x_hi, lambda x, role: reach[bank_of(x)][role])
    bias_band.draw(0, x_hi, lambda x, role: reach[bank_of(x)][role])

    # ---- per column: the inputs from the link channel, the tail capacitor ----
    link_x = {n: [] for n in LINK_ORDER}
    for k in range(4):
        for side in ("outn", "outp"):
            link_x[nets[k][side]].append(spine_x(k, side))
        for role in ("inp", "inn"):
            net, yc = nets[k][role], isl.where(role)
            x0, x1 = riser(k, role)
            box("m4", x0, yc - 250, x1, link[net] + LINK // 2 + 90)
            stack(x0, x1, [yc])
            cuts("via3", x0 + 90, link[net] - 160, x1 - 90, link[net] + 160)
            link_x[net].append((x0 + x1) // 2)
        c0 = snap(mid[k] - ct_w // 2)
        box("capm", c0, cap_y0, c0 + ct_w, cap_y1)
        box("m4", c0, cap_y0, c0 + ct_w, cap_y1)
        cuts("via3", c0 + 140, cap_y0 + 140, c0 + ct_w - 140, cap_y1 - 140)
        t_lo, t_hi = casc_band.where(f"t{k + 1}"), isl.where("tail")
        x0, x1 = riser(k, "tail")
        box("m4", x0, t_lo - 250, x1, t_hi + 250)
        stack(x0, x1, [t_lo])
        stack(x0, x1, [t_hi])
    # the tail capacitors' bottom plate, on VDD
    box("m3", snap(mid[0] - ct_w // 2) - 140, cap_y0 - 140, x_hi, cap_y1 + 140)

    # link tracks, each from its node's spine to the riser of the input it feeds
    for n in LINK_ORDER:
        xs = link_x[n]
        box("m3", min(xs) - RISER // 2, link[n] - LINK // 2, max(xs) + RISER // 2, link[n] + LINK // 2)
        label(n, "m3", min(xs), link[n])

    # ---- spines: VSS (metal3) and vbp (metal4) left, VDD (metal3) right ----
    y_lo = tail_band.where("VSS") - RAIL // 2
    y_hi = bias_band.where("VDD") + RAIL // 2
    box("m3", 0, y_lo, 1000, y_hi)
    box("m3", x_hi - 1000, y_lo, x_hi, y_hi)
    for band_, net in ((tail_band, "VSS"), (casc_band, "VSS"), (load_band, "VDD"),
                       (sw_band, "VSS"), (bias_band, "VDD")):
        x0 = 0 if net == "VSS" else x_hi - 1000
        yc = band_.where(net)
        cuts("via2", x0 + 90, yc - 300, x0 + 910, yc + 300)
    vbp = [band_.where("vbp") for band_ in (load_band, bias_band) if band_.has("vbp")]
    box("m4", 1400, min(vbp) - 250, 2000, max(vbp) + 250)
    for yc in vbp:
        stack(1400, 2000, [yc])
    label("VSS", "m3", 500, y_lo + 500)
    label("VDD", "m3", x_hi - 500, y_lo + 500)
    label("vbp", "m4", 1700, vbp[0])
    label("vbn", "m2", GLOBAL_X0 + 300, tail_band.where("vbn"))
    label("vcas", "m2", GLOBAL_X0 + 300, casc_band.where("vcas"))
    for i in range(3):
        label(f"b{i}", "m2", GLOBAL_X0 + 300, sw_band.where(f"b{i}"))
    return CELL


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/ring.gds")
    args = ap.parse_args()
    lib = gdstk.Library("gatvo", unit=1e-6, precision=1e-9)
    lib.add(build())
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()

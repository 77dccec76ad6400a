#!/usr/bin/env python3
#--------------------------------------------------------------------------------------------------
# draw.py : device primitives and GDS writer of the drawn core
#--------------------------------------------------------------------------------------------------
# Coordinates are in um on the 5 nm grid. Geometry follows Magic's sky130A rules, the stricter of
# the two decks, so one drawing passes both.
import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace as NS

import klayout.db as db

# GDS layer and datatype, from libs.tech/klayout/tech/sky130A.lyp
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "polyres": (66, 13), "rpm": (86, 20), "npc": (95, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
METALS = ["li", "met1", "met2", "met3"]
# cut between METALS[i] and METALS[i+1]: name, size, space, margin, margin on one pair of sides (nm)
CUTS = [("mcon", 170, 190, 30, 60), ("via", 150, 170, 55, 85), ("via2", 200, 200, 65, 85)]
MIN_AREA = {"li": 56100, "met1": 83000, "met2": 67600, "met3": 240000}  # nm^2
MIN_WIDTH = {"li": 170, "met1": 140, "met2": 140, "met3": 300}
MOS = {"nfet_01v8": ("n", False), "nfet_01v8_lvt": ("n", True),
       "pfet_01v8": ("p", False), "pfet_01v8_lvt": ("p", True)}

SD = 290     # source/drain strip: 0.06 licon-to-gate, 0.17 licon, 0.06
TAPW = 290   # tap strip width
GAP = 270    # diffusion spacing (difftap.3)


def nm(um):
    n = round(um * 1000)
    if n % 5:
        raise ValueError(f"{um} um is off the 5 nm grid")
    return n


def _up(v):
    return -(-v // 5) * 5


def _ins(cell, layer, box, trans=db.Trans()):
    cell.shapes(cell.layout().layer(*LAYER.get(layer, layer))).insert(trans * box)
    return box


def _um(box, trans=db.Trans()):
    return (trans * box).to_dtype(0.001)


def _starts(a, b, size, space):
    """Starts of as many cuts of size as fit in [a, b] at pitch size + space, centred (at least one)."""
    n = max(1, (b - a + space) // (size + space))
    used = n * size + (n - 1) * space
    if used > b - a:
        raise ValueError(f"no room for a {size} nm cut in {b - a} nm")
    a += _up((b - a - used) // 2)
    return [a + i * (size + space) for i in range(n)]


def _cuts(cell, layer, box, size, space, mx, my, trans=db.Trans()):
    for x in _starts(box.left + mx, box.right - mx, size, space):
        for y in _starts(box.bottom + my, box.top - my, size, space):
            _ins(cell, layer, db.Box(x, y, x + size, y + size), trans)


def _margins(box, size, low, high):
    """Cut margins in x and y: 'high' on at least one pair of sides, 'low' where the box is too narrow."""
    wide_x, wide_y = box.width() >= size + 2 * high, box.height() >= size + 2 * high
    return (high if wide_x or not wide_y else low), (high if wide_y or not wide_x else low)


# --------------------------------------------------------------------------------------------------
# Plain shapes, vias and ports
# --------------------------------------------------------------------------------------------------

def rect(cell, layer, x1, y1, x2, y2):
    """A rectangle on a layer of LAYER ('met1', 'poly', 'nwell', ...). Returns its DBox."""
    return _um(_ins(cell, layer, db.Box(nm(x1), nm(y1), nm(x2), nm(y2))))


def via(cell, x1, y1, x2, y2, lo="met1", hi="met2"):
    """A via stack over a box from metal lo to metal hi (li, met1, met2, met3): a plate on every
    metal, grown where needed to its minimum width and area, and as many cuts as fit. Returns the
    top plate's DBox."""
    box = db.Box(nm(x1), nm(y1), nm(x2), nm(y2))
    i, j = METALS.index(lo), METALS.index(hi)
    for name, size, space, low, high in CUTS[i:j]:
        mx, my = _margins(box, size, low, high)
        _cuts(cell, name, box, size, space, mx, my)
    for metal in METALS[i:j + 1]:
        plate = db.Box(box)
        grow_x = _up(max(0, MIN_WIDTH[metal] - plate.width()) // 2)
        grow_y = _up(max(0, MIN_WIDTH[metal] - plate.height()) // 2)
        plate = plate.enlarged(grow_x, grow_y)
        short = MIN_AREA[metal] - plate.area()
        if short > 0:  # lengthen along the longer side
            if plate.width() >= plate.height():
                plate = plate.enlarged(_up(-(-short // plate.height()) // 2 + 1), 0)
            else:
                plate = plate.enlarged(0, _up(-(-short // plate.width()) // 2 + 1))
        _ins(cell, metal, plate)
    return _um(plate)


def port(cell, name, box, metal="met1"):
    """A port of the top cell: metal, its pin shape and a text label at the box's centre (Magic makes
    text on the .pin purpose a port). box is a DBox or (x1, y1, x2, y2) in um."""
    box = box if isinstance(box, db.DBox) else db.DBox(*box)
    b = db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))
    _ins(cell, metal, b)
    _ins(cell, PIN[metal], b)
    cell.shapes(cell.layout().layer(*PIN[metal])).insert(db.Text(name, b.center().x, b.center().y))
    cell.shapes(cell.layout().layer(*TEXT[metal])).insert(db.Text(name, b.center().x, b.center().y))
    return box


def strap(cell, boxes, y1, y2, layer="met1"):
    """Joins terminal boxes (DBoxes on one metal) by a horizontal bar from y1 to y2, extending each box
    up or down to the bar. Returns the bar's DBox."""
    for b in boxes:
        rect(cell, layer, b.left, min(b.bottom, y1), b.right, max(b.top, y2))
    return rect(cell, layer, min(b.left for b in boxes), y1, max(b.right for b in boxes), y2)


# --------------------------------------------------------------------------------------------------
# MOS finger group
# --------------------------------------------------------------------------------------------------

def mos(cell, x, y, kind="nfet_01v8", w=1.0, l=0.15, nf=1, dummy=None, gate="top", well=False):
    """nf fingers of width w and length l on one diffusion, whose lower-left corner is (x, y).

    Strips alternate source and drain from the left, sd[0] a source. The gates are joined by a poly bar
    above the diffusion (gate='bottom': below), contacted along its length, and strapped in li and met1.
    dummy: None; 'shared', one dummy gate at each end on the same diffusion, so that the end strips
    (sd[0], sd[nf]) must be on the dummies' rail; or 'split', a dummy on its own diffusion 0.27 um
    beyond each end, for devices whose end strips are on no rail. A dummy's gate is tied in li to its
    own strips (the pad on the side opposite the gate bar); tie the returned dummy boxes to the rail.
    With 'shared', use an even nf and put the sources on the rail: a dummy whose drain, gate and source
    are one net is dropped by LVS; any other is an extra device.
    well: draw an n-well 0.18 um around the diffusion (PMOS; leave False to draw one well round several
    devices with nwell() or tap_ring(well=True)). Every n-well needs an n-tap (tap_row/tap_ring).

    Strips are 0.29 um long (pitch l + 0.29), with met1 0.26 wide: a via(met1, met2) fits on each.
    The gate strap is met1 0.26 high over the whole core, 0.205 um beyond the diffusion. The implant
    reaches 0.125 um beyond the diffusion (lvtn 0.18): keep like implants 0.38 um apart or overlapping.

    Returns NS(sd, s, d: met1 DBoxes of the strips; g: met1 DBox of the gate strap; dummy: met1 DBoxes
    of the dummies' outer strips; diff, implant, box (all shapes but the well), well: DBoxes)."""
    if kind not in MOS:
        raise ValueError(f"unknown device {kind}")
    pol, lvt = MOS[kind]
    W, L = nm(w), nm(l)
    if W < 420 or L < (350 if lvt and pol == "p" else 150) or nf < 1:
        raise ValueError(f"{kind} w={w} l={l} nf={nf} is below the kit's minimum")
    side = {None: [], "shared": [("s", "dum"), ("g", "dum")],
            "split": [("s", "dum"), ("g", "dum"), ("s", "dum"), "gap"]}[dummy]
    core = [("s", 0)] + [t for i in range(nf) for t in (("g", i), ("s", i + 1))]
    tokens = [[side, "L"], [core, "C"], [list(reversed(side)), "R"]]
    strips, gates, islands, xc, start = [], [], [], 0, 0
    for seq, where in tokens:
        for tok in seq:
            if tok == "gap":
                islands.append((start, xc))
                xc += GAP
                start = xc
            elif tok[0] == "s":
                strips.append((xc, tok[1], where))
                xc += SD
            else:
                gates.append((xc, tok[1], where))
                xc += L
    islands.append((start, xc))

    # local frame: diffusion from y=0 to W, gate bar above; mirrored for gate='bottom'
    if gate == "top":
        t = db.Trans(nm(x), nm(y))
    elif gate == "bottom":
        t = db.Trans(db.Trans.M0, db.Vector(nm(x), nm(y) + W))
    else:
        raise ValueError("gate is 'top' or 'bottom'")
    shapes = []

    def put(layer, x1, y1, x2, y2):
        box = db.Box(x1, y1, x2, y2)
        shapes.append((layer, box))
        return box

    for a, b in islands:
        put("diff", a, 0, b, W)
    implant = put("psdm" if pol == "p" else "nsdm", -125, -125, xc + 125, W + 125)
    if lvt:
        put("lvtn", -180, -180, xc + 180, W + 180)
    pad_y = (-405, -235)  # dummy gate contacts, below the diffusion
    for gx, tag, where in gates:
        if tag == "dum":
            put("poly", gx, -485, gx + L, W + 130)
            e = max(0, _up((270 - L) // 2))
            put("poly", gx - e, -485, gx + L + e, -155)
            cx = gx + L // 2 - 85
            put("licon", cx, pad_y[0], cx + 170, pad_y[1])
            put("npc", cx - 100, pad_y[0] - 100, cx + 270, pad_y[1] + 100)
        else:
            put("poly", gx, -130, gx + L, W + 155)
    sd = []
    for sx, tag, where in strips:
        dum = tag == "dum"
        put("li", sx + 60, pad_y[0] if dum else -20, sx + 230, W + 20)
        for cy in _starts(60, W - 60, 170, 170):
            put("licon", sx + 60, cy, sx + 230, cy + 170)
        for cy in _starts(60, W - 60, 170, 190):
            put("mcon", sx + 60, cy, sx + 230, cy + 170)
        sd.append((put("met1", sx + 15, 0, sx + 275, W), tag, where))
    dummies = []
    for where in "LR":
        xs = [sx for sx, tag, wh in strips if tag == "dum" and wh == where]
        xs += [gx + L // 2 - 85 for gx, tag, wh in gates if tag == "dum" and wh == where]
        if xs:
            put("li", min(xs) + 60 if where == "L" else min(xs) - 80, pad_y[0],
                max(xs) + 230 if where == "R" else max(xs) + 250, pad_y[1])
            outer = [b for b, tag, wh in sd if wh == where]
            dummies.append(outer[0] if where == "L" else outer[-1])
    # gate bar
    real = [gx for gx, tag, where in gates if tag != "dum"]
    x1, x2 = real[0], real[-1] + L
    e = max(0, _up((270 - (x2 - x1)) // 2))
    put("poly", x1 - e, W + 155, x2 + e, W + 485)
    lic = [put("licon", cx, W + 235, cx + 170, W + 405) for cx in _starts(x1 - e + 50, x2 + e - 50, 170, 170)]
    put("npc", lic[0].left - 100, W + 135, lic[-1].right + 100, W + 505)
    core_x = [sx for sx, tag, where in strips if where == "C"]
    dx1, dx2 = core_x[0], core_x[-1] + SD
    put("li", dx1, W + 205, dx2, W + 435)
    for cx in _starts(dx1 + 60, dx2 - 60, 170, 190):
        put("mcon", cx, W + 235, cx + 170, W + 405)
    g = put("met1", dx1, W + 205, dx2, W + 465)  # 0.26 high: room for a via

    bbox = db.Box()
    for layer, box in shapes:
        _ins(cell, layer, box, t)
        bbox += box
    wellbox = None
    if well:
        wellbox = _um(_ins(cell, "nwell", db.Box(-180, -180, xc + 180, W + 180), t))
    core_sd = [_um(b, t) for b, tag, where in sd if where == "C"]
    return NS(sd=core_sd, s=core_sd[0::2], d=core_sd[1::2], g=_um(g, t), dummy=[_um(b, t) for b in dummies],
              diff=_um(db.Box(0, 0, xc, W), t), implant=_um(implant, t), box=_um(bbox, t), well=wellbox)


def unit_row(cell, x, y, kind="pfet_01v8", w=2.0, l=1.0, gates="tt", dummies=(1, 1)):
    """A row of equal fingers on one diffusion, (x, y) its lower-left corner, in which each finger
    picks its gate contact: gates holds a letter a finger, 't' for the gate bar above the diffusion
    (every 't' finger on one strap in li and met1) or 'b' for a pad of its own below it. The pads line
    up in met1 0.26 high, 0.205 um below the diffusion, so that a met1 bar there joins the 'b' gates
    under the strips between them. Strips alternate source and drain from the left, sd[0] a source.

    dummies: (left, right) dummy fingers at the ends, drawn as mos(dummy='shared') draws them: gates
    tied in li below to the dummies' own strips, so sd[0] and sd[-1] must be on the dummies' rail.
    Pitches, strips and implants are those of mos().

    Returns NS(sd, s, d: met1 DBoxes of the strips; g: met1 DBox of the top strap, or None; pads: met1
    DBoxes of the 'b' pads, left to right; dummy: met1 DBoxes of the outermost dummy strips; centre:
    x of each finger's centre; diff, implant, box: DBoxes)."""
    if kind not in MOS:
        raise ValueError(f"unknown device {kind}")
    if not gates or set(gates) - set("tb"):
        raise ValueError("gates is a string of 't' and 'b'")
    pol, lvt = MOS[kind]
    W, L = nm(w), nm(l)
    if W < 420 or L < max(270, 350 if lvt and pol == "p" else 150):
        raise ValueError(f"{kind} w={w} l={l} is below the kit's minimum or the pads' width")
    left, right = dummies
    shapes = []

    def put(layer, x1, y1, x2, y2):
        box = db.Box(x1, y1, x2, y2)
        shapes.append((layer, box))
        return box

    # strips and gates from the left: dummies, core, dummies
    strips, fingers, xc = [], [], 0
    for i in range(left):
        strips.append((xc, "dum"))
        fingers.append((xc + SD, "dum"))
        xc += SD + L
    for i, g in enumerate(gates):
        strips.append((xc, "core"))
        fingers.append((xc + SD, g))
        xc += SD + L
    strips.append((xc, "core"))
    xc += SD
    for i in range(right):
        fingers.append((xc, "dum"))
        strips.append((xc + L, "dum"))
        xc += L + SD

    put("diff", 0, 0, xc, W)
    implant = put("psdm" if pol == "p" else "nsdm", -125, -125, xc + 125, W + 125)
    if lvt:
        put("lvtn", -180, -180, xc + 180, W + 180)

    # gates: dummies and 'b' fingers reach down to their pads, 't' fingers up to the bar
    pad_y = (-405, -235)
    pads = []
    for gx, g in fingers:
        if g == "t":
            put("poly", gx, -130, gx + L, W + 155)
            continue
        put("poly", gx, -485, gx + L, W + 130)
        put("poly", gx, -485, gx + L, -155)
        if g == "dum":
            cx = gx + L // 2 - 85
            put("licon", cx, pad_y[0], cx + 170, pad_y[1])
            put("npc", cx - 100, pad_y[0] - 100, cx + 270, pad_y[1] + 100)
            continue
        lic = [put("licon", cx, pad_y[0], cx + 170, pad_y[1]) for cx in _starts(gx + 50, gx + L - 50, 170, 170)]
        put("li", gx - 10, -435, gx + L + 10, -205)
        for cx in _starts(gx + 60, gx + L - 60, 170, 190):
            put("mcon", cx, -405, cx + 170, -235)
        pads.append(put("met1", gx, -465, gx + L, -205))
    # npc of the 'b' pads, merged over neighbours
    run = []
    for gx, g in fingers + [(None, None)]:
        if g == "b":
            run.append(gx)
            continue
        if run:
            first = _starts(run[0] + 50, run[0] + L - 50, 170, 170)[0]
            last = _starts(run[-1] + 50, run[-1] + L - 50, 170, 170)[-1] + 170
            put("npc", first - 100, pad_y[0] - 100, last + 100, pad_y[1] + 100)
            run = []

    # strips
    sd, dummy_strips = [], {}
    for sx, tag in strips:
        put("li", sx + 60, pad_y[0] if tag == "dum" else -20, sx + 230, W + 20)
        for cy in _starts(60, W - 60, 170, 170):
            put("licon", sx + 60, cy, sx + 230, cy + 170)
        for cy in _starts(60, W - 60, 170, 190):
            put("mcon", sx + 60, cy, sx + 230, cy + 170)
        box = put("met1", sx + 15, 0, sx + 275, W)
        if tag == "core":
            sd.append(box)
        else:
            dummy_strips.setdefault("R" if sd else "L", []).append((sx, box))
    # dummy ties
    outer = []
    for where, n in (("L", left), ("R", right)):
        if not n:
            continue
        mine = [sx for sx, box in dummy_strips[where]]
        pads_x = [gx + L // 2 - 85 for gx, g in fingers if g == "dum"]
        pads_x = pads_x[:left] if where == "L" else pads_x[left:]
        xs = mine + pads_x
        put("li", min(xs) + 60 if where == "L" else min(xs) - 80, pad_y[0],
            max(xs) + 230 if where == "R" else max(xs) + 250, pad_y[1])
        boxes = [box for sx, box in dummy_strips[where]]
        outer.append(boxes[0] if where == "L" else boxes[-1])

    # top bar, one poly piece a run of 't' fingers, one strap over the core
    runs, run = [], []
    for gx, g in fingers + [(None, None)]:
        if g == "t":
            run.append(gx)
        elif run:
            runs.append(run)
            run = []
    strap_box = None
    for run in runs:
        x1, x2 = run[0], run[-1] + L
        put("poly", x1, W + 155, x2, W + 485)
        lic = [put("licon", cx, W + 235, cx + 170, W + 405) for cx in _starts(x1 + 50, x2 - 50, 170, 170)]
        put("npc", lic[0].left - 100, W + 135, lic[-1].right + 100, W + 505)
    if runs:
        dx1, dx2 = sd[0].left - 15, sd[-1].right + 15
        put("li", dx1, W + 205, dx2, W + 435)
        for cx in _starts(dx1 + 60, dx2 - 60, 170, 190):
            put("mcon", cx, W + 235, cx + 170, W + 405)
        strap_box = put("met1", dx1, W + 205, dx2, W + 465)

    t = db.Trans(nm(x), nm(y))
    bbox = db.Box()
    for layer, box in shapes:
        _ins(cell, layer, box, t)
        bbox += box
    core = [_um(b, t) for b in sd]
    return NS(sd=core, s=core[0::2], d=core[1::2], g=_um(strap_box, t) if strap_box else None,
              pads=[_um(b, t) for b in pads], dummy=[_um(b, t) for b in outer],
              centre=[round(x + (gx + L / 2) / 1000, 4) for gx, g in fingers if g != "dum"],
              diff=_um(db.Box(0, 0, xc, W), t), implant=_um(implant, t), box=_um(bbox, t))


def nwell(cell, boxes, margin=0.18):
    """One n-well over the bounding box of DBoxes (diffusions, taps), grown by margin. Returns its DBox."""
    b = db.DBox()
    for one in boxes:
        b += one
    return rect(cell, "nwell", b.left - margin, b.bottom - margin, b.right + margin, b.top + margin)


# --------------------------------------------------------------------------------------------------
# Taps
# --------------------------------------------------------------------------------------------------

def _tap(cell, box, kind, ends=120, li=True):
    """A tap strip over box (nm): tap, implant, licons, li 0.06 in from its long sides, mcons and met1
    the size of the tap. Cuts stay 'ends' (licon) and ends + 0.01 (mcon) from the strip's ends."""
    _ins(cell, "tap", box)
    _ins(cell, "nsdm" if kind == "n" else "psdm", box.enlarged(125, 125))
    along = box.width() >= box.height()
    ex, ey = (ends, 60) if along else (60, ends)
    inset = db.Box(box.left + ex, box.bottom + ey, box.right - ex, box.top - ey)
    _cuts(cell, "licon", inset, 170, 170, 0, 0)
    _cuts(cell, "mcon", inset, 170, 190, 10 if along else 0, 0 if along else 10)
    if li:
        _ins(cell, "li", box.enlarged(0, -60) if along else box.enlarged(-60, 0))
    return _ins(cell, "met1", box)


def tap_row(cell, x, y, length, kind="p", vertical=False, well=False):
    """A straight tap 0.29 um wide from (x, y): kind 'p' (substrate, p+ in psdm) or 'n' (n-well, n+ in
    nsdm, with an n-well 0.18 um around it if well). Returns NS(m1: met1 DBox, box: tap and implant)."""
    X, Y, N = nm(x), nm(y), nm(length)
    box = db.Box(X, Y, X + TAPW, Y + N) if vertical else db.Box(X, Y, X + N, Y + TAPW)
    _tap(cell, box, kind)
    wellbox = _um(_ins(cell, "nwell", box.enlarged(180, 180))) if well else None
    return NS(m1=_um(box), box=_um(box.enlarged(125, 125)), well=wellbox)


def tap_ring(cell, x1, y1, x2, y2, kind="p", gap=0.17, well=False):
    """A tap ring 0.29 um wide whose inner edge lies gap outside the box (x1, y1, x2, y2), e.g. a mos()
    box; gap 0.17 keeps li, met1 and diffusion clear of anything in the box. kind 'p' (substrate) or 'n'
    (n-well, filled with an n-well 0.18 um beyond the ring if well). Returns NS(m1: the four met1
    DBoxes bottom, top, left, right; inner, outer: DBoxes of the ring's tap)."""
    G = nm(gap)
    inner = db.Box(nm(x1) - G, nm(y1) - G, nm(x2) + G, nm(y2) + G)
    outer = inner.enlarged(TAPW, TAPW)
    sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             db.Box(outer.left, inner.top, outer.right, outer.top)]
    for b in sides:
        _tap(cell, b, kind, li=False)
    for xa in (outer.left, inner.right):
        b = db.Box(xa, inner.bottom, xa + TAPW, inner.top)
        _tap(cell, b, kind, ends=130, li=False)
        sides.append(b)
    ring = db.Region(outer.enlarged(-60, -60)) - db.Region(inner.enlarged(60, 60))
    cell.shapes(cell.layout().layer(*LAYER["li"])).insert(ring)
    wellbox = _um(_ins(cell, "nwell", outer.enlarged(180, 180))) if well else None
    return NS(m1=[_um(b) for b in sides], inner=_um(inner), outer=_um(outer), well=wellbox)


# --------------------------------------------------------------------------------------------------
# Resistor
# --------------------------------------------------------------------------------------------------

def res_high_po(cell, x, y, w=1.0, l=10.0, n=1, space=0.5):
    """sky130_fd_pr__res_high_po of width w and body length l, as n straight vertical segments of l/n,
    side by side 'space' apart from (x, y), the lower-left corner of the first segment's poly, joined in
    series in li and met1 at alternate ends. Each end has a 2.08 um poly head with a 0.19 x 2 um licon
    slot. Magic extracts each segment as res_high_po w=w l=l/n (l is the length of the poly.res marker
    66/13; w 0.35, 0.69, 1.41, 2.85 and 5.73 come out as res_high_po_0p35 ... with l only), and signoff
    merges segments in series. Returns NS(a, b: met1 DBoxes of the two ends; box: DBox of the rpm
    layer, poly + 0.2 um, at least 1.27 um wide). Keep other rpm 0.84 um from box (or overlap it), and
    taps 0.42 um (tap_ring gap=0.42: psdm spacing; poly to diffusion is 0.48 um, to N+ 0.525)."""
    W, S = nm(w), nm(space)
    if W < 350:
        raise ValueError("res_high_po is at least 0.35 um wide")
    seg = nm(l) // n
    if seg * n != nm(l) or seg % 5:
        raise ValueError(f"l={l} does not split into {n} segments on the grid")
    X, Y, H = nm(x), nm(y), 2080
    top = Y + 2 * H + seg
    heads = []
    for i in range(n):
        sx = X + i * (W + S)
        _ins(cell, "poly", db.Box(sx, Y, sx + W, top))
        _ins(cell, "polyres", db.Box(sx, Y + H, sx + W, Y + H + seg))
        lo = []
        for hy in (Y, top - H):
            slot_y = hy + 80 if hy == Y else hy
            for cx in _starts(sx + 80, sx + W - 80, 190, 520):
                _ins(cell, "licon", db.Box(cx, slot_y, cx + 190, slot_y + 2000))
            lo.append(db.Box(sx, slot_y - 80, sx + W, slot_y + 2080))
        heads.append(lo)
    for i in range(n):
        for b in heads[i]:
            _ins(cell, "li", b)
            _cuts(cell, "mcon", b, 170, 190, 60, 60)
            _ins(cell, "met1", b)
        if i + 1 < n:  # join to the next segment at the top (even i) or the bottom (odd i)
            a, b = heads[i][1 - i % 2], heads[i + 1][1 - i % 2]
            for layer in ("li", "met1"):
                _ins(cell, layer, db.Box(a.left, a.bottom, b.right, a.top))
    body = db.Box(X, Y, X + n * W + (n - 1) * S, top)
    _ins(cell, "npc", body.enlarged(95, 95))
    _ins(cell, "psdm", body.enlarged(110, 110))
    rx = max(200, _up((1270 - body.width()) // 2))
    rpm = _ins(cell, "rpm", body.enlarged(rx, 200))
    a = heads[0][0]
    b = heads[-1][1] if n % 2 else heads[-1][0]
    return NS(a=_um(a), b=_um(b), box=_um(rpm))


def res_array(cell, x, y, w=1.0, l=10.0, count=2, space=0.5):
    """count separate sky130_fd_pr__res_high_po segments of width w and body length l, side by side
    'space' apart from (x, y), the lower-left corner of the first segment's poly. Heads, marker and
    implants are those of res_high_po(), and no segment is joined to another: the caller wires them in
    li, met1 or above (for example interleaved in common centroid). Magic extracts each segment as
    res_high_po w=w l=l. Returns NS(low, high: met1 DBoxes of each segment's bottom and top head, left
    to right, 2.16 um high; box: DBox of the rpm layer, with the spacing rules of res_high_po())."""
    W, S, L = nm(w), nm(space), nm(l)
    if W < 350:
        raise ValueError("res_high_po is at least 0.35 um wide")
    X, Y, H = nm(x), nm(y), 2080
    top = Y + 2 * H + L
    low, high = [], []
    for i in range(count):
        sx = X + i * (W + S)
        _ins(cell, "poly", db.Box(sx, Y, sx + W, top))
        _ins(cell, "polyres", db.Box(sx, Y + H, sx + W, Y + H + L))
        for slot_y, heads in ((Y + 80, low), (top - H, high)):
            for cx in _starts(sx + 80, sx + W - 80, 190, 520):
                _ins(cell, "licon", db.Box(cx, slot_y, cx + 190, slot_y + 2000))
            head = db.Box(sx, slot_y - 80, sx + W, slot_y + 2080)
            _ins(cell, "li", head)
            _cuts(cell, "mcon", head, 170, 190, 60, 60)
            _ins(cell, "met1", head)
            heads.append(_um(head))
    body = db.Box(X, Y, X + count * W + (count - 1) * S, top)
    _ins(cell, "npc", body.enlarged(95, 95))
    _ins(cell, "psdm", body.enlarged(110, 110))
    rx = max(200, _up((1270 - body.width()) // 2))
    rpm = _ins(cell, "rpm", body.enlarged(rx, 200))
    return NS(low=low, high=high, box=_um(rpm))


# --------------------------------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------------------------------

CELLS = ["ldo_ota", "ldo_buffer", "ldo_pass"]


def main(args):
    sys.modules.setdefault("draw", sys.modules[__name__])
    here = Path(__file__).resolve().parent
    todo = args or [c for c in CELLS if (here / f"{c}.py").exists()]
    if not todo:
        raise SystemExit("no cell to draw: none of layout/" + ", layout/".join(CELLS) + " exists")
    out = here.parent / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for one in todo:
        path = Path(one) if one.endswith(".py") else here / f"{one}.py"
        spec = importlib.util.spec_from_file_location(path.stem, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        layout = db.Layout()
        layout.dbu = 0.001
        top = module.draw(layout)
        if top.name != path.stem:
            raise SystemExit(f"{path}: the top cell is {top.name}, not {path.stem}")
        top.write(str(out / f"{path.stem}.gds"))
        print(f"wrote build/gds/{path.stem}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])

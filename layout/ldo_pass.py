# ==============================================================================
# ldo_pass.py : hand layout of the pass array and switch
# ==============================================================================
from types import SimpleNamespace as NS

import klayout.db as db

from draw import GAP, SD, mos, nm, port, rect, strap, tap_ring, via

PITCH        = 6.3   # array rows: 5 um fingers, gate bar above, pads below
MIRROR_PITCH = 3.3   # mirror rows: 2 um fingers
RING_GAP     = 0.6   # n-ring to p-ring, keeps the p-tap clear of the n-well

# met2 bands over an array row, in um from the diffusion's bottom. A row
# carries at most 0.9 mA of the 2.5 mA current limit.
OUT_BAND   = (0.0, 2.0)
SENSE_BAND = (2.35, 2.65)
SW_BAND    = (3.0, 5.0)

# LK lines just under and over the array, met3 trunks, right edge. The trunks
# are at least 2.5 um wide for the 2.5 mA current limit.
LK_LOW  = -0.65
LK_HIGH = 18.05
VIN_X   = (-17.2, -13.9)
VOUT_X  = (11.9, 14.9)
EDGE    = 15.2
SINK_X  = -16.85


# ------------------------------------------------------------------------------
# Shapes in nm
# ------------------------------------------------------------------------------

def _box(cell, layer, x1, y1, x2, y2):
    rect(cell, layer, x1 / 1000, y1 / 1000, x2 / 1000, y2 / 1000)


def _spread(a, b, size, space):
    n = max(1, (b - a + space) // (size + space))
    used = n * size + (n - 1) * space
    if used > b - a:
        raise ValueError(f"no room for a {size} nm cut in {b - a} nm")
    a += -(-((b - a - used) // 2) // 5) * 5
    return [a + i * (size + space) for i in range(n)]


def _cuts(cell, layer, x1, y1, x2, y2, space):
    for cx in _spread(x1, x2, 170, space):
        for cy in _spread(y1, y2, 170, space):
            _box(cell, layer, cx, cy, cx + 170, cy + 170)


def _um(x1, y1, x2, y2):
    return db.DBox(x1 / 1000, y1 / 1000, x2 / 1000, y2 / 1000)


# ------------------------------------------------------------------------------
# Finger row
# ------------------------------------------------------------------------------

def fingers(cell, x, y, kind, w, l, islands):
    """A row of equal fingers on one or more diffusions, (x, y) the lower-left corner of the first.

    islands: (width, tokens) per diffusion, left to right, 0.27 um apart, aligned at the top.
    tokens alternate strip and gate: a strip is its net name; a gate is '|' (on the gate bar above)
    or '<' / '>' (contacted below and tied in li to the strip on that side). Pitches and rules are
    those of mos(). Returns NS(strips: [(net, met1 DBox)], g: met1 DBox of the gate strap, box)."""
    pol = "p" if kind.startswith("pfet") else "n"
    lvt = kind.endswith("_lvt")
    X, Y, W, L = nm(x), nm(y), nm(w), nm(l)
    strips, gates, diffs = [], [], []
    xc = 0
    for k, (width, tokens) in enumerate(islands):
        xc += GAP if k else 0
        bottom = W - nm(width)
        start = xc
        for i, token in enumerate(tokens):
            if i % 2 == 0:
                strips.append(NS(x=xc, net=token, bottom=bottom, tied=False))
                xc += SD
            else:
                gates.append(NS(x=xc, kind=token, bottom=bottom, left=len(strips) - 1))
                xc += L
        diffs.append((start, bottom, xc, W))

    shapes = []

    def put(layer, x1, y1, x2, y2):
        shapes.append((layer, x1, y1, x2, y2))

    low = min(d[1] for d in diffs)
    for d in diffs:
        put("diff", *d)
    put("psdm" if pol == "p" else "nsdm", -125, low - 125, xc + 125, W + 125)
    if lvt:
        put("lvtn", -180, low - 180, xc + 180, W + 180)

    # gates contacted below
    for g in gates:
        b = g.bottom
        if g.kind == "|":
            put("poly", g.x, b - 130, g.x + L, W + 155)
            continue
        put("poly", g.x, b - 485, g.x + L, W + 130)
        e = max(0, -(-((270 - L) // 2) // 5) * 5)
        put("poly", g.x - e, b - 485, g.x + L + e, b - 155)
        cx = g.x + L // 2 - 85
        put("licon", cx, b - 405, cx + 170, b - 235)
        put("npc", cx - 100, b - 505, cx + 270, b - 135)
        tied = strips[g.left + (1 if g.kind == ">" else 0)]
        tied.tied = True
        if g.kind == ">":
            put("li", cx - 80, b - 405, tied.x + 230, b - 235)
        else:
            put("li", tied.x + 60, b - 405, cx + 250, b - 235)

    # source and drain strips
    for s in strips:
        b = s.bottom
        put("li", s.x + 60, b - 405 if s.tied else b - 20, s.x + 230, W + 20)
        for cy in _spread(b + 60, W - 60, 170, 170):
            put("licon", s.x + 60, cy, s.x + 230, cy + 170)
        for cy in _spread(b + 60, W - 60, 170, 190):
            put("mcon", s.x + 60, cy, s.x + 230, cy + 170)
        put("met1", s.x + 15, b, s.x + 275, W)

    # gate bar, one piece per run of bar gates
    runs, run = [], []
    for g in gates:
        if g.kind == "|":
            run.append(g)
        elif run:
            runs.append(run)
            run = []
    if run:
        runs.append(run)
    for run in runs:
        x1, x2 = run[0].x, run[-1].x + L
        e = max(0, -(-((270 - (x2 - x1)) // 2) // 5) * 5)
        put("poly", x1 - e, W + 155, x2 + e, W + 485)
        lic = _spread(x1 - e + 50, x2 + e - 50, 170, 170)
        for cx in lic:
            put("licon", cx, W + 235, cx + 170, W + 405)
        put("npc", lic[0] - 100, W + 135, lic[-1] + 270, W + 505)
    dx1 = strips[runs[0][0].left].x
    dx2 = strips[runs[-1][-1].left + 1].x + SD
    put("li", dx1, W + 205, dx2, W + 435)
    for cx in _spread(dx1 + 60, dx2 - 60, 170, 190):
        put("mcon", cx, W + 235, cx + 170, W + 405)
    put("met1", dx1, W + 205, dx2, W + 465)

    box = db.Box()
    for layer, x1, y1, x2, y2 in shapes:
        _box(cell, layer, X + x1, Y + y1, X + x2, Y + y2)
        box += db.Box(x1, y1, x2, y2)
    box = box.moved(X, Y)
    return NS(strips=[(s.net, _um(X + s.x + 15, Y + s.bottom, X + s.x + 275, Y + W)) for s in strips],
              g=_um(X + dx1, Y + W + 205, X + dx2, Y + W + 465),
              box=_um(box.left, box.bottom, box.right, box.top))


def nets(row, name):
    return [b for net, b in row.strips if net == name]


# ------------------------------------------------------------------------------
# Tap ring with gaps in its met1
# ------------------------------------------------------------------------------

def ring(cell, x1, y1, x2, y2, kind, well=False, openings=()):
    """A tap ring 0.29 um wide whose inner edge is (x1, y1, x2, y2), drawn as tap_ring() draws it.
    Over each opening (side, lo, hi) the ring has no met1 and no mcon, so that a met1 wire can leave
    through it; tap, licons and li stay whole. Returns NS(m1: {side: [DBox]}, outer: DBox)."""
    ix1, iy1, ix2, iy2 = nm(x1), nm(y1), nm(x2), nm(y2)
    ox1, oy1, ox2, oy2 = ix1 - 290, iy1 - 290, ix2 + 290, iy2 + 290
    sides = {"bottom": (ox1, oy1, ox2, iy1), "top": (ox1, iy2, ox2, oy2),
             "left": (ox1, iy1, ix1, iy2), "right": (ix2, iy1, ox2, iy2)}
    m1 = {}
    for side, (a1, b1, a2, b2) in sides.items():
        along = side in ("bottom", "top")
        ends = 120 if along else 130
        _box(cell, "tap", a1, b1, a2, b2)
        _box(cell, "nsdm" if kind == "n" else "psdm", a1 - 125, b1 - 125, a2 + 125, b2 + 125)
        if along:
            _cuts(cell, "licon", a1 + ends, b1 + 60, a2 - ends, b2 - 60, 170)
        else:
            _cuts(cell, "licon", a1 + 60, b1 + ends, a2 - 60, b2 - ends, 170)
        lo, hi = (a1, a2) if along else (b1, b2)
        pieces = [(lo, hi)]
        for where, o1, o2 in openings:
            if where == side:
                o1, o2 = nm(o1), nm(o2)
                pieces = [p for q in pieces for p in ((q[0], min(q[1], o1)), (max(q[0], o2), q[1]))
                          if p[1] > p[0]]
        m1[side] = []
        for p1, p2 in pieces:
            if along:
                _cuts(cell, "mcon", p1 + ends + 10, b1 + 60, p2 - ends - 10, b2 - 60, 190)
                _box(cell, "met1", p1, b1, p2, b2)
                m1[side].append(_um(p1, b1, p2, b2))
            else:
                _cuts(cell, "mcon", a1 + 60, p1 + ends + 10, a2 - 60, p2 - ends - 10, 190)
                _box(cell, "met1", a1, p1, a2, p2)
                m1[side].append(_um(a1, p1, a2, p2))
    for a1, b1, a2, b2 in ((ox1, oy1, ox2, iy1), (ox1, iy2, ox2, oy2),
                           (ox1, oy1, ix1, oy2), (ix2, oy1, ox2, oy2)):
        _box(cell, "li", a1 + 60, b1 + 60, a2 - 60, b2 - 60)
    if well:
        _box(cell, "nwell", ox1 - 180, oy1 - 180, ox2 + 180, oy2 + 180)
    return NS(m1=m1, outer=_um(ox1, oy1, ox2, oy2))


def vias(cell, boxes, y1, y2, lo="met1", hi="met2"):
    return [via(cell, b.left, y1, b.right, y2, lo, hi) for b in boxes]


def span(islands, l):
    strips = sum((len(tokens) + 1) // 2 for width, tokens in islands)
    gates = sum(len(tokens) // 2 for width, tokens in islands)
    return round(strips * SD / 1000 + gates * l + (len(islands) - 1) * GAP / 1000, 3)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw(layout):
    c = layout.create_cell("ldo_pass")

    # ---- pass array -----------------------------------------------------------
    # Three rows of 5 um fingers, gate bars all above, in one VSW well. The outer
    # rows end in the leakage-sense fingers. The middle row holds the replica at
    # the array's centre, on its own diffusion between two dummies, so that both
    # of its sides see the same edge.
    edge = ["LK", ">", "VSW"]
    for i in range(12):
        edge += ["|", "VOUT" if i % 2 == 0 else "VSW"]
    edge += ["<", "LK"]
    half = ["VSW", "<", "VSW", "|", "VOUT", "|", "VSW", "|", "VOUT", "|", "VSW"]
    replica = ["VSW", "<", "VSW", "|", "SENSE", ">", "SENSE"]
    middle = [(5, half), (5, replica), (5, half[2:] + [">", "VSW"])]
    rows = []
    for k, islands in enumerate(([(5, edge)], middle, [(5, edge)])):
        x = (span(middle, 0.35) - span(islands, 0.35)) / 2
        rows.append(fingers(c, x, k * PITCH, "pfet_01v8_lvt", 5, 0.35, islands))
    bottom, centre, top = rows

    # GATE: straps, spine and pin, all met1
    spine = rect(c, "met1", 10.0, bottom.g.bottom, 10.3, top.g.top)
    for r in rows:
        rect(c, "met1", r.g.right, r.g.bottom, spine.right, r.g.top)
    gate_exit = [("right", centre.g.bottom - 0.3, centre.g.top + 0.3)]
    nring = ring(c, -0.35, LK_LOW - 0.2, 10.45, LK_HIGH + 0.5, "n", well=True, openings=gate_exit)
    pring = ring(c, nring.outer.left - RING_GAP, nring.outer.bottom - RING_GAP,
                 nring.outer.right + RING_GAP, nring.outer.top + RING_GAP, "p", openings=gate_exit)
    gate = rect(c, "met1", spine.left, centre.g.bottom, EDGE, centre.g.top)

    # VSW, VOUT and SENSE bars
    for k, r in enumerate(rows):
        y = k * PITCH
        vias(c, nets(r, "VSW"), y + SW_BAND[0], y + SW_BAND[1])
        vias(c, nets(r, "VOUT"), y + OUT_BAND[0], y + OUT_BAND[1])
        rect(c, "met2", pring.outer.left, y + SW_BAND[0], nets(r, "VSW")[-1].right, y + SW_BAND[1])
        rect(c, "met2", nets(r, "VOUT")[0].left, y + OUT_BAND[0], VOUT_X[1], y + OUT_BAND[1])
        via(c, nring.outer.left, y + SW_BAND[0], nring.outer.left + 0.29, y + SW_BAND[1])
    sense = nets(centre, "SENSE")
    vias(c, sense, PITCH + SENSE_BAND[0] - 0.02, PITCH + SENSE_BAND[1] + 0.02)
    sense_bar = rect(c, "met2", sense[0].left, PITCH + SENSE_BAND[0], EDGE, PITCH + SENSE_BAND[1])

    # LK: out of the four corners, joined round the left
    # The top-right corner rises in met2 from its own strip, because the top
    # gate strap blocks met1 there.
    lk_low, lk_high = nets(bottom, "LK"), nets(top, "LK")
    for b in lk_low:
        rect(c, "met1", b.left, LK_LOW, b.right, b.bottom)
        via(c, b.left, LK_LOW, b.right, LK_LOW + 0.34)
    corner = lk_high[0]
    rect(c, "met1", corner.left, corner.top, corner.right, LK_HIGH + 0.34)
    via(c, corner.left, LK_HIGH, corner.right, LK_HIGH + 0.34)
    riser = lk_high[1]
    via(c, riser.left, riser.top - 1.0, riser.right, riser.top)
    rect(c, "met2", riser.left, riser.top - 1.0, riser.right, LK_HIGH + 0.3)
    joiner = rect(c, "met2", pring.outer.left - 0.6, LK_LOW, pring.outer.left - 0.3, LK_HIGH + 0.3)
    rect(c, "met2", joiner.left, LK_HIGH, riser.right, LK_HIGH + 0.3)
    rect(c, "met2", joiner.left, LK_LOW, lk_low[1].right, LK_LOW + 0.3)

    # ---- disconnect switch ----------------------------------------------------
    # One row in its own VIN well, left of the array. The gate bar faces the
    # inverter below, and the p-ring stops 1.07 um short of the array's to leave
    # a channel for the LK joiner.
    sw = mos(c, -12.285, 7.875, "pfet_01v8", w=10, l=0.15, nf=16, dummy="shared", gate="bottom")
    sw_n = tap_ring(c, sw.box.left, sw.box.bottom, sw.box.right, sw.box.top, kind="n", well=True)
    sw_p = ring(c, sw_n.outer.left - RING_GAP, sw_n.outer.bottom - RING_GAP,
                sw_n.outer.right + RING_GAP, sw_n.outer.top + RING_GAP, "p")
    y0 = sw.diff.bottom
    vias(c, sw.s + sw.dummy, y0 + 0.15, y0 + 4.85)
    vias(c, sw.d, y0 + 5.15, y0 + 10)
    vin_bar = rect(c, "met2", VIN_X[0], y0 + 0.15, sw.dummy[-1].right, y0 + 4.85)
    via(c, sw_n.outer.left, vin_bar.bottom, sw_n.outer.left + 0.29, vin_bar.top)
    sw_bar = rect(c, "met2", sw.d[0].left, y0 + 5.15, sw_p.outer.right, y0 + 10)

    # VSW in met3, switch to array
    vsw = rect(c, "met3", -6.0, SW_BAND[0], 0.4, sw_bar.top)
    via(c, vsw.left, sw_bar.bottom, sw_bar.right, sw_bar.top, "met2", "met3")
    for k in range(3):
        y = k * PITCH
        via(c, pring.outer.left, y + SW_BAND[0], vsw.right, y + SW_BAND[1], "met2", "met3")

    # VIN in met3, pin to switch
    vin = rect(c, "met3", VIN_X[0], -1.0, VIN_X[1], vin_bar.top)
    via(c, vin.left, vin_bar.bottom, vin.right, vin_bar.top, "met2", "met3")

    # ---- leakage load ---------------------------------------------------------
    # XMLO in three rows of 2 um fingers, four above and below and one on each
    # side of the diode. XMLG stands to their left in 8 um fingers, the width
    # bin of the current limit's replica sink, which it mirrors.
    outputs = ["VSS", "<", "VSS"]
    for i in range(4):
        outputs += ["|", "VOUT" if i % 2 == 0 else "VSS"]
    outputs += [">", "VSS"]
    diode = [(2, ["VSS", "<", "VSS", "|", "VOUT"]), (1, ["VSS", "|", "LK"]),
             (2, ["VOUT", "|", "VSS", ">", "VSS"])]
    base = -5.67 - 2 * MIRROR_PITCH
    sink = mos(c, SINK_X, base, "nfet_01v8_lvt", w=8, l=2, nf=2, dummy="shared", gate="bottom")
    left = sink.box.right + 0.55 + 0.125
    mirror = []
    for k in range(3):
        islands = diode if k == 1 else [(2, outputs)]
        x = left + (span([(2, outputs)], 2) - span(islands, 2)) / 2
        mirror.append(fingers(c, x, base + k * MIRROR_PITCH, "nfet_01v8", 2, 2, islands))
    lk = nets(mirror[1], "LK")[0]
    rect(c, "met1", lk.left, lk.top, lk.right, mirror[1].g.bottom)

    m_spine = rect(c, "met1", left - 0.45, mirror[0].g.bottom, left - 0.15, mirror[-1].g.top)
    for r in mirror:
        rect(c, "met1", m_spine.left, r.g.bottom, r.g.left, r.g.top)
    m_ring = ring(c, -17.2, sink.box.bottom - 0.17, mirror[0].box.right + 0.17, -2.99, "p")
    sink_top = sink.diff.top
    for k, r in enumerate(mirror):
        y = base + k * MIRROR_PITCH
        vias(c, nets(r, "VSS"), y + 1.15, y + 2.0)
        vias(c, nets(r, "VOUT"), y, y + 0.85)
        if y + 2.0 <= sink_top:
            vias(c, sink.s + sink.dummy, y + 1.15, y + 2.0)
        rect(c, "met2", m_ring.outer.left, y + 1.15, nets(r, "VSS")[-1].right, y + 2.0)
        rect(c, "met2", nets(r, "VOUT")[0].left, y, VOUT_X[1], y + 0.85)
        via(c, m_ring.outer.left, y + 1.15, m_ring.outer.left + 0.29, y + 2.0)

    rep = via(c, sink.g.left, sink.g.bottom, sink.g.right, sink.g.top)
    rep = rect(c, "met2", m_ring.outer.left, rep.bottom, rep.right, rep.top)

    # sink drain onto the spine, and up to XMLF in met3
    drain = sink.d[0]
    y = base + MIRROR_PITCH + 2.3
    via(c, drain.left - 0.05, y, drain.right + 0.05, y + 0.6, "met1", "met3")
    rect(c, "met2", drain.left, y, m_spine.right, y + 0.6)
    via(c, m_spine.left, y, m_spine.right, y + 0.6)
    lk_riser = (drain.left, y)

    # LK down to the top mirror row
    g = mirror[-1].g
    via(c, 2.0, g.bottom, 2.4, g.top)
    rect(c, "met2", 2.0, g.bottom, 2.4, LK_LOW + 0.3)

    # VOUT in met3 down the right side
    vout = rect(c, "met3", VOUT_X[0], base, VOUT_X[1], 2 * PITCH + OUT_BAND[1])
    for k in range(3):
        y = k * PITCH
        via(c, vout.left, y + OUT_BAND[0], vout.right, y + OUT_BAND[1], "met2", "met3")
    for k in range(3):
        y = base + k * MIRROR_PITCH
        via(c, vout.left, y, vout.right, y + 0.85, "met2", "met3")

    # ---- enable inverter and floor source -------------------------------------
    # XMLF shares the inverter PMOS's VIN well, its gate strap on top so that
    # IBB leaves above EN.
    mp = mos(c, -11.0, 1.5, "pfet_01v8", w=1, l=0.15, gate="bottom")
    floor = mos(c, -11.0 - 0.55 - span([(2, ["VIN", "|", "LK"])], 1), 1.5, "pfet_01v8", w=2, l=1)
    mp_n = tap_ring(c, floor.box.left, mp.box.bottom, mp.box.right, floor.box.top, kind="n", well=True)
    mn = mos(c, mp_n.outer.right + 1.2, 1.75, "nfet_01v8", w=0.5, l=0.15, gate="bottom")
    inv_p = ring(c, mp_n.outer.left - RING_GAP, mp_n.outer.bottom - RING_GAP,
                 mn.box.right + 0.17, mp_n.outer.top + RING_GAP, "p")
    rect(c, "psdm", floor.implant.left, mp.implant.bottom, mp.implant.right, floor.implant.top)
    strap(c, mp.s, mp_n.m1[1].bottom, mp_n.m1[1].top)
    strap(c, floor.s, mp_n.m1[0].bottom, mp_n.m1[0].top)
    strap(c, mn.s, inv_p.m1["top"][0].bottom, inv_p.m1["top"][0].top)
    n_top = mp_n.m1[1]
    tie = via(c, n_top.left, n_top.bottom, n_top.left + 0.8, n_top.top + 0.15, "met1", "met3")
    rect(c, "met3", vin.left, tie.bottom, tie.right, tie.top)

    ibb = via(c, floor.g.left, floor.g.bottom, floor.g.right, floor.g.top)
    ibb = rect(c, "met2", VIN_X[0], ibb.bottom, ibb.right, ibb.top)
    drain = floor.d[0]
    top = via(c, drain.left - 0.05, drain.bottom + 0.7, drain.right + 0.05, drain.top - 0.2, "met1", "met3")
    rect(c, "met3", min(lk_riser[0], top.left), lk_riser[1], max(lk_riser[0] + 0.36, top.right), top.top)

    gates = [via(c, m.g.left, m.g.bottom, m.g.right, m.g.top) for m in (mp, mn)]
    en = rect(c, "met2", VIN_X[0], gates[0].bottom, gates[1].right, gates[0].top)
    drains = [via(c, m.d[0].left, m.d[0].bottom, m.d[0].right, m.d[0].top) for m in (mp, mn)]
    over = inv_p.outer.top + 0.3
    for d in drains:
        rect(c, "met2", d.left, d.bottom, d.right, over)
    rect(c, "met2", drains[0].left, over - 0.3, drains[1].right, over)
    enb = via(c, sw.g.left, sw.g.bottom, sw.g.left + 0.4, sw.g.top)
    rect(c, "met2", drains[1].left, over - 0.3, drains[1].right, enb.top)
    rect(c, "met2", min(drains[1].left, enb.left), enb.bottom, max(drains[1].right, enb.right), enb.top)

    # ---- substrate rings joined in met1 ---------------------------------------
    rect(c, "met1", pring.outer.left + 0.3, m_ring.outer.top - 0.29, pring.outer.left + 1.3,
         pring.outer.bottom + 0.29)
    rect(c, "met1", sw_p.outer.right - 0.29, 10.0, pring.outer.left + 0.29, 10.6)
    rect(c, "met1", inv_p.outer.left, m_ring.outer.top - 0.29, inv_p.outer.left + 1.0,
         inv_p.outer.bottom + 0.29)

    # ---- pins -----------------------------------------------------------------
    port(c, "VIN", (vin.left, vin.bottom, vin.left + 1.0, vin.bottom + 1.0), "met3")
    port(c, "VSS", m_ring.m1["bottom"][0])
    port(c, "GATE", (EDGE - 0.2, gate.bottom, EDGE, gate.top))
    port(c, "VOUT", (vout.right - 1.0, vout.top - 1.0, vout.right, vout.top), "met3")
    port(c, "SENSE", (EDGE - 0.2, sense_bar.bottom, EDGE, sense_bar.top), "met2")
    port(c, "EN", (en.left, en.bottom, en.left + 0.5, en.top), "met2")
    port(c, "REP", (rep.left, rep.bottom, rep.left + 0.5, rep.top), "met2")
    port(c, "IBB", (ibb.left, ibb.bottom, ibb.left + 0.5, ibb.top), "met2")
    return c

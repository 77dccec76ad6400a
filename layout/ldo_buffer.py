# --------------------------------------------------------------------------------------------------
# ldo_buffer.py : pass-gate follower, its current source and switches
# --------------------------------------------------------------------------------------------------
from draw import mos, port, rect, strap, tap_ring, via

# Mirror of 30 equal fingers of 2 um x 1 um in three rows of ten: XMCS's 28 fingers round XMD's two,
# which are the middle fingers of the middle row on one drain strip.
UNIT_W, UNIT_L = 2, 1
ROWS           = 3
ROW_FINGERS    = 10
ROW_PITCH      = 3.1     # a VIN bar between a row's gate strap and the next row's strips
DIODE_ROW      = ROWS // 2
DIODE_DRAIN    = ROW_FINGERS // 4

IMPLANT    = 0.125   # implant beyond its diffusion
POLY_END   = 0.13    # gate poly beyond its diffusion
DUMMY_PADS = 0.505   # split dummies' gate contacts below their diffusion
LVT_REACH  = 0.18    # lvtn beyond its diffusion
NEIGHBOUR  = 0.55    # between the implant boxes of neighbours
RING_REACH = 0.46    # a ring's outer edge beyond the box it encloses
WELL_REACH = 0.18    # a ring's well beyond its outer edge
WELL_SPACE = 1.27    # n-wells of different nets
TAP_SPACE  = 0.3     # between rings, and from a p-ring to an n-well


def plate(cell, box, hi="met2"):
    return via(cell, box.left, box.bottom, box.right, box.top, "met1", hi)


def ring_around(cell, devices, kind):
    box = devices[0].box
    for one in devices[1:]:
        box = box + one.box
    return tap_ring(cell, box.left, box.bottom, box.right, box.top, kind=kind, well=kind == "n")


def draw(layout):
    c = layout.create_cell("ldo_buffer")

    # ----------------------------------------------------------------------------------------------
    # Current source and diode, VIN well
    # ----------------------------------------------------------------------------------------------
    rows = [mos(c, 0, k * ROW_PITCH, "pfet_01v8", w=UNIT_W, l=UNIT_L, nf=ROW_FINGERS,
                dummy="shared") for k in range(ROWS)]
    ring = ring_around(c, rows, "n")
    bottom, top, left, right = ring.m1

    # sources and dummies to VIN, one bar below each row
    strap(c, rows[0].s + rows[0].dummy, bottom.bottom, bottom.top)
    for below, row in zip(rows, rows[1:]):
        y1, y2 = below.g.top + 0.15, row.diff.bottom - 0.16
        strap(c, row.s + row.dummy, y1, y2)
        rect(c, "met1", left.left, y1, right.right, y2)

    # diode
    diode = rows[DIODE_ROW].d[DIODE_DRAIN]
    rect(c, "met1", diode.left, diode.top, diode.right, rows[DIODE_ROW].g.bottom)

    # GATE drains, a bar a row, joined over the first finger
    first = rows[0]
    gate_x = (first.s[0].right + first.d[0].left) / 2
    gate_column = (gate_x - 0.16, gate_x + 0.16)
    for k, row in enumerate(rows):
        drains = [d for i, d in enumerate(row.d) if (k, i) != (DIODE_ROW, DIODE_DRAIN)]
        y = row.diff.bottom + UNIT_W / 2
        bar = strap(c, [plate(c, d) for d in drains], y - 0.15, y + 0.15, "met2")
        rect(c, "met2", gate_column[0], bar.bottom, bar.left, bar.top)

    # IB gates, joined over the last finger
    ib_x = (first.d[-1].right + first.s[-1].left) / 2
    ib_column = (ib_x - 0.16, ib_x + 0.16)
    for row in rows:
        via(c, ib_column[0], row.g.bottom, ib_column[1], row.g.top)

    # ----------------------------------------------------------------------------------------------
    # Follower, own well on GATE
    # ----------------------------------------------------------------------------------------------
    # Over the mirror's left end, where the GATE column comes up, with its gate bar on top so that
    # IN leaves the cell at once and crosses nothing.
    x = ring.well.left + WELL_REACH + RING_REACH + LVT_REACH
    y = ring.well.top + WELL_SPACE + WELL_REACH + RING_REACH + DUMMY_PADS
    follower = mos(c, x, y, "pfet_01v8_lvt", w=5, l=0.35, nf=3, dummy="split")
    follower_ring = ring_around(c, [follower], "n")
    follower_bottom, _, follower_left, follower_right = follower_ring.m1
    strap(c, follower.s + follower.dummy, follower_bottom.bottom, follower_bottom.top)

    rect(c, "met2", gate_column[0], first.diff.bottom + UNIT_W / 2 - 0.15, gate_column[1],
         follower_bottom.top)
    via(c, gate_column[0], follower_bottom.bottom, gate_column[1], follower_bottom.top)

    # IN
    x = round(follower.g.center().x, 3)
    via(c, x - 0.25, follower.g.bottom, x + 0.25, follower.g.top)
    stub = rect(c, "met2", x - 0.2, follower.g.bottom, x + 0.2, follower_ring.well.top)

    # FD, over the switches' rings and away from IN
    y = follower.diff.center().y
    fd = strap(c, [plate(c, d) for d in follower.d], y - 0.15, y + 0.15, "met2")

    # ----------------------------------------------------------------------------------------------
    # Switches and enable inverter
    # ----------------------------------------------------------------------------------------------
    # Diffusions top-aligned, so that the gate straps of each ring join in met1. The substrate ring
    # sets the height, as it must clear the mirror's well.
    top_y = ring.well.top + TAP_SPACE + RING_REACH + POLY_END + 2
    x = follower_ring.well.right + WELL_SPACE + WELL_REACH + RING_REACH + IMPLANT
    tie = mos(c, x, top_y - 2, "pfet_01v8", w=2, l=0.15)
    off = mos(c, tie.box.right + NEIGHBOUR + IMPLANT, top_y - 1, "pfet_01v8", w=1, l=0.15)
    inverter_p = mos(c, off.box.right + NEIGHBOUR + IMPLANT, top_y - 1, "pfet_01v8", w=1, l=0.15)
    pmos = [tie, off, inverter_p]
    pmos_ring = ring_around(c, pmos, "n")
    pmos_bottom = pmos_ring.m1[0]
    strap(c, [m.s[0] for m in pmos], pmos_bottom.bottom, pmos_bottom.top)
    rect(c, "met1", tie.g.left, tie.g.bottom, inverter_p.g.right, tie.g.top)

    # VIN wells and tap implants merged, rings joined
    rect(c, "nwell", pmos_ring.well.left, ring.well.top - 0.2,
         pmos_ring.well.right, pmos_ring.well.bottom + 0.2)
    rect(c, "nsdm", pmos_ring.outer.left - IMPLANT, top.top,
         pmos_ring.outer.right + IMPLANT, pmos_bottom.bottom)
    for x in (pmos_ring.outer.left + 0.3, pmos_ring.outer.right - 0.8):
        rect(c, "met1", x, top.bottom, x + 0.5, pmos_bottom.top)

    x = pmos_ring.well.right + TAP_SPACE + RING_REACH + IMPLANT
    inverter_n = mos(c, x, top_y - 0.5, "nfet_01v8", w=0.5, l=0.15)
    x = inverter_n.box.right + NEIGHBOUR + IMPLANT
    switch = mos(c, x, top_y - 2, "nfet_01v8", w=2, l=0.15, nf=2)
    nmos_ring = ring_around(c, [inverter_n, switch], "p")
    nmos_bottom = nmos_ring.m1[0]
    strap(c, inverter_n.s + switch.s, nmos_bottom.bottom, nmos_bottom.top)
    rect(c, "met1", inverter_n.g.left, inverter_n.g.bottom, switch.g.right, inverter_n.g.top)

    # GATE from the follower's ring to the tie
    tie_drain = plate(c, tie.d[0])
    y1, y2 = top_y - 0.85, top_y - 0.5
    via(c, follower_right.left, y1, follower_right.right, y2)
    rect(c, "met2", follower_right.left, y1, tie_drain.right, y2)

    # IB from the mirror, over its top ring, to the off switch
    off_drain = plate(c, off.d[0])
    y1, y2 = top.bottom, top.bottom + 0.3
    rect(c, "met2", ib_column[0], ring.well.bottom, ib_column[1], y2)
    rect(c, "met2", off_drain.left, y1, ib_column[1], y2)
    rect(c, "met2", off_drain.left, y1, off_drain.right, off_drain.top)

    # ENB and EN
    enb_p, enb_n = plate(c, inverter_p.d[0]), plate(c, inverter_n.d[0])
    rect(c, "met2", enb_p.left, top_y - 0.45, enb_n.right, top_y - 0.15)
    en_p = via(c, inverter_p.g.left, inverter_p.g.bottom, inverter_p.g.right, inverter_p.g.top)
    en_n = via(c, inverter_n.g.left, inverter_n.g.bottom, inverter_n.g.right, inverter_n.g.top)
    en = rect(c, "met2", en_p.left, en_p.bottom, en_n.right, en_p.top)

    # FD down onto the drain switch
    switch_drain = plate(c, switch.d[0])
    rect(c, "met2", fd.left, fd.bottom, switch_drain.right, fd.top)
    rect(c, "met2", switch_drain.left, switch_drain.bottom, switch_drain.right, fd.top)

    # ----------------------------------------------------------------------------------------------
    # Ports
    # ----------------------------------------------------------------------------------------------
    port(c, "VIN", bottom)
    port(c, "VSS", nmos_ring.m1[3])
    port(c, "IN", (stub.left, follower_ring.outer.top, stub.right, stub.top), "met2")
    port(c, "GATE", follower_left)
    port(c, "IB", (ib_column[0], ring.well.bottom, ib_column[1], ring.outer.bottom), "met2")
    port(c, "EN", en, "met2")
    return c

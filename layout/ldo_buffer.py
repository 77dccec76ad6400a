# --------------------------------------------------------------------------------------------------
# ldo_buffer.py : pass-gate follower, its current sources and switches
# --------------------------------------------------------------------------------------------------
from draw import TAPW, mos, port, rect, res_high_po, strap, tap_ring, tap_row, unit_row, via

# Source array of 32 units of 2 um x 1 um in three rows, from the bottom (S: XMCS, I: XMCI):
#   S S S S DF DF S S S S
#   S S S I S S I S S I S S     half a pitch to the left, two dummies at its right end
#   S S S S D  D  S S S S
# The middle injection finger sits on the array's axis with the other two three pitches either
# side, and both diode pairs stand on the axis below and above it.
UNIT_W, UNIT_L = 2, 1
ROW_PITCH      = 3.4
ROW_X          = (2.735, 0.8, 2.735)
ROW_GATES      = ("ttttbbtttt", "tttbttbttbtt", "tttttttttt")
ROW_DUMMIES    = ((1, 1), (1, 2), (1, 1))
DIODE_STRIP    = 5

# met2 bars over each row, from its diffusion's bottom. GATE runs low and thin, as every fF on it
# lowers the follower pole. VIN runs above it and spreads over the row's IB strap, so that no GATE
# bar runs beside an IB strap.
GATE_BAND  = (0.15, 0.49)
VIN_BAND   = (1.5, 1.84)
SHIELD_TOP = 2.6

TIE_ORIGIN  = (1.1, 6.68)  # left of the top row, over the middle row's left end
FOLLOWER_X  = -0.2         # its tap row over the GATE column
GATE_COLUMN = (-0.05, 0.35)
IB_COLUMN   = (20.6, 20.9)
IBF_RISER   = (19.2, 19.7)
EN_RISER    = (1.2, 1.75)

# injection low pass
RX_SEGMENTS = 27           # 10 um each; an odd count puts the ends at opposite corners
RX_SPACE    = 0.3
RX_ORIGIN   = (1.995, -15.76)
CX_GAP      = 1.3          # between the two XCX rows, for their gate straps

IMPLANT    = 0.125   # implant beyond its diffusion
PAD_REACH  = 0.505   # pads and gate bars beyond their diffusion
TAP_GAP    = 0.1     # from a tap row to the pads above it
RING_REACH = 0.46    # a ring's outer edge beyond the box it encloses
WELL_REACH = 0.18    # a ring's well beyond its outer edge
WELL_SPACE = 1.27    # n-wells of different nets
TAP_SPACE  = 0.3     # from a p-ring to an n-well
N_SPACE    = 0.5     # from n+ diffusion to an n-well
NEIGHBOUR  = 0.55    # between the implant boxes of neighbours
IMPLANT_SPACE = 0.38 # between like implants
RES_SPACE  = 0.25    # resistor marker to the ring's gap, on top of the ring's own 0.17


def plate(cell, box, hi="met2"):
    return via(cell, box.left, box.bottom, box.right, box.top, "met1", hi)


def union(boxes):
    box = boxes[0]
    for one in boxes[1:]:
        box = box + one
    return box


def ring_around(cell, boxes, kind, gap=0.17):
    box = union(boxes).dup()
    # tap_ring centres the contacts of its top and bottom sides. Where that leaves under 20 nm at
    # the ends, the corner contacts lack their 0.08 um of li (li.5), so the ring is widened.
    while True:
        length = round((box.width() + 2 * gap) * 1000) + 2 * 290 - 240
        count = (length + 170) // 340
        if (length - (340 * count - 170)) // 2 >= 25:
            break
        box.right += 0.005
    return tap_ring(cell, box.left, box.bottom, box.right, box.top, kind=kind, gap=gap, well=kind == "n")


def row_nets(k, count):
    nets = ["VIN" if i % 2 == 0 else "GATE" for i in range(count)]
    if k == 0:
        nets[DIODE_STRIP] = "IBF"
    if k == 2:
        nets[DIODE_STRIP] = "IB"
    return nets


def draw(layout):
    c = layout.create_cell("ldo_buffer")

    # ----------------------------------------------------------------------------------------------
    # Source array, tie switch and RX in one VIN well
    # ----------------------------------------------------------------------------------------------
    rows = [unit_row(c, ROW_X[k], k * ROW_PITCH, "pfet_01v8", UNIT_W, UNIT_L, ROW_GATES[k], ROW_DUMMIES[k])
            for k in range(3)]
    low, middle, high = rows
    axis = middle.centre[6]
    nets = [row_nets(k, len(row.sd)) for k, row in enumerate(rows)]

    # The tie's sd[0], next to the GATE column, is its drain.
    tie = mos(c, *TIE_ORIGIN, "pfet_01v8", w=2, l=0.15, gate="bottom")
    rx = res_high_po(c, *RX_ORIGIN, w=0.35, l=270, n=RX_SEGMENTS, space=RX_SPACE)
    keep = rx.box.enlarged(RES_SPACE, RES_SPACE)
    ib_column = rect(c, "met1", IB_COLUMN[0], low.g.bottom, IB_COLUMN[1], high.g.top)
    ring = ring_around(c, [row.box for row in rows] + [tie.box, keep, ib_column], "n")
    ring_bottom, ring_top, ring_left, ring_right = ring.m1

    # GATE: a bar low in each row, a column left of the array, the tie's drain
    for k, row in enumerate(rows):
        y = k * ROW_PITCH
        drains = [b for b, net in zip(row.sd, nets[k]) if net == "GATE"]
        for b in drains:
            via(c, b.left, y + GATE_BAND[0], b.right, y + GATE_BAND[1])
        rect(c, "met2", GATE_COLUMN[0], y + GATE_BAND[0], drains[-1].right, y + GATE_BAND[1])
    tie_drain = via(c, tie.sd[0].left, tie.diff.bottom + 0.4, tie.sd[0].right, tie.diff.bottom + 1.0)
    rect(c, "met2", GATE_COLUMN[0], tie_drain.bottom, tie_drain.right, tie_drain.top)
    strap(c, [tie.sd[1]], ring_top.bottom, ring_top.top)

    # VIN: a bar a row, over the IB strap, out to the ring's right side
    for k, row in enumerate(rows):
        y = k * ROW_PITCH
        sources = [b for b, net in zip(row.sd, nets[k]) if net == "VIN"] + row.dummy
        for b in sources:
            via(c, b.left, y + VIN_BAND[0], b.right, y + VIN_BAND[1])
        rect(c, "met2", row.dummy[0].left, y + VIN_BAND[0], row.g.right, y + SHIELD_TOP)
        rect(c, "met2", row.g.right, y + VIN_BAND[0], ring_right.right, y + VIN_BAND[1])
        via(c, ring_right.left, y + VIN_BAND[0], ring_right.right, y + VIN_BAND[1])

    # IB: gate straps out to the met1 column right of the array, the XMD diode, exit in met2
    for row in rows:
        rect(c, "met1", row.g.right, row.g.bottom, IB_COLUMN[1], row.g.top)
    diode = high.sd[DIODE_STRIP]
    rect(c, "met1", diode.left, diode.top, diode.right, high.g.bottom)
    ib_exit = via(c, IB_COLUMN[0], high.g.top - 0.4, IB_COLUMN[1], high.g.top)

    # IBF: the XMDF pads and diode, out along the bottom row to the RX end and the riser
    pads = low.pads
    diode = low.sd[DIODE_STRIP]
    rect(c, "met1", pads[0].left, pads[0].bottom, IBF_RISER[1], pads[0].top)
    rect(c, "met1", diode.left, pads[0].bottom, diode.right, diode.bottom)
    ibf_foot = via(c, IBF_RISER[0], pads[0].bottom - 0.14, IBF_RISER[1], pads[0].top + 0.13, "met1", "met3")
    rect(c, "met1", rx.b.left, rx.b.top - 0.3, rx.b.right, pads[0].top)

    # IBX: the injection pads, down at the axis in met3 to the far RX end
    pads = middle.pads
    rect(c, "met1", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
    centre = pads[1]
    plate(c, centre)
    y = low.diff.bottom + ROW_PITCH
    ibx_top = via(c, axis - 0.3, y - 0.62, axis + 0.3, y - 0.03, "met2", "met3")
    rect(c, "met2", axis - 0.3, ibx_top.bottom, axis + 0.3, centre.top)
    foot = (rx.a.bottom + 0.25, rx.a.bottom + 0.85)
    rect(c, "met3", axis - 0.3, foot[0], axis + 0.3, ibx_top.top)
    rect(c, "met3", rx.a.left - 0.075, foot[0], axis + 0.3, foot[1])
    via(c, rx.a.left - 0.075, foot[0], rx.a.right + 0.075, foot[1], "met1", "met3")

    # ----------------------------------------------------------------------------------------------
    # XCX, four gate capacitors in a substrate ring right of the array
    # ----------------------------------------------------------------------------------------------
    x = ring.well.right + TAP_SPACE + RING_REACH + IMPLANT
    y = ring.outer.bottom + RING_REACH + 0.13
    caps = [mos(c, x, y, "nfet_01v8", w=12, l=12, nf=2, gate="top"),
            mos(c, x, y + 12 + CX_GAP, "nfet_01v8", w=12, l=12, nf=2, gate="bottom")]
    cx_ring = ring_around(c, [m.box for m in caps], "p")
    strap(c, caps[0].sd, cx_ring.m1[0].bottom, cx_ring.m1[0].top)
    strap(c, caps[1].sd, cx_ring.m1[1].bottom, cx_ring.m1[1].top)
    cx_plate = rect(c, "met1", caps[0].g.left, caps[0].g.bottom, caps[0].g.right, caps[1].g.top)
    y = cx_plate.center().y
    rect(c, "met3", axis - 0.3, y - 0.3, cx_plate.left + 0.6, y + 0.3)
    via(c, cx_plate.left, y - 0.3, cx_plate.left + 0.6, y + 0.3, "met1", "met3")

    # ----------------------------------------------------------------------------------------------
    # Follower in its own well on GATE, drain switch and inverter NMOS, in one substrate ring
    # ----------------------------------------------------------------------------------------------
    # One tap row under the follower rather than a ring, so that the well, whose junction loads
    # GATE, stays small.
    tap_y = ring.well.top + WELL_SPACE + WELL_REACH
    follower = mos(c, FOLLOWER_X, tap_y + TAPW / 1000 + TAP_GAP + PAD_REACH, "pfet_01v8_lvt", w=5, l=0.35,
                   nf=3, dummy="split")
    diff = follower.diff
    tap = tap_row(c, diff.left, tap_y, diff.width(), kind="n")
    follower_well = rect(c, "nwell", diff.left - WELL_REACH, tap_y - WELL_REACH, diff.right + WELL_REACH,
                         diff.top + WELL_REACH)
    strap(c, follower.s + follower.dummy, tap.m1.bottom, tap.m1.top)
    via(c, GATE_COLUMN[0], tap.m1.bottom, GATE_COLUMN[1], tap.m1.top)
    gate_column = rect(c, "met2", GATE_COLUMN[0], GATE_BAND[0], GATE_COLUMN[1], tap.m1.top)

    # drain switch and inverter NMOS, top-aligned
    top_y = follower.diff.top - 1.5
    x = follower_well.right + N_SPACE + IMPLANT
    switch = mos(c, x, top_y - 2, "nfet_01v8", w=2, l=0.15, nf=2)
    inverter_n = mos(c, switch.box.right + NEIGHBOUR + IMPLANT, top_y - 0.5, "nfet_01v8", w=0.5, l=0.15)
    well = follower_well.enlarged(TAP_SPACE - 0.17, TAP_SPACE - 0.17)
    clear = follower.implant.enlarged(IMPLANT_SPACE - 0.17 + IMPLANT, IMPLANT_SPACE - 0.17 + IMPLANT)
    follower_p = ring_around(c, [well, clear, follower.box, switch.box, inverter_n.box], "p")
    p_bottom = follower_p.m1[0]
    strap(c, switch.s + inverter_n.s, p_bottom.bottom, p_bottom.top)
    rect(c, "met1", switch.g.left, switch.g.bottom, inverter_n.g.right, switch.g.top)

    # IN straight up out of the cell
    x = round(follower.g.center().x, 3)
    via(c, x - 0.25, follower.g.bottom, x + 0.25, follower.g.top)
    stub = rect(c, "met2", x - 0.2, follower.g.bottom, x + 0.2, follower_p.outer.top + 0.5)

    # FD across to the drain switch
    y = follower.diff.center().y
    fd = strap(c, [via(c, d.left, y - 0.17, d.right, y + 0.17) for d in follower.d], y - 0.17, y + 0.17, "met2")
    drain = switch.d[0]
    switch_drain = via(c, drain.left, fd.bottom, drain.right, fd.top)
    rect(c, "met2", fd.left, fd.bottom, switch_drain.right, fd.top)

    # ----------------------------------------------------------------------------------------------
    # Bias switches and inverter PMOS, VIN well
    # ----------------------------------------------------------------------------------------------
    x = follower_p.outer.right + TAP_SPACE + WELL_REACH + RING_REACH + IMPLANT
    inverter_p = mos(c, x, top_y - 1, "pfet_01v8", w=1, l=0.15)
    feed_off = mos(c, inverter_p.box.right + NEIGHBOUR + IMPLANT, top_y - 1, "pfet_01v8", w=1, l=0.15)
    bias_off = mos(c, feed_off.box.right + NEIGHBOUR + IMPLANT, top_y - 1, "pfet_01v8", w=1, l=0.15)
    pmos = [inverter_p, feed_off, bias_off]
    pmos_ring = ring_around(c, [m.box for m in pmos], "n")
    pmos_bottom = pmos_ring.m1[0]
    strap(c, [m.s[0] for m in pmos], pmos_bottom.bottom, pmos_bottom.top)
    rect(c, "met1", inverter_p.g.left, inverter_p.g.bottom, bias_off.g.right, inverter_p.g.top)
    rect(c, "met1", pmos_ring.outer.right - 0.8, ring_top.top, pmos_ring.outer.right - 0.3, pmos_bottom.bottom)

    # EN: inverter gates in met2, down to the tie in met3
    en_p = via(c, inverter_p.g.left, inverter_p.g.bottom, inverter_p.g.right, inverter_p.g.top)
    en_n = via(c, inverter_n.g.left, inverter_n.g.bottom, inverter_n.g.right, inverter_n.g.top)
    en = rect(c, "met2", en_n.left, en_n.bottom, en_p.right, en_n.top)
    drop = via(c, en_n.left, en_n.bottom, en_n.left + 0.6, en_n.bottom + 0.4, "met2", "met3")
    y = (ring.outer.top + follower_p.outer.bottom) / 2
    rect(c, "met3", en_n.left, y - 0.3, en_n.left + 0.6, drop.top)
    rect(c, "met3", EN_RISER[0], y - 0.3, en_n.left + 0.6, y + 0.3)
    plate(c, tie.g)
    landing = via(c, EN_RISER[0], tie.g.bottom, EN_RISER[1], tie.g.bottom + 0.58, "met2", "met3")
    rect(c, "met3", EN_RISER[0], landing.bottom, EN_RISER[1], y + 0.3)

    # ENB, the inverter's output
    enb_n, enb_p = plate(c, inverter_n.d[0]), plate(c, inverter_p.d[0])
    rect(c, "met2", enb_n.left, top_y - 0.45, enb_p.right, top_y - 0.15)

    # IB up from its column to the off switch
    off_drain = plate(c, bias_off.d[0])
    y1 = pmos_ring.outer.bottom - 0.8
    rect(c, "met2", IB_COLUMN[0], ib_exit.bottom, IB_COLUMN[1], y1 + 0.3)
    rect(c, "met2", off_drain.left, y1, IB_COLUMN[1], y1 + 0.3)
    rect(c, "met2", off_drain.left, y1, off_drain.right, off_drain.top)

    # IBF up its riser to the feed switch
    drain = plate(c, feed_off.d[0])
    y = feed_off.g.top + 0.3
    rect(c, "met2", drain.left, drain.bottom, drain.right, y + 0.5)
    feed_drain = via(c, drain.left - 0.1, y, drain.right + 0.1, y + 0.5, "met2", "met3")
    rect(c, "met3", IBF_RISER[0], ibf_foot.bottom, IBF_RISER[1], feed_drain.top)
    rect(c, "met3", feed_drain.left, feed_drain.bottom, IBF_RISER[1], feed_drain.top)

    # ----------------------------------------------------------------------------------------------
    # Substrate rings joined over the top, and ports
    # ----------------------------------------------------------------------------------------------
    y = follower_p.outer.top
    rect(c, "met3", follower_p.outer.right - 1.0, y - 0.5, cx_ring.outer.right, y)
    via(c, follower_p.outer.right - 1.0, follower_p.m1[1].bottom, follower_p.outer.right - 0.4,
        follower_p.m1[1].top + 0.06, "met1", "met3")
    cx_top = cx_ring.m1[1]
    rect(c, "met3", cx_ring.outer.right - 0.6, cx_top.bottom, cx_ring.outer.right, y)
    via(c, cx_ring.outer.right - 0.6, cx_top.bottom, cx_ring.outer.right, cx_top.top + 0.06, "met1", "met3")

    port(c, "VIN", ring_bottom)
    port(c, "VSS", cx_ring.m1[0])
    port(c, "IN", (stub.left, stub.top - 0.5, stub.right, stub.top), "met2")
    port(c, "GATE", (gate_column.left, ring.outer.top, gate_column.right, ring.outer.top + 0.3), "met2")
    port(c, "IB", (IB_COLUMN[0], ring.outer.top, IB_COLUMN[1], ring.outer.top + 0.3), "met2")
    port(c, "IBF", (IBF_RISER[0], ring.outer.top, IBF_RISER[1], ring.outer.top + 0.3), "met3")
    port(c, "EN", en, "met2")
    return c

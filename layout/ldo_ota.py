# ==============================================================================
# ldo_ota.py : hand layout of the folded-cascode error amplifier
# ==============================================================================
from draw import mos, port, rect, res_array, strap, tap_ring, via

GAP = 0.27      # diffusion gap between units of one matched group
SPACE = 0.8     # gap between unrelated devices in a bias row
TRACK = 0.4     # met2 track height, room for a via2
SINK_W = 6      # folding sink finger width
PITCH = 0.55    # met2 track pitch

# bias bus, met3 columns from the NMOS bias to the PMOS bias row
BUS = {"TAIL": 38.0, "VCN": 38.8, "VCP": 39.6, "VBN": 40.4, "ENB": 41.2, "EN": 42.0}

# degeneration segments from left to right: A in RSL, B in RSR, D a dummy
SEGMENTS     = "DABBABAABD"

# segments of each chain's ends and joins, by index in SEGMENTS
CHAIN_TAIL   = (1, 8)
CHAIN_TOP    = ((1, 4), (6, 7), (2, 3), (5, 8))
CHAIN_BOTTOM = ((4, 6), (3, 5))
CHAIN_SOURCE = {"SL": 7, "SR": 2}


def box(b):
    return b.left, b.bottom, b.right, b.top


def grid(v):
    return round(v / 0.005) * 0.005


def span(l, nf, dummy=None):
    """Diffusion width of a mos() group: 0.29 um strips, dummies included."""
    width = (nf + 1) * 0.29 + nf * l
    if dummy == "shared":
        width += 2 * (0.29 + l)
    elif dummy == "split":
        width += 2 * (2 * 0.29 + l + GAP)
    return grid(width)


def contact(c, b, y1, y2, hi="met2"):
    """A via from a met1 strip at y1..y2, widened where it reaches met3."""
    if hi == "met3":
        x = grid((b.left + b.right) / 2)
        return via(c, x - 0.19, y1, x + 0.19, y2, "met1", "met3")
    return via(c, b.left, y1, b.right, y2)


def column(c, x, y1, y2):
    return rect(c, "met3", x - 0.15, y1, x + 0.15, y2)


def drop(c, x, y1, y2):
    """A via2 from a met2 track to a met3 column."""
    return via(c, x - 0.19, y1, x + 0.19, y2, "met2", "met3")


def rail(c, x1, y1, net):
    """A met2 rail from x1 to the bus column of net, with a via2 at the column."""
    x = BUS[net]
    rect(c, "met2", x1, y1, x + 0.19, y1 + TRACK)
    drop(c, x, y1, y1 + TRACK)


def implant(c, layer, boxes, margin):
    """One implant over a matched group, so the gaps between its units carry no
    implant edges."""
    x1, y1 = min(b.left for b in boxes), min(b.bottom for b in boxes)
    x2, y2 = max(b.right for b in boxes), max(b.top for b in boxes)
    rect(c, layer, x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def bridge(c, layer, a, b):
    """Implant across the gap between two neighbouring rings of one kind (outer
    boxes a and b), which are closer than the implant spacing allows."""
    if a.right <= b.left or b.right <= a.left:
        lo, hi = (a, b) if a.right <= b.left else (b, a)
        y1, y2 = max(a.bottom, b.bottom) - 0.125, min(a.top, b.top) + 0.125
        rect(c, layer, lo.right, y1, hi.left, y2)
    else:
        lo, hi = (a, b) if a.top <= b.bottom else (b, a)
        x1, x2 = max(a.left, b.left) - 0.125, min(a.right, b.right) + 0.125
        rect(c, layer, x1, lo.top, x2, hi.bottom)


def corners(c, ring):
    """li over the corner cuts of a ring, out to its outer edge. Where the
    first cut of a side lands at the corner, the ring's own li encloses it by
    only 0.06 um on two adjacent sides (li.5)."""
    o, i = ring.outer, ring.inner
    for x in (o.left, o.right - 0.6):
        for y1, y2 in ((o.bottom + 0.06, i.bottom - 0.06), (i.top + 0.06, o.top - 0.06)):
            rect(c, "li", x, y1, x + 0.6, y2)


def draw(layout):
    c = layout.create_cell("ldo_ota")

    # --------------------------------------------------------------------------
    # Input pair
    # --------------------------------------------------------------------------
    # ABBA in fingers of 5 um, each unit its own diffusion because the two
    # halves share no terminal. Gate bars face the bottom edge, where INP and
    # INM leave the cell. The left edge sets the axis, on which the sinks are
    # centred to start at the cell's left edge.
    yp = 1.6
    x = 9.16
    units = []
    for nf in (1, 2, 2, 2, 2, 1):
        m = mos(c, x, yp, "pfet_01v8_lvt", w=5, l=2, nf=nf, gate="bottom")
        units.append(m)
        x = m.diff.right + GAP
    left, a1, b2, b3, a4, right = units
    xc = grid((left.diff.left + right.diff.right) / 2)
    pair_ring = tap_ring(c, left.box.left, yp - 1.25, right.box.right, left.box.top + 0.2, kind="n", well=True)
    ring_top, ring_left, ring_right = pair_ring.m1[1:]
    implant(c, "psdm", [u.diff for u in units], 0.125)
    implant(c, "lvtn", [u.diff for u in units], 0.18)

    # dummies tied to TAIL, the pair's well
    for d in (left, right):
        for s in d.sd:
            rect(c, "met1", s.left, d.g.bottom, s.right, s.bottom)
        strap(c, d.sd, ring_top.bottom, ring_top.top)

    # Four equal tracks across the whole pair in the order FL SL SR FR, so
    # that each left net has the neighbours of its right twin. The fold tracks
    # rise in met3 outside the resistor array and the source tracks in met3
    # into it, each pair at mirrored x.
    fl = (yp + 0.6, yp + 0.6 + TRACK)
    sl = (yp + 1.7, yp + 1.7 + TRACK)
    sr = (yp + 2.8, yp + 2.8 + TRACK)
    fr = (yp + 3.9, yp + 3.9 + TRACK)
    x1, x2 = units[1].s[0].left, units[-2].s[-1].right
    for strips, track in ((a1.s + a4.s, sl), (b2.s + b3.s, sr), (a1.d + a4.d, fl), (b2.d + b3.d, fr)):
        for b in strips:
            contact(c, b, *track)
        rect(c, "met2", x1, track[0], x2, track[1])

    # TAIL from the well ring to the bus
    tail = (yp + 4.45, yp + 4.45 + TRACK)
    contact(c, ring_right, *tail)
    rail(c, ring_right.left, tail[0], "TAIL")

    # gates
    rect(c, "met1", b2.g.right, b2.g.bottom, b3.g.left, b3.g.top)
    inm = (yp - 1.1, yp - 0.8)
    for a in (a1, a4):
        via(c, a.g.left, a.g.bottom, a.g.right, a.g.top)
        rect(c, "met2", a.g.left, inm[0], a.g.right, a.g.top)
    rect(c, "met2", a1.g.left, inm[0], a4.g.right, inm[1])
    xj = grid((b2.diff.right + b3.diff.left) / 2)
    via(c, xj - 0.19, yp - 0.605, xj + 0.19, yp - 0.205, "met1", "met3")
    edge = pair_ring.well.bottom
    port(c, "INP", column(c, xj, edge, yp - 0.205), "met3")
    port(c, "INM", rect(c, "met2", a1.g.left, edge, a1.g.left + 0.6, inm[1]), "met2")

    # --------------------------------------------------------------------------
    # Degeneration
    # --------------------------------------------------------------------------
    # One array over the pair, centred on its axis: RSL (A) and RSR (B) in
    # four 7.5 um segments each, ABBABAAB, with a dummy on VSS at each end.
    # The pattern is common centroid, and its mirror image about the axis
    # swaps A and B, so each resistor's wiring is the other's mirror image.
    pitch = 1.5
    yr = grid(pair_ring.well.top + 0.48 + 0.91)
    res = res_array(c, grid(xc - 7.25), yr, w=1, l=7.5, count=len(SEGMENTS), space=pitch - 1)
    res_ring = tap_ring(c, *box(res.box), kind="p", gap=0.42)
    low, high = res.low, res.high
    centre = [grid((b.left + b.right) / 2) for b in low]

    # dummies to the ring
    ring_inner = res_ring.inner
    for k in (0, len(SEGMENTS) - 1):
        side = ring_inner.left if k == 0 else ring_inner.right
        for b in (low[k], high[k]):
            rect(c, "met1", min(side, b.left), b.bottom, max(side, b.right), b.top)

    # chains: TAIL, top join, bottom join, top join, source
    over = (high[0].bottom + 0.9, high[0].bottom + 0.9 + TRACK)
    for i, j in CHAIN_TOP:
        if j == i + 1:
            for layer in ("li", "met1"):
                rect(c, layer, high[i].right, high[i].bottom, high[j].left, high[i].top)
        else:
            for k in (i, j):
                via(c, high[k].left, over[0], high[k].right, over[1])
            rect(c, "met2", high[i].left, over[0], high[j].right, over[1])
    for (i, j), level in zip(CHAIN_BOTTOM, (0.3, 1.1)):
        under = (yr + level, yr + level + TRACK)
        for k in (i, j):
            via(c, low[k].left, under[0], low[k].right, under[1])
        rect(c, "met2", low[i].left, under[0], low[j].right, under[1])

    # TAIL risers in met2 from the ring's top side
    for k in CHAIN_TAIL:
        x = centre[k]
        via(c, x - 0.2, ring_top.bottom, x + 0.2, ring_top.top)
        rect(c, "met2", x - 0.2, ring_top.bottom, x + 0.2, yr + 1.9)
        via(c, low[k].left, yr + 1.5, low[k].right, yr + 1.9)

    # SL and SR risers in met3, landing as far apart as their tracks, so that
    # both are of one length
    for k, track in ((CHAIN_SOURCE["SL"], sl), (CHAIN_SOURCE["SR"], sr)):
        x = centre[k]
        land = yr + 0.2 + (track[0] - sl[0])
        drop(c, x, *track)
        column(c, x, track[0], land + TRACK)
        via(c, x - 0.19, land, x + 0.19, land + TRACK, "met1", "met3")

    # --------------------------------------------------------------------------
    # NMOS bias, right of the pair under the bus
    # --------------------------------------------------------------------------
    # One device a row, sources to the ring on the left. XMB2 is one finger of
    # the sinks' own size, a quarter of the sinks it sets. The VCN diode XMB5
    # is lvt like the cascodes it biases.
    bias_left = grid(pair_ring.well.right + 0.48 + 0.29)
    x = bias_left + 0.17 + 0.125
    y = pair_ring.outer.bottom + 0.29 + 0.17 + 0.13
    devices = []
    for kind, w, l in (("nfet_01v8", SINK_W, 4), ("nfet_01v8", 1, 4), ("nfet_01v8_lvt", 0.42, 4.5),
                       ("nfet_01v8", 1, 0.15), ("nfet_01v8", 0.5, 0.15)):
        m = mos(c, x, y, kind, w=w, l=l)
        devices.append(m)
        y = grid(m.box.top + 0.6 + 0.13)
    mb2, mb7, mb5, mb3, mn_en = devices
    right_edge = grid(xc + span(4, 8, "shared") / 2) + 0.125 + 0.17
    nbias_ring = tap_ring(c, bias_left, pair_ring.outer.bottom + 0.29, right_edge, mn_en.box.top + 0.17,
                          kind="p", gap=0)
    ring_side = nbias_ring.m1[2]
    for m in devices:
        rect(c, "met1", ring_side.right, m.s[0].bottom, m.s[0].left, m.s[0].top)

    # diodes: XMB2 on VBN, XMB5 on VCN
    for m in (mb2, mb5):
        rect(c, "met1", m.d[0].left, m.d[0].top, m.d[0].right, m.g.bottom)

    # VBN: XMB2 and XMB7 gates, XMB3 drain
    for m in (mb2, mb7):
        x = BUS["VBN"]
        via(c, x - 0.19, m.g.bottom - 0.07, x + 0.19, m.g.top + 0.07, "met1", "met3")
    low_end = {"VBN": mb2.g.bottom}
    y = mb3.d[0].bottom + 0.3
    contact(c, mb3.d[0], y, y + TRACK)
    rail(c, mb3.d[0].left, y, "VBN")

    # VCN and VCP
    x = BUS["VCN"]
    via(c, x - 0.19, mb5.g.bottom - 0.07, x + 0.19, mb5.g.top + 0.07, "met1", "met3")
    low_end["VCN"] = mb5.g.bottom
    y = mb7.d[0].bottom + 0.3
    contact(c, mb7.d[0], y, y + TRACK)
    x = BUS["VCP"]
    rect(c, "met2", x - 0.19, y, mb7.d[0].right, y + TRACK)
    drop(c, x, y, y + TRACK)
    low_end["VCP"] = y

    # ENB: XMIN drain to the XMB3 gate; EN to the XMIN gate
    for b, net in ((mb3.g, "ENB"), (mn_en.d[0], "ENB"), (mn_en.g, "EN")):
        contact(c, b, b.bottom, min(b.top, b.bottom + TRACK))
        rail(c, b.left, b.bottom, net)
        low_end.setdefault(net, b.bottom)
    low_end["TAIL"] = tail[0]

    # --------------------------------------------------------------------------
    # Folding sinks and NMOS cascodes
    # --------------------------------------------------------------------------
    # Sinks ABBA in 6 um x 4 um fingers with shared dummies on VSS. Both fold
    # tracks span the four drains, FL under FR, and the inner drains (FR) rise
    # over FL in met3. The lvt cascodes at L 0.35 um are narrower than the
    # PMOS ones at L 0.5 um, so each is centred under its PMOS twin to keep
    # the XL and OUT columns straight.
    row_a = max(nbias_ring.outer.top, res_ring.outer.top)
    ys = grid(row_a + 0.4 + 0.46 + 0.485)
    sinks = mos(c, grid(xc - span(4, 8, "shared") / 2), ys, "nfet_01v8", w=SINK_W, l=4, nf=8, dummy="shared")
    d0, d1, d2, d3 = sinks.d
    sink_fl = (ys + SINK_W + 0.75, ys + SINK_W + 0.75 + TRACK)
    sink_fr = (ys + SINK_W + 1.35, ys + SINK_W + 1.35 + TRACK)
    yc = ys + SINK_W + 2.2
    pmos_span, nmos_span = span(0.5, 2, "split"), span(0.35, 2, "split")
    mp3_x, mp4_x = grid(xc - 0.3 - pmos_span), grid(xc + 0.3)
    inset = grid((pmos_span - nmos_span) / 2)
    mn3 = mos(c, mp3_x + inset, yc, "nfet_01v8_lvt", w=4, l=0.35, nf=2, dummy="split")
    mn4 = mos(c, mp4_x + inset, yc, "nfet_01v8_lvt", w=4, l=0.35, nf=2, dummy="split")
    sink_ring = tap_ring(c, sinks.box.left, sinks.box.bottom, sinks.box.right, yc + 4.705, kind="p")
    vss, sink_top, sink_right = sink_ring.m1[0], sink_ring.m1[1], sink_ring.m1[3]
    bridge(c, "psdm", res_ring.outer, sink_ring.outer)
    implant(c, "nsdm", [mn3.diff, mn4.diff], 0.125)
    implant(c, "lvtn", [mn3.diff, mn4.diff], 0.18)
    strap(c, sinks.s + sinks.dummy, vss.bottom, vss.top)

    # drains up to the tracks
    for d in (d0, d3):
        p = contact(c, d, ys + 3.68, ys + 4.0)
        rect(c, "met2", p.left, p.bottom, p.right, sink_fl[1])
    for d in (d1, d2):
        p = contact(c, d, ys + 3.68, ys + 4.08, "met3")
        x = grid((p.left + p.right) / 2)
        column(c, x, p.bottom, sink_fr[1])
        drop(c, x, *sink_fr)
    for track in (sink_fl, sink_fr):
        rect(c, "met2", d0.left, track[0], d3.right, track[1])

    # pair drains up from the input pair, outside the resistor array
    for x, track, sink_track in ((grid(xc - 9), fl, sink_fl), (grid(xc + 9), fr, sink_fr)):
        drop(c, x, *track)
        column(c, x, track[0], sink_track[1])
        drop(c, x, *sink_track)

    # cascode sources down to the tracks
    for m, track in ((mn3, sink_fl), (mn4, sink_fr)):
        for s in m.s:
            rect(c, "met1", s.left, track[0], s.right, s.bottom)
            contact(c, s, *track)

    # dummies to the ring top
    for m in (mn3, mn4):
        for b in m.dummy:
            rect(c, "met1", b.left, b.bottom, b.right, sink_top.top)

    # VCN gates to the bus
    for m in (mn3, mn4):
        via(c, m.g.left, m.g.bottom, m.g.right, m.g.top)
    rail(c, mn3.g.left, mn3.g.bottom, "VCN")

    # VBN along the sink gate strap to the bus
    g = rect(c, "met1", sinks.g.right, sinks.g.bottom, sink_right.left - 0.2, sinks.g.top)
    x = BUS["VBN"]
    via(c, x - 0.19, g.bottom - 0.07, x + 0.19, g.top + 0.07, "met1", "met3")

    # XL and OUT leave upwards in met3
    xl = contact(c, mn3.d[0], yc + 3.0, yc + 3.4, "met3")
    out = contact(c, mn4.d[0], yc + 3.0, yc + 3.4, "met3")

    # --------------------------------------------------------------------------
    # PMOS cascodes and mirror
    # --------------------------------------------------------------------------
    # Cascodes straight above the NMOS ones, so XL and OUT run a few um. The
    # mirror is ABBA like the sinks, with PR joined above the wide PL track.
    # The OUT pull-up sits beside MP4 rather than with the other enable
    # devices, to keep OUT short.
    yc2 = grid(sink_ring.outer.top + 0.7 + 0.46 + 0.505)
    mp3 = mos(c, mp3_x, yc2, "pfet_01v8_lvt", w=4, l=0.5, nf=2, dummy="split", gate="bottom")
    mp4 = mos(c, mp4_x, yc2, "pfet_01v8_lvt", w=4, l=0.5, nf=2, dummy="split", gate="bottom")
    mpu = mos(c, mp4.diff.right + 0.6, yc2, "pfet_01v8", w=1, l=0.15)
    track_pl = (yc2 + 4.7, yc2 + 4.7 + TRACK)
    track_pr = (yc2 + 5.3, yc2 + 5.3 + TRACK)
    ym = yc2 + 6.35
    mirror = mos(c, grid(xc - span(2, 8, "shared") / 2), ym, "pfet_01v8", w=5, l=2, nf=8, dummy="shared",
                 gate="bottom")
    m0, m1, m2, m3 = mirror.d
    mirror_ring = tap_ring(c, mirror.box.left, mp3.box.bottom, mirror.box.right, mirror.box.top, kind="n",
                           well=True)
    vin, vin_top = mirror_ring.m1[0], mirror_ring.m1[1]
    implant(c, "psdm", [mp3.diff, mp4.diff, mpu.diff], 0.125)
    implant(c, "lvtn", [mp3.diff, mp4.diff], 0.18)
    strap(c, mirror.s + mirror.dummy, vin_top.bottom, vin_top.top)

    # mirror drains down to the tracks
    for d, track in ((m0, track_pl), (m1, track_pr), (m2, track_pr), (m3, track_pl)):
        p = contact(c, d, ym, ym + 0.32)
        rect(c, "met2", p.left, track[0], p.right, p.top)
    rect(c, "met2", m1.left, track_pr[0], max(m2.right, mp4.s[-1].right), track_pr[1])
    rect(c, "met2", m0.left, track_pl[0], m3.right, track_pl[1])

    # cascode sources up to the tracks
    for m, track in ((mp3, track_pl), (mp4, track_pr)):
        for s in m.s:
            rect(c, "met1", s.left, s.top, s.right, track[1])
            contact(c, s, *track)

    # XL: MN3 drain to MP3 drain and on to the mirror gates
    column(c, grid((xl.left + xl.right) / 2), xl.bottom, yc2 + 0.4)
    contact(c, mp3.d[0], yc2, yc2 + 0.4, "met3")
    rect(c, "met1", mp3.d[0].left, mp3.d[0].top, mp3.d[0].right, mirror.g.top)

    # OUT: MN4 drain to MP4 drain and the pull-up
    xo = grid((out.left + out.right) / 2)
    column(c, xo, out.bottom, yc2 + 0.4)
    p = contact(c, mp4.d[0], yc2, yc2 + 0.4, "met3")
    q = contact(c, mpu.sd[1], yc2, yc2 + 0.4)
    rect(c, "met2", p.left, yc2, q.right, yc2 + 0.4)
    port(c, "OUT", (xo - 0.15, sink_ring.outer.top, xo + 0.15, mirror_ring.outer.bottom), "met3")

    # dummies and pull-up source to the ring bottom
    for m in (mp3, mp4):
        for b in m.dummy:
            rect(c, "met1", b.left, vin.bottom, b.right, b.top)
    strap(c, mpu.s, vin.bottom, vin.top)

    # VCP gates and pull-up gate to the bus
    for m in (mp3, mp4):
        via(c, m.g.left, m.g.bottom, m.g.right, m.g.top)
    rail(c, mp3.g.left, mp3.g.top - TRACK, "VCP")
    via(c, mpu.g.left, mpu.g.bottom, mpu.g.right + 0.3, mpu.g.top)
    rect(c, "met1", mpu.g.right, mpu.g.bottom, mpu.g.right + 0.3, mpu.g.top)
    rail(c, mpu.g.left, mpu.g.bottom, "EN")

    # --------------------------------------------------------------------------
    # PMOS bias, above the mirror
    # --------------------------------------------------------------------------
    # One diffusion of 2 um x 2 um fingers for the IB mirror: strips IB VIN
    # TAIL VIN TAIL VIN VBN give MBD, MT (four fingers) and MB1.
    # The ring shares its n-well with the mirror's, 0.3 um below.
    yd = grid(mirror_ring.outer.top + 0.3 + 0.46 + 0.505)
    mip = mos(c, 16.0, yd, "pfet_01v8", w=1, l=0.15, nf=2, gate="bottom")
    ib = mos(c, mip.diff.right + SPACE, yd, "pfet_01v8", w=2, l=2, nf=6, gate="bottom")
    mb4 = mos(c, ib.diff.right + SPACE, yd, "pfet_01v8", w=1, l=2, gate="bottom")
    mb6 = mos(c, mb4.diff.right + SPACE, yd, "pfet_01v8_lvt", w=0.85, l=4, gate="bottom")
    top = yd + 2
    prails = {net: (top + 0.45 + i * PITCH, top + 0.45 + i * PITCH + TRACK)
              for i, net in enumerate(("VCP", "VCN", "VBN", "TAIL", "ENB", "EN"))}
    pbias_ring = tap_ring(c, mip.box.left - 1.0, yd - 0.505, BUS["EN"] + 0.5, prails["EN"][1] + 0.05,
                          kind="n", well=True)
    pbias_top = pbias_ring.m1[1]
    bridge(c, "nsdm", mirror_ring.outer, pbias_ring.outer)
    strap(c, [mip.sd[1], ib.sd[1], ib.sd[3], ib.sd[5], mb4.sd[0], mb6.sd[0]], pbias_top.bottom, pbias_top.top)

    # IB: the diode strip, MBO drain and MB4 gate
    rect(c, "met1", ib.sd[0].left, ib.g.top, ib.sd[0].right, ib.sd[0].bottom)
    rect(c, "met1", mip.sd[2].left, yd + 0.35, ib.sd[0].right, yd + 0.65)
    rect(c, "met1", ib.g.right, ib.g.bottom, mb4.g.left, mb4.g.top)
    port(c, "IB", ib.g)

    # diode of MB6
    rect(c, "met1", mb6.sd[1].left, mb6.g.top, mb6.sd[1].right, mb6.sd[1].bottom)

    # Each rail starts at its leftmost drain, and the rails rise from right to
    # left, so no riser crosses a rail of another net.
    drains = ((mb6.sd[1], "VCP"), (mb4.sd[1], "VCN"), (ib.sd[6], "VBN"), (ib.sd[4], "TAIL"),
              (ib.sd[2], "TAIL"), (mip.sd[0], "ENB"))
    for b, net in drains:
        p = contact(c, b, b.top - 0.32, b.top)
        rect(c, "met2", p.left, p.bottom, p.right, prails[net][1])
    for net, b in dict((net, b) for b, net in drains).items():
        rail(c, b.left, prails[net][0], net)

    # EN: the inverter gate strap, extended to the left for its via
    g = rect(c, "met1", mip.g.left - 0.8, mip.g.bottom, mip.g.right, mip.g.top)
    via(c, g.left, g.bottom, g.left + 0.5, g.top)
    rect(c, "met2", g.left, g.bottom, g.left + 0.5, prails["EN"][1])
    rail(c, g.left, prails["EN"][0], "EN")

    # --------------------------------------------------------------------------
    # Bus, rings and ports
    # --------------------------------------------------------------------------
    for net, x in BUS.items():
        column(c, x, low_end[net], prails[net][1])
    port(c, "EN", (BUS["EN"] - 0.15, prails["EN"][1], BUS["EN"] + 0.15, pbias_ring.outer.top), "met3")
    column(c, BUS["EN"], prails["EN"][1], pbias_ring.outer.top)

    # VSS rings joined, VIN rings joined
    for ring in (res_ring, nbias_ring):
        b = ring.m1[1]
        rect(c, "met1", b.left + 0.5, b.bottom, b.left + 1.5, vss.top)
    b = pbias_ring.m1[0]
    rect(c, "met1", b.left + 0.5, vin_top.bottom, b.left + 1.5, b.top)
    for ring in (pair_ring, res_ring, nbias_ring, sink_ring, mirror_ring, pbias_ring):
        corners(c, ring)
    port(c, "VSS", vss)
    port(c, "VIN", vin_top)
    return c

from primitives import Drawing, PAD, RING, TRACK_PITCH, bottom_for, interleave, island_width, isolation_box, snap

draw = Drawing("buffer")

# The p side is drawn left of x = 0 and the n side is its mirror image.
OTHER = {"inp": "inn", "ap": "an", "xp": "xn", "cp": "cn", "outp": "outn"}

FINGER = 5.0
WELL_GAP = 2.0       # NW.b1 and NBL.d, between wells and boxes on different nets
TAP_CLEAR = 0.89     # island to its well tie: oxide marker and TGO.b
TIE_GAP = 0.6        # p-well tie to the isolated device, close enough that Magic joins their p-well
MARGIN = 1.0         # inner edge of a box's ring to any diffusion
AXIS_SIDE = 1.55     # device to the ring on the axis side, room for the column of a
RING_GAP = 1.0       # outer edge of a box's ring to the axis
BAR_VIA = 0.45       # second via row on a wide track
EDGE = 51.6          # vss columns, from the axis
AP_X = 3.0
CP_X = 47.8
GK_X = 1.8
SINK_GAP = 1.5    # sink island to the diode island, past the oxide markers' spacing


def other(entry):
    if isinstance(entry, tuple):
        return tuple(OTHER.get(net, net) for net in entry)
    return OTHER.get(entry, entry)


def flip(island):
    nets, gates, width, length = island
    return [other(net) for net in reversed(nets)], [other(gate) for gate in reversed(gates)], width, length


def pair(kind, island, right, y0, below, above, min_stripe=0.5):
    """An island with its right edge at x = right on the p side, and its mirror image."""
    width = island_width(len(island[1]), island[3])
    left = right - width
    rows = []
    for x, part, low, high in ((left, island, below, above),
                               (-right, flip(island), [other(e) for e in below], [other(e) for e in above])):
        row = draw.mos_row(kind, [part], y0, low, high, x=x, min_stripe=min_stripe)
        row.left, row.right = x, x + width
        row.stripes = {net: list(track.xs) for net, track in row.above.items()}
        rows.append(row)
    return rows


def own_well(row, y0, width, side):
    """The island's n-well tied by an ntap to its source stripe on the given side."""
    if side == "left":
        tap_x = snap(row.left - TAP_CLEAR - 1.0)
        stripe = row.left + 0.15
        well = (tap_x - 0.24, row.right + 0.62)
    else:
        tap_x = snap(row.right + TAP_CLEAR)
        stripe = row.right - 0.15
        well = (row.left - 0.62, tap_x + 1.24)
    draw.place("ntap1", {"w": "1u", "l": f"{width:.3f}u"}, tap_x, y0)
    draw.box("Metal1", min(tap_x + 0.5, stripe), y0, max(tap_x + 0.5, stripe), y0 + 0.3)
    draw.box("NWell", well[0], y0 - 0.62, well[1], y0 + width + 0.62)
    return well


def isolated(row, y0, source, drain, gate, top, side):
    """A box round the island with its p-well tied to the source, the ring on the drain (vdd)."""
    if side == "left":
        tie_x = row.left - TIE_GAP - 0.78
        inner = (tie_x - MARGIN, gate.y - 0.6, row.right + AXIS_SIDE, top)
    else:
        tie_x = row.right + TIE_GAP
        inner = (row.left - AXIS_SIDE, gate.y - 0.6, tie_x + 0.78 + MARGIN, top)
    draw.place("ptap1", {"w": "0.78u", "l": f"{FINGER:.3f}u"}, tie_x, y0)
    xc = tie_x + 0.39
    draw.box("Metal1", xc - PAD / 2, y0 + FINGER - 0.2, xc + PAD / 2, source.y)
    draw.via1(xc, source.y)
    source.xs.append(xc)

    # ring to vdd on its side towards the axis
    ring = isolation_box(draw, *inner)
    ring_x = ring[2] if side == "left" else ring[0]
    draw.via1(ring_x, drain.y)
    if drain in wide:
        draw.via1(ring_x, drain.y + BAR_VIA)
        draw.box("Metal1", ring_x - PAD / 2, drain.y, ring_x + PAD / 2, drain.y + BAR_VIA)
    drain.xs.append(ring_x)
    return ring, inner


def widen(row, nets):
    """A second via on every stripe of these nets, for a track drawn BAR_VIA wider."""
    for net in nets:
        track = row.above[net]
        for x in row.stripes[net]:
            draw.box("Metal1", x - PAD / 2, track.y, x + PAD / 2, track.y + BAR_VIA)
            draw.via1(x, track.y + BAR_VIA)


def bar(track):
    x0, x1 = draw.span(track)
    draw.box("Metal2", x0, track.y - 0.15, x1, track.y + BAR_VIA + 0.15)


def wide_column(net, x, stops, count=3):
    """count columns side by side on one net, joined into one wide strip, with a second via on wide tracks."""
    for k in range(count):
        draw.column(net, x + TRACK_PITCH * k, stops)
        for track in stops:
            if track in wide:
                draw.via2(x + TRACK_PITCH * k, track.y + BAR_VIA)
    ys = [track.y for track in stops]
    draw.box("Metal3", x - 0.15, min(ys) - 0.2, x + TRACK_PITCH * (count - 1) + 0.15, max(ys) + 0.2)


wide = []

# SUBSTRATE TIE
TAP_X = EDGE - 0.8
bottom_tap = draw.ptap_strip(-TAP_X, TAP_X, 0.0)

# OUTPUT PAIR
# XMN is isolated next to the axis, XMP in its own well outside it. Both
# carry the reset charge, so vdd, vss and out are tracks with two via rows.
xmn_right = -(RING_GAP + RING + AXIS_SIDE)
y1 = 0.78 + 1.5 + RING + 0.6 + 1.2
out_above = [("vss", "vdd"), "gap_a", "outp", "gap_b"]
xmn = pair("n", (interleave("outp", ["vdd"] * 8), ["ap"] * 16, FINGER, 1), xmn_right, y1,
           ["ap"], out_above)
wide += [row.above["vdd"] for row in xmn]
out_top = xmn[0].above["outp"].y + BAR_VIA + 0.55
boxes = []
for row, side in zip(xmn, ("left", "right")):
    source = row.above["outn" if side == "right" else "outp"]
    gate = row.below["an" if side == "right" else "ap"]
    boxes.append(isolated(row, y1, source, row.above["vdd"], gate, out_top, side))
    widen(row, [net for net in row.stripes if net in ("outp", "outn", "vdd")])
xmp_right = boxes[0][1][0] - RING - WELL_GAP - 0.62
xmp = pair("p", (interleave("outp", ["vss"] * 8), ["cp"] * 16, FINGER, 0.5), xmp_right, y1,
           ["cp"], out_above)
wide += [xmp[0].above["vss"], xmp[1].above["vss"], xmp[0].above["outp"], xmp[1].above["outn"]]
for row, side in zip(xmp, ("left", "right")):
    own_well(row, y1, FINGER, side)
    widen(row, [net for net in row.stripes if net in ("outp", "outn", "vss")])
# the output track runs from XMP's sources to XMN's
for outer, inner, net in ((xmp[0], xmn[0], "outp"), (xmp[1], xmn[1], "outn")):
    outer.above[net].xs += inner.above[net].xs
    inner.above[net].xs = []
row1_top = boxes[0][1][3] + RING

# LEVEL SHIFT
# XDN is isolated next to the axis, the diode XDP in its own well outside it.
y2 = row1_top + 2.5 + RING + 0.6 + 1.2
shift_below = [("ap", "cp")]
shift_above = [("cp", "vdd"), "xp"]
xdn_right = xmn_right
xdn = pair("n", (interleave("xp", ["vdd"] * 4), ["ap"] * 8, FINGER, 2), xdn_right, y2, shift_below, shift_above)
shift_top = xdn[0].above["xp"].y + 0.6
shift_boxes = []
for row, side in zip(xdn, ("left", "right")):
    source = row.above["xn" if side == "right" else "xp"]
    gate = row.below["an" if side == "right" else "ap"]
    shift_boxes.append(isolated(row, y2, source, row.above["vdd"], gate, shift_top, side))
xdp_right = shift_boxes[0][1][0] - RING - WELL_GAP - 0.62
xdp = pair("p", (interleave("xp", ["cp"] * 2), ["cp"] * 4, FINGER, 0.5), xdp_right, y2, shift_below, shift_above)
for row, side in zip(xdp, ("left", "right")):
    own_well(row, y2, FINGER, side)
for outer, inner, net in ((xdp[0], xdn[0], "xp"), (xdp[1], xdn[1], "xn")):
    outer.above[net].xs += inner.above[net].xs
    inner.above[net].xs = []
row2_top = shift_boxes[0][1][3] + RING

# SINKS AND THEIR DIODE
# XMK in two rows of nine fingers a side, each row on its ptap strip, with
# three fingers of the diode XDK at the axis. The diode's stripes in the upper
# row mirror those in the lower one.
sink_rows = []
diode_rows = []
diode_width = island_width(3, 4)
y = row2_top + 1.0
for nets, diode in ((interleave("vss", ["cp"] * 4) + ["cp"], ["vss", "gk", "vss", "gk"]),
                    (["cp"] + interleave("vss", ["cp"] * 4), ["gk", "vss", "gk", "vss"])):
    tap = draw.ptap_strip(-TAP_X, TAP_X, y)
    y0 = y + 0.78 + 0.3 + bottom_for(["gk"])
    rows = pair("n", (nets, ["gk"] * 9, 156 / 18, 4), -(diode_width / 2 + SINK_GAP), y0, ["gk"], ["vss", "cp"])
    xdk = draw.mos_row("n", [(diode, ["gk"] * 3, 156 / 18, 4)], y0, ["gk"], ["vss", "gk"])
    for row in rows:
        row.tap = tap
        row.below["gk"].xs.append(0.0)        # both sides' gates meet at the axis
        row.above["vss"].xs += xdk.above["vss"].xs
    xdk.above["vss"].xs = []
    sink_rows.append(rows)
    diode_rows.append(xdk)
    y = rows[0].top + 0.3

# INPUT FOLLOWERS AND THEIR SOURCES
# XMS of both sides and XMB between them share one well on vdd at the axis.
# XM1 sits in its own well at each end, its gate track at the top left and
# right, far from the output tracks.
y5 = y + bottom_for(["vbp"]) + 1.0
xms = draw.mos_row("p", [(["ap", "vdd", "ap", "vdd"], ["vbp"] * 3, 10, 2),
                         (["vdd", "gk", "vdd"], ["vbp"] * 2, 5, 2),
                         (["vdd", "an", "vdd", "an"], ["vbp"] * 3, 10, 2)],
                   y5, ["vbp"], [("vss", "vdd"), ("ap", "an", "gk")], gap=3.0)
xms_well = (xms.x0 - 0.62, xms.x1 + 0.62)
xm1_right = xms_well[0] - WELL_GAP - 0.62
# XM1's fingers are 4 um shorter than XMS's, so it stands 4 um higher and
# the two share their track levels.
xm1 = pair("p", (interleave("ap", ["vss"] * 2), ["inp"] * 4, 6, 0.5), xm1_right, y5 + 4, ["inp"],
           [("vss", "vdd"), ("ap", "an")])
for row, side in zip(xm1, ("left", "right")):
    own_well(row, y5 + 4, 6, side)
for row, net in zip(xm1, ("ap", "an")):
    xms.above[net].xs += row.above[net].xs
    row.above[net].xs = []
ntap = draw.ntap_strip(xms_well[0] + 0.8, xms_well[1] - 0.8, xms.top + 0.3)
draw.box("NWell", xms_well[0], y5 - 0.62, xms_well[1], xms.top + 0.3 + 1.0 + 0.5)

# SUPPLIES
for sign, index in ((-1, 0), (1, 1)):
    stops = [bottom_tap, xmp[index].above["vss"]]
    for rows in sink_rows:
        stops += [rows[index].tap, rows[index].above["vss"]]
    wide_column("vss", sign * EDGE - TRACK_PITCH, stops + [xm1[index].above["vss"]])
vdd_stops = [xmn[0].above["vdd"], xdn[0].above["vdd"], xms.above["vdd"], ntap]
for row in xmn + xdn:
    row.above["vdd"].xs.append(0.0)
wide_column("vdd", -TRACK_PITCH, vdd_stops)

# SIGNAL COLUMNS
for sign, index in ((-1, 0), (1, 1)):
    a, c = ("ap", "cp") if index == 0 else ("an", "cn")
    draw.column(a, sign * AP_X, [xmn[index].below[a], xdn[index].below[a], xms.above[a]])
    draw.column(c, sign * CP_X, [xmp[index].below[c], xdp[index].below[c], xdp[index].above[c]]
                + [rows[index].above[c] for rows in sink_rows])
    gk_stops = []
    for rows, xdk in zip(sink_rows, diode_rows):
        gk_stops += [rows[index].below["gk"], xdk.above["gk"]]
    draw.column("gk", sign * GK_X, gk_stops + [xms.above["gk"]])
draw.check_columns()
draw.draw_tracks()
for track in wide:
    bar(track)

# PORTS AND PROBED NETS
labels = [("inp", xm1[0].below["inp"]), ("inn", xm1[1].below["inn"]),
          ("outp", xmp[0].above["outp"]), ("outn", xmp[1].above["outn"]),
          ("vbp", xms.below["vbp"]),
          ("vdd", ntap), ("vss", bottom_tap),
          ("ap", xms.above["ap"]), ("an", xms.above["an"]),
          ("xp", xdp[0].above["xp"]), ("xn", xdp[1].above["xn"]),
          ("cp", sink_rows[0][0].above["cp"]), ("cn", sink_rows[0][1].above["cn"]),
          ("gk", xms.above["gk"])]
for net, track in labels:
    draw.label_track(net, track)

draw.write()

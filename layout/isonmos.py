from primitives import Drawing, PAD, RING, island_width, isolation_box

draw = Drawing("isonmos")

FINGER = 5.0
LENGTH = 0.45
TIE_GAP = 0.6        # p-well tie to the device, close enough that Magic joins their p-well
MARGIN = 1.0         # inner edge of the ring to any diffusion

# FOLLOWER IN THE ISOLATED P-WELL
width = island_width(2, LENGTH)
y0 = 0.0
row = draw.mos_row("n", [(["out", "vdd", "out"], ["in", "in"], FINGER, LENGTH)], y0, ["in"], ["out", "vdd"],
                   x=-width / 2)

# p-well tie beside the device, up to the source track
tie_x = row.x0 - TIE_GAP - 0.78
draw.place("ptap1", {"w": "0.78u", "l": f"{FINGER:.3f}u"}, tie_x, y0)
xc = tie_x + 0.39
source = row.above["out"]
draw.box("Metal1", xc - PAD / 2, y0 + FINGER - 0.2, xc + PAD / 2, source.y)
draw.via1(xc, source.y)
source.xs.append(xc)

# ISOLATION BOX
gate = row.below["in"]
drain = row.above["vdd"]
inner = (tie_x - MARGIN, gate.y - 0.6, row.x1 + MARGIN, drain.y + 0.6)
left, bottom, right, top = isolation_box(draw, *inner)

# ring to vdd: the drain track runs right and up onto the ring's top side
ring_x = right - 0.6
draw.via1(ring_x, top)
draw.box("Metal2", ring_x - 0.15, drain.y, ring_x + 0.15, top)
drain.xs.append(ring_x)

# SUBSTRATE TIE
tap_y = bottom - RING + 0.54 - 1.5 - 0.78
vss = draw.ptap_strip(inner[0] - RING, inner[2] + RING, tap_y)

draw.draw_tracks()

# PORTS
for net, track in (("in", gate), ("out", source), ("vdd", drain), ("vss", vss)):
    draw.label_track(net, track)

draw.write()

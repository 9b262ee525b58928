from primitives import Drawing, Row, TRACK_PITCH, PAD, bottom_for, interleave, island_width

draw = Drawing("gmcell")

# FLOORPLAN
EDGE = 18.8          # vss and vdd columns
TAP_X = 17.4


def nmos_block(y, islands, below, above, tap=True):
    tap_track = draw.ptap_strip(-TAP_X, TAP_X, y) if tap else None
    y0 = y + 0.78 + 0.3 + bottom_for(below)
    row = draw.mos_row("n", islands, y0, below, above)
    row.tap = tap_track
    return row


# OTA TAILS: two rows, ABABAB over BABABA, two fingers on each drain, dummies at the ends
tail_rows = []
y = 0.0
for drains, above in ((["sp", "sn"] * 3, ["vss", "sp", "sn"]), (["sn", "sp"] * 3, ["vss", "sn", "sp"])):
    nets = ["vss"] + interleave("vss", drains) + ["vss"]
    gates = ["vss"] + ["vbn"] * 12 + ["vss"]
    tail_rows.append(nmos_block(y, [(nets, gates, 104 / 12, 2)], ["vbn", "vss"], above))
    y = tail_rows[-1].top + 0.3
tails = tail_rows[-1]

# OTA INPUT PAIR: common centroid ABBA, one finger per island, dummies at both ends
dummy_pair = (["vss", "vss"], ["vss"], 10, 1)
pair = nmos_block(tails.top + 0.3, [
    dummy_pair,
    (["sp", "dn"], ["inp"], 10, 1),
    (["sn", "dp"], ["inn"], 10, 1),
    (["dp", "sn"], ["inn"], 10, 1),
    (["dn", "sp"], ["inp"], 10, 1),
    dummy_pair,
], ["inp", "vss", "inn"], ["sp", "vss", "sn", "dp", "dn"])

# DEGENERATION AND CMFB RESISTORS
band = Row()
band_base = pair.top + 0.3
band.below = {net: draw.new_track(net, band_base + 0.3 + TRACK_PITCH * k)
              for k, net in enumerate(["vss", "sp", "sn", "sa", "sb"])}
r_y0 = max(t.y for t in band.below.values()) + 0.15 + 0.35 + 0.43
h_y0 = r_y0 + 41.2 + 2.0


def head_down(x0, x1, head_bottom, track):
    xc = (x0 + x1) / 2
    draw.box("Metal1", xc - PAD / 2, track.y, xc + PAD / 2, head_bottom + 0.05)
    draw.via1(xc, track.y)
    track.xs.append(xc)


def head_up(x0, x1, head_top, track):
    xc = (x0 + x1) / 2
    draw.box("Metal1", xc - PAD / 2, head_top - 0.05, xc + PAD / 2, track.y)
    draw.via1(xc, track.y)
    track.xs.append(xc)


strings = [(-7.5, None), (-2.5, "sp"), (2.5, "sn"), (7.5, None)]
for xc, net in strings:
    draw.place("rppd", {"w": "2u", "l": "41.2u", "b": "0"}, xc - 1, r_y0)
    draw.place("rhigh", {"w": "4u", "l": "1.07u", "b": "0"}, xc - 2, h_y0)
    # rppd top head to rhigh bottom head
    draw.box("Metal1", xc - 0.98, r_y0 + 41.33, xc + 0.98, h_y0 - 0.15)
    if net is None:
        # dummy strings: both heads of both strips on vss
        draw.box("Metal1", xc - 0.15, r_y0 - 0.43, xc + 0.15, h_y0 + 1.48)
        head_down(xc - 1, xc + 1, r_y0 - 0.43, band.below["vss"])
    else:
        head_down(xc - 1, xc + 1, r_y0 - 0.43, band.below[net])
# mid joins the two rhigh top heads
draw.box("Metal1", -2.5, h_y0 + 1.22, 2.5, h_y0 + 1.48)

xra_y0 = r_y0
band.above = {}
for xc, low, high in [(-14.5, "sa", "ra"), (14.5, "sb", "rb")]:
    draw.place("rhigh", {"w": "1u", "l": "15u", "b": "0"}, xc - 0.5, xra_y0)
    head_down(xc - 0.5, xc + 0.5, xra_y0 - 0.41, band.below[low])
    band.above[high] = draw.new_track(high, xra_y0 + 15.41 + 0.6)
    head_up(xc - 0.5, xc + 0.5, xra_y0 + 15.41, band.above[high])
band.top = h_y0 + 1.48 + 0.8

# NMOS CASCODES, mirrored on both sides of the upper strings; the CMFB tails' tie is above them
cascode_x = 12.6
cascodes_n = draw.mos_row("n", [
    (["dn", "outn", "dn", "outn", "dn"], ["vbcn"] * 4, 10, 0.5),
    (["dp", "outp", "dp", "outp", "dp"], ["vbcn"] * 4, 10, 0.5),
], band.top - 0.45 - TRACK_PITCH - 0.8 - 10, ["vbcn"], [("dn", "dp"), ("outn", "outp")],
    gap=2 * cascode_x - island_width(4, 0.5))
cascodes_n.tap = None

# CMFB TAILS: two rows, ABCD over DCBA, two fingers on each drain, dummies at the ends
cmfb_rows = []
y = cascodes_n.top + 0.3
for drains, above in ((["sa", "ra", "sb", "rb"], ["vss", "sa", "ra", "sb", "rb"]),
                      (["rb", "sb", "ra", "sa"], ["vss", "sb", "rb", "sa", "ra"])):
    nets = ["vss"] + interleave("vss", drains) + ["vss"]
    gates = ["vss"] + ["vbn"] * 8 + ["vss"]
    cmfb_rows.append(nmos_block(y, [(nets, gates, 13 / 4, 2)], ["vbn", "vss"], above))
    y = cmfb_rows[-1].top + 0.3
cmfb_tails = cmfb_rows[-1]

# CMFB PAIRS: islands mirrored about the axis, dummies at both ends
dummy_cmfb = (["vss", "vss"], ["vss"], 1.25, 1)
cmfb_pairs = nmos_block(cmfb_tails.top + 0.3, [
    dummy_cmfb,
    (["sa", "sense", "sb"], ["outp", "outn"], 1.25, 1),
    (["ra", "ref", "rb"], ["vcm", "vcm"], 1.25, 1),
    (["rb", "ref", "ra"], ["vcm", "vcm"], 1.25, 1),
    (["sb", "sense", "sa"], ["outn", "outp"], 1.25, 1),
    dummy_cmfb,
], ["vcm", "outp", "vss", "outn"], ["sa", "vss", "sb", "ra", "rb", "sense", "ref"])

# PMOS WELL
well_base = cmfb_pairs.top + 2.0
ntap_low = draw.ntap_strip(-TAP_X, TAP_X, well_base + 1.0)

# CMFB DIODES AND MIRROR: slots S N R N P R P S, two fingers on each drain
slots = [("sense", "sense"), ("loadn", "ref"), ("ref", "ref"), ("loadn", "ref"),
         ("loadp", "ref"), ("ref", "ref"), ("loadp", "ref"), ("sense", "sense")]
mirror_nets = ["vdd", "vdd"]
mirror_gates = ["vdd"]
for drain, gate in slots:
    mirror_nets += [drain, "vdd"]
    mirror_gates += [gate, gate]
mirror_nets += ["vdd"]
mirror_gates += ["vdd"]
below_p = ["vdd", "sense", "ref"]
mirror = draw.mos_row("p", [(mirror_nets, mirror_gates, 1.25, 1)],
                 well_base + 1.0 + 1.0 + 0.3 + bottom_for(below_p),
                 below_p, ["vdd", "sense", "ref", ("loadn", "loadp")])

# PMOS LOADS AND CASCODES, mirrored
below_l = ["vbp", "vbcp"]
loads = draw.mos_row("p", [
    (["vdd", "loadn", "vdd", "loadn"], ["vbp"] * 3, 10, 2),
    (["loadn", "outn", "loadn"], ["vbcp"] * 2, 10, 1),
    (["loadp", "outp", "loadp"], ["vbcp"] * 2, 10, 1),
    (["loadp", "vdd", "loadp", "vdd"], ["vbp"] * 3, 10, 2),
], mirror.top + 0.3 + bottom_for(below_l), below_l, ["vdd", ("loadn", "loadp"), ("outn", "outp")])
ntap_high = draw.ntap_strip(-TAP_X, TAP_X, loads.top + 0.3)
well_top = loads.top + 0.3 + 1.0 + 1.0
draw.box("NWell", -TAP_X - 0.8, well_base, TAP_X + 0.8, well_top)

# SUPPLIES
n_rows = tail_rows + [pair, cascodes_n] + cmfb_rows + [cmfb_pairs]
vss_stops = []
for row in n_rows:
    if row.tap:
        vss_stops.append(row.tap)
    vss_stops += [track for net, track in list(row.below.items()) + list(row.above.items()) if net == "vss"]
vss_stops.append(band.below["vss"])
vss_stops.sort(key=lambda t: t.y)
for x in (-EDGE, EDGE):
    draw.column("vss", x, vss_stops)

vdd_stops = [ntap_low, mirror.below["vdd"], mirror.above["vdd"], loads.above["vdd"], ntap_high]
for x in (-EDGE, EDGE):
    draw.column("vdd", x, vdd_stops)

# BIAS
for x in (-EDGE + 0.9, EDGE - 0.9):
    draw.column("vbn", x, [row.below["vbn"] for row in tail_rows + cmfb_rows])

# DIFFERENTIAL NETS, mirror images about x = 0
for sign, half in ((-1, "p"), (1, "n")):
    draw.column("s" + half, sign * 11.0, [row.above["s" + half] for row in tail_rows]
           + [pair.above["s" + half], band.below["s" + half]])
for sign, half in ((-1, "n"), (1, "p")):
    draw.column("d" + half, sign * 12.0, [pair.above["d" + half], cascodes_n.above["d" + half]])
    draw.column("out" + half, sign * 13.0, [cascodes_n.above["out" + half], cmfb_pairs.below["out" + half],
                                       loads.above["out" + half]])
    draw.column("load" + half, sign * 6.0, [mirror.above["load" + half], loads.above["load" + half]])
for sign, low, high in ((-1, "sa", "ra"), (1, "sb", "rb")):
    draw.column(low, sign * 15.5, [band.below[low]] + [row.above[low] for row in cmfb_rows] + [cmfb_pairs.above[low]])
    draw.column(high, sign * 16.5, [band.above[high]] + [row.above[high] for row in cmfb_rows] + [cmfb_pairs.above[high]])
draw.column("sense", -5.0, [cmfb_pairs.above["sense"], mirror.below["sense"], mirror.above["sense"]])
draw.column("ref", 5.0, [cmfb_pairs.above["ref"], mirror.below["ref"], mirror.above["ref"]])
draw.check_columns()
draw.draw_tracks()

# PORTS
draw.label_track("inp", pair.below["inp"])
draw.label_track("inn", pair.below["inn"])
draw.label_track("vbn", tail_rows[0].below["vbn"])
draw.label_track("vbcn", cascodes_n.below["vbcn"])
draw.label_track("vcm", cmfb_pairs.below["vcm"])
draw.label_track("vbp", loads.below["vbp"])
draw.label_track("vbcp", loads.below["vbcp"])
draw.label_track("outp", loads.above["outp"], 13.0)
draw.label_track("outn", loads.above["outn"], -13.0)
draw.label_track("vdd", ntap_high, -EDGE)
draw.label_track("vss", tail_rows[0].tap, -EDGE)

draw.write()

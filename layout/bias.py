import os
import re

from primitives import Drawing, Row, TRACK_PITCH, PAD, ROOT, bottom_for, island_width, snap

draw = Drawing("bias")


# SIZE TABLE
def read_sizes(path):
    scale = {"u": 1.0, "n": 1e-3}
    sizes = {}
    for line in open(path):
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*([0-9.]+)([un])\b", line, re.IGNORECASE)
        if match:
            sizes[match.group(1).lower()] = float(match.group(2)) * scale[match.group(3).lower()]
    return sizes


size = read_sizes(os.path.join(ROOT, "cells", "bias_sizes.spice"))


def um(value):
    return f"{value:.3f}u"


# FLOORPLAN
EDGE = 29.6          # vss and vdd columns
TAP_X = 28.2
UNIT = 26 / 3        # finger of the vbn unit, as in the gmcell's tails


def nmos_block(y, islands, below, above):
    tap = draw.ptap_strip(-TAP_X, TAP_X, y)
    row = draw.mos_row("n", islands, y + 0.78 + 0.3 + bottom_for(below), below, above, min_stripe=0.25)
    row.tap = tap
    return row


# RESISTOR BAND: dummy, reference, Rcm, Rx, dummy
band = Row()
band.tap = draw.ptap_strip(-TAP_X, TAP_X, 0.0)
band.below = {"vss": band.tap}
r_y0 = 0.78 + 2.0
rb1_y0 = r_y0 + size["bias_rb2_l"] + 2.0
band_top = max(rb1_y0 + size["bias_rb1_l"], r_y0 + size["bias_rcm_l"], r_y0 + size["bias_rx_l"])
above_nets = ["vss", "nr", "ncm", "vbcn", "vcm"]
band.above = {net: draw.new_track(net, band_top + 1.3 + TRACK_PITCH * k) for k, net in enumerate(above_nets)}
band.top = max(t.y for t in band.above.values()) + 0.45

STRIP_GAP = 2.5
strip_widths = [1.0, size["bias_rb2_w"]] + [size["bias_rcm_w"]] * 4 + [size["bias_rx_w"]] * 2 + [1.0]
x = -(sum(strip_widths) + STRIP_GAP * (len(strip_widths) - 1)) / 2
centres = []
for width in strip_widths:
    centres.append(snap(x + width / 2))
    x += width + STRIP_GAP


def head_up(xc, head_top, net):
    track = band.above[net]
    draw.box("Metal1", xc - PAD / 2, head_top - 0.05, xc + PAD / 2, track.y)
    draw.via1(xc, track.y)
    track.xs.append(xc)


def head_down(xc, head_bottom):
    draw.box("Metal1", xc - PAD / 2, band.tap.y, xc + PAD / 2, head_bottom + 0.05)


def strip(name, width, length, xc, y0):
    """One resistor, its body from y0 up; returns the y of its lower and upper heads."""
    draw.place(name, {"w": um(width), "l": um(length), "b": "0"}, xc - width / 2, y0)
    low, high = (0.13, 0.43) if name == "rppd" else (0.15, 0.41)
    return (y0 - high, y0 - low), (y0 + length + low, y0 + length + high)


def jumper(x0, x1, head):
    draw.box("Metal1", x0, head[0], x1, head[1])


# reference: rhigh below, its lower head on vss, rppd above it up to nr
xc = centres[1]
rb2_low, rb2_high = strip("rhigh", size["bias_rb2_w"], size["bias_rb2_l"], xc, r_y0)
rb1_low, rb1_high = strip("rppd", size["bias_rb1_w"], size["bias_rb1_l"], xc, rb1_y0)
head_down(xc, rb2_low[0])
draw.box("Metal1", xc - size["bias_rb1_w"] / 2 + 0.02, rb2_high[0], xc + size["bias_rb1_w"] / 2 - 0.02, rb1_low[1])
head_up(xc, rb1_high[1], "nr")

# Rcm: four rppd segments from ncm down and up again to vss
rcm = centres[2:6]
heads = [strip("rppd", size["bias_rcm_w"], size["bias_rcm_l"], xc, r_y0) for xc in rcm]
half = size["bias_rcm_w"] / 2 - 0.02
jumper(rcm[0] - half, rcm[1] + half, heads[0][0])
jumper(rcm[1] - half, rcm[2] + half, heads[1][1])
jumper(rcm[2] - half, rcm[3] + half, heads[2][0])
head_up(rcm[0], heads[0][1][1], "ncm")
head_up(rcm[3], heads[3][1][1], "vss")

# Rx: two rhigh segments from vbcn to vcm
rx = centres[6:8]
heads = [strip("rhigh", size["bias_rx_w"], size["bias_rx_l"], xc, r_y0) for xc in rx]
half = size["bias_rx_w"] / 2 - 0.02
jumper(rx[0] - half, rx[1] + half, heads[0][0])
head_up(rx[0], heads[0][1][1], "vbcn")
head_up(rx[1], heads[1][1][1], "vcm")

# dummies: both heads and the body's ends on vss
for xc, name, length, y0 in ((centres[0], "rppd", size["bias_rb1_l"], rb1_y0),
                             (centres[-1], "rhigh", size["bias_rx_l"], r_y0)):
    low, high = strip(name, 1.0, length, xc, y0)
    draw.box("Metal1", xc - 0.15, low[0], xc + 0.15, high[1])
    head_down(xc, low[0])

# CONSTANT-GM CORE: XM1 (A) and XM2 (B) in common centroid, B2 B2 A B2 A B2 A B2 B2, dummies at the ends
dummy = (["vss", "vss"], ["vss"], UNIT, 2)
pair_b = (["nr", "vbp", "nr"], ["vbn", "vbn"], UNIT, 2)
unit_a = (["vss", "vbn"], ["vbn"], UNIT, 2)
unit_a_mirrored = (["vbn", "vss"], ["vbn"], UNIT, 2)
core = nmos_block(band.top + 0.3, [
    dummy, pair_b, pair_b, unit_a, pair_b, unit_a, pair_b, unit_a_mirrored, pair_b, pair_b, dummy,
], ["vbn", "vss"], ["vss", "nr", "vbp", "vbn"])

# NMOS COPIES, SWITCHES AND START-UP
misc_n = nmos_block(core.top + 0.3, [
    dummy,
    (["vss", "vbcp", "vss", "vbcp"], ["vbn"] * 3, UNIT, 2),        # XM7
    (["vss", "start"], ["vbn"], 6.6, 2),                           # XMS3
    (["ncm", "vcm"], ["vcm"], 5, 1),                               # XM6
    (["ninj", "vbp"], ["start"], 0.5, 4),                          # XMS4
    (["ninj", "vss", "bias_ok"], ["en", "start"], 1, 0.5),         # XMS5, XMI2
    (["vbn", "vss", "vbcn"], ["enb", "enb"], 1, 0.5),              # XME1, XME2
], ["vss", "vbn", "vcm", "start", "en", "enb"],
    ["vss", ("vbcp", "ninj"), "start", "ncm", "vcm", "vbp", "bias_ok", "vbn", "vbcn"])

# PMOS WELL
well_base = misc_n.top + 2.0
ntap_low = draw.ntap_strip(-TAP_X, TAP_X, well_base + 1.0)

# PMOS MIRROR: XM4 and XM3 share a source, XM5 beside them, dummies at the ends
below_p = ["vdd", "vbp", "vbcp", "en", "start"]
mirror = draw.mos_row("p", [
    (["vdd", "vdd"], ["vdd"], 10, 2),
    (["vbn", "vdd", "vbp"], ["vbp", "vbp"], 10, 2),                # XM4, XM3
    (["vbcn", "vdd", "vdd"], ["vbp", "vdd"], 10, 2),               # XM5
    (["vbcp", "vdd"], ["vbcp"], 1.5, 2),                           # XM8
    (["start", "vdd", "vbp"], ["en", "en"], 1, 0.4),               # XMS6, XME3
    (["vbcp", "vdd"], ["en"], 1, 0.4),                             # XME4
    (["bias_ok", "vdd"], ["start"], 2, 0.4),                       # XMI1
], well_base + 1.0 + 1.0 + 0.3 + bottom_for(below_p), below_p,
    ["vdd", "vbn", "vbp", "vbcn", "vbcp", "start", "bias_ok"], min_stripe=0.25)

# START-UP PULL-UP: four fingers in series
below_s = ["enb"]
stack = draw.mos_row("p", [
    (["vdd", "ns1", "ns2", "ns3", "start"], ["enb"] * 4, 0.3, 10),  # XMS1, XMS2, XMS7, XMS8
], mirror.top + 0.3 + bottom_for(below_s), below_s, ["vdd", ("ns1", "ns2", "ns3"), "start"], min_stripe=0.25)
ntap_high = draw.ntap_strip(-TAP_X, TAP_X, stack.top + 0.3)
well_top = stack.top + 0.3 + 1.0 + 1.0
draw.box("NWell", -TAP_X - 0.8, well_base, TAP_X + 0.8, well_top)

# SUPPLIES
vss_stops = [band.tap, band.above["vss"]]
for row in (core, misc_n):
    vss_stops += [row.tap, row.below["vss"], row.above["vss"]]
vss_stops.sort(key=lambda t: t.y)
vdd_stops = [ntap_low, mirror.below["vdd"], mirror.above["vdd"], stack.above["vdd"], ntap_high]
for x in (-EDGE, EDGE):
    draw.column("vss", x, vss_stops)
    draw.column("vdd", x, vdd_stops)

# SIGNAL COLUMNS
draw.column("vbn", -22, [core.below["vbn"], core.above["vbn"], misc_n.below["vbn"], misc_n.above["vbn"],
                         mirror.above["vbn"]])
draw.column("vbp", -21, [core.above["vbp"], misc_n.above["vbp"], mirror.below["vbp"], mirror.above["vbp"]])
draw.column("nr", -20, [band.above["nr"], core.above["nr"]])
draw.column("ncm", -19, [band.above["ncm"], misc_n.above["ncm"]])
draw.column("vcm", -18, [band.above["vcm"], misc_n.below["vcm"], misc_n.above["vcm"]])
draw.column("vbcn", -17, [band.above["vbcn"], misc_n.above["vbcn"], mirror.above["vbcn"]])
draw.column("vbcp", -16, [misc_n.above["vbcp"], mirror.below["vbcp"], mirror.above["vbcp"]])
draw.column("start", 16, [misc_n.below["start"], misc_n.above["start"], mirror.below["start"],
                          mirror.above["start"], stack.above["start"]])
draw.column("en", 17, [misc_n.below["en"], mirror.below["en"]])
draw.column("enb", 18, [misc_n.below["enb"], stack.below["enb"]])
draw.column("bias_ok", 19, [misc_n.above["bias_ok"], mirror.above["bias_ok"]])
draw.check_columns()
draw.draw_tracks()

# PORTS
for net, track in (("en", misc_n.below["en"]), ("enb", misc_n.below["enb"]), ("vbn", core.below["vbn"]),
                   ("vbcn", misc_n.above["vbcn"]), ("vbp", mirror.below["vbp"]), ("vbcp", mirror.below["vbcp"]),
                   ("vcm", misc_n.below["vcm"]), ("bias_ok", mirror.above["bias_ok"]), ("vdd", ntap_high),
                   ("vss", band.tap)):
    draw.label_track(net, track)

draw.write()

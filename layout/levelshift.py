from primitives import Drawing, bottom_for, island_width, snap

WELL_GAP = 1.8       # NW.b1, between wells on different nets
TAP_CLEAR = 0.89     # island to side tap: 0.62 of oxide marker and 0.27 past it (TGO.b)


def nmos_block(draw, x0, x1, y, islands, below, above, x=None):
    tap = draw.ptap_strip(x0, x1, y)
    row = draw.mos_row("n", islands, y + 0.78 + 0.3 + bottom_for(below), below, above, x=x, min_stripe=0.25)
    row.tap = tap
    return row


def lefts(row, islands, gap):
    """Left edge of each island's active, as mos_row places them."""
    found, x = [], row.x0
    for _, gates, _, length in islands:
        found.append(x)
        x = snap(x + island_width(len(gates), length) + gap)
    return found


def own_well(draw, left, island, y0, side):
    """A PMOS island in a well of its own, tied to its source by an ntap on the source's side.

    The well follows the source, so the island's first diffusion (side "left")
    or its last (side "right") is the source.
    """
    _, gates, width, length = island
    right = left + island_width(len(gates), length)
    tap_height = max(1.0, width)
    tap_y = snap(y0 + width / 2 - tap_height / 2)
    if side == "left":
        tap_x = snap(left - TAP_CLEAR - 1.0)
        stripe = left + 0.15
        well = (tap_x - 0.24, right + 0.62)
    else:
        tap_x = snap(right + TAP_CLEAR)
        stripe = right - 0.15
        well = (left - 0.62, tap_x + 1.24)
    draw.place("ntap1", {"w": "1u", "l": f"{tap_height:.3f}u"}, tap_x, tap_y)

    # tap to source stripe
    strap = min(width, 0.3)
    draw.box("Metal1", min(tap_x + 0.5, stripe), y0, max(tap_x + 0.5, stripe), y0 + strap)
    top = max(y0 + width + 0.62, tap_y + tap_height + 0.24)
    bottom = min(y0 - 0.62, tap_y - 0.24)
    draw.box("NWell", well[0], bottom, well[1], top)


# LEVELUP
# Input inverter and latch pull-downs sit on the left of the NMOS row and the
# drivers on the right. The reset divider takes three rows of wells above.
up = Drawing("levelup")
EDGE_UP = 15.6
TAP_UP = 14.6

# in_hv and inb_hv never take neighbouring levels where their tracks overlap.
# Coupling between them held the latch high at ss_cold once VDDD collapsed.
n_islands = [
    (["inb", "vss", "in_hv"], ["in", "inb_hv"], 0.5, 0.45),                         # XM2, XM7
    (["inb_hv", "vss", "in_hv"], ["in", "inb"], 2, 0.45),                          # XM3, XM4
    (["in", "in_hv"], ["reset_bias"], 1, 0.45),                                    # XM14
    (["out_drive", "vss", "outb_drive"], ["in_hv", "inb_hv"], 1, 0.45),            # XM16, XM20
    (["out", "vss", "outb"], ["out_drive", "outb_drive"], 4, 0.45),                # XM18, XM22
]
n_row = nmos_block(up, -TAP_UP, TAP_UP, 0.0, n_islands,
                   ["in_hv", "out_drive", "in", "inb", "inb_hv", "outb_drive", "reset_bias"],
                   ["inb", "in_hv", "vss", "inb_hv", "out_drive", "in", "outb_drive", "out", "outb"])

# PMOS WELL ON VDD
P_LEFT = -7.5
p_islands = [
    (["inb_hv", "vdd", "in_hv"], ["in_hv", "inb_hv"], 0.5, 4),                      # XM5, XM6
    (["out_drive", "vdd", "outb_drive"], ["in_hv", "inb_hv"], 2, 0.4),             # XM15, XM19
    (["vdd", "out", "vdd", "outb", "vdd"], ["out_drive"] * 2 + ["outb_drive"] * 2, 5, 0.4),  # XM17, XM21
]
below_p = ["in_hv", "out_drive", "outb_drive", "inb_hv"]
well_base = n_row.top + 2.0
p_y0 = well_base + 1.0 + 1.0 + 0.3 + bottom_for(below_p)
p_row = up.mos_row("p", p_islands, p_y0, below_p,
                   ["inb_hv", "vdd", "in_hv", "out_drive", "outb_drive", "out", "outb"], x=P_LEFT, min_stripe=0.25)
ntap = up.ntap_strip(p_row.x0, p_row.x1, well_base + 1.0)
well_top = p_y0 + 5 + 0.62
up.box("NWell", p_row.x0 - 0.8, well_base, p_row.x1 + 0.8, well_top)

# INPUT INVERTER PMOS ON VDDD
inverter = (["vddd", "inb"], ["in"], 1, 0.4)                                     # XM1
inverter_x = P_LEFT - 0.8 - WELL_GAP - 0.62 - island_width(1, 0.4)
in_row = up.mos_row("p", [inverter], p_y0, ["in"], ["vddd", "inb"], x=inverter_x, min_stripe=0.25)
own_well(up, inverter_x, inverter, p_y0, "left")

# RESET DIVIDER
# Six diodes, each in a well tied to its own source. The rows run left to
# right, right to left and left to right again, which keeps each link short.
divider_gap = 0.62 + WELL_GAP + 0.24 + 1.0 + TAP_CLEAR
divider_x = -(2 * island_width(1, 10) + divider_gap) / 2


def diode(left, right, drain):
    return ([left, right], [drain], 0.3, 10)


def divider_row(y0, islands, sides, below, above):
    row = up.mos_row("p", islands, y0, below, above, gap=divider_gap, x=divider_x, min_stripe=0.25)
    row.lefts = lefts(row, islands, divider_gap)
    for left, island, side in zip(row.lefts, islands, sides):
        own_well(up, left, island, y0, side)
    return row


below_d = [("bias5", "bias4")]
d1_y0 = max(well_top + WELL_GAP + 0.62, p_row.top + 0.3 + bottom_for(below_d))
d1 = divider_row(d1_y0, [diode("vdd", "bias5", "bias5"), diode("bias5", "bias4", "bias4")], ["left", "left"],  # XM8, XM9
                 below_d, [("vdd", "bias4"), "bias5"])
below_d = [("reset_bias", "bias3")]
d2 = divider_row(d1.top + 0.3 + bottom_for(below_d),
                 [diode("reset_bias", "bias3", "reset_bias"), diode("bias3", "bias4", "bias3")],  # XM11, XM10
                 ["right", "right"], below_d, ["bias3", ("reset_bias", "bias4")])
below_d = [("bias1", "vss")]
d3 = divider_row(d2.top + 0.3 + bottom_for(below_d),
                 [diode("reset_bias", "bias1", "bias1"), diode("bias1", "vss", "vss")], ["left", "left"],  # XM12, XM13
                 below_d, [("reset_bias", "vss"), "bias1"])

# SUPPLIES
up.column("vdd", -EDGE_UP, [ntap, p_row.above["vdd"], d1.above["vdd"]])
up.column("vss", EDGE_UP, [n_row.tap, n_row.above["vss"], d3.below["vss"], d3.above["vss"]])

# LOGIC COLUMNS
up.column("inb", -9.0, [n_row.above["inb"], n_row.below["inb"], in_row.above["inb"]])
up.column("in", -8.0, [n_row.below["in"], n_row.above["in"], in_row.below["in"]])
up.column("in_hv", -6.0, [n_row.above["in_hv"], n_row.below["in_hv"], p_row.below["in_hv"], p_row.above["in_hv"]])
up.column("inb_hv", 1.0, [n_row.above["inb_hv"], n_row.below["inb_hv"], p_row.below["inb_hv"],
                           p_row.above["inb_hv"]])
up.column("out_drive", 7.5, [n_row.above["out_drive"], n_row.below["out_drive"], p_row.below["out_drive"],
                             p_row.above["out_drive"]])
up.column("outb_drive", 8.5, [n_row.above["outb_drive"], n_row.below["outb_drive"], p_row.below["outb_drive"],
                              p_row.above["outb_drive"]])
up.column("out", 10.5, [n_row.above["out"], p_row.above["out"]])
up.column("outb", 11.5, [n_row.above["outb"], p_row.above["outb"]])

# DIVIDER COLUMNS
x_a, x_b = d1.lefts
drain_a, drain_b = x_a + island_width(1, 10) - 0.15, x_b + island_width(1, 10) - 0.15
up.column("bias5", drain_a, [d1.below["bias5"], d1.above["bias5"]])
up.column("bias4", drain_b, [d1.below["bias4"], d1.above["bias4"], d2.above["bias4"]])
up.column("bias3", x_b + 0.15, [d2.below["bias3"], d2.above["bias3"]])
up.column("reset_bias", x_a + 0.15, [n_row.below["reset_bias"], d2.below["reset_bias"], d2.above["reset_bias"],
                                     d3.above["reset_bias"]])
up.column("bias1", drain_a, [d3.below["bias1"], d3.above["bias1"]])
up.check_columns()
up.draw_tracks()

# PORTS
for net, track in (("in", n_row.below["in"]), ("out", n_row.above["out"]), ("outb", n_row.above["outb"]),
                   ("vddd", in_row.above["vddd"]), ("vdd", ntap), ("vss", n_row.tap)):
    up.label_track(net, track)

up.write()


# LEVELDOWN
# A NAND of in and vdd into an inverter, all on VDDD; vdd only drives gates.
down = Drawing("leveldown")
EDGE_DOWN = 4.6
TAP_DOWN = 3.6

stack = (["out_n", "stack", "vss", "out"], ["in", "vdd", "out_n"], 1, 0.45)        # XM3, XM4, XM6
below_n = ["in", "vdd", "out_n"]
n_row = nmos_block(down, -TAP_DOWN, TAP_DOWN, 0.0, [stack], below_n, ["vss", "stack", "out_n", "out"])

# PMOS WELL ON VDDD
well_base = n_row.top + 2.0
ntap = down.ntap_strip(-TAP_DOWN, TAP_DOWN, well_base + 1.0, net="vddd")
below_p = ["in", "vdd", "out_n"]
nand = (["vddd", "out_n", "vddd"], ["in", "vdd"], 1, 0.4)                         # XM1, XM2
driver = (["vddd", "out"], ["out_n"], 2, 0.4)                                    # XM5
p_row = down.mos_row("p", [nand, driver], well_base + 1.0 + 1.0 + 0.3 + bottom_for(below_p), below_p,
                     ["vddd", "out_n", "out"], min_stripe=0.25)
down.box("NWell", -TAP_DOWN - 0.8, well_base, TAP_DOWN + 0.8, p_row.top)

# COLUMNS
down.column("vss", -EDGE_DOWN, [n_row.tap, n_row.above["vss"]])
down.column("vddd", EDGE_DOWN, [ntap, p_row.above["vddd"]])
down.column("in", -2.6, [n_row.below["in"], p_row.below["in"]])
down.column("vdd", -1.6, [n_row.below["vdd"], p_row.below["vdd"]])
down.column("out_n", 0.6, [n_row.below["out_n"], n_row.above["out_n"], p_row.below["out_n"], p_row.above["out_n"]])
down.column("out", 2.6, [n_row.above["out"], p_row.above["out"]])
down.check_columns()
down.draw_tracks()

# PORTS
for net, track in (("in", n_row.below["in"]), ("vdd", n_row.below["vdd"]), ("out", p_row.above["out"]),
                   ("vddd", ntap), ("vss", n_row.tap)):
    down.label_track(net, track)

down.write()

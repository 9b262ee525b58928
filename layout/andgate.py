from primitives import Drawing, GAP, bottom_for, island_width

draw = Drawing("andgate")

# DEVICES
# (diffusion nets, gate nets, finger width, L), left to right
NMOS = [
    (["n", "mid", "vss", "sy"], ["a", "b", "n"], 1, 0.45),               # XM3, XM4, XM9
    (["sy_drive", "vss", "syb"], ["sy", "nb"], 1, 0.45),                 # XM12, XM17
    (["sy", "vss"], ["yb"], 2, 0.45),                                    # XM10
    (["y", "vss"], ["sy_drive"], 4, 0.45),                               # XM14
    (["yb", "vss", "syb"], ["syb_drive", "y"], 2, 0.45),                 # XM22, XM18
    (["nb", "vss", "syb_drive"], ["n", "syb"], 0.5, 0.45),               # XM6, XM20
]
PMOS = [
    (["nb", "vdd", "n", "vdd", "syb_drive"], ["n", "a", "b", "syb"], 1, 0.4),   # XM5, XM1, XM2, XM19
    (["sy_drive", "vdd", "yb"], ["sy", "syb_drive"], 2, 0.4),                   # XM11, XM21
    (["y", "vdd", "y"], ["sy_drive", "sy_drive"], 3, 0.4),                      # XM13
    (["sy", "sy_stack", "vdd", "syb_stack", "syb"], ["yb", "n", "nb", "y"], 0.5, 2),  # XM8, XM7, XM15, XM16
]

# Nets in one tuple share a track level, side by side.
N_BELOW = [("a", "n"), ("b", "sy", "sy_drive", "syb_drive"), "nb", ("yb", "syb"), "y"]
N_ABOVE = ["vss", ("n", "sy_drive", "y", "syb_drive"), ("mid", "sy", "yb", "nb"), "syb"]
P_BELOW = [("n", "nb"), ("a", "sy", "sy_drive", "y"), ("b", "syb_drive"), "syb", "yb"]
P_ABOVE = ["vdd", ("nb", "syb_stack"), ("n", "yb", "syb"), "syb_drive", ("sy_drive", "sy_stack"), "sy", "y"]
COLUMNS = {"a": -7.4, "b": -6.4, "n": -5.4, "sy": -3.6, "sy_drive": -2.2, "y": 1.1, "yb": 2.1, "syb_drive": 3.6,
           "syb": 4.9, "nb": 6.2}


def row_width(islands):
    return sum(island_width(len(gates), length) for _, gates, _, length in islands) + GAP * (len(islands) - 1)


# FLOORPLAN
half = max(row_width(NMOS), row_width(PMOS)) / 2
TAP_X = half + 0.8
EDGE = TAP_X + 1.4

# NMOS ROW
tap = draw.ptap_strip(-TAP_X, TAP_X, 0.0)
nmos = draw.mos_row("n", NMOS, 0.78 + 0.3 + bottom_for(N_BELOW), N_BELOW, N_ABOVE, min_stripe=0.25)

# PMOS ROW IN ITS WELL
well_base = nmos.top + 2.0
ntap = draw.ntap_strip(-TAP_X, TAP_X, well_base + 1.0)
pmos = draw.mos_row("p", PMOS, well_base + 1.0 + 1.0 + 0.3 + bottom_for(P_BELOW), P_BELOW, P_ABOVE,
                    min_stripe=0.25)
draw.box("NWell", -TAP_X - 0.8, well_base, TAP_X + 0.8, pmos.top)

# SUPPLIES
for x in (-EDGE, EDGE):
    draw.column("vss", x, [tap, nmos.above["vss"]])
    draw.column("vdd", x, [ntap, pmos.above["vdd"]])

# SIGNAL COLUMNS
for net, x in COLUMNS.items():
    stops = [tracks[net] for tracks in (nmos.below, nmos.above, pmos.below, pmos.above) if net in tracks]
    draw.column(net, x, stops)
draw.check_columns()
draw.draw_tracks()

# PORTS
for net, track in (("a", nmos.below["a"]), ("b", nmos.below["b"]), ("y", nmos.above["y"]),
                   ("yb", nmos.above["yb"]), ("vdd", ntap), ("vss", tap)):
    draw.label_track(net, track)

draw.write()

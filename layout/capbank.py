import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "cells", "capbank_sizes.spice")
SIZES = ("c1", "cl", "c3")
PORTS = "p m t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b vss"

CAREA = 1.5e-15      # cap_cmim per um2 at tt
CPERIMETER = 40e-18  # cap_cmim per um of edge, which ngspice counts as 2 (w + l)

# TABLE
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text, known):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return eval(text[1:-1], {"__builtins__": {}, "sqrt": math.sqrt, "ceil": math.ceil}, dict(known))
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text, re.IGNORECASE)
    if not match:
        raise SystemExit(f"{TABLE}: cannot read {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def read_table(path=TABLE):
    known = {}
    with open(path) as table:
        for line in table:
            line = line.split(";", 1)[0].strip()
            if not line.lower().startswith(".param"):
                continue
            name, text = line[len(".param"):].split("=", 1)
            known[name.strip()] = value(text, known)
    return known


# SIZES OF ONE BANK
def mim_area(capacitance, height):
    """Width of a MIM of this height whose model capacitance, edges included, is the given one."""
    return (capacitance - 2 * CPERIMETER * height) / (CAREA * height + 2 * CPERIMETER)


def square_capacitance(capacitance):
    """What today's schematic bank gets from a square sized for capacitance by area alone."""
    side = math.sqrt(capacitance / CAREA)
    return capacitance + 4 * CPERIMETER * side


class Bank:
    def __init__(self, size, table):
        get = lambda key: table[f"{size}_{key}"]
        self.size = size
        cnode, cpar, ccm = get("cnode"), get("cpar"), table["ccm"]
        crs = 0.0036 * cnode
        chalf = (0.754 * cnode - cpar - ccm / 2 - crs) / 2
        crangehalf = (2 * chalf + cpar + ccm / 2 + crs - 0.0066 * cnode) / 2
        # capacitances that each drawn part must show, as today's squares do
        self.fixed_half = square_capacitance(chalf) - get("fixed_stray") / 2
        self.unit_fraction = get("unit")
        self.unit = [square_capacitance(get("unit") * cnode) + get(f"unit{bit}_stray") for bit in range(3)]
        self.ccm = square_capacitance(ccm)
        self.range_fraction = table["range_unit"]
        self.range_half = square_capacitance(crangehalf) - get("range_fixed_stray") / 2
        self.range_unit = [square_capacitance(table["range_unit"] * cnode) + get(f"range{bit}_stray") for bit in range(3)]

        scale = cnode / 7.958e-12
        self.range_w = round(table["range_switch_w"] * scale * 1e6, 2)
        self.range_ng = math.ceil(self.range_w / (table["range_finger_w"] * 1e6) - 1e-9)
        self.range_w = round(self.range_ng * round(self.range_w / self.range_ng, 2), 2)
        self.bit_w = round(table["range_switch_w"] * scale * 0.082 / 0.754 * 1e6, 2)
        self.trim_w = round(table["trim_switch_w"] * 1e6, 2)
        self.clamp_w = round(table["clamp_w"] * 1e6, 2)
        self.l = round(table["switch_l"] * 1e6, 3)


# FLOORPLAN
ROWS = [  # top down: side, trim units (bit, share), common-mode halves, range bit at the ends
    ("p", [(2, 1), (2, 1)], False, "r0"),
    ("m", [(2, 1), (2, 1)], False, None),
    ("p", [(0, 0.5), (1, 1), (0, 0.5)], False, None),
    ("m", [(1, 1)], True, "r2"),
    ("m", [(0, 0.5), (1, 1), (0, 0.5)], False, None),
    ("p", [(1, 1)], True, "r1"),
    ("m", [(2, 1), (2, 1)], False, None),
    ("p", [(2, 1), (2, 1)], False, None),
]
GAP = 1.8            # MIM to MIM: Metal5 0.6 beyond each plate and 0.6 between plates
TAP_GAP = 4.3        # MIM to MIM where a top plate drops to Metal4 between the two
TAP_X = 1.7          # from a segment's MIM to its tap
ROW_GAP = 1.8
LEVEL = 0.8          # Metal4 track pitch under a row
MIN_PIECE = 2.0
FIELD = 15.0         # tap, columns and margin beyond the MIM on each side
QUIET = ("p", "m", "vss")
# Columns from the array outwards; the last vss is the one that tracks reach,
# the others shield one switched net from the next.
LEFT_COLUMNS = ["bp0", "p", "bp1", "vss", "bp2", "vss", "rfp", "vss", "rp0", "vss", "rp1", "vss", "rp2", "vss"]
RIGHT_COLUMNS = ["bm0", "m", "bm1", "vss", "bm2", "vss", "rfm", "vss", "rm0", "vss", "rm1", "vss", "rm2", "vss"]


def snap(x, grid=0.01):
    return round(round(x / grid) * grid, 6)


def other(side):
    return "m" if side == "p" else "p"


class Piece:
    def __init__(self, name, top, bottom, width, reason):
        self.name, self.top, self.bottom, self.width, self.reason = name, top, bottom, snap(width), reason


def range_bit_pair(bank, bit, height):
    width = mim_area(bank.range_unit[bit] * 2 ** bit, height)
    return (Piece(f"Cr{bit}a", f"rp{bit}", f"rm{bit}", width, f"{2 ** bit} range units of {bank.range_fraction:g} cnode, with the step's strays"),
            Piece(f"Cr{bit}b", f"rm{bit}", f"rp{bit}", width, f"antiparallel to Cr{bit}a"))


def plan_rows(bank, height):
    """Rows of pieces for one MIM height, every row centred on x = 0.

    The fixed halves and the range fixed halves are cut to fill the rows to one
    width: rows without a range bit at their ends take a pair of range fixed
    pieces there, and every row takes two fixed pieces beside its units.
    """
    rows = []
    count = {}
    for side, units, common, end in ROWS:
        content = []
        for bit, share in units:
            count[side, bit] = count.get((side, bit), 0) + 1
            name = f"C{side}{bit}{'abcd'[count[side, bit] - 1]}"
            reason = (f"trim unit, {bank.unit_fraction:g} cnode with its off stray" if share == 1
                      else "half of the bit-0 unit, split for the centroid")
            content.append(Piece(name, side, f"b{side}{bit}", mim_area(bank.unit[bit] * share, height), reason))
        if common:
            half = mim_area(bank.ccm / 2, height)
            content.insert(0, Piece(f"Cc{side}a", side, "vss", half, "half of ccm"))
            content.append(Piece(f"Cc{side}b", side, "vss", half, "half of ccm"))
        ends = range_bit_pair(bank, int(end[1]), height) if end else None
        base = sum(piece.width for piece in content) + GAP * (len(content) + 1)
        if ends:
            base += 2 * (ends[0].width + TAP_GAP)
        else:
            base += 2 * TAP_GAP
        rows.append({"side": side, "content": content, "ends": ends, "base": base})

    fixed = bank.fixed_half / (CAREA * height)
    ranged = bank.range_half / (CAREA * height)
    need = 2 * fixed + 2 * ranged
    low, high = 0.0, 5000.0
    for _ in range(80):
        middle = (low + high) / 2
        spare = sum(max(0.0, middle - row["base"]) for row in rows)
        low, high = (middle, high) if spare < need else (low, middle)
    for row in rows:
        row["spare"] = max(0.0, high - row["base"])

    # each side keeps exactly its fixed half; the rest of its spare is range fixed
    shares = []
    for side in "pm":
        mine = [row for row in rows if row["side"] == side]
        plain = sum(row["spare"] for row in mine if row["ends"])
        open_rows = sum(row["spare"] for row in mine if not row["ends"])
        fraction = (fixed - plain) / open_rows
        if not 0 < fraction <= 1:
            raise SystemExit(f"{bank.size}: side {side} cannot hold its fixed half at height {height}")
        for row in mine:
            row["fixed"] = row["spare"] if row["ends"] else fraction * row["spare"]
            row["ranged"] = 0.0 if row["ends"] else (1 - fraction) * row["spare"] / 2
    # slivers are not drawn; the rest of their side takes them up
    for row in rows:
        if row["fixed"] < 2 * MIN_PIECE:
            row["fixed"] = 0.0
    total_fixed = {side: sum(row["fixed"] for row in rows if row["side"] == side) for side in "pm"}
    total_ranged = sum(row["ranged"] for row in rows)

    number = {"p": 0, "m": 0}
    ranged_number = 0
    for row in rows:
        side = row["side"]
        name = "Cf1" if side == "p" else "Cf2"
        capacitance = row["fixed"] / total_fixed[side] * bank.fixed_half / 2
        pieces = []
        for _ in range(2 if row["fixed"] else 0):
            pieces.append(Piece(f"{name}{'abcdefgh'[number[side]]}", side, other(side),
                                mim_area(capacitance, height), "share of the fixed half, less the extracted strays"))
            number[side] += 1
        row["content"] = pieces[:1] + row["content"] + pieces[1:]
        if not row["ends"]:
            capacitance = row["ranged"] / total_ranged * bank.range_half
            width = mim_area(capacitance, height)
            letter = "abcdefgh"[ranged_number]
            ranged_number += 1
            row["ends"] = (Piece(f"Crf1{letter}", "rfp", "rfm", width, "share of the range fixed half, with the node parasitics"),
                           Piece(f"Crf2{letter}", "rfm", "rfp", width, "antiparallel to Crf1"))
        widths = [p.width for p in row["content"] + list(row["ends"])]
        if min(widths) < MIN_PIECE:
            raise SystemExit(f"{bank.size}: a piece under {MIN_PIECE} um at height {height}")
        if max(widths) * height * CAREA > 8e-12:
            raise SystemExit(f"{bank.size}: a piece over 8 pF at height {height}")
    return rows, high


def row_extent(row):
    width = sum(piece.width for piece in row["content"]) + GAP * (len(row["content"]) - 1)
    if row["ends"]:
        width += 2 * (row["ends"][0].width + TAP_GAP)
    return width


def choose_height(bank, strip_width):
    best = None
    for tenth in range(100, 420, 5):
        height = tenth / 10
        try:
            rows, _ = plan_rows(bank, height)
        except SystemExit:
            continue
        width = max(max(row_extent(row) for row in rows), strip_width - 2 * FIELD)
        area = (width + 2 * FIELD) * len(ROWS) * (height + ROW_GAP)
        if best is None or area < best[0]:
            best = (area, height)
    return best[1]


# SWITCHES
def switches(bank, side):
    """Devices of one side, outside in: (name, diffusion nets, gate, finger width, fingers, reason)."""
    s = side
    found = []
    for bit in range(3):
        fingers = 2 ** bit
        nets = [f"b{s}{bit}", "vss"] if fingers == 1 else ["vss"] + [f"b{s}{bit}", "vss"] * (fingers // 2)
        found.append((f"XS{s}{bit}", nets, f"t{bit}", bank.trim_w, fingers, "a 3 um finger for each unit, Ron C below 1 ns"))
    for name in ("f", "0", "1", "2"):
        plate = f"r{s}{name}" if name != "f" else f"rf{s}"
        gate = "rb" if name == "f" else f"r{name}b"
        found.append((f"XK{s}{name}", [plate, "vss"], gate, bank.clamp_w, 1, "plate clamp, strong enough for the operating point"))
    for bit in range(3):
        fingers = 2 ** bit
        nets = [s, f"r{s}{bit}"] if fingers == 1 else [f"r{s}{bit}"] + [s, f"r{s}{bit}"] * (fingers // 2)
        found.append((f"XR{s}{bit}", nets, f"r{bit}", bank.bit_w, fingers, "scaled with its units, as the range fixed switch"))
    fingers = bank.range_ng
    nets = [s] + [f"rf{s}", s] * (fingers // 2) + ([f"rf{s}"] if fingers % 2 else [])
    found.append((f"XRf{s}", nets, "r", snap(bank.range_w / fingers), fingers, "Ron C 1.4 ns at ss_hot_lowres, scaled with cnode"))
    return found


def island_width(fingers, length):
    return fingers * (length + 0.38) + 0.3


# SCHEMATIC
def mos_line(name, nets, gate, finger, fingers, length, reason):
    drain = nets[1]
    source = nets[0]
    width = snap(finger * fingers)
    junction = finger * 0.19 * (fingers + 1) / 2
    perimeter = (finger + 0.38) * (fingers + 1) / 2
    return (f"{name} {drain} {gate} {source} vss sg13_hv_nmos w={width:g}u l={length:g}u ng={fingers} "
            f"as={junction:.4g}p ad={junction:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u ; {reason}")


def write_schematic(bank, rows, height, path):
    lines = [f"* Alrif capacitor bank {bank.size.upper()}, typed out by layout/capbank.py from cells/capbank_sizes.spice",
             f".subckt capbank_{bank.size} {PORTS}", ""]
    groups = {"FIXED HALVES": [], "COMMON-MODE CAPACITANCE": [], "TRIM UNITS": [], "RANGE PARTS": []}
    for row in rows:
        pieces = list(row["content"]) + (list(row["ends"]) if row["ends"] else [])
        for piece in pieces:
            key = {"Cf": "FIXED HALVES", "Cc": "COMMON-MODE CAPACITANCE", "Cr": "RANGE PARTS"}.get(piece.name[:2], "TRIM UNITS")
            groups[key].append(f"X{piece.name} {piece.top} {piece.bottom} cap_cmim w={piece.width:g}u l={height:g}u ; {piece.reason}")
    for title, body in groups.items():
        lines += [f"* {title}"] + sorted(body) + [""]
    lines.append("* SWITCHES AND CLAMPS")
    for side in "pm":
        for name, nets, gate, finger, fingers, reason in switches(bank, side):
            lines.append(mos_line(name, nets, gate, finger, fingers, bank.l, reason))
    lines += [f".ends capbank_{bank.size}", ""]
    with open(path, "w") as out:
        out.write("\n".join(lines))


# DRAWING
def draw(bank, rows, height, path):
    from primitives import Drawing, island_width as finger_extent

    drawing = Drawing(f"capbank_{bank.size}")
    box, square = drawing.box, drawing.square

    # ARRAY
    # Each row's pieces are drawn left to right; runs of one top net share a
    # TopMetal1 strap, and every run drops to its Metal4 track in the gap on
    # its left through TopVia1, a Metal5 island and Via4, because TopVia1 may
    # not sit on a MIM.
    tracks = {}          # (row, net) -> [y, x_min, x_max]
    pitch = height + ROW_GAP
    for index, row in enumerate(rows):
        yb = (len(rows) - 1 - index) * pitch
        pieces = []
        if row["ends"]:
            pieces.append((row["ends"][0], "end"))
        pieces += [(piece, "main") for piece in row["content"]]
        if row["ends"]:
            pieces.append((row["ends"][1], "end"))
        nets = []
        for piece, _ in pieces:
            for net in (piece.top, piece.bottom):
                if net not in nets:
                    nets.append(net)
        tops = [piece.top for piece, _ in pieces]
        order = [n for n in nets if n in tops] + [n for n in nets if n not in tops]
        # Two switched nets side by side would make one bit's step depend on
        # another's state, so a quiet net or a vss shield lies between them.
        quiet = [n for n in order if n in QUIET]
        switched = [n for n in order if n not in QUIET]
        order = []
        for k, net in enumerate(switched):
            if k:
                order.append(quiet.pop(0) if quiet else f"vss~{k}")
            order.append(net)
        order += quiet
        if 1.0 + LEVEL * (len(order) - 1) > height - 1.0:
            raise SystemExit(f"{bank.size}: {len(order)} tracks do not fit under a row of {height} um")
        level = {net: yb + 1.0 + LEVEL * k for k, net in enumerate(order)}
        for net in order:
            if "~" in net:
                tracks[(index, net)] = [level[net], 0.0, 0.0]

        def reach(net, x):
            entry = tracks.setdefault((index, net), [level[net], x, x])
            entry[1], entry[2] = min(entry[1], x), max(entry[2], x)

        x = -row_extent(row) / 2
        previous = None
        for piece, part in pieces:
            if previous is not None:
                x += TAP_GAP if previous[1] != part else GAP
            drawing.place("cmim", {"w": f"{piece.width:.2f}u", "l": f"{height:.2f}u"}, x, yb)
            # bottom plate to its track, in the Metal5 rim beyond the MIM
            drawing.via4(x - 0.3, level[piece.bottom])
            reach(piece.bottom, x - 0.3)
            if previous is not None and previous[1] == part:
                box("TopMetal1", previous[2] - 1.0, yb, x + 1.0, yb + height)
            else:
                yt = level[piece.top]
                xt = x - TAP_X
                box("TopMetal1", xt - 0.82, yt - 0.82, x + 1.5, yt + 0.82)
                drawing.topvia1(xt, yt)
                drawing.via4(xt, yt)
                reach(piece.top, xt)
            previous = (piece, part, x + piece.width)
            x += piece.width
        row["y"] = yb

    array_left = min(-row_extent(row) / 2 for row in rows) - TAP_X - 1.0
    array_right = -array_left
    column_x = {}
    shield_x = []
    for field, sign, nets in (("left", -1, LEFT_COLUMNS), ("right", 1, RIGHT_COLUMNS)):
        edge = array_left if sign < 0 else array_right
        for k, net in enumerate(nets):
            x = snap(edge + sign * (0.6 + LEVEL * k))
            if net == "vss" and k < len(nets) - 1:
                shield_x.append(x)
            else:
                column_x[(field, net)] = x

    def field_of(net):
        return "left" if net in LEFT_COLUMNS[:-1] else "right" if net in RIGHT_COLUMNS[:-1] else None

    column_stops = {}
    for (index, name), (y, x0, x1) in tracks.items():
        net = name.split("~")[0]
        if "~" in name:           # shields run from one vss column to the other
            x0, x1 = column_x[("left", "vss")], column_x[("right", "vss")]
            fields = ["left", "right"]
        else:
            field = field_of(net)
            if field is None:     # vss reaches the nearer column
                field = "left" if x0 < -x1 else "right"
            fields = [field]
        for field in fields:
            xc = column_x[(field, net)]
            box("Metal4", min(xc, x0) - 0.2, y - 0.15, max(xc, x1) + 0.2, y + 0.15)
            drawing.via3(xc, y)
            column_stops.setdefault((field, net), []).append(y)

    # EDGE STRIPS
    # Metal5 on vss above the top row and below the bottom one, so the outer
    # plates see a neighbour at the array's spacing like the inner ones.
    low = min(row["y"] for row in rows) - 1.2
    high = max(row["y"] for row in rows) + height + 1.2
    for y0, y1 in ((low - 1.0, low), (high, high + 1.0)):
        x0, x1 = column_x[("left", "vss")], column_x[("right", "vss")]
        box("Metal5", x0 - 0.3, y0, x1 + 0.3, y1)
        for field, xc in (("left", x0), ("right", x1)):
            drawing.via4(xc, (y0 + y1) / 2)
            drawing.via3(xc, (y0 + y1) / 2)
            square("Metal4", xc, (y0 + y1) / 2, 0.4)   # M4.d, a lone pad needs 0.144 um2
            column_stops.setdefault((field, "vss"), []).append((y0 + y1) / 2)
    top_y = max(y for y, _, _ in tracks.values())

    # SWITCH ROW
    # The row lies under the lowest MIM rows, which hold only Metal4 and up.
    # p-side switches sit on the left half and m-side ones mirrored on the right.
    left = switches(bank, "p")
    right = switches(bank, "m")
    islands = [(nets, [gate] * fingers, finger, bank.l) for _, nets, gate, finger, fingers, _ in left]
    islands += [(list(reversed(nets)), [gate] * fingers, finger, bank.l) for _, nets, gate, finger, fingers, _ in reversed(right)]
    gate_nets = ["r", "r2", "r1", "r0", "r2b", "r1b", "r0b", "rb", "t2", "t1", "t0"]
    above = [("vss",), ("p", "m"), ("bp0", "bm0"), ("shield1",), ("bp1", "bm1"), ("shield2",),
             ("bp2", "bm2"), ("shield3",), ("rfp", "rfm"), ("shield4",), ("rp0", "rm0"), ("shield5",),
             ("rp1", "rm1"), ("shield6",), ("rp2", "rm2")]
    tie_y = min(row["y"] for row in rows) - 0.6
    tie = drawing.ptap_strip(column_x[("left", "vss")] - 0.5, column_x[("right", "vss")] + 0.5, tie_y)
    y0 = tie_y + 0.78 + 1.2 + 0.6 * (len(gate_nets) - 1) + 0.45
    switch_row = drawing.mos_row("n", islands, y0, gate_nets, above)
    shields = [drawing.new_track("vss", track.y) for name, track in switch_row.above.items() if name.startswith("shield")]

    # tracks and columns on the switch side
    vss_tracks = [tie, switch_row.above["vss"]] + shields
    for track in vss_tracks:
        track.xs += [column_x[("left", "vss")], column_x[("right", "vss")]]
    for (field, net), x in column_x.items():
        stops = vss_tracks if net == "vss" else [t for n, t in switch_row.above.items() if n == net]
        for track in stops:
            if net != "vss":
                track.xs.append(x)
            drawing.via2(x, track.y)
        ys = column_stops.get((field, net), []) + [track.y for track in stops]
        box("Metal3", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
    for x in shield_x:
        for track in vss_tracks:
            drawing.via2(x, track.y)
        box("Metal3", x - 0.15, tie.y - 0.2, x + 0.15, top_y + 0.2)
    drawing.draw_tracks()

    # PORTS
    for net in gate_nets:
        drawing.label_track(net, switch_row.below[net])
    drawing.label_track("p", switch_row.above["p"], column_x[("left", "p")])
    drawing.label_track("m", switch_row.above["m"], column_x[("right", "m")])
    drawing.label_track("vss", tie, column_x[("left", "vss")])

    drawing.write(path)
    return drawing.top.dbbox()


def main():
    parser = argparse.ArgumentParser(description="Draw the capacitor banks and type out their schematic cells")
    parser.add_argument("sizes", nargs="*", default=list(SIZES))
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--schematic-only", action="store_true")
    arguments = parser.parse_args()
    table = read_table(arguments.table)
    for size in arguments.sizes:
        bank = Bank(size, table)
        widths = [island_width(d[4], bank.l) for d in switches(bank, "p")]
        strip_width = 2 * (sum(widths) + 1.0 * (len(widths) - 1)) + 2.0
        height = table.get(f"{size}_height", 0) * 1e6 or choose_height(bank, strip_width)
        rows, _ = plan_rows(bank, height)
        write_schematic(bank, rows, height, os.path.join(ROOT, "cells", f"capbank_{size}.spice"))
        if arguments.schematic_only:
            continue
        frame = draw(bank, rows, height, os.path.join(ROOT, "build", "gds", f"capbank_{size}.gds"))
        print(f"capbank_{size}: MIM height {height} um, {frame.width():.1f} x {frame.height():.1f} um, "
              f"{frame.width() * frame.height():.0f} um2")


if __name__ == "__main__":
    main()

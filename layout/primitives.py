import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db

# The kit's library writes its preprocessed modules to the temp folder under
# fixed names and removes them, so two drawing scripts that start together
# (the planted faults' builds) delete each other's files. Each import gets a
# temp folder of its own.
_kit_temp = tempfile.mkdtemp(prefix="alrif-pcells-")
tempfile.tempdir = _kit_temp
try:
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
finally:
    tempfile.tempdir = None
    shutil.rmtree(_kit_temp, ignore_errors=True)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.pin": (30, 2), "NWell": (31, 0), "MIM": (36, 0), "ThickGateOx": (44, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "TEXT": (63, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "Metal5.pin": (67, 2), "EXTBlock": (111, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2), "Vmim": (129, 0),
}

TRACK_W = 0.30      # Metal2 tracks and Metal3 columns
TRACK_PITCH = 0.60
PAD = 0.29          # metal around a 0.19 um via, 0.05 um on every side
VIA = 0.19
TOP_VIA = 0.42
GAP = 1.0           # between diffusion islands of one row
TIE_VIA_PITCH = 2.0


def snap(value):
    return round(value / 0.005) * 0.005


class Track:
    """A horizontal Metal2 track of one net, drawn over the span of its vias."""

    def __init__(self, net, y):
        self.net = net
        self.y = snap(y)
        self.xs = []


class Row:
    pass


def interleave(outer, drains):
    nets = [outer]
    for net in drains:
        nets += [net, outer]
    return nets


def island_width(fingers, length):
    return fingers * (length + 0.38) + 0.3    # the PCell's finger pitch is L + 0.38 um


def bottom_for(below):
    """Height from the top of the tie below a row to the row's active, past its gate tracks."""
    return 1.2 + TRACK_PITCH * (len(below) - 1) + 0.45


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.tracks = []
        self.columns = []

    # SHAPES
    def box(self, name, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        self.top.shapes(self.layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, name, x, y, size):
        x, y = snap(x), snap(y)
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, cut, lower, upper, x, y):
        self.square(cut, x, y, VIA)
        self.square(lower, x, y, PAD)
        self.square(upper, x, y, PAD)

    def via1(self, x, y):
        self.via("Via1", "Metal1", "Metal2", x, y)

    def via2(self, x, y):
        self.via("Via2", "Metal2", "Metal3", x, y)

    def via3(self, x, y):
        self.via("Via3", "Metal3", "Metal4", x, y)

    def via4(self, x, y):
        self.via("Via4", "Metal4", "Metal5", x, y)

    def topvia1(self, x, y):
        self.square("TopVia1", x, y, TOP_VIA)
        self.square("Metal5", x, y, TOP_VIA + 0.2)
        self.square("TopMetal1", x, y, TOP_VIA + 0.84)

    def stack(self, x, y, lower, upper):
        """Vias from Metal{lower} up to Metal{upper} at one point."""
        for level in range(lower, upper):
            (self.via1, self.via2, self.via3, self.via4)[level - 1](x, y)

    def label(self, net, pin_layer, x, y, size=TRACK_W):
        self.square(pin_layer, x, y, size)
        for name in (pin_layer, "TEXT"):
            self.top.shapes(self.layer[name]).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))

    # KIT DEVICES
    def place(self, name, params, x, y, rotation=0, mirror=False):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, snap(x), snap(y))))
        return cell

    def shapes_of(self, cell, name):
        found = []
        for shape in cell.shapes(self.layer[name]).each():
            if shape.is_box() or shape.is_polygon():
                found.append(shape.dbbox())
        return sorted(found, key=lambda b: (b.left, b.bottom))

    # TRACKS AND COLUMNS
    def new_track(self, net, y):
        track = Track(net, y)
        self.tracks.append(track)
        return track

    def column(self, net, x, stops):
        """Metal3 column at x, with a Via2 on each listed Metal2 track."""
        for track in stops:
            assert track.net == net, (net, track.net)
            track.xs.append(x)
            self.via2(x, track.y)
        ys = [track.y for track in stops]
        self.columns.append((net, x, min(ys), max(ys)))
        self.box("Metal3", x - TRACK_W / 2, min(ys) - 0.2, x + TRACK_W / 2, max(ys) + 0.2)

    @staticmethod
    def span(track):
        x0, x1 = min(track.xs) - 0.2, max(track.xs) + 0.2
        return x0, max(x1, x0 + 1.0)

    def draw_tracks(self):
        drawn = [track for track in self.tracks if track.xs]
        for i, track in enumerate(drawn):
            x0, x1 = self.span(track)
            for other in drawn[i + 1:]:
                o0, o1 = self.span(other)
                if other.net != track.net and abs(other.y - track.y) < TRACK_PITCH - 0.01 and x0 < o1 + 0.3 and o0 < x1 + 0.3:
                    raise SystemExit(f"tracks {track.net} and {other.net} collide at y {track.y}")
            self.box("Metal2", x0, track.y - TRACK_W / 2, x1, track.y + TRACK_W / 2)

    def check_columns(self):
        for i, (net, x, y0, y1) in enumerate(self.columns):
            for other, xo, yo0, yo1 in self.columns[i + 1:]:
                if other != net and abs(x - xo) < 0.8 and y0 < yo1 + 0.5 and yo0 < y1 + 0.5:
                    raise SystemExit(f"columns {net} and {other} collide at x {x}")

    def label_track(self, net, track, x=None):
        self.label(net, "Metal2.pin", track.xs[0] if x is None else x, track.y)

    # TIES
    def tie_track(self, net, x0, x1, y):
        track = self.new_track(net, y)
        for k in range(int((x1 - x0 - 1.0) / TIE_VIA_PITCH) + 1):
            x = x0 + 0.5 + k * TIE_VIA_PITCH
            self.via1(x, track.y)
            track.xs.append(x)
        return track

    def ptap_strip(self, x0, x1, y):
        self.place("ptap1", {"w": f"{x1 - x0:.3f}u", "l": "0.78u"}, x0, y)
        return self.tie_track("vss", x0, x1, y + 0.39)

    def ntap_strip(self, x0, x1, y, net="vdd"):
        # The kit's ntap1 must stay 1 um wide (NBL.a), so a long one is turned on its side.
        self.place("ntap1", {"w": "1u", "l": f"{x1 - x0:.3f}u"}, x1, y, rotation=1)
        return self.tie_track(net, x0, x1, y + 0.5)

    # ROWS OF FINGERS
    def levels(self, entries, height):
        """One track for each net; a tuple of nets shares one level, one net on each side of the axis."""
        found = {}
        for k, entry in enumerate(entries):
            for net in entry if isinstance(entry, tuple) else (entry,):
                found[net] = self.new_track(net, height(k))
        return found

    def mos_row(self, kind, islands, y0, below, above, gap=GAP, x=None, min_stripe=0.5):
        """Islands of (diffusion nets, gate nets, finger width, L), left to right, with the active bottom at y0.

        Gates are contacted below the active and reach the tracks of below (listed
        top down); diffusions reach the tracks of above (listed bottom up). The row
        is centred on x = 0 unless its left edge x is given. The PCell's source and
        drain stripes are told from its other Metal1 by their height, at least
        min_stripe um, which narrow fingers need lowered.
        """
        row = Row()
        widths = [island_width(len(gates), length) for _, gates, _, length in islands]
        if x is None:
            x = -(sum(widths) + gap * (len(islands) - 1)) / 2
        x = snap(x)
        row.below = self.levels(below, lambda k: y0 - 1.2 - TRACK_PITCH * k)
        height = max(width for _, _, width, _ in islands)
        row.above = self.levels(above, lambda k: y0 + height + 0.8 + TRACK_PITCH * k)
        row.x0 = x
        # one oxide marker over islands that stand close, so that their markers merge
        side, end = (0.27, 0.52) if kind == "n" else (0.62, 0.62)
        apart = gap > 2 * side + 0.86
        for (diffusions, gates, width, length), extent in zip(islands, widths):
            assert len(diffusions) == len(gates) + 1
            params = {"w": f"{width * len(gates):.4f}u", "l": f"{length}u", "ng": str(len(gates))}
            cell = self.place("nmosHV" if kind == "n" else "pmosHV", params, x, y0)
            stripes = [b for b in self.shapes_of(cell, "Metal1") if b.height() >= min_stripe]
            polys = self.shapes_of(cell, "GatPoly")
            assert len(stripes) == len(diffusions) and len(polys) == len(gates)
            for stripe, net in zip(stripes, diffusions):
                xc = x + stripe.center().x
                track = row.above[net]
                self.box("Metal1", xc - 0.08, y0 + stripe.top - 0.1, xc + 0.08, track.y)
                self.via1(xc, track.y)
                track.xs.append(xc)
            for poly, net in zip(polys, gates):
                xc = x + poly.center().x
                track = row.below[net]
                self.box("GatPoly", x + poly.left, y0 - 0.65, x + poly.right, y0 + poly.bottom + 0.05)
                self.square("Cont", xc, y0 - 0.5, 0.16)
                self.box("Metal1", xc - PAD / 2, y0 - 0.37, xc + PAD / 2, track.y)
                self.via1(xc, track.y)
                track.xs.append(xc)
            if apart:
                self.box("ThickGateOx", x - side, y0 - end, x + extent + side, y0 + height + end)
            x = snap(x + extent + gap)
        row.x1 = x - gap
        if not apart:
            self.box("ThickGateOx", row.x0 - side, y0 - end, row.x1 + side, y0 + height + end)
        row.top = max(t.y for t in row.above.values()) + 0.45
        return row

    # OUTPUT
    def write(self, path=None):
        path = path or os.path.join(ROOT, "build", "gds", f"{self.name}.gds")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        bbox = self.top.dbbox()
        print(f"{self.name} {bbox.width():.2f} x {bbox.height():.2f} um -> {path}")
        return path


# ISOLATION BOX
RING = 1.05          # the isolbox's n-well ring
RING_MIDDLE = 0.54   # centre of its contact ring, out from the inner edge


def isolation_box(draw, x0, y0, x1, y1):
    """The kit's isolbox (nBuLay, n-well ring and its contacts) around the p-well x0..x1, y0..y1.

    Returns the centre line of the ring's Metal1 as (left, bottom, right, top).
    """
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    params = {"l": f"{x1 - x0 + 2 * RING:.3f}u", "w": f"{y1 - y0 + 2 * RING:.3f}u", "cont_ring": "O"}
    cell = draw.layout.create_cell("isolbox", "SG13_dev", params)

    # The PCell's own pin and its text would name the ring's net in the
    # extraction, so only its drawn layers are copied into the top cell.
    shift = db.DCplxTrans(db.DVector(x0, y0))
    for index in draw.layout.layer_indexes():
        info = draw.layout.get_info(index)
        if info.datatype == 2 or (info.layer, info.datatype) == LAYERS["TEXT"]:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                draw.top.shapes(index).insert(shape.dpolygon.transformed(shift))
    draw.layout.delete_cell(cell.cell_index())
    return x0 - RING_MIDDLE, y0 - RING_MIDDLE, x1 + RING_MIDDLE, y1 + RING_MIDDLE

"""Draw int1 from the kit's PCells into a GDS."""

import argparse
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# wiring pitches
TRACK_PITCH = 0.45
CHANNEL_PITCH = 0.7
WIRE = 0.2
BUS_PITCH = 0.6
CUT = 0.19

# capacitor tiles: island strap beside the plate, then TopMetal1 spacing to the next plate
PLATE_MARGIN = 0.6
ISLAND_GAP = 0.25
ISLAND_WIDTH = 0.62
TILE_EXTRA_X = 3.36
TILE_EXTRA_Y = 1.51
TOP_EXIT_WIDTH = 1.64
CHANNEL_TRACK_PITCH = 1.0

# mos rows
DEVICE_GAP = 0.5
ROW_GAP = 1.0
ROW_WIDTH = 225.0

# summing nodes and outputs stay near the array on short tracks of their own, not on the buses
LOCAL_NETS = ("sp", "sn", "v1p", "v1n")

# matched pairs drawn as single fingers in ABBA order with a dummy at each end
MATCHED_ROWS = [
    ("xota.xcore.xm1", "xota.xcore.xm2"),
    ("xota.xcore.xml1", "xota.xcore.xml2"),
    ("xota.xcore.xmpc1", "xota.xcore.xmpc2"),
    ("xota.xcore.xmn1", "xota.xcore.xmn2"),
    ("xota.xcore.xmc1", "xota.xcore.xmc2"),
    ("xota.xcore.xmf1", "xota.xcore.xmf2"),
    ("xota.xcore.xmm1", "xota.xcore.xmm2"),
]

# capacitor array: columns of stacked units, each column one part and side, given as
# part:units:side:first_row. Every part's p and n columns share one centroid exactly, and no cint
# column stands beside the other side's cint. A ring of dummy units surrounds the array.
ARRAY_ROWS = 31
COLUMN_PITCH = 7.0
COLUMN_ORDER = (
    "cin:17:p:8 cint:31:p:0 cin:31:n:0 cint:31:p:0 cdamp_now:3:p:13 cint:20:p:5 cfb:25:p:4 cint:31:n:0 "
    "cin:30:p:0 cint:31:n:0 cdamp_late:21:p:6 cint:31:n:0 cdamp_late:19:n:6 cint:31:n:0 cfb:25:n:4 "
    "cdamp_now:8:n:10 cdamp_now:23:n:5 cdamp_now:28:p:2 cint:28:p:1 cfb:20:n:4 cint:31:p:0 "
    "cdamp_late:12:n:10 cint:26:n:2 cin:18:n:5 cint:22:n:4 cin:29:n:2 cint:31:n:0 cdamp_late:10:p:9 "
    "cint:31:p:0 cfb:20:p:4 cint:31:p:0 cin:31:p:0"
)
# the bottom dummy row sits lower, below the top-plate landings of the columns
RING_GAP = 3.6
EXIT_GAP = 0.24
EXIT_WIDTH = 0.3
CAP_PARTS = [
    ("cint", "xnet.xcip", "xnet.xcin"),
    ("cin", "xnet.xsinp", "xnet.xsinn"),
    ("cfb", "xnet.xsfbp", "xnet.xsfbn"),
    ("cdamp_now", "xnet.xsdnp", "xnet.xsdnn"),
    ("cdamp_late", "xnet.xsdlp", "xnet.xsdln"),
]


def nm(value):
    return int(round(value * 200)) * 5


def number(text):
    """A SPICE length in um."""
    scale = {"u": 1.0, "n": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


# netlist

def read_subckts(paths):
    subckts = {}
    for path in paths:
        current = None
        for raw in path.read_text().splitlines():
            words = raw.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "items": []}
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words if "=" in word)
                current["items"].append((words[0], plain[:-1], plain[-1], params))
    return subckts


def flatten(subckts, name, nets, prefix, devices):
    subckt = subckts[name]
    mapping = dict(zip(subckt["ports"], nets))
    for instance, pins, model, params in subckt["items"]:
        local = [mapping.get(pin, prefix + pin) for pin in pins]
        if model in subckts:
            flatten(subckts, model, local, prefix + instance + ".", devices)
        elif model != "cparasitic":
            devices[prefix + instance] = {"model": model, "nets": local, "params": params}
    return devices


class Mos:
    def __init__(self, name, model, nets, w, l, fingers):
        self.name = name
        self.kind = "pmos" if model.endswith("pmos") else "nmos"
        self.drain, self.gate, self.source, self.bulk = nets
        self.w = w
        self.l = l
        self.fingers = fingers

    def singles(self):
        return [
            Mos(f"{self.name}.{index}", self.kind, [self.drain, self.gate, self.source, self.bulk],
                self.w / self.fingers, self.l, 1)
            for index in range(self.fingers)
        ]


def mos_devices(devices):
    result = {}
    for name, device in devices.items():
        if device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            params = device["params"]
            result[name] = Mos(name, device["model"], device["nets"], number(params["w"]),
                               number(params["l"]), int(params.get("ng", "1")))
    return result


def unit_counts():
    counts = {}
    side = None
    for line in (ROOT / "ip/ladder_caps.txt").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("unit.int1."):
            counts[words[0][len("unit.int1."):]] = int(words[1])
        if line.startswith("# int1 drawn as"):
            side = float(line.split()[4])
    return side, counts


# drawing

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("int1")
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.cells = {}
        self.tracks = {}
        self.ranks = {}

    # summing side, rails, inner nets, driven plates and outputs, inputs and phases
    def order(self, net):
        return self.ranks.get(net, 2), net

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.top.shapes(self.layers[layer]).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            text = {key: str(value) for key, value in params.items()}
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", text)
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(nm(x), nm(y)))))

    def shapes_of(self, cell, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        boxes = {(box.left, box.bottom, box.right, box.top)
                 for box in (shape.bbox() for shape in cell.shapes(index).each())}
        return sorted(boxes)

    # vertical M2 strap from a via1 at y_from to the M3 track at y_to
    def strap(self, x, y_from, y_to):
        low, high = min(y_from, y_to), max(y_from, y_to)
        self.box("Metal2", x - WIRE / 2, low - 0.145, x + WIRE / 2, high + 0.145)
        self.square("Via2", x, y_to, CUT)

    def via1(self, x, y):
        self.square("Metal1", x, y, 0.31)
        self.square("Via1", x, y, CUT)

    # M3 to M5 stack onto a plate or island
    def drop(self, x, y):
        self.square("Via3", x, y, CUT)
        self.square("Metal4", x, y, 0.38)
        self.square("Via4", x, y, CUT)

    def track(self, net, y, x):
        self.tracks.setdefault((net, round(y, 3)), []).append(x)


# capacitor array

def column_plan(counts):
    """Columns as (part, side, units, first row), checked against the unit counts."""
    columns = []
    for word in COLUMN_ORDER.split():
        part, units, side, first = word.split(":")
        if int(first) + int(units) > ARRAY_ROWS:
            raise ValueError(f"{word} does not fit in {ARRAY_ROWS} rows")
        columns.append((part, "pn".index(side), int(units), int(first)))
    for part, _, _ in CAP_PARTS:
        for side in (0, 1):
            drawn = sum(units for name, own, units, _ in columns if name == part and own == side)
            if drawn != counts[part]:
                raise ValueError(f"{part} side {side}: the column order holds {drawn} units, not {counts[part]}")
    return columns


def check_centroids(columns):
    """The p and n units of every part have exactly one centroid, and the two cints never touch."""
    sums = {}
    for index, (part, side, units, first) in enumerate(columns):
        total = sums.setdefault((part, side), [0, 0])
        total[0] += units * index
        total[1] += sum(range(first, first + units))
    for part, _, _ in CAP_PARTS:
        if sums[(part, 0)] != sums[(part, 1)]:
            raise ValueError(f"{part}: p and n centroids differ, {sums[(part, 0)]} against {sums[(part, 1)]}")
    for index, (left, right) in enumerate(zip(columns, columns[1:])):
        if left[0] == right[0] == "cint" and left[1] != right[1]:
            raise ValueError(f"columns {index} and {index + 1} put cint beside the other side's cint")


def draw_column(canvas, side, x, places, top, bottom, exit_y, flip=False):
    """Stacked units joined by one Metal5 strip below and one TopMetal1 strip above.

    Both plates leave on Metal5 wires in the gaps beside the column, the bottom plate at the
    left and the top plate at the right after a TopVia1 landing under the column, so they pass
    the bottom dummy row without crossing a plate. A flipped column leaves the other way round.
    """
    def box(layer, x0, y0, x1, y1):
        if flip:
            x0, x1 = 2 * x + side - x0, 2 * x + side - x1
        canvas.box(layer, x0, y0, x1, y1)

    def mirrored(value):
        return 2 * x + side - value if flip else value

    unit = canvas.pcell("cmim", w=f"{side}u", l=f"{side}u")
    for y in places:
        canvas.place(unit, x, y)
    low, high = places[0], places[-1] + side
    box("Metal5", x - PLATE_MARGIN, low - PLATE_MARGIN, x + side + PLATE_MARGIN, high + PLATE_MARGIN)
    box("TopMetal1", x + 0.155, low + 0.155, x + side - 0.155, high - 0.155)

    # bottom plate out at the left
    left_x = x - PLATE_MARGIN - EXIT_GAP - EXIT_WIDTH / 2
    box("Metal5", left_x - EXIT_WIDTH / 2, exit_y - 0.2, left_x + EXIT_WIDTH / 2, low - 0.2)
    box("Metal5", left_x - EXIT_WIDTH / 2, low - PLATE_MARGIN, x, low - 0.2)

    # top plate down through TopVia1 onto a Metal5 landing, then out at the right
    top_x = x + side - 0.155 - TOP_EXIT_WIDTH / 2
    right_x = x + side + PLATE_MARGIN + EXIT_GAP + EXIT_WIDTH / 2
    box("TopMetal1", top_x - TOP_EXIT_WIDTH / 2, low - 2.0, top_x + TOP_EXIT_WIDTH / 2, low + 0.155)
    canvas.square("TopVia1", mirrored(top_x), low - 1.3, 0.42)
    box("Metal5", top_x - ISLAND_WIDTH / 2, low - 1.7, right_x + EXIT_WIDTH / 2, low - 0.9)
    box("Metal5", right_x - EXIT_WIDTH / 2, exit_y - 0.2, right_x + EXIT_WIDTH / 2, low - 0.9)

    drops = []
    for net, drop_x in ((bottom, mirrored(left_x)), (top, mirrored(right_x))):
        canvas.square("Metal5", drop_x, exit_y, 0.4)
        canvas.square("Via4", drop_x, exit_y, CUT)
        canvas.square("Metal4", drop_x, exit_y, 0.38)
        drops.append((net, drop_x, exit_y))
    return drops


def draw_cap_array(canvas, devices, side, counts, y0):
    columns = column_plan(counts)
    check_centroids(columns)
    nets = {}
    for name, positive, negative in CAP_PARTS:
        nets[(name, 0)] = devices[positive]["nets"]
        nets[(name, 1)] = devices[negative]["nets"]

    # channel tracks below the array: top plates and bottom plates in separate groups with vss
    # between them, so no part gains plate-to-plate capacitance that cint lacks. The summing
    # nodes sit between vss and a free slot that keeps their outputs off cint's wiring.
    tops = [[nets[(name, side)][0] for name, _, _ in CAP_PARTS] for side in (0, 1)]
    bottoms = [[nets[(name, side)][1] for name, _, _ in CAP_PARTS] for side in (0, 1)]
    order = (tops[0][1:] + ["vss", tops[0][0], "", bottoms[0][0], "vss"] + bottoms[0][1:] + ["vss"]
             + bottoms[1][:0:-1] + ["vss", bottoms[1][0], "", tops[1][0], "vss"] + tops[1][:0:-1])
    first_track = y0 + (len(order) - 1) * CHANNEL_TRACK_PITCH
    tracks = {}
    for index, net in enumerate(order):
        track_y = first_track - index * CHANNEL_TRACK_PITCH
        tracks.setdefault(net, track_y)
        if net == "vss":
            canvas.track(net, track_y, 0.0)

    # rows: the bottom dummy row, the array, the top dummy row
    pitch_y = side + TILE_EXTRA_Y
    exit_y = first_track + 1.0
    ring_low = exit_y + 2.2
    array_y = ring_low + side + RING_GAP
    ring_high = array_y + ARRAY_ROWS * pitch_y
    count = len(columns) + 2
    left = PLATE_MARGIN
    right = PLATE_MARGIN + (count - 1) * COLUMN_PITCH + side
    unit = canvas.pcell("cmim", w=f"{side}u", l=f"{side}u")

    # dummy ring: end columns on their own strips, the top row on one Metal5 and one TopMetal1
    # strip, the bottom row on plates of its own tied up to one TopMetal1 strip
    canvas.box("Metal5", left - PLATE_MARGIN, ring_high - PLATE_MARGIN, right + PLATE_MARGIN,
               ring_high + side + PLATE_MARGIN)
    canvas.box("TopMetal1", left + 0.155, ring_high + 0.155, right - 0.155, ring_high + side - 0.155)
    canvas.box("TopMetal1", left + 0.155, ring_low - 1.7, right - 0.155, ring_low + side - 0.155)
    for index in range(1, count - 1):
        x = PLATE_MARGIN + index * COLUMN_PITCH
        canvas.place(unit, x, ring_high)
        canvas.place(unit, x, ring_low)
        canvas.box("Metal5", x - PLATE_MARGIN, ring_low - 1.4, x + side + PLATE_MARGIN, ring_low + side + PLATE_MARGIN)
        canvas.square("TopVia1", x + side / 2, ring_low - 1.0, 0.42)

    # a column after one of the same part and side turns round, so the two top plates share a gap;
    # a top plate beside its own part's bottom plate adds to the part what cint lacks
    plan = [("dummy", 0, None, None)] + columns + [("dummy", 0, None, None)]
    flips = [False] * len(plan)
    for index in range(1, len(plan) - 1):
        if plan[index + 1][:2] == plan[index][:2] and not flips[index]:
            flips[index + 1] = True
    for index, (part, own, units, first) in enumerate(plan):
        x = PLATE_MARGIN + index * COLUMN_PITCH
        if part == "dummy":
            top, bottom = "vss", "vss"
            places = [ring_low] + [array_y + row * pitch_y for row in range(ARRAY_ROWS + 1)]
        else:
            top, bottom = nets[(part, own)]
            places = [array_y + row * pitch_y for row in range(first, first + units)]
        for net, drop_x, drop_y in draw_column(canvas, side, x, places, top, bottom, exit_y, flips[index]):
            canvas.box("Metal4", drop_x - WIRE / 2, tracks[net] - 0.145, drop_x + WIRE / 2, drop_y)
            canvas.square("Via3", drop_x, tracks[net], CUT)
            canvas.track(net, tracks[net], drop_x)
    return right + PLATE_MARGIN + 1.2, ring_high + side + PLATE_MARGIN


def island_gap(side):
    # Metal5 beside a plate wider than 5 um over a run above 10 um keeps 0.6 um
    return 0.6 if side + 2 * PLATE_MARGIN > 10 else ISLAND_GAP


def tile_pitch(side):
    return side + TILE_EXTRA_X + island_gap(side) - ISLAND_GAP + 0.05


def cap_tile(canvas, side, x, y, top_net, bottom_net, row_tracks):
    canvas.place(canvas.pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)
    island = x + side + PLATE_MARGIN + island_gap(side)
    middle = y + side / 2
    canvas.box("Metal5", island, y - PLATE_MARGIN, island + ISLAND_WIDTH, y + side + PLATE_MARGIN)
    via_x = island + ISLAND_WIDTH / 2
    canvas.square("TopVia1", via_x, middle, 0.42)
    canvas.box("TopMetal1", x + side / 2, middle - 0.82, via_x + 0.63, middle + 0.82)
    plate_x = x + side / 2
    canvas.drop(plate_x, row_tracks[bottom_net])
    canvas.track(bottom_net, row_tracks[bottom_net], plate_x)
    canvas.drop(via_x, row_tracks[top_net])
    canvas.track(top_net, row_tracks[top_net], via_x)


def row_track_positions(canvas, x, y, side, tops, bottoms):
    """Bottom-plate tracks low, top-plate tracks high, with vss tracks around and between them.

    A summing-node track beside an output track over the whole row couples them by hundreds
    of fF across the array, so the two groups never sit side by side.
    """
    if len(tops) > 4 or len(bottoms) > 4:
        raise ValueError("a capacitor row holds at most two parts of both sides")
    first = y - PLATE_MARGIN + 0.15
    slots = ["vss", *sorted(bottoms), "vss", *sorted(tops), "vss"]
    pitch = min(1.5, (side + 2 * PLATE_MARGIN - 0.3) / (len(slots) - 1))
    if pitch < TRACK_PITCH:
        raise ValueError(f"{len(slots)} tracks do not fit under a {side} um unit")
    positions = {}
    for index, net in enumerate(slots):
        track_y = first + index * pitch
        positions.setdefault(net, track_y)
        canvas.track(net, track_y, x)
    return positions


def draw_cap_row(canvas, devices, names, side, x_right, y0):
    pitch_x = tile_pitch(side)
    x0 = x_right - len(names) * pitch_x
    tops = {devices[name]["nets"][0] for name in names}
    bottoms = {devices[name]["nets"][1] for name in names}
    tracks = row_track_positions(canvas, x0, y0, side, tops, bottoms)
    for index, name in enumerate(names):
        top, bottom = devices[name]["nets"]
        cap_tile(canvas, side, x0 + index * pitch_x, y0, top, bottom, tracks)
    return y0 + side + TILE_EXTRA_Y


# mos rows

def draw_mos(canvas, device, x, y):
    """Place one PCell with its gate pads; return the S/D and gate terminals as (net, x, y)."""
    cell = canvas.pcell(device.kind, w=f"{device.w:.3f}u", l=f"{device.l:.3f}u", ng=device.fingers)
    canvas.place(cell, x, y)
    dbu = 0.001
    stripes = sorted({(box[0] + box[2]) / 2 * dbu for box in canvas.shapes_of(cell, "Metal1")})
    gates = sorted({(box[0] + box[2]) / 2 * dbu for box in canvas.shapes_of(cell, "GatPoly")})
    finger = device.w / device.fingers
    sd = []
    for index, stripe in enumerate(stripes):
        net = device.source if index % 2 == 0 else device.drain
        canvas.via1(x + stripe, y + 0.155)
        sd.append((net, x + stripe, y + 0.155))
    pads = []
    pad_y = y + finger + 0.36
    for gate in gates:
        canvas.box("GatPoly", x + gate - 0.18, y + finger + 0.1, x + gate + 0.18, pad_y + 0.18)
        canvas.square("Cont", x + gate, pad_y, 0.16)
        canvas.via1(x + gate, pad_y)
        pads.append((device.gate, x + gate, pad_y))
    activ = canvas.shapes_of(cell, "Activ")
    width = max(box[2] for box in activ) * dbu
    return width, sd, pads


def dummy_of(device, rail):
    return Mos(device.name + ".dummy", device.kind, [rail, rail, rail, rail], device.w, device.l, 1)


def matched_rows(first, second, rail):
    """ABBA single fingers with a dummy at each end; a long pair takes two rows, the second BAAB."""
    a, b = first.singles(), second.singles()
    if len(a) != len(b) or len(a) % 2:
        raise ValueError(f"{first.name} and {second.name} need equal, even finger counts")
    width = len(a) * 2 * (first.l + 0.38 + 0.44 + DEVICE_GAP)
    halves = [(a, b)] if width <= ROW_WIDTH or len(a) % 4 else [(a[::2], b[::2]), (b[1::2], a[1::2])]
    rows = []
    for left, right in halves:
        order = [dummy_of(a[0], rail)]
        for index in range(0, len(left), 2):
            order += [left[index], right[index], right[index + 1], left[index + 1]]
        rows.append(order + [dummy_of(a[0], rail)])
    return rows


def device_width(canvas, device):
    cell = canvas.pcell(device.kind, w=f"{device.w:.3f}u", l=f"{device.l:.3f}u", ng=device.fingers)
    return max(box[2] for box in canvas.shapes_of(cell, "Activ")) * 0.001


def draw_mos_row(canvas, devices, kind, rail, x_right, y0):
    """One row ending at x_right: S/D tracks below, the tap, the devices, gate tracks above."""
    x0 = x_right - 2.0 - sum(device_width(canvas, device) + DEVICE_GAP for device in devices)
    # summing nodes take the tracks nearest the devices, where their straps cross the fewest tracks
    sd_nets = sorted({net for device in devices for net in (device.source, device.drain)} | {rail},
                     key=lambda net: (net in LOCAL_NETS[:2], canvas.order(net)))
    gate_nets = sorted({device.gate for device in devices}, key=canvas.order)
    for device in devices:
        if device.kind != kind or device.bulk != rail:
            raise ValueError(f"{device.name} does not belong in a {kind} row on {rail}")
    sd_tracks = {net: y0 + 0.3 + index * CHANNEL_PITCH for index, net in enumerate(sd_nets)}
    tap_y = y0 + 0.3 + len(sd_nets) * CHANNEL_PITCH + 0.2
    tap_height = 1.0 if kind == "pmos" else 0.3
    device_y = tap_y + tap_height + (0.7 if kind == "pmos" else 0.6)
    tallest = max(device.w / device.fingers for device in devices)
    gate_y0 = device_y + tallest + 1.0
    gate_tracks = {net: gate_y0 + 0.3 + index * CHANNEL_PITCH for index, net in enumerate(gate_nets)}
    top = gate_y0 + 0.3 + len(gate_nets) * CHANNEL_PITCH + 0.2

    x = x0 + 1.2
    for device in devices:
        width, sd, pads = draw_mos(canvas, device, x, device_y)
        for net, px, py in sd:
            canvas.strap(px, py, sd_tracks[net])
            canvas.track(net, sd_tracks[net], px)
        for net, px, py in pads:
            canvas.strap(px, py, gate_tracks[net])
            canvas.track(net, gate_tracks[net], px)
        x += width + DEVICE_GAP
    x_end = x - DEVICE_GAP + 0.8

    span = x_end - x0
    if kind == "pmos":
        canvas.place(canvas.pcell("ntap1", w=f"{span:.2f}u", l="1u"), x0, tap_y)
        canvas.box("NWell", x0 - 0.3, tap_y - 0.3, x_end + 0.3, device_y + tallest + 0.31)
        canvas.box("pSD", x0 + 1.0, device_y - 0.3, x_end - 0.6, device_y + tallest + 0.3)
    else:
        canvas.place(canvas.pcell("ptap1", w=f"{span:.2f}u", l="0.3u"), x0, tap_y)
    tap_via = tap_y + tap_height / 2
    for tap_x in (x0 + 0.45, x_end - 0.45):
        canvas.via1(tap_x, tap_via)
        canvas.strap(tap_x, tap_via, sd_tracks[rail])
        canvas.track(rail, sd_tracks[rail], tap_x)
    return x_end, top


def plan_rows(mos, netlist_order):
    """Matched pairs first, then every other device, packed first-fit into rows of its own well."""
    rows = []

    def add(devices, kind, rail):
        width = sum(device.fingers * (device.l + 0.38) + 0.44 + DEVICE_GAP for device in devices)
        group = devices[0].name.startswith("xnet.")
        for row in rows:
            fits = row["width"] + width <= ROW_WIDTH
            if (row["kind"], row["rail"], row["group"]) == (kind, rail, group) and fits:
                row["devices"] += devices
                row["width"] += width
                return
        rows.append({"kind": kind, "rail": rail, "group": group, "devices": list(devices), "width": width})

    used = set()
    for first, second in MATCHED_ROWS:
        a, b = mos[first], mos[second]
        for order in matched_rows(a, b, a.bulk):
            add(order, a.kind, a.bulk)
        used |= {first, second}
    rest = [mos[name] for name in netlist_order if name in mos and name not in used]
    rest.sort(key=lambda device: (device.name.startswith("xnet."), device.l < 0.2))
    for device in rest:
        add([device], device.kind, device.bulk)

    # rows holding the network's switches sit next to the array, the input pair below them, then
    # the rows on the outputs
    def nearness(row):
        if any(device.name.startswith("xnet.") for device in row["devices"]):
            return 3
        nets = {net for device in row["devices"] for net in (device.source, device.drain, device.gate)}
        if nets & {"sp", "sn"}:
            return 2
        return 1 if nets & set(LOCAL_NETS) else 0

    rows.sort(key=nearness)
    return [(row["kind"], row["rail"], row["devices"]) for row in rows]


# buses and labels

def metal4_boxes(canvas):
    index = canvas.layers["Metal4"]
    return [(box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)
            for box in (shape.bbox() for shape in canvas.top.shapes(index).each())]


def draw_local(canvas, net):
    """Tracks of one net joined by a Metal4 riser, each track only as long as it needs to be."""
    rows = sorted(canvas.tracks.items())
    own = [(y, min(xs), max(xs)) for (name, y), xs in rows if name == net]
    low = min(y for y, _, _ in own)
    high = max(y for y, _, _ in own)
    narrow = [(x1 - x0, x0, x1) for _, x0, x1 in own]
    left = max(x0 for _, x0, _ in narrow)
    right = min(x1 for _, _, x1 in narrow)
    if left > right:
        _, left, right = min(narrow)
    middle = (left + right) / 2
    blocked = [box for box in metal4_boxes(canvas) if box[1] < high + 0.5 and box[3] > low - 0.5]
    for step in range(4000):
        x = middle + (step // 2) * 0.05 * (1 if step % 2 else -1)
        if all(x + WIRE / 2 + 0.3 < box[0] or x - WIRE / 2 - 0.3 > box[2] for box in blocked):
            break
    else:
        raise ValueError(f"no free Metal4 column for {net}")
    for y, x0, x1 in own:
        canvas.box("Metal3", min(x0, x) - 0.145, y - WIRE / 2, max(x1, x) + 0.145, y + WIRE / 2)
        canvas.square("Via3", x, y, CUT)
    canvas.box("Metal4", x - WIRE / 2, low - 0.145, x + WIRE / 2, high + 0.145)
    for key in [key for key in canvas.tracks if key[0] == net]:
        del canvas.tracks[key]
    return x, high


def draw_buses(canvas, x0, ports):
    for net in LOCAL_NETS:
        x, high = draw_local(canvas, net)
        if net in ports:
            text = db.Text(net, db.Trans(db.Point(nm(x), nm(high))))
            canvas.top.shapes(canvas.layers["Metal4.text"]).insert(text)
    ports = [net for net in ports if net not in LOCAL_NETS]
    nets = sorted({net for net, _ in canvas.tracks} | set(ports), key=canvas.order)
    bus_x = {net: x0 + index * BUS_PITCH for index, net in enumerate(nets)}
    spans = {}
    for (net, y), xs in canvas.tracks.items():
        x_left = min(xs)
        canvas.box("Metal3", x_left - 0.145, y - WIRE / 2, bus_x[net] + 0.145, y + WIRE / 2)
        canvas.square("Via3", bus_x[net], y, CUT)
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    for net in nets:
        low, high = spans.get(net, (0.0, 2.0))
        high = max(high, low + 0.8)
        canvas.box("Metal4", bus_x[net] - WIRE / 2, low - 0.145, bus_x[net] + WIRE / 2, high + 0.145)
        if net in ports:
            text = db.Text(net, db.Trans(db.Point(nm(bus_x[net]), nm(high))))
            canvas.top.shapes(canvas.layers["Metal4.text"]).insert(text)
    return x0 + len(nets) * BUS_PITCH


def build(output):
    subckts = read_subckts([ROOT / "ip/int1.spice", ROOT / "ip/ota.spice"])
    ports = subckts["int1"]["ports"]
    devices = flatten(subckts, "int1", ports, "", {})
    side, counts = unit_counts()
    canvas = Canvas()
    for name, device in devices.items():
        if device["model"] == "cap_cmim" and name.startswith("xnet."):
            canvas.ranks[device["nets"][0]] = 0
            canvas.ranks[device["nets"][1]] = 3
    canvas.ranks.update({net: 1 for net in ("vss", "vdd", "vref", "vcmi")})
    for net in ports:
        canvas.ranks.setdefault(net, 4)

    # cmfb capacitors at the bottom, then the mos rows read from the netlists as they stand, then
    # the ladder's array
    right = PLATE_MARGIN + (len(COLUMN_ORDER.split()) + 2) * COLUMN_PITCH
    cmfb = [name for name, device in devices.items()
            if device["model"] == "cap_cmim" and name.startswith("xota.")]
    cmfb_side = number(devices[cmfb[0]]["params"]["w"])
    y = draw_cap_row(canvas, devices, cmfb, cmfb_side, right, PLATE_MARGIN) + ROW_GAP
    mos = mos_devices(devices)
    for kind, rail, row in plan_rows(mos, list(devices)):
        _, y = draw_mos_row(canvas, row, kind, rail, right, y)
        y += ROW_GAP
    array_right, _ = draw_cap_array(canvas, devices, side, counts, y + 1.0)
    right = max(right, array_right)

    draw_buses(canvas, right + 2.0, ports)
    output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(output))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/layout/int1.gds"))
    args = parser.parse_args()
    build(pathlib.Path(args.out))


if __name__ == "__main__":
    main()

"""Draw int1 from the kit's PCells into a GDS."""

import argparse
import collections
import functools
import itertools
import math
import os
import pathlib
import random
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

# capacitor array: columns of units, one part and side each, stacked from the bottom or the top row
# and filled with dummy units to the array's height; a ring of dummy units surrounds the array
PLAN_SEED = 1
# a place kept for another part between the two columns of a cint couple
KEPT = ("kept", None, 0)
# the dummy rows of the ring stand off, beyond the top-plate landings of the columns
RING_GAP = 3.6
TOP_SPACE = 1.64
EXIT_GAP = 0.24
EXIT_WIDTH = 0.3
# between the two exit wires of a gap
COLUMN_SPACE = 0.67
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


def unit_counts(table):
    counts = {}
    side = None
    for line in table.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("unit.int1."):
            counts[words[0][len("unit.int1."):]] = int(words[1])
        if line.startswith("# int1 drawn as"):
            side = float(line.split()[4])
    missing = [part for part, _, _ in CAP_PARTS if part not in counts]
    if side is None or missing:
        raise ValueError(f"{table}: no unit side or no count for {', '.join(missing) or 'the unit'}")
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

def stacks(units, rows):
    """Column heights for one side of a part, at most rows each, fewest columns first."""
    found = []
    least = math.ceil(units / rows)
    for count in range(least, least + 3):
        whole, extra = divmod(units, count)
        shapes = [(whole + 1,) * extra + (whole,) * (count - extra)]
        rest = units - rows * (count - 1)
        if 0 < rest <= rows:
            shapes.append((rows,) * (count - 1) + (rest,))
        rest = units - rows * (count - 2)
        if count > 2 and rest % 2 == 0 and 0 < rest // 2 <= rows:
            shapes.append((rows,) * (count - 2) + (rest // 2,) * 2)
        for shape in shapes:
            shape = tuple(sorted(shape, reverse=True))
            if shape[0] <= rows and shape not in found:
                found.append(shape)
    return found


@functools.lru_cache(maxsize=None)
def couples(part, shape, reach):
    """Couples (part, height, gap) of a p column and an n column gap places apart (p to the right
    when positive), whose gaps weighted by height add up to zero, so p and n share one centroid.

    The couples of cint leave out its commonest height, whose columns take the places left over.
    """
    least = 2 if part == "cint" else 1
    classes = collections.Counter(shape)
    if part == "cint":
        main = max(classes, key=lambda height: (classes[height], height))
        if any(count % 2 for height, count in classes.items() if height != main):
            return None
        return tuple((part, height, sign * least) for height, count in classes.items() if height != main
                     for _ in range(count // 2) for sign in (1, -1))
    found, single = [], []
    for height, count in classes.items():
        found += [(part, height, sign * least) for _ in range(count // 2) for sign in (1, -1)]
        if count % 2:
            single.append(height)
    if not single:
        return tuple(found)
    if len(single) > 2:
        return None
    if len(single) == 1:
        height = single[0]
        if classes[height] < 3:
            return None
        found.remove((part, height, least))
        found.remove((part, height, -least))
        return tuple(found + [(part, height, least), (part, height, least), (part, height, -2 * least)])
    best = None
    steps = [gap for gap in range(-reach, reach + 1) if abs(gap) >= least]
    for gaps in itertools.product(steps, repeat=len(single)):
        if sum(height * gap for height, gap in zip(single, gaps)) == 0:
            size = max(abs(gap) for gap in gaps)
            if best is None or size < best[0]:
                best = (size, gaps)
    if best is None:
        return None
    return tuple(found + [(part, height, gap) for height, gap in zip(single, best[1])])


def spread(shares):
    """Part of every place along a row, each part spread evenly."""
    total = sum(shares.values())
    placed = dict.fromkeys(shares, 0)
    order = []
    for slot in range(total):
        part = max(shares, key=lambda name: (shares[name] * (slot + 0.5) / total - placed[name], shares[name]))
        placed[part] += 1
        order.append(part)
    return order


def cint_sides(slots, places, count):
    """Sides of cint's commonest height at places, count each way with equal moments.

    Neighbouring cint columns share a side, so runs of places take one side each.
    """
    runs = []
    for x in places:
        if runs and runs[-1][-1] == x - 1:
            runs[-1].append(x)
        else:
            runs.append([x])
    total = sum(places)
    if total % 2:
        return None
    allowed = []
    for run in runs:
        sides = {slots[x][1] for x in (run[0] - 1, run[-1] + 1)
                 if 0 <= x < len(slots) and slots[x] and slots[x][0] == "cint"}
        if len(sides) > 1:
            return None
        allowed.append(sides or {0, 1})

    # reachable (p count, p moment) after each run, with the step that reached it
    states = [{(0, 0): None}]
    for run, sides in zip(runs, allowed):
        following = {}
        for number, moment in states[-1]:
            for side in sides:
                key = (number + len(run), moment + sum(run)) if side == 0 else (number, moment)
                if key[0] <= count and key not in following:
                    following[key] = ((number, moment), side)
        states.append(following)
    key = (count, total // 2)
    if key not in states[-1]:
        return None
    sides = []
    for index in range(len(runs), 0, -1):
        key, side = states[index][key]
        sides.append(side)
    return {x: side for run, side in zip(runs, reversed(sides)) for x in run}


def arrange(shapes, rng, budget=30000, branch=24):
    """Columns in order as (part, side, height), or None when the search gives up.

    Couples are placed by a depth-first search near the places an even spread gives their part,
    then cint's commonest height takes the places left over. A dummy column goes in where the
    places left over could not split into two halves of equal moment.
    """
    units = {part: sum(shape) for part, shape in shapes.items()}
    total = sum(2 * len(shape) for shape in shapes.values())
    items = []
    for part, shape in shapes.items():
        found = couples(part, shape, total // 2)
        if found is None:
            return None
        items += found
    shares = {part: 2 * len(shape) for part, shape in shapes.items()}
    if (total * (total - 1) // 2 - sum(abs(gap) for _, _, gap in items)) % 2:
        items.append(("dummy", 0, 0))
        shares["dummy"] = 1
        units["dummy"] = 1
        total += 1
    middle = (total - 1) / 2
    main = collections.Counter(shapes["cint"]).most_common(1)[0][0]

    pattern = spread(shares)
    aims = []
    for part in shares:
        own = [x for x, name in enumerate(pattern) if name == part]
        mine = [item for item in items if item[0] == part]
        rng.shuffle(mine)
        for index, item in enumerate(mine):
            pick = own[index * len(own) // len(mine):][:2]
            aims.append((item, sum(pick) / len(pick)))
    # cint couples go first and keep the places between their columns for other parts
    aims.sort(key=lambda entry: (entry[0][0] != "cint", -abs(entry[0][2]), rng.random()))

    slots = [None] * total
    left = collections.Counter(part for part, _, _ in items)
    offset = collections.Counter()
    nodes = [0]

    def clash(x, part, side):
        return part == "cint" and any(0 <= y < total and slots[y] and slots[y][0] == "cint"
                                      and slots[y][1] != side for y in (x - 1, x + 1))

    def free(x):
        return slots[x] is None or slots[x] == KEPT

    def finish():
        if KEPT in slots:
            return None
        sides = cint_sides(slots, [x for x in range(total) if slots[x] is None], shapes["cint"].count(main))
        if sides is None:
            return None
        result = slots[:]
        for x, side in sides.items():
            result[x] = ("cint", side, main)
        moment = sum(height * x for x, (part, side, height) in enumerate(result) if part == "cint" and side == 0)
        return result if abs(moment / units["cint"] - middle) <= 1 else None

    def search(index):
        nodes[0] += 1
        if nodes[0] > budget:
            return None
        if index == len(aims):
            return finish()
        (part, height, gap), aim = aims[index]
        width = abs(gap)
        options = []
        for x in range(total - width):
            if part == "cint":
                if slots[x] or slots[x + width] or any(slots[y] for y in range(x + 1, x + width)):
                    continue
            elif not (free(x) and free(x + width)):
                continue
            p, n = (x + width, x) if gap > 0 else (x, x + width)
            if clash(p, part, 0) or clash(n, part, 1):
                continue
            after = offset[part] + height * (x + width / 2 - middle)
            if left[part] == 1 and abs(after) > units[part]:
                continue
            kept = (slots[p] == KEPT) + (slots[n] == KEPT)
            options.append((abs(x + width / 2 - aim) - 4 * kept + rng.random(), p, n, after))
        options.sort()
        for _, p, n, after in options[:branch]:
            before = slots[p], slots[n], offset[part]
            slots[n] = (part, 1, height)
            slots[p] = (part, 0, height)
            kept = [y for y in range(min(p, n) + 1, max(p, n)) if part == "cint"]
            for y in kept:
                slots[y] = KEPT
            offset[part] = after
            left[part] -= 1
            found = search(index + 1)
            if found:
                return found
            for y in kept:
                slots[y] = None
            slots[p], slots[n], offset[part] = before
            left[part] += 1
        return None

    return search(0)


def moments(columns, rows):
    """Each part's p and n units times their place across, and times twice their rise in rows."""
    found = collections.defaultdict(lambda: [[0, 0], [0, 0]])
    for x, (part, own, height, top) in enumerate(columns):
        if part != "dummy":
            found[part][own][0] += height * x
            found[part][own][1] += height * (rows - height) * (1 if top else -1)
    return found


def centroids(columns, counts, rows, side):
    """Offset of each part's p centroid from the array's middle, across and up, in um."""
    middle = (len(columns) - 1) / 2
    return {part: ((across / counts[part] - middle) * column_pitch(side), up / 2 / counts[part] * row_pitch(side))
            for part, ((across, up), _) in moments(columns, rows).items()}


def check_plan(columns, counts, rows, side):
    """The p and n units of every part share one centroid within a column pitch of the middle in
    both directions, and no cint column stands beside the other side's cint."""
    for index, (left, right) in enumerate(zip(columns, columns[1:])):
        if left[0] == right[0] == "cint" and left[1] != right[1]:
            raise ValueError(f"columns {index} and {index + 1} put cint beside the other side's cint")
    heights = collections.defaultdict(lambda: [[], []])
    for part, own, height, _ in columns:
        if part != "dummy":
            heights[part][own].append(height)
            if height > rows:
                raise ValueError(f"{part}: a column of {height} units in {rows} rows")
    sums = moments(columns, rows)
    for part, _, _ in CAP_PARTS:
        if sorted(heights[part][0]) != sorted(heights[part][1]) or sum(heights[part][0]) != counts[part]:
            raise ValueError(f"{part}: p and n columns differ or miss units")
    offsets = centroids(columns, counts, rows, side)
    for part, _, _ in CAP_PARTS:
        (across_p, up_p), (across_n, up_n) = sums[part]
        if across_p != across_n:
            raise ValueError(f"{part}: p and n centroids differ across the array")
        if up_p != up_n:
            raise ValueError(f"{part}: p and n centroids differ up the array")
        across, up = offsets[part]
        if abs(across) > column_pitch(side) + 1e-9:
            raise ValueError(f"{part}: centroid {across:+.2f} um across, more than a column pitch from the middle")
        if abs(up) > column_pitch(side) + 1e-9:
            raise ValueError(f"{part}: centroid {up:+.2f} um up, more than a column pitch from the middle")


def lift(height, rows, top):
    """Rows from the array's middle up to the middle of a column stacked from the top or bottom row."""
    return (rows - height) / 2 * (1 if top else -1)


@functools.lru_cache(maxsize=None)
def stack_ends(part, shape, rows):
    """Columns of each height stacked from the top row, and the centroid's rise in rows.

    cint stays on the bottom row with the summing-node exits, which the input pair sits next to.
    """
    classes = sorted(collections.Counter(shape).items())
    choices = [[0] for _ in classes] if part == "cint" else [range(count + 1) for _, count in classes]
    best = None
    for tops in itertools.product(*choices):
        rise = sum(height * (top * lift(height, rows, True) + (count - top) * lift(height, rows, False))
                   for (height, count), top in zip(classes, tops)) / sum(shape)
        if best is None or abs(rise) < abs(best[1]):
            best = (dict(zip((height for height, _ in classes), tops)), rise)
    return best


def assign_ends(columns, rows):
    """Columns as (part, side, height, top), the top-stacked ones spread along each part's columns.

    p and n take the same ends height for height, so they keep one centroid up the array too.
    """
    shapes = collections.defaultdict(list)
    for part, own, height in columns:
        if part != "dummy" and own == 0:
            shapes[part].append(height)
    seen = collections.Counter()
    result = []
    for part, own, height in columns:
        if part == "dummy":
            result.append((part, own, height, False))
            continue
        shape = tuple(sorted(shapes[part], reverse=True))
        tops, _ = stack_ends(part, shape, rows)
        count = shape.count(height)
        index = seen[(part, own, height)]
        seen[(part, own, height)] += 1
        result.append((part, own, height, (index + 1) * tops[height] // count > index * tops[height] // count))
    return result


def column_plan(counts, side, width_goal, height_below):
    """Rows of the array and its columns, for the smallest cell.

    The mos rows below the array are width_goal wide and height_below high. Each part side
    takes the fewest columns whose centroid can come within a column pitch of the middle up the
    array, and of those the heights that bring it nearest.
    """
    pitch = column_pitch(side)
    reach_up = pitch / row_pitch(side)
    plans = []
    for rows in range(4, 400):
        options = {part: sorted((shape for shape in stacks(count, rows) if couples(part, shape, 20) is not None
                                 and abs(stack_ends(part, shape, rows)[1]) <= reach_up),
                                key=lambda shape: (len(shape), abs(stack_ends(part, shape, rows)[1])))
                   for part, count in counts.items()}
        if not all(options.values()):
            continue
        # a part whose couples need more reach than the array gives takes its next heights
        shapes = {part: found[0] for part, found in options.items()}
        for _ in range(10):
            reach = sum(len(shape) for shape in shapes.values())
            short = [part for part, shape in shapes.items() if couples(part, shape, reach) is None]
            if not short:
                break
            for part in short:
                later = options[part][options[part].index(shapes[part]) + 1:]
                shapes[part] = later[0] if later else shapes[part]
        else:
            continue
        width = (2 * sum(len(shape) for shape in shapes.values()) + 3) * pitch
        raised = sum(1 for part, shape in shapes.items() if any(stack_ends(part, shape, rows)[0].values()))
        tracks = 5 * len(CAP_PARTS) + 2 + (4 * raised + 3.2 if raised else 0)
        height = (rows + 2) * row_pitch(side) + 2 * ring_gap(side) + tracks * CHANNEL_TRACK_PITCH
        plans.append((max(width, width_goal) * (height + height_below), rows, shapes))
    for _, rows, shapes in sorted(plans, key=lambda plan: plan[:2])[:6]:
        for seed in range(PLAN_SEED, PLAN_SEED + 4):
            columns = arrange(shapes, random.Random(seed))
            if columns:
                columns = assign_ends(columns, rows)
                check_plan(columns, counts, rows, side)
                return rows, columns
    raise ValueError("no column plan meets the centroid rules")


@functools.lru_cache(maxsize=None)
def top_plate(side):
    """Left and right edge of the unit PCell's TopMetal1, which follows its Vmim array and
    can even pass the MIM edge, so the strips over a column take the PCell's own edges."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    box = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["TopMetal1"]))).bbox()
    return box.left * 0.001, box.right * 0.001


def ring_gap(side):
    """Room below the array for the top-plate landings, a TopMetal1 space above the bottom row."""
    return max(RING_GAP, 2.0 + TOP_SPACE + top_plate(side)[1] - side)


def metal5_space(side):
    # Metal5 beside a plate strip wider than 10 um over a run above 10 um keeps 0.6 um
    return 0.6 if side + 2 * PLATE_MARGIN > 10 else EXIT_GAP


def column_pitch(side):
    """Plate strip, then the two exit wires of a gap, each a wide-metal space from its strip."""
    low, high = top_plate(side)
    return max(side + 2 * PLATE_MARGIN + 2 * (metal5_space(side) + EXIT_WIDTH) + COLUMN_SPACE, high - low + TOP_SPACE)


def row_pitch(side):
    """Unit pitch in a column, with the wide-metal and TopMetal1 spaces between a column and its
    dummy fill."""
    low, high = top_plate(side)
    return max(side + max(TILE_EXTRA_Y, 2 * PLATE_MARGIN + metal5_space(side) + 0.07), high - low + TOP_SPACE)


def draw_column(canvas, side, x, places, top, bottom, exit_y, flip=False, mirror=None):
    """Stacked units joined by one Metal5 strip below and one TopMetal1 strip above.

    Both plates leave on Metal5 wires in the gaps beside the column, the bottom plate at the
    left and the top plate at the right after a TopVia1 landing under the column, so they pass
    the bottom dummy row without crossing a plate. A flipped column leaves the other way round.
    Places and exit_y are given as for a column on the bottom row. With mirror, the column is
    drawn reflected to y = mirror - y, stacked from the top row and leaving upwards.
    """
    def point(px, py):
        if flip:
            px = 2 * x + side - px
        if mirror is not None:
            py = mirror - py
        return px, py

    def box(layer, x0, y0, x1, y1):
        canvas.box(layer, *point(x0, y0), *point(x1, y1))

    def square(layer, px, py, size):
        canvas.square(layer, *point(px, py), size)

    unit = canvas.pcell("cmim", w=f"{side}u", l=f"{side}u")
    for y in places:
        canvas.place(unit, x, y if mirror is None else mirror - y - side)
    low, high = places[0], places[-1] + side
    edge, far = top_plate(side)
    box("Metal5", x - PLATE_MARGIN, low - PLATE_MARGIN, x + side + PLATE_MARGIN, high + PLATE_MARGIN)
    box("TopMetal1", x + edge, low + edge, x + far, high - side + far)

    # bottom plate out at the left
    left_x = x - PLATE_MARGIN - metal5_space(side) - EXIT_WIDTH / 2
    box("Metal5", left_x - EXIT_WIDTH / 2, exit_y - 0.2, left_x + EXIT_WIDTH / 2, low - 0.2)
    box("Metal5", left_x - EXIT_WIDTH / 2, low - PLATE_MARGIN, x, low - 0.2)

    # top plate down through TopVia1 onto a Metal5 landing, then out at the right
    top_x = x + far - TOP_EXIT_WIDTH / 2
    right_x = x + side + PLATE_MARGIN + metal5_space(side) + EXIT_WIDTH / 2
    box("TopMetal1", top_x - TOP_EXIT_WIDTH / 2, low - 2.0, top_x + TOP_EXIT_WIDTH / 2, low + edge)
    square("TopVia1", top_x, low - 1.3, 0.42)
    box("Metal5", top_x - ISLAND_WIDTH / 2, low - 1.7, right_x + EXIT_WIDTH / 2, low - 0.9)
    box("Metal5", right_x - EXIT_WIDTH / 2, exit_y - 0.2, right_x + EXIT_WIDTH / 2, low - 0.9)

    drops = []
    for net, drop_x in ((bottom, left_x), (top, right_x)):
        for layer, size in (("Metal5", 0.4), ("Via4", CUT), ("Metal4", 0.38)):
            square(layer, drop_x, exit_y, size)
        drops.append((net, *point(drop_x, exit_y)))
    return drops


def channel_order(nets, parts):
    """Tracks of a channel from the array outwards, for the parts whose columns leave into it.

    Top plates and bottom plates go in separate groups with vss between them, so no part gains
    plate-to-plate capacitance that cint lacks. The summing nodes sit between vss and a free slot
    that keeps their outputs off cint's wiring.
    """
    tops = [[nets[(name, side)][0] for name in parts] for side in (0, 1)]
    bottoms = [[nets[(name, side)][1] for name in parts] for side in (0, 1)]
    if parts[0] != "cint":
        return tops[0] + ["vss"] + bottoms[0] + ["vss"] + bottoms[1][::-1] + ["vss"] + tops[1][::-1]
    return (tops[0][1:] + ["vss", tops[0][0], "", bottoms[0][0], "vss"] + bottoms[0][1:] + ["vss"]
            + bottoms[1][:0:-1] + ["vss", bottoms[1][0], "", tops[1][0], "vss"] + tops[1][:0:-1])


def draw_cap_array(canvas, devices, side, rows, columns, y0):
    """Draw the array above its channel at y0; return its right edge, top and unit count.

    The array is symmetric about its middle row. Columns stacked from the top row are drawn as
    reflections of bottom-row columns and leave into a second channel above the array.
    """
    nets = {}
    for name, positive, negative in CAP_PARTS:
        nets[(name, 0)] = devices[positive]["nets"]
        nets[(name, 1)] = devices[negative]["nets"]
    names = [name for name, _, _ in CAP_PARTS]
    raised = [name for name in names if any(part == name and top for part, _, _, top in columns)]
    lowered = [name for name in names if name == "cint" or any(part == name and not top for part, _, _, top in columns)]

    # rows: the bottom channel, the bottom dummy row, the array, the top dummy row, the top channel
    bottom_order = channel_order(nets, lowered)
    first_track = y0 + (len(bottom_order) - 1) * CHANNEL_TRACK_PITCH
    pitch_x = column_pitch(side)
    pitch_y = row_pitch(side)
    exit_y = first_track + 1.0
    ring_low = exit_y + 2.2
    array_y = ring_low + side + ring_gap(side)
    mirror = 2 * array_y + (rows - 1) * pitch_y + side
    ring_high = mirror - ring_low - side
    channels = [[(net, first_track - index * CHANNEL_TRACK_PITCH) for index, net in enumerate(bottom_order)],
                [(net, mirror - exit_y + 1.0 + index * CHANNEL_TRACK_PITCH)
                 for index, net in enumerate(channel_order(nets, raised) if raised else [])]]
    tracks = [{}, {}]
    for channel, found in zip(tracks, channels):
        for net, track_y in found:
            channel.setdefault(net, track_y)
            if net == "vss":
                canvas.track(net, track_y, 0.0)
    top_edge = max([ring_high + side + 1.7] + list(tracks[1].values()))

    plan = [("dummy", 0, 0, False)] + columns + [("dummy", 0, 0, False)]
    left = PLATE_MARGIN
    right = PLATE_MARGIN + (len(plan) - 1) * pitch_x + side
    unit = canvas.pcell("cmim", w=f"{side}u", l=f"{side}u")
    edge, far = top_plate(side)
    placed = 0

    # dummy rows of the ring on plates of their own, tied to one TopMetal1 strip each
    canvas.box("TopMetal1", left + edge, ring_low - 1.7, right - side + far, ring_low + far)
    canvas.box("TopMetal1", left + edge, ring_high + edge, right - side + far, ring_high + side + 1.7)
    for index, (part, _, _, _) in enumerate(plan):
        if part == "dummy":
            continue
        x = PLATE_MARGIN + index * pitch_x
        canvas.place(unit, x, ring_high)
        canvas.place(unit, x, ring_low)
        placed += 2
        canvas.box("Metal5", x - PLATE_MARGIN, ring_low - 1.4, x + side + PLATE_MARGIN, ring_low + side + PLATE_MARGIN)
        canvas.square("TopVia1", x + side / 2, ring_low - 1.0, 0.42)
        canvas.box("Metal5", x - PLATE_MARGIN, ring_high - PLATE_MARGIN, x + side + PLATE_MARGIN,
                   ring_high + side + 1.4)
        canvas.square("TopVia1", x + side / 2, ring_high + side + 1.0, 0.42)

    # a column after one of the same part and side turns round, so the two top plates share a gap;
    # a top plate beside its own part's bottom plate adds to the part what cint lacks
    flips = [False] * len(plan)
    for index in range(1, len(plan) - 1):
        if plan[index + 1][:2] == plan[index][:2] and not flips[index]:
            flips[index + 1] = True
    for index, (part, own, height, top_row) in enumerate(plan):
        x = PLATE_MARGIN + index * pitch_x
        if part == "dummy":
            top, bottom = "vss", "vss"
            places = [ring_low] + [array_y + row * pitch_y for row in range(rows)] + [ring_high]
        else:
            top, bottom = nets[(part, own)]
            places = [array_y + row * pitch_y for row in range(height)]
        placed += len(places)
        reflect = mirror if top_row else None
        for net, drop_x, drop_y in draw_column(canvas, side, x, places, top, bottom, exit_y, flips[index], reflect):
            track_y = tracks[top_row][net]
            low, high = (track_y - 0.145, drop_y) if track_y < drop_y else (drop_y, track_y + 0.145)
            canvas.box("Metal4", drop_x - WIRE / 2, low, drop_x + WIRE / 2, high)
            canvas.square("Via3", drop_x, track_y, CUT)
            canvas.track(net, track_y, drop_x)

        # dummy units up to the far dummy row, on strips that join its plates
        if part != "dummy" and height < rows:
            fill = array_y + height * pitch_y
            for row in range(height, rows):
                y = array_y + row * pitch_y
                canvas.place(unit, x, mirror - y - side if top_row else y)
            placed += rows - height
            strips = (("Metal5", x - PLATE_MARGIN, fill - PLATE_MARGIN, x + side + PLATE_MARGIN, ring_high),
                      ("TopMetal1", x + edge, fill + edge, x + far, ring_high + edge))
            for layer, x0, y_from, x1, y_to in strips:
                if top_row:
                    y_from, y_to = mirror - y_from, mirror - y_to
                canvas.box(layer, x0, y_from, x1, y_to)
    return right + PLATE_MARGIN + 1.2, top_edge, placed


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
    # pads narrow to keep the poly space where short fingers stand close
    pads = []
    pad_y = y + finger + 0.36
    pad = min([0.36] + [math.floor((right - left - 0.18) * 100 + 1e-6) / 100 for left, right in zip(gates, gates[1:])])
    for gate in gates:
        canvas.box("GatPoly", x + gate - pad / 2, y + finger + 0.1, x + gate + pad / 2, pad_y + 0.18)
        canvas.square("Cont", x + gate, pad_y, 0.16)
        canvas.via1(x + gate, pad_y)
        pads.append((device.gate, x + gate, pad_y))
    activ = canvas.shapes_of(cell, "Activ")
    width = max(box[2] for box in activ) * dbu
    return width, sd, pads


def dummy_of(device, rail):
    return Mos(device.name + ".dummy", device.kind, [rail, rail, rail, rail], device.w, device.l, 1)


def matched_rows(first, second, rail):
    """ABBA single fingers with a dummy at each end; a long pair takes two rows, the second BAAB.

    An odd finger count leaves one finger of each, which stands in the middle of the row as AB
    (BA in a second row), so the centroids differ by a finger pitch over the count at most.
    """
    a, b = first.singles(), second.singles()
    if len(a) != len(b):
        raise ValueError(f"{first.name} and {second.name} need equal finger counts")
    width = len(a) * 2 * (first.l + 0.38 + 0.44 + DEVICE_GAP)
    halves = [(a, b)] if width <= ROW_WIDTH or len(a) < 4 else [(a[::2], b[::2]), (b[1::2], a[1::2])]
    rows = []
    for left, right in halves:
        groups = [[left[index], right[index], right[index + 1], left[index + 1]]
                  for index in range(0, len(left) - 1, 2)]
        if len(left) % 2:
            groups.insert(len(groups) // 2, [left[-1], right[-1]])
        rows.append([dummy_of(a[0], rail)] + [device for group in groups for device in group] + [dummy_of(a[0], rail)])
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


def row_height(devices):
    """Height of a mos row as draw_mos_row draws it, near enough to size the array."""
    sd_nets = {net for device in devices for net in (device.source, device.drain)} | {devices[0].bulk}
    gate_nets = {device.gate for device in devices}
    tallest = max(device.w / device.fingers for device in devices)
    return (len(sd_nets) + len(gate_nets)) * CHANNEL_PITCH + tallest + 4.0


def plan_rows(mos, netlist_order):
    """Matched pairs first, then every other device, packed first-fit into rows of its own well."""
    rows = []

    def add(devices, kind, rail):
        width = sum(device.fingers * (device.l + 0.38) + 0.44 + DEVICE_GAP for device in devices)
        group = "ota"
        if devices[0].name.startswith("xnet."):
            summing = {devices[0].source, devices[0].drain} & set(LOCAL_NETS[:2])
            group = "summing" if summing else "network"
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

    # the input pair sits next to the array's summing-node exits, the summing-node switches right
    # below it, then the network's other switches and the rows on the outputs
    def nearness(row):
        if row["group"] == "summing":
            return 3
        if row["group"] == "network":
            return 2
        gates = {device.gate for device in row["devices"]}
        if gates & set(LOCAL_NETS[:2]):
            return 4
        nets = {net for device in row["devices"] for net in (device.source, device.drain, device.gate)}
        return 1 if nets & set(LOCAL_NETS) else 0

    rows.sort(key=nearness)
    return [(row["kind"], row["rail"], row["devices"], row["width"]) for row in rows]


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


def build(output, table):
    subckts = read_subckts([ROOT / "ip/int1.spice", ROOT / "ip/ota.spice"])
    ports = subckts["int1"]["ports"]
    devices = flatten(subckts, "int1", ports, "", {})
    side, counts = unit_counts(table)
    canvas = Canvas()
    for name, device in devices.items():
        if device["model"] == "cap_cmim" and name.startswith("xnet."):
            canvas.ranks[device["nets"][0]] = 0
            canvas.ranks[device["nets"][1]] = 3
    canvas.ranks.update({net: 1 for net in ("vss", "vdd", "vref", "vcmi")})
    for net in ports:
        canvas.ranks.setdefault(net, 4)

    # the array sized for the smallest cell over the mos rows, which all end at its right edge
    rows = plan_rows(mos_devices(devices), list(devices))
    cmfb = [name for name, device in devices.items()
            if device["model"] == "cap_cmim" and name.startswith("xota.")]
    cmfb_side = number(devices[cmfb[0]]["params"]["w"])
    below = cmfb_side + 2 * TILE_EXTRA_Y + sum(row_height(row) + ROW_GAP for _, _, row, _ in rows)
    array_rows, columns = column_plan(counts, side, max(width for *_, width in rows), below)
    right = PLATE_MARGIN + (len(columns) + 2) * column_pitch(side)

    # cmfb capacitors at the bottom, then the mos rows read from the netlists as they stand, then
    # the ladder's array
    y = draw_cap_row(canvas, devices, cmfb, cmfb_side, right, PLATE_MARGIN) + ROW_GAP
    for kind, rail, row, _ in rows:
        _, y = draw_mos_row(canvas, row, kind, rail, right, y)
        y += ROW_GAP
    array_right, _, placed = draw_cap_array(canvas, devices, side, array_rows, columns, y + 1.0)
    right = max(right, array_right)

    draw_buses(canvas, right + 2.0, ports)
    output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(output))
    report(canvas, side, counts, array_rows, columns, placed, [number(devices[name]["params"]["w"]) for name in cmfb])


def report(canvas, side, counts, rows, columns, placed, cmfb_sides):
    """Print the column plan, and the drawn area against the MIM plates."""
    print(f"array: {rows} rows, {len(columns) + 2} columns of {side:g} um units")
    offsets = centroids(columns, counts, rows, side)
    for part, _, _ in CAP_PARTS:
        own = [(height, top) for name, side_, height, top in columns if name == part and side_ == 0]
        heights = " ".join(f"{height}{'t' if top else 'b'}" for height, top in sorted(own, reverse=True))
        across, up = offsets[part]
        print(f"  {part:10s} {len(own)} columns a side ({heights}), centroid {across:+.2f} um across, "
              f"{up:+.2f} um up from the middle")
    bbox = canvas.top.dbbox()
    active = 2 * sum(counts.values()) * side ** 2
    cmfb = sum(value ** 2 for value in cmfb_sides)
    cell = bbox.width() * bbox.height()
    print(f"cell {bbox.width():.1f} x {bbox.height():.1f} um = {cell:.0f} um2; MIM plates {active + cmfb:.0f} um2 "
          f"({100 * (active + cmfb) / cell:.1f} %: ladder {active:.0f}, cmfb {cmfb:.0f}), "
          f"dummy plates {(placed - 2 * sum(counts.values())) * side ** 2:.0f} um2")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/layout/int1.gds"))
    parser.add_argument("--caps", default=str(ROOT / "ip/ladder_caps.txt"),
                        help="capacitor table whose int1 unit side and counts are drawn")
    args = parser.parse_args()
    build(pathlib.Path(args.out), pathlib.Path(args.caps))


if __name__ == "__main__":
    main()

"""Latch-up distance (LU.b) and wide-metal spacing measured on a drawn cell."""

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass

import klayout.db as db

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
}

LU_B_MAX_UM = 20.0

# the disc that grows the ties has this many vertices on its circle, so a distance
# reads at most 0.03 % high
DISC_VERTICES = 128


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layers: tuple
    width_um: float
    run_um: float
    space_um: float


SPACING_RULES = (
    SpacingRule("m1_e", ("metal1",), 0.3, 1.0, 0.22),
    SpacingRule("m1_f", ("metal1",), 10.0, 10.0, 0.6),
    SpacingRule("mn_e", ("metal2", "metal3", "metal4", "metal5"), 0.39, 1.0, 0.24),
    SpacingRule("mn_f", ("metal2", "metal3", "metal4", "metal5"), 10.0, 10.0, 0.6),
    SpacingRule("tm2_br", ("topmetal2",), 5.0, 50.0, 5.0),
)

# spaces are looked for up to this far beyond the required one
SEARCH_UM = 10.0


class RuleError(Exception):
    pass


def kit_layers(pdk_root=None):
    """Layer and datatype of each name in LAYER_NAMES, from the kit's layer properties."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map can't be read")
    path = os.path.join(pdk_root, LAYER_PROPERTIES)
    if not os.path.isfile(path):
        raise RuleError(f"{path}: the kit's layer properties are missing")

    sources = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and match:
            sources[name.strip()] = (int(match.group(1)), int(match.group(2)))

    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise RuleError(f"{path}: no layer {name}")
        layers[key] = sources[name]
    return layers


def load_cell(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: can't be read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path}: no cell {cell_name}")
    return layout, cell


def regions(layout, cell, layers):
    found = {}
    for key, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        found[key] = region
    return found


def disc(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / DISC_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / DISC_VERTICES)))
        for k in range(DISC_VERTICES)
    ]
    return db.Polygon(points)


def covered(area, ties, radius):
    if radius <= 0:
        return (area - ties).is_empty()
    return (area - ties.minkowski_sum(disc(radius))).is_empty()


def lu_b_worst(shapes, dbu):
    """Largest distance from any point of N+ Activ outside NWell to the nearest ptap, in um.

    None when there is no N+ Activ outside NWell, inf when there is no ptap.
    """
    if shapes["activ"].is_empty():
        raise RuleError("no Activ, so LU.b can't be measured")

    # the kit's PCells draw no nSD, so N+ is Activ without pSD, as in the kit's own deck
    substrate = shapes["nwell"] + shapes["pwell_block"]
    n_plus = shapes["activ"] - shapes["psd"] - shapes["nsd_block"] - substrate
    ties = (shapes["activ"] & shapes["psd"]) - substrate
    if n_plus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    # bisect on the growth of the ties, in database units
    extent = n_plus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(extent.width(), extent.height())) + 1
    if covered(n_plus, ties, low):
        return 0.0
    while high - low > 1:
        middle = (low + high) // 2
        if covered(n_plus, ties, middle):
            high = middle
        else:
            low = middle
    return high * dbu


def wide_parts(metal, width):
    half = width // 2
    return metal.sized(-half).sized(half)


def smallest_space(metal, width, run, limit):
    """Smallest space under limit beside the parts of metal wider than width, over a run above run."""
    wide = wide_parts(metal, width)
    if wide.is_empty():
        return None
    # shielding is off because the wide parts lie on the metal's own edges and would hide every
    # space; the smallest space is never a shielded one
    pairs = metal.separation_check(wide, limit, False, db.Metrics.Projection, None, run + 1, None, False)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) if distances else None


def spacing_worst(shapes, rule, dbu):
    """Worst margin of a spacing rule in um over its layers, None when nothing is within reach."""
    width = round(rule.width_um / dbu)
    run = round(rule.run_um / dbu)
    space = round(rule.space_um / dbu)
    limit = space + round(SEARCH_UM / dbu)

    margins = []
    for layer in rule.layers:
        smallest = smallest_space(shapes[layer], width, run, limit)
        if smallest is not None:
            margins.append(smallest - space)
    return min(margins) * dbu if margins else None


def measure(path, cell_name, layers=None):
    """Rule name to (figure line, passed) for the cell, in printing order."""
    layers = layers or kit_layers()
    layout, cell = load_cell(path, cell_name)
    shapes = regions(layout, cell, layers)
    dbu = layout.dbu
    results = {}

    try:
        worst = lu_b_worst(shapes, dbu)
        if worst is None:
            results["lu_b"] = ("lu_b_worst_um = none (no N+ Activ outside NWell)", True)
        else:
            results["lu_b"] = (f"lu_b_worst_um = {worst:.3f}", worst <= LU_B_MAX_UM)
    except RuleError as error:
        results["lu_b"] = (f"lu_b_worst_um = error ({error})", False)

    metals = {layer for rule in SPACING_RULES for layer in rule.layers}
    if all(shapes[layer].is_empty() for layer in metals):
        for rule in SPACING_RULES:
            results[rule.name] = (f"{rule.name}_worst_margin_um = error "
                                  "(no Metal1 to Metal5 or TopMetal2, so the spacing can't be measured)",
                                  False)
        return results

    for rule in SPACING_RULES:
        worst = spacing_worst(shapes, rule, dbu)
        if worst is None:
            line = (f"{rule.name}_worst_margin_um = none (no space under {rule.space_um + SEARCH_UM:g} um "
                    f"beside a line wider than {rule.width_um:g} um over a run above {rule.run_um:g} um)")
            results[rule.name] = (line, True)
        else:
            results[rule.name] = (f"{rule.name}_worst_margin_um = {worst:.3f}", worst >= 0)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m layout.rules",
        description="LU.b and wide-metal spacing of one cell of an SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    options = parser.parse_args(argv)

    try:
        results = measure(options.gds, options.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        print("rules: ERROR")
        return 2

    for line, _ in results.values():
        print(line)
    errors = [name for name, (line, _) in results.items() if " = error" in line]
    failed = [name for name, (_, passed) in results.items() if not passed and name not in errors]
    if errors:
        print(f"rules: ERROR ({', '.join(errors)} can't be measured)")
        return 2
    if failed:
        print(f"rules: FAIL ({', '.join(failed)})")
        return 1
    print("rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

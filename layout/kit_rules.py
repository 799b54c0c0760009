#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kit_rules.py  latch-up tie distance and wide-metal spacing
# ----------------------------------------------------------------------------
# Run: $PYTHON_EXE layout/kit_rules.py GDS TOPCELL

import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
# Values are the specification's. The kit's deck reads the same numbers from
# its rule-value file, and the run stops if the two ever disagree.

LU_B_RULE   = "LU.b"
LU_B_KEY    = "LU_b"
LU_B_LIMIT  = 20.0

# id pattern, figure, layers, space, width, run, kit keys, search
SPACING_RULES = [
    ("M1.e",   "metal1_wide_space_min_um",          ["Metal1"],
     0.22, 0.30, 1.0,  ("M1_e", "M1_e_w", "M1_e_cr"),        2.0),
    ("M1.f",   "metal1_very_wide_space_min_um",     ["Metal1"],
     0.60, 10.0, 10.0, ("M1_f", "M1_f_w", "M1_f_cr"),        2.0),
    ("M{}.e",  "metal2_5_wide_space_min_um",        ["Metal2", "Metal3", "Metal4", "Metal5"],
     0.24, 0.39, 1.0,  ("Mn_e", "Mn_e_w", "Mn_e_cr"),        2.0),
    ("M{}.f",  "metal2_5_very_wide_space_min_um",   ["Metal2", "Metal3", "Metal4", "Metal5"],
     0.60, 10.0, 10.0, ("Mn_f", "Mn_f_w", "Mn_f_cr"),        2.0),
    ("TM2.bR", "topmetal2_wide_space_min_um",       ["TopMetal2"],
     5.00, 5.0,  50.0, ("TM2_bR", "TM2_bR_w", "TM2_bR_cr"),  20.0),
]

LAYER_NAMES = {
    "Activ":       "Activ.drawing",
    "pSD":         "pSD.drawing",
    "nSDblock":    "nSD.block",
    "NWell":       "NWell.drawing",
    "PWellblock":  "PWell.block",
    "DigiSub":     "DigiSub.drawing",
    "Cont":        "Cont.drawing",
    "Metal1":      "Metal1.drawing",
    "Metal2":      "Metal2.drawing",
    "Metal3":      "Metal3.drawing",
    "Metal4":      "Metal4.drawing",
    "Metal5":      "Metal5.drawing",
    "TopMetal2":   "TopMetal2.drawing",
    "IND":         "IND.drawing",
}

KIT_LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
KIT_RULE_VALUES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Polygon standing in for a circle when growing ties. Its vertices lie on the
# circle, so a distance can only come out high, by at most 7.5e-5 of itself.
CIRCLE_VERTICES = 256

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

def read_layer_table(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise InputError(f"cannot read layer table {path}: {error}")

    table = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name is None or source is None:
            continue
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if match:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))

    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in table:
            raise InputError(f"layer table {path} has no {name}")
        layers[key] = table[name]
    return layers


def check_rule_values(path):
    try:
        with open(path) as handle:
            values = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise InputError(f"cannot read kit rule values {path}: {error}")

    expected = {LU_B_KEY: LU_B_LIMIT}
    for rule in SPACING_RULES:
        space, width, run, keys = rule[3], rule[4], rule[5], rule[6]
        expected.update(zip(keys, (space, width, run)))

    for key, value in expected.items():
        try:
            kit_value = float(values[key])
        except (KeyError, TypeError, ValueError):
            raise InputError(f"kit rule values {path} have no usable {key}")
        if abs(kit_value - value) > 1e-9:
            raise InputError(f"kit value {key} = {kit_value} differs from {value} used here")


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read_layout(path, top_name):
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise InputError(f"cannot open GDS {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise InputError(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read GDS {path}: {error}")

    top = layout.cell(top_name)
    if top is None:
        raise InputError(f"GDS {path} has no cell {top_name}")
    if top.is_empty() or top.bbox().empty():
        raise InputError(f"cell {top_name} in {path} holds no shapes")
    return layout, top


def flat_region(layout, top, number):
    index = layout.find_layer(number[0], number[1])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def micron(value, dbu):
    return f"{value * dbu:.3f}"


def place(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


# ----------------------------------------------------------------------------
# LU.b  distance from every part of N+ to a tie
# ----------------------------------------------------------------------------
# Derivations follow the kit's deck: nactiv is Activ without pSD or nSD.block,
# and pwell is everything outside NWell, PWell.block and the DigiSub border.
# The deck flags an N+ area only when no part of it comes within 20 um
# (not_interacting), so a long strip with one end near a tie passes there.
# Here the farthest part of each area counts. A tie must carry a contact
# under Metal1, which the deck does not ask.

# Region.minkowski_sum is slow on a tie ring with a hole, so the circle is
# swept along each edge instead. The union is the same.
def grown(region, radius):
    if radius <= 0:
        return region.dup()
    step = 2 * math.pi / CIRCLE_VERTICES
    circle = db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                         for k in range(CIRCLE_VERTICES)])
    result = region.dup()
    for polygon in region.each():
        for edge in polygon.each_edge():
            result.insert(circle.minkowski_sum(edge, False))
    return result.merged()


# Smallest radius in dbu at which the grown ties cover the area, found by
# bisection, and the box of what is still uncovered one dbu below it.
def farthest_part(area, ties):
    area_box = area.bbox()
    corners = [area_box.p1, area_box.p2, db.Point(area_box.left, area_box.top), db.Point(area_box.right, area_box.bottom)]

    # Bound from one vertex of each tie, then keep only ties that can be nearest
    bound = None
    for tie in ties.each():
        anchor = next(tie.each_point_hull())
        reach = max(corner.distance(anchor) for corner in corners)
        bound = reach if bound is None else min(bound, reach)
    high = int(math.ceil(bound / math.cos(math.pi / CIRCLE_VERTICES))) + 2
    near = ties.interacting(db.Region(area_box.enlarged(high, high)))

    if area.not_(near).is_empty():
        return 0, None
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if area.not_(grown(near, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high, area.not_(grown(near, low)).bbox()


def check_latchup(layout, top, layers):
    dbu = layout.dbu
    activ       = flat_region(layout, top, layers["Activ"])
    psd         = flat_region(layout, top, layers["pSD"])
    nsd_block   = flat_region(layout, top, layers["nSDblock"])
    nwell       = flat_region(layout, top, layers["NWell"])
    pwell_block = flat_region(layout, top, layers["PWellblock"])
    digisub     = flat_region(layout, top, layers["DigiSub"])
    cont        = flat_region(layout, top, layers["Cont"])
    metal1      = flat_region(layout, top, layers["Metal1"])

    digisub_border = digisub.not_(digisub.sized(-1))
    no_pwell = nwell + pwell_block + digisub_border
    n_plus = activ.not_(psd + nsd_block).not_(no_pwell)
    p_plus = (activ & psd).not_(no_pwell)
    ties = p_plus.interacting(cont & metal1).merged()

    figures, violations = [], []
    areas = list(n_plus.each())
    figures.append(("lu_b_n_plus_area_count", str(len(areas))))
    figures.append(("lu_b_tie_count", str(ties.count())))

    if not areas:
        figures.append(("lu_b_worst_um", "none  (no N+ Activ outside NWell)"))
        return figures, violations
    if ties.is_empty():
        figures.append(("lu_b_worst_um", "none  (N+ Activ but no contacted substrate tie)"))
        for polygon in areas:
            violations.append(f"{LU_B_RULE}  N+ area at {place(polygon.bbox(), dbu)} has no contacted substrate tie")
        return figures, violations

    limit = round(LU_B_LIMIT / dbu)
    worst = 0
    for polygon in areas:
        distance, spot = farthest_part(db.Region(polygon), ties)
        worst = max(worst, distance)
        if distance > limit:
            violations.append(f"{LU_B_RULE}  N+ area at {place(polygon.bbox(), dbu)}: part at {place(spot, dbu)} "
                              f"is {micron(distance, dbu)} um from a substrate tie, limit {LU_B_LIMIT:g} um")
    figures.append(("lu_b_worst_um", micron(worst, dbu)))
    return figures, violations


# ----------------------------------------------------------------------------
# M1.e, M1.f, Mn.e, Mn.f, TM2.bR  space beside a wide line
# ----------------------------------------------------------------------------
# As in the kit's deck, the wide part is the line opened by half the width
# limit, and only neighbours whose parallel run exceeds the run limit count.
# The deck's check is shielded, and the coincident edges of a second wide
# line then hide the gap between two wide lines. Shielding is off here, so
# that gap is measured too.

def spaces_beside_wide(layout, top, layers, layer_key, width, run, search):
    dbu = layout.dbu
    metal = flat_region(layout, top, layers[layer_key])
    source = metal
    if layer_key == "TopMetal2":
        source = metal.not_(flat_region(layout, top, layers["IND"]))

    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return False, []

    pairs = metal.separation_check(wide, round(search / dbu), False, db.Metrics.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    seen, gaps = set(), []
    for pair in pairs.each():
        edges = sorted([sorted([(pair.first.x1, pair.first.y1), (pair.first.x2, pair.first.y2)]),
                        sorted([(pair.second.x1, pair.second.y1), (pair.second.x2, pair.second.y2)])])
        key = tuple(map(tuple, edges))
        if key not in seen:
            seen.add(key)
            gaps.append((pair.distance(), pair.bbox()))
    return True, gaps


def check_spacing(layout, top, layers):
    dbu = layout.dbu
    figures, violations = [], []
    for rule_id, figure, layer_keys, space, width, run, _, search in SPACING_RULES:
        any_wide, smallest = False, None
        limit = round(space / dbu)
        for layer_key in layer_keys:
            has_wide, gaps = spaces_beside_wide(layout, top, layers, layer_key, width, run, search)
            any_wide = any_wide or has_wide
            name = rule_id.format(layer_key[-1])
            for distance, box in sorted(gaps, key=lambda gap: (gap[0], gap[1].left, gap[1].bottom)):
                smallest = distance if smallest is None else min(smallest, distance)
                if distance < limit:
                    violations.append(f"{name}  {layer_key} space {micron(distance, dbu)} um beside a line wider than "
                                      f"{width:g} um, limit {space:g} um, at {place(box, dbu)}")

        layer_text = layer_keys[0] if len(layer_keys) == 1 else f"{layer_keys[0]} to {layer_keys[-1]}"
        if not any_wide:
            figures.append((figure, f"none  (no {layer_text} line wider than {width:g} um)"))
        elif smallest is None:
            figures.append((figure, f"none  (no neighbour within {search:g} um over a run above {run:g} um)"))
        else:
            figures.append((figure, micron(smallest, dbu)))
    return figures, violations


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# Exit status 1 means rule violations, 2 an input that cannot be used.

def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2.")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--layer-table", help="kit layer table (.lyp), default under PDK_ROOT")
    parser.add_argument("--rule-values", help="kit DRC rule values (.json), default under PDK_ROOT")
    options = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root and not (options.layer_table and options.rule_values):
            raise InputError("PDK_ROOT is not set")
        layers = read_layer_table(options.layer_table or os.path.join(pdk_root, KIT_LAYER_TABLE))
        check_rule_values(options.rule_values or os.path.join(pdk_root, KIT_RULE_VALUES))
        layout, top = read_layout(options.gds, options.top)
    except InputError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    figures, violations = check_latchup(layout, top, layers)
    spacing_figures, spacing_violations = check_spacing(layout, top, layers)
    figures += spacing_figures
    violations += spacing_violations
    figures.append(("violation_count", str(len(violations))))

    width = max(len(name) for name, _ in figures)
    for name, value in figures:
        print(f"{name:<{width}} = {value}")
    for line in violations:
        print(f"violation {line}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())

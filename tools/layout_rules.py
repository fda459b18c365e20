#!/usr/bin/env python3
"""Latch-up and wide-metal spacing check"""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "ind": "IND.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}

TIE_REACH_UM = 20.0

# rule, layer, width above, parallel run above, least space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
] + [
    rule
    for number in range(2, 6)
    for rule in [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60),
    ]
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

SHOWN = 5


class LayoutError(Exception):
    pass


def default_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's layer map cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_map(path):
    """GDS layer and datatype of each needed layer, from a KLayout .lyp file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LayoutError(f"cannot read the layer map {path}: {error}")
    numbers = {}
    for entry in tree.getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = entry.findtext("source") or ""
        if name not in LAYER_NAMES.values():
            continue
        try:
            layer, datatype = source.split("@")[0].split("/")
            numbers[name] = (int(layer), int(datatype))
        except ValueError:
            raise LayoutError(f"layer map {path}: cannot read source {source!r} of {name}")
    missing = [name for name in LAYER_NAMES.values() if name not in numbers]
    if missing:
        raise LayoutError(f"layer map {path} lacks {', '.join(missing)}")
    return {key: numbers[name] for key, name in LAYER_NAMES.items()}


def read_layout(path, top_name):
    if not Path(path).is_file():
        raise LayoutError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {top_name}")
        return layout, top
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells ({' '.join(tops) or 'none'}), name one with --top")
    return layout, layout.cell(tops[0])


def flat_regions(layout, top, layer_map):
    regions = {}
    for key, (layer, datatype) in layer_map.items():
        index = layout.find_layer(layer, datatype)
        regions[key] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[key].merge()
    return regions


def disk(radius):
    """128-sided polygon inside a circle, with corners on the axes."""
    points = []
    for step in range(128):
        angle = 2 * math.pi * step / 128
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def check_latchup(regions, extent, dbu):
    """N+ outside NWell farther than the reach from every substrate tie."""

    # derive the wells and diffusions as the kit's deck does
    digisub_edge = regions["digisub"] - regions["digisub"].sized(-1)
    pwell = db.Region(extent) - regions["pwell_block"] - regions["nwell"] - digisub_edge
    nplus = (regions["activ"] - regions["psd"] - regions["nsd_block"]) & pwell
    ties = regions["activ"] & regions["psd"] & pwell

    # grow the ties by the reach and keep what stays uncovered
    # The kit's deck flags an N+ shape only when no part of it is in reach.
    # Here every uncovered part of it counts, as the rule is worded.
    reach = ties.minkowski_sum(disk(round(TIE_REACH_UM / dbu))).merged()
    uncovered = (nplus - reach).merged()
    detail = {
        "nplus_um2": nplus.area() * dbu * dbu,
        "ties": ties.count(),
        "uncovered_um2": uncovered.area() * dbu * dbu,
    }
    return list(uncovered.each()), detail


def check_spacing(regions, dbu):
    """Markers of each wide-metal rule, one merged marker a gap."""
    markers = {}
    for rule, layer, width, run, space in SPACING_RULES:
        metal = regions[layer]
        lines = metal - regions["ind"] if layer == "TopMetal2" else metal
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)

        # check without shielding
        # The wide part shares its edges with the metal, and shielding then
        # hides a gap between two wide lines.
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Metrics.Euclidian, None,
            round(run / dbu) + 1, None, False)
        markers[rule] = [(smallest_gap(pairs, polygon), polygon) for polygon in pairs.polygons().merged().each()]
    return markers


def smallest_gap(pairs, polygon):
    inside = [pair for pair in pairs.each() if polygon.bbox() + pair.bbox() == polygon.bbox()]
    return min(pair.distance() for pair in inside)


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def report(path, layout, top, regions):
    dbu = layout.dbu
    print(f"layout_rules: {path}, top cell {top.name}", flush=True)

    # LU.b
    uncovered, detail = check_latchup(regions, top.bbox(), dbu)
    print(f"lu_b_violations = {len(uncovered)}")
    print(f"lu_b_detail: nplus_um2 = {detail['nplus_um2']:.3f}, substrate_ties = {detail['ties']}, "
          f"uncovered_um2 = {detail['uncovered_um2']:.3f}")
    for polygon in uncovered[:SHOWN]:
        print(f"lu_b_at: {box_text(polygon.bbox(), dbu)} beyond {TIE_REACH_UM:g} um of a tie")

    # wide-metal spacing
    markers = check_spacing(regions, dbu)
    total = sum(len(found) for found in markers.values())
    print(f"metal_spacing_violations = {total}")
    print("metal_spacing_detail: " + ", ".join(f"{rule} = {len(found)}" for rule, found in markers.items()))
    shown = [(rule, gap, polygon) for rule, found in markers.items() for gap, polygon in found][:SHOWN]
    for rule, gap, polygon in shown:
        print(f"metal_spacing_at: {rule} space {gap * dbu:.3f} um at {box_text(polygon.bbox(), dbu)}")

    return len(uncovered) + total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's sg13g2.lyp)")
    args = parser.parse_args(argv)
    try:
        layer_map = read_layer_map(args.layers or default_layer_map())
        layout, top = read_layout(args.gds, args.top)
        regions = flat_regions(layout, top, layer_map)
        violations = report(args.gds, layout, top, regions)
    except LayoutError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2
    print(f"layout_rules: {'fail' if violations else 'pass'}", flush=True)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Latch-up rule LU.b and the wide-metal spacing rules of SG13G2, measured on a GDS."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# our names and the kit's layer-property names
LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}
REQUIRED = ("activ", "psd", "cont", "Metal1")

TIE_REACH = 20.0

# rule, layer, width above, parallel run above, minimum space (um)
SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    rule
    for n in range(2, 6)
    for rule in ((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24), (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def kit_layers(pdk_root):
    path = os.path.join(pdk_root, LAYER_PROPERTIES)
    if not os.path.isfile(path):
        raise RuleError(f"no layer properties at {path}")
    sources = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            sources[name] = (int(layer), int(datatype))
    missing = [kit for kit in LAYERS.values() if kit not in sources]
    if missing:
        raise RuleError(f"{path} has no {', '.join(missing)}")
    return {ours: sources[kit] for ours, kit in LAYERS.items()}


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    layout.read(path)
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell {top_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells ({', '.join(c.name for c in tops)}); name one with --top")
    return layout, tops[0]


def shapes(layout, top, source):
    index = layout.find_layer(*source)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return region.merged()


def um(value, layout):
    return value / layout.dbu


def place(box, layout):
    left, bottom, right, top = (value * layout.dbu for value in (box.left, box.bottom, box.right, box.top))
    return f"({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f})"


def disk(radius, points=256):
    """A polygon around a circle of the radius, so no point within it is missed."""
    outer = radius / math.cos(math.pi / points)
    return db.Polygon([
        db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / points)),
                 round(outer * math.sin(2 * math.pi * (k + 0.5) / points)))
        for k in range(points)
    ])


def latchup(layout, layers):
    """LU.b: parts of N+ outside N-well farther than TIE_REACH from a substrate tie.

    N+ and the ties are derived as in the kit's own deck: N+ is Activ outside pSD and
    nSD:block, a tie is Activ in pSD, both outside NWell and PWell:block. We also ask
    for a contact in the tie, since a tap with no contact ties nothing. The kit's deck
    passes an N+ area that reaches into a tie's 20 um anywhere, while we flag every part
    of it that lies beyond.
    """
    outside = layers["nwell"] + layers["pwell_block"]
    nplus = (layers["activ"] - layers["psd"] - layers["nsd_block"] - outside).merged()
    if nplus.is_empty():
        raise RuleError("LU.b: no N+ outside N-well, so nothing was measured")
    ties = ((layers["activ"] & layers["psd"]) - outside).merged().interacting(layers["cont"])
    reach = ties.minkowski_sum(disk(um(TIE_REACH, layout))).merged() if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()
    counted = f"{nplus.count()} N+ areas, {ties.count()} ties"
    return counted, [f"N+ at {place(part.bbox(), layout)} is more than {TIE_REACH:g} um from a substrate tie"
                     for part in far.each()]


def run_length(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    dx, dy = (first.p2.x - first.p1.x) / length, (first.p2.y - first.p1.y) / length
    ends = [(p.x - first.p1.x) * dx + (p.y - first.p1.y) * dy for p in (second.p1, second.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def wide_spacing(layout, metal, wider, run, space):
    """Spaces below `space` beside the parts of `metal` wider than `wider`, over a run above `run`.

    The wide parts are found by shrinking and regrowing by half the width, so a line of
    exactly `wider` vanishes. One database unit is added to the run so that it must exceed
    the rule's figure, as in the kit's deck.

    The check runs unshielded. KLayout's default lets a wide line hide the metal behind
    it, which passed two wide lines facing each other and the notch of a U-shaped line.
    Two wide edges then come back once from each side, so each pair is kept once.
    """
    half = round(um(wider / 2, layout))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.separation_check(
        wide, round(um(space, layout)),
        min_projection=round(um(run, layout)) + 1,
        shielded=False,
    )
    found = []
    seen = set()
    for pair in pairs.each():
        edges = frozenset(str(edge if edge.p1 < edge.p2 else edge.swapped_points()) for edge in (pair.first, pair.second))
        if edges in seen:
            continue
        seen.add(edges)
        found.append(f"at {place(pair.bbox(), layout)} space {pair.distance() * layout.dbu:.3f} um, "
                     f"run {run_length(pair.normalized()) * layout.dbu:.3f} um")
    return found


def measure(path, top_name, pdk_root):
    sources = kit_layers(pdk_root)
    layout, top = load(path, top_name)
    layers = {name: shapes(layout, top, source) for name, source in sources.items()}
    missing = [LAYERS[name] for name in REQUIRED if layers[name].is_empty()]
    if missing:
        raise RuleError(f"{path} cell {top.name} has nothing on {', '.join(missing)}")

    counted, far = latchup(layout, layers)
    results = [("LU.b", f"N+ outside N-well within {TIE_REACH:g} um of a substrate tie, {counted}", far)]
    for rule, layer, wider, run, space in SPACING:
        about = f"{layer} space at least {space:g} um beside a line wider than {wider:g} um, run above {run:g} um"
        if layers[layer].is_empty():
            results.append((rule, f"no {layer} drawn", None))
            continue
        results.append((rule, about, wide_spacing(layout, layers[layer], wider, run, space)))
    return top.name, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure; default the only top cell")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise RuleError("PDK_ROOT is not set")
        top, results = measure(args.gds, args.top, pdk_root)
    except RuleError as error:
        print(f"rules failed: {error}")
        return 2

    total = 0
    print(f"{args.gds} cell {top}")
    for rule, about, violations in results:
        if violations is None:
            print(f"{rule}: not measured, {about}")
            continue
        print(f"{rule}: {len(violations)} violations ({about})")
        for line in violations:
            print(f"  {line}")
        total += len(violations)
    print(f"rules: {total} violations" if total else "rules: clean")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())

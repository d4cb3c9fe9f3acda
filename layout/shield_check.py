"""Light-shield geometry of the drawn core: shield margin and n-well ring."""
import argparse
import sys

import klayout.db as kdb

DIFF = (65, 20)
NWELL = (64, 20)
MET5 = (72, 20)
SENSE_CELLS = ("hoist_array", "hoist_switch")
MARGIN_UM = 10.0


class ShieldError(Exception):
    pass


def region_of(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        raise ShieldError(f"layer {layer[0]}/{layer[1]} is not in the layout")
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def sense_diffusion(layout, top):
    """Diffusion of every placed array and switch, in the top cell's frame."""
    index = layout.find_layer(*DIFF)
    if index is None:
        raise ShieldError(f"layer {DIFF[0]}/{DIFF[1]} is not in the layout")
    region = kdb.Region()
    found = set()
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        names = [element.inst().cell.name for element in iterator.path()]
        owner = next((name for name in names if name in SENSE_CELLS), None)
        if owner is None and iterator.cell().name in SENSE_CELLS:
            owner = iterator.cell().name
        if owner:
            found.add(owner)
            region.insert(iterator.shape().polygon.transformed(iterator.trans()))
        iterator.next()
    missing = [name for name in SENSE_CELLS if name not in found]
    if missing:
        raise ShieldError(f"no diffusion of {', '.join(missing)} in {top.name}")
    region.merge()
    return region


def check(path, top_name="hoist_core", margin_um=MARGIN_UM):
    """Problems found, as sentences; an empty list is a pass."""
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as failure:
        raise ShieldError(f"cannot read {path}: {failure}")
    top = layout.cell(top_name)
    if top is None:
        raise ShieldError(f"no cell {top_name} in {path}")
    dbu = layout.dbu
    diffusion = sense_diffusion(layout, top)
    shield = region_of(layout, top, MET5)
    wells = region_of(layout, top, NWELL)
    if shield.is_empty():
        raise ShieldError("no met5 shield in the top cell")
    if wells.is_empty():
        raise ShieldError("no n-well in the top cell")

    problems = []
    margin = int(round(margin_um / dbu))
    inner = shield.sized(-margin)
    outside = diffusion - inner
    if not outside.is_empty():
        box = outside.bbox()
        problems.append(f"sense diffusion lies within {margin_um:g} um of the shield's edge or outside it,"
                        f" {outside.area() * dbu * dbu:.3f} um2 near ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})")

    # A closed ring is an n-well polygon whose hole holds every sense diffusion.
    enclosed = False
    for polygon in wells.each():
        for hole in range(polygon.holes()):
            inside = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            if (diffusion - inside).is_empty():
                enclosed = True
    if not enclosed:
        problems.append("no closed n-well ring encloses the array and the switch")
    return problems


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", default="hoist_core")
    args = parser.parse_args(argv)
    try:
        problems = check(args.gds, args.top)
    except ShieldError as failure:
        print(f"shield check: {failure}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"shield check: {problem}")
    if problems:
        return 1
    print(f"shield check: {args.gds} passes ({MARGIN_UM:g} um margin, ring closed)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

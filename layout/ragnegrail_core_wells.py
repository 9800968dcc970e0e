import argparse
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_GDS = os.path.join(ROOT, "build", "layout", "ragnegrail_core.gds")
DNWELL = (64, 18)
NWELL = (64, 20)


class WellError(Exception):
    pass


def merged(layout, cell, layer):
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def figures(polygon, dbu):
    box = polygon.bbox()
    return dict(x=box.left * dbu, y=box.bottom * dbu, area=polygon.area() * dbu * dbu,
                perimeter=polygon.perimeter() * dbu)


def wells(path, cell_name="ragnegrail_core"):
    """Deep n-wells and the isolated p-wells inside them, each p-well being a hole in the n-well.

    P-wells are listed from the bottom up, which is stage order in the drawn switch block.
    """
    if not os.path.isfile(path):
        raise WellError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise WellError(f"{path}: not a readable layout ({error})") from None
    if not layout.has_cell(cell_name):
        raise WellError(f"{path}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    deep = merged(layout, cell, DNWELL)
    if deep.is_empty():
        raise WellError(f"{path}: {cell_name} has no deep n-well")
    isolated = deep - merged(layout, cell, NWELL)
    isolated.merge()
    if isolated.is_empty():
        raise WellError(f"{path}: the deep n-well of {cell_name} holds no p-well")
    dbu = layout.dbu
    pwells = sorted((figures(polygon, dbu) for polygon in isolated.each()), key=lambda one: (one["y"], one["x"]))
    deep_wells = sorted((figures(polygon, dbu) for polygon in deep.each()), key=lambda one: (one["y"], one["x"]))
    return dict(pwells=pwells, dnwells=deep_wells)


def table(found):
    lines = ["| Well | Area (um2) | Perimeter (um) |", "| --- | --- | --- |"]
    for number, one in enumerate(found["pwells"], 1):
        lines.append(f"| p-well {number} | {one['area']:.1f} | {one['perimeter']:.2f} |")
    for number, one in enumerate(found["dnwells"], 1):
        lines.append(f"| deep n-well {number} | {one['area']:.1f} | {one['perimeter']:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drawn well areas and perimeters of the pump core")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS)
    parser.add_argument("--cell", default="ragnegrail_core")
    args = parser.parse_args(argv)
    try:
        found = wells(args.gds, args.cell)
    except WellError as error:
        print(f"ragnegrail_core_wells: {error}", file=sys.stderr)
        return 1
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())

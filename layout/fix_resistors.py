"""Add the implant layers that Magic leaves out of IHP rppd and rhigh resistors.

Magic writes both resistors as PolyRes, SalBlock and pSD over GatPoly, with no
EXTBlock and, for rhigh, no nSD, so the kit's DRC deck and its LVS (and Magic
reading the GDS back) do not see a resistor there. The two are told apart by
the name of the cell that holds the body, which Magic's device generator
starts with the device name (rhigh_*, rppd_*).
"""

import argparse
import fnmatch
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Rhi.c, Rhi.e, Rppd.b, Rppd.d: 0.18 um around the whole poly; EXTB.b: 0.31 um space
ENCLOSURE_UM = 0.18
MERGE_UM = 0.155


class FixError(Exception):
    pass


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.shapes(index))
    shapes.merge()
    return shapes


def kind_of(name, rhigh_globs, rppd_globs):
    if any(fnmatch.fnmatchcase(name, glob) for glob in rhigh_globs):
        return "rhigh"
    if any(fnmatch.fnmatchcase(name, glob) for glob in rppd_globs):
        return "rppd"
    return None


def fix_cell(layout, cell, kind):
    """Add EXTBlock (and nSD for rhigh) over every body in the cell's own shapes."""
    bodies = region(layout, cell, POLYRES) & region(layout, cell, SALBLOCK) & region(layout, cell, PSD)
    if bodies.is_empty():
        return 0
    if kind is None:
        box = bodies.bbox().to_dtype(layout.dbu)
        raise FixError(
            f"cell {cell.name} holds a poly resistor body at {box} but its name tells "
            "neither rhigh nor rppd; name its cell or pass --rhigh/--rppd")

    poly = region(layout, cell, GATPOLY) + region(layout, cell, POLYRES)
    poly.merge()
    resistor_poly = poly.interacting(bodies)

    grow = round(ENCLOSURE_UM / layout.dbu)
    merge = round(MERGE_UM / layout.dbu)
    extblock = resistor_poly.sized(grow).sized(merge).sized(-merge)
    added = add_missing(layout, cell, EXTBLOCK, extblock)

    if kind == "rhigh":
        # Rhi.b wants nSD identical to the pSD that covers the body, so copy that pSD.
        psd = region(layout, cell, PSD).interacting(bodies)
        taps = psd & region(layout, cell, ACTIV)
        if not taps.is_empty():
            box = taps.bbox().to_dtype(layout.dbu)
            raise FixError(
                f"cell {cell.name}: the pSD over an rhigh body also covers Activ at {box}, "
                "so nSD over it would dope that tap; draw the resistor without its guard ring "
                "and keep taps clear of its pSD")
        added += add_missing(layout, cell, NSD, psd)
    return added


def add_missing(layout, cell, spec, wanted):
    missing = wanted - region(layout, cell, spec)
    if missing.is_empty():
        return 0
    cell.shapes(layout.layer(*spec)).insert(missing)
    return missing.count()


def fix(path, output, rhigh_globs, rppd_globs):
    if not os.path.isfile(path):
        raise FixError(f"no such GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise FixError(f"cannot read {path} as GDS: {error}") from None

    added = 0
    for cell in layout.each_cell():
        added += fix_cell(layout, cell, kind_of(cell.name, rhigh_globs, rppd_globs))

    try:
        layout.write(output)
    except RuntimeError as error:
        raise FixError(f"cannot write {output}: {error}") from None
    return added


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="GDS written by Magic")
    parser.add_argument("-o", "--output", help="where to write the result (default: in place)")
    parser.add_argument("--rhigh", action="append", default=["rhigh*"], metavar="GLOB",
                        help="cell names that hold rhigh bodies (default rhigh*)")
    parser.add_argument("--rppd", action="append", default=["rppd*"], metavar="GLOB",
                        help="cell names that hold rppd bodies (default rppd*)")
    args = parser.parse_args(argv)

    try:
        added = fix(args.gds, args.output or args.gds, args.rhigh, args.rppd)
    except FixError as error:
        print(f"fix_resistors: {error}", file=sys.stderr)
        return 1
    print(f"fix_resistors: {args.gds}: {added} shapes added")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Latch-up and wide-line spacing rules
import math
import os
import sys

import klayout.db as db

# Take the layers from the kit's layer map
ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0), (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# List the wide-line rules: name, metal, width passed, run passed and space, in um
SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
TIE_REACH = 20.0


def fail(message):
    print(f"rules: {message}")
    sys.exit(2)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def grown(ties, distance, dbu):
    """Ties grown by a disk of the distance, drawn inside the true circle so that it never flatters."""
    radius = int(round(distance / dbu))
    if radius == 0:
        return ties.dup()
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / 256)), int(radius * math.sin(2 * math.pi * k / 256)))
              for k in range(256)]
    return ties.minkowski_sum(db.Polygon(points)).merged()


def farthest(nplus, ties, dbu, limit):
    """Distance from the farthest point of the N+ area to the nearest tie, by bisection to 2 nm."""
    low, high = 0.0, limit
    while not (nplus - grown(ties, high, dbu)).is_empty():
        low, high = high, 2 * high
    while high - low > 0.002:
        middle = (low + high) / 2
        if (nplus - grown(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def smallest_space(metal, width, run, probe, dbu):
    """Smallest space beside the parts of the metal wider than the width, over a parallel run above the run."""
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0
    pairs = metal.separation_check(wide, int(round(probe / dbu)), False, db.Metrics.Euclidian, None,
                                   int(round(run / dbu)) + 1, None)
    spaces = [pair.distance() * dbu for pair in pairs.each()]
    return (min(spaces) if spaces else None), len(wide)


def main():
    if len(sys.argv) != 3:
        fail("usage: rules.py CELL.gds CELL")
    path, name = sys.argv[1:]
    if not os.path.isfile(path):
        fail(f"no GDS at {path}")

    # Read the cell, flattened through its generator subcells
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        fail(f"{path} holds no cell {name}")
    dbu = layout.dbu
    print(f"rules: {name} from {path}")

    # Derive N+ outside a well and the substrate ties as the kit's deck does, counting contacted ties only
    activ = region(layout, cell, ACTIV)
    outside = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    psd = region(layout, cell, PSD)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) - outside
    ties = ((activ & psd) - outside).interacting(region(layout, cell, CONT))
    if nplus.is_empty():
        fail(f"{name} has no N+ area outside a well, so LU.b checks nothing")
    if ties.is_empty():
        fail(f"{name} has no contacted substrate tie, so LU.b cannot hold")

    # Measure LU.b
    violations = 0
    reach = farthest(nplus, ties, dbu, TIE_REACH)
    passed = (nplus - grown(ties, TIE_REACH, dbu)).is_empty()
    violations += not passed
    print(f"LU.b    {'pass' if passed else 'FAIL'}  farthest N+ from a substrate tie {reach:.3f} um, "
          f"limit {TIE_REACH:g} um")

    # Measure the wide-line spacing rules
    for rule, metal_name, width, run, space in SPACING:
        metal = region(layout, cell, METALS[metal_name])
        probe = 2 * space + 1.0
        found, lines = smallest_space(metal, width, run, probe, dbu)
        condition = f"beside {metal_name} wider than {width:g} um over a run above {run:g} um"
        if found is None:
            detail = "no wide line" if lines == 0 else f"no space under {probe:g} um"
            print(f"{rule:<7} pass  {detail} {condition}, limit {space:g} um")
            continue
        passed = found >= space - 1e-9
        violations += not passed
        print(f"{rule:<7} {'pass' if passed else 'FAIL'}  smallest space {found:.3f} um {condition}, "
              f"limit {space:g} um")

    print(f"rules: {name} {'passes' if violations == 0 else f'breaks {violations} rules'}")
    sys.exit(1 if violations else 0)


if __name__ == "__main__":
    main()

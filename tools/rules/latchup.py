import math
import sys
from pathlib import Path

import klayout.db as db

LIMIT = 20.0
DISK_SIDES = 256

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)


def read_top(path):
    if not path.is_file():
        raise OSError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise OSError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    named = [cell for cell in tops if cell.name == path.stem]
    if len(tops) == 1:
        return layout, tops[0]
    if len(named) == 1:
        return layout, named[0]
    raise OSError(f"{path} has {len(tops)} top cells and none is named {path.stem}")


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


def covered(part, ties, radius):
    return (part - ties.minkowski_sum(disk(radius))).is_empty()


def farthest(part, ties, low):
    # bisect on the tie growth until the part is just covered, to within 2 dbu
    high = 2 * low
    while not covered(part, ties, high):
        low, high = high, 2 * high
    while high - low > 2:
        middle = (low + high) // 2
        if covered(part, ties, middle):
            high = middle
        else:
            low = middle
    return high


def reach(distance):
    if math.isinf(distance):
        return "has no substrate tie"
    return f"lies up to {distance:.2f} um from a substrate tie"


def main(argv):
    if len(argv) != 2:
        print("usage: latchup.py FILE.gds", file=sys.stderr)
        return 2
    try:
        layout, top = read_top(Path(argv[1]))
    except OSError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu

    # derived layers of the layout rules, section 4.2
    extent = db.Region(top.bbox())
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    nsd = (extent - psd - flat(layout, top, NSD_BLOCK)) + flat(layout, top, NSD)
    pwell = (extent - flat(layout, top, NWELL) - flat(layout, top, PWELL_BLOCK)) + flat(layout, top, PWELL)
    n_active = (activ & nsd & pwell).merged()
    ties = (activ & psd & pwell).merged()

    # parts of N+ Activ beyond the limit
    limit = round(LIMIT / dbu)
    if ties.is_empty():
        violations = [(math.inf, polygon.bbox()) for polygon in n_active.each()]
    else:
        far = n_active - ties.minkowski_sum(disk(limit))
        violations = [(farthest(db.Region(polygon), ties, limit) * dbu, polygon.bbox()) for polygon in far.each()]

    for distance, box in violations:
        print(f"LU.b: N+ Activ ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
              f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um {reach(distance)}, limit {LIMIT:g} um")
    if violations:
        distance, box = max(violations, key=lambda item: item[0])
        print(f"worst: {reach(distance)} at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})")
    print(f"checked {n_active.count()} N+ Activ areas against {ties.count()} substrate ties in {top.name}")
    print(f"latchup: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

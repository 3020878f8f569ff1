import sys
from pathlib import Path

import klayout.db as db

from latchup import flat, read_top

IND = (27, 0)

# rule, layer, width and run to exceed, least space, in um
RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


def undirected(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def check(metal, wide_source, width, run, space):
    wide = wide_source.sized(-(width // 2)).sized(width // 2)

    # shielding off, since the wide copy of a shape hides it from its own metal layer
    pairs = metal.separation_check(wide, space, False, db.Metrics.Projection, None, run + 1, None, False)

    # a pair of two wide shapes comes back once from each side
    found = {}
    for pair in pairs.each():
        found[frozenset((undirected(pair.first), undirected(pair.second)))] = pair
    return list(found.values())


def main(argv):
    if len(argv) != 2:
        print("usage: wide_metal.py FILE.gds", file=sys.stderr)
        return 2
    try:
        layout, top = read_top(Path(argv[1]))
    except OSError as error:
        print(f"wide_metal: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu
    metals = {layer: flat(layout, top, layer).merged() for _, layer, *_ in RULES}
    ind = flat(layout, top, IND)

    violations = []
    for rule, layer, width, run, space in RULES:
        metal = metals[layer]
        wide_source = metal - ind if rule.startswith("TM2") else metal
        for pair in check(metal, wide_source, round(width / dbu), round(run / dbu), round(space / dbu)):
            measured = pair.distance() * dbu
            overlap = min(pair.first.length(), pair.second.length()) * dbu
            center = pair.bbox().center()
            violations.append((measured / space, rule, measured, space, overlap, center.x * dbu, center.y * dbu))

    for _, rule, measured, space, overlap, x, y in violations:
        print(f"{rule}: space {measured:.3f} um, limit {space:g} um, "
              f"over a run of {overlap:.3f} um at ({x:.3f}, {y:.3f})")
    if violations:
        _, rule, measured, space, _, x, y = min(violations)
        print(f"worst: {rule} space {measured:.3f} um at ({x:.3f}, {y:.3f})")
    shapes = sum(metal.count() for metal in metals.values())
    print(f"checked {shapes} shapes on Metal1 to Metal5 and TopMetal2 in {top.name}")
    print(f"wide_metal: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

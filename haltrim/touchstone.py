import argparse
import sys
from pathlib import Path

from haltrim import ReductionError
from haltrim.sparams import read_sparams

REFERENCE = 50.0


# touchstone 1.1 two-port order: s11 s21 s12 s22, real and imaginary parts
def write_s2p(path, frequency, sparams, comment):
    lines = [f"! {line}" for line in comment.splitlines()]
    lines.append(f"# HZ S RI R {REFERENCE:g}")
    order = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
    for index, hertz in enumerate(frequency):
        values = []
        for name in order:
            value = sparams[name][index]
            values += [f"{value.real: .9e}", f"{value.imag: .9e}"]
        lines.append(f"{hertz:.9e} " + " ".join(values))
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")


def convert(source, target, comment):
    frequency, sparams = read_sparams(source)
    if len(frequency) < 2:
        raise ReductionError(f"{Path(source).name} holds {len(frequency)} frequency point(s)")
    write_s2p(target, frequency, sparams, comment)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haltrim.touchstone")
    parser.add_argument("source", help="sp.dat written by the sparam bench")
    parser.add_argument("target", help=".s2p file to write")
    parser.add_argument("--comment", action="append", default=[], help="a header comment line, repeatable")
    args = parser.parse_args(argv)
    try:
        convert(args.source, args.target, "\n".join(args.comment or ["haltrim-lna"]))
    except (OSError, ReductionError) as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

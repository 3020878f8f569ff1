import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from haltrim import ReductionError, figure_lines, wrdata
from haltrim.noise import noise_factor
from haltrim.sparams import BANDS, at_frequency, db

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "haltrim_lna.va"
BLOCKS = ROOT / "model" / "blocks.sp"
TWOPORT = ROOT / "model" / "twoport.sp"
OSDI = ROOT / "build" / "model" / "haltrim_lna.osdi"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CODES = 64
BITS = 6
RATIO = 16
SPAN = 4
EXTENSIONS = 4
SWEEP = "lin 3 2.44e9 5.2e9"
Z0 = 50.0
TABLE = "model_table.txt"
MODEL_TABLE = "model_codes.txt"
EVERY_CODE = "HALTRIM_MODEL_CODES"
CONDITIONS = ("CORNER", "PROCESS", "VDD", "TEMP", "RES", "CAP")

# the table's row at the trimmed code repeats the trim deck's calibrated state
AGREEMENT_DB = 0.01

# a tool time-out for a hung ngspice only, far above any run seen
HUNG = 3600

LABELS = [label for _, label in BANDS]
COLUMNS = ["code", "i_m1", "i_ref"] + [
    f"{name}_{label}" for label in LABELS
    for name in ("s11_re", "s11_im", "s21_re", "s21_im", "nf_db")]

# devices whose operating point sets the mismatch terms, found by their nets
PROBES = {
    "m1": ("xcore", "nmos", "d1", "vg1"),
    "replica": ("xrep", "nmos", "dr", "vg1"),
    "diode": ("xdac", "nmos", "vb", "vb"),
    "dac": ("xdac", "pmos", "vb", "iref"),
    "reference": ("xcmp", "pmos", "iref", "iref"),
    "copy": ("xcmp", "pmos", "irep", "iref"),
    "preamp": ("xcmp", "nmos", "pre_a", "irep"),
}
BLOCK_CELLS = {"xcore": "lna_core", "xrep": "replica", "xdac": "bias_dac", "xcmp": "comparator"}


class Point(NamedTuple):
    s11: complex
    s21: complex
    nf_db: float


class Row(NamedTuple):
    code: int
    i_m1: float
    i_ref: float
    bands: dict

    @property
    def ratio(self):
        return self.i_m1 / self.i_ref


def bits_of(code):
    if not 0 <= code < CODES:
        raise ReductionError(f"code {code} lies outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in reversed(range(BITS))]


# table file

def write_table(path, rows, title):
    lines = [f"# {title}", " ".join(COLUMNS)]
    for row in sorted(rows, key=lambda row: row.code):
        values = [str(row.code), f"{row.i_m1:.9e}", f"{row.i_ref:.9e}"]
        for label in LABELS:
            point = row.bands[label]
            values += [f"{value:.9e}" for value in
                       (point.s11.real, point.s11.imag, point.s21.real, point.s21.imag, point.nf_db)]
        lines.append(" ".join(values))
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")


def read_table(path):
    """Rows of a model table by code. Every fault raises ReductionError."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise ReductionError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReductionError(f"{path} cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ReductionError(f"{path.name} is empty")
    number, header = lines[0]
    if header != COLUMNS:
        raise ReductionError(f"{path.name}: line {number} should name the columns {' '.join(COLUMNS)}")
    if len(lines) == 1:
        raise ReductionError(f"{path.name} has a header but no rows")

    rows = {}
    for number, fields in lines[1:]:
        where = f"{path.name}: line {number}"
        if len(fields) != len(COLUMNS):
            raise ReductionError(f"{where} has {len(fields)} values for {len(COLUMNS)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ReductionError(f"{where} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ReductionError(f"{where} holds a value that is not finite")
        record = dict(zip(COLUMNS, values))

        code = record["code"]
        if code != int(code) or not 0 <= code < CODES:
            raise ReductionError(f"{where}: code {fields[0]} is not a whole number from 0 to {CODES - 1}")
        code = int(code)
        if rows and code <= max(rows):
            raise ReductionError(f"{where}: code {code} does not follow code {max(rows)}")
        if record["i_m1"] <= 0 or record["i_ref"] <= 0:
            raise ReductionError(f"{where}: the currents must be positive")

        bands = {}
        for label in LABELS:
            s11 = complex(record[f"s11_re_{label}"], record[f"s11_im_{label}"])
            s21 = complex(record[f"s21_re_{label}"], record[f"s21_im_{label}"])
            if abs(s11) >= 1:
                raise ReductionError(f"{where}: |S11| at {label} is {abs(s11):.3f}, not below 1")
            if abs(s21) == 0:
                raise ReductionError(f"{where}: S21 at {label} is zero")
            if record[f"nf_db_{label}"] < 0:
                raise ReductionError(f"{where}: NF at {label} is negative")
            bands[label] = Point(s11, s21, record[f"nf_db_{label}"])
        rows[code] = Row(code, record["i_m1"], record["i_ref"], bands)
    return rows


# ideal search

def ideal_code(table):
    """The code whose M1 current lies nearest 16 times the reference, with the half cell on.

    For a monotonic DAC this is where an ideal SAR lands: it keeps each trial bit while M1's
    current with the half cell off stays below the target, and the half cell then adds half
    an LSB. Ties go to the lower code.
    """
    if not table:
        raise ReductionError("the model table has no rows")
    return min(sorted(table), key=lambda code: abs(table[code].ratio - RATIO))


def missing_neighbour(table, code):
    """The code next to code on the target's side when the table lacks it, else None."""
    ratio = table[code].ratio
    if ratio > RATIO and code > 0 and code - 1 not in table:
        return code - 1
    if ratio < RATIO and code < CODES - 1 and code + 1 not in table:
        return code + 1
    return None


def codes_to_add(table, code):
    """Codes that bracket the target, estimated from the table's slope, when code is not settled."""
    neighbour = missing_neighbour(table, code)
    if neighbour is None:
        return []
    codes = sorted(table)
    estimate = neighbour
    if len(codes) > 1:
        slope = (table[codes[-1]].ratio - table[codes[0]].ratio) / (codes[-1] - codes[0])
        if slope > 0:
            estimate = min(max(code + round((RATIO - table[code].ratio) / slope), 0), CODES - 1)
    wanted = {neighbour} | set(range(estimate - 1, estimate + 2))
    return sorted(c for c in wanted if 0 <= c < CODES and c not in table)


def s21_error_db(model_db, transistor_db):
    return abs(model_db - transistor_db)


# decks

def render(template, **fields):
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ReductionError(f"{Path(template).name}: {' '.join(sorted(set(left)))} not filled in")
    return text


def set_code(code, half, enable):
    """Alter lines for the static top level's logic sources, high at the vector supply."""
    names = [f"vc{bit}" for bit in reversed(range(BITS))] + ["vhf", "ven"]
    levels = bits_of(code) + [half, enable]
    return [f"alter {name} dc = {'supply' if level else 0}" for name, level in zip(names, levels)]


def trim_steps(probes=None):
    """The shared SAR search of the benches, then the calibrated state: half cell on, replica off."""
    lines = ["trim_search", "print code > code.txt", ""]
    if probes:
        lines.append("* operating points of the matched devices at the final code, half cell off and replica on")
        lines.append("let supply = @vdd[dc]")
        lines += ["alter vhf dc = 0", "alter ven dc = supply", "op"]
        names = []
        for name, path in probes.items():
            lines.append(f"let {name}_gm = {path}[gm]")
            lines.append(f"let {name}_id = abs({path}[ids])")
            names += [f"{name}_gm", f"{name}_id"]
        lines.append("let preamp_load = v(vdd) - v(xtop.xcmp.pre_a)")
        names.append("preamp_load")
        lines.append(f"print {' '.join(names)} > probes.txt")
        lines += ["destroy", "alter vhf dc = supply", "alter ven dc = 0", ""]

    lines.append("""* calibrated state
op
let i_m1 = -i(vddrf)
let i_ref = i(vmiref)
set opplot = $curplot
ac """ + SWEEP + """
let vin = v(rfin)
let vout = v(rfout)
let i_m1 = {$opplot}.i_m1 + 0*real(frequency)
let i_ref = {$opplot}.i_ref + 0*real(frequency)
wrdata cal.dat vin vout i_m1 i_ref
destroy all""")
    return "\n".join(lines)


def table_steps(codes):
    steps = ["let supply = @vdd[dc]", ""]
    for code in codes:
        steps.append(f"* code {code}")
        steps += set_code(code, 1, 0)
        steps += [
            "op",
            "let i_m1 = -i(vddrf)",
            "let i_ref = i(vmiref)",
            "set opplot = $curplot",
            f"noise v(rfout) vsrc {SWEEP}",
            "setplot noise1",
            "set noiseplot = $curplot",
            f"ac {SWEEP}",
            "let vin = v(rfin)",
            "let vout = v(rfout)",
            "let inoise = {$noiseplot}.inoise_spectrum",
            "let i_m1 = {$opplot}.i_m1 + 0*real(frequency)",
            "let i_ref = {$opplot}.i_ref + 0*real(frequency)",
            f"wrdata {block_name(code)} vin vout inoise i_m1 i_ref",
            "destroy all",
            "",
        ]
    return "\n".join(steps)


def block_name(code):
    return f"block_c{code:02d}.dat"


def instance(code, label):
    return f"c{code:02d}_{label}"


def model_deck(rows):
    """The Verilog-A model once per code and band, each read at its own band centre."""
    lines = []
    names = []
    for row in rows:
        for frequency, label in BANDS:
            point = row.bands[label]
            name = instance(row.code, label)
            names.append(name)
            lines += [
                f"vs_{name} src_{name} 0 dc 0 ac 1",
                f"rs_{name} src_{name} in_{name} {Z0:g} noisy=0",
                f"n_{name} in_{name} out_{name} lna freq={frequency:g}"
                f" s11_re={point.s11.real:.9e} s11_im={point.s11.imag:.9e}"
                f" s21_re={point.s21.real:.9e} s21_im={point.s21.imag:.9e} nf_db={point.nf_db:.9e}",
                f"rl_{name} out_{name} 0 {Z0:g} noisy=0",
            ]
    steps = [f"ac {SWEEP}"]
    for name in names:
        steps += [f"let s21_{name} = 2*v(out_{name})", f"let s11_{name} = 2*v(in_{name}) - 1"]
    vectors = " ".join(f"s21_{name} s11_{name}" for name in names)
    steps += [f"wrdata model_ac.dat {vectors}", "destroy all"]
    for name in names:
        steps += [f"noise v(out_{name}) vs_{name} {SWEEP}", "setplot noise1",
                  f"wrdata model_noise_{name}.dat inoise_spectrum", "destroy all"]
    return render(TWOPORT, INSTANCES="\n".join(lines), STEPS="\n".join(steps))


# ngspice

def run_ngspice(folder, name, text):
    folder = Path(folder)
    (folder / name).write_text(text)
    log = folder / (Path(name).stem + ".log")
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=HUNG)
    except FileNotFoundError:
        raise ReductionError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise ReductionError(f"{name}: ngspice hung for {HUNG} s and was stopped") from None
    output = log.read_text(errors="replace")
    trouble = [line for line in output.splitlines()
               if re.match(r"\s*(error|fatal)", line, re.I) or "simulation(s) aborted" in line
               or "no such vector" in line or "unknown model" in line.lower()]
    if done.returncode != 0 or trouble:
        shown = "\n".join(trouble[:5]) or output[-1500:]
        raise ReductionError(f"{name}: ngspice failed (exit {done.returncode}), see {log.name}:\n{shown}")
    return output


def read_printed(path, names):
    path = Path(path)
    if not path.is_file():
        raise ReductionError(f"{path.name} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise ReductionError(f"{path.name}: {match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ReductionError(f"{path.name} lacks {' '.join(missing)}")
    return values


def _constant(table, name, path):
    column = table.real(name)
    if np.ptp(column) > 1e-9 * max(abs(column[0]), 1e-12):
        raise ReductionError(f"{path.name}: {name} is not one value down the sweep")
    return float(column[0])


def read_state(path, with_noise):
    """One calibrated or table state: S11 and S21 from the source's emf of 1 V, NF, currents."""
    path = Path(path)
    table = wrdata.read(path, scale="frequency")
    frequency = table.scale
    vin, vout = table.complex("vin"), table.complex("vout")
    factor = noise_factor(table.real("inoise"), Z0, source_included=False) if with_noise else None
    bands = {}
    for target, label in BANDS:
        try:
            s11 = 2 * at_frequency(frequency, vin, target) - 1
            s21 = 2 * at_frequency(frequency, vout, target)
            nf = float(10 * np.log10(at_frequency(frequency, factor, target))) if with_noise else math.nan
        except ReductionError as error:
            raise ReductionError(f"{path.name}: {error}") from None
        bands[label] = Point(complex(s11), complex(s21), nf)
    i_m1 = _constant(table, "i_m1", path)
    i_ref = _constant(table, "i_ref", path)
    if i_m1 <= 0 or i_ref <= 0:
        raise ReductionError(f"{path.name}: M1 {i_m1:g} A and iref {i_ref:g} A must both be positive")
    return i_m1, i_ref, bands


def read_model(folder, rows):
    """S21, S11 and NF of each model instance, by code and band."""
    folder = Path(folder)
    table = wrdata.read(folder / "model_ac.dat", scale="frequency")
    results = {}
    for row in rows:
        bands = {}
        for target, label in BANDS:
            name = instance(row.code, label)
            noise = wrdata.read(folder / f"model_noise_{name}.dat", scale="frequency")
            factor = noise_factor(noise.real("inoise_spectrum"), Z0, source_included=False)
            try:
                s21 = at_frequency(table.scale, table.complex(f"s21_{name}"), target)
                s11 = at_frequency(table.scale, table.complex(f"s11_{name}"), target)
                nf = float(10 * np.log10(at_frequency(noise.scale, factor, target)))
            except ReductionError as error:
                raise ReductionError(f"model instance {name}: {error}") from None
            bands[label] = Point(complex(s11), complex(s21), nf)
        results[row.code] = bands
    return results


def find_device(netlist, cell, kind, drain, gate):
    """Name of the first sg13_lv MOS in cell with the given drain and gate nets."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            continue
        if fields[0] == ".ends":
            inside = False
            continue
        if inside and fields[0].startswith("x") and len(fields) > 5:
            if fields[5] == f"sg13_lv_{kind}" and fields[1] == drain and fields[2] == gate:
                return fields[0]
    return None


def probe_paths(netlist, core):
    paths = {}
    for name, (block, kind, drain, gate) in PROBES.items():
        cell = BLOCK_CELLS[block]
        device = find_device(core if cell == "lna_core" else netlist, cell, kind, drain, gate)
        if device is None:
            raise ReductionError(f"no {kind} with drain {drain} and gate {gate} in {cell}")
        paths[name] = f"@n.xtop.{block}.{device}.nsg13_lv_{kind}"
    return paths


# bench

def bench_environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise ReductionError(f"{name} is not set; run this under signoff")
        if not Path(value).exists():
            raise ReductionError(f"{name} names {value}, which does not exist")
        values[name] = Path(value).resolve()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / STDCELLS).is_file():
        raise ReductionError(f"the kit's standard cells are not at $PDK_ROOT/{STDCELLS}")
    values["STDCELLS"] = Path(pdk) / STDCELLS
    return values


def _blocks_deck(environment, steps):
    return render(BLOCKS, HEADER=environment["SIGNOFF_HEADER"], NETLIST=environment["SIGNOFF_NETLIST"],
                  STDCELLS=environment["STDCELLS"], ROOT=ROOT, STEPS=steps)


def _run_table(environment, folder, codes, rows, part):
    run_ngspice(folder, f"table_{part}.sp", _blocks_deck(environment, table_steps(codes)))
    for code in codes:
        i_m1, i_ref, bands = read_state(folder / block_name(code), with_noise=True)
        rows[code] = Row(code, i_m1, i_ref, bands)


def bench(every_code=False):
    environment = bench_environment()
    folder = environment["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    started = time.monotonic()

    # transistors: trim search and the calibrated state
    probes = probe_paths(environment["SIGNOFF_NETLIST"], ROOT / "cells" / "lna_core.spice") if every_code else None
    run_ngspice(folder, "trim.sp", _blocks_deck(environment, trim_steps(probes)))
    code = read_printed(folder / "code.txt", ["code"])["code"]
    if code != int(code) or not 0 <= code < CODES:
        raise ReductionError(f"the trim search ended at code {code}")
    code = int(code)
    i_m1, i_ref, calibrated = read_state(folder / "cal.dat", with_noise=False)

    # table of the blocks around the trimmed code, or at every code
    codes = list(range(CODES)) if every_code else list(range(max(0, code - SPAN), min(CODES - 1, code + SPAN) + 1))
    rows = {}
    _run_table(environment, folder, codes, rows, "a")
    for part in "bcde"[:EXTENSIONS]:
        write_table(folder / TABLE, rows.values(), f"haltrim-lna blocks at {corner}, half cell on and replica off")
        table = read_table(folder / TABLE)
        extra = codes_to_add(table, ideal_code(table))
        if not extra:
            break
        _run_table(environment, folder, extra, rows, part)
    else:
        write_table(folder / TABLE, rows.values(), f"haltrim-lna blocks at {corner}, half cell on and replica off")
        table = read_table(folder / TABLE)
    model_code = ideal_code(table)
    if missing_neighbour(table, model_code) is not None:
        raise ReductionError(f"the table does not bracket the target after {EXTENSIONS} extensions")

    for label in LABELS:
        repeated = db(table[code].bands[label].s21) - db(calibrated[label].s21)
        if abs(repeated) > AGREEMENT_DB:
            raise ReductionError(f"the table's S21 at code {code}, {label}, differs from the trim deck's "
                                 f"calibrated state by {repeated:.3f} dB")

    # the model at its own calibrated code, or at every code
    modelled = [table[c] for c in sorted(table)] if every_code else [table[model_code]]
    run_ngspice(folder, "model.sp", model_deck(modelled))
    results = read_model(folder, modelled)
    if every_code:
        conditions = [f"{name.lower()} = {os.environ.get('SIGNOFF_' + name, '')}" for name in CONDITIONS]
        (folder / "conditions.txt").write_text("\n".join(conditions) + "\n")
        write_table(folder / MODEL_TABLE,
                    [Row(row.code, row.i_m1, row.i_ref, results[row.code]) for row in modelled],
                    f"haltrim-lna Verilog-A model at {corner}, from {TABLE}")

    figures = {"code": code, "model_code": model_code, "i_m1_ma": i_m1 * 1e3,
               "model_i_m1_ma": table[model_code].i_m1 * 1e3}
    for label in LABELS:
        transistor = float(db(calibrated[label].s21))
        model = float(db(results[model_code][label].s21))
        figures[f"s21_{label}_db"] = transistor
        figures[f"model_s21_{label}_db"] = model
        figures[f"s21_error_{label}_db"] = s21_error_db(model, transistor)
        figures[f"model_s11_{label}_db"] = float(db(results[model_code][label].s11))
        figures[f"model_nf_{label}_db"] = results[model_code][label].nf_db
    print(f"haltrim.model: {corner} took {time.monotonic() - started:.0f} s "
          f"for {len(table)} codes", file=sys.stderr)
    return figures


def build(output=OSDI):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(output)], capture_output=True, text=True)
    except FileNotFoundError:
        raise ReductionError("openvaf is not installed") from None
    if done.returncode != 0 or not output.is_file():
        raise ReductionError(f"openvaf failed on {SOURCE.name}:\n{done.stdout}{done.stderr}")
    return output


def format_figure(name, value):
    if isinstance(value, int):
        return str(value)

    # the model repeats a table row to about 1e-9 dB, which reads as a missing unit prefix
    if name.startswith("s21_error_"):
        return f"{value:.4f}"
    return f"{value:.7g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haltrim.model")
    actions = parser.add_subparsers(dest="action", required=True)
    actions.add_parser("bench", help="block runs, table and model at $SIGNOFF_CORNER, under signoff")
    compile_model = actions.add_parser("build", help="compile the Verilog-A model with openvaf")
    compile_model.add_argument("--output", default=str(OSDI))
    args = parser.parse_args(argv)

    try:
        if args.action == "build":
            print(build(args.output))
            return 0
        every_code = os.environ.get(EVERY_CODE, "") == "all"
        if os.environ.get(EVERY_CODE, "") not in ("", "all"):
            raise ReductionError(f"{EVERY_CODE} must be 'all' or unset")
        lines = figure_lines(bench(every_code), format_figure)
    except ReductionError as error:
        print(f"haltrim.model {args.action}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

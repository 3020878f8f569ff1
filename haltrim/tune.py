import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from haltrim import ReductionError, figure_lines, wrdata
from haltrim.model import bench_environment, bits_of, read_printed, render, run_ngspice, set_code
from haltrim.sparams import band_figures, centre_figures, edge_figures, rollett_k, sparam_figures

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "cells" / "lna_core.spice"
DECK = ROOT / "benches" / "include" / "tune.sp"

# tunable elements of lna_core and the bounds of the size that the search moves:
# l of a coil, the side of a square cap_cmim (w = l), l of an rppd or rsil at its own w,
# the value of a plain l, c or r; equal bounds stamp an element at its size and hold it there
TUNABLE = {
    "xcin": (40e-6, 100e-6),
    "xl1": (1.0e-9, 5.0e-9),
    "xc1": (10e-6, 50e-6),
    "xlg": (1.0e-9, 5.0e-9),
    "xls": (0.02e-9, 0.3e-9),
    # the series rc at m2's gate damps the gate branch's ring with cgs2 that a longer l3 brings down
    "xl3": (0.04e-9, 0.25e-9),
    "xr3": (0.2e-6, 2.0e-6),
    "xc3": (150e-6, 260e-6),
    "xrsn": (0.2e-6, 1.5e-6),
    "xcsn": (15e-6, 40e-6),
    "xld": (1.0e-9, 5.0e-9),
    "xc5": (5e-6, 20e-6),
    # 5 nH is the longest coil that the model allows
    "xl4": (2.0e-9, 5.0e-9),
    "xc4": (8e-6, 30e-6),
    "xcout": (8e-6, 30e-6),
    # the bare vdd_rf decoupling, held, for runs with --at
    "xcdec": (258e-6, 258e-6),
}

# wiring stamped with the tunable elements and never searched; K is taken with it at the
# stability bench's multiple of its estimate
STRESS = {"lw_gate": 2.0}

COIL_OMEGAS = (1.5331e10, 3.2673e10)
CAPACITOR = "cap_cmim"
RESISTORS = ("rppd", "rsil")
PLAIN = ("l", "c", "r")
RF_PORTS = ("rfin", "rfout")
PATH = "xtop.xcore"
SWEEP = "lin 240 0.1e9 12e9"
K_SPAN = (0.1e9, 12e9)
Z0 = 50.0

# the ports' series resistance, which keeps a source from shorting a bond inductor at dc,
# is taken out again when the admittance is read
PORT_OHMS = 1e-3
TOP_CODE = 63
STATES = ("cal", "top")
FULL = "full_cal.dat"
RECORD = "tune.json"

# the resistors are measured at 10 mV, where r3_cmc's field dependence is negligible
TEST_VOLTS = 0.01
TEST_LENGTHS = (0.5, 1.0, 2.0)
FIT_TOLERANCE = 1e-4

AGREEMENT_DB = 0.1
GAINS = ("s21_2g44_db", "s21_5g2_db", "s21_min_5g_db")
LEAST = GAINS + ("k_cal", "k_top")
GREATEST = ("s11_2g44_db", "s11_5g2_db", "s11_max_2g4_db", "s11_max_5g_db")
RESOLUTION = {"coil": 1e-12, CAPACITOR: 1e-8, "rppd": 1e-8, "rsil": 1e-8}


# netlist

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")
NODE = re.compile(r"[a-z0-9_]+$")
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "f": 2, "h": 2, "e": 4, "g": 4, "m": 4, "k": 0}


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ReductionError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


class Element(NamedTuple):
    name: str
    cell: str
    nodes: tuple
    tail: tuple
    first: int
    last: int

    @property
    def params(self):
        values = {}
        for token in self.tail:
            if "=" in token:
                key, value = token.split("=", 1)
                values[key] = value
        return values


class Core(NamedTuple):
    path: Path
    lines: list
    pins: tuple
    elements: dict
    end: int


def _statements(lines):
    statements = []
    for index, line in enumerate(lines):
        text = line.split(";", 1)[0].strip()
        if text.startswith("+") and statements:
            first, _, joined = statements[-1]
            statements[-1] = (first, index, joined + " " + text[1:])
        else:
            statements.append((index, index, text))
    return statements


def _element(path, first, last, text):
    tokens = text.lower().split()
    name = tokens[0]
    where = f"{Path(path).name}: line {first + 1}"
    if name[0] == "x":
        positional = []
        for token in tokens[1:]:
            if "=" in token:
                break
            positional.append(token)
        if len(positional) < 2:
            raise ReductionError(f"{where}: {name} names no nodes and cell")
        nodes = tuple(positional[:-1])
        tail = tuple(tokens[1 + len(nodes):])
        cell = positional[-1]
    elif name[0] in NODE_COUNTS:
        count = NODE_COUNTS[name[0]]
        if len(tokens) < count + 1:
            raise ReductionError(f"{where}: {name} has fewer than {count} nodes")
        nodes = tuple(tokens[1:1 + count])
        tail = tuple(tokens[1 + count:])
        cell = name[0]
    else:
        raise ReductionError(f"{where}: the element {name} is of a kind that the tuning does not read")
    for node in nodes:
        if not NODE.match(node):
            raise ReductionError(f"{where}: the node {node} of {name} is not a plain name")
    return Element(name, cell, nodes, tail, first, last)


def read_core(path=CORE):
    """lna_core's pins and elements from its netlist, as the file is now."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ReductionError(f"{path} is missing") from None
    pins = None
    elements = {}
    end = None
    for first, last, text in _statements(lines):
        if not text or text.startswith("*"):
            continue
        tokens = text.lower().split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == "lna_core":
            pins = tuple(token for token in tokens[2:] if "=" not in token)
            continue
        if pins is None or end is not None:
            continue
        if tokens[0] == ".ends":
            end = first
            continue
        if tokens[0].startswith("."):
            raise ReductionError(f"{path.name}: line {first + 1}: {tokens[0]} inside lna_core is not read")
        element = _element(path, first, last, text)
        if element.name in elements:
            raise ReductionError(f"{path.name}: {element.name} appears twice")
        elements[element.name] = element
    if pins is None or end is None:
        raise ReductionError(f"{path.name} holds no complete subcircuit lna_core")
    for port in RF_PORTS:
        if port not in pins:
            raise ReductionError(f"{path.name}: lna_core has no pin {port}")
    return Core(path, lines, pins, elements, end)


def committed_size(element):
    params = element.params
    try:
        if element.cell == "coil":
            return spice_number(params["l"])
        if element.cell == CAPACITOR:
            width, length = spice_number(params["w"]), spice_number(params["l"])
            if not math.isclose(width, length, rel_tol=1e-9):
                raise ReductionError(f"{element.name} is {width:g} by {length:g} m, "
                                     "and only a square cap_cmim is tuned")
            return width
        if element.cell in RESISTORS:
            return spice_number(params["l"])
        if element.cell in PLAIN:
            return spice_number(element.tail[0])
    except (KeyError, IndexError):
        raise ReductionError(f"{element.name} does not give its size") from None
    raise ReductionError(f"{element.name} is a {element.cell}, which the tuning cannot stamp")


def tunable_elements(core, table=TUNABLE, stress=STRESS):
    """The elements that are stamped: the table's, then the stressed wiring."""
    missing = [name for name in [*table, *stress] if name not in core.elements]
    if missing:
        raise ReductionError(f"lna_core has no {' '.join(missing)}, which the tuning names")
    elements = [core.elements[name] for name in [*table, *stress]]
    for element in elements:
        size = committed_size(element)
        if element.name not in table:
            continue
        low, high = table[element.name]
        if not low * (1 - 1e-9) <= size <= high * (1 + 1e-9):
            raise ReductionError(f"{element.name} is {size:g} in lna_core, outside its bounds {low:g} to {high:g}")
    return elements


def stamped_nodes(element):
    """The two nodes between which an element is stamped; a resistor's bulk is left out."""
    return element.nodes[:2]


def split_nodes(core, tunables):
    """Ports (the RF pins first) and the nodes that only tunable elements reach."""
    names = {element.name for element in tunables}
    touched = {}
    for element in core.elements.values():
        for node in element.nodes:
            touched.setdefault(node, set()).add(element.name)
    ports = list(RF_PORTS)
    internal = []
    for element in tunables:
        for node in element.nodes:
            if node == "0" or node in ports or node in internal:
                continue
            if node in core.pins or touched[node] - names:
                ports.append(node)
            else:
                internal.append(node)
    return ports, internal


# decks

def _replace(lines, element, text):
    lines[element.first] = text
    for index in range(element.first + 1, element.last + 1):
        lines[index] = ""


def _with_extra(core, lines, extra):
    return "\n".join(lines[:core.end] + extra + lines[core.end:]) + "\n"


def full_core(core, ports):
    """lna_core as it is, with a probe on each port node and the two RF ports."""
    extra = [f"etune_{node} tune_at_{node} 0 {node} 0 1" for node in ports]
    extra += [f"vtune_port{index} {node} 0 dc 0 portnum {index} z0 {Z0:g}"
              for index, node in enumerate(RF_PORTS, 1)]
    return _with_extra(core, list(core.lines), extra)


def open_core(core, tunables, ports):
    """lna_core without its tunable elements, with a voltage source on each node that they share
    with the rest."""
    lines = list(core.lines)
    for element in tunables:
        _replace(lines, element, "")
    extra = []
    for index, node in enumerate(ports, 1):
        extra += [f"vtune_port{index} tune_port{index} 0 dc 0 ac 0",
                  f"rtune_port{index} tune_port{index} {node} {PORT_OHMS:g}"]
    return _with_extra(core, lines, extra)


def resistor_tests(tunables):
    """Copies of each tunable resistor at three lengths, each across TEST_VOLTS."""
    lines = []
    for element in tunables:
        if element.cell not in RESISTORS:
            continue
        length = committed_size(element)
        for index, factor in enumerate(TEST_LENGTHS, 1):
            node = f"tune_r_{element.name}_{index}"
            tail = [f"l={length * factor:.9g}" if token.startswith("l=") else token for token in element.tail]
            lines.append(" ".join([f"xtune_{element.name}_{index}", node, "0", "0", *tail]))
            lines.append(f"vtune_r_{element.name}_{index} {node} 0 dc {TEST_VOLTS:g}")
    return lines


def readings(core, tunables, ports):
    """ngspice lets and the names they print: port voltages, capacitors, test resistors."""
    lets = [f"let v_{node} = v({PATH}.tune_at_{node})" for node in ports]
    for element in tunables:
        if element.cell in RESISTORS:
            lets += [f"let r_{element.name}_{index} = i(vtune_r_{element.name}_{index})"
                     for index in range(1, len(TEST_LENGTHS) + 1)]
    for element in core.elements.values():
        if element.cell == CAPACITOR:
            lets.append(f"let c_{element.name} = @c.{PATH}.{element.name}.c1[capacitance]")
            lets.append(f"let rs_{element.name} = @r.{PATH}.{element.name}.r1[resistance]")
    names = [line.split()[1] for line in lets]
    return lets, names


def _print_lines(names, path):
    lines = []
    for start in range(0, len(names), 8):
        group = " ".join(names[start:start + 8])
        lines.append(f"print {group} {'>' if start == 0 else '>>'} {path}")
    return lines


def full_steps(core, tunables, ports):
    lets, names = readings(core, tunables, ports)
    steps = ["trim_search", "print code > code.txt", "", "* calibrated state", "op", *lets,
             *_print_lines(names, "state_cal.txt"),
             f"sp {SWEEP}", f"wrdata {FULL} s_1_1 s_2_1 s_1_2 s_2_2", "destroy all", "",
             f"* code {TOP_CODE}, half cell on and replica off", "let supply = @vdd[dc]",
             *set_code(TOP_CODE, 1, 0), "op", *lets, *_print_lines(names, "state_top.txt")]
    return "\n".join(steps)


def drive_name(state, port):
    return f"open_{state}_{port}.dat"


def open_steps(ports, states):
    """Each port driven in turn with 1 V while the others short the rest, which gives the rest's
    admittance column by column; every source holds its node at deck a's operating point."""
    count = len(ports)
    currents = [f"let y_{index} = -i(v.{PATH}.vtune_port{index})" for index in range(1, count + 1)]
    vectors = " ".join(f"y_{index}" for index in range(1, count + 1))
    steps = ["let supply = @vdd[dc]"]
    for state, (code, values) in states.items():
        steps += ["", f"* {state}, code {code}", *set_code(code, 1, 0)]
        steps += [f"alter v.{PATH}.vtune_port{index} dc = {values[f'v_{node}']:.12g}"
                  for index, node in enumerate(ports, 1)]
        for index in range(1, count + 1):
            if index > 1:
                steps.append(f"alter @v.{PATH}.vtune_port{index - 1}[acmag] = 0")
            steps += [f"alter @v.{PATH}.vtune_port{index}[acmag] = 1", f"ac {SWEEP}", *currents,
                      f"wrdata {drive_name(state, index)} {vectors}", "destroy all"]
        steps.append(f"alter @v.{PATH}.vtune_port{count}[acmag] = 0")
    return "\n".join(steps)


def code_params(code):
    bits = bits_of(code)
    return " ".join(f"c{5 - index}={bit}" for index, bit in enumerate(bits)) + " hf=1 en=0"


# corner constants

def fit_capacitors(values, core):
    """cap_cmim's capacitance per area and per edge length at the corner, from the core's instances."""
    rows, capacitances = [], []
    for element in core.elements.values():
        if element.cell != CAPACITOR:
            continue
        params = element.params
        width, length = spice_number(params["w"]), spice_number(params["l"])
        rows.append((width * length, 2 * (width + length)))
        capacitances.append(values[f"c_{element.name}"])
    if len({row for row in rows}) < 2:
        raise ReductionError("lna_core needs cap_cmim of two sizes at least to fit the corner's capacitance")
    rows, capacitances = np.array(rows), np.array(capacitances)
    if (capacitances <= 0).any():
        raise ReductionError("ngspice gave a cap_cmim capacitance that is not positive")
    (area, edge), *_ = np.linalg.lstsq(rows, capacitances, rcond=None)
    error = np.abs(rows @ (area, edge) / capacitances - 1).max()
    if error > FIT_TOLERANCE:
        raise ReductionError(f"cap_cmim's capacitance is not area and edge alone (fit error {error:.1e})")
    return float(area), float(edge)


def fit_resistor(element, values):
    """Resistance against length at the element's own width, slope and offset."""
    base = committed_size(element)
    lengths = np.array([base * factor for factor in TEST_LENGTHS])
    currents = np.array([values[f"r_{element.name}_{index}"] for index in range(1, len(TEST_LENGTHS) + 1)])
    if (currents == 0).any():
        raise ReductionError(f"the test copies of {element.name} carry no current")
    resistances = TEST_VOLTS / np.abs(currents)
    slope, offset = np.polyfit(lengths, resistances, 1)
    error = np.abs((slope * lengths + offset) / resistances - 1).max()
    if error > FIT_TOLERANCE or slope <= 0:
        raise ReductionError(f"{element.name} is not linear in its length (fit error {error:.1e})")
    return float(slope), float(offset)


# bench

def _deck(environment, core_path, code, tests, steps):
    return render(DECK, HEADER=environment["SIGNOFF_HEADER"], NETLIST=environment["SIGNOFF_NETLIST"],
                  STDCELLS=environment["STDCELLS"], ROOT=ROOT, CORE=core_path, CODE=code,
                  TESTS="\n".join(tests), STEPS=steps)


def bench():
    environment = bench_environment()
    folder = environment["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    started = time.monotonic()

    core = read_core()
    tunables = tunable_elements(core)
    ports, internal = split_nodes(core, tunables)
    _, names = readings(core, tunables, ports)

    # the whole circuit: trim search, operating points, the two-port at the calibrated code
    (folder / "core_full.spice").write_text(full_core(core, ports))
    deck = _deck(environment, folder / "core_full.spice", "c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 hf=0 en=1",
                 resistor_tests(tunables), full_steps(core, tunables, ports))
    run_ngspice(folder, "full.sp", deck)
    code = read_printed(folder / "code.txt", ["code"])["code"]
    if code != int(code) or not 0 <= code <= TOP_CODE:
        raise ReductionError(f"the trim search ended at code {code}")
    code = int(code)
    values = {state: read_printed(folder / f"state_{state}.txt", names) for state in STATES}

    # the rest of the circuit, its boundary held at the whole circuit's operating points
    (folder / "core_open.spice").write_text(open_core(core, tunables, ports))
    states = {"cal": (code, values["cal"]), "top": (TOP_CODE, values["top"])}
    deck = _deck(environment, folder / "core_open.spice", code_params(code), [], open_steps(ports, states))
    run_ngspice(folder, "open.sp", deck)

    capacitance = fit_capacitors(values["cal"], core)
    record = {
        "corner": corner,
        "code": code,
        "ports": ports,
        "internal": internal,
        "elements": [{"name": element.name, "cell": element.cell, "nodes": list(element.nodes),
                      "size": committed_size(element)} for element in tunables],
        "capacitance": {"area": capacitance[0], "edge": capacitance[1]},
        "series": {element.name: values["cal"][f"rs_{element.name}"]
                   for element in tunables if element.cell == CAPACITOR},
        "resistance": {element.name: fit_resistor(element, values["cal"])
                       for element in tunables if element.cell in RESISTORS},
        "stress": STRESS,
        "states": {state: {"code": states[state][0],
                           "files": [drive_name(state, index) for index in range(1, len(ports) + 1)]}
                   for state in STATES},
        "full": FULL,
    }
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")

    run = load_run(folder)
    figures = corner_figures(run, {})
    full = full_figures(run)
    result = {"code": code}
    for name in GAINS:
        result[name] = figures[name]
        result[f"full_{name}"] = full[name]
    result["k_cal"] = figures["k_cal"]
    result["k_top"] = figures["k_top"]
    result["full_error_db"] = max(abs(figures[name] - full[name]) for name in GAINS)
    print(f"haltrim.tune: {corner} took {time.monotonic() - started:.0f} s with {len(ports)} ports",
          file=sys.stderr)
    return result


# runs

class Part(NamedTuple):
    name: str
    cell: str
    nodes: tuple
    size: float


class Run(NamedTuple):
    folder: Path
    corner: str
    code: int
    ports: tuple
    internal: tuple
    parts: tuple
    area: float
    edge: float
    series: dict
    resistance: dict
    stress: dict
    frequency: np.ndarray
    rest: dict


def _field(record, key, kind, where):
    if key not in record:
        raise ReductionError(f"{where} lacks {key}")
    value = record[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise ReductionError(f"{where}: {key} is not a {kind.__name__}")
    if kind is float and not math.isfinite(value):
        raise ReductionError(f"{where}: {key} is not finite")
    return value


def read_admittance(paths):
    """The rest's admittance by frequency, row and column, one wrdata file a driven port."""
    frequency = None
    matrix = None
    for column, path in enumerate(paths):
        table = wrdata.read(path, scale="frequency")
        if frequency is None:
            frequency = table.scale
            matrix = np.empty((len(frequency), len(paths), len(paths)), dtype=complex)
        elif len(table) != len(frequency) or not np.allclose(table.scale, frequency, rtol=1e-9):
            raise ReductionError(f"{Path(path).name} sweeps other frequencies than {Path(paths[0]).name}")
        for row in range(len(paths)):
            matrix[:, row, column] = table.complex(f"y_{row + 1}")
    identity = np.broadcast_to(np.eye(len(paths)), matrix.shape)
    rest = np.linalg.solve(np.swapaxes(identity - PORT_OHMS * matrix, 1, 2), np.swapaxes(matrix, 1, 2))
    return frequency, np.swapaxes(rest, 1, 2)


def load_run(folder):
    """One corner's tuning run: its record and the rest's admittance at both states."""
    folder = Path(folder)
    path = folder / RECORD
    where = f"{folder.name}/{RECORD}"
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReductionError(f"{path} is missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReductionError(f"{where} is not readable JSON ({error})") from None
    if not isinstance(record, dict):
        raise ReductionError(f"{where} is not a record")

    corner = _field(record, "corner", str, where)
    code = _field(record, "code", int, where)
    ports = tuple(_field(record, "ports", list, where))
    internal = tuple(_field(record, "internal", list, where))
    if ports[:2] != RF_PORTS:
        raise ReductionError(f"{where}: the first ports are {' '.join(ports[:2])}, not {' '.join(RF_PORTS)}")
    parts = []
    for entry in _field(record, "elements", list, where):
        if not isinstance(entry, dict):
            raise ReductionError(f"{where}: an element is not a record")
        part = Part(_field(entry, "name", str, where), _field(entry, "cell", str, where),
                    tuple(_field(entry, "nodes", list, where)), _field(entry, "size", float, where))
        for node in stamped_nodes(part):
            if node != "0" and node not in ports and node not in internal:
                raise ReductionError(f"{where}: {part.name} reaches {node}, which is neither a port nor internal")
        parts.append(part)
    capacitance = _field(record, "capacitance", dict, where)
    area = _field(capacitance, "area", float, where)
    edge = _field(capacitance, "edge", float, where)
    series = {name: float(value) for name, value in _field(record, "series", dict, where).items()}
    resistance = {name: tuple(float(value) for value in pair)
                  for name, pair in _field(record, "resistance", dict, where).items()}
    stress = {name: float(value) for name, value in _field(record, "stress", dict, where).items()}
    missing = [name for name in stress if name not in [part.name for part in parts]]
    if missing:
        raise ReductionError(f"{where} stresses {' '.join(missing)}, which it does not stamp")
    for part in parts:
        if part.cell == CAPACITOR and part.name not in series:
            raise ReductionError(f"{where} gives no series resistance for {part.name}")
        if part.cell in RESISTORS and len(resistance.get(part.name, ())) != 2:
            raise ReductionError(f"{where} gives no resistance fit for {part.name}")

    states = _field(record, "states", dict, where)
    frequency = None
    rest = {}
    for state in STATES:
        entry = _field(states, state, dict, where)
        files = _field(entry, "files", list, where)
        if len(files) != len(ports) or not all(isinstance(name, str) for name in files):
            raise ReductionError(f"{where}: {state} names {len(files)} files for {len(ports)} ports")
        sweep, rest[state] = read_admittance([folder / name for name in files])
        if frequency is None:
            frequency = sweep
        elif len(sweep) != len(frequency) or not np.allclose(sweep, frequency, rtol=1e-9):
            raise ReductionError(f"{folder.name}: the {state} files sweep other frequencies than the cal files")
    if frequency[0] > K_SPAN[0] * (1 + 1e-6) or frequency[-1] < K_SPAN[1] * (1 - 1e-6):
        raise ReductionError(f"{folder.name}: the sweep {frequency[0]:g} to {frequency[-1]:g} Hz "
                             f"does not cover {K_SPAN[0]:g} to {K_SPAN[1]:g} Hz")
    return Run(folder, corner, code, ports, internal, tuple(parts), area, edge, series, resistance,
               stress, frequency, rest)


# network

def coil_impedance(inductance, omega):
    """cells/coil.spice: rs in series with l, and rp across l, for q = 10 at both bands."""
    first, second = COIL_OMEGAS
    series = 0.1 * inductance * first * second / (first + second)
    parallel = 10 * inductance * (first + second)
    branch = 1j * omega * inductance
    return series + branch * parallel / (branch + parallel)


def impedance(run, part, size, omega):
    if part.cell == "coil":
        return coil_impedance(size, omega)
    if part.cell == CAPACITOR:
        capacitance = run.area * size * size + run.edge * 4 * size
        return run.series[part.name] + 1 / (1j * omega * capacitance)
    if part.cell in RESISTORS:
        slope, offset = run.resistance[part.name]
        return np.full(omega.shape, slope * size + offset, dtype=complex)
    if part.cell == "l":
        return 1j * omega * size
    if part.cell == "c":
        return 1 / (1j * omega * size)
    if part.cell == "r":
        return np.full(omega.shape, size, dtype=complex)
    raise ReductionError(f"{part.name} is a {part.cell}, which the tuning cannot stamp")


def two_port(run, state, sizes):
    """S-parameters at rfin and rfout with the tunable elements stamped back at the given sizes."""
    omega = 2 * math.pi * run.frequency
    nodes = run.ports + run.internal
    index = {node: position for position, node in enumerate(nodes)}
    count = len(nodes)
    matrix = np.zeros((len(omega), count, count), dtype=complex)
    matrix[:, :len(run.ports), :len(run.ports)] = run.rest[state]
    for part in run.parts:
        admitted = 1 / impedance(run, part, sizes.get(part.name, part.size), omega)
        first, second = (index.get(node) for node in stamped_nodes(part))
        if first is not None:
            matrix[:, first, first] += admitted
        if second is not None:
            matrix[:, second, second] += admitted
        if first is not None and second is not None:
            matrix[:, first, second] -= admitted
            matrix[:, second, first] -= admitted

    kept = matrix[:, :2, :2]
    if count > 2:
        try:
            inner = np.linalg.solve(matrix[:, 2:, 2:], matrix[:, 2:, :2])
        except np.linalg.LinAlgError:
            raise ReductionError(f"{run.corner}: a node inside the networks floats") from None
        kept = kept - matrix[:, :2, 2:] @ inner
    identity = np.broadcast_to(np.eye(2), kept.shape)
    s = np.linalg.solve(identity + Z0 * kept, identity - Z0 * kept)
    return {"s_1_1": s[:, 0, 0], "s_1_2": s[:, 0, 1], "s_2_1": s[:, 1, 0], "s_2_2": s[:, 1, 1]}


def least_k(frequency, s):
    band = (frequency >= K_SPAN[0] * (1 - 1e-6)) & (frequency <= K_SPAN[1] * (1 + 1e-6))
    return float(rollett_k(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])[band].min())


def stressed(run, sizes):
    parts = {part.name: part for part in run.parts}
    return dict(sizes, **{name: parts[name].size * factor for name, factor in run.stress.items()})


def corner_figures(run, sizes):
    """S21 and S11 at the calibrated code, and the least K at it and at code 63 with the
    stressed wiring."""
    where = f"{run.corner} stamped"
    s = two_port(run, "cal", sizes)
    figures = centre_figures(run.frequency, s, where)
    figures.update(edge_figures(run.frequency, s, where))
    wired = stressed(run, sizes)
    figures["k_cal"] = least_k(run.frequency, two_port(run, "cal", wired))
    figures["k_top"] = least_k(run.frequency, two_port(run, "top", wired))
    return figures


def full_figures(run):
    """The same figures from the whole circuit's two-port of the tuning run itself."""
    table = wrdata.read(run.folder / FULL, scale="frequency")
    s = {name: table.complex(name) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")}
    figures = centre_figures(table.scale, s, FULL)
    figures.update(edge_figures(table.scale, s, FULL))
    return figures


def worst(results):
    """The worst of each figure over the corners, with the corner: least S21 and K, greatest S11."""
    if not results:
        raise ReductionError("no corner to pick the worst from")
    picked = {}
    for name in LEAST + GREATEST:
        pick = min if name in LEAST else max
        corner = pick(results, key=lambda key: results[key][name])
        picked[name] = (results[corner][name], corner)
    return picked


class Merit(NamedTuple):
    shortfall: float
    gain: float

    def beats(self, other):
        if self.shortfall < other.shortfall - 1e-9:
            return True
        return abs(self.shortfall - other.shortfall) <= 1e-9 and self.gain > other.gain + 1e-6


def merit(picked, s11_limit, k_limit):
    reflection = max(picked[name][0] for name in ("s11_2g44_db", "s11_5g2_db"))
    stability = min(picked[name][0] for name in ("k_cal", "k_top"))
    shortfall = max(0.0, reflection - s11_limit) + max(0.0, k_limit - stability)
    return Merit(shortfall, min(picked[name][0] for name in GAINS))


def evaluate(runs, sizes):
    return {run.corner: corner_figures(run, sizes) for run in runs}


def rounded(part, size):
    step = RESOLUTION.get(part.cell)
    if step is None:
        return float(f"{size:.4g}")
    return round(size / step) * step


def search(runs, bounds, s11_limit, k_limit, step=0.04, least_step=0.005, passes=40):
    """Coordinate search from the committed sizes: each size up and down by step, halved when
    no move helps, for the best least S21 with S11 and K held to their limits."""
    parts = {part.name: part for part in runs[0].parts if part.name in bounds}
    sizes = {name: part.size for name, part in parts.items()}
    best = merit(worst(evaluate(runs, sizes)), s11_limit, k_limit)
    evaluations = 1
    for _ in range(passes):
        if step < least_step:
            break
        moved = False
        for name, part in parts.items():
            low, high = bounds[name]
            for direction in (1, -1):
                trial = rounded(part, min(max(sizes[name] * (1 + direction * step), low), high))
                if math.isclose(trial, sizes[name], rel_tol=1e-12):
                    continue
                candidate = dict(sizes, **{name: trial})
                result = merit(worst(evaluate(runs, candidate)), s11_limit, k_limit)
                evaluations += 1
                if result.beats(best):
                    sizes, best, moved = candidate, result, True
                    break
        if not moved:
            step /= 2
    return sizes, evaluations


# report

def describe(part, size):
    if part.cell == "coil":
        return f"l={size * 1e9:.3f}n"
    if part.cell == CAPACITOR:
        return f"w=l={size * 1e6:.2f}u"
    if part.cell in RESISTORS:
        return f"l={size * 1e6:.2f}u"
    return f"{size:.4g}"


def sparam_code(folder):
    log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise ReductionError(f"{log} is missing") from None
    match = re.search(r"^\s*code\s*=\s*(\S+)\s*$", text, re.M)
    if not match:
        raise ReductionError(f"{log} prints no code")
    return int(float(match.group(1)))


def agreement(runs, results, sparam):
    """Differences of S21 between the stamped networks and whole circuits, in dB, by corner:
    the tuning run's own whole circuit, and the sparam bench's folders where given."""
    rows = {}
    for run in runs:
        full = full_figures(run)
        rows[run.corner] = {"full": max(abs(results[run.corner][name] - full[name]) for name in GAINS)}
    if sparam is not None:
        folders = sorted(path.parent for path in Path(sparam).glob("*/sp.dat"))
        if not folders:
            raise ReductionError(f"{sparam} holds no corner folder with sp.dat")
        for folder in folders:
            if folder.name not in rows:
                raise ReductionError(f"the sparam run has corner {folder.name}, which the tuning runs lack")
            run = next(run for run in runs if run.corner == folder.name)
            code = sparam_code(folder)
            if code != run.code:
                raise ReductionError(f"{folder.name}: the sparam bench calibrated to code {code}, "
                                     f"the tuning run to code {run.code}")
            figures = sparam_figures(folder)
            figures.update(band_figures(folder))
            rows[folder.name]["sparam"] = max(abs(results[folder.name][name] - figures[name]) for name in GAINS)
    return rows


HEADINGS = ("corner", "code", "S21 2.44", "S21 5.2", "S21 5G min", "S11 2.44", "S11 5.2",
            "K cal", "K 63", "full dB", "sparam dB")


def table_lines(runs, results, agreed):
    """A row a corner; the agreement columns only where agreed is given."""
    headings = HEADINGS if agreed is not None else HEADINGS[:-2]
    widths = [max(len(run.corner) for run in runs)] + [10] * (len(headings) - 1)
    lines = ["  ".join(f"{heading:>{width}}" for heading, width in zip(headings, widths))]
    for run in runs:
        figures = results[run.corner]
        cells = [run.corner, str(run.code)]
        cells += [f"{figures[name]:.2f}" for name in ("s21_2g44_db", "s21_5g2_db", "s21_min_5g_db",
                                                       "s11_2g44_db", "s11_5g2_db")]
        cells += [f"{figures['k_cal']:.2f}", f"{figures['k_top']:.2f}"]
        if agreed is not None:
            row = agreed[run.corner]
            cells += [f"{row[key]:.4f}" if key in row else "-" for key in ("full", "sparam")]
        lines.append("  ".join(f"{cell:>{width}}" for cell, width in zip(cells, widths)))
    return lines


LABELS = {
    "s21_2g44_db": "least S21 at 2.44 GHz",
    "s21_5g2_db": "least S21 at 5.2 GHz",
    "s21_min_5g_db": "least S21 over 5.15 to 5.35 GHz",
    "s11_2g44_db": "worst S11 at 2.44 GHz",
    "s11_5g2_db": "worst S11 at 5.2 GHz",
    "s11_max_2g4_db": "worst S11 over 2.400 to 2.4835 GHz",
    "s11_max_5g_db": "worst S11 over 5.15 to 5.35 GHz",
    "k_cal": "least K, 0.1 to 12 GHz, calibrated code, stressed wiring",
    "k_top": f"least K, 0.1 to 12 GHz, code {TOP_CODE}, stressed wiring",
}


def worst_lines(picked):
    lines = []
    for name, label in LABELS.items():
        value, corner = picked[name]
        unit = "" if name.startswith("k_") else " dB"
        lines.append(f"  {label}: {value:.2f}{unit} ({corner})")
    return lines


def load_runs(folders):
    runs = []
    for folder in folders:
        found = sorted(path.parent for path in Path(folder).glob(f"*/{RECORD}"))
        if not found:
            raise ReductionError(f"{folder} holds no tuning run ({RECORD})")
        runs += [load_run(path) for path in found]
    corners = [run.corner for run in runs]
    repeated = sorted({corner for corner in corners if corners.count(corner) > 1})
    if repeated:
        raise ReductionError(f"corner {' '.join(repeated)} appears in more than one run folder")
    names = [[(part.name, part.cell, part.nodes) for part in run.parts] for run in runs]
    if any(entry != names[0] for entry in names):
        raise ReductionError("the runs stamp different elements; run them again on one netlist")
    listed = [part.name for part in runs[0].parts]
    if listed != [*TUNABLE, *STRESS]:
        raise ReductionError(f"the runs stamp {' '.join(listed)}, the tuning now names "
                             f"{' '.join([*TUNABLE, *STRESS])}; run them again")
    return runs


def parse_sizes(texts, runs):
    """NAME=SIZE pairs for stamped elements, the size in SPICE notation."""
    names = [part.name for part in runs[0].parts]
    sizes = {}
    for text in texts:
        name, _, value = text.partition("=")
        if name not in names:
            raise ReductionError(f"--at {text}: {name} is not stamped (stamped: {' '.join(names)})")
        sizes[name] = spice_number(value)
        if sizes[name] <= 0:
            raise ReductionError(f"--at {text}: the size must be positive")
    return sizes


def report(folders, sparam=None, searching=True, s11_limit=-10.0, k_limit=1.0, at=()):
    started = time.monotonic()
    runs = load_runs(folders)
    results = evaluate(runs, {})
    agreed = agreement(runs, results, sparam)
    wiring = " and ".join(f"{name} at {factor:g} times its value" for name, factor in STRESS.items())
    lines = [f"haltrim.tune: committed values at {len(runs)} corners, S21 and S11 at the calibrated code, "
             f"K at it and at code {TOP_CODE} with {wiring}", *table_lines(runs, results, agreed), "",
             "worst over the corners, committed values:", *worst_lines(worst(results))]

    full = max(row["full"] for row in agreed.values())
    lines.append(f"S21 against the tuning runs' whole circuit: largest difference {full:.4f} dB "
                 f"(limit {AGREEMENT_DB} dB)")
    compared = [corner for corner, row in agreed.items() if "sparam" in row]
    failed = full > AGREEMENT_DB
    if compared:
        largest = max(agreed[corner]["sparam"] for corner in compared)
        lines.append(f"S21 against the sparam bench at {' '.join(compared)}: largest difference "
                     f"{largest:.4f} dB (limit {AGREEMENT_DB} dB)")
        failed = failed or largest > AGREEMENT_DB
    print("\n".join(lines), flush=True)
    if failed:
        raise ReductionError(f"the stamped networks disagree with the whole circuit by more than "
                             f"{AGREEMENT_DB} dB")

    if at:
        sizes = parse_sizes(at, runs)
        chosen = evaluate(runs, sizes)
        parts = {part.name: part for part in runs[0].parts}
        given = ", ".join(f"{name} {describe(parts[name], size)}" for name, size in sizes.items())
        print("\n".join(["", f"with {given}:", *table_lines(runs, chosen, None), "",
                         "worst over the corners:", *worst_lines(worst(chosen))]), flush=True)

    if searching:
        bounds = {name: TUNABLE[name] for name in TUNABLE}
        sizes, evaluations = search(runs, bounds, s11_limit, k_limit)
        best = evaluate(runs, sizes)
        lines = ["", f"coordinate search, {evaluations} evaluations, S11 at most {s11_limit:g} dB and K at least "
                 f"{k_limit:g} at every corner, noise figure not modelled:"]
        for part in runs[0].parts:
            if part.name not in TUNABLE:
                continue
            change = "" if math.isclose(sizes[part.name], part.size) else f" -> {describe(part, sizes[part.name])}"
            lines.append(f"  {part.name}: {describe(part, part.size)}{change}")
        lines += ["best set:", *table_lines(runs, best, None), "", "worst over the corners, best set:",
                  *worst_lines(worst(best))]
        print("\n".join(lines))
    print(f"haltrim.tune: report took {time.monotonic() - started:.0f} s")


def format_figure(name, value):
    if isinstance(value, int):
        return str(value)
    if name.endswith("error_db"):
        return f"{value:.4f}"
    return f"{value:.7g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haltrim.tune")
    actions = parser.add_subparsers(dest="action", required=True)
    actions.add_parser("bench", help="the open and the whole circuit at $SIGNOFF_CORNER, under signoff")
    reporting = actions.add_parser("report", help="figures, agreement and search over the tuning runs")
    reporting.add_argument("runs", nargs="+", help="a bench folder of tuning runs, one folder a corner")
    reporting.add_argument("--sparam", help="the sparam bench's folder of one run, one folder a corner")
    reporting.add_argument("--no-search", action="store_true")
    reporting.add_argument("--s11-max", type=float, default=-10.0)
    reporting.add_argument("--k-min", type=float, default=1.0)
    reporting.add_argument("--at", action="append", default=[], metavar="NAME=SIZE",
                           help="figures with a stamped element at another size, such as xl3=0.1n")
    args = parser.parse_args(argv)

    try:
        if args.action == "bench":
            print("\n".join(figure_lines(bench(), format_figure)))
        else:
            report(args.runs, args.sparam, not args.no_search, args.s11_max, args.k_min, args.at)
    except ReductionError as error:
        print(f"haltrim.tune {args.action}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

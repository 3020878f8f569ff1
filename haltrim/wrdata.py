from pathlib import Path

import numpy as np

from haltrim import ReductionError


class Table:
    def __init__(self, path, columns):
        self.path = Path(path)
        self.columns = columns

    @property
    def scale_name(self):
        return next(iter(self.columns))

    @property
    def scale(self):
        return self.columns[self.scale_name]

    @property
    def names(self):
        return list(self.columns)

    def __len__(self):
        return len(self.scale)

    def __contains__(self, name):
        return name.lower() in self.columns

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise ReductionError(
                f"{self.path.name} has no vector {key} (it has {' '.join(self.columns)})")
        return self.columns[key]

    def real(self, name):
        values = self[name]
        if np.iscomplexobj(values):
            raise ReductionError(f"{self.path.name}: {name} is complex where a real vector is expected")
        return values

    def complex(self, name):
        values = self[name]
        if not np.iscomplexobj(values):
            raise ReductionError(
                f"{self.path.name}: {name} is one column where a complex vector (two columns) is expected")
        return values


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# ngspice writes a complex vector as two adjacent columns, real then
# imaginary, under its name repeated
def _fields(path, header):
    fields = []
    index = 0
    while index < len(header):
        name = header[index].lower()
        paired = index + 1 < len(header) and header[index + 1].lower() == name
        fields.append((name, paired))
        index += 2 if paired else 1

    names = [name for name, _ in fields]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ReductionError(
            f"{path.name} names {' '.join(repeated)} more than once (written without wr_singlescale?)")
    if fields[0][1]:
        raise ReductionError(f"{path.name}: the scale {names[0]} is written as two columns")
    return fields


def _find_fault(path, lines, first, width):
    # slow scan, only to name the line that numpy refused
    for number, line in enumerate(lines[first:], first + 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != width:
            return f"{path.name}: line {number} has {len(tokens)} values where the header names {width} columns"
        for token in tokens:
            if not _is_number(token):
                return f"{path.name}: line {number}: {token!r} is not a number"
    return None


def read(path, scale=None):
    """Read one wrdata file into a Table. Every fault raises ReductionError."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise ReductionError(f"{path} is missing") from None
    except UnicodeDecodeError:
        raise ReductionError(f"{path} is not a text file") from None
    except OSError as error:
        raise ReductionError(f"{path} cannot be read ({error.strerror})") from None

    lines = text.splitlines()
    first = next((index for index, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise ReductionError(f"{path.name} is empty")
    header = lines[first].split()
    if any(_is_number(token) for token in header):
        raise ReductionError(f"{path.name} has no header line of vector names (wr_vecnames not set?)")
    fields = _fields(path, header)
    if scale is not None and fields[0][0] != scale:
        raise ReductionError(f"{path.name}: the first column is {fields[0][0]} where {scale} is expected")

    body = lines[first + 1:]
    if not any(line.strip() for line in body):
        raise ReductionError(f"{path.name} has a header but no data")
    width = len(header)
    try:
        data = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        fault = _find_fault(path, lines, first + 1, width)
        raise ReductionError(fault or f"{path.name}: {error}") from None
    if data.shape[1] != width:
        fault = _find_fault(path, lines, first + 1, width)
        raise ReductionError(fault or f"{path.name}: rows hold {data.shape[1]} values for {width} columns")

    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        row = int(np.argmin(finite))
        numbers = [index for index, line in enumerate(lines[first + 1:], first + 2) if line.strip()]
        raise ReductionError(f"{path.name}: line {numbers[row]} holds a value that is not finite")

    columns = {}
    column = 0
    for name, paired in fields:
        if paired:
            columns[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            columns[name] = data[:, column]
            column += 1

    steps = np.diff(columns[fields[0][0]])
    if (steps < 0).any():
        row = int(np.argmax(steps < 0)) + 1
        raise ReductionError(f"{path.name}: the scale {fields[0][0]} falls at data row {row + 1}")
    return Table(path, columns)


def write(path, columns):
    """Write columns (a dict, scale first) in the layout that ngspice's wrdata uses."""
    names = []
    arrays = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            arrays += [values.real, values.imag]
        else:
            names.append(name)
            arrays.append(values.astype(float))
    rows = np.column_stack(arrays)
    with open(path, "w", encoding="ascii") as stream:
        stream.write(" " + " ".join(f"{name:<23}" for name in names) + "\n")
        for row in rows:
            stream.write(" " + " ".join(f"{value: .16e}" for value in row) + "\n")

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parents[1] / "tools" / "rules"
OFFSET = (100.0, 50.0)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes, mirror=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(path.stem)
    block = layout.create_cell("block")
    for layer, (x1, y1, x2, y2) in shapes:
        if mirror:
            x1, x2 = -x2, -x1
        block.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(*OFFSET)))
    layout.write(str(path))
    return path


def run(script, path):
    return subprocess.run([sys.executable, str(RULES / script), str(path)],
                          capture_output=True, text=True, timeout=300)


def violations(result, name):
    lines = result.stdout.strip().splitlines()
    match = re.fullmatch(rf"{name}: (\d+) violations", lines[-1]) if lines else None
    assert match, result.stdout + result.stderr
    count = int(match.group(1))
    assert result.returncode == (1 if count else 0), result.stdout + result.stderr
    return count


def figures(result, pattern):
    return [float(value) for value in re.findall(pattern, result.stdout)]


# latchup

def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def latchup(tmp_path, shapes, mirror=False):
    result = run("latchup.py", draw(tmp_path / "block.gds", shapes, mirror))
    return violations(result, "latchup"), result


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("distance, expected", [(19.9, 0), (20.0, 0), (20.1, 1)])
def test_tie_distance(tmp_path, distance, expected, mirror):
    count, result = latchup(tmp_path, nplus(0, 0, 2, 1) + tie(distance, 0, distance + 1, 1), mirror)
    assert count == expected
    if expected:
        assert figures(result, r"up to ([\d.]+) um") == pytest.approx([20.1, 20.1], abs=0.01)


def test_location_is_flat(tmp_path):
    count, result = latchup(tmp_path, nplus(0, 0, 2, 1) + tie(20.1, 0, 21.1, 1))
    assert count == 1
    assert "(100.000, 50.000) to (100.100, 51.000) um" in result.stdout


@pytest.mark.parametrize("angle", [22.5, 45.0])
@pytest.mark.parametrize("diagonal, expected", [(19.9, 0), (20.1, 1)])
def test_tie_is_euclidean(tmp_path, diagonal, expected, angle):
    x = diagonal * math.cos(math.radians(angle))
    y = diagonal * math.sin(math.radians(angle))
    count, result = latchup(tmp_path, nplus(0, 0, 1, 1) + tie(x, y, x + 1, y + 1))
    assert count == expected
    if expected:
        assert figures(result, r"worst: lies up to ([\d.]+) um") == pytest.approx([20.1], abs=0.01)


@pytest.mark.parametrize("mirror", [False, True])
def test_worst_of_two(tmp_path, mirror):
    shapes = tie(0, 0, 1, 1) + nplus(21, 0, 22, 1) + nplus(-25, 0, -24, 1)
    count, result = latchup(tmp_path, shapes, mirror)
    assert count == 2
    assert sorted(figures(result, r"LU.b: .* up to ([\d.]+) um")) == pytest.approx([21.0, 25.0], abs=0.01)
    assert figures(result, r"worst: lies up to ([\d.]+) um") == pytest.approx([25.0], abs=0.01)


@pytest.mark.parametrize("inner, expected", [(19.0, 0), (25.0, 1)])
def test_guard_ring(tmp_path, inner, expected):
    outer = inner + 5
    ring = (tie(-outer, -outer, outer, -inner) + tie(-outer, inner, outer, outer)
            + tie(-outer, -inner, -inner, inner) + tie(inner, -inner, outer, inner))
    count, result = latchup(tmp_path, ring + nplus(-0.5, -0.5, 0.5, 0.5))
    assert count == expected
    if expected:
        assert figures(result, r"worst: lies up to ([\d.]+) um") == pytest.approx([25.0], abs=0.01)


def test_ntap_in_nwell_needs_no_tie(tmp_path):
    count, result = latchup(tmp_path, [(NWELL, (-2, -2, 4, 3))] + nplus(0, 0, 2, 1))
    assert count == 0
    assert "checked 0 N+ Activ areas" in result.stdout


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = nplus(0, 0, 2, 1) + [(NWELL, (4, -2, 10, 3))] + tie(5, 0, 6, 1)
    count, result = latchup(tmp_path, shapes)
    assert count == 1
    assert "has no substrate tie" in result.stdout


# wide metal

def pair(layer, left_width, right_width, space, run, length=None):
    length = length or run + 4
    return [(layer, (-left_width, 0, 0, length)), (layer, (space, 2, space + right_width, 2 + run))]


def wide_metal(tmp_path, shapes, mirror=False):
    result = run("wide_metal.py", draw(tmp_path / "block.gds", shapes, mirror))
    return violations(result, "wide_metal"), result


def spaces(result, rule):
    return figures(result, rf"{re.escape(rule)}: space ([\d.]+) um")


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("widths", [(0.31, 0.2), (0.2, 0.31)])
@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.22, 0), (0.23, 0)])
def test_metal1_space(tmp_path, space, expected, widths, mirror):
    count, result = wide_metal(tmp_path, pair(METAL1, *widths, space, 5), mirror)
    assert count == expected
    if expected:
        assert spaces(result, "M1.e") == pytest.approx([0.21], abs=0.001)
        assert figures(result, r"run of ([\d.]+) um") == pytest.approx([5.0], abs=0.001)


@pytest.mark.parametrize("width, expected", [(0.29, 0), (0.30, 0), (0.31, 1)])
def test_metal1_width(tmp_path, width, expected):
    count, _ = wide_metal(tmp_path, pair(METAL1, width, 0.2, 0.21, 5))
    assert count == expected


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("offset", [True, False])
@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_metal1_run(tmp_path, run, expected, offset, mirror):
    shapes = [(METAL1, (-0.31, 0, 0, 5))]
    bottom = 5 - run if offset else 2
    shapes.append((METAL1, (0.21, bottom, 0.41, bottom + (5 if offset else run))))
    count, result = wide_metal(tmp_path, shapes, mirror)
    assert count == expected
    if expected:
        assert figures(result, r"run of ([\d.]+) um") == pytest.approx([run], abs=0.001)


def test_metal1_location_is_flat(tmp_path):
    count, result = wide_metal(tmp_path, [(METAL1, (-0.31, 0, 0, 5)), (METAL1, (0.21, 0, 0.41, 5))])
    assert count == 1
    assert "at (100.105, 52.500)" in result.stdout


def test_two_wide_lines_count_once(tmp_path):
    count, result = wide_metal(tmp_path, pair(METAL1, 1.0, 1.0, 0.21, 5))
    assert count == 1
    assert spaces(result, "M1.e") == pytest.approx([0.21], abs=0.001)


def test_wide_line_from_two_halves(tmp_path):
    shapes = [(METAL1, (-0.4, 0, -0.2, 5)), (METAL1, (-0.2, 0, 0, 5)), (METAL1, (0.21, 0, 0.41, 5))]
    count, _ = wide_metal(tmp_path, shapes)
    assert count == 1


def test_notch_between_wide_arms(tmp_path):
    shapes = [(METAL1, (0, 0, 2.21, 1)), (METAL1, (0, 1, 1, 5)), (METAL1, (1.21, 1, 2.21, 5))]
    count, result = wide_metal(tmp_path, shapes)
    assert count == 1
    assert spaces(result, "M1.e") == pytest.approx([0.21], abs=0.001)


@pytest.mark.parametrize("rule, layer", [("M2.e", METAL2), ("M3.e", METAL3), ("M4.e", METAL4), ("M5.e", METAL5)])
@pytest.mark.parametrize("width, space, expected", [(0.40, 0.23, 1), (0.40, 0.25, 0), (0.38, 0.23, 0)])
def test_upper_metal_space(tmp_path, rule, layer, width, space, expected):
    count, result = wide_metal(tmp_path, pair(layer, width, 0.2, space, 5))
    assert count == expected
    if expected:
        assert spaces(result, rule) == pytest.approx([space], abs=0.001)


def test_metal1_limits_stay_on_metal1(tmp_path):
    count, _ = wide_metal(tmp_path, pair(METAL2, 0.31, 0.2, 0.21, 5))
    assert count == 0


@pytest.mark.parametrize("rule, layer", [("M1.f", METAL1), ("M3.f", METAL3)])
@pytest.mark.parametrize("width, run, space, expected", [
    (10.1, 10.1, 0.59, 1), (10.1, 10.1, 0.61, 0), (9.9, 10.1, 0.59, 0), (10.1, 9.9, 0.59, 0)])
def test_wide_and_long(tmp_path, rule, layer, width, run, space, expected):
    count, result = wide_metal(tmp_path, pair(layer, width, 0.3, space, run, length=20))
    assert count == expected
    if expected:
        assert spaces(result, rule) == pytest.approx([space], abs=0.001)


def test_wide_and_long_also_breaks_narrow_limit(tmp_path):
    count, result = wide_metal(tmp_path, pair(METAL1, 10.1, 0.3, 0.21, 10.1, length=20))
    assert count == 2
    assert spaces(result, "M1.e") == spaces(result, "M1.f") == pytest.approx([0.21], abs=0.001)


@pytest.mark.parametrize("width, run, space, expected", [
    (5.1, 51, 4.9, 1), (5.1, 51, 5.1, 0), (4.9, 51, 4.9, 0), (5.1, 49, 4.9, 0)])
def test_topmetal2(tmp_path, width, run, space, expected):
    count, result = wide_metal(tmp_path, pair(TOPMETAL2, width, 2.0, space, run, length=60))
    assert count == expected
    if expected:
        assert spaces(result, "TM2.bR") == pytest.approx([4.9], abs=0.001)


def test_topmetal2_inside_inductor(tmp_path):
    shapes = pair(TOPMETAL2, 5.1, 2.0, 4.9, 51, length=60) + [(IND, (-10, -5, 10, 65))]
    count, _ = wide_metal(tmp_path, shapes)
    assert count == 0


@pytest.mark.parametrize("mirror", [False, True])
def test_worst_of_two_spaces(tmp_path, mirror):
    shapes = [(METAL1, (-0.5, 0, 0.5, 5)), (METAL1, (0.7, 0, 0.9, 5)), (METAL1, (-0.65, 0, -0.85, 5))]
    count, result = wide_metal(tmp_path, shapes, mirror)
    assert count == 2
    assert sorted(spaces(result, "M1.e")) == pytest.approx([0.15, 0.2], abs=0.001)
    assert figures(result, r"worst: M1.e space ([\d.]+) um") == pytest.approx([0.15], abs=0.001)


@pytest.mark.parametrize("mirror", [False, True])
def test_worst_across_rules(tmp_path, mirror):
    shapes = pair(METAL1, 0.31, 0.2, 0.20, 5) + [(TOPMETAL2, (-5.1, 0, 0, 60)), (TOPMETAL2, (-11.1, 2, -9.1, 53))]
    count, result = wide_metal(tmp_path, shapes, mirror)
    assert count == 2
    assert figures(result, r"worst: TM2.bR space ([\d.]+) um") == pytest.approx([4.0], abs=0.001)


# unreadable input

@pytest.mark.parametrize("script", ["latchup.py", "wide_metal.py"])
@pytest.mark.parametrize("content", [None, b"", b"\x00\x06\x00\x02garbled" * 40])
def test_unreadable_file(tmp_path, script, content):
    path = tmp_path / "block.gds"
    if content is not None:
        path.write_bytes(content)
    result = run(script, path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "violations" not in result.stdout


@pytest.mark.parametrize("script", ["latchup.py", "wide_metal.py"])
def test_ambiguous_top_cell(tmp_path, script):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "block.gds"))
    assert run(script, tmp_path / "block.gds").returncode == 2

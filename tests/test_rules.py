"""Tests of layout/rules.py on small layouts of known answer, written here into tmp_path."""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402


def write(tmp_path, shapes, name="case.gds"):
    """shapes: (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*rules.LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def run(path):
    proc = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in proc.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            key, value = line.split(" = ")
            figures[key] = int(value)
    return proc.returncode, figures, proc.stderr


def nmos_at(x):
    return ("Activ", x, 0.0, x + 2.0, 1.0)


def tie_at(x):
    return [("Activ", x, 0.0, x + 1.0, 1.0), ("pSD", x - 0.2, -0.2, x + 1.2, 1.2)]


# ---- LU.b


def test_n_plus_15um_from_a_tie_passes(tmp_path):
    rc, figs, _ = run(write(tmp_path, [nmos_at(0.0)] + tie_at(17.0)))
    assert rc == 0 and figs["lub_violations"] == 0


def test_n_plus_25um_from_a_tie_fails(tmp_path):
    rc, figs, _ = run(write(tmp_path, [nmos_at(0.0)] + tie_at(27.0)))
    assert rc == 0 and figs["lub_violations"] == 1


def test_the_far_part_of_a_long_n_plus_area_fails(tmp_path):
    # one 30 um strip with a tie at its left end: its right end lies 29 um away
    rc, figs, _ = run(write(tmp_path, [("Activ", 0.0, 0.0, 30.0, 1.0)] + tie_at(-2.0)))
    assert figs["lub_violations"] == 1


def test_n_plus_in_a_well_is_not_counted(tmp_path):
    shapes = [("Activ", 0.0, 0.0, 2.0, 1.0), ("NWell", -1.0, -1.0, 3.0, 2.0)] + tie_at(40.0)
    assert run(write(tmp_path, shapes))[1]["lub_violations"] == 0


# ---- wide-metal space


def lines(layer, width, gap, run, neighbour_width=0.2):
    """A wide line of `width` and a neighbour `gap` above it, facing over `run` um."""
    return [(layer, 0.0, 0.0, max(run, 5.0), width),
            (layer, 0.0, width + gap, run, width + gap + neighbour_width)]


@pytest.mark.parametrize("layer, width, gap, run, count", [
    ("Metal1", 0.5, 0.20, 2.0, 1),   # 0.20 < 0.22 beside a line wider than 0.3
    ("Metal1", 0.5, 0.23, 2.0, 0),
    ("Metal1", 0.5, 0.20, 0.8, 0),   # run under 1 um
    ("Metal1", 0.28, 0.20, 2.0, 0),  # not wide
    ("Metal2", 0.5, 0.23, 2.0, 1),   # 0.23 < 0.24 on Metal2
    ("Metal4", 0.5, 0.25, 2.0, 0),
    ("Metal3", 12.0, 0.5, 12.0, 1),  # width and run past 10 um: 0.6
    ("Metal3", 12.0, 0.65, 12.0, 0),
    ("TopMetal2", 6.0, 4.0, 60.0, 1),
    ("TopMetal2", 6.0, 5.5, 60.0, 0),
])
def test_wide_metal_space(tmp_path, layer, width, gap, run, count):
    rc, figs, err = run_case(tmp_path, lines(layer, width, gap, run))
    assert rc == 0, err
    assert figs["wide_space_violations"] == count


def run_case(tmp_path, shapes):
    return run(write(tmp_path, shapes))


# ---- inputs that must fail


def test_missing_file_fails(tmp_path):
    rc, figs, err = run(tmp_path / "none.gds")
    assert rc == 1 and figs == {} and "no such file" in err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    rc, figs, err = run(path)
    assert rc == 1 and figs == {}

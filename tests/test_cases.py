"""The trim procedure on the case files of tests/cases/, run as the product runs it:
python3 -m lietrim.trim CSV. The files are written by tests/cases/synthetic.py from the
model's equations; the first test checks that the committed files are that generator's
output, so a case cannot drift from the codes it was designed with."""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import synthetic  # noqa: E402


def run_trim(name: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "lietrim.trim", str(CASES / f"{name}.csv")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def codes(stdout: str) -> dict[str, int]:
    found = dict(re.findall(r"^(\w+_code) = (-?\d+)$", stdout, flags=re.M))
    return {k: int(v) for k, v in found.items()}


# The generator fits polynomials with numpy's linear algebra, whose last digits depend on the
# numpy build; lines without numbers must match exactly, numbers to 1e-12 relative (the trim
# reads them to far less: its solver works to 1e-4 of a code).
REL = 1e-12


def _split(text: str) -> list[tuple[str, list[float]]]:
    rows = []
    for line in text.splitlines():
        if line.startswith("#") or line.startswith("temp_c"):
            rows.append((line, []))
        else:
            rows.append(("", [float(v) for v in line.split(",")]))
    return rows


@pytest.mark.parametrize("name", sorted(synthetic.CASES))
def test_case_file_is_the_generators_output(name):
    stored = _split((CASES / f"{name}.csv").read_text())
    fresh = _split(synthetic.case_text(name))
    assert len(stored) == len(fresh)
    for n, ((s_text, s_vals), (f_text, f_vals)) in enumerate(zip(stored, fresh), start=1):
        assert s_text == f_text, f"line {n}"
        assert len(s_vals) == len(f_vals), f"line {n}"
        assert s_vals == pytest.approx(f_vals, rel=REL, abs=0.0), f"line {n}"


def test_case_check_sees_a_changed_value():
    text = synthetic.case_text("nominal")
    lines = text.splitlines()
    vals = lines[2].split(",")
    vals[1] = repr(float(vals[1]) * (1 + 1e-9))
    lines[2] = ",".join(vals)
    changed = _split("\n".join(lines))
    fresh = _split(text)
    assert changed[2][1] != pytest.approx(fresh[2][1], rel=REL, abs=0.0)


@pytest.mark.parametrize("name, want", [
    ("nominal", (32, 14, 12, 8, 0)),
    ("module1_turns_on", (30, 10, 9, 0, 0)),
    ("module3_just_on_cold", (28, 10, 12, 7, 0)),
    ("centre_just_inside", (33, 13, 12, 9, 0)),
])
def test_good_die_gives_its_designed_codes(name, want):
    res = run_trim(name)
    assert res.returncode == 0, res.stderr
    names = ("main_code", "w1_code", "w2_code", "w3_code", "w4_code")
    assert codes(res.stdout) == dict(zip(names, want))


@pytest.mark.parametrize("name, segment, words", [
    ("reversed_slope", "module 2", "reversed sign"),
    ("beyond_full_scale", "module 2", "beyond full scale"),
    ("reversed_slope_coldest", "module 3", "reversed sign"),
    ("beyond_full_scale_coldest", "module 3", "beyond full scale"),
    ("missing_curve", "module 3", "missing column w3_2"),
])
def test_bad_case_stops_naming_the_segment(name, segment, words):
    res = run_trim(name)
    assert res.returncode != 0
    assert "_code" not in res.stdout  # no codes from a trim that stopped
    assert f"trim failed: {segment}:" in res.stderr
    assert words in res.stderr

"""Centroid checks on unit maps; each layout script runs them before it writes GDS."""

from __future__ import annotations

from typing import Iterable, Sequence


class CentroidError(AssertionError):
    """A unit map whose groups do not share their centroid."""


def positions(unit_map, label: str) -> list[tuple[float, float]]:
    """(column, row) of every unit carrying label. A map is a string (one row, a character a
    unit) or a list of rows, each a string or a list of labels."""
    rows = [unit_map] if isinstance(unit_map, str) else list(unit_map)
    return [(float(c), float(r)) for r, row in enumerate(rows) for c, x in enumerate(row)
            if x == label]


def centroid(unit_map, label: str) -> tuple[float, float]:
    pts = positions(unit_map, label)
    if not pts:
        raise CentroidError(f"centroid: no unit '{label}' in the map")
    return (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))


def check(name: str, unit_map, labels: Iterable[str], counts: dict[str, int] | None = None,
          tol: float = 0.01) -> tuple[float, float]:
    """Every label's centroid must lie within tol (in unit pitches) of the first label's;
    counts, where given, must match exactly. Returns the shared centroid."""
    labels = list(labels)
    if not labels:
        raise CentroidError(f"centroid of {name}: no labels to check")
    for label, n in (counts or {}).items():
        got = len(positions(unit_map, label))
        if got != n:
            raise CentroidError(f"centroid of {name}: {got} units '{label}', expected {n}")
    ref = centroid(unit_map, labels[0])
    for label in labels[1:]:
        c = centroid(unit_map, label)
        if abs(c[0] - ref[0]) > tol or abs(c[1] - ref[1]) > tol:
            raise CentroidError(f"centroid of {name}: '{label}' at ({c[0]:.2f}, {c[1]:.2f}), "
                                f"'{labels[0]}' at ({ref[0]:.2f}, {ref[1]:.2f}) unit pitches")
    return ref

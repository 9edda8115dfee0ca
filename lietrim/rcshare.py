"""Wiring's share of a drawn source's mirror currents: python3 -m lietrim.rcshare C_LOG RC_LOG

Each log is the output of `signoff sim rc/CELL*.toml CELL_rc`, whose deck prints each output
leg's current and the core's own current as NAME_na; the same points are compared,
extraction with wire resistance against capacitance only. A leg's mirror ratio is its
current over the core's current, so that a change of the loop current itself, which moves
every leg alike, is printed apart."""

from __future__ import annotations

import math
import re
import sys

AIM_PCT = 0.1
LINE = re.compile(r"^\w+_rc (\S+)(?: (.*?))?: (.*)$")


def read(path: str) -> dict[str, dict[str, float]]:
    points: dict[str, dict[str, float]] = {}
    with open(path) as f:
        for line in f:
            m = LINE.match(line.strip())
            if not m:
                continue
            point = f"{m[1]} {m[2] or ''}".strip()
            values = dict(item.split("=", 1) for item in m[3].split(", "))
            points[point] = {k: float(v) for k, v in values.items()}
    if not points:
        raise SystemExit(f"rcshare: no bench line in {path}")
    return points


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        raise SystemExit(__doc__)
    c, rc = read(argv[0]), read(argv[1])
    if set(c) != set(rc):
        raise SystemExit(f"rcshare: points differ: {sorted(c)} against {sorted(rc)}")
    legs = sorted(k for k in next(iter(c.values())) if k.endswith("_na") and k != "core_na")
    worst = 0.0
    print(f"{'point':24s}" + "".join(f"{leg[:3]:>10s}" for leg in legs) + f"{'core':>10s}"
          + "   (wiring's share of each mirror ratio, and of the core current, %)")
    for point in sorted(c):
        for name in (*legs, "core_na"):
            for run in (c, rc):
                value = run[point].get(name)
                if value is None or not math.isfinite(value) or value <= 0:
                    raise SystemExit(f"rcshare: {name} missing or not positive at {point}")
        core = rc[point]["core_na"] / c[point]["core_na"]
        shares = [((rc[point][leg] / c[point][leg]) / core - 1) * 100 for leg in legs]
        worst = max(worst, *(abs(s) for s in shares))
        print(f"{point:24s}" + "".join(f"{s:10.4f}" for s in shares) + f"{(core - 1) * 100:10.4f}")
    verdict = "within" if worst <= AIM_PCT else "over"
    print(f"worst {worst:.4f} % ({verdict} the {AIM_PCT} % aim)")
    return 0 if worst <= AIM_PCT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

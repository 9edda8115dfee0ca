"""Wiring's share of htc_source's mirror currents: python3 -m lietrim.rcshare C_LOG RC_LOG

Each log is the output of `signoff sim rc/htc_source*.toml htc_rc`; the same points are
compared, extraction with wire resistance against capacitance only. A leg's mirror ratio is
its current over the core's supply current (the diodes, MPA and the cascode bias diode), so
that a change of the loop current itself, which moves every leg alike, is printed apart."""

from __future__ import annotations

import math
import re
import sys

LEGS = ("ih1_na", "ih2_na", "ih3_na", "ih4_na")
AIM_PCT = 0.1
LINE = re.compile(r"^htc_rc (\S+)(?: (.*?))?: (.*)$")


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
        raise SystemExit(f"rcshare: no htc_rc line in {path}")
    return points


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        raise SystemExit(__doc__)
    c, rc = read(argv[0]), read(argv[1])
    if set(c) != set(rc):
        raise SystemExit(f"rcshare: points differ: {sorted(c)} against {sorted(rc)}")
    worst = 0.0
    print(f"{'point':24s}" + "".join(f"{leg[:3]:>10s}" for leg in LEGS) + f"{'core':>10s}"
          + "   (wiring's share of each mirror ratio, and of the core current, %)")
    for point in sorted(c):
        for name in (*LEGS, "core_na"):
            for run in (c, rc):
                value = run[point].get(name)
                if value is None or not math.isfinite(value) or value <= 0:
                    raise SystemExit(f"rcshare: {name} missing or not positive at {point}")
        core = rc[point]["core_na"] / c[point]["core_na"]
        shares = [((rc[point][leg] / c[point][leg]) / core - 1) * 100 for leg in LEGS]
        worst = max(worst, *(abs(s) for s in shares))
        print(f"{point:24s}" + "".join(f"{s:10.4f}" for s in shares) + f"{(core - 1) * 100:10.4f}")
    verdict = "within" if worst <= AIM_PCT else "over"
    print(f"worst {worst:.4f} % ({verdict} the {AIM_PCT} % aim)")
    return 0 if worst <= AIM_PCT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

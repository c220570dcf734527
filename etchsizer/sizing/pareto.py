"""Pareto sets over (delay, energy, area) and the rule that picks one point from them."""
from __future__ import annotations

import math

OBJECTIVES = ("delay_ps", "energy_fj", "area_um2")


def dominates(a: dict, b: dict, keys=OBJECTIVES) -> bool:
    """a dominates b: no worse in every objective and better in at least one (smaller is better)."""
    return all(a[k] <= b[k] for k in keys) and any(a[k] < b[k] for k in keys)


def front(points: list[dict], keys=OBJECTIVES) -> list[dict]:
    """The non-dominated feasible points, in a stable order (by the objectives, then by index)."""
    feas = [p for p in points if p.get("feasible")]
    out = [p for p in feas if not any(dominates(q, p, keys) for q in feas if q is not p)]
    uniq, seen = [], set()
    for p in sorted(out, key=lambda p: tuple(p[k] for k in keys) + (p.get("index", 0),)):
        sig = tuple(round(p[k], 9) for k in keys)
        if sig not in seen:
            seen.add(sig)
            uniq.append(p)
    return uniq


def knee(points: list[dict], keys=OBJECTIVES) -> dict:
    """The stated choice rule: the point of the front with the smallest product of its objectives,
    each normalised by the front's minimum (the energy-delay-area product)."""
    if not points:
        raise ValueError("empty Pareto set: no feasible point")
    mins = {k: min(p[k] for p in points) for k in keys}

    def score(p):
        return math.prod(p[k] / mins[k] if mins[k] > 0 else 1.0 for k in keys)

    return min(points, key=lambda p: (score(p), p.get("index", 0)))

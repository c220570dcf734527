"""Measurements on simulated waveforms (numpy arrays from ngspice vectors), written once for the benches
(sim), the characterizer (char) and the blocks' transient bench (block): level crossings, windows, integrals."""
from __future__ import annotations

import numpy as np

from ..errors import EtchError


def crossings(t: np.ndarray, v: np.ndarray, level: float, direction: str) -> np.ndarray:
    """Times where v crosses `level` going up ('rise') or down ('fall'), linearly interpolated."""
    a, b = v[:-1] - level, v[1:] - level
    if direction == "rise":
        idx = np.nonzero((a < 0) & (b >= 0))[0]
    else:
        idx = np.nonzero((a > 0) & (b <= 0))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(t: np.ndarray, *arrays: np.ndarray, start: float, stop: float):
    """Slice of (t, arrays...) with start <= t <= stop."""
    m = (t >= start) & (t <= stop)
    return (t[m],) + tuple(a[m] for a in arrays)


def first_crossing(t: np.ndarray, v: np.ndarray, level: float, t_from: float, rising: bool | None = None) -> float | None:
    """The first crossing of `level` at or after t_from (rising, falling or either), or None."""
    k0 = int(np.searchsorted(t, t_from))
    tw, vw = t[k0:], v[k0:]
    found = [c[0] for d in (("rise",) if rising else ("fall",) if rising is False else ("rise", "fall"))
             if len(c := crossings(tw, vw, level, d))]
    return float(min(found)) if found else None


def last_crossing(t, v, level, direction, start, stop, required: bool = True) -> float | None:
    """The last `direction` crossing of `level` inside [start, stop]; without one, an EtchError (or None when
    not `required`)."""
    tw, vw = window(t, v, start=start, stop=stop)
    c = crossings(tw, vw, level, direction) if len(tw) > 1 else []
    if not len(c):
        if not required:
            return None
        raise EtchError(f"no {direction} crossing of {level:.3g} V between {start:.4g} and {stop:.4g} s: "
                        "the output did not switch (check the arc's side condition)")
    return float(c[-1])


def edge(t, v, vdd: float, direction: str, start: float, stop: float, lo_pct=20.0, hi_pct=80.0, mid_pct=50.0):
    """(t at mid, transition time lo..hi) of the last `direction` edge of v inside [start, stop]."""
    t_mid = last_crossing(t, v, vdd * mid_pct / 100, direction, start, stop)
    t_lo = last_crossing(t, v, vdd * lo_pct / 100, direction, start, stop)
    t_hi = last_crossing(t, v, vdd * hi_pct / 100, direction, start, stop)
    return t_mid, abs(t_hi - t_lo)


def integral(t, y, start: float, stop: float, *, baseline: float = 0.0, ends: bool = True) -> float:
    """Integral of (y - baseline) dt over [start, stop], trapezoids on the simulator's time points.

    ends=True: the wave is interpolated at start and stop (the exact integral of the piecewise-linear wave
    over the interval; the dynamic benches). ends=False: only the time points inside the interval count
    (the characterizer's energies and charges, and the blocks' cycle energies, as their figures were made)."""
    if ends:
        m = (t >= start) & (t <= stop)
        tw = np.concatenate([[start], t[m], [stop]])
        yw = np.concatenate([[np.interp(start, t, y)], y[m], [np.interp(stop, t, y)]])
    else:
        tw, yw = window(t, y, start=start, stop=stop)
        if len(tw) < 2:
            raise EtchError(f"fewer than two time points in [{start:.4g}, {stop:.4g}]: lengthen the transient")
    return float(np.trapezoid(yw - baseline, tw))


def charge(t, i, start: float, stop: float, baseline: float = 0.0) -> float:
    """Charge of a current over [start, stop] at the time points inside it (the characterizer's rule)."""
    return integral(t, i, start, stop, baseline=baseline, ends=False)


def ps(x):
    """Seconds to picoseconds at 0.1 ps (None stays None)."""
    return None if x is None else round(x * 1e12, 1)


# --- stimuli -------------------------------------------------------------------------------------------

class Wave:
    """Piecewise-linear source: levels (0/1 logic or volts) with ramps of `slew` seconds."""

    def __init__(self, v0: float):
        self.pts = [(0.0, v0)]

    @property
    def last(self) -> float:
        return self.pts[-1][1]

    def to(self, t: float, v: float, slew: float):
        if v == self.last:
            return
        t = max(t, self.pts[-1][0] + 1e-15)
        self.pts += [(t, self.last), (t + slew, v)]

    def pulse(self, t: float, v: float, width: float, ramp: float):
        base = self.last
        self.to(t, v, ramp)
        self.to(t + ramp + width, base, ramp)

    def pwl(self) -> str:
        return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in self.pts) + ")"


def phases(inputs: list[str], phases: list[tuple[float, dict]], vdd: float, slew: float) -> tuple[dict, list[float]]:
    """Waves for a list of (duration s, full input dict); returns (waves, start time of each phase)."""
    waves = {i: Wave(phases[0][1][i] * vdd) for i in inputs}
    starts, t = [], 0.0
    for dur, vec in phases:
        starts.append(t)
        for i in inputs:
            waves[i].to(t, vec[i] * vdd, slew)
        t += dur
    starts.append(t)
    return waves, starts

"""Static noise margin from the two half-cell transfer curves of a bitcell.

Method: on each 45-degree line Q - QB = c the gap in Q between the two curves is the side
of the largest square with its diagonal there, and a lobe's SNM is the largest gap between
the metastable point and a stable point.
"""

from dataclasses import dataclass

import numpy as np

from . import wrdata

# Sweeps coarser than this miss the lobe's corner by too much to be judged.
MAX_STEP = 0.01
# Curves may leave the rails or rise against the sweep by this much (fraction of the sweep).
RAIL_SLACK = 0.05
RISE_SLACK = 1e-3
# Differences below this are the two curves touching, not a lobe.
TOUCH = 1e-4


class SnmError(Exception):
    pass


@dataclass(frozen=True)
class Butterfly:
    """One sweep of the forced node, shared by both halves.

    qb_of_q is QB with Q forced to the sweep, q_of_qb is Q with QB forced to it.
    """
    sweep: np.ndarray
    qb_of_q: np.ndarray
    q_of_qb: np.ndarray
    source: str = "curves"


@dataclass(frozen=True)
class Margins:
    q_low: float
    q_high: float

    @property
    def snm(self):
        return min(self.q_low, self.q_high)


def read(path):
    """Reads the three columns that the butterfly benches write with wrdata."""
    table = wrdata.read(path, ("sweep", "QB", "Q"), SnmError)
    return Butterfly(table[:, 0], table[:, 1], table[:, 2], str(path))


def _check(curves):
    sweep, qb, q = curves.sweep, curves.qb_of_q, curves.q_of_qb
    name = curves.source
    if len(sweep) < 3:
        raise SnmError(f"{name}: only {len(sweep)} points")
    if np.any(np.diff(sweep) < 0):
        raise SnmError(f"{name}: the sweep column goes backwards")
    top = sweep[-1]
    if top <= 0:
        raise SnmError(f"{name}: the sweep ends at {top:g} V")
    if abs(sweep[0]) > RAIL_SLACK * top:
        raise SnmError(f"{name}: the sweep starts at {sweep[0]:g} V, not at 0")
    for label, output in (("QB", qb), ("Q", q)):
        low, high = output.min(), output.max()
        if low < -RAIL_SLACK * top or high > (1 + RAIL_SLACK) * top:
            raise SnmError(f"{name}: {label} runs from {low:g} V to {high:g} V, "
                           f"outside the 0 to {top:g} V sweep")
        rise = np.max(np.diff(output))
        if rise > RISE_SLACK * top:
            raise SnmError(f"{name}: the {label} curve rises by {rise * 1e3:.3g} mV "
                           "while its input rises, so it is no inverter")
    step = np.max(np.diff(sweep))
    if step > MAX_STEP * top * (1 + 1e-9):
        raise SnmError(f"{name}: sweep steps of up to {step * 1e3:.3g} mV are too coarse "
                       f"for a {top:g} V butterfly (at most {MAX_STEP * top * 1e3:.3g} mV)")
    return top


def _by_diagonal(diagonal, position, name, label):
    """Q along the curve as a function of c = Q - QB, which must grow along it."""
    step = np.diff(diagonal)
    keep = np.concatenate(([True], (step != 0) | (np.diff(position) != 0)))
    diagonal, position = diagonal[keep], position[keep]
    if np.any(np.diff(diagonal) <= 0):
        raise SnmError(f"{name}: the {label} curve folds back on a 45-degree line")
    return diagonal, position


def margins(curves):
    """Both lobes of the butterfly, in volts."""
    top = _check(curves)
    name = curves.source

    # curve A is (sweep, QB), curve B is (Q, sweep); both as Q against c = Q - QB
    c_a, x_a = _by_diagonal(curves.sweep - curves.qb_of_q, curves.sweep, name, "QB")
    c_b, x_b = _by_diagonal((curves.q_of_qb - curves.sweep)[::-1], curves.q_of_qb[::-1], name, "Q")

    low, high = max(c_a[0], c_b[0]), min(c_a[-1], c_b[-1])
    if high <= low:
        raise SnmError(f"{name}: the two curves share no 45-degree line")
    points = np.concatenate((c_a, c_b, [low, high]))
    points = np.unique(points[(points >= low) & (points <= high)])

    # exact for piecewise-linear curves, whose extremes lie on the breakpoints
    gap = np.interp(points, c_a, x_a) - np.interp(points, c_b, x_b)

    # a lobe is a run of one sign; Q low lies before the metastable point (+ to -)
    sign = np.where(np.abs(gap) <= TOUCH * top, 0, np.sign(gap))
    runs = []
    for index in np.flatnonzero(sign):
        if runs and runs[-1][0] == sign[index]:
            runs[-1][1].append(index)
        else:
            runs.append((sign[index], [index]))
    flips = [k for k in range(len(runs) - 1) if runs[k][0] > 0 and runs[k + 1][0] < 0]
    if not flips:
        raise SnmError(f"{name}: the curves cross at no metastable point, so the cell "
                       "is not bistable and has no second lobe")
    if len(flips) > 1:
        raise SnmError(f"{name}: the curves cross at {len(flips)} metastable points, "
                       "where a butterfly has one")
    before, after = runs[flips[0]][1], runs[flips[0] + 1][1]
    return Margins(float(np.max(gap[before])), float(np.max(-gap[after])))


def snm(curves):
    """The smaller lobe's SNM in volts."""
    return margins(curves).snm


def snm_file(path):
    return snm(read(path))

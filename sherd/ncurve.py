"""Static noise and write-trip margins from the read N-curve of a bitcell.

The N-curve is the current injected into Q against V(Q), with QB free. It crosses zero at the
stable low point A, the metastable point B and the stable high point C, rising, falling and
rising again.
"""

from dataclasses import dataclass

import numpy as np

from . import wrdata

# Sweeps coarser than this (fraction of the sweep) misplace the zeros by too much.
MAX_STEP = 1 / 200
# The sweep may start this far from 0 (fraction of the sweep), for the drop across the forcing resistor.
START_SLACK = 1e-5
# C sits within microvolts of the supply, where only leakage of either sign flows. At the end of
# the sweep we take a current below this fraction of the largest current (the SINM on a good
# curve) as zero, so a tail that stays a hair below zero still gives C at the supply.
END_ZERO = 1e-4


class NCurveError(Exception):
    pass


@dataclass(frozen=True)
class NCurveFigures:
    """WTI is the magnitude of the most negative current between B and C, so it is positive."""
    svnm: float
    sinm: float
    wtv: float
    wti: float


def read(path):
    """Reads the voltage and current columns that the N-curve bench writes with wrdata."""
    table = wrdata.read(path, ("V(Q)", "current"), NCurveError)
    return table[:, 0], table[:, 1]


def _check(voltage, current):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise NCurveError(f"voltage and current differ in shape ({voltage.shape} and {current.shape})")
    if len(voltage) < 3:
        raise NCurveError(f"only {len(voltage)} points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise NCurveError("a value is not finite")
    rise = np.diff(voltage)
    if np.any(rise <= 0):
        where = voltage[np.argmax(rise <= 0) + 1]
        raise NCurveError(f"the sweep goes backwards or repeats itself at {where:g} V")
    top = voltage[-1]
    if abs(voltage[0]) > START_SLACK * top:
        raise NCurveError(f"the sweep starts at {voltage[0]:g} V, not at 0")
    step = rise.max()
    if step > MAX_STEP * top * (1 + 1e-9):
        raise NCurveError(f"sweep steps of up to {step * 1e3:.3g} mV are too coarse for a "
                          f"{top:g} V sweep (at most {MAX_STEP * top * 1e3:.3g} mV)")
    return voltage, current


def _zeros(voltage, current):
    """Voltages and directions (+1 rising) where the current changes sign.

    Between two samples the zero is interpolated, and a run of samples at exactly zero between
    opposite signs gives its middle.
    """
    zeros = []
    signed = np.flatnonzero(current)
    for before, after in zip(signed[:-1], signed[1:]):
        if np.sign(current[before]) == np.sign(current[after]):
            continue
        if after == before + 1:
            share = current[before] / (current[before] - current[after])
            where = voltage[before] + share * (voltage[after] - voltage[before])
        else:
            where = voltage[before + 1:after].mean()
        zeros.append((float(where), int(np.sign(current[after]))))

    # zeros that end the sweep after a negative current are C
    if len(signed) and signed[-1] < len(current) - 1 and current[signed[-1]] < 0:
        zeros.append((float(voltage[signed[-1] + 1]), 1))
    return zeros


def _extreme(voltage, current, low, high, pick):
    inside = (voltage > low) & (voltage < high)
    return float(pick(np.concatenate(([0.0], current[inside]))))


def figures(voltage, current):
    """SVNM and WTV in volts, SINM and WTI in amperes, from a sweep of V(Q) from 0 to the supply."""
    voltage, current = _check(voltage, current)
    largest = current.max()
    if largest <= 0:
        raise NCurveError("the current never turns positive, so the cell is monostable with Q high")

    # leakage at the end of the sweep counts as zero
    current = current.copy()
    quiet = np.abs(current) <= END_ZERO * largest
    tail = len(current)
    while tail > 0 and quiet[tail - 1]:
        tail -= 1
    current[tail:] = 0.0

    zeros = _zeros(voltage, current)
    if len(zeros) != 3:
        found = ", ".join(f"{where:.4g}" for where, _ in zeros)
        if len(zeros) == 1:
            raise NCurveError(f"the current crosses zero once ({found} V), so the cell is monostable")
        raise NCurveError(f"the current crosses zero {len(zeros)} times ({found or 'none'} V), "
                          "where an N-curve has 3")
    (stable_low, direction), (metastable, _), (stable_high, _) = zeros
    if direction < 0:
        raise NCurveError(f"the current falls through zero at {stable_low:.4g} V, "
                          "so the first zero is not a stable point")

    return NCurveFigures(
        svnm=metastable - stable_low,
        sinm=_extreme(voltage, current, stable_low, metastable, np.max),
        wtv=stable_high - metastable,
        wti=-_extreme(voltage, current, metastable, stable_high, np.min),
    )


def figures_file(path):
    voltage, current = read(path)
    try:
        return figures(voltage, current)
    except NCurveError as error:
        raise NCurveError(f"{path}: {error}") from None

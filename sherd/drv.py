"""Data-retention voltage of a bitcell from hold butterflies at falling supply levels.

The bench steps the cell supply down from the retention rail on a grid of at most 5 mV and
writes the hold butterfly of one cell at each level. We take both lobes of each level from
snm.margins and call a lobe open when it is at least 1 % of that level's supply (OPEN). The
retention voltage is the lowest level at which both lobes are open and every higher level is
open as well.

The threshold sits about three times above what the margin code resolves at the same supply.
The bench samples the curves every supply / 500 (0.2 %). snm.MAX_STEP alone would pass a step
of 1 %, as large as the threshold itself, so we refuse anything coarser than supply / 400
(MAX_STEP, 0.25 %). snm.TOUCH zeroes gaps under 0.01 % of the supply, and snm.RISE_SLACK lets a
curve climb 0.1 % of the supply between samples. Together that is 0.31 % with the bench's sweep
and 0.36 % at worst, or 0.36 mV at 100 mV and 1.3 mV at 350 mV, against a threshold of 1 mV
and 3.5 mV there. A level whose curves cross only once (snm.margins finds no metastable point)
is closed, with both lobes at zero.

Three sweeps give no figure and raise DrvError: one that does not hold at its top level, so no
level holds above the figure, one that still holds at its lowest level, which would only bound
the retention voltage from above, and one whose lobes fall from more than COLLAPSE thresholds to
closed within one step. A latch's lobes shrink over many steps before they close, so such a fall
means that ngspice lost the cell's DC solution at that level (seen at ss_cold with the kit's
default gmin, where lobes of 55 mV at 185 mV gave way to one crossing at 180 mV). If the cell
holds again at a level below the first closed one, the figure stays at the first closure from
the top, because the supply has to pass through the closed level, and the levels that reopened
are listed in the result.
"""

from dataclasses import dataclass, replace

import numpy as np

from . import snm, wrdata

OPEN = 0.01
MAX_STEP = 1 / 400
# Coarsest supply grid the figure may come from, in volts
MAX_GRID = 0.005
# Supplies of one grid differ by exactly its step, up to the digits that wrdata prints.
GRID_SLACK = 1e-6
# Lobes this many thresholds wide just above a closed level are a lost solution, not a closure.
# Over 91 genuine sweeps the smaller lobe at the last open level was at most 3.4 thresholds.
COLLAPSE = 5
# snm.margins has no error type of its own for a cell with one crossing, so we know it by this text.
MONOSTABLE = "not bistable"


class DrvError(Exception):
    pass


@dataclass(frozen=True)
class Level:
    """q_low and q_high are in volts, and both are zero where the curves cross only once."""
    supply: float
    q_low: float
    q_high: float
    bistable: bool = True

    @property
    def threshold(self):
        return OPEN * self.supply

    @property
    def open(self):
        return self.q_low >= self.threshold and self.q_high >= self.threshold


@dataclass(frozen=True)
class Retention:
    """drv is in volts. first_closed is the level just below it, reopened the open levels under that, and
    unjudged the levels under it that could not be judged, with the reason."""
    drv: float
    levels: tuple
    first_closed: Level
    reopened: tuple
    unjudged: tuple = ()


def read(path):
    """The hold butterflies of the bench's drv.dat as (supply, snm.Butterfly) pairs, top level first."""
    table = wrdata.read(path, ("sweep", "supply", "QB", "Q"), DrvError)
    supply = table[:, 1]
    starts = np.concatenate(([0], np.flatnonzero(np.diff(supply) != 0) + 1, [len(supply)]))
    blocks = []
    for first, last in zip(starts[:-1], starts[1:]):
        level = float(supply[first])
        name = f"{path} at {level * 1e3:g} mV"
        blocks.append((level, snm.Butterfly(table[first:last, 0], table[first:last, 2], table[first:last, 3], name)))
    check_grid(path, [level for level, _ in blocks])
    return blocks


def check_grid(path, supplies):
    if len(supplies) < 2:
        raise DrvError(f"{path}: {len(supplies)} supply levels, where a sweep needs at least two")
    steps = -np.diff(supplies)
    if np.any(steps <= 0):
        where = supplies[int(np.argmax(steps <= 0)) + 1]
        raise DrvError(f"{path}: the supply does not fall at {where * 1e3:g} mV; the levels must step down once each")
    grid = steps[0]
    if grid > MAX_GRID * (1 + 1e-9):
        raise DrvError(f"{path}: supply steps of {grid * 1e3:g} mV are coarser than {MAX_GRID * 1e3:g} mV")
    if np.any(np.abs(steps - grid) > GRID_SLACK):
        where = supplies[int(np.argmax(np.abs(steps - grid) > GRID_SLACK)) + 1]
        raise DrvError(f"{path}: the supply grid is not even at {where * 1e3:g} mV "
                       f"(steps from {steps.min() * 1e3:g} to {steps.max() * 1e3:g} mV)")


def level(supply, curves):
    """Both lobes of one level. A level whose cell is not bistable has both lobes at zero."""
    if supply <= 0:
        raise DrvError(f"{curves.source}: a supply of {supply:g} V")
    top = curves.sweep[-1]
    if abs(top - supply) > MAX_STEP * supply:
        raise DrvError(f"{curves.source}: the butterfly is swept to {top * 1e3:g} mV, not to its supply")
    step = np.max(np.diff(curves.sweep)) if len(curves.sweep) > 1 else np.inf
    if step > MAX_STEP * supply * (1 + 1e-9):
        raise DrvError(f"{curves.source}: sweep steps of up to {step * 1e6:.3g} uV are too coarse to "
                       f"judge a lobe against {OPEN * supply * 1e3:.3g} mV (at most {MAX_STEP * supply * 1e6:.3g} uV)")
    try:
        found = snm.margins(curves)
    except snm.SnmError as error:
        if MONOSTABLE not in str(error):
            raise DrvError(str(error)) from None
        return Level(supply, 0.0, 0.0, bistable=False)
    return Level(supply, found.q_low, found.q_high)


def retention(levels):
    """The retention voltage of `levels`, which must run from the top level down."""
    levels = tuple(levels)
    if not levels:
        raise DrvError("no supply levels")
    top, bottom = levels[0], levels[-1]
    if not top.open:
        if not any(one.open for one in levels):
            raise DrvError(f"the cell holds at no level from {top.supply * 1e3:g} mV down to "
                           f"{bottom.supply * 1e3:g} mV, so there is no retention voltage to give")
        raise DrvError(f"the cell does not hold at the top level of {top.supply * 1e3:g} mV "
                       f"({_lobes(top)}), so no level above the figure is known to hold")

    closed = next((index for index, one in enumerate(levels) if not one.open), None)
    if closed is None:
        raise DrvError(f"the cell still holds at the lowest level of {bottom.supply * 1e3:g} mV "
                       f"({_lobes(bottom)}), so the retention voltage lies lower than the sweep reaches")
    last = levels[closed - 1]
    if min(last.q_low, last.q_high) > COLLAPSE * last.threshold:
        raise DrvError(f"the lobes fall from {describe(last)} to {describe(levels[closed])} within one step, "
                       "which a latch does not do; ngspice most likely lost the cell's DC solution there")
    reopened = tuple(one for one in levels[closed + 1:] if one.open)
    return Retention(last.supply, levels, levels[closed], reopened)


def _lobes(one):
    if not one.bistable:
        return "not bistable"
    return (f"low lobe {one.q_low * 1e3:.3g} mV, high lobe {one.q_high * 1e3:.3g} mV, "
            f"open from {one.threshold * 1e3:.3g} mV")


def describe(one):
    return f"{one.supply * 1e3:g} mV: {_lobes(one)}"


def retention_file(path):
    """As retention(), from the bench's file.

    Below the first closed level ngspice's tolerances (reltol 1e-3 of the node voltage, as large as
    snm.RISE_SLACK) can leave a curve that the SNM code refuses. Such a level can't change the figure,
    so it is kept as a note in unjudged; at or above the first closure it fails the sweep."""
    levels, unjudged = [], []
    for supply, curves in read(path):
        try:
            one = level(supply, curves)
        except DrvError as error:
            if all(judged.open for judged in levels):
                raise
            unjudged.append(f"{supply * 1e3:g} mV: {error}")
            continue
        levels.append(one)
    return replace(retention(levels), unjudged=tuple(unjudged))

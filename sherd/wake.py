"""The macro bench's figures from its traces: the wake, the read-back errors and the rail in retention.

The bench writes one table, a row per time point, of the columns in COLUMNS. Two sequences run in turn: eight
writes of a checkerboard (of its inverse in the second), SLEEP high for the dwell, then 24 reads of words 0 to 7
without waiting. Each read is sampled when WLE falls.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import wrdata

WORDS, BITS = 8, 8
PASSES = 3
CYCLE = 10e-9
# A read that never comes good counts as the end of the read window plus one cycle.
NEVER = (WORDS * PASSES + 1) * CYCLE
WAKE_LEFT = 0.05  # the rail is awake within this of VDD
STRAY_SHARE = 0.2  # a word line above this share of VDDA is open
HOLD = 2e-9  # after WLE falls, the address may change only at the next cycle's start
WINDOW = 50e-9  # the last part of each dwell, over which currents are averaged
# The dwell's end is taken this long before SLEEP's falling edge, so that no switching of the wake enters it.
GUARD = 1e-9
COLUMNS = (("time", "sleep", "wle", "addr0", "addr1", "addr2", "vdda")
           + tuple(f"dout{bit}" for bit in range(BITS)) + tuple(f"wl{word}" for word in range(WORDS))
           + tuple(f"bl{bit}" for bit in range(BITS)) + tuple(f"blb{bit}" for bit in range(BITS))
           + ("vret_a", "vdd_a"))
FIGURES = ("wake_ns", "errors", "rail_retention_mv", "rail_ns", "droop_mv", "retention_na", "vret_na", "wl_strays",
           "bitline_drop_mv")


class WakeError(Exception):
    pass


def pattern(sequence, word):
    """The data of `word` in `sequence`: 0x55 in even words and 0xAA in odd ones, inverted in the second."""
    value = 0x55 if word % 2 == 0 else 0xAA
    return value ^ 0xFF if sequence else value


@dataclass
class Trace:
    columns: dict  # name -> array over time

    def __getitem__(self, name):
        return self.columns[name]


def read(path):
    table = wrdata.read(path, COLUMNS, WakeError)
    time = table[:, 0]
    if len(time) < 100 or np.any(np.diff(time) <= 0):
        raise WakeError(f"{path}: the trace holds {len(time)} rows or its time does not rise")
    return Trace({name: table[:, index] for index, name in enumerate(COLUMNS)})


def edges(time, signal, level, rising):
    """Times where `signal` crosses `level` in the given sense, interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def at(trace, name, when):
    return np.interp(when, trace["time"], trace[name])


def word_at(trace, when, supply):
    bits = [at(trace, f"dout{bit}", when) > supply / 2 for bit in range(BITS)]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def address_at(trace, when, supply):
    return sum(int(at(trace, f"addr{bit}", when) > supply / 2) << bit for bit in range(3))


@dataclass
class Sequence:
    slept: float
    woken: float
    samples: list  # (time, address, word read, word expected)


def sequences(trace, supply):
    """The two sequences: each dwell's SLEEP edges and the reads that follow it, up to the next dwell."""
    time = trace["time"]
    ups, downs = edges(time, trace["sleep"], supply / 2, True), edges(time, trace["sleep"], supply / 2, False)
    if len(ups) != 2 or len(downs) != 2 or not ups[0] < downs[0] < ups[1] < downs[1]:
        raise WakeError(f"the trace holds {len(ups)} SLEEP rises and {len(downs)} falls, not two dwells in turn")
    samples = edges(time, trace["wle"], supply / 2, False)
    found = []
    for index, (slept, woken) in enumerate(zip(ups, downs)):
        stop = ups[1] if index == 0 else time[-1]
        # the reads are the first cycles after the dwell; the next sequence's writes follow them
        reads = [when for when in samples if woken < when < stop][:WORDS * PASSES]
        if len(reads) != WORDS * PASSES:
            raise WakeError(f"sequence {index + 1} holds {len(reads)} reads after its dwell, not {WORDS * PASSES}")
        found.append(Sequence(slept, woken, [(when, address_at(trace, when, supply), word_at(trace, when, supply),
                                              pattern(index, address_at(trace, when, supply))) for when in reads]))
    return found


def wake_time(sequence):
    """From SLEEP falling to the first read after which every read of the sequence is right; NEVER if none is."""
    good = [read == expected for _, _, read, expected in sequence.samples]
    for index in range(len(good)):
        if all(good[index:]):
            return sequence.samples[index][0] - sequence.woken
    return NEVER


def errors(sequence):
    """Wrong words in the last pass."""
    return sum(read != expected for _, _, read, expected in sequence.samples[-WORDS:])


def window(trace, stop):
    time = trace["time"]
    inside = (time >= stop - WINDOW) & (time <= stop)
    if inside.sum() < 2:
        raise WakeError(f"the trace holds {inside.sum()} points in the last {WINDOW * 1e9:g} ns of a dwell")
    return inside


def mean(trace, name, inside):
    time = trace["time"][inside]
    return float(np.trapezoid(trace[name][inside], time) / (time[-1] - time[0]))


def strays(trace):
    """Word-line excursions above STRAY_SHARE of VDDA outside the cycles that address their row: from WLE rising to
    HOLD after it falls."""
    time = trace["time"]
    supply_wle = max(trace["wle"].max(), 1e-9)
    rises = edges(time, trace["wle"], supply_wle / 2, True)
    falls = edges(time, trace["wle"], supply_wle / 2, False)
    count = 0
    for word in range(WORDS):
        line = trace[f"wl{word}"] - STRAY_SHARE * trace["vdda"]
        allowed = np.zeros_like(time, dtype=bool)
        for rise in rises:
            fall = falls[falls > rise]
            if len(fall) == 0:
                continue
            if address_at(trace, rise, supply_wle) == word:
                allowed |= (time >= rise) & (time <= fall[0] + HOLD)
        opened = (line > 0) & ~allowed
        count += int(np.count_nonzero(opened[1:] & ~opened[:-1]) + int(opened[0]))
    return count


def figures(trace, supply, vret):
    """Every figure of the bench, each the worse of the two sequences; the rail in retention is the one farther
    from VRET."""
    found = sequences(trace, supply)
    time, rail = trace["time"], trace["vdda"]
    wakes = [wake_time(sequence) for sequence in found]
    held = [at(trace, "vdda", sequence.woken - GUARD) for sequence in found]
    retention = [window(trace, sequence.woken - GUARD) for sequence in found]
    rail_times = []
    for sequence in found:
        up = edges(time, rail, supply - WAKE_LEFT, True)
        up = up[up > sequence.woken]
        rail_times.append(up[0] - sequence.woken if len(up) else NEVER)
    # Active cycles: all but the dwell and the cycles of the wake, up to the first cycle that starts with the rail
    # within WAKE_LEFT of VDD
    enables = edges(time, trace["wle"], supply / 2, True)
    if len(enables) == 0:
        raise WakeError("WLE never rises")
    # from the start of the first cycle to the end of the last read's cycle, so that reset and the end stay out
    first = enables[0] - 5e-9
    active = (time >= first) & (time <= found[-1].samples[-1][0] + HOLD)
    for sequence, rail_time in zip(found, rail_times):
        awake = sequence.woken + math.ceil(rail_time / CYCLE - 1e-9) * CYCLE
        active &= ~((time >= sequence.slept) & (time < awake))
    drops = [max(at(trace, "vdda", sequence.woken - GUARD) - min(at(trace, f"{side}{bit}", sequence.woken - GUARD)
                                                         for side in ("bl", "blb") for bit in range(BITS)), 0.0)
             for sequence in found]
    return {
        "wake_ns": 1e9 * max(wakes),
        "errors": sum(errors(sequence) for sequence in found),
        "rail_retention_mv": 1e3 * max(held, key=lambda value: abs(value - vret)),
        "rail_ns": 1e9 * max(rail_times),
        "droop_mv": 1e3 * (supply - float(rail[active].min())),
        "retention_na": 1e9 * max(mean(trace, "vret_a", inside) + mean(trace, "vdd_a", inside) for inside in retention),
        "vret_na": 1e9 * min(mean(trace, "vret_a", inside) for inside in retention),
        "wl_strays": strays(trace),
        "bitline_drop_mv": 1e3 * max(drops),
    }


def main(path, supply, vret):
    values = figures(read(path), supply, vret)
    for name in FIGURES:
        value = values[name]
        if not math.isfinite(value):
            raise WakeError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")

"""`sherd size power`: the PMOS header, the NMOS clamp and the header's gate driver from the EKV devices."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import sizes


class SwitchError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    # (finger width, length, fingers) of every choice, and the finger widths of the gate driver with its counts
    header: tuple
    clamp: tuple
    drive_w: float
    drive_fingers: tuple

    def geometries(self):
        """(model, width, length) of every choice and of the halved header, for the sweeps."""
        found = {(sizes.PMOS, w, l) for w, l, _ in self.header}
        found |= {(sizes.PMOS, round(w / 2, 6), l) for w, l, _ in self.header}
        found |= {(sizes.NMOS, w, l) for w, l, _ in self.clamp}
        found |= {(model, self.drive_w, 0.13) for model in (sizes.NMOS, sizes.PMOS)}
        return found


def _numbers(entry, key, where, kind=float):
    values = entry.get(key)
    if not isinstance(values, list) or not values:
        raise SwitchError(f"{where}.{key} must be a non-empty list")
    try:
        found = tuple(kind(value) for value in values)
    except (TypeError, ValueError) as error:
        raise SwitchError(f"{where}.{key} holds {values!r} ({error})") from None
    if kind is int and any(value != original for value, original in zip(found, values)):
        raise SwitchError(f"{where}.{key} must hold whole numbers, not {values!r}")
    return found


def _choices(table, name, path, even):
    where = f"{path}: power.{name}"
    entry = table.get("power", {}).get(name)
    if not isinstance(entry, dict):
        raise SwitchError(f"{where} is missing")
    widths, lengths = _numbers(entry, "w", where), _numbers(entry, "l", where)
    fingers = _numbers(entry, "fingers", where, int)
    for value, step in [(w, sizes.WIDTH_STEP) for w in widths] + [(l, sizes.LENGTH_STEP) for l in lengths]:
        if value < 0.13 - 1e-9 or abs(value / step - round(value / step)) > 1e-6:
            raise SwitchError(f"{where} size {value:g} um is below the kit's minimum or off the {step * 1000:g} nm grid")
    if any(count < 1 for count in fingers):
        raise SwitchError(f"{where}.fingers must be positive, not {list(fingers)}")
    if even and any(count % 2 for count in fingers):
        raise SwitchError(f"{where}.fingers must be even, so that the halved header is drawn alike, not {list(fingers)}")
    if even and any(w < 2 * 0.15 - 1e-9 for w in widths):
        raise SwitchError(f"{where}.w must be at least twice the minimum width of 0.15 um, so that its half can be drawn")
    return tuple(sorted((w, l, n) for w in set(widths) for l in set(lengths) for n in set(fingers)))


def load_grid(path=sizes.SEARCH):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SwitchError(f"{path}: {error}") from None
    drive = table.get("power", {}).get("drive")
    if not isinstance(drive, dict):
        raise SwitchError(f"{path}: power.drive is missing")
    widths = _numbers(drive, "w", f"{path}: power.drive")
    if len(widths) != 1:
        raise SwitchError(f"{path}: power.drive takes one finger width, not {list(widths)}")
    return Grid(header=_choices(table, "header", path, even=True), clamp=_choices(table, "clamp", path, even=False),
                drive_w=widths[0], drive_fingers=tuple(sorted(set(_numbers(drive, "fingers", f"{path}: power.drive", int)))))


def search_geometries(path=sizes.SEARCH):
    """Every geometry that the power sizing may draw, or none where the search file has no power part."""
    table = tomllib.loads(Path(path).read_text())
    if "power" not in table:
        return set()
    return load_grid(path).geometries()

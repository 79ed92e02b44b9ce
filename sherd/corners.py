"""The sign-off corners, read from the locked limits file."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import sizes, spice

LIMITS = sizes.ROOT / "signoff" / "sherd.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    # retention level, from the corner's params
    vret: float


def load(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such limits file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    kit = table.get("kit")
    if kit != spice.KIT:
        raise CornerError(f"{path}: kit {kit!r} is not {spice.KIT}, the only kit whose models the sweeps know")

    found = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]), float(entry["vdd"]),
                            float(entry["params"]["vret"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: a corner needs name, process, temp, vdd and params.vret ({error})") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has process {corner.process!r}, "
                              f"not one of {', '.join(PROCESSES)}")
        if not 0 < corner.vdd < 2:
            raise CornerError(f"{path}: corner {corner.name} has vdd = {corner.vdd:g} V")
        if not 0 < corner.vret < corner.vdd:
            raise CornerError(f"{path}: corner {corner.name} has vret = {corner.vret:g} V, not below vdd")
        found.append(corner)
    if not found:
        raise CornerError(f"{path}: no corners")
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise CornerError(f"{path}: a corner name appears twice")
    return found


def pick(corners, names):
    """The corners named, in the order given; all of them for no names."""
    if not names:
        return list(corners)
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CornerError(f"unknown corner {', '.join(unknown)} (known: {', '.join(known)})")
    return [known[name] for name in names]

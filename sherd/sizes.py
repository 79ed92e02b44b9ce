"""Reads design/sizes.toml, the one source of every device size."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.toml"

# The kit device of every entry in the sizes file, by block and name
MODELS = {
    "bitcell": {"pd": "sg13_lv_nmos", "ax": "sg13_lv_nmos", "pu": "sg13_lv_pmos"},
}


class SizesError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    w: float
    l: float
    fingers: int = 1


def load(path=SIZES):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no such sizes file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None


def device(table, block, name):
    """One device of a block, with its width and length in um checked."""
    try:
        entry = table[block][name]
        size = Device(float(entry["w"]), float(entry["l"]), int(entry.get("fingers", 1)))
    except (KeyError, TypeError, ValueError) as error:
        raise SizesError(f"sizes: {block}.{name} needs w and l in um ({error})") from None
    if size.w <= 0 or size.l <= 0 or size.fingers < 1:
        raise SizesError(f"sizes: {block}.{name} has a size that can't be drawn: {size}")
    return size


def geometries(table):
    """Every (model, finger width, length) that the sizes file draws, sorted."""
    found = set()
    for block, devices in MODELS.items():
        for name, model in devices.items():
            size = device(table, block, name)
            found.add((model, size.w, size.l))
    return sorted(found)

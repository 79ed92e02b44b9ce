"""Reads design/sizes.toml, the one source of every device size."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.toml"

# The kit device of every entry in the sizes file, by block and name
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
MODELS = {
    "bitcell": {"pd": NMOS, "ax": NMOS, "pu": PMOS},
    "precharge": {"charge": PMOS, "equalise": PMOS},
    "write_driver": {"invert_n": NMOS, "invert_p": PMOS, "enable": NMOS, "data": NMOS},
    "sense": {"sense_n": NMOS, "sense_p": PMOS, "gate_n": NMOS, "gate_p": PMOS},
    "row_driver": {"decode_n": NMOS, "decode_p": PMOS, "drive_n": NMOS, "drive_p": PMOS},
    "power": {"header": PMOS, "clamp": NMOS, "decap": NMOS, "drive_n": NMOS, "drive_p": PMOS, "gate_n": NMOS, "gate_p": PMOS,
              "delay_n": NMOS, "delay_p": PMOS},
    "gating": {"inv_n": NMOS, "inv_p": PMOS, "nand_n": NMOS, "nand_p": PMOS, "nor_n": NMOS, "nor_p": PMOS},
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


def blocks(table):
    """The blocks of a sizes file in the order of MODELS; a block that MODELS doesn't know fails."""
    unknown = sorted(set(table) - set(MODELS))
    if unknown:
        raise SizesError(f"sizes: no such block {', '.join(unknown)} (known: {', '.join(MODELS)})")
    return [block for block in MODELS if block in table]


def geometries(table):
    """Every (model, finger width, length) that the blocks of the sizes file draw, sorted."""
    found = set()
    for block in blocks(table):
        for name, model in MODELS[block].items():
            size = device(table, block, name)
            found.add((model, size.w, size.l))
    return sorted(found)


# Search grid of the cell sizing

SEARCH = ROOT / "design" / "search.toml"
# Drawing grid of widths, and of lengths (the layout centres each gate on a 5 nm grid)
WIDTH_STEP = 0.005
LENGTH_STEP = 0.010
# The planted size faults: the device they scale, the factor and the row each must fail
FAULTS = {"access_w_doubled": ("ax", 2, "read_snm"), "pullup_w_tripled": ("pu", 3, "write_margin")}


@dataclass(frozen=True)
class Choices:
    widths: tuple
    lengths: tuple


def _on_step(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def load_grid(path=SEARCH, block="bitcell"):
    """The widths and lengths that the search may give each device of `block`."""
    table = load(path)
    grid = {}
    for name in MODELS[block]:
        try:
            entry = table[block][name]
            choices = Choices(tuple(float(w) for w in entry["w"]), tuple(float(l) for l in entry["l"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SizesError(f"{path}: {block}.{name} needs lists w and l in um ({error})") from None
        if not choices.widths or not choices.lengths:
            raise SizesError(f"{path}: {block}.{name} has an empty list")
        for value, step in [(w, WIDTH_STEP) for w in choices.widths] + [(l, LENGTH_STEP) for l in choices.lengths]:
            if value <= 0 or not _on_step(value, step):
                raise SizesError(f"{path}: {block}.{name} size {value:g} um is off the {step * 1000:g} nm grid")
        grid[name] = choices
    unknown = set(table.get(block, {})) - set(MODELS[block])
    if unknown:
        raise SizesError(f"{path}: {block} has no device {', '.join(sorted(unknown))}")
    return grid


def grid_geometries(grid, block="bitcell"):
    """Every (model, width, length) that a search candidate or its planted faults draw, sorted."""
    found = set()
    for name, choices in grid.items():
        factors = [1] + [factor for device, factor, _ in FAULTS.values() if device == name]
        for w in choices.widths:
            for l in choices.lengths:
                for factor in factors:
                    found.add((MODELS[block][name], round(w * factor, 6), l))
    return sorted(found)

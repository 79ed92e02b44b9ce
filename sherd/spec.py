"""The rows of the specification, read from the locked limits file."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import corners


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: str
    unit: str
    corners: tuple
    min: float = None
    max: float = None
    samples: int = 0
    cell: str = ""
    # supply of the row's runs, where it sets one (at = {vdd = ...})
    vdd: float = None
    stretch: bool = False

    def meets(self, value):
        # signoff fails a lone max that is met only by a negative figure, and so do we
        if self.max is not None and self.min is None and value < 0:
            return False
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)

    @property
    def limited(self):
        return self.min is not None or self.max is not None

    def limit_text(self):
        words = [f"{word} {bar:g}" for word, bar in (("at least", self.min), ("at most", self.max)) if bar is not None]
        text = " and ".join(words)
        return f"{text} {self.unit}".strip() if text else "no limit"


def load_rows(path=corners.LIMITS):
    """Corner names in file order, and every spec row by name."""
    path = Path(path)
    try:
        names = [corner.name for corner in corners.load(path)]
    except corners.CornerError as error:
        raise SpecError(str(error)) from None
    table = tomllib.loads(path.read_text())
    rows = {}
    for entry in table.get("spec", []):
        try:
            row = Row(name=str(entry["name"]), about=str(entry.get("about", entry["name"])), figure=str(entry["figure"]),
                      unit=str(entry.get("unit", "")), corners=tuple(entry.get("corners", names)),
                      min=None if "min" not in entry else float(entry["min"]),
                      max=None if "max" not in entry else float(entry["max"]),
                      samples=int(entry.get("samples", 0)), cell=str(entry.get("cell", "")),
                      vdd=None if "vdd" not in entry.get("at", {}) else float(entry["at"]["vdd"]),
                      stretch=bool(entry.get("stretch", False)))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise SpecError(f"{path}: a spec row can't be read ({error})") from None
        unknown = [name for name in row.corners if name not in names]
        if unknown:
            raise SpecError(f"{path}: row {row.name} names unknown corner {', '.join(unknown)}")
        rows[row.name] = row
    return names, rows

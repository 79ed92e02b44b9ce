"""Bitline and word-line loads of the 8x8 array, measured in ngspice on the extracted bitcell."""

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import sizes, spice

EXTRACTED = sizes.ROOT / "build" / "extracted" / "sherd_bitcell.spice"
ROWS = 8
COLUMNS = 8
SUPPLY = 1.2
# The node ramps from 0 V to SUPPLY over RAMP and settles until END; the charge drawn over the whole
# ramp divided by SUPPLY is the node's large-signal capacitance.
START, RAMP, END = 1e-9, 2e-9, 5e-9
# The cells on a column's bitline besides the array
COLUMN = ("sherd_precharge", "sherd_write_driver", "sherd_sense")


class LoadError(Exception):
    pass


@dataclass(frozen=True)
class Loads:
    bitline: float  # F
    wordline: float  # F


def _column(cells):
    lines = [f"x{row} bl blb wl vdda 0 sherd_bitcell" for row in range(ROWS)]
    if "sherd_precharge" in cells:
        lines.append("xprecharge bl blb pre_n vdda 0 sherd_precharge")
    if "sherd_write_driver" in cells:
        lines.append("xwrite bl blb din write vdda 0 sherd_write_driver")
    if "sherd_sense" in cells:
        lines.append("xsense bl dout sleep vdda vdd 0 sherd_sense")
    # precharge and write driver off, word line low, BLB held at the supply
    sources = "vpre pre_n 0 {s}\nvwrite write 0 0\nvdin din 0 0\nvsleep sleep 0 0\nvwl wl 0 0\nvblb blb 0 {s}\n"
    return "\n".join(lines), sources.format(s=SUPPLY), "bl"


def _row(cells):
    lines = [f"x{column} bl{column} blb{column} wl vdda 0 sherd_bitcell" for column in range(COLUMNS)]
    # bitlines held at the supply, as after the precharge
    sources = "".join(f"vbl{column} bl{column} 0 {SUPPLY}\nvblb{column} blb{column} 0 {SUPPLY}\n" for column in range(COLUMNS))
    return "\n".join(lines), sources, "wl"


def deck(kind, includes, cells):
    body, sources, node = (_column if kind == "bitline" else _row)(cells)
    ramp = f"pwl 0 0 {START:g} 0 {START + RAMP:g} {SUPPLY} {END:g} {SUPPLY}"
    text = f"* SHERD {kind} load of the array\n"
    text += f".lib {spice.models() / 'cornerMOSlv.lib'} mos_tt\n.temp 27\n"
    text += "".join(f".include {name}\n" for name in includes)
    text += f"vdda vdda 0 {SUPPLY}\nvdd vdd 0 {SUPPLY}\n{sources}v{node} {node} 0 {ramp}\n{body}\n{spice.MARK}"
    text += (f".control\ntran 2p {END:g}\n"
             f"meas tran drawn integ i(v{node}) from=0 to={END:g}\n"
             f"let load_ff = -1e15 * drawn / {SUPPLY}\nprint load_ff\n"
             f"{spice.SHOWMOD}.endc\n.end\n")
    return text


def measure(folder, bitcell=EXTRACTED, netlists=None):
    """The bitline load (eight cells and, where `netlists` names their folder, the column's cells) and the
    word-line load (eight cells) at tt."""
    sources = [Path(bitcell)]
    if not sources[0].is_file():
        raise LoadError(f"{bitcell}: no bitcell netlist; run `signoff extract signoff/sherd.toml sherd_bitcell`")
    if netlists is not None:
        sources += [Path(netlists) / f"{name}.spice" for name in COLUMN]
    for path in sources[1:]:
        if not path.is_file():
            raise LoadError(f"{path}: no such netlist")
    includes = ["sherd_bitcell.spice"] + [path.name for path in sources[1:]]
    cells = {path.stem for path in sources[1:]}

    found = {}
    for kind in ("bitline", "wordline"):
        run = Path(folder) / kind
        run.mkdir(parents=True, exist_ok=True)
        for source, name in zip(sources, includes):
            shutil.copy(source, run / name)
        (run / "load.sp").write_text(deck(kind, includes, cells))
        stdout, _ = spice.run(run, "load.sp")
        match = re.search(r"^load_ff = (\S+)$", stdout, re.MULTILINE)
        if not match:
            raise LoadError(f"{run}: ngspice printed no load_ff")
        value = float(match.group(1))
        if not 0 < value < 1e4:
            raise LoadError(f"{run}: a load of {value:g} fF is no capacitance")
        found[kind] = value * 1e-15
    return Loads(found["bitline"], found["wordline"])

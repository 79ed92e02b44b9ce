"""The bitcell's drawing code over the search grid and sizes just off it."""
import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from sherd import size, sizes

ROOT = Path(__file__).resolve().parent.parent


def layout_module():
    spec = importlib.util.spec_from_file_location("bitcell_under_test", ROOT / "layout" / "bitcell.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BITCELL = layout_module()


def draw(tmp_path, pd, ax, pu):
    devices = [sizes.Device(w, l) for w, l in (pd, ax, pu)]
    canvas, cell = BITCELL.build(*devices)
    path = tmp_path / "cell.gds"
    canvas.write(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout.top_cell().bbox(), cell


# nominal, both faults, a wider pull-up that once put the tie strap 0.177 um from the word line pad,
# and a width that once left the Metal4 strap off the grid
@pytest.mark.parametrize("pd, ax, pu", [
    ((0.15, 0.13), (0.2, 0.13), (0.15, 0.13)),
    ((0.15, 0.13), (0.4, 0.13), (0.15, 0.13)),
    ((0.15, 0.13), (0.2, 0.13), (0.45, 0.13)),
    ((0.15, 0.13), (0.2, 0.13), (0.2, 0.13)),
    ((0.15, 0.13), (0.2, 0.13), (0.23, 0.13)),
    ((0.4, 0.2), (0.3, 0.15), (0.2, 0.2)),
])
def test_every_shape_inside_the_pitch(tmp_path, pd, ax, pu):
    box, cell = draw(tmp_path, pd, ax, pu)
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, cell.width, cell.height)


def test_tie_strap_clears_the_turned_word_line_pad():
    for candidate in size.candidates(sizes.load_grid(sizes.SEARCH)):
        cell = BITCELL.Cell(*(BITCELL.gate(sizes.Device(*candidate.device(name)), name) for name in ("pd", "ax", "pu")))
        strap_end = cell.x_tie_n + BITCELL.HALF + BITCELL.CONT.above_end
        pad_start = cell.width - cell.x_wl - BITCELL.VIA1_PAD[0] // 2
        assert pad_start - strap_end >= BITCELL.M1.space, candidate
        assert cell.width % 10 == 0, candidate

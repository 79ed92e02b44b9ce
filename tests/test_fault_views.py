import re
import shutil
from collections import Counter
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sherd import netlist, sizes

ROOT = Path(__file__).resolve().parent.parent
ACTIV = (1, 0)
GATPOLY = (5, 0)

# Fault patch, device pair in the netlist, width it must carry
FAULTS = [
    ("access_w_doubled", ("AX0", "AX1"), 0.40),
    ("pullup_w_tripled", ("PU0", "PU1"), 0.45),
]


def gate_widths(gds):
    """Drawn gate widths in um, one for each gate region (Activ under GatPoly)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = lambda pair: db.Region(top.begin_shapes_rec(layout.layer(*pair)))
    activ, poly = region(ACTIV), region(GATPOLY)
    diffusion = activ - poly
    widths = []
    for gate in (activ & poly).merged().each():
        box = gate.bbox()
        # Source and drain lie beside the gate along its length, so the width runs across them.
        sideways = db.Region(db.Box(box.left - 1, box.bottom + 1, box.right + 1, box.top - 1))
        across = diffusion.interacting(sideways).count() >= 2
        widths.append(round((box.height() if across else box.width()) * layout.dbu, 3))
    return sorted(widths)


def netlist_widths(text):
    return {name: float(w) for name, w in re.findall(r"(?m)^X(\w+) .* w=([\d.]+)u", text)}


def build_views(root):
    table = root / "design" / "sizes.toml"
    text = netlist.write(root / "build" / "netlists", table)[0].read_text()
    gds = root / "build" / "gds" / "sherd_bitcell.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "layout" / "bitcell.py"), "--sizes", str(table), "--out", str(gds)],
                   check=True, capture_output=True, text=True)
    return text, gds


def test_nominal_gds_matches_netlist(tmp_path):
    shutil.copytree(ROOT / "design", tmp_path / "design")
    text, gds = build_views(tmp_path)
    assert gate_widths(gds) == sorted(netlist_widths(text).values())


@pytest.mark.parametrize("fault, devices, width", FAULTS)
def test_fault_patch_reaches_netlist_and_gds(tmp_path, fault, devices, width):
    shutil.copytree(ROOT / "design", tmp_path / "design")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                   cwd=tmp_path, check=True, capture_output=True)
    clean = netlist_widths(netlist.subckt("sherd_bitcell", sizes.load(ROOT / "design" / "sizes.toml")))
    text, gds = build_views(tmp_path)
    faulted = netlist_widths(text)

    assert all(faulted[name] == width != clean[name] for name in devices)
    assert {name: w for name, w in faulted.items() if name not in devices} == {name: w for name, w in clean.items() if name not in devices}
    assert gate_widths(gds) == sorted(faulted.values())
    assert gate_widths(gds).count(width) >= 2


def power_views(root):
    table = root / "design" / "sizes.toml"
    text = netlist.write(root / "build" / "netlists", table, cells=["sherd_power"])[0].read_text()
    gds = root / "build" / "gds" / "sherd_power.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "layout" / "power.py"), "--sizes", str(table), "--out", str(gds)],
                   check=True, capture_output=True, text=True)
    return text, gds


def header_fingers(text):
    """(total width, finger count) of the header in a netlist."""
    match = re.search(r"(?m)^XHEADER .* w=([\d.]+)u .* ng=(\d+)", text)
    return float(match.group(1)), int(match.group(2))


# The halved header keeps its finger count and draws each finger at half the width.
def test_header_fault_reaches_netlist_and_gds(tmp_path):
    shutil.copytree(ROOT / "design", tmp_path / "design")
    clean_text, clean_gds = power_views(tmp_path)
    clean = Counter(gate_widths(clean_gds))
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests" / "faults" / "header_w_halved.patch")],
                   cwd=tmp_path, check=True, capture_output=True)
    text, gds = power_views(tmp_path)
    (width, fingers), (clean_width, clean_fingers) = header_fingers(text), header_fingers(clean_text)
    assert fingers == clean_fingers and width == pytest.approx(clean_width / 2)
    finger = width / fingers
    # the faulted GDS trades the header's fingers for ones of half the width, and nothing else
    faulted = Counter(gate_widths(gds))
    assert faulted - clean == Counter({finger: fingers})
    assert clean - faulted == Counter({2 * finger: fingers})

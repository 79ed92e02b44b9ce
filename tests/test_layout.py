"""The layout scripts over the sizes they may be given, and sizes just off them."""
import importlib.util
import re
from pathlib import Path

import klayout.db as db
import pytest

from sherd import netlist, size, sizes
from test_fault_views import gate_widths, netlist_widths

ROOT = Path(__file__).resolve().parent.parent


def layout_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_under_test", ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BITCELL = layout_module("bitcell")
PRECHARGE = layout_module("precharge")
SENSE = layout_module("sense")
WRITE_DRIVER = layout_module("write_driver")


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


# Precharge: nominal, both ends of the width range, widths either side of a contacted region's, a second
# contact row, the longest gates that fit, and unlike devices
PRECHARGE_SIZES = [
    ((0.3, 0.13), (0.3, 0.13)),
    ((0.15, 0.13), (0.15, 0.13)),
    ((1.0, 0.13), (1.0, 0.13)),
    ((0.29, 0.13), (0.31, 0.13)),
    ((0.64, 0.13), (0.65, 0.13)),
    ((0.15, 0.14), (0.15, 0.14)),
    ((0.3, 0.19), (0.3, 0.19)),
    ((0.15, 0.13), (1.0, 0.2)),
    ((1.0, 0.17), (0.16, 0.13)),
]


def draw_precharge(tmp_path, charge, equalise):
    canvas, cell = PRECHARGE.build(sizes.Device(*charge), sizes.Device(*equalise))
    path = tmp_path / "precharge.gds"
    canvas.write(path)
    return path, cell


@pytest.mark.parametrize("charge, equalise", PRECHARGE_SIZES)
def test_precharge_fills_its_pitch_and_draws_the_netlist(tmp_path, charge, equalise):
    path, cell = draw_precharge(tmp_path, charge, equalise)
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, PRECHARGE.WIDTH, cell.height)

    table = {"precharge": {"charge": dict(zip("wl", charge)), "equalise": dict(zip("wl", equalise))}}
    assert gate_widths(path) == sorted(netlist_widths(netlist.subckt("sherd_precharge", table)).values())


@pytest.mark.parametrize("charge, equalise", PRECHARGE_SIZES[:3])
def test_precharge_keeps_off_the_side_edges(tmp_path, charge, equalise):
    # Only the full-width Metal3 and the n-well meet the mirrored neighbour; the rest keeps half a space.
    path, _ = draw_precharge(tmp_path, charge, equalise)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    margins = {"Activ": PRECHARGE.EDGE_ACTIV, "GatPoly": PRECHARGE.EDGE_POLY, "pSD": PRECHARGE.EDGE_PSD,
               "Metal1": PRECHARGE.EDGE_M1, "Metal2": PRECHARGE.EDGE_M2, "Metal4": PRECHARGE.M4.space // 2}
    for name, margin in margins.items():
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*PRECHARGE.draw.LAYERS[name])))
        assert shapes.bbox().left >= margin and shapes.bbox().right <= PRECHARGE.WIDTH - margin, name

    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*PRECHARGE.draw.LAYERS["Metal2"])))
    for left, right in PRECHARGE.DATA_TRACKS:
        assert (metal2 & db.Region(db.Box(left, 0, right, top.bbox().top))).is_empty()


@pytest.mark.parametrize("charge, equalise, device", [
    ((0.3, 0.2), (0.3, 0.2), "precharge.charge, precharge.equalise"),
    ((0.14, 0.13), (0.3, 0.13), "precharge.charge"),
    ((0.3, 0.13), (0.305, 0.13), "precharge.equalise"),
    ((0.3, 0.13), (0.3, 0.12), "precharge.equalise"),
])
def test_precharge_refuses_what_it_cannot_draw(charge, equalise, device):
    with pytest.raises(SystemExit, match=device):
        PRECHARGE.build(sizes.Device(*charge), sizes.Device(*equalise))


# Sense cell: sense_n, sense_p, gate_n and gate_p widths in um, all at L = 0.13 um. Nominal, both ends of
# every range, the two PMOS at opposite ends, and a narrow NOR PMOS with a wide NMOS, which lifts the NMOS
# row above its lowest place.
SENSE_WIDTHS = [
    (0.15, 0.3, 0.3, 0.6),
    (0.15, 0.15, 0.15, 0.3),
    (0.6, 1.0, 0.6, 1.0),
    (0.6, 0.15, 0.15, 1.0),
    (0.15, 1.0, 0.6, 0.3),
]
# Space of each layer that must keep half of it from the side edges; Metal3 lines and wells may touch them.
DRAW = SENSE.draw
EDGE_SPACE = {"Activ": DRAW.ACTIV_SPACE, "GatPoly": DRAW.POLY_SPACE, "pSD": DRAW.PSD_SPACE,
              **{metal.name: metal.space for metal in DRAW.METALS if metal.name != "Metal3"},
              **{cut.name: cut.space for cut in DRAW.CUTS}}


def draw_sense(tmp_path, widths):
    canvas, cell = SENSE.build(*(sizes.Device(w, 0.13) for w in widths))
    path = tmp_path / "sense.gds"
    canvas.write(path)
    layout = db.Layout()
    layout.read(str(path))
    return path, layout, cell


def shapes(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*DRAW.LAYERS[name]))).merged()


@pytest.mark.parametrize("widths", SENSE_WIDTHS)
def test_sense_fills_its_pitch(tmp_path, widths):
    _, layout, cell = draw_sense(tmp_path, widths)
    box = layout.top_cell().bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, 2890, cell.height)


@pytest.mark.parametrize("widths", SENSE_WIDTHS)
def test_sense_gates_match_netlist(tmp_path, widths):
    table = {"sense": {name: {"w": w, "l": 0.13} for name, w in zip(SENSE.DEVICES, widths)}}
    path, _, _ = draw_sense(tmp_path, widths)
    assert gate_widths(path) == sorted(netlist_widths(netlist.subckt("sherd_sense", table)).values())


@pytest.mark.parametrize("widths", SENSE_WIDTHS)
def test_sense_meets_the_column(tmp_path, widths):
    _, layout, cell = draw_sense(tmp_path, widths)
    height = cell.height
    m2, m3 = shapes(layout, "Metal2"), shapes(layout, "Metal3")

    # BL and VDDA reach the top edge, DOUT the bottom edge
    for left, right, y in ((170, 370, height - 1), (1600, 1800, height - 1), (885, 1085, 0)):
        assert (m2 & db.Region(db.Box(left, y, right, y + 1))).area() == right - left
    # DIN's track stays clear, with a Metal2 space on each side
    assert (m2 & db.Region(db.Box(2010 - 210, 0, 2210 + 210, height))).is_empty()
    # VSS rails along both edges
    for bottom in (0, height - 305):
        assert (m3 & db.Region(db.Box(0, bottom, 2890, bottom + 305))).area() == 2890 * 305

    for name, space in EDGE_SPACE.items():
        for x in (0, 2890):
            near = db.Region(db.Box(x - space // 2, 0, x + space // 2, height))
            assert (shapes(layout, name) & near).is_empty(), (name, x)


@pytest.mark.parametrize("change, named", [
    ({"gate_p": sizes.Device(0.29, 0.13)}, "sense.gate_p"),
    ({"sense_n": sizes.Device(0.61, 0.13)}, "sense.sense_n"),
    ({"gate_n": sizes.Device(0.3, 0.13, 2)}, "sense.gate_n"),
    ({"sense_p": sizes.Device(0.3, 0.15)}, "sense.sense_p"),
    ({"gate_n": sizes.Device(0.305, 0.13)}, "sense.gate_n"),
    ({"gate_n": sizes.Device(0.3, 0.2), "gate_p": sizes.Device(0.6, 0.2)}, "sense.gate_n"),
])
def test_sense_refuses_what_it_cannot_draw(change, named):
    devices = dict(zip(SENSE.DEVICES, (sizes.Device(w, 0.13) for w in SENSE_WIDTHS[0])))
    devices.update(change)
    with pytest.raises(SystemExit, match=named):
        SENSE.build(*(devices[name] for name in SENSE.DEVICES))


ROW_DRIVER = layout_module("row_driver")
ROW_DEVICES = ("decode_n", "decode_p", "drive_n", "drive_p")


def row_table(decode_n, decode_p, drive_n, drive_p, fingers):
    table = {name: {"w": w, "l": 0.13} for name, w in zip(ROW_DEVICES, (decode_n, decode_p, drive_n, drive_p))}
    table["drive_p"]["fingers"] = fingers
    return {"row_driver": table}


def draw_row_driver(tmp_path, table):
    devices = [sizes.device(table, "row_driver", name) for name in ROW_DEVICES]
    canvas, cell = ROW_DRIVER.build(*devices)
    path = tmp_path / "row_driver.gds"
    canvas.write(path)
    return path, cell


# nominal, both ends of every range, and mixes of narrow and wide devices with each finger count
ROW_SIZES = [
    sizes.load(sizes.SIZES),
    row_table(0.3, 0.15, 0.15, 0.3, 1),
    row_table(0.5, 0.45, 0.5, 0.45, 4),
    row_table(0.5, 0.15, 0.5, 0.3, 2),
    row_table(0.3, 0.45, 0.15, 0.45, 1),
    row_table(0.4, 0.3, 0.3, 0.4, 2),
    row_table(0.5, 0.45, 0.15, 0.3, 3),
    row_table(0.3, 0.2, 0.5, 0.45, 4),
    row_table(0.45, 0.29, 0.29, 0.31, 2),
]


@pytest.mark.parametrize("table", ROW_SIZES)
def test_row_driver_fills_its_pitch(tmp_path, table):
    path, cell = draw_row_driver(tmp_path, table)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, cell.width, ROW_DRIVER.HEIGHT)
    assert db.Region(top.begin_shapes_rec(layout.layer(189, 4))).bbox() == box


@pytest.mark.parametrize("table", ROW_SIZES)
def test_row_driver_gates_match_netlist(tmp_path, table):
    path, _ = draw_row_driver(tmp_path, table)
    assert gate_widths(path) == netlist_fingers(netlist.subckt("sherd_row_driver", table))


@pytest.mark.parametrize("table, device", [
    (row_table(0.6, 0.3, 0.3, 0.4, 2), "decode_n"),
    (row_table(0.4, 0.3, 0.3, 0.305, 1), "drive_p"),
])
def test_row_driver_refuses_what_it_cannot_draw(tmp_path, table, device):
    with pytest.raises(SystemExit, match=device):
        draw_row_driver(tmp_path, table)


# Write driver: invert_n, invert_p, enable and data widths in um, and the fingers of enable and data. Nominal,
# the range's corners with one finger and with two, and sizes between them.
DRIVER_SIZES = [
    (0.15, 0.3, 0.6, 0.6, 1),
    (0.15, 0.15, 0.3, 0.3, 1),
    (0.5, 0.8, 1.2, 1.2, 1),
    (0.5, 0.15, 0.3, 1.2, 1),
    (0.15, 0.8, 1.2, 0.3, 1),
    (0.37, 0.53, 0.71, 0.99, 1),
    (0.15, 0.15, 0.3, 0.3, 2),
    (0.5, 0.8, 0.6, 0.6, 2),
    (0.25, 0.45, 0.6, 0.3, 2),
    (0.31, 0.27, 0.37, 0.59, 2),
]


def driver_table(n, p, enable, data, fingers):
    entry = lambda w, f=1: {"w": w, "l": 0.13, "fingers": f}
    return {"write_driver": {"invert_n": entry(n), "invert_p": entry(p), "enable": entry(enable, fingers),
                             "data": entry(data, fingers)}}


def draw_driver(tmp_path, table):
    devices = [sizes.device(table, "write_driver", name) for name in WRITE_DRIVER.DEVICES]
    canvas, cell = WRITE_DRIVER.build(*devices)
    path = tmp_path / "write_driver.gds"
    canvas.write(path)
    return path, cell


def netlist_fingers(text):
    """Each gate of the netlist's devices: a device of w=W ng=N is N gates of W / N."""
    found = []
    for w, ng in re.findall(r"(?m)^X\w+ .* w=([\d.]+)u l=[\d.]+u ng=(\d+)", text):
        found += [round(float(w) / int(ng), 3)] * int(ng)
    return sorted(found)


@pytest.mark.parametrize("case", DRIVER_SIZES)
def test_write_driver_fills_its_pitch(tmp_path, case):
    path, cell = draw_driver(tmp_path, driver_table(*case))
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, WRITE_DRIVER.PITCH, cell.height)


@pytest.mark.parametrize("case", DRIVER_SIZES)
def test_write_driver_gates_are_the_netlists(tmp_path, case):
    table = driver_table(*case)
    path, _ = draw_driver(tmp_path, table)
    assert gate_widths(path) == netlist_fingers(netlist.subckt("sherd_write_driver", table))


# Sizes that the layout refuses, and the device that its message names
@pytest.mark.parametrize("case, device", [
    ((0.6, 0.3, 0.6, 0.6, 1), "invert_n"),
    ((0.15, 0.3, 0.25, 0.6, 1), "enable"),
    ((0.15, 0.3, 0.6, 0.6, 3), "enable"),
    ((0.155, 0.3, 0.6, 0.6, 1), "invert_n"),
])
def test_write_driver_refuses(tmp_path, case, device):
    with pytest.raises(SystemExit, match=f"write_driver.{device}"):
        draw_driver(tmp_path, driver_table(*case))


def test_write_driver_refuses_unequal_fingers(tmp_path):
    table = driver_table(0.15, 0.3, 0.6, 0.6, 2)
    table["write_driver"]["data"]["fingers"] = 1
    with pytest.raises(SystemExit, match="write_driver.data"):
        draw_driver(tmp_path, table)


# Power cell: header (w, l, fingers), clamp (w, l, fingers), drive_n and drive_p fingers, gate_n and gate_p
# widths, delay_n and delay_p widths at their length, and decap fingers. Nominal, the halved header of the
# planted fault, both ends of every range, the large header folded into three rows, mixes of narrow and wide
# devices, then the decap at both ends of its range, with a short last row, and beside the largest header.
POWER = layout_module("power")


def power_table(header, clamp=(1.0, 0.13, 2), drive=(2, 4), gate=(0.3, 0.3), delay=(0.15, 0.15, 0.13), decap=20):
    entry = lambda w, l, fingers=1: {"w": w, "l": l, "fingers": fingers}
    return {"power": {"header": entry(*header), "clamp": entry(*clamp), "decap": entry(2.0, 2.0, decap),
                      "drive_n": entry(0.5, 0.13, drive[0]),
                      "drive_p": entry(0.5, 0.13, drive[1]), "gate_n": entry(gate[0], 0.13),
                      "gate_p": entry(gate[1], 0.13), "delay_n": entry(delay[0], delay[2]),
                      "delay_p": entry(delay[1], delay[2])}}


POWER_SIZES = [
    sizes.load(sizes.SIZES),
    power_table((1.0, 0.13, 10)),
    power_table((1.0, 0.13, 2), (1.0, 0.13, 1), (1, 1), (0.15, 0.15), (0.15, 0.15, 0.13)),
    power_table((2.0, 0.5, 64), (1.0, 0.13, 8), (8, 8), (0.5, 0.5), (0.5, 0.5, 1.0)),
    power_table((2.0, 0.35, 48)),
    power_table((1.0, 0.5, 64), (1.0, 0.13, 5), (1, 8), (0.5, 0.15), (0.15, 0.5, 0.5)),
    power_table((2.0, 0.18, 14), (1.0, 0.13, 3), (7, 2), (0.2, 0.45), (0.3, 0.15, 0.13)),
    power_table((2.0, 0.13, 4), (1.0, 0.13, 8), decap=4),
    power_table((2.0, 0.13, 4), (1.0, 0.13, 8), decap=23),
    power_table((2.0, 0.13, 4), (1.0, 0.13, 8), decap=48),
    power_table((2.0, 0.5, 32), (1.0, 0.13, 8), decap=48),
    power_table((2.0, 0.5, 64), (1.0, 0.13, 8), (8, 8), decap=48),
]


def draw_power(tmp_path, table):
    canvas, cell = POWER.build(*(sizes.device(table, "power", name) for name in POWER.DEVICES))
    path = tmp_path / "power.gds"
    canvas.write(path)
    layout = db.Layout()
    layout.read(str(path))
    return path, layout, cell


@pytest.mark.parametrize("table", POWER_SIZES)
def test_power_stays_inside_its_boundary_on_grid(tmp_path, table):
    _, layout, cell = draw_power(tmp_path, table)
    top = layout.top_cell()
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, cell.width, cell.height)
    assert db.Region(top.begin_shapes_rec(layout.layer(189, 4))).bbox() == box
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            points = [shape.text_pos] if shape.is_text() else list(shape.polygon.each_point_hull())
            assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in points), shape


@pytest.mark.parametrize("table", POWER_SIZES)
def test_power_gates_match_netlist(tmp_path, table):
    path, _, _ = draw_power(tmp_path, table)
    assert gate_widths(path) == netlist_fingers(netlist.subckt("sherd_power", table))


@pytest.mark.parametrize("table", POWER_SIZES[3:6])
def test_power_folds_a_large_header_into_a_square(tmp_path, table):
    _, _, cell = draw_power(tmp_path, table)
    assert cell.rows > 1
    assert max(cell.width, cell.height) / min(cell.width, cell.height) < 1.5


@pytest.mark.parametrize("table", POWER_SIZES[-4:])
def test_power_folds_the_decap_into_a_square(tmp_path, table):
    _, _, cell = draw_power(tmp_path, table)
    assert cell.decap_rows > 1
    assert max(cell.width, cell.height) / min(cell.width, cell.height) < 1.5


def test_power_ports_reach_an_edge(tmp_path):
    _, layout, cell = draw_power(tmp_path, POWER_SIZES[0])
    top, found = layout.top_cell(), {}
    for metal, (number, purpose) in POWER.draw.TEXT.items():
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*POWER.draw.LAYERS[metal]))).merged()
        for text in top.shapes(layout.layer(number, purpose)).each():
            point = text.text_pos
            piece = shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).bbox()
            found[text.text_string] = 0 in (piece.left, piece.bottom, piece.right - cell.width, piece.top - cell.height)
    ports = "SLEEP VDDA VRET VDD VSS".split()
    assert set(found) == {*ports, "HG", "CG"}
    assert {port: found[port] for port in ports} == dict.fromkeys(ports, True)


@pytest.mark.parametrize("table", [POWER_SIZES[0], POWER_SIZES[-1]])
def test_power_inner_labels_sit_on_their_nets(tmp_path, table):
    path, layout, cell = draw_power(tmp_path, table)
    top = layout.top_cell()
    # poly, cuts and metals only, so no device joins two nets
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
    layers = {name: tracer.make_layer(layout.layer(*POWER.draw.LAYERS[name]), name) for name in names}
    for name in names:
        tracer.connect(layers[name])
    for below, above in zip(names, names[1:]):
        tracer.connect(layers[below], layers[above])
    tracer.extract_netlist()

    labelled = {}
    for metal, pair in POWER.draw.TEXT.items():
        for text in top.shapes(layout.layer(*pair)).each():
            if text.text_string in ("HG", "CG"):
                labelled[text.text_string] = tracer.probe_net(layers[metal], text.text_pos)
    pins = [text.text_string for pair in POWER.draw.PIN.values() for text in top.shapes(layout.layer(*pair)).each()]
    header = db.Point(cell.columns[0] + POWER.HALF + POWER.CONTACT_TO_GATE + cell.header.l // 2,
                      cell.row_bottoms[0] + cell.header.w // 2)
    clamp = db.Point(cell.clamp_stage.gate_x(0), cell.y_ntop - cell.clamp.w // 2)
    assert labelled["HG"].cluster_id == tracer.probe_net(layers["GatPoly"], header).cluster_id
    assert labelled["CG"].cluster_id == tracer.probe_net(layers["GatPoly"], clamp).cluster_id
    assert "HG" not in pins and "CG" not in pins


@pytest.mark.parametrize("change, named", [
    ({"header": {"w": 2.0, "l": 0.13, "fingers": 11}}, "power.header: 11 fingers; the layout draws an even count"),
    ({"header": {"w": 2.0, "l": 0.13, "fingers": 66}}, "power.header"),
    ({"header": {"w": 0.5, "l": 0.13, "fingers": 10}}, "power.header: w = 0.5 um is outside"),
    ({"clamp": {"w": 1.0, "l": 0.13, "fingers": 9}}, "power.clamp"),
    ({"drive_p": {"w": 0.5, "l": 0.13, "fingers": 9}}, "power.drive_p"),
    ({"delay_n": {"w": 0.15, "l": 0.2}}, "power.delay_p: l must equal delay_n's"),
    ({"gate_n": {"w": 0.155, "l": 0.13}}, "power.gate_n"),
    ({"decap": {"w": 2.0, "l": 2.0, "fingers": 3}}, "power.decap: 3 fingers; the layout draws 4 to 48"),
    ({"decap": {"w": 2.0, "l": 2.0, "fingers": 50}}, "power.decap: 50 fingers"),
    ({"decap": {"w": 1.5, "l": 2.0, "fingers": 20}}, "power.decap: w = 1.5 um is outside"),
    ({"decap": {"w": 2.005, "l": 2.0, "fingers": 20}}, "power.decap: w = 2.005 um is outside"),
    ({"decap": {"w": 2.0, "l": 0.5, "fingers": 20}}, "power.decap: l = 0.5 um is outside"),
])
def test_power_refuses_what_it_cannot_draw(change, named):
    table = sizes.load(sizes.SIZES)
    table["power"].update(change)
    with pytest.raises(SystemExit, match=named):
        POWER.build(*(sizes.device(table, "power", name) for name in POWER.DEVICES))

import re

import klayout.db as db
import pytest

from gavrel.circuits import family
from gavrel.layout.lef import PIN_ACCESS, LefError, access_points, pin_nets, write_lef
from gavrel.tech import load_layers

FAMILY = family("hiper")
PINS = {
    "Q": ("OUTPUT", "SIGNAL"),
    "D": ("INPUT", "SIGNAL"),
    "GATE_N": ("INPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}


@pytest.fixture(scope="module")
def lef(drawn, layers):
    return write_lef(drawn.layout, drawn.cell, layers, FAMILY.PORTS, FAMILY.INPUTS, FAMILY.OUTPUTS)


def copy(drawn):
    layout = drawn.layout.dup()
    return layout, layout.cell(drawn.cell.name)


def lef_of(layout, cell, layers, ports=FAMILY.PORTS):
    return write_lef(layout, cell, layers, ports, FAMILY.INPUTS, FAMILY.OUTPUTS)


def test_lef_is_the_one_generate_wrote(drawn, lef):
    assert lef == drawn.lef


def test_first_line(lef):
    first = lef.splitlines()[0]
    assert first.startswith("#")
    assert "generated" in first
    assert re.search(r"`[^`]+`", first), "the first line names no command"


def test_size_is_the_boundary(drawn, lef, layers):
    boundary = db.Region(drawn.cell.shapes(drawn.layout.layer(*layers["prBoundary.boundary"]))).bbox()
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef, re.M)
    assert size
    assert round(float(size.group(1)) * 1000) == boundary.width()
    assert round(float(size.group(2)) * 1000) == boundary.height() == 3780
    assert (boundary.left, boundary.bottom) == (0, 0)


def test_site(lef):
    assert re.findall(r"^\s*SITE\s+(\S+)\s*;", lef, re.M) == ["CoreSite"]


def test_pins(lef):
    blocks = dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", lef, re.S | re.M))
    assert set(blocks) == set(PINS)
    for name, (direction, use) in PINS.items():
        assert re.search(rf"^\s*DIRECTION {direction} ;", blocks[name], re.M), name
        assert re.search(rf"^\s*USE {use} ;", blocks[name], re.M), name
        assert re.search(r"LAYER Metal1 ;\s*\n\s*RECT ", blocks[name]), name


def test_pin_nets_are_the_ports(drawn, layers):
    assert set(pin_nets(drawn.layout, drawn.cell, layers)) == set(PINS)


# refusals

def test_cell_without_boundary(drawn, layers):
    layout, cell = copy(drawn)
    cell.shapes(layout.layer(*layers["prBoundary.boundary"])).clear()
    with pytest.raises(LefError, match="prBoundary"):
        lef_of(layout, cell, layers)


def test_pin_piece_on_an_unlabelled_net(drawn, layers):
    layout, cell = copy(drawn)
    width = drawn.placement.width
    for name in ("Metal1.drawing", "Metal1.pin"):
        cell.shapes(layout.layer(*layers[name])).insert(db.Box(width + 1000, 1000, width + 1400, 1400))
    with pytest.raises(LefError, match="no labelled net"):
        lef_of(layout, cell, layers)


def erase(shapes, doomed):
    assert doomed
    for shape in doomed:
        shapes.erase(shape)


def test_pin_whose_label_is_gone(drawn, layers):
    layout, cell = copy(drawn)
    texts = cell.shapes(layout.layer(*layers["Metal1.text"]))
    erase(texts, [shape for shape in texts.each(db.Shapes.STexts) if shape.text_string == "Q"])
    with pytest.raises(LefError, match="no labelled net"):
        lef_of(layout, cell, layers)


def test_port_without_pin_shape(drawn, layers):
    layout, cell = copy(drawn)
    pins = cell.shapes(layout.layer(*layers["Metal1.pin"]))
    q_region = pin_nets(layout, cell, layers)["Q"]["Metal1"]
    erase(pins, [shape for shape in pins.each() if not db.Region(shape.polygon).interacting(q_region).is_empty()])
    with pytest.raises(LefError, match="no Metal1.pin shape for Q"):
        lef_of(layout, cell, layers)


def test_listed_port_that_is_not_drawn(drawn, layers):
    with pytest.raises(LefError, match="SPARE"):
        lef_of(drawn.layout, drawn.cell, layers, FAMILY.PORTS + ("SPARE",))


def test_pin_shape_on_a_net_that_is_no_port(drawn, layers):
    layout, cell = copy(drawn)
    width = drawn.placement.width
    box = db.Box(width + 1000, 1000, width + 1400, 1400)
    for name in ("Metal1.drawing", "Metal1.pin"):
        cell.shapes(layout.layer(*layers[name])).insert(box)
    cell.shapes(layout.layer(*layers["Metal1.text"])).insert(db.Text("spare", db.Trans(box.center().x, box.center().y)))
    with pytest.raises(LefError, match="no ports: spare"):
        lef_of(layout, cell, layers)


# pin access: Metal2 tracks of the technology pitch that reach a pin wherever the cell is placed

def access_cell(obstruction_left, obstruction_right):
    """A 3 um run of Metal1 pin D at y = 1 um, with another net's Metal2 strap across it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("access")
    layers = load_layers()
    for name in ("Metal1.drawing", "Metal1.pin"):
        cell.shapes(layout.layer(*layers[name])).insert(db.Box(0, 895, 3000, 1105))
    cell.shapes(layout.layer(*layers["Metal1.text"])).insert(db.Text("D", db.Trans(100, 1000)))
    if obstruction_right > obstruction_left:
        cell.shapes(layout.layer(*layers["Metal2.drawing"])).insert(
            db.Box(obstruction_left, 0, obstruction_right, 3000))
    return layout, cell, layers


def test_each_signal_pin_is_reached_twice(drawn, layers, rules):
    for net in FAMILY.INPUTS + FAMILY.OUTPUTS:
        assert access_points(drawn.layout, drawn.cell, layers, rules, net) >= PIN_ACCESS


def pitch(rules):
    return round(rules["Metal2.pitch"] * 1000)


def test_access_on_a_clear_run(rules):
    # via centres from 145 to 2855 nm
    assert access_points(*access_cell(0, 0), rules, "D") == 2710 // pitch(rules)


def test_access_at_the_pitch_edges(rules):
    # a strap whose blocked band leaves exactly two pitches on the left and a stub on the right
    reach = 210 + 100
    left_end = 145 + 2 * pitch(rules)
    layout, cell, layers = access_cell(left_end + reach, 3000 - 145 - reach + 100)
    assert access_points(layout, cell, layers, rules, "D") == 2
    layout, cell, layers = access_cell(left_end + reach - 5, 3000 - 145 - reach + 100)
    assert access_points(layout, cell, layers, rules, "D") == 1


def test_access_blocked_by_a_strap_in_the_middle(rules):
    layout, cell, layers = access_cell(1400, 1600)
    # free via centres 145 to 1090 and 1910 to 2855 nm
    assert access_points(layout, cell, layers, rules, "D") == 2 * (945 // pitch(rules))
    layout, cell, layers = access_cell(700, 2300)
    assert access_points(layout, cell, layers, rules, "D") == 0


def test_access_refuses_a_missing_pin(drawn, layers, rules):
    with pytest.raises(LefError, match="no Metal1 pin for SPARE"):
        access_points(drawn.layout, drawn.cell, layers, rules, "SPARE")


@pytest.mark.parametrize("runs", [((0, 3000), (0, 1000)), ((0, 1000), (0, 3000))])
def test_access_takes_the_longest_run_in_either_order(rules, runs):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("access")
    layers = load_layers()
    for index, (left, right) in enumerate(runs):
        y = 1000 + index * 1000
        for name in ("Metal1.drawing", "Metal1.pin"):
            cell.shapes(layout.layer(*layers[name])).insert(db.Box(left, y - 105, right, y + 105))
        # the runs are one net: a strap joins them at their left ends
        cell.shapes(layout.layer(*layers["Metal1.drawing"])).insert(db.Box(0, 1000, 160, 2000))
        cell.shapes(layout.layer(*layers["Metal1.pin"])).insert(db.Box(0, 1000, 160, 2000))
    cell.shapes(layout.layer(*layers["Metal1.text"])).insert(db.Text("D", db.Trans(80, 1000)))
    assert access_points(layout, cell, layers, rules, "D") == 2710 // pitch(rules)

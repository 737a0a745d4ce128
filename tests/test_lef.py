import re

import klayout.db as db
import pytest

from gavrel.circuits import family
from gavrel.layout.lef import LefError, pin_nets, write_lef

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
    q_region = pin_nets(layout, cell, layers)["Q"]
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

import math
import random
import re

import klayout.db as db
import pytest

from gavrel.circuits import family
from gavrel.layout.lef import PIN_ACCESS, LefError, access_points, flow_via, pin_nets, write_lef
from gavrel.tech import load_layers, load_rules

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
        assert "Metal2" not in blocks[name], name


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


# metal2 of a cell is an obstruction, never a pin

def planted(dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    return layout, layout.create_cell("planted")


def draw(layout, cell, layers, name, *shapes):
    for shape in shapes:
        cell.shapes(layout.layer(*layers[name])).insert(shape)


def pin_cell(layers, *boxes, dbu=0.001):
    """Metal1 pin D made of the boxes, labelled in the first."""
    layout, cell = planted(dbu)
    draw(layout, cell, layers, "Metal1.drawing", *boxes)
    draw(layout, cell, layers, "Metal1.pin", *boxes)
    centre = boxes[0].center()
    draw(layout, cell, layers, "Metal1.text", db.Text("D", db.Trans(centre.x, centre.y)))
    return layout, cell


def abstract_cell(layers):
    layout, cell = pin_cell(layers, db.Box(200, 900, 1200, 1100))
    draw(layout, cell, layers, "prBoundary.boundary", db.Box(0, 0, 1440, 3780))
    draw(layout, cell, layers, "Metal2.drawing", db.Box(600, 500, 800, 3000))
    return layout, cell


def test_metal2_goes_under_obs(layers):
    lef = write_lef(*abstract_cell(layers), layers, ("D",), ("D",), ())
    pin = re.search(r"^  PIN D\n(.*?)^  END D$", lef, re.S | re.M).group(1)
    assert "Metal2" not in pin
    obs = re.search(r"^  OBS\n(.*?)^  END$", lef, re.S | re.M).group(1)
    assert re.search(r"LAYER Metal2 ;\s*\n\s*RECT 0.6 0.5 0.8 3 ;", obs)


def test_metal2_pin_is_refused(layers):
    layout, cell = abstract_cell(layers)
    draw(layout, cell, layers, "Metal2.pin", db.Box(600, 500, 800, 3000))
    with pytest.raises(LefError, match="planted has Metal2.pin"):
        write_lef(layout, cell, layers, ("D",), ("D",), ())


# via of the flow platform

@pytest.fixture(scope="module")
def via():
    return flow_via()


def test_flow_via_of_the_platform(via):
    assert via.name.startswith("Via1")
    assert via.cut.center() == db.Point(0, 0)
    assert via.cut.inside(via.metal1)
    assert via.cut.inside(via.metal2)


PLANTED_VIAS = """VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

VIA Cont_plain DEFAULT
  LAYER Cont ;
    RECT -0.08 -0.08 0.08 0.08 ;
END Cont_plain

VIA Via1_fixed
  LAYER Metal1 ;
    RECT -0.2 -0.2 0.2 0.2 ;
  LAYER Via1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER Metal2 ;
    RECT -0.2 -0.2 0.2 0.2 ;
END Via1_fixed

# VIA Via1_commented DEFAULT
VIA Via1_first DEFAULT
  RESISTANCE 20.0 ;
  LAYER Metal1 ;
    RECT -0.15 -0.11 0.15 0.11 ;
  LAYER Via1 ;
    RECT MASK 1 -0.1 -0.1 0.1 0.1 ;
  LAYER Metal2 ;
    RECT 0.12 0.15 -0.12 -0.15 ;
END Via1_first

VIA Via1_second DEFAULT
  LAYER Metal1 ;
    RECT -0.3 -0.3 0.3 0.3 ;
  LAYER Via1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER Metal2 ;
    RECT -0.3 -0.3 0.3 0.3 ;
END Via1_second

END LIBRARY
"""

ONE_VIA = """VIA Via1_x DEFAULT
  LAYER Metal1 ;
    RECT -0.15 -0.11 0.15 0.11 ;
  LAYER Via1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER Metal2 ;
    RECT -0.15 -0.1 0.15 0.1 ;
END Via1_x
END LIBRARY
"""


def planted_lef(tmp_path, text):
    path = tmp_path / "planted_tech.lef"
    path.write_text(text)
    return path


def test_flow_via_takes_the_first_default_via1(tmp_path):
    via = flow_via(planted_lef(tmp_path, PLANTED_VIAS))
    assert via.name == "Via1_first"
    assert via.metal1 == db.Box(-150, -110, 150, 110)
    assert via.cut == db.Box(-100, -100, 100, 100)
    assert via.metal2 == db.Box(-120, -150, 120, 150)


def test_flow_via_of_a_planted_platform(tmp_path, monkeypatch):
    planted_lef(tmp_path, ONE_VIA)
    monkeypatch.setattr("gavrel.layout.lef.TECH_LEF", "planted_tech.lef")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert flow_via().name == "Via1_x"


def test_flow_via_without_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(LefError, match="FLOW_HOME is not set"):
        flow_via()


def test_flow_via_of_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(LefError, match="missing"):
        flow_via()
    with pytest.raises(LefError, match="missing"):
        flow_via(tmp_path / "none.lef")


def test_flow_via_without_a_via1(tmp_path):
    with pytest.raises(LefError, match="no DEFAULT via with a Via1 cut"):
        flow_via(planted_lef(tmp_path, ONE_VIA.replace("LAYER Via1", "LAYER Via2")))
    with pytest.raises(LefError, match="no DEFAULT via with a Via1 cut"):
        flow_via(planted_lef(tmp_path, ONE_VIA.replace(" DEFAULT", "")))


def test_flow_via_parses_the_unchanged_block(tmp_path):
    assert flow_via(planted_lef(tmp_path, ONE_VIA)).metal2 == db.Box(-150, -100, 150, 100)


@pytest.mark.parametrize("old, new, message", [
    ("END Via1_x\nEND LIBRARY\n", "", "no END Via1_x"),
    ("END Via1_x\n", "", "ends with END LIBRARY"),
    ("END Via1_x", "END Via1_y", "ends with END Via1_y"),
    ("RECT -0.1 -0.1 0.1 0.1 ;", "RECT -0.1 -0.1 0.1 ;", "garbled RECT"),
    ("RECT -0.1 -0.1 0.1 0.1 ;", "RECT -0.1 -0.1 0.1 0.1x ;", "does not parse"),
    ("RECT -0.1 -0.1 0.1 0.1 ;", "RECT -0.1 -0.1 0.1 nan ;", "does not parse"),
    ("RECT -0.1 -0.1 0.1 0.1 ;", "RECT -0.1 -0.1 0.1 0.1005 ;", "off the 1 nm grid"),
    ("RECT -0.1 -0.1 0.1 0.1 ;", "RECT -0.1 -0.1 -0.1 0.1 ;", "empty RECT"),
    ("  LAYER Metal1 ;\n", "", "RECT before any LAYER"),
    ("LAYER Metal2 ;", "LAYER Metal2 Metal3 ;", "garbled LAYER"),
    ("RECT -0.15 -0.11 0.15 0.11 ;", "RECT -0.15 -0.11 0.15 0.11 ;\n    RECT 0 0 0.2 0.2 ;", "2 RECTs on Metal1"),
    ("  LAYER Metal2 ;\n    RECT -0.15 -0.1 0.15 0.1 ;\n", "", "0 RECTs on Metal2"),
    ("END Via1_x", "  LAYER Metal3 ;\n    RECT 0 0 1 1 ;\nEND Via1_x", "besides"),
    ("RECT -0.15 -0.11 0.15 0.11 ;", "POLYGON -0.1 -0.1 0.1 -0.1 0 0.1 ;", "POLYGON"),
])
def test_flow_via_refuses_a_garbled_block(tmp_path, old, new, message):
    assert old in ONE_VIA
    with pytest.raises(LefError, match=message):
        flow_via(planted_lef(tmp_path, ONE_VIA.replace(old, new)))


# pin access: Metal2 tracks that land a Via1 on a pin at the worst offset of the track grid

Y = 1000


def nm(rules, name):
    return round(rules[name] * 1000)


def steps(rules):
    """Drawing grid and the grid steps of one Metal2 pitch."""
    grid = nm(rules, "grid")
    return grid, nm(rules, "Metal2.pitch") // grid


def run_box(via, rules, centres):
    """A run along y = Y on which exactly `centres` grid positions hold the via landing."""
    grid = nm(rules, "grid")
    landing = via.metal1
    return db.Box(0, Y + landing.bottom, landing.width() + (centres - 1) * grid, Y + landing.top)


def reach(layout, cell, layers, rules, via):
    return access_points(layout, cell, layers, rules, "D", via)


def test_each_signal_pin_is_reached_twice(drawn, layers, rules, via):
    for net in FAMILY.INPUTS + FAMILY.OUTPUTS:
        assert access_points(drawn.layout, drawn.cell, layers, rules, net, via) >= PIN_ACCESS


@pytest.mark.parametrize("pitches, short, count", [(1, 1, 0), (1, 0, 1), (2, 1, 1), (2, 0, 2), (3, 1, 2), (3, 0, 3)])
def test_clear_run_at_the_worst_offset(layers, rules, via, pitches, short, count):
    # a free length of whole pitches holds that many tracks wherever the grid falls, one grid step less does not
    _, track = steps(rules)
    run = run_box(via, rules, pitches * track - short)
    assert reach(*pin_cell(layers, run), layers, rules, via) == count


@pytest.mark.parametrize("above, below, count", [(0, 0, 2), (1, 0, 0), (0, 1, 0), (1, 1, 0)])
def test_neighbours_above_and_below(layers, rules, via, above, below, count):
    grid, track = steps(rules)
    run = run_box(via, rules, 2 * track)
    space = nm(rules, "M1.b")
    thin = nm(rules, "M1.a")
    layout, cell = pin_cell(layers, run)
    top = run.top + space - above * grid
    bottom = run.bottom - space + below * grid
    draw(layout, cell, layers, "Metal1.drawing",
         db.Box(-1000, top, run.right + 1000, top + thin), db.Box(-1000, bottom - thin, run.right + 1000, bottom))
    assert reach(layout, cell, layers, rules, via) == count


@pytest.mark.parametrize("left, right, count", [(0, 0, 2), (1, 0, 1), (0, 1, 1), (1, 1, 1)])
def test_neighbours_left_and_right(layers, rules, via, left, right, count):
    grid, track = steps(rules)
    run = run_box(via, rules, 2 * track)
    space = nm(rules, "M1.b")
    thin = nm(rules, "M1.a")
    layout, cell = pin_cell(layers, run)
    west = run.left - space + left * grid
    east = run.right + space - right * grid
    draw(layout, cell, layers, "Metal1.drawing",
         db.Box(west - thin, Y - 500, west, Y + 500), db.Box(east, Y - 500, east + thin, Y + 500))
    assert reach(layout, cell, layers, rules, via) == count


@pytest.mark.parametrize("short, count", [(0, 2), (1, 1)])
def test_corner_neighbour_is_measured_euclidian(layers, rules, via, short, count):
    grid, track = steps(rules)
    space = nm(rules, "M1.b")
    rise = 100
    # least grid step whose diagonal with the rise reaches the space
    across = next(step for step in range(0, space + grid, grid) if step * step + rise * rise >= space * space)
    assert 0 < across < space
    run = run_box(via, rules, 2 * track)
    layout, cell = pin_cell(layers, run)
    left = run.right + across - short * grid
    draw(layout, cell, layers, "Metal1.drawing",
         db.Box(left, run.top + rise, left + nm(rules, "M1.a"), run.top + rise + 400))
    assert reach(layout, cell, layers, rules, via) == count


@pytest.mark.parametrize("wider, gap, count", [
    (0, "M1.b", 2), (1, "M1.b", 0), (1, "M1.e", 2), (1, "M1.e-", 0), (0, "M1.e-", 2),
])
def test_wide_neighbour_needs_m1e(layers, rules, via, wider, gap, count):
    grid, track = steps(rules)
    run = run_box(via, rules, 2 * track)
    space = nm(rules, gap.rstrip("-")) - (grid if gap.endswith("-") else 0)
    width = round(load_rules()["M1.e.width"] * 1000) + wider * grid
    layout, cell = pin_cell(layers, run)
    draw(layout, cell, layers, "Metal1.drawing",
         db.Box(-1000, run.top + space, run.right + 1000, run.top + space + width))
    assert reach(layout, cell, layers, rules, via) == count


@pytest.mark.parametrize("left, right, count", [(0, 0, 2), (1, 0, 1), (0, 1, 1)])
def test_metal2_neighbours_left_and_right(layers, rules, via, left, right, count):
    grid, track = steps(rules)
    run = run_box(via, rules, 2 * track)
    space = nm(rules, "M2.b")
    first, last = run.left - via.metal1.left, run.right - via.metal1.right
    west = first + via.metal2.left - space + left * grid
    east = last + via.metal2.right + space - right * grid
    layout, cell = pin_cell(layers, run)
    draw(layout, cell, layers, "Metal2.drawing",
         db.Box(west - 200, 0, west, 2000), db.Box(east, 0, east + 200, 2000))
    assert reach(layout, cell, layers, rules, via) == count


@pytest.mark.parametrize("above, below, count", [(0, 0, 2), (1, 0, 0), (0, 1, 0)])
def test_metal2_neighbours_above_and_below(layers, rules, via, above, below, count):
    grid, track = steps(rules)
    run = run_box(via, rules, 2 * track)
    space = nm(rules, "M2.b")
    top = Y + via.metal2.top + space - above * grid
    bottom = Y + via.metal2.bottom - space + below * grid
    layout, cell = pin_cell(layers, run)
    draw(layout, cell, layers, "Metal2.drawing",
         db.Box(-1000, top, run.right + 1000, top + 200), db.Box(-1000, bottom - 200, run.right + 1000, bottom))
    assert reach(layout, cell, layers, rules, via) == count


@pytest.mark.parametrize("joined, count", [(True, 2), (False, 0)])
def test_metal2_of_the_pin_net_is_no_obstacle(layers, rules, via, joined, count):
    grid, track = steps(rules)
    run = run_box(via, rules, 2 * track)
    layout, cell = pin_cell(layers, run)
    draw(layout, cell, layers, "Metal2.drawing", db.Box(0, Y + via.metal2.bottom, run.right, Y + via.metal2.top))
    if joined:
        draw(layout, cell, layers, "Via1.drawing", via.cut.moved(run.center().x // grid * grid, Y))
    assert reach(layout, cell, layers, rules, via) == count


@pytest.mark.parametrize("raised, count", [(0, 2), (1, 0)])
def test_centre_line_off_the_grid_has_no_via(layers, rules, via, raised, count):
    # a run one grid step taller than the landing has its centre line half a step off the grid
    grid, track = steps(rules)
    run = run_box(via, rules, 2 * track)
    run = db.Box(run.left, run.bottom, run.right, run.top + (2 - raised) * grid)
    assert reach(*pin_cell(layers, run), layers, rules, via) == count


def test_centre_line_half_a_nanometre_off_has_no_via(layers, rules, via):
    _, track = steps(rules)
    run = run_box(via, rules, 2 * track)
    run = db.Box(run.left, run.bottom + 1, run.right, run.top)
    assert (run.bottom + run.top) % 2 == 1
    assert reach(*pin_cell(layers, run), layers, rules, via) == 0


@pytest.mark.parametrize("step, count", [(1, 2), (2, 1), (0, 1)])
def test_stem_on_the_run_adds_its_one_track(layers, rules, via, step, count):
    # the run alone holds two tracks at every offset but one, and a stem one step past its last centre fills that one
    grid, track = steps(rules)
    run = run_box(via, rules, 2 * track - 1)
    half = nm(rules, "M1.a") // 2
    centre = run.right - via.metal1.right + step * grid
    stem = db.Box(centre - half, run.bottom, centre + half, run.top + 800)
    assert stem.height() > stem.width()
    assert reach(*pin_cell(layers, run, stem), layers, rules, via) == count


def stem_cell(layers, rules, via, height, gap):
    """Run of one track short of two pitches, and a separate stem of pin D joined to it on Metal2."""
    grid, track = steps(rules)
    run = run_box(via, rules, 2 * track - 1)
    half = nm(rules, "M1.a") // 2
    pitch = track * grid
    centre = run.right - via.metal1.right + grid + 2 * pitch
    bottom = Y + 600
    stem = db.Box(centre - half, bottom, centre + half, bottom + height)
    layout, cell = pin_cell(layers, run, stem)
    first = run.left - via.metal1.left
    middle = stem.center().y // grid * grid
    draw(layout, cell, layers, "Via1.drawing", via.cut.moved(first, Y), via.cut.moved(centre, middle))
    draw(layout, cell, layers, "Metal2.drawing", db.Box(first - 100, Y - 100, first + 100, middle + 100),
         db.Box(first - 100, middle - 100, centre + 100, middle + 100))
    if gap is not None:
        east = centre + via.metal1.left - gap
        draw(layout, cell, layers, "Metal1.drawing",
             db.Box(east - nm(rules, "M1.a"), bottom - 500, east, bottom + height + 500))
    return layout, cell


@pytest.mark.parametrize("shorter, count", [(0, 2), (1, 1)])
def test_landing_fits_along_the_stem(layers, rules, via, shorter, count):
    grid, _ = steps(rules)
    height = via.metal1.height() - shorter * grid
    assert reach(*stem_cell(layers, rules, via, height, None), layers, rules, via) == count


@pytest.mark.parametrize("short, count", [(0, 2), (1, 1)])
def test_stem_neighbour_keeps_m1b_from_the_landing(layers, rules, via, short, count):
    grid, _ = steps(rules)
    gap = nm(rules, "M1.b") - short * grid
    assert reach(*stem_cell(layers, rules, via, 1000, gap), layers, rules, via) == count


# refusals of the access check

def test_access_refuses_a_missing_pin(layers, rules, via):
    layout, cell = pin_cell(layers, run_box(via, rules, 200))
    with pytest.raises(LefError, match="no Metal1 pin for SPARE"):
        access_points(layout, cell, layers, rules, "SPARE", via)


def test_access_refuses_a_database_unit_other_than_nm(layers, rules, via):
    layout, cell = pin_cell(layers, run_box(via, rules, 200), dbu=0.0005)
    with pytest.raises(LefError, match="database unit"):
        reach(layout, cell, layers, rules, via)


def test_access_refuses_a_pitch_off_the_grid(layers, rules, via):
    table = {name: rules[name] for name in rules.names()}
    table["Metal2.pitch"] += table["grid"] / 2
    with pytest.raises(LefError, match="Metal2.pitch"):
        reach(*pin_cell(layers, run_box(via, rules, 200)), layers, table, via)


def test_access_refuses_a_slanted_neighbour(layers, rules, via):
    run = run_box(via, rules, 200)
    layout, cell = pin_cell(layers, run)
    draw(layout, cell, layers, "Metal1.drawing",
         db.Polygon([db.Point(0, 2000), db.Point(500, 2500), db.Point(500, 2000)]))
    with pytest.raises(LefError, match="not a rectangle"):
        reach(layout, cell, layers, rules, via)


# the interval count against klayout's own euclidian separation check, via centre by via centre

def too_near(landing, region, space):
    if region.is_empty():
        return False
    if not landing.interacting(region).is_empty():
        return True
    return not landing.separation_check(region, space, False, db.Region.Euclidian).is_empty()


def counted_one_by_one(rules, via, pin, others1, others2):
    grid, track = steps(rules)
    wide = others1.sized(-round(load_rules()["M1.e.width"] * 500)).sized(round(load_rules()["M1.e.width"] * 500)) & others1
    legal = set()
    for polygon in pin.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            box = piece.bbox()
            if box.height() > box.width():
                xs = [(box.left + box.right) // 2]
                ys = range(box.bottom - via.metal1.bottom, box.top - via.metal1.top + 1)
            else:
                xs = range(box.left - via.metal1.left, box.right - via.metal1.right + 1)
                ys = [(box.bottom + box.top) // 2]
            for x in (x for x in xs if x % grid == 0 and x not in legal):
                for y in (y for y in ys if y % grid == 0):
                    metal1 = db.Region(via.metal1.moved(x, y))
                    if too_near(metal1, others1, nm(rules, "M1.b")) or too_near(metal1, wide, nm(rules, "M1.e")):
                        continue
                    if too_near(db.Region(via.metal2.moved(x, y)), others2, nm(rules, "M2.b")):
                        continue
                    legal.add(x)
                    break
    return min(sum(1 for x in legal if (x - offset) % (track * grid) == 0)
               for offset in range(0, track * grid, grid))


def test_access_agrees_with_a_separation_check(layers, rules, via):
    generator = random.Random(7)

    def on_grid(low, high):
        return generator.randrange(low // 5, high // 5 + 1) * 5

    counts = []
    for _ in range(40):
        layout, cell = planted()
        pin = db.Region()
        height = generator.choice([160, 200, 210, 260])
        run = db.Box(on_grid(0, 400), Y - height // 2, 0, Y + height // 2)
        run.right = run.left + on_grid(300, 1800)
        pin.insert(run)
        if generator.random() < 0.6:
            left = on_grid(run.left, run.right - 160)
            right = left + generator.choice([160, 170, 200])
            pin.insert(db.Box(left, run.top - 10, right, run.top + on_grid(200, 900)))
        pin.merge()
        draw(layout, cell, layers, "Metal1.drawing", *pin.each())
        draw(layout, cell, layers, "Metal1.pin", *pin.each())
        draw(layout, cell, layers, "Metal1.text", db.Text("D", db.Trans(run.left + 10, Y)))

        shapes = {"Metal1.drawing": db.Region(), "Metal2.drawing": db.Region()}
        choices = (("Metal1.drawing", 6, [160, 200, 300, 305, 440]), ("Metal2.drawing", 4, [200, 300]))
        for layer, many, widths in choices:
            for _ in range(generator.randrange(0, many)):
                width, length = generator.choice(widths), on_grid(160, 1800)
                if generator.random() < 0.5:
                    width, length = length, width
                left, bottom = on_grid(-300, 2500), on_grid(0, 2200)
                shapes[layer].insert(db.Box(left, bottom, left + width, bottom + length))
        others1 = shapes["Metal1.drawing"].merged()
        others1 -= others1.interacting(pin)
        others2 = shapes["Metal2.drawing"].merged()
        draw(layout, cell, layers, "Metal1.drawing", *others1.each())
        draw(layout, cell, layers, "Metal2.drawing", *others2.each())

        expected = counted_one_by_one(rules, via, pin, others1, others2)
        assert reach(layout, cell, layers, rules, via) == expected
        counts.append(expected)
    # the cases reach every count from none to several tracks
    assert {0, 1, 2} <= set(counts)

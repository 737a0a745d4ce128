import functools
import random
from pathlib import Path
from types import ModuleType

import klayout.db as db
import pytest

from gavrel.circuits import Cell, Device, build
from gavrel.layout.placer import FINGERS, PlacementError, place
from gavrel.layout.router import Grid, Router
from gavrel.layout.template import USED, TemplateError, build_template
from gavrel.tech import load_layers, load_rules

REPOSITORY = Path(__file__).resolve().parent.parent
SIZES = REPOSITORY / "cells" / "ga_hiper_lat_1.toml"
TABLE = REPOSITORY / "gavrel" / "tech" / "sg13g2_rules.csv"
PORTS = ("Q", "D", "GATE_N", "VDD", "VSS")
@pytest.fixture(scope="module")
def template(rules):
    return build_template(rules)


def nm(rules, name):
    return round(rules[name] * 1000)


def tiny_cell(devices, columns, ports=("Y", "A", "B", "C", "VDD", "VSS")):
    family = ModuleType("tiny")
    family.NAME = "tiny"
    family.PORTS = ports
    family.INPUTS = tuple(port for port in ports if port not in ("Y", "VDD", "VSS"))
    family.OUTPUTS = ("Y",)
    family.COLUMNS = columns
    return Cell("tiny", family, list(devices))


def inverter(n_width=0.30, p_width=0.60, fingers=1):
    devices = [Device("MN", "n", "Y", "A", "VSS", n_width, fingers),
               Device("MP", "p", "Y", "A", "VDD", p_width, fingers)]
    return tiny_cell(devices, (("MN", "MP"),))


# template

def test_template_sizes(template, rules):
    assert template.height == 3780
    assert template.site == 480
    assert 2 * template.rail_half == 440
    assert template.pitch == nm(rules, "Gat.a") + 2 * nm(rules, "Cnt.f") + nm(rules, "Cnt.a")


def test_tracks(template, rules):
    tracks = template.tracks
    space = nm(rules, "M1.b")
    assert len(tracks) >= 2
    for low, high in zip(tracks, tracks[1:]):
        assert high > low
        assert high - low - template.track_width >= space
    n_pad_top = template.n_contact + template.pad_height // 2
    p_pad_bottom = template.p_contact - template.pad_height // 2
    assert tracks[0] - template.track_width // 2 - n_pad_top >= space
    assert p_pad_bottom - (tracks[-1] + template.track_width // 2) >= space


def test_device_rows_clear_the_implant(template, rules):
    tie_psd_top = template.tie_half + nm(rules, "pSD.c1")
    assert template.n_outer - tie_psd_top >= nm(rules, "pSD.j")
    top_psd = template.height - template.tie_half - nm(rules, "pSD.d1")
    assert template.p_outer + nm(rules, "pSD.i") <= top_psd


@pytest.mark.parametrize("missing", USED)
def test_template_refuses_a_table_without_a_rule(tmp_path, missing):
    lines = TABLE.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(missing + ",")]
    assert len(kept) == len(lines) - 1
    path = tmp_path / "rules.csv"
    path.write_text("".join(kept))
    with pytest.raises(TemplateError, match=missing.replace(".", r"\.")):
        build_template(load_rules(path=path))


# placer limits

def test_fingers_at_the_range_edge(template):
    placement = place(inverter(fingers=FINGERS.stop - 1), template)
    assert sum(slot.n is not None for slot in placement.slots) == FINGERS.stop - 1


@pytest.mark.parametrize("fingers", [0, FINGERS.stop])
def test_fingers_outside_the_range(template, fingers):
    with pytest.raises(PlacementError, match="fingers"):
        place(inverter(fingers=fingers), template)


def test_least_width(template, rules):
    least = round(rules["Cnt.a"] + 2 * rules["Cnt.c"], 6)
    assert least == 0.30
    place(inverter(n_width=least, p_width=least), template)
    with pytest.raises(PlacementError, match="narrower"):
        place(inverter(n_width=least - 0.005), template)
    with pytest.raises(PlacementError, match="narrower"):
        place(inverter(p_width=least - 0.005), template)


def greatest_widths(template, rules):
    n_top = template.well_edge - max(nm(rules, "NW.d"), nm(rules, "pSD.j"))
    p_bottom = template.well_edge + max(nm(rules, "NW.c"), nm(rules, "pSD.i"))
    return (n_top - template.n_outer) / 1000, (template.p_outer - p_bottom) / 1000


def test_greatest_nmos_width(template, rules):
    greatest, _ = greatest_widths(template, rules)
    place(inverter(n_width=greatest), template)
    with pytest.raises(PlacementError, match="wider"):
        place(inverter(n_width=round(greatest + 0.005, 3)), template)


def test_greatest_pmos_width(template, rules):
    _, greatest = greatest_widths(template, rules)
    place(inverter(p_width=greatest), template)
    with pytest.raises(PlacementError, match="wider"):
        place(inverter(p_width=round(greatest + 0.005, 3)), template)


# column order

@pytest.fixture(scope="module")
def hiper():
    return build(SIZES)


def test_column_order_leaves_out_a_device(hiper, template):
    columns = [entry for entry in hiper.family.COLUMNS if entry != ("MN4", "MP3")]
    with pytest.raises(PlacementError, match="leaves out MN4, MP3|leaves out MP3, MN4"):
        place(hiper, template, columns)


def test_column_order_names_a_device_twice(hiper, template):
    columns = list(hiper.family.COLUMNS) + [("MN4", None)]
    with pytest.raises(PlacementError, match="twice"):
        place(hiper, template, columns)


def test_column_order_names_an_unknown_device(hiper, template):
    columns = list(hiper.family.COLUMNS) + [("MNX", None)]
    with pytest.raises(PlacementError, match="MNX"):
        place(hiper, template, columns)


def test_column_order_puts_nmos_in_the_pmos_row(hiper, template):
    columns = [(None, "MNOUT"), (None, "MPOUT")] + list(hiper.family.COLUMNS[1:])
    with pytest.raises(PlacementError, match="MNOUT.*pMOS row"):
        place(hiper, template, columns)


def test_column_entry_not_a_pair(hiper, template):
    columns = [("MNOUT",)] + list(hiper.family.COLUMNS[1:])
    with pytest.raises(PlacementError, match="pair"):
        place(hiper, template, columns)


# diffusion sharing and breaks

def test_shared_net_keeps_the_diffusion(template):
    devices = [Device("MN1", "n", "x", "A", "VSS", 0.30, 1), Device("MN2", "n", "Y", "B", "x", 0.30, 1)]
    placement = place(tiny_cell(devices, (("MN1", None), ("MN2", None))), template)
    assert len(placement.slots) == 2
    assert placement.slots[0].n.right == placement.slots[1].n.left == "x"


def test_unshared_nets_break_the_diffusion(template):
    devices = [Device("MN1", "n", "x", "A", "VSS", 0.30, 1), Device("MN2", "n", "Y", "B", "z", 0.30, 1)]
    placement = place(tiny_cell(devices, (("MN1", None), ("MN2", None))), template)
    assert len(placement.slots) == 3
    assert (placement.slots[1].n, placement.slots[1].p) == (None, None)


def test_a_break_in_one_row_breaks_both(template):
    devices = [Device("MN1", "n", "x", "A", "VSS", 0.30, 1), Device("MP1", "p", "Y", "A", "VDD", 0.60, 1),
               Device("MN2", "n", "Y", "B", "x", 0.30, 1), Device("MP2", "p", "w", "B", "z", 0.60, 1)]
    placement = place(tiny_cell(devices, (("MN1", "MP1"), ("MN2", "MP2"))), template)
    assert len(placement.slots) == 3
    assert (placement.slots[1].n, placement.slots[1].p) == (None, None)


def mismatch(left, right):
    return any(a and b and a.right != b.left for a, b in ((left.n, right.n), (left.p, right.p)))


def test_hiper_breaks_only_where_nets_differ(hiper, template):
    slots = place(hiper, template).slots
    for index, slot in enumerate(slots):
        if slot.n is None and slot.p is None:
            assert 0 < index < len(slots) - 1
            assert mismatch(slots[index - 1], slots[index + 1]), f"needless break at slot {index}"
        elif index + 1 < len(slots) and (slots[index + 1].n or slots[index + 1].p):
            assert not mismatch(slot, slots[index + 1]), f"slots {index} and {index + 1} share no net"


def test_hiper_custom_order(hiper, template):
    columns = [("MN6", "MP5"), ("MN5", "MP6"), ("MNI2", "MPI2"), ("MN1", "MP1")]
    columns += [entry for entry in hiper.family.COLUMNS if entry not in columns]
    slots = place(hiper, template, columns).slots
    devices = [(slot.n.device if slot.n else None, slot.p.device if slot.p else None) for slot in slots]
    assert devices[:7] == [("MN6", "MP5"), ("MN5", "MP6"), (None, None), ("MNI2", "MPI2"), (None, None),
                           ("MN1", "MP1"), ("MN1", "MP1")]
    assert (slots[0].n.right, slots[0].p.right) == ("cn", "cp")
    assert (slots[1].n.left, slots[1].p.left) == ("cn", "cp")


# gate contact tracks

def series(widths):
    nets = ["VSS", "x1", "x2", "Y"]
    return [Device(f"MN{index}", "n", nets[index + 1], "ABC"[index], nets[index], width, 1)
            for index, width in enumerate(widths)]


def pseries(widths):
    nets = ["VDD", "x1", "x2", "Y"]
    return [Device(f"MP{index}", "p", nets[index + 1], "ABC"[index], nets[index], width, 1)
            for index, width in enumerate(widths)]


def middle_tracks(devices, template, row):
    names = [device.name for device in devices]
    columns = [((name, None) if row == "n" else (None, name)) for name in names]
    placement = place(tiny_cell(devices, columns), template)
    assert len(placement.slots) == 3
    return placement.contact_tracks(1)


@pytest.mark.parametrize("row, narrow, wide", [("n", 0.30, 0.60), ("p", 0.60, 1.00)])
def test_contact_tracks_take_the_widest_neighbour(template, row, narrow, wide):
    make = series if row == "n" else pseries
    alone = middle_tracks(make([narrow, narrow, narrow]), template, row)
    left = middle_tracks(make([wide, narrow, narrow]), template, row)
    right = middle_tracks(make([narrow, narrow, wide]), template, row)
    middle = middle_tracks(make([narrow, wide, narrow]), template, row)
    assert left == right == middle
    assert set(left) < set(alone)

    clear = template.gate_clear
    if row == "n":
        edge = template.n_outer + round(wide * 1000)
        expected = [index for index, y in enumerate(template.tracks) if y - clear >= edge]
    else:
        edge = template.p_outer - round(wide * 1000)
        expected = [index for index, y in enumerate(template.tracks) if y + clear <= edge]
    assert left == expected


# the drawn cell

def layer_region(generated, name):
    layout = generated.layout
    return db.Region(generated.cell.begin_shapes_rec(layout.layer(*kit_layers()[name])))


def test_gates_of_every_device(drawn, rules):
    placement = drawn.placement
    template = placement.template
    gates = (layer_region(drawn, "GatPoly.drawing") & layer_region(drawn, "Activ.drawing")).merged()
    gate_length = nm(rules, "Gat.a")
    assert gate_length == 130
    total = 0
    for device in build(SIZES).devices:
        row = device.kind
        slots = [index for index, slot in enumerate(placement.slots)
                 if slot.row(row) is not None and slot.row(row).device == device.name]
        assert len(slots) == device.fingers, device.name
        band = (0, template.well_edge) if row == "n" else (template.well_edge, template.height)
        window = db.Region()
        for slot in slots:
            x = placement.gate_x(slot)
            window.insert(db.Box(x - template.half, band[0], x + template.half, band[1]))
        pieces = [polygon for polygon in (gates & window).each()]
        assert len(pieces) == device.fingers, device.name
        for polygon in pieces:
            box = polygon.bbox()
            assert polygon.is_box(), device.name
            assert box.width() == gate_length, device.name
            assert box.height() == round(device.width * 1000), device.name
        total += len(pieces)
    assert gates.count() == total


def test_cell_frame(drawn):
    width = drawn.placement.width
    assert width % 480 == 0
    boundary = layer_region(drawn, "prBoundary.boundary").merged()
    assert boundary.count() == 1
    assert boundary.bbox() == db.Box(0, 0, width, 3780)


@functools.cache
def kit_layers():
    return load_layers()


def labels(generated):
    names = {}
    for name in kit_layers().names():
        names.setdefault(kit_layers()[name], []).append(name)
    layout = generated.layout
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer_names = names.get((info.layer, info.datatype), [f"{info.layer}/{info.datatype}"])
        for shape in generated.cell.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, layer_names, shape.text_pos))
    return found


def test_port_labels(drawn):
    pins = layer_region(drawn, "Metal1.pin")
    metal = layer_region(drawn, "Metal1.drawing")
    found = labels(drawn)
    for port in PORTS:
        placed = [(layers, point) for text, layers, point in found if text == port]
        assert placed, f"no label for {port}"
        for layers, point in placed:
            assert "Metal1.text" in layers, port
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (spot & pins).is_empty(), f"label {port} is not on a Metal1.pin shape"
            assert not (spot & metal).is_empty(), f"label {port} is not on Metal1"


def test_internal_labels_on_no_pin_layer(drawn):
    pins = layer_region(drawn, "Metal1.pin")
    for text, layers, point in labels(drawn):
        if text in PORTS:
            continue
        assert not any(name.endswith(".pin") for name in layers), f"internal label {text} on {layers}"
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert (spot & pins).is_empty(), f"internal label {text} sits on a Metal1.pin shape"


@pytest.fixture(scope="module")
def grid(drawn):
    return Grid(drawn.placement)


def test_routes_share_no_resource(drawn, grid):
    router = Router(grid)
    for net, route in drawn.routes.items():
        for resource in route.resources:
            router.usage[resource].add(net)
    assert router.conflicting(drawn.routes) == set()


def test_conflicts_are_symmetric(drawn, grid):
    sample = set()
    for route in drawn.routes.values():
        sample |= route.resources
    sample |= set(grid.fixed)
    shuffle = random.Random(1)
    positions, slots = grid.positions, len(drawn.placement.slots)
    for _ in range(200):
        sample.add(("m1", shuffle.randrange(grid.tracks), shuffle.randrange(positions)))
        sample.add(("m2", shuffle.randrange(grid.levels), shuffle.randrange(positions)))
        sample.add(("via", shuffle.randrange(grid.levels), 2 * shuffle.randrange(positions // 2 + 1)))
        sample.add(("poly", shuffle.randrange(slots), shuffle.randrange(grid.tracks)))
    assert len(sample) > 500
    for resource in sample:
        for other in grid.conflicts(resource):
            assert resource in grid.conflicts(other), (resource, other)


def test_conflict_check_sees_a_shared_resource(drawn, grid):
    router = Router(grid)
    for net, route in drawn.routes.items():
        for resource in route.resources:
            router.usage[resource].add(net)
    net, route = next((net, route) for net, route in sorted(drawn.routes.items())
                      if any(resource[0] == "m1" for resource in route.resources))
    taken = sorted(resource for resource in route.resources if resource[0] == "m1")[0]
    router.usage[taken].add("intruder")
    assert taken in router.conflicting(drawn.routes)

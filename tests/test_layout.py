import dataclasses
import functools
import json
import os
import subprocess
import tomllib
from pathlib import Path
from types import ModuleType

import klayout.db as db
import pytest

from gavrel.circuits import Cell, Device, build
from gavrel.layout import draw, generate
from gavrel.layout.placer import (FINGERS, GAP, PlacementError, expand, fingers_of, group, load_order, order_path, parse_entry,
                                  place, place_columns, write_order)
from gavrel.layout.router import Router
from gavrel.layout import compact as compact_module
from gavrel.layout.compact import violations
from gavrel.layout.lef import LefError
from gavrel.tech import load_layers

REPOSITORY = Path(__file__).resolve().parent.parent
SIZES = REPOSITORY / "cells" / "ga_hiper_lat_1.toml"
PORTS = ("Q", "D", "GATE_N", "VDD", "VSS")


def nm(rules, name):
    return round(rules[name] * 1000)


def tiny_cell(devices, ports=("Y", "A", "B", "C", "VDD", "VSS")):
    family = ModuleType("tiny")
    family.NAME = "tiny"
    family.PORTS = ports
    family.INPUTS = tuple(port for port in ports if port not in ("Y", "VDD", "VSS"))
    family.OUTPUTS = ("Y",)
    return Cell("tiny", family, list(devices))


def inverter(n_width=0.30, p_width=0.60, fingers=1):
    return tiny_cell([Device("MN", "n", "Y", "A", "VSS", n_width, fingers),
                      Device("MP", "p", "Y", "A", "VDD", p_width, fingers)])


def inverter_order():
    return {"n": ["MN:s"], "p": ["MP:s"]}


# template

def test_template_sizes(template, rules):
    assert template.height == 3780
    assert template.site == 480
    assert 2 * template.rail_half == 440
    assert template.pitch == nm(rules, "Gat.a") + 2 * nm(rules, "Cnt.f") + nm(rules, "Cnt.a")


def test_tracks_on_the_contact_lines(template, rules):
    tracks = template.tracks
    contact_in = nm(rules, "Cnt.c") + nm(rules, "Cnt.a") // 2
    assert tracks[0] == template.n_outer + contact_in
    assert tracks[-1] == template.p_outer - contact_in
    assert template.least_width == nm(rules, "Cnt.a") + 2 * nm(rules, "Cnt.c")


def test_tracks_at_the_least_pitch(template, rules):
    tracks = template.tracks
    least = nm(rules, "M1.a") + nm(rules, "M1.b")
    steps = [high - low for low, high in zip(tracks, tracks[1:])]
    assert min(steps) >= least
    # one more track would come closer than a wire and a space
    assert (tracks[-1] - tracks[0]) // len(tracks) < least
    assert len(tracks) == 8 and set(steps) == {360}


def test_gate_tracks_clear_both_rows_at_their_limits(template, rules):
    assert 1 <= len(template.gate_tracks) <= 2
    clear = max(nm(rules, "Cnt.a") // 2 + nm(rules, "Cnt.e"),
                (nm(rules, "Cnt.a") + 2 * nm(rules, "Cnt.d")) // 2 + nm(rules, "Gat.d"))
    for y in template.gate_tracks:
        assert y in template.tracks
        assert y - clear >= template.n_outer + template.greatest_width("n")
        assert y + clear <= template.p_outer - template.greatest_width("p")


def test_row_limits_keep_the_well_rules(template, rules):
    n_top = template.well_edge - max(nm(rules, "NW.d"), nm(rules, "pSD.j"))
    p_bottom = template.well_edge + max(nm(rules, "NW.c"), nm(rules, "pSD.i"))
    assert template.n_outer + template.greatest_width("n") <= n_top
    assert template.p_outer - template.greatest_width("p") >= p_bottom
    assert template.finger_limits() == {"n": (0.30, 0.96), "p": (0.30, 1.24), "fingers": (1, 8), "grid": 0.005}


def test_device_rows_clear_the_implant(template, rules):
    tie_psd_top = template.tie_half + nm(rules, "pSD.c1")
    assert template.n_outer - tie_psd_top >= nm(rules, "pSD.j")
    top_psd = template.height - template.tie_half - nm(rules, "pSD.d1")
    assert template.p_outer + nm(rules, "pSD.i") <= top_psd


# row limits in the size-set loader

def sized(tmp_path, device, width, fingers=1):
    text = SIZES.read_text()
    lines = [f"{device} = {{ width = {width}, fingers = {fingers} }}" if line.startswith(f"{device} =") else line
             for line in text.splitlines()]
    path = tmp_path / "ga_hiper_lat_1.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("device, kind", [("MNOUT", "n"), ("MPOUT", "p")])
def test_finger_at_the_row_limit_is_drawn(tmp_path, template, device, kind):
    greatest = template.finger_limits()[kind][1]
    cell = build(sized(tmp_path, device, greatest), template.finger_limits())
    generated = generate(cell, load_order(order_path(SIZES), cell.name))
    placement = generated.placement
    slot = next(index for index, entry in enumerate(placement.slots)
                if entry.row(kind) is not None and entry.row(kind).device == device)
    x = generated.x(("gate", kind, slot))
    band = (0, template.well_edge) if kind == "n" else (template.well_edge, template.height)
    gate = (layer_region(generated, "GatPoly.drawing") & layer_region(generated, "Activ.drawing")
            & db.Region(db.Box(x - 1, band[0], x + 1, band[1]))).merged()
    assert gate.count() == 1
    assert gate.bbox().height() == round(greatest * 1000)


@pytest.mark.parametrize("device, kind", [("MNOUT", "n"), ("MPOUT", "p")])
def test_finger_past_the_row_limit_is_refused(tmp_path, template, device, kind):
    greatest = template.finger_limits()[kind][1]
    path = sized(tmp_path, device, round(greatest + 0.005, 3))
    with pytest.raises(ValueError, match=rf"{device} width .* wider than the {kind}MOS row"):
        build(path, template.finger_limits())


def test_placer_refuses_a_wide_finger_too(template):
    greatest = template.finger_limits()["n"][1]
    place(inverter(n_width=greatest), template, inverter_order())
    with pytest.raises(PlacementError, match="MN: .* wider than the nMOS row"):
        place(inverter(n_width=round(greatest + 0.005, 3)), template, inverter_order())


def test_least_width(template):
    least = template.finger_limits()["n"][0]
    place(inverter(n_width=least, p_width=least), template, inverter_order())
    with pytest.raises(PlacementError, match="narrower"):
        place(inverter(n_width=least - 0.005), template, inverter_order())


def test_fingers_at_the_range_edge(template):
    count = FINGERS.stop - 1
    placement = place(inverter(fingers=count), template, inverter_order())
    assert sum(slot.n is not None for slot in placement.slots) == count


@pytest.mark.parametrize("fingers", [0, FINGERS.stop])
def test_fingers_outside_the_range(template, fingers):
    with pytest.raises(PlacementError, match="fingers"):
        place(inverter(fingers=fingers), template, inverter_order())


# orders

@pytest.fixture(scope="module")
def hiper():
    return build(SIZES)


@pytest.fixture(scope="module")
def committed(hiper):
    return load_order(order_path(SIZES), hiper.name)


def test_committed_order_says_who_wrote_it():
    first = order_path(SIZES).read_text().splitlines()[0]
    assert first.startswith("#") and "`gavrel place" in first


def test_rows_need_not_pair_gate_for_gate(hiper, template, committed):
    placement = place(hiper, template, committed)
    split = [slot for slot in placement.slots if slot.n and slot.p and slot.n.gate != slot.p.gate]
    alone = [slot for slot in placement.slots if (slot.n is None) != (slot.p is None)]
    assert split or alone


@pytest.mark.parametrize("entry", ["MN1", "MN1:x", "MN1:s:d", ":s", 3])
def test_garbled_entry(entry):
    with pytest.raises(PlacementError, match="neither"):
        parse_entry(entry)


def test_gap_entry():
    assert parse_entry(GAP) is None
    assert parse_entry("MN1:d") == ("MN1", "d")


def test_order_leaves_out_a_finger(hiper, template, committed):
    order = {row: [entry for entry in committed[row] if not entry.startswith("MN4:")] for row in committed}
    with pytest.raises(PlacementError, match=r"wrong number of fingers of MN4 \(0 of 1\)"):
        place(hiper, template, order)


def test_order_names_an_unknown_device(hiper, template, committed):
    order = {"n": committed["n"] + ["-", "MNX:s"], "p": committed["p"]}
    with pytest.raises(PlacementError, match="MNX"):
        place(hiper, template, order)


def test_order_puts_nmos_in_the_pmos_row(hiper, template, committed):
    order = {"n": [entry for entry in committed["n"] if not entry.startswith("MNOUT:")],
             "p": committed["p"] + ["-", "MNOUT:s"]}
    with pytest.raises(PlacementError, match="MNOUT is a nMOS device in the pMOS row"):
        place(hiper, template, order)


def test_neighbours_that_share_no_net(template):
    devices = [Device("MN1", "n", "x", "A", "VSS", 0.30, 1), Device("MN2", "n", "Y", "B", "z", 0.30, 1)]
    cell = tiny_cell(devices)
    with pytest.raises(PlacementError, match="MN1 and MN2 share a diffusion but not a net"):
        place(cell, template, {"n": ["MN1:s", "MN2:s"], "p": []})
    placement = place(cell, template, {"n": ["MN1:s", GAP, "MN2:s"], "p": []})
    assert len(placement.slots) == 3


def test_order_may_not_start_with_an_empty_column(template):
    with pytest.raises(PlacementError, match="start and end"):
        place(inverter(), template, {"n": [GAP, "MN:s"], "p": [GAP, "MP:s"]})


def test_order_round_trip(tmp_path, hiper, template, committed):
    placement = place(hiper, template, committed)
    path = tmp_path / "ga_hiper_lat_1.order.toml"
    write_order(path, hiper.name, placement.order(), "written by a test")
    assert load_order(path, hiper.name) == placement.order() == committed
    assert place(hiper, template, load_order(path, hiper.name)).columns() == placement.columns()


# one entry a device

@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_entry_alternates_its_fingers(template, count):
    placement = place(inverter(fingers=count), template, {"n": ["MN:d"], "p": ["MP:s"]})
    assert placement.columns() == {"n": ["MN:d", "MN:s", "MN:d", "MN:s"][:count],
                                   "p": ["MP:s", "MP:d", "MP:s", "MP:d"][:count]}
    assert [slot.n.left for slot in placement.slots] == ["Y", "VSS", "Y", "VSS"][:count]


def test_narrower_row_is_padded_in_its_group(template):
    cell = tiny_cell([Device("MN1", "n", "Y", "A", "VSS", 0.30, 1), Device("MN2", "n", "Y", "B", "VSS", 0.30, 1),
                      Device("MP1", "p", "Y", "A", "VDD", 0.60, 3), Device("MP2", "p", "VDD", "B", "Y", 0.60, 1)])
    order = {"n": ["MN1:s", "MN2:s"], "p": ["MP1:s", "MP2:s"]}
    placement = place(cell, template, order)
    assert placement.columns() == {"n": ["MN1:s", GAP, GAP, "MN2:s"], "p": ["MP1:s", "MP1:d", "MP1:s", "MP2:s"]}
    assert placement.order() == order


def test_device_named_twice(template):
    with pytest.raises(PlacementError, match="names MN twice"):
        place(inverter(fingers=2), template, {"n": ["MN:s", "MN:d"], "p": ["MP:s"]})


def test_columns_that_are_no_groups(template):
    # the two fingers of MP1 stand over MN1 and MN2
    cell = tiny_cell([Device("MN1", "n", "x", "A", "VSS", 0.30, 1), Device("MN2", "n", "Y", "B", "x", 0.30, 1),
                      Device("MP1", "p", "Y", "A", "VDD", 0.60, 2)])
    placement = place_columns(cell, template, {"n": ["MN1:s", "MN2:s"], "p": ["MP1:s", "MP1:d"]})
    with pytest.raises(PlacementError, match="gate column 2 of 2: the nMOS row holds MN2:s"):
        placement.order()


@pytest.mark.parametrize("name", ["ga_hiper_lat_1", "ga_hipercg_lat_1", "ga_dice_lat_1"])
def test_previous_order_keeps_its_columns_in_groups(name):
    cell = build(REPOSITORY / "cells" / f"{name}.toml")
    before = tomllib.loads((REPOSITORY / "tests" / "cases" / "orders" / f"{name}.toml").read_text())
    columns = {row: before[row] for row in ("n", "p")}
    assert expand(cell, group(columns, {device.name: device.fingers for device in cell.devices})) == columns


def test_four_fingers_of_mp4_widen_their_group(tmp_path, template, hiper, committed):
    wider = build(sized(tmp_path, "MP4", 0.60, fingers=4), template.finger_limits())
    before = place(hiper, template, committed).columns()
    placement = place(wider, template, committed)
    after = placement.columns()
    start = before["p"].index("MP4:s")
    assert after["p"][start:start + 4] == fingers_of("MP4", "s", 4)
    assert after["n"][start:start + 4] == [before["n"][start], GAP, GAP, GAP]
    for row in ("n", "p"):
        assert after[row][:start] == before[row][:start]
        assert after[row][start + 4:] == before[row][start + 2:]

    # it routes and compacts in the committed order
    generated = generate(wider, committed)
    assert generated.placement.columns() == after
    assert generated.compaction.width <= placement.width
    assert not violations(generated.compaction.constraints, generated.compaction.x)


@pytest.mark.parametrize("text, reason", [
    (None, "cannot be read"),
    ("cell = ", "not valid TOML"),
    ('cell = "ga_other_1"\nn = []\np = []\n', "written for 'ga_other_1'"),
    ('cell = "ga_hiper_lat_1"\nn = []\n', "keys cell, n and p"),
    ('cell = "ga_hiper_lat_1"\nn = "MN1:s"\np = []\n', "row n is not a list"),
])
def test_bad_order_file(tmp_path, text, reason):
    path = tmp_path / "ga_hiper_lat_1.order.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PlacementError, match=reason):
        load_order(path, "ga_hiper_lat_1")


# the drawn cell

@functools.cache
def kit_layers():
    return load_layers()


def layer_region(generated, name):
    layout = generated.layout
    return db.Region(generated.cell.begin_shapes_rec(layout.layer(*kit_layers()[name])))


def test_gates_of_every_device(drawn, rules, template):
    placement = drawn.placement
    gates = (layer_region(drawn, "GatPoly.drawing") & layer_region(drawn, "Activ.drawing")).merged()
    gate_length = nm(rules, "Gat.a")
    total = 0
    for device in build(REPOSITORY / "cells" / f"{drawn.cell.name}.toml").devices:
        row = device.kind
        slots = [index for index, slot in enumerate(placement.slots)
                 if slot.row(row) is not None and slot.row(row).device == device.name]
        assert len(slots) == device.fingers, device.name
        band = (0, template.well_edge) if row == "n" else (template.well_edge, template.height)
        window = db.Region()
        for slot in slots:
            x = drawn.x(("gate", row, slot))
            window.insert(db.Box(x - template.gate_half, band[0], x + template.gate_half, band[1]))
        pieces = list((gates & window).each())
        assert len(pieces) == device.fingers, device.name
        for polygon in pieces:
            box = polygon.bbox()
            assert polygon.is_box(), device.name
            assert box.width() == gate_length, device.name
            assert box.height() == round(device.width * 1000), device.name
        total += len(pieces)
    assert gates.count() == total


def test_cell_frame(drawn):
    width = drawn.compaction.width
    assert width % 480 == 0 and width <= drawn.placement.width
    boundary = layer_region(drawn, "prBoundary.boundary").merged()
    assert boundary.count() == 1
    assert boundary.bbox() == db.Box(0, 0, width, 3780)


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
    internal = set()
    for text, layers, point in labels(drawn):
        if text in PORTS:
            continue
        internal.add(text)
        assert not any(name.endswith(".pin") for name in layers), f"internal label {text} on {layers}"
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert (spot & pins).is_empty(), f"internal label {text} sits on a Metal1.pin shape"
    # every routed internal net has metal, so every one carries a label
    assert internal == {net for net in drawn.routes if net not in PORTS}


def test_no_metal2_pin(drawn):
    assert layer_region(drawn, "Metal2.pin").is_empty()


def test_routes_share_no_resource(drawn):
    router = Router(drawn.grid)
    for net, route in drawn.routes.items():
        router.occupy(net, {drawn.grid.resource_id[key] for key in route.resources})
    assert router.clashes() == {}


def test_clash_check_sees_an_intruder(drawn):
    router = Router(drawn.grid)
    for net, route in drawn.routes.items():
        router.occupy(net, {drawn.grid.resource_id[key] for key in route.resources})
    net, route = sorted(drawn.routes.items())[0]
    other = sorted(drawn.routes)[1]
    taken = sorted(key for key in route.resources if key[0] == "m1")[0]
    router.occupy(other, {drawn.grid.resource_id[key] for key in drawn.routes[other].resources}
                      | {drawn.grid.resource_id[taken]})
    assert set(router.clashes()) >= {net, other}


def pending_rows():
    text = (REPOSITORY / "signoff" / "pending").read_text()
    return {line.split()[0]: line for line in text.splitlines() if line.strip() and not line.startswith("#")}


def test_metal2_is_listed_with_the_nets_that_use_it(drawn):
    nets = sorted(net for net, route in drawn.routes.items() if any(key[0] == "via" for key in route.resources))
    row = pending_rows().get(f"plan:metal2:{drawn.cell.name}")
    if nets:
        assert row is not None, f"{drawn.cell.name} uses Metal2 for {nets} and has no pending row"
        assert all(f" {net}" in row or f"{net}," in row for net in nets), row
    else:
        assert row is None, "a cell without Metal2 keeps a pending row for it"


def test_generated_pin_that_one_track_reaches_is_refused(monkeypatch):
    # pin runs compacted to the length of one Metal2 track at every offset leave a pin to one track
    monkeypatch.setattr(compact_module, "PIN_ACCESS", 1)
    cell = build(SIZES)
    with pytest.raises(LefError, match=r"pin \w+: 1 Metal2 tracks reach it, fewer than 2"):
        generate(cell, load_order(order_path(SIZES), cell.name))


# same-net joins of the drawing

def joined_pair(template, layers, shared, gap=150):
    """Two poly lines of net A, gap nm apart in x and sharing shared nm of y, joined as the drawing joins them."""
    canvas = draw.Canvas("joins", layers)
    width = template.gate_half * 2
    canvas.net_box("A", "poly", (0, 0, width, 1000))
    canvas.net_box("A", "poly", (width + gap, 1000 - shared, 2 * width + gap, 2000))
    draw._join(canvas, template)
    return canvas


@pytest.mark.parametrize("shared", [35, 125])
def test_join_narrower_than_gat_a_is_refused(template, layers, shared):
    with pytest.raises(draw.DrawError, match=r"A poly pieces at \(0\.205, .*narrower than Gat\.a"):
        joined_pair(template, layers, shared)


def test_join_at_gat_a_is_drawn(template, layers):
    canvas = joined_pair(template, layers, template.gate_half * 2)
    poly = canvas.region("poly").merged()
    assert poly.count() == 1 and poly.width_check(template.gate_half * 2).is_empty()


def test_pieces_a_space_apart_are_not_joined(template, layers):
    canvas = joined_pair(template, layers, 35, gap=nm(template.rules, "Gat.b"))
    assert canvas.region("poly").merged().count() == 2


# a point of a size grid in the committed order of ga_hiper_lat_1 whose compacted poly was once joined by a piece
# 35 nm high (Gat.a at 2.66, 2.837 um)
POLY_JOIN = REPOSITORY / "tests" / "cases" / "poly_join" / "ga_hiper_lat_1.toml"


def test_planted_poly_join_is_clean_in_the_kit_drc(tmp_path, template):
    cell = build(POLY_JOIN, template.finger_limits())
    name = "ga_hiper_lat_poly_join"
    generated = generate(dataclasses.replace(cell, name=name), load_order(order_path(SIZES), cell.name))
    (tmp_path / "signoff").mkdir()
    generated.layout.write(str(tmp_path / f"{name}.gds"))
    (tmp_path / f"{name}.lef").write_text(generated.lef)
    (tmp_path / "signoff" / "drc.toml").write_text("\n".join([
        'kind = "cells"', 'kit = "ihp-sg13g2"', "[library]", f'cells = ["{name}"]', 'layout = "{cell}.gds"',
        'lef = ["{cell}.lef"]']) + "\n")
    result = subprocess.run(["signoff", "run", "signoff/drc.toml", "--only", "drc"], cwd=tmp_path,
                            env=dict(os.environ, PDK="ihp-sg13g2"), capture_output=True, text=True)
    report = json.loads((tmp_path / "build" / "signoff" / "drc" / "report.json").read_text())
    items = report["checks"]["drc"]["items"]
    assert [(item["name"], item["status"]) for item in items] == [(name, "pass")], result.stdout + result.stderr


# a point of a size grid whose compaction closes a positive cycle that no join opens, a known miss of the compactor
# that stays listed on signoff/pending for as long as it fails
CYCLE = REPOSITORY / "tests" / "cases" / "cycle" / "ga_dice_lat_1.toml"


def test_planted_cycle_compacts(template):
    cell = build(CYCLE, template.finger_limits())
    try:
        generate(cell, load_order(order_path(REPOSITORY / "cells" / "ga_dice_lat_1.toml"), cell.name))
        compacted = True
    except compact_module.CompactionError as error:
        assert "positive cycle" in str(error)
        compacted = False
    assert compacted != ("plan:compact:cycle" in pending_rows())

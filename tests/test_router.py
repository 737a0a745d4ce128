import copy
import tomllib
from pathlib import Path
from types import ModuleType

import pytest

from gavrel.circuits import Cell, Device
from gavrel.layout.lef import flow_via
from gavrel.layout.placer import place
from gavrel.layout.router import Grid, Router, RoutingError, route
from gavrel.layout.search import measure
from gavrel.layout.template import nm, up

CASES = Path(__file__).resolve().parent / "cases" / "routing"
PASSES = 120


def case(name):
    """A hand-written placement: devices, ports and the two row orders."""
    data = tomllib.loads((CASES / f"{name}.toml").read_text())
    family = ModuleType(name)
    family.NAME = name
    family.PORTS = tuple(data["ports"])
    family.INPUTS = tuple(data.get("inputs", ()))
    family.OUTPUTS = tuple(data.get("outputs", ()))
    devices = [Device(*entry) for entry in data["devices"]]
    return Cell(name, family, devices), {"n": data["n"], "p": data["p"]}


def placed(name, template):
    cell, order = case(name)
    return place(cell, template, order)


@pytest.fixture(scope="module")
def access():
    return flow_via()


def activ_holds(placement, x, y):
    return any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for _, _, box in placement.activ())


def test_nets_cross_over_the_diffusion_in_metal1(template, access):
    placement = placed("over_diffusion", template)
    grid, routes, _ = route(placement, access, PASSES)
    for net in ("P", "Q"):
        nodes = [node for node in routes[net].nodes if node[0] == "m1"]
        assert not any(key[0] == "via" for key in routes[net].resources), net
        assert any(activ_holds(placement, placement.x(column), template.tracks[track])
                   for _, column, track in nodes), f"{net} never runs over a diffusion"
    # the only track off the diffusion carries G1
    gate_track = template.tracks.index(template.gate_tracks[0])
    assert any(node[0] == "m1" and node[2] == gate_track for node in routes["G1"].nodes)


def contact_tracks(routes, net, position):
    return sorted(key[3] for key in routes[net].resources if key[0] == "cpad" and key[2] == position)


def corridor(grid, drain, pinned):
    """The grid with no way off the lowest track, and with the drain of S held to it if pinned."""
    for key in list(grid.edges):
        tail, head = (grid.node_keys[index] for index in key)
        ends = {node for node in (tail, head) if node[0] in ("m1", "m2")}
        leaves = any(node[2] == 0 for node in ends) and (len(ends) < 2 or {node[2] for node in ends} != {0}
                                                         or {node[0] for node in ends} != {"m1"})
        off_track = ("sd", "n", drain) in (tail, head) and not any(node[0] == "m1" and node[2] == 0 for node in ends)
        if (leaves and not any(node[0] == "sd" for node in (tail, head))) or (pinned and off_track):
            del grid.edges[key]
    grid.compile()
    return grid


def test_a_contact_moves_along_its_drain_to_free_a_track(template, access):
    placement = placed("contact_moves", template)
    drain = next(position for position in range(0, placement.positions, 2) if placement.sd_net("n", position) == "S")
    routes, _ = Router(corridor(Grid(placement, access), drain, pinned=False)).run(PASSES)
    assert {node[2] for node in routes["T"].nodes if node[0] == "m1"} == {0}
    assert contact_tracks(routes, "S", drain) and 0 not in contact_tracks(routes, "S", drain)

    # held to the lowest track, the drain of S blocks T
    with pytest.raises(RoutingError, match=r"net (S|T) can.t reach|another: .*\b[ST]\b"):
        Router(corridor(Grid(placement, access), drain, pinned=True)).run(PASSES)


def test_a_placement_that_cannot_route_names_its_nets(template, access):
    placement = placed("unroutable", template)
    with pytest.raises(RoutingError, match=r"\b(A|Y)\b"):
        route(placement, access, PASSES)


def test_six_nets_across_a_cut(template, access):
    cell, order = case("six_across")
    assert measure(cell, order, len(template.tracks)).density >= 6
    grid, routes, _ = route(place(cell, template, order), access, PASSES)
    assert not [key for route in routes.values() for key in route.resources if key[0] == "via"]


# conflicts computed from the rule table

@pytest.fixture(scope="module")
def stack_grid(template, access):
    return Grid(placed("over_diffusion", template), access)


def conflicts(grid, key):
    return {grid.resource_keys[index] for index in grid.conflicts[grid.resource_id[key]].indices}


def test_metal1_neighbours(stack_grid):
    near = conflicts(stack_grid, ("m1", 4, 3))
    assert {("m1", 3, 3), ("m1", 5, 3)} <= near
    assert ("m1", 2, 3) not in near and ("m1", 6, 3) not in near
    assert ("m1", 4, 2) not in near and ("m1", 4, 4) not in near
    assert ("m1", 5, 4) not in near


def test_via_landing_blocks_the_neighbouring_tracks(stack_grid):
    near = conflicts(stack_grid, ("via", 4, 3))
    assert {("m1", 3, 2), ("m1", 4, 2), ("m1", 5, 4)} <= near
    assert ("m1", 6, 3) not in near


def test_conflicts_are_symmetric(stack_grid):
    matrix = stack_grid.conflicts
    assert (matrix != matrix.T).nnz == 0


# vias near the cell edge: the landing keeps half of M1.b from each side edge

def via_columns(grid):
    found = set()
    for tail, head in grid.edges:
        first, second = grid.node_keys[tail], grid.node_keys[head]
        if first[0] == "m1" and second[0] == "m2":
            found.add(first[1])
    return found


@pytest.mark.parametrize("step, reached", [(0, True), (-5, False)])
def test_via_at_the_edge_margin(template, access, step, reached):
    placement = copy.copy(placed("over_diffusion", template))
    along = template.via + 2 * nm(template.rules["V1.c1"], template.grid)
    margin = up(nm(template.rules["M1.b"], template.grid) / 2, template.grid)
    placement.origin = margin + along // 2 + step
    assert (0 in via_columns(Grid(placement, access))) is reached
    last = placement.positions - 1
    placement.origin = placement.width - margin - along // 2 - last * template.half - step
    assert (last in via_columns(Grid(placement, access))) is reached

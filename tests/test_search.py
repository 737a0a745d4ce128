from pathlib import Path
from types import ModuleType, SimpleNamespace

import pytest

from gavrel.circuits import Cell, Device, build
from gavrel.layout import search
from gavrel.layout.lef import flow_via
from gavrel.layout.placer import GAP, expand, group
from gavrel.layout.search import Candidate, Routed, SearchError, choose, measure, neighbours, paired, widen_breaks

CELLS = Path(__file__).resolve().parent.parent / "cells"
SIZES = CELLS / "ga_hiper_lat_1.toml"


def cell_of(devices, columns=()):
    family = ModuleType("planted")
    family.NAME = "planted"
    family.PORTS = ("Y", "A", "VDD", "VSS")
    family.INPUTS = ("A",)
    family.OUTPUTS = ("Y",)
    family.COLUMNS = columns
    return Cell("planted", family, devices)


# orders from column pairs

def test_paired_turns_devices_for_the_fewest_breaks():
    devices = [Device("MN1", "n", "x", "A", "VSS", 0.30, 1), Device("MN2", "n", "Y", "B", "x", 0.30, 1),
               Device("MP1", "p", "x", "A", "VDD", 0.60, 1), Device("MP2", "p", "Y", "B", "x", 0.60, 1)]
    order = paired(cell_of(devices), (("MN1", "MP1"), ("MN2", "MP2")))
    assert order == {"n": ["MN1:s", "MN2:s"], "p": ["MP1:s", "MP2:s"]}


def test_paired_breaks_both_rows_where_one_must_break():
    devices = [Device("MN1", "n", "x", "A", "VSS", 0.30, 1), Device("MN2", "n", "Y", "B", "x", 0.30, 1),
               Device("MP1", "p", "x", "A", "VDD", 0.60, 1), Device("MP2", "p", "Y", "B", "z", 0.60, 1)]
    order = paired(cell_of(devices), (("MN1", "MP1"), ("MN2", "MP2")))
    assert order["n"][1] == GAP and order["p"][1] == GAP


@pytest.mark.parametrize("prefer, expected", [({"MN1": "s"}, "MN1:s"), ({"MN1": "d"}, "MN1:d")])
def test_preferred_side_settles_a_tie(prefer, expected):
    devices = [Device("MN1", "n", "Y", "A", "VSS", 0.30, 1)]
    assert paired(cell_of(devices), (("MN1", None),), prefer)["n"] == [expected]


def test_paired_rebuilds_the_family_order_of_hiper():
    cell = build(SIZES)
    order = paired(cell, cell.family.COLUMNS)
    assert sum(entry != GAP for entry in order["n"]) == sum(device.fingers for device in cell.devices
                                                             if device.kind == "n")
    assert len(order["n"]) == len(order["p"])


@pytest.mark.parametrize("name", ["ga_hiper_lat_1", "ga_hipercg_lat_1", "ga_dice_lat_1"])
def test_family_order_is_written_in_groups(name):
    cell = build(CELLS / f"{name}.toml")
    columns = paired(cell, cell.family.COLUMNS)
    grouped = group(columns, {device.name: device.fingers for device in cell.devices})
    assert expand(cell, grouped) == columns


def test_routed_order_is_grouped(template):
    cell = build(SIZES)
    columns = search.widened(paired(cell, cell.family.COLUMNS), 1)
    routed = search._route(cell, template, flow_via(), columns, search.PASSES)
    assert len(routed.order["p"]) < len(columns["p"]) and expand(cell, routed.order) == columns


def test_widen_breaks_adds_one_column_to_each_run():
    order = {"n": ["A:s", GAP, GAP, "B:s", GAP, "C:s"], "p": ["D:s", GAP, GAP, "E:s", GAP, "F:s"]}
    assert widen_breaks(order) == {"n": ["A:s", GAP, GAP, GAP, "B:s", GAP, GAP, "C:s"],
                                   "p": ["D:s", GAP, GAP, GAP, "E:s", GAP, GAP, "F:s"]}


def test_widen_breaks_keeps_a_gap_in_one_row():
    order = {"n": ["A:s", GAP, "B:s"], "p": ["D:s", "E:s", "F:s"]}
    assert widen_breaks(order) == order


# scores

def chain(count):
    """count inverters in a row, each driving the next, so their nets cross no cut twice."""
    devices = []
    for index in range(count):
        gate, drain = f"n{index}", f"n{index + 1}"
        devices += [Device(f"MN{index}", "n", drain, gate, "VSS", 0.30, 1),
                    Device(f"MP{index}", "p", drain, gate, "VDD", 0.60, 1)]
    return cell_of(devices)


CHAIN = {"n": ["MN0:d", "MN1:s", GAP, "MN2:d"], "p": ["MP0:d", "MP1:s", GAP, "MP2:d"]}


def test_density_counts_the_nets_across_a_cut():
    # n1 runs from column 0 to the gates at column 3, n2 from column 4 to the gates at column 7
    scored = measure(chain(3), CHAIN, capacity=6)
    assert (scored.width, scored.span, scored.density) == (4, 6, 1)


def test_crossing_nets_cost_more_in_either_order():
    devices = [Device("MN1", "n", "a", "A", "VSS", 0.30, 1), Device("MN2", "n", "b", "B", "VSS", 0.30, 1),
               Device("MP1", "p", "a", "C", "VDD", 0.60, 1), Device("MP2", "p", "b", "D", "VDD", 0.60, 1)]
    cell = cell_of(devices)
    straight = measure(cell, {"n": ["MN1:d", GAP, "MN2:d"], "p": ["MP1:d", GAP, "MP2:d"]}, 6)
    crossed = measure(cell, {"n": ["MN1:d", GAP, "MN2:d"], "p": ["MP2:d", GAP, "MP1:d"]}, 6)
    mirrored = measure(cell, {"n": ["MN2:d", GAP, "MN1:d"], "p": ["MP1:d", GAP, "MP2:d"]}, 6)
    for swapped in (crossed, mirrored):
        assert swapped.score - straight.score == search.CROSSING + search.SPAN * (swapped.span - straight.span)


def test_cuts_just_over_the_capacity_cost_more():
    cell = chain(3)
    at = measure(cell, CHAIN, 1).score
    assert measure(cell, CHAIN, 2).score == at
    # six cuts carry one net each
    assert measure(cell, CHAIN, 0).score - at == 6 * search.CROWDED


# the choice among routed candidates

def planted_choice(monkeypatch, outcomes):
    """choose() over planted candidates whose routing outcomes are given in order of score.

    The family's own order comes first and is planted as unroutable, so candidate k of the list is number k + 1.
    """
    candidates = [Candidate({"n": [f"MN{index}:s"], "p": []}, float(index), 1, 0, 0, (), {})
                  for index in range(len(outcomes))]
    monkeypatch.setattr(search, "search", lambda *arguments: candidates)
    table = {repr(candidate.order): outcome for candidate, outcome in zip(candidates, outcomes)}
    monkeypatch.setattr(search, "attempt",
                        lambda cell, template, access, order, passes: table.get(repr(order), (None, "family")))
    monkeypatch.setattr(search, "flow_via", lambda: None)
    template = SimpleNamespace(tracks=tuple(range(8)))
    best, index, total = choose(chain(1), template, candidates=len(outcomes) + 1, routed=2,
                                report=lambda line: None, steps=0)
    return best.rank, index, total


def routed(vias, width, least=None, passes=10, cost=100.0):
    least = width if least is None else least
    return Routed({"n": ["X"], "p": []}, passes, cost, vias, 30, width, least), ""


@pytest.mark.parametrize("first, second, winner", [
    (routed(2, 15840), routed(0, 17280), 3),
    (routed(0, 17280), routed(2, 15840), 2),
    (routed(0, 17280), routed(0, 16800), 3),
    (routed(0, 16800), routed(0, 17280), 2),
    (routed(0, 16800, 16400), routed(0, 16800, 16395), 3),
    (routed(0, 16800, 16395), routed(0, 16800, 16400), 2),
    (routed(0, 16800, passes=31), routed(0, 16800, passes=30), 3),
    (routed(0, 16800, cost=99.0), routed(0, 16800, cost=100.0), 2),
])
def test_the_narrowest_of_the_first_routed_wins_in_either_order(monkeypatch, first, second, winner):
    _, index, total = planted_choice(monkeypatch, [first, second])
    assert index == winner and total == 3


def test_only_the_first_few_that_route_are_compared(monkeypatch):
    failed = (None, "no legal routing")
    rank, index, total = planted_choice(monkeypatch, [failed, routed(0, 17280), routed(0, 17760),
                                                      routed(0, 12000)])
    assert index == 3 and rank[:2] == (0, 17280)


def test_a_step_may_change_the_room(monkeypatch):
    """From a start routed with one widening, the same order with two ranks better than every other move."""
    candidates = [Candidate({"n": ["MN0:s"], "p": []}, 0.0, 1, 0, 0, (("MN0", None),), {"MN0": "s"})]
    monkeypatch.setattr(search, "search", lambda *arguments: candidates)
    monkeypatch.setattr(search, "flow_via", lambda: None)
    start = Routed({"n": ["MN0:s"], "p": []}, 10, 100.0, 0, 30, 17280, 17280, widenings=1)
    monkeypatch.setattr(search, "attempt", lambda *arguments: (start, ""))
    tried = []

    def neighbour(cell, template, access, pairs, prefer, widenings, passes):
        tried.append(widenings)
        return Routed({"n": ["MN0:s"], "p": []}, 10, 100.0, 0, 30, 16800 if widenings == 2 else 17760, 0, widenings)

    monkeypatch.setattr(search, "_neighbour", neighbour)
    best, _, _ = choose(chain(1), SimpleNamespace(tracks=tuple(range(8))), candidates=1, report=lambda line: None,
                        steps=1)
    assert sorted(set(tried)) == [0, 1, 2] and best.widenings == 2 and best.width == 16800


def test_nothing_routed_fails(monkeypatch):
    with pytest.raises(SearchError, match="none of 2 candidates routed"):
        planted_choice(monkeypatch, [(None, "a")])


def test_neighbours_are_one_move_away():
    pairs = [("MN1", "MP1"), ("MN2", "MP2"), ("MN3", None)]
    prefer = {"MN1": "s", "MP1": "s", "MN2": "d", "MP2": "s", "MN3": "s"}
    found = list(neighbours(pairs, prefer))
    assert len(found) == len(prefer) + 3 * (len(pairs) - 1)
    assert ([("MN2", "MP2"), ("MN1", "MP1"), ("MN3", None)], prefer) in found
    assert ([("MN2", "MP1"), ("MN1", "MP2"), ("MN3", None)], prefer) in found
    assert ([("MN1", "MP1"), ("MN3", "MP2"), ("MN2", None)], prefer) in found
    assert (pairs, dict(prefer, MN2="s")) in found


# routing with room

def both(*columns):
    """Two rows of single-finger devices numbered as given, '-' an empty column."""
    return {row: [GAP if column == GAP else f"M{row.upper()}{column}:s" for column in columns] for row in ("n", "p")}


def planted_room(monkeypatch, needed, error=None):
    """attempt() where an order converges once it has been widened a number of times, or raises the error given."""
    calls = []

    def route(cell, template, access, trial, passes, widenings):
        calls.append(widenings)
        if error:
            raise error
        if widenings < needed:
            raise search.RoutingError(f"planted: {widenings} widenings do not converge in {passes} passes")
        return Routed(trial, passes, 1.0, 0, len(trial["n"]), widenings=widenings)

    monkeypatch.setattr(search, "_route", route)
    outcome, reason = search.attempt(None, None, None, both(1, GAP, 2), search.PASSES)
    return outcome, reason, calls


def test_an_order_is_widened_until_it_converges(monkeypatch):
    outcome, reason, calls = planted_room(monkeypatch, 2)
    assert calls == [0, 1, 2] and outcome.widenings == 2 and reason == ""
    assert outcome.order == both(1, GAP, GAP, GAP, 2)


def test_an_order_that_routes_at_once_keeps_its_columns(monkeypatch):
    outcome, _, calls = planted_room(monkeypatch, 0)
    assert calls == [0] and outcome.order == both(1, GAP, 2)


def test_an_order_past_the_widenings_fails_with_the_last_reason(monkeypatch):
    outcome, reason, calls = planted_room(monkeypatch, search.WIDENINGS + 1)
    assert outcome is None and len(calls) == search.WIDENINGS + 1
    assert f"{search.WIDENINGS} widenings do not converge in {search.PASSES} passes" in reason


def test_an_order_that_cannot_be_placed_is_not_widened(monkeypatch):
    outcome, reason, calls = planted_room(monkeypatch, 0, search.PlacementError("planted: no shared net"))
    assert outcome is None and calls == [0] and "no shared net" in reason

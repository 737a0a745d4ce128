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
    monkeypatch.setattr(search, "trim", lambda cell, template, access, routed, passes: routed)
    template = SimpleNamespace(tracks=tuple(range(8)))
    return choose(chain(1), template, candidates=len(outcomes) + 1, routed=2, report=lambda line: None, steps=0)


def routed(vias, columns, cost):
    return Routed({"n": ["X"], "p": []}, 10, cost, vias, columns), ""


@pytest.mark.parametrize("first, second, winner", [
    (routed(2, 20, 100.0), routed(0, 24, 900.0), 3),
    (routed(0, 24, 900.0), routed(2, 20, 100.0), 2),
    (routed(0, 24, 100.0), routed(0, 20, 900.0), 3),
    (routed(0, 20, 100.0), routed(0, 20, 99.0), 3),
    (routed(0, 20, 99.0), routed(0, 20, 100.0), 2),
])
def test_the_cheapest_of_the_first_routed_wins_in_either_order(monkeypatch, first, second, winner):
    _, rank, index, total = planted_choice(monkeypatch, [first, second])
    assert index == winner and total == 3


def test_only_the_first_few_that_route_are_compared(monkeypatch):
    failed = (None, "no legal routing")
    _, rank, index, total = planted_choice(monkeypatch, [failed, routed(3, 20, 50.0), routed(3, 20, 60.0),
                                                         routed(0, 10, 1.0)])
    assert index == 3 and rank == (3, 20, 50.0)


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


# narrowing the empty columns

def both(*columns):
    """Two rows of single-finger devices numbered as given, '-' an empty column."""
    return {row: [GAP if column == GAP else f"M{row.upper()}{column}:s" for column in columns] for row in ("n", "p")}


TRIMMED = cell_of([Device(f"M{kind.upper()}{number}", kind, "Y", "A", "VSS" if kind == "n" else "VDD", 0.30, 1)
                   for kind in ("n", "p") for number in (1, 2, 3)])


def planted_trim(monkeypatch, order, narrowest, vias=0, tries=search.TRIMS):
    """trim() where an order routes while each run of empty columns is at least as wide as in narrowest."""
    calls = []

    def runs(row):
        found, count = [], 0
        for entry in row + ["X"]:
            if entry == GAP:
                count += 1
            elif count:
                found.append(count)
                count = 0
        return found

    def route(cell, template, access, trial, passes, widenings):
        calls.append(trial)
        if any(have < least for have, least in zip(runs(trial["n"]), runs(narrowest["n"]))):
            raise search.RoutingError("planted: too narrow")
        return Routed(trial, 10, 1.0, vias, len(trial["n"]))

    monkeypatch.setattr(search, "_route", route)
    start = Routed(order, 10, 1.0, 0, len(order["n"]))
    return search.trim(TRIMMED, None, None, start, 10, tries), calls


def test_trim_narrows_every_run_to_what_routes(monkeypatch):
    order = both(1, GAP, GAP, GAP, GAP, 2, GAP, GAP, GAP, 3)
    narrowest = both(1, GAP, GAP, 2, GAP, 3)
    result, calls = planted_trim(monkeypatch, order, narrowest)
    assert result.order == narrowest
    # two removals and a refusal in the first run, two removals in the second
    assert len(calls) == 5


def test_trim_keeps_an_order_with_more_via1(monkeypatch):
    order = both(1, GAP, GAP, 2)
    result, _ = planted_trim(monkeypatch, order, both(1, GAP, 2), vias=1)
    assert result.order == order


def test_trim_stops_at_its_tries(monkeypatch):
    order = both(1, GAP, GAP, GAP, GAP, 2)
    result, calls = planted_trim(monkeypatch, order, both(1, GAP, 2), tries=2)
    assert len(calls) == 2 and result.order == both(1, GAP, GAP, 2)

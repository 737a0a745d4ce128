import math

import pytest

from gavrel.layout import compact as compact_module
from gavrel.layout.compact import (LEFT, NEEDED, RIGHT, CompactionError, Constraint, Edge, Shape, Sketch, compact,
                                   constraints, critical_path, longest_path, violations)
from gavrel.layout.compact import least_width as narrowest
from gavrel.layout.draw import _Shapes

from conftest import table_without


def nm(rules, name):
    return round(rules[name] * 1000)


def half_up(rules, name):
    value = nm(rules, name)
    return -(-value // 10) * 5


def planted(width=20000):
    sketch = Sketch()
    sketch.origin[RIGHT] = width
    return sketch


def least(sketch, rules):
    found = constraints(sketch, rules)
    x, _ = longest_path(len(sketch.keys), found)
    return found, list(x)


def box(sketch, shape, x):
    return sketch.box(shape, x)


def nudged(x, var, step):
    moved = list(x)
    moved[var] -= step
    return moved


# planted pairs: each returns the sketch, the distance to measure at positions x, the rule, and the variable that a
# layout one grid step closer moves left

def wire_pair(rules, layer, width_rule, space_rule, wide=False):
    sketch = planted()
    size = nm(rules, width_rule)
    a, b = sketch.var("a", 0), sketch.var("b", 3000)
    tall = 2 * nm(rules, "M1.e.width") if wide else size
    first = sketch.add(layer, "A", (-tall // 2, 0, tall // 2, tall), a)
    second = sketch.add(layer, "B", (3000 - size // 2, 0, 3000 + size // 2, size), b)
    return sketch, lambda x: box(sketch, second, x)[0] - box(sketch, first, x)[2], space_rule, b


def contact_on_diffusion(sketch, var, x, net="A", bottom=0):
    """A diffusion contact with its Metal1 pad and the diffusion around it, all on one variable."""
    cut = sketch.rules_cut
    cap = sketch.rules_cap
    enclosure = sketch.rules_enclosure
    shapes = [sketch.add("cont", net, (x - cut // 2, bottom, x + cut // 2, bottom + cut), var, kind="cont_activ"),
              sketch.add("m1", net, (x - cut // 2 - cap, bottom, x + cut // 2 + cap, bottom + cut), var)]
    return shapes, (x - cut // 2 - enclosure, bottom - enclosure, x + cut // 2 + enclosure, bottom + cut + enclosure)


def with_contacts(rules):
    sketch = planted()
    sketch.rules_cut = nm(rules, "Cnt.a")
    sketch.rules_cap = nm(rules, "M1.c1")
    sketch.rules_enclosure = nm(rules, "Cnt.c")
    return sketch


def contact_pair(rules):
    sketch = with_contacts(rules)
    a, b = sketch.var("a", 0), sketch.var("b", 3000)
    (first, _), around = contact_on_diffusion(sketch, a, 0)
    (second, _), _ = contact_on_diffusion(sketch, b, 3000)
    sketch.add("activ", None, (around[0], around[1], 3000 + (around[2] - around[0]) // 2, around[3]), a, b,
               ends=(True, True))
    return sketch, lambda x: box(sketch, second, x)[0] - box(sketch, first, x)[2], "Cnt.b", b


def via_pair(rules):
    sketch = planted()
    cut, cap = nm(rules, "V1.a"), nm(rules, "V1.c1")
    m2_cap = nm(rules, "M2.c1")
    a, b = sketch.var("a", 0), sketch.var("b", 3000)
    side, m2_side = nm(rules, "V1.c"), nm(rules, "M2.c")
    vias = []
    for var, x in ((a, 0), (b, 3000)):
        vias.append(sketch.add("via1", "A", (x - cut // 2, 0, x + cut // 2, cut), var))
        sketch.add("m1", "A", (x - cut // 2 - cap, -side, x + cut // 2 + cap, cut + side), var)
        sketch.add("m2", "A", (x - cut // 2 - m2_cap, -m2_side, x + cut // 2 + m2_cap, cut + m2_side), var)
    return sketch, lambda x: box(sketch, vias[1], x)[0] - box(sketch, vias[0], x)[2], "V1.b", b


def gate(sketch, var, x, diffusion, rules, net="G"):
    half = nm(rules, "Gat.a") // 2
    endcap = nm(rules, "Gat.c")
    return sketch.add("poly", net, (x - half, diffusion[1] - endcap, x + half, diffusion[3] + endcap), var,
                      kind="gate")


def contact_to_gate(rules):
    sketch = with_contacts(rules)
    a, g, e = sketch.var("a", 0), sketch.var("g", 2000), sketch.var("e", 3000)
    (cut, _), around = contact_on_diffusion(sketch, a, 0)
    sketch.add("activ", None, (around[0], around[1], 3000, around[3]), a, e, ends=(True, True))
    poly = gate(sketch, g, 2000, around, rules)
    return sketch, lambda x: box(sketch, poly, x)[0] - box(sketch, cut, x)[2], "Cnt.f", g


def gate_contact_to_diffusion(rules):
    sketch = planted()
    cut, cap, pad = nm(rules, "Cnt.a"), nm(rules, "M1.c1"), nm(rules, "Cnt.a") + 2 * nm(rules, "Cnt.d")
    a, d, e = sketch.var("a", 0), sketch.var("d", 3000), sketch.var("e", 5000)
    contact = sketch.add("cont", "A", (-cut // 2, 0, cut // 2, cut), a, kind="cont_poly")
    sketch.add("poly", "A", (-pad // 2, (cut - pad) // 2, pad // 2, (cut + pad) // 2), a)
    sketch.add("m1", "A", (-cut // 2 - cap, 0, cut // 2 + cap, cut), a)
    diffusion = sketch.add("activ", None, (3000, 0, 5000, 300), d, e, ends=(True, True))
    return sketch, lambda x: box(sketch, diffusion, x)[0] - box(sketch, contact, x)[2], "Cnt.e", d


def poly_to_diffusion(rules):
    sketch = planted()
    half = nm(rules, "Gat.a") // 2
    a, d, e = sketch.var("a", 0), sketch.var("d", 3000), sketch.var("e", 5000)
    poly = sketch.add("poly", "A", (-half, 0, half, 1000), a)
    diffusion = sketch.add("activ", None, (3000, 200, 5000, 500), d, e, ends=(True, True))
    return sketch, lambda x: box(sketch, diffusion, x)[0] - box(sketch, poly, x)[2], "Gat.d", d


def diffusion_past_gate(rules):
    sketch = planted()
    e, g, f = sketch.var("e", 0), sketch.var("g", 2000), sketch.var("f", 4000)
    diffusion = sketch.add("activ", None, (0, 0, 4000, 300), e, f, ends=(True, True))
    poly = gate(sketch, g, 2000, (0, 0, 4000, 300), rules)
    return sketch, lambda x: box(sketch, poly, x)[0] - box(sketch, diffusion, x)[0], "Act.c", g


def diffusion_around_contact(rules):
    sketch = with_contacts(rules)
    left, a, right = sketch.var("l", -1000), sketch.var("a", 0), sketch.var("r", 1000)
    (cut, _), around = contact_on_diffusion(sketch, a, 0)
    diffusion = sketch.add("activ", None, (-1000, around[1], 1000, around[3]), left, right, ends=(True, True))
    return sketch, lambda x: box(sketch, cut, x)[0] - box(sketch, diffusion, x)[0], "Cnt.c", a


def poly_around_contact(rules):
    sketch = planted()
    cut, cap, around = nm(rules, "Cnt.a"), nm(rules, "M1.c1"), nm(rules, "Cnt.d")
    left, a, right = sketch.var("l", -1000), sketch.var("a", 0), sketch.var("r", 1000)
    contact = sketch.add("cont", "A", (-cut // 2, 0, cut // 2, cut), a, kind="cont_poly")
    sketch.add("m1", "A", (-cut // 2 - cap, 0, cut // 2 + cap, cut), a)
    poly = sketch.add("poly", "A", (-1000, -around, 1000, cut + around), left, right)
    return sketch, lambda x: box(sketch, contact, x)[0] - box(sketch, poly, x)[0], "Cnt.d", a


def metal_end_cap(rules, inner, cut_rule, outer, cap_rule):
    """A cut in a wire of its own height, with a wire of another net on the left that pushes the wire's end."""
    sketch = planted()
    cut = nm(rules, cut_rule)
    blocker, left, a, right = (sketch.var(name, x) for name, x in (("z", -3000), ("l", -1000), ("a", 0),
                                                                     ("r", 1000)))
    sketch.add(outer, "Z", (-3000 - 100, -100, -3000 + 100, cut + 100), blocker)
    contact = sketch.add(inner, "A", (-cut // 2, 0, cut // 2, cut), a,
                         kind="cont_activ" if inner == "cont" else "")
    side = nm(rules, {"cont": "M1.c", "m1": "V1.c", "m2": "M2.c"}["cont" if inner == "cont" else outer])
    metal = sketch.add(outer, "A", (-1000, -side, 1000, cut + side), left, right)
    if inner == "cont":
        enclosure = nm(rules, "Cnt.c")
        sketch.add("activ", None, (-cut // 2 - enclosure, -enclosure, cut // 2 + enclosure, cut + enclosure), a)
    else:
        other, side, cap = ("m2", "M2.c", "M2.c1") if outer == "m1" else ("m1", "V1.c", "V1.c1")
        sketch.add(other, "A", (-cut // 2 - nm(rules, side), -nm(rules, cap), cut // 2 + nm(rules, side),
                                cut + nm(rules, cap)), a)
    return sketch, lambda x: box(sketch, contact, x)[0] - box(sketch, metal, x)[0], cap_rule, a


def least_width(rules):
    sketch = planted()
    size = nm(rules, "M1.a") // 2
    a, b = sketch.var("a", 0), sketch.var("b", 1000)
    sketch.add("m1", "A", (-size, 0, size, 1000), a)
    wire = sketch.add("m1", "A", (-size, 0, 1000 + size, 2 * size), a, b)
    sketch.wire(a, b)
    return sketch, lambda x: box(sketch, wire, x)[2] - box(sketch, wire, x)[0], "M1.a", b


def least_area(rules):
    sketch = planted()
    size, cap = nm(rules, "M1.a") // 2, nm(rules, "M1.c1")
    a, b = sketch.var("a", 0), sketch.var("b", 1000)
    pad = sketch.add("m1", "A", (-size - cap, 0, size + cap, 2 * size), a)
    wire = sketch.add("m1", "A", (-size, 0, 1000 + size, 2 * size), a, b)
    sketch.wire(a, b)
    return sketch, lambda x: box(sketch, wire, x)[2] - box(sketch, pad, x)[0], "M1.d", b


def cell_edge(rules):
    sketch = planted()
    size = nm(rules, "M1.a") // 2
    a = sketch.var("a", 1000)
    sketch.add("m1", "A", (1000 - size, 0, 1000 + size, 2 * size), a)
    return sketch, lambda x: box(sketch, sketch.shapes[0], x)[0] - x[LEFT], "M1.b/2", a


def pin_run(rules, landing=290):
    sketch = planted()
    size = nm(rules, "M1.a") // 2
    a, b = sketch.var("a", 0), sketch.var("b", 2000)
    wire = sketch.add("m1", "A", (-size, 0, 2000 + size, 2 * size), a, b)
    band = sketch.add("m1", "A", (-size, size - 105, 2000 + size, size + 105), a, b, kind="band")
    sketch.wire(a, b)
    sketch.run(band, landing)
    return sketch, lambda x: box(sketch, wire, x)[2] - box(sketch, wire, x)[0], "Metal2.pitch", b


PAIRS = {
    "Metal1 space": (lambda rules: wire_pair(rules, "m1", "M1.a", "M1.b"), "M1.b"),
    "Metal1 beside a wide line": (lambda rules: wire_pair(rules, "m1", "M1.a", "M1.e", wide=True), "M1.e"),
    "GatPoly space": (lambda rules: wire_pair(rules, "poly", "Gat.a", "Gat.b"), "Gat.b"),
    "Metal2 space": (lambda rules: wire_pair(rules, "m2", "M2.a", "M2.b"), "M2.b"),
    "Activ space": (lambda rules: wire_pair(rules, "activ", "Act.a", "Act.b"), "Act.b"),
    "Cont space": (contact_pair, "Cnt.b"),
    "Via1 space": (via_pair, "V1.b"),
    "Cont on Activ to GatPoly": (contact_to_gate, "Cnt.f"),
    "Cont on GatPoly to Activ": (gate_contact_to_diffusion, "Cnt.e"),
    "GatPoly to Activ": (poly_to_diffusion, "Gat.d"),
    "Activ past the gate": (diffusion_past_gate, "Act.c"),
    "Activ around Cont": (diffusion_around_contact, "Cnt.c"),
    "GatPoly around Cont": (poly_around_contact, "Cnt.d"),
    "Metal1 end cap of Cont": (lambda rules: metal_end_cap(rules, "cont", "Cnt.a", "m1", "M1.c1"), "M1.c1"),
    "Metal1 end cap of Via1": (lambda rules: metal_end_cap(rules, "via1", "V1.a", "m1", "V1.c1"), "V1.c1"),
    "Metal2 end cap of Via1": (lambda rules: metal_end_cap(rules, "via1", "V1.a", "m2", "M2.c1"), "M2.c1"),
    "Metal1 width": (least_width, "M1.a"),
    "Metal1 area": (least_area, None),
    "cell edge": (cell_edge, None),
    "pin run": (pin_run, None),
}


def expected(rules, name, rule):
    if name == "Metal1 area":
        return math.ceil(rules["M1.d"] * 1e6 / nm(rules, "M1.a") / 5) * 5
    if name == "cell edge":
        return half_up(rules, "M1.b")
    if name == "pin run":
        return 2 * nm(rules, "Metal2.pitch") + 290
    return nm(rules, rule)


@pytest.mark.parametrize("name", sorted(PAIRS))
def test_planted_pair_is_placed_at_the_rule(rules, name):
    build, rule = PAIRS[name]
    sketch, measure, named, var = build(rules)
    found, x = least(sketch, rules)
    assert measure(x) == expected(rules, name, rule)
    assert not violations(found, x)


@pytest.mark.parametrize("name", sorted(PAIRS))
def test_planted_pair_a_grid_step_closer_is_refused(rules, name):
    build, _ = PAIRS[name]
    sketch, measure, named, var = build(rules)
    found, x = least(sketch, rules)
    grid = nm(rules, "grid")
    closer = nudged(x, var, grid)
    assert measure(closer) == measure(x) - grid or name == "cell edge"
    assert named in {constraint.rule for constraint in violations(found, closer)}


def test_compaction_draws_the_pair_at_the_rule(rules):
    sketch, measure, _, _ = wire_pair(rules, "m1", "M1.a", "M1.b")
    a, b = 2, 3
    sketch.wire(a, b)
    result = compact(sketch, rules)
    assert measure(result.x) == nm(rules, "M1.b")
    assert result.width % nm(rules, "CoreSite.width") == 0
    assert result.least <= result.width < result.least + nm(rules, "CoreSite.width")


# CP-1: a wire of another net on the next track keeps M1.b from the block router's landing, not from the run

def pin_with_neighbour(rules, band):
    sketch = planted()
    size = nm(rules, "M1.a") // 2
    pitch = nm(rules, "M1.a") + nm(rules, "M1.b") + 20
    a, b, c, d = (sketch.var(name, x) for name, x in (("a", 0), ("b", 1200), ("c", 3000), ("d", 4000)))
    sketch.add("m1", "Q", (-size, 0, 1200 + size, 2 * size), a, b)
    sketch.wire(a, b)
    if band:
        sketch.run(sketch.add("m1", "Q", (-size, size - 105, 1200 + size, size + 105), a, b, kind="band"), 290)
    other = sketch.add("m1", "N", (3000 - size, pitch, 4000 + size, pitch + 2 * size), c, d)
    sketch.wire(c, d)
    return sketch, other


def test_landing_band_keeps_the_next_track_clear(rules):
    sketch, other = pin_with_neighbour(rules, band=True)
    found, x = least(sketch, rules)
    run_end = box(sketch, sketch.shapes[0], x)[2]
    assert box(sketch, other, x)[0] - run_end == nm(rules, "M1.b")
    closer = nudged(x, 4, nm(rules, "grid"))
    assert "M1.b" in {constraint.rule for constraint in violations(found, closer)}


def test_without_the_band_the_next_track_slides_under_the_landing(rules):
    sketch, other = pin_with_neighbour(rules, band=False)
    _, x = least(sketch, rules)
    assert box(sketch, other, x)[0] < box(sketch, sketch.shapes[0], x)[2]


# the longest path

def chain(sketch, prefix, count, y, rules):
    size = nm(rules, "M1.a") // 2
    for index in range(count):
        x = 1000 * (index + 1)
        var = sketch.var(f"{prefix}{index}", x)
        sketch.add("m1", f"{prefix}{index % 2}", (x - size, y, x + size, y + 2 * size), var)


@pytest.mark.parametrize("first, second", [(3, 5), (5, 3)])
def test_longest_of_two_chains_sets_the_width(rules, first, second):
    sketch = planted()
    chain(sketch, "low", first, 0, rules)
    chain(sketch, "high", second, 2000, rules)
    result = compact(sketch, rules)
    longer = max(first, second)
    pitch = nm(rules, "M1.a") + nm(rules, "M1.b")
    assert result.least == 2 * half_up(rules, "M1.b") + longer * pitch - nm(rules, "M1.b")
    on_path = {sketch.keys[constraint.right] for constraint in result.critical if constraint.right != RIGHT}
    prefix = "low" if first > second else "high"
    assert on_path and all(key.startswith(prefix) for key in on_path)


def test_positive_cycle_names_its_rules():
    found = [Constraint(LEFT, 2, 0, "M1.b/2", "edge"), Constraint(2, 3, 200, "M1.b", "a to b"),
             Constraint(3, 4, 200, "Gat.b", "b to c"), Constraint(4, 2, -300, "Metal2.pitch", "c back to a")]
    with pytest.raises(CompactionError, match="positive cycle") as caught:
        longest_path(5, found)
    for rule in ("M1.b", "Gat.b", "Metal2.pitch"):
        assert rule in str(caught.value)


def test_zero_cycle_is_no_error():
    found = [Constraint(LEFT, 2, 0, "M1.b/2", "edge"), Constraint(2, 3, 200, "M1.b", "a to b"),
             Constraint(3, 2, -200, "Metal2.pitch", "b back to a"), Constraint(3, RIGHT, 100, "M1.b/2", "edge")]
    x, _ = longest_path(4, found)
    assert list(x) == [0, 300, 0, 200]


def test_critical_path_picks_the_longer_of_two_unequal_ways():
    for order in ((0, 1), (1, 0)):
        ways = [[Constraint(LEFT, 2, 100, "M1.b", "short"), Constraint(2, RIGHT, 100, "M1.b", "short")],
                [Constraint(LEFT, 3, 150, "Gat.b", "long"), Constraint(3, RIGHT, 150, "Gat.b", "long")]]
        found = ways[order[0]] + ways[order[1]]
        x, setter = longest_path(4, found)
        assert x[RIGHT] == 300
        assert [constraint.about for constraint in critical_path(found, setter)] == ["long", "long"]


@pytest.mark.parametrize("first, second", [(100, 250), (250, 100), (250, 250)])
def test_of_two_constraints_between_one_pair_the_longer_sets_the_position(first, second):
    found = [Constraint(LEFT, 2, first, "M1.b", "first"), Constraint(LEFT, 2, second, "Gat.b", "second"),
             Constraint(2, RIGHT, 0, "M1.b/2", "edge")]
    x, setter = longest_path(3, found)
    assert x[2] == max(first, second)
    # of two equal constraints the later one is named, as without the reduction
    assert found[setter[2]].about == ("first" if first > second else "second")


def cycles_at_corners(copies=1, blocked=False):
    """Poly of one net in each copy: a line on variable a fills the corner to a pad on b, which keeps b within 400 nm
    right of a, while a second pair of the net at a corner, 100 nm apart as routed, would keep b at least 480 nm
    right of a unless the pair overlaps, which puts b 170 nm right of a."""
    sketch = planted()
    for copy in range(copies):
        left, net = 5000 * copy, f"A{copy}"
        a, b = sketch.var(f"a{copy}", left), sketch.var(f"b{copy}", left + 400)
        sketch.add("poly", net, (left - 150, 0, left + 150, 300), a)
        sketch.add("poly", net, (left + 250, 360, left + 550, 660), b)
        sketch.add("poly", net, (left - 55, 0, left + 75, 660), a)
        sketch.add("poly", net, (left + 1170, 1000, left + 1300, 1300), a, name=f"low line {copy}")
        sketch.add("poly", net, (left + 1400, 1330, left + 1530, 1600), b, name=f"high line {copy}")
        if blocked:
            # lines of two other nets keep b at least 200 nm right of a
            sketch.add("poly", "Z", (left, 2000, left + 130, 2300), a)
            sketch.add("poly", "Y", (left + 510, 2000, left + 640, 2300), b)
    return sketch


def test_a_corner_that_closes_a_positive_cycle_is_joined(rules):
    sketch = cycles_at_corners()
    named = {constraint.rule for constraint in constraints(sketch, rules)}
    assert {"Gat.b (filled)", "Gat.b (corner)"} <= named
    with pytest.raises(CompactionError, match=r"positive cycle.*Gat\.b \(corner\) \(low line 0 to high line 0\)"):
        least(sketch, rules)
    solved = narrowest(sketch, rules)
    low, high = (box(sketch, shape, solved.x) for shape in sketch.shapes if shape.name in ("low line 0", "high line 0"))
    assert low[2] - high[0] >= nm(rules, "Gat.a")
    assert not violations(solved.found, solved.x)


def test_a_cycle_that_no_join_opens_is_refused(rules):
    with pytest.raises(CompactionError, match="positive cycle"):
        narrowest(cycles_at_corners(blocked=True), rules)


@pytest.mark.parametrize("trials, solved", [(1, False), (2, True)])
def test_corners_on_cycles_are_joined_up_to_the_trial_count(rules, monkeypatch, trials, solved):
    monkeypatch.setattr(compact_module, "CORNER_TRIALS", trials)
    sketch = cycles_at_corners(copies=2)
    if solved:
        result = narrowest(sketch, rules)
        assert not violations(result.found, result.x)
    else:
        with pytest.raises(CompactionError, match="positive cycle"):
            narrowest(sketch, rules)


# refused inputs

@pytest.mark.parametrize("rule", NEEDED)
def test_a_rule_missing_from_the_table_is_named(tmp_path, rules, rule):
    sketch, *_ = wire_pair(rules, "m1", "M1.a", "M1.b")
    with pytest.raises(CompactionError, match=rule.replace(".", r"\.")):
        constraints(sketch, table_without(tmp_path, rule))


def garbled(rules, change):
    sketch = planted()
    size = nm(rules, "M1.a") // 2
    a, b = sketch.var("a", 0), sketch.var("b", 1000)
    sketch.add("m1", "A", (-size, 0, size, 2 * size), a)
    sketch.add("m1", "B", (1000 - size, 0, 1000 + size, 2 * size), b)
    change(sketch, rules)
    return sketch


GARBLED = {
    "unknown variable": (lambda sketch, rules: sketch.shapes.append(Shape("m1", "A", Edge(99, 0), Edge(99, 10), 0, 10)),
                         "no variable"),
    "unknown layer": (lambda sketch, rules: sketch.add("m3", "A", (0, 500, 100, 600), 2), "layer 'm3'"),
    "empty shape": (lambda sketch, rules: sketch.add("m1", "A", (0, 500, 0, 600), 2), "empty"),
    "wire right to left": (lambda sketch, rules: sketch.wire(3, 2), "right to left"),
    "contact without Metal1": (lambda sketch, rules: sketch.add("cont", "A", (-80, 0, 80, 160), 2,
                                                               kind="cont_poly"), "has no .* around it"),
    "two nets overlapping": (lambda sketch, rules: sketch.add("m1", "B", (0, 100, 200, 260), 2), "closer than M1.b"),
    "gate over no diffusion": (lambda sketch, rules: sketch.add("poly", "G", (-65, 1000, 65, 2000), 2,
                                                               kind="gate"), "crosses no diffusion"),
    "gate short of its end cap": (lambda sketch, rules: (
        sketch.add("activ", None, (-200, 1000, 200, 1400), 2),
        sketch.add("poly", "G", (-65, 900, 65, 1500), 2, kind="gate")), "Gat.c"),
    "variable at two places": (lambda sketch, rules: sketch.var("a", 5), "stands at"),
    "variable with no shape": (lambda sketch, rules: sketch.var("lonely", 500), "no constraint places"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_routed_input_fails(rules, name):
    change, message = GARBLED[name]
    with pytest.raises(CompactionError, match=message):
        compact(garbled(rules, change), rules)


def test_untouched_input_passes(rules):
    compact(garbled(rules, lambda sketch, rules: None), rules)


# the drawn cells

def test_compacted_cell_keeps_every_constraint(drawn):
    result = drawn.compaction
    assert not violations(result.constraints, result.x)
    assert result.width <= drawn.placement.width
    assert result.critical[0].left == LEFT and result.critical[-1].right == RIGHT
    assert sum(constraint.distance for constraint in result.critical) == result.least


def test_compacted_shapes_lie_inside_the_cell(drawn):
    sketch, result = drawn.sketch, drawn.compaction
    for shape in sketch.shapes:
        left, _, right, _ = sketch.box(shape, result.x)
        assert 0 < left < right < result.width, shape.name


# pieces of one net

@pytest.mark.parametrize("overlap, merges", [(1000, True), (1005, False)])
def test_one_net_closes_up_unless_the_join_is_a_wide_line(rules, overlap, merges):
    sketch = planted()
    size = nm(rules, "M1.a") // 2
    a, b = sketch.var("a", 0), sketch.var("b", 1000)
    sketch.add("m1", "A", (-size, 0, size, 2000), a)
    sketch.add("m1", "A", (1000 - size, 2000 - overlap, 1000 + size, 3000), b)
    found, x = least(sketch, rules)
    between = [constraint for constraint in found if {constraint.left, constraint.right} == {a, b}]
    assert {constraint.rule for constraint in between} == ({"M1.b (order)"} if merges else {"M1.b"})
    assert x[b] - x[a] == (0 if merges else 2 * size + nm(rules, "M1.b"))


def corner_pads(rules, shift, line=None):
    """Two poly pads of one net, the second one step above the first and shift nm to the right as routed, and
    optionally a line on the first pad's variable that reaches up beside the second, line nm left of it."""
    sketch = planted()
    pad = 300
    rise = 60
    a, b = sketch.var("a", 0), sketch.var("b", shift)
    first = sketch.add("poly", "A", (-pad // 2, 0, pad // 2, pad), a)
    second = sketch.add("poly", "A", (shift - pad // 2, pad + rise, shift + pad // 2, 2 * pad + rise), b)
    if line is not None:
        right = shift - pad // 2 - line
        sketch.add("poly", "A", (right - 130, 0, right, 2 * pad + rise), a)
    return sketch, first, second, a, b


@pytest.mark.parametrize("shift", [255, 400])
def test_one_net_at_a_corner_keeps_the_space_as_the_deck_measures_it(rules, shift):
    sketch, first, second, a, b = corner_pads(rules, shift)
    found, x = least(sketch, rules)
    gap = box(sketch, second, x)[0] - box(sketch, first, x)[2]
    space = nm(rules, "Gat.b")
    # Gat.b at a corner 60 nm high: sqrt(180^2 - 60^2) = 169.7, so 170 on the grid
    assert gap == 170 and math.hypot(gap, 60) >= space and math.hypot(gap - 5, 60) < space
    assert "Gat.b (corner)" in {constraint.rule for constraint in found}


def test_one_net_above_and_overlapping_keeps_a_line_of_least_width(rules):
    sketch, first, second, a, b = corner_pads(rules, 150)
    found, x = least(sketch, rules)
    overlap = box(sketch, first, x)[2] - box(sketch, second, x)[0]
    assert overlap >= nm(rules, "Gat.a")
    assert "Gat.a (joined)" in {constraint.rule for constraint in found}
    moved = nudged(x, b, -(overlap - nm(rules, "Gat.a") + 5))
    assert "Gat.a (joined)" in {constraint.rule for constraint in violations(found, moved)}
    moved = nudged(x, b, -(overlap - nm(rules, "Gat.a")))
    assert "Gat.a (joined)" not in {constraint.rule for constraint in violations(found, moved)}


@pytest.mark.parametrize("blocked", [False, True])
def test_a_corner_on_the_critical_path_is_joined_where_that_narrows_the_cell(rules, blocked):
    sketch, first, second, a, b = corner_pads(rules, 255)
    if blocked:
        # two lines of other nets on the same variables keep the pads further apart than a join allows
        sketch.add("poly", "Z", (-65, 2000, 65, 2300), a)
        sketch.add("poly", "Y", (255 - 65, 2000, 255 + 65, 2300), b)
    apart = least(sketch, rules)[1][RIGHT]
    solved = narrowest(sketch, rules)
    rules_on_path = set(solved.rules_on_path())
    if blocked:
        assert solved.least == apart and "Gat.b (corner)" in rules_on_path
    else:
        overlap = box(sketch, first, solved.x)[2] - box(sketch, second, solved.x)[0]
        assert solved.least < apart and overlap >= nm(rules, "Gat.a")
        assert "Gat.b (corner)" not in rules_on_path


@pytest.mark.parametrize("line, filled", [(175, True), (180, False)])
def test_a_corner_filled_by_a_line_beside_the_other_piece_closes_up(rules, line, filled):
    sketch, first, second, a, b = corner_pads(rules, 400, line=line)
    found, x = least(sketch, rules)
    named = {constraint.rule for constraint in found}
    assert ("Gat.b (filled)" in named) == filled and ("Gat.b (corner)" in named) == (not filled)
    if filled:
        # the line stays less than Gat.b from the second pad, so the drawing joins them
        gap = box(sketch, second, x)[0] - (x[a] + 400 - 150 - line)
        assert gap < nm(rules, "Gat.b")


def beside(rules, shared, shift=300):
    """Two poly lines of one net, the second shift nm to the right as routed and sharing shared nm of y with the
    first."""
    sketch = planted()
    half = nm(rules, "Gat.a") // 2
    a, b = sketch.var("a", 0), sketch.var("b", shift)
    first = sketch.add("poly", "A", (-half, 0, half, 1000), a)
    second = sketch.add("poly", "A", (shift - half, 1000 - shared, shift + half, 2000), b)
    return sketch, first, second, a, b


# a join as low as the shared y would break Gat.a, so the lines keep Gat.b in x or overlap by a line
@pytest.mark.parametrize("shared", [0, 35, 125])
def test_one_net_sharing_less_than_a_line_in_y_keeps_the_space(rules, shared):
    sketch, first, second, a, b = beside(rules, shared)
    found, x = least(sketch, rules)
    assert box(sketch, second, x)[0] - box(sketch, first, x)[2] == nm(rules, "Gat.b")
    assert "Gat.b (corner)" in {constraint.rule for constraint in found}
    assert "Gat.b (order)" not in {constraint.rule for constraint in found}

    solved = narrowest(sketch, rules)
    assert box(sketch, first, solved.x)[2] - box(sketch, second, solved.x)[0] >= nm(rules, "Gat.a")
    assert solved.least < x[RIGHT]


def test_one_net_sharing_a_line_in_y_closes_up(rules):
    sketch, first, second, a, b = beside(rules, nm(rules, "Gat.a"))
    found, x = least(sketch, rules)
    assert x[b] == x[a]
    assert "Gat.b (order)" in {constraint.rule for constraint in found}
    assert "Gat.b (corner)" not in {constraint.rule for constraint in found}


@pytest.mark.parametrize("shared", [35, 125])
def test_one_net_overlapping_and_sharing_less_than_a_line_in_y_keeps_the_overlap(rules, shared):
    sketch, first, second, a, b = beside(rules, shared, shift=0)
    found, x = least(sketch, rules)
    assert "Gat.a (joined)" in {constraint.rule for constraint in found}
    assert "Gat.a (joined)" in {constraint.rule for constraint in violations(found, nudged(x, b, -5))}
    assert "Gat.a (joined)" in {constraint.rule for constraint in violations(found, nudged(x, b, 5))}


def test_a_line_that_shares_less_than_a_line_in_y_does_not_fill_a_corner(rules):
    # the line on the first pad's variable shares 125 nm of y with the second pad, so it joins nothing
    sketch, first, second, a, b = corner_pads(rules, 400)
    sketch.add("poly", "A", (400 - 150 - 175 - 130, 0, 400 - 150 - 175, 360 + 125), a)
    named = {constraint.rule for constraint in constraints(sketch, rules)}
    assert "Gat.b (filled)" not in named and "Gat.b (corner)" in named


def test_two_gates_of_one_net_keep_their_space(rules):
    sketch = planted()
    e, g, h, f = (sketch.var(name, x) for name, x in (("e", 0), ("g", 1000), ("h", 2000), ("f", 3000)))
    sketch.add("activ", None, (0, 0, 3000, 300), e, f, ends=(True, True))
    first = gate(sketch, g, 1000, (0, 0, 3000, 300), rules)
    second = gate(sketch, h, 2000, (0, 0, 3000, 300), rules)
    _, x = least(sketch, rules)
    assert box(sketch, second, x)[0] - box(sketch, first, x)[2] == nm(rules, "Gat.b")


@pytest.mark.parametrize("first_wide", [True, False])
def test_enclosure_takes_the_shape_with_more_room(rules, first_wide):
    sketch = planted()
    cut, cap = nm(rules, "Cnt.a"), nm(rules, "M1.c1")
    left, a, right = sketch.var("l", -1000), sketch.var("a", 0), sketch.var("r", 1000)
    shapes = [("m1", "A", (-1000, 0, 1000, cut), left, right, "wire"),
              ("m1", "A", (-cut // 2 - cap, 0, cut // 2 + cap, cut), a, a, "pad")]
    for layer, net, where, first, second, name in (shapes if first_wide else shapes[::-1]):
        sketch.add(layer, net, where, first, second, name=name)
    sketch.add("cont", "A", (-cut // 2, 0, cut // 2, cut), a, kind="cont_poly")
    pad = nm(rules, "Cnt.d")
    sketch.add("poly", "A", (-cut // 2 - pad, -pad, cut // 2 + pad, cut + pad), a)
    found = constraints(sketch, rules)
    around = {constraint.about for constraint in found if constraint.rule == "M1.c1"}
    assert around == {"wire around cont of A"}


def enclosed(rules, margins, second=None):
    """A poly contact at x 0 on variable c inside poly whose left and right edges hang on variables l and r, with
    the margins (left, bottom, right, top) around the cut as routed; second adds another poly with its margins."""
    sketch = planted()
    cut = nm(rules, "Cnt.a")
    low, c, high = sketch.var("l", -1000), sketch.var("c", 0), sketch.var("r", 1000)
    sketch.add("cont", "A", (0, 0, cut, cut), c, kind="cont_poly", name="cut")
    cap = nm(rules, "M1.c1")
    sketch.add("m1", "A", (0, -cap, cut, cut + cap), c, name="pad")
    for index, (left, bottom, right, top) in enumerate([margins] + ([second] if second else [])):
        sketch.add("poly", "A", (-left, -bottom, cut + right, cut + top), low, high, name=f"poly {index}")
    return sketch, low, c, high


SHORT, AMPLE = 65, 200


@pytest.mark.parametrize("side", [1, 3], ids=["bottom", "top"])
def test_enclosure_short_in_y_is_refused(rules, side):
    margins = [AMPLE] * 4
    margins[side] = SHORT
    sketch, *_ = enclosed(rules, margins)
    with pytest.raises(CompactionError, match="cut has no poly around it that keeps Cnt.d"):
        constraints(sketch, rules)


@pytest.mark.parametrize("side", [1, 3], ids=["bottom", "top"])
def test_enclosure_at_cnt_d_in_y_is_taken(rules, side):
    margins = [AMPLE] * 4
    margins[side] = nm(rules, "Cnt.d")
    sketch, *_ = enclosed(rules, margins)
    assert "Cnt.d" in {constraint.rule for constraint in constraints(sketch, rules)}


@pytest.mark.parametrize("side", [0, 2], ids=["left", "right"])
def test_enclosure_short_in_x_is_widened_to_cnt_d(rules, side):
    margins = [AMPLE] * 4
    margins[side] = SHORT
    sketch, low, c, high = enclosed(rules, margins)
    found, x = least(sketch, rules)
    inner, poly = (box(sketch, shape, x) for shape in (sketch.shapes[0], sketch.shapes[2]))
    assert (inner[0] - poly[0] if side == 0 else poly[2] - inner[2]) == nm(rules, "Cnt.d")
    moved = nudged(x, c, 5) if side == 0 else nudged(x, high, 5)
    assert "Cnt.d" in {constraint.rule for constraint in violations(found, moved)}


@pytest.mark.parametrize("short_first", [True, False])
def test_enclosure_passes_over_a_shape_short_in_y(rules, short_first):
    short, ample = (AMPLE, AMPLE, AMPLE, SHORT), (AMPLE, AMPLE, 2 * AMPLE, AMPLE)
    first, second = (short, ample) if short_first else (ample, short)
    sketch, *_ = enclosed(rules, first, second)
    around = {constraint.about for constraint in constraints(sketch, rules) if constraint.rule == "Cnt.d"}
    assert around == {f"poly {1 if short_first else 0} around cut"}


# via landings: less than V1.c1 above or below makes the end cap go across
@pytest.mark.parametrize("above, rule", [(45, "V1.c1"), (50, "V1.c")])
def test_via_landing_takes_the_end_cap_across_when_short_above(rules, above, rule):
    sketch = planted()
    cut = nm(rules, "V1.a")
    low, v, high = sketch.var("l", -1000), sketch.var("v", 0), sketch.var("r", 1000)
    sketch.add("via1", "A", (0, 0, cut, cut), v, name="via")
    sketch.add("m1", "A", (-300, -300, cut + 300, cut + above), low, high, name="landing")
    sketch.add("m2", "A", (-100, -100, cut + 100, cut + 100), v, name="pad")
    named = {constraint.rule for constraint in constraints(sketch, rules) if constraint.about == "landing around via"}
    assert named == {rule}


# Metal1 pads of contacts, as the drawing decides them

def pad_choice(rules, run_bottom, obstacle_top, landing=False):
    """The Metal1 left around a contact at (0, 0) under a run of its column and a wire of another net below, or
    another net's Via1 landing there."""
    cut, cap, size = nm(rules, "Cnt.a"), nm(rules, "M1.c1"), nm(rules, "M1.a") // 2
    sketch = planted()
    a = sketch.var("a", 0)
    shapes = _Shapes(sketch, {"m1": size, "m2": size, "poly": size})
    shapes.contact("A", [("cont", (-cut // 2, 0, cut // 2, cut)),
                         ("m1", (-cut // 2 - cap, 0, cut // 2 + cap, cut))], a, "cont_poly", "contact")
    if run_bottom is not None:
        shapes.column("m1", "A", a, 0, run_bottom, cut + cap + 200)
    if landing:
        shapes.add("m1", "B", (-145, obstacle_top - 320, 145, obstacle_top), sketch.var("b", 0), "Via1 of B")
    else:
        shapes.fixed.append(("m1", "B", (-size, obstacle_top - 2 * size, size, obstacle_top)))
    shapes.finish(rules, nm(rules, "grid"))
    return [sketch.box(shape, sketch.origin) for shape in sketch.shapes if shape.layer == "m1"]


@pytest.mark.parametrize("run_bottom, obstacle_gap, landing, expected", [
    (-50, 175, False, "left out"), (-45, 175, False, "along the track"), (None, 180, False, "upright"),
    (None, 175, False, "along the track"), (None, 180, True, "upright"), (None, 175, True, "along the track")])
def test_contact_pad(rules, run_bottom, obstacle_gap, landing, expected):
    cut, cap = nm(rules, "Cnt.a"), nm(rules, "M1.c1")
    assert run_bottom is None or run_bottom in (-cap, -cap + nm(rules, "grid"))
    boxes = pad_choice(rules, run_bottom, -cap - obstacle_gap, landing)
    along = (-cut // 2 - cap, 0, cut // 2 + cap, cut)
    upright = (-cut // 2, -cap, cut // 2, cut + cap)
    found = "along the track" if along in boxes else "upright" if upright in boxes else "left out"
    assert found == expected

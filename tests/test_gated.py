import math

import pytest

from gavrel.benches import BenchError, gated, hits, level
from gavrel.spice import models, run

VDD = 1.2
Q_MAX = 100e-15
I_TEST = 100e-9
TAU_COLLECT = 200e-12
TAU_TRACK = 50e-12
STEP = 0.001
PORTS = ("Q", "D", "GATE_N", "VDD", "VSS")
# the HiPeR families' levels while Q = 1
STATE = {"qint": 0, "int2": 0, "int3": 1, "int1a": 1, "int1b": 1}
# the toy below: Q follows qint through a resistor, so its qint is high while Q = 1
TOY_STATE = {"qint": 1, "int2": 1, "int3": 0}


def nodes(stored, q=None, int2=None, int3=None):
    """End voltages of a HiPeR latch holding `stored`, each at its level unless given."""
    held = {net: VDD * level(STATE, net, stored) for net in STATE}
    held["Q"] = VDD * stored
    for name, value in (("Q", q), ("int2", int2), ("int3", int3)):
        if value is not None:
            held[name] = value
    return held


# the loop and Q at the end of the hit stage, each a step either side of half of vdd

@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("offset, flipped", [(STEP, True), (-STEP, False)])
def test_loop_flipped_limit(stored, offset, flipped):
    # int2 holds 1 - stored; each of int2 and int3 a step past half of vdd toward the other level, or a step short
    toward2 = 1 if stored else -1
    int2 = VDD / 2 + toward2 * offset
    int3 = VDD / 2 - toward2 * offset
    end = gated.End(hits.Case("int2", "up", stored), Q_MAX, nodes(stored, int2=int2, int3=int3))
    assert end.loop_flipped(VDD, STATE) is flipped
    assert end.q_right(VDD)


@pytest.mark.parametrize("stored", [0, 1])
def test_loop_needs_both(stored):
    toward2 = 1 if stored else -1
    one = gated.End(hits.Case("int2", "up", stored), Q_MAX, nodes(stored, int2=VDD / 2 + toward2 * 0.3))
    assert not one.loop_flipped(VDD, STATE)
    both = gated.End(hits.Case("int2", "up", stored), Q_MAX,
                     nodes(stored, int2=VDD / 2 + toward2 * 0.3, int3=VDD / 2 - toward2 * 0.3))
    assert both.loop_flipped(VDD, STATE) and both.floats(VDD, STATE)


@pytest.mark.parametrize("stored, q, right", [
    (1, VDD / 2 + STEP, True), (1, VDD / 2 - STEP, False), (0, VDD / 2 - STEP, True), (0, VDD / 2 + STEP, False)])
def test_q_right_limit(stored, q, right):
    toward2 = 1 if stored else -1
    end = gated.End(hits.Case("int3", "up", stored), Q_MAX,
                    nodes(stored, q=q, int2=VDD / 2 + toward2 * 0.3, int3=VDD / 2 - toward2 * 0.3))
    assert end.q_right(VDD) is right
    assert end.floats(VDD, STATE) is right


# the driven watch: Q a step past half of vdd at some time in the watch, or a step short of it

@pytest.mark.parametrize("stored, q_far, changed", [
    (1, VDD / 2 - STEP, True), (1, VDD / 2 + STEP, False), (0, VDD / 2 + STEP, True), (0, VDD / 2 - STEP, False)])
def test_undriven_limit(stored, q_far, changed):
    result = gated.Watch(hits.Case("int2", "down", stored), q_far, VDD * stored, 0.0, 300e-9)
    assert result.changed(VDD) is changed
    assert gated.undriven({result.case: result}, VDD) == ([result.case] if changed else [])


# least values, unequal in both orders; None is a case held to the end of the window

A = hits.Case("int2", "down", 0)
B = hits.Case("int3", "up", 0)


@pytest.mark.parametrize("order", [(A, B), (B, A)])
def test_least_unequal(order):
    values = {A: 20e-15, B: 30e-15}
    assert gated.least({case: values[case] for case in order}) == (A, 20e-15)


@pytest.mark.parametrize("order", [(A, B), (B, A)])
def test_least_float_over_held(order):
    values = {A: None, B: 5e-6}
    assert gated.least({case: values[case] for case in order}) == (B, 5e-6)


def test_least_all_held_and_empty():
    assert gated.least({A: None, B: None}) == (A, None)
    assert gated.least({}) is None


def planted_report(loop=None, floats=None, watched=None):
    report = gated.Report([A, B], {}, {0: 10e-15, 1: 12e-15}, 5e-15, 200e-9)
    report.loop = loop or {}
    report.floats = floats or {}
    report.watched = watched or {}
    return report


@pytest.mark.parametrize("order", [(A, B), (B, A)])
def test_figures(order):
    loop = {A: 20e-15, B: 30e-15}
    floats = {A: 8e-6, B: 2e-6}
    watched = {A: gated.Watch(A, VDD, VDD, 0.0, 200e-9), B: gated.Watch(B, 0.0, 0.0, 0.0, 200e-9)}
    found = gated.figures(planted_report({case: loop[case] for case in order}, {case: floats[case] for case in order},
                                         {case: watched[case] for case in order}), VDD, Q_MAX, True)
    assert found["cases"] == 2 and found["undriven"] == 1
    assert found["loop_qcrit_fc"] == pytest.approx(20, abs=1e-9)
    assert found["float_ns"] == pytest.approx(2000, abs=1e-6)
    assert found["c_qint_ff"] == pytest.approx(12, abs=1e-9)
    assert found["wiring_qint_ff"] == pytest.approx(5, abs=1e-9)
    assert found["watch_ns"] == pytest.approx(200, abs=1e-9)


def test_figures_nothing_flips():
    found = gated.figures(planted_report(), VDD, Q_MAX, True)
    assert found["loop_qcrit_fc"] == pytest.approx(100, abs=1e-9)
    assert found["float_ns"] == pytest.approx(gated.WINDOW * 1e9, abs=1e-6)
    assert "float_ns" not in gated.figures(planted_report(), VDD, Q_MAX, False)


# the case set

EVERY = [hits.Case(net, direction, stored) for stored in (0, 1) for net in ("ckb_b", "int2", "int3", "qint")
         for direction in ("down", "up")]
DIRECTIONS = {"ckb_b": ("down", "up"), "int2": ("down", "up"), "int3": ("down", "up"), "qint": ("down", "up")}


def held_ends(flipping=()):
    ends = {}
    for case in EVERY:
        toward2 = 1 if case.stored else -1
        swing = 0.4 if case in flipping else 0.0
        ends[case] = gated.End(case, Q_MAX, nodes(case.stored, int2=VDD * (1 - case.stored) + toward2 * 2 * swing,
                                                  int3=VDD * case.stored - toward2 * 2 * swing))
    return ends


def test_held_cases_always_int2_and_int3():
    found = gated.held_cases(held_ends(), EVERY, DIRECTIONS, VDD, STATE)
    assert found == [case for case in EVERY if case.net in gated.LOOP]


def test_held_cases_add_what_flips_the_loop():
    flipping = hits.Case("ckb_b", "up", 0)
    found = gated.held_cases(held_ends([flipping]), EVERY, DIRECTIONS, VDD, STATE)
    assert found[0] == flipping and len(found) == 9


def test_held_cases_follow_the_diffusions():
    only_down = dict(DIRECTIONS, int2=("down",), int3=("up",))
    found = gated.held_cases(held_ends(), EVERY, only_down, VDD, STATE)
    assert found == [case for case in EVERY if (case.net, case.direction) in (("int2", "down"), ("int3", "up"))]


def test_held_cases_none_fails():
    with pytest.raises(BenchError, match="no held-clock case"):
        gated.held_cases(held_ends(), EVERY, {"qint": ("down",)}, VDD, STATE)


# the watch

def test_watch_length_by_hand():
    # 3 x 10 fF x 1.2 V / (2 x 100 nA) = 180 ns
    assert gated.watch_length(10e-15, VDD, I_TEST) * 1e9 == pytest.approx(180, abs=1e-6)
    assert gated.watch_length(10.01e-15, VDD, I_TEST) * 1e9 == pytest.approx(181, abs=1e-6)


def test_window_before_the_watch_fails():
    # a watch of 3 x 10 pF x 1.2 V / 200 nA = 180 us is past the 100 us window
    with pytest.raises(BenchError, match="longer than the window"):
        gated.watch_length(10e-12, VDD, I_TEST)
    with pytest.raises(BenchError, match="longer than the window"):
        gated.watch_length(10e-15, VDD, I_TEST, window=100e-9)


@pytest.mark.parametrize("capacitance", [0.0, -1e-15, math.nan])
def test_watch_without_capacitance_fails(capacitance):
    with pytest.raises(BenchError, match="no watch"):
        gated.watch_length(capacitance, VDD, I_TEST)


def test_watch_that_ends_early_fails():
    log = "watch 0 1.2 1.2 0.001 1.5e-07\n"
    with pytest.raises(BenchError, match="ended at 150.0 ns, before 180.0 ns"):
        gated.parse_watches(log, [A], [0], 180e-9)
    assert gated.parse_watches("watch 0 1.2 1.2 0.001 1.8e-07\n", [A], [0], 180e-9)[A].q_far == 1.2


# parsing

PROBES = [("Q", "q"), ("int2", "xdut.int2"), ("int3", "xdut.int3"), ("qint", "xdut.qint")]


def test_parse_ends():
    found = gated.parse_ends("end 1 1e-13 1.2 0.1 1.1 0.0\nend 0 1e-13 0 1.2 0 1.2\n", [A, B], [0, 1], PROBES)
    assert found[B].nodes == {"Q": 1.2, "int2": 0.1, "int3": 1.1, "qint": 0.0}
    assert found[A].charge == 1e-13


@pytest.mark.parametrize("log, message", [
    ("end 0 1e-13 1.2 0.1 1.1 abc\n", "unparsed line"),
    ("end 0 1e-13 1.2 0.1 1.1\n", "3 voltages"),
    ("end 0 1e-13 1.2 0.1 1.1 nan\n", "not finite"),
    ("end 1 1e-13 1.2 0.1 1.1 0\n", "which the run does not have"),
    ("end 0 1e-13 1.2 0.1 1.1 0\nend 0 1e-13 1.2 0.1 1.1 0\n", "two end results"),
    ("", "no end result"),
])
def test_parse_ends_bad(log, message):
    with pytest.raises(BenchError, match=message):
        gated.parse_ends(log, [A, B], [0], PROBES)


@pytest.mark.parametrize("log, message", [
    ("float 0 abc 1.2 9.998e-05\n", "unparsed"),
    ("float 0 -0.5 1.2 9.998e-05\n", "unparsed crossing"),
    ("float 0 -1 1.2 5e-05\n", "before its span"),
    ("flat 0 -1 1.2 9.998e-05\n", "no float result"),
])
def test_parse_floats_bad(log, message):
    with pytest.raises(BenchError, match=message):
        gated.parse_floats(log, [A], {0: gated.WINDOW - hits.OBSERVE})


def test_parse_floats():
    span = gated.WINDOW - hits.OBSERVE
    found = gated.parse_floats("float 0 1e-06 1.2 9.998e-05\nfloat 1 -1 0.0 9.998e-05\n", [A, B], {0: span, 1: span})
    assert found[A] * 1e9 == pytest.approx(1000 + hits.OBSERVE * 1e9, abs=1e-6)
    assert found[B] is None


@pytest.mark.parametrize("log, message", [
    ("cap abc 1.2\n", "unparsed line"),
    ("", "0 capacitance results"),
    ("cap 1e-14 0.0\n", "not at its stored level"),
    ("cap -1e-14 1.2\n", "not positive"),
])
def test_parse_capacitance_bad(log, message):
    with pytest.raises(BenchError, match=message):
        gated.parse_capacitance(log, VDD, 1)


def test_wiring():
    text = ".subckt lat Q D GATE_N VDD VSS\nX1 qint D VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n" \
           "C1 qint VSS 1.5e-15\nC2 VDD qint 2f\nC3 int2 VSS 1e-15\nR1 qint q2 10\n.ends\n"
    assert gated.wiring(text, "lat") * 1e15 == pytest.approx(3.5, abs=1e-9)
    with pytest.raises(BenchError, match="has the value"):
        gated.wiring(text.replace("2f", "2x"), "lat")


def test_probes_need_the_loop():
    text = ".subckt lat Q D GATE_N VDD VSS\nX1 qint D VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends\n"
    with pytest.raises(BenchError, match="has no net int2, int3"):
        gated.probes(text, "lat")


def test_measure_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="cannot read the netlist"):
        gated.measure(tmp_path / "header.sp", tmp_path / "lat.sp", "lat", VDD, TAU_COLLECT, TAU_TRACK, Q_MAX, I_TEST,
                      STATE, tmp_path / "bench")


# the toy latch: D written into qint and int2 through transfer gates while GATE_N is low, int3 an inverter of int2,
# Q on qint through 1 ohm; qint and int2 carry 100 fF each, and nothing drives them while GATE_N is high

TOY_C = 100e-15


def toy(folder, hold=None, planted=0.0):
    """The toy, with qint held through 1 Mohm to a rail ('VDD' or 'VSS') if asked, and a header that draws the
    planted current from qint from the time of the hit on."""
    device = "sg13_lv_{}mos w={}u l=0.13u ng=1"
    lines = [f".subckt toy {' '.join(PORTS)}",
             f"XMNC ckb GATE_N VSS VSS {device.format('n', 0.3)}", f"XMPC ckb GATE_N VDD VDD {device.format('p', 0.6)}",
             f"XMN1 D ckb qint VSS {device.format('n', 0.3)}", f"XMP1 D GATE_N qint VDD {device.format('p', 0.6)}",
             f"XMN2 D ckb int2 VSS {device.format('n', 0.3)}", f"XMP2 D GATE_N int2 VDD {device.format('p', 0.6)}",
             f"XMNI int3 int2 VSS VSS {device.format('n', 0.3)}", f"XMPI int3 int2 VDD VDD {device.format('p', 0.6)}",
             f"cqint qint VSS {TOY_C:g}", f"cint2 int2 VSS {TOY_C:g}", "rq qint Q 1"]
    if hold:
        lines.append(f"rhold qint {hold} 1meg")
    netlist = folder / "toy.sp"
    netlist.write_text("\n".join(lines + [".ends"]) + "\n")
    header = folder / "header.sp"
    plant = [f"iplant xdut.qint vss pwl(0 0 {hits.HIT:g} 0 {hits.HIT + 1e-12:g} {planted:g})"] if planted else []
    header.write_text("\n".join([models("tt"), ".temp 25", *plant]) + "\n")
    return header, netlist


def toy_ends(folder, header, netlist, stored, case, charge):
    text = netlist.read_text()
    found_probes = gated.probes(text, "toy")
    every = [case]
    control = gated.hit_control([0], charge, found_probes)
    run(hits.deck(header, netlist, "toy", PORTS, stored, every, VDD, TAU_COLLECT, TAU_TRACK, control),
        folder / f"hit_{stored}")
    log = (folder / f"hit_{stored}" / "ngspice.log").read_text()
    return found_probes, gated.parse_ends(log, every, [0], found_probes)[case]


def test_capacitance_by_hand(tmp_path):
    # 100 fF on qint and the bench's 2 fF on Q through 1 ohm; the devices add about 1 fF. Compared in fF.
    header, netlist = toy(tmp_path, hold="VDD")
    run(gated.capacitance_deck(header, netlist, "toy", PORTS, 1, VDD, TOY_STATE), tmp_path / "cap")
    found = gated.parse_capacitance((tmp_path / "cap" / "ngspice.log").read_text(), VDD, 1)
    assert found * 1e15 == pytest.approx((TOY_C + hits.LOAD) * 1e15, rel=0.05)


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("hold", [True, False])
def test_watch_sense(tmp_path, stored, hold):
    """i_test against qint's value: held through 1 Mohm it moves qint by 0.1 V and Q holds; floating, it takes qint
    across half of vdd in about 600 ns, inside the watch of 1.8 us."""
    rail = "VDD" if level(TOY_STATE, "qint", stored) else "VSS"
    header, netlist = toy(tmp_path, hold=rail if hold else None)
    case = hits.Case("int2", "down" if stored else "up", stored)
    found_probes, end = toy_ends(tmp_path, header, netlist, stored, case, 0.0)
    watch = gated.watch_length(TOY_C, VDD, I_TEST)
    control = gated.watch_control([(0, end)], stored, watch, found_probes, TOY_STATE)
    run(gated.leak_deck(header, netlist, "toy", PORTS, stored, found_probes, VDD, I_TEST, TOY_STATE, control),
        tmp_path / "watch")
    result = gated.parse_watches((tmp_path / "watch" / "ngspice.log").read_text(), [case], [0], watch)[case]
    assert result.changed(VDD) is not hold
    if not hold:
        # qint moved toward the other rail, past it as far as the watch allows: 1.8 us x 100 nA / 102 fF
        assert abs(result.store_far - end.nodes["qint"]) > VDD / 2


def test_loop_charge_by_hand(tmp_path):
    """int2 floats on 100 fF, so a hit flips it, and int3 after it, once it carries 100 fF x vdd / 2 = 60 fC."""
    header, netlist = toy(tmp_path, hold="VDD")
    case = hits.Case("int2", "down", 1)
    control = gated.bisect_control(0, 1, VDD, 0.0, Q_MAX, TOY_STATE)
    run(hits.deck(header, netlist, "toy", PORTS, 1, [case], VDD, TAU_COLLECT, TAU_TRACK, control), tmp_path / "loop")
    found = hits.parse_bound((tmp_path / "loop" / "ngspice.log").read_text(), 0)
    assert found * 1e15 == pytest.approx(TOY_C * VDD / 2 * 1e15, rel=0.1), f"{found * 1e15:.2f} fC"


PLANTED = 100e-9


@pytest.fixture(scope="module")
def floating(tmp_path_factory):
    """qint of the toy discharged by a planted 100 nA from the hit on: Q crosses half of vdd after
    100 fF x 0.6 V / 100 nA = 600 ns, in two stages."""
    folder = tmp_path_factory.mktemp("float")
    header, netlist = toy(folder, planted=PLANTED)
    case = hits.Case("int2", "down", 1)
    found_probes, end = toy_ends(folder, header, netlist, 1, case, 0.0)
    span = gated.WINDOW - hits.OBSERVE
    control = gated.float_control([(0, end, span, gated.LEAK_STEP)], 1, VDD, found_probes)
    run(gated.leak_deck(header, netlist, "toy", PORTS, 1, found_probes, VDD, 0.0, TOY_STATE, control), folder / "leak")
    coarse = gated.parse_floats((folder / "leak" / "ngspice.log").read_text(), [case], {0: span})[case]
    refined_span = gated.refine_span(coarse)
    control = gated.float_control([(0, end, refined_span, refined_span / gated.REFINE_POINTS)], 1, VDD, found_probes)
    run(gated.leak_deck(header, netlist, "toy", PORTS, 1, found_probes, VDD, 0.0, TOY_STATE, control),
        folder / "refine")
    refined = gated.parse_floats((folder / "refine" / "ngspice.log").read_text(), [case], {0: refined_span})[case]
    return folder, header, netlist, case, coarse, refined


def test_float_time_by_hand(floating):
    *_, coarse, refined = floating
    # the 2 fF on Q and the devices add about 3%; compared in ns
    expected_ns = TOY_C * VDD / 2 / PLANTED * 1e9
    assert refined * 1e9 == pytest.approx(expected_ns, rel=0.05)
    assert coarse * 1e9 == pytest.approx(expected_ns, rel=0.15)


def test_float_two_stages_against_one(floating):
    folder, header, netlist, case, _, refined = floating
    control = gated.check_control(0, 1, VDD, 0.0, gated.CHECK_SPAN * refined)
    run(hits.deck(header, netlist, "toy", PORTS, 1, [case], VDD, TAU_COLLECT, TAU_TRACK, control), folder / "one")
    crossing, _ = gated.parse_check((folder / "one" / "ngspice.log").read_text())
    assert (crossing - hits.HIT) * 1e9 == pytest.approx(refined * 1e9, rel=0.02)

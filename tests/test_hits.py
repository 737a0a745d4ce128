import math

import pytest

from gavrel.benches import BenchError, hits
from gavrel.spice import SpiceError, models, run

VDD = 1.2
SHARE = 0.3
Q_MAX = 100e-15
TAU_COLLECT = 200e-12
TAU_TRACK = 50e-12
STEP = 0.001
INPUTS = ("D", "GATE_N")
PORTS = ("Q", "D", "GATE_N", "VDD", "VSS")


def outcome(case, q_far, q_end, int1a=0.0, int1b=0.0):
    return hits.Outcome(case, Q_MAX, q_far, q_end, int1a, int1b)


# classification of one case: Q a step past half of vdd, or a step short of it, for each stored value
LIMITS = [
    (1, VDD / 2 - STEP, True),
    (1, VDD / 2 + STEP, False),
    (0, VDD / 2 + STEP, True),
    (0, VDD / 2 - STEP, False),
]


@pytest.mark.parametrize("stored, level, crossed", LIMITS)
def test_disturbed_limit(stored, level, crossed):
    held = VDD * stored
    result = outcome(hits.Case("Q", "down" if stored else "up", stored), level, held)
    assert result.disturbed(VDD) is crossed
    assert result.upset(VDD) is False


@pytest.mark.parametrize("stored, level, crossed", LIMITS)
def test_upset_limit(stored, level, crossed):
    flipped = VDD * (1 - stored)
    result = outcome(hits.Case("Q", "down" if stored else "up", stored), flipped, level)
    assert result.upset(VDD) is crossed
    assert result.disturbed(VDD) is True


# least and per-net critical charges

INT2_UP = hits.Case("int2", "up", 0)
INT2_DOWN = hits.Case("int2", "down", 1)
QINT_DOWN = hits.Case("qint", "down", 1)
Q_UP = hits.Case("Q", "up", 0)
INT3_UP = hits.Case("int3", "up", 1)


def planted_report(order):
    """int2 and qint were searched, Q never disturbs, and int3 disturbs but lay above the least charge so far."""
    every = [INT2_UP, INT2_DOWN, QINT_DOWN, Q_UP, INT3_UP]
    report = hits.Report(every)
    report.outcomes = {
        INT2_UP: outcome(INT2_UP, VDD, 0.0),
        INT2_DOWN: outcome(INT2_DOWN, 0.0, VDD),
        QINT_DOWN: outcome(QINT_DOWN, 0.0, 0.0),
        Q_UP: outcome(Q_UP, VDD / 2 - STEP, 0.0),
        INT3_UP: outcome(INT3_UP, 0.0, VDD),
    }
    searched = [(INT2_UP, 30e-15), (INT2_DOWN, 45e-15), (QINT_DOWN, 20e-15)]
    report.critical = dict(searched[::order])
    report.above = {INT3_UP: 20e-15}
    return report


@pytest.mark.parametrize("order", [1, -1])
def test_least(order):
    critical = dict([(INT2_UP, 30e-15), (QINT_DOWN, 20e-15)][::order])
    assert hits.least(critical) == (QINT_DOWN, 20e-15)


def test_least_empty():
    assert hits.least({}) is None


@pytest.mark.parametrize("order", [1, -1])
def test_figures(order):
    found = hits.figures(planted_report(order), VDD, Q_MAX, None)
    assert found == {
        "upsets": 1.0,
        "qcrit_min_fc": pytest.approx(20),
        "qcrit_int2_fc": pytest.approx(30),
        "qcrit_qint_fc": pytest.approx(20),
        "qcrit_Q_fc": pytest.approx(100),
    }


def test_figures_nothing_disturbed():
    report = hits.Report([Q_UP, INT3_UP])
    report.outcomes = {Q_UP: outcome(Q_UP, 0.0, 0.0), INT3_UP: outcome(INT3_UP, VDD, VDD, VDD, VDD)}
    found = hits.figures(report, VDD, Q_MAX, SHARE)
    assert found == {"upsets": 0.0, "qcrit_min_fc": pytest.approx(100), "qcrit_Q_fc": pytest.approx(100),
                     "qcrit_int3_fc": pytest.approx(100), "int1_lost": 0.0}


# int1a and int1b after int2 and int3 hits

@pytest.mark.parametrize("net", ["int2", "int3"])
@pytest.mark.parametrize("stored, int1a, int1b, lost", [
    (0, SHARE * VDD + STEP, 0.0, True),
    (0, SHARE * VDD - STEP, 0.0, False),
    (1, VDD, (1 - SHARE) * VDD - STEP, True),
    (1, VDD, (1 - SHARE) * VDD + STEP, False),
])
def test_int1_lost_limit(net, stored, int1a, int1b, lost):
    case = hits.Case(net, "up", stored)
    outcomes = {case: outcome(case, VDD * stored, VDD * stored, int1a, int1b)}
    assert hits.int1_lost(outcomes, VDD, SHARE) == ([case] if lost else [])


def test_int1_lost_other_net():
    held = hits.Case("int2", "down", 0)
    other = hits.Case("qint", "down", 0)
    outcomes = {held: outcome(held, 0.0, 0.0, 0.0, 0.0), other: outcome(other, 0.0, 0.0, VDD, 0.0)}
    assert hits.int1_lost(outcomes, VDD, SHARE) == []


# hit directions from the extracted netlist

PLANTED = """* extracted
.subckt other A B VDD VSS
X9 A B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends other
.SUBCKT lat Q D GATE_N VDD VSS
X1 pnet g VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X2 nnet g VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 both D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X4 both GATE_N VDD VDD
+ sg13_lv_pmos w=0.5u l=0.13u
X5 D GATE_N Q VSS sg13_lv_nmos w=0.5u l=0.13u
X6 GATE_N pnet VDD VDD sg13_lv_pmos w=0.5u l=0.13u
C1 g VSS 1f
.ENDS
"""


def test_directions():
    found = hits.directions(PLANTED, "lat")
    assert found["pnet"] == ("up",)
    assert found["nnet"] == ("down",)
    assert found["both"] == ("down", "up")
    assert "g" not in found
    assert "A" not in found


def test_cases():
    expected = []
    for stored in (0, 1):
        expected += [hits.Case("Q", "down", stored), hits.Case("both", "down", stored),
                     hits.Case("both", "up", stored), hits.Case("nnet", "down", stored),
                     hits.Case("pnet", "up", stored)]
    assert hits.cases(PLANTED, "lat", INPUTS) == expected


@pytest.mark.parametrize("text, cell, message", [
    (PLANTED.replace("X2 nnet g VSS VSS sg13_lv_nmos", "X2 nnet g VSS VSS sg13_hv_nmos"), "lat", "no known model"),
    (PLANTED.replace(".ENDS\n", ""), "lat", "has no .ends"),
    (PLANTED, "nocell", "no subckt nocell"),
])
def test_netlist_garbled(text, cell, message):
    with pytest.raises(BenchError, match=message):
        hits.cases(text, cell, INPUTS)


def test_deck_sources():
    picked = [hits.Case("nnet", "down", 1), hits.Case("pnet", "up", 1), hits.Case("Q", "down", 1)]
    text = hits.deck("header.sp", "lat.sp", "lat", PORTS, 1, picked, VDD, TAU_COLLECT, TAU_TRACK, [])
    lines = text.splitlines()
    assert lines.count(".param charge0=0") == 1

    # GATE_N low until LATCH, D flipped from Q = 1 at D_FLIP
    assert sum(line.endswith("pwl(0 0 1e-09 0 1.02e-09 1.2)") for line in lines) == 1
    assert sum(line.endswith("pwl(0 1.2 1.5e-09 1.2 1.52e-09 0)") for line in lines) == 1

    amplitude = f"{{charge0/{TAU_COLLECT - TAU_TRACK:g}}}"
    assert f"ihit0 xdut.nnet vss exp(0 {amplitude} 2e-09 5e-11 2e-09 2e-10)" in lines
    assert any(line.startswith("ihit1 vdd xdut.pnet exp(") for line in lines)
    assert any(line.startswith("ihit2 q vss exp(") for line in lines)

    # a zero-height pulse train sets a breakpoint every 5 ps from the hit for 2 ns
    assert "vwindow window 0 pulse(0 0 2e-09 5e-12 5e-12 5e-12 2e-11 100)" in lines


# an extracted netlist that yields nothing to hit must fail, not pass with no upsets

@pytest.mark.parametrize("body", ["", "M1 Q D VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"], ids=["empty", "m_device"])
def test_measure_nothing_to_hit(tmp_path, monkeypatch, body):
    netlist = tmp_path / "lat.sp"
    netlist.write_text(f".subckt lat {' '.join(PORTS)}\n{body}.ends\n")

    # stands in for ngspice, which would print no result line for a deck without cases
    def quiet(deck, folder, expect=()):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ngspice.log").write_text("Circuit: * hits of lat\n")
        return {}

    monkeypatch.setattr(hits, "run", quiet)
    with pytest.raises(BenchError):
        hits.measure(tmp_path / "header.sp", netlist, "lat", VDD, TAU_COLLECT, TAU_TRACK, Q_MAX,
                     tmp_path / "bench", int1=True)


# ngspice logs

RESULTS = [hits.Case("Q", "down", 1), hits.Case("int2", "up", 1), hits.Case("int3", "down", 1)]


def result_log():
    return ["Circuit: * hits of lat, Q held at 1",
            "hit 0 1e-13 4.000000e-01 1.200000e+00 1.200000e+00 1.180000e+00",
            "hit 1 1e-13 1.150000e+00 1.190000e+00 1.200000e+00 9.000000e-01",
            "hit 2 1e-13 -1.000000e-01 2.000000e-02 1.200000e+00 1.190000e+00"]


def test_parse_results():
    found = hits.parse_results("\n".join(result_log()), RESULTS)
    assert list(found) == RESULTS
    assert found[RESULTS[0]] == hits.Outcome(RESULTS[0], 1e-13, 0.4, 1.2, 1.2, 1.18)
    assert found[RESULTS[2]].upset(VDD)
    assert found[RESULTS[1]].int1b == 0.9


def test_parse_results_subset():
    found = hits.parse_results(result_log()[2], RESULTS, [1])
    assert list(found) == [RESULTS[1]]


@pytest.mark.parametrize("lines, message", [
    (result_log()[:2] + result_log()[3:], "no result for int2 up, Q = 1"),
    ([line.replace("1.150000e+00", "abc") for line in result_log()], "unparsed"),
    ([line.replace("1.150000e+00", "nan") for line in result_log()], "not finite"),
    (result_log() + [result_log()[2]], "two results for int2 up, Q = 1"),
    (result_log() + ["hit 3 1e-13 1.2 1.2 1.2 1.2"], "case 3"),
])
def test_parse_results_bad(lines, message):
    with pytest.raises(BenchError, match=message):
        hits.parse_results("\n".join(lines), RESULTS)


def test_parse_results_outside_subset():
    with pytest.raises(BenchError, match="case 0"):
        hits.parse_results("\n".join(result_log()), RESULTS, [1])


def test_parse_bound():
    log = ["bound 1 2.0E-14 2.5E-14", "bound 2 1.38672E-14 1.40625E-14"]
    assert hits.parse_bound("\n".join(log), 2) == 1.40625e-14


@pytest.mark.parametrize("lines", [
    ["bound 1 2.0E-14 2.5E-14"],
    ["bound 2 1.38672E-14 1.40625E-14", "bound 2 1.38672E-14 1.40625E-14"],
    ["bound 2 abc 1.40625E-14"],
    ["bound 2 1.38672E-14 nan"],
    ["bound 2 1.40625E-14 1.38672E-14"],
])
def test_parse_bound_bad(lines):
    with pytest.raises(BenchError):
        hits.parse_bound("\n".join(lines), 2)


# measure on bad netlists

def header(folder):
    path = folder / "header.sp"
    path.write_text("\n".join([models("tt"), ".temp 25", f".param vdd={VDD:g}", f".param tau_collect={TAU_COLLECT:g}",
                               f".param tau_track={TAU_TRACK:g}"]) + "\n")
    return path


def test_measure_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="cannot read the netlist"):
        hits.measure(tmp_path / "header.sp", tmp_path / "lat.sp", "lat", VDD, TAU_COLLECT, TAU_TRACK,
                     Q_MAX, tmp_path / "bench")


def test_measure_rejected_deck(tmp_path):
    netlist = tmp_path / "lat.sp"
    netlist.write_text(f".subckt lat {' '.join(PORTS)}\nX1 Q D VSS VSS sg13_lv_nmos w=xyz l=0.13u\n.ends\n")
    with pytest.raises((SpiceError, BenchError)):
        hits.measure(header(tmp_path), netlist, "lat", VDD, TAU_COLLECT, TAU_TRACK, Q_MAX,
                     tmp_path / "bench")


# Q held through a resistor, against the hand value of its capacitance

RESISTANCE = 1e6
CAPACITANCE = 20e-15
HELD = hits.Case("Q", "down", 1)


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    folder = tmp_path_factory.mktemp("held")
    netlist = folder / "held.sp"
    netlist.write_text("\n".join([f".subckt held {' '.join(PORTS)}", f"rhold Q VDD {RESISTANCE:g}",
                                  f"chold Q VSS {CAPACITANCE:g}", "X1 Q VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u",
                                  ".ends"]) + "\n")
    assert hits.cases(netlist.read_text(), "held", INPUTS) == [hits.Case("Q", "down", 0), HELD]
    return folder, header(folder), netlist


def test_critical_charge_by_hand(held):
    folder, header_path, netlist = held
    control = hits.bisect_control(0, 1, VDD, 0.0, Q_MAX)
    run(hits.deck(header_path, netlist, "held", PORTS, 1, [HELD], VDD, TAU_COLLECT, TAU_TRACK, control),
        folder / "search")
    found = hits.parse_bound((folder / "search" / "ngspice.log").read_text(), 0)

    # the bench adds LOAD on Q, so the hand value counts it with the 20 fF. This run gave 14.06 fC against 13.2 fC
    # and 13.87 fC with the nMOS left out, so its junction adds about 0.2 fC and the resistor returns about 0.7 fC.
    # Compared in fC, because approx's absolute tolerance of 1e-12 would pass any charge under a picocoulomb.
    expected_fc = (CAPACITANCE + hits.LOAD) * VDD / 2 * 1e15
    assert found * 1e15 == pytest.approx(expected_fc, rel=0.1), f"{found * 1e15:.3f} fC"


def test_classify_by_hand(held):
    folder, header_path, netlist = held
    charge = 6e-15
    control = hits.classify_control([0], 1, charge, False)
    run(hits.deck(header_path, netlist, "held", PORTS, 1, [HELD], VDD, TAU_COLLECT, TAU_TRACK, control),
        folder / "classify")
    result = hits.parse_results((folder / "classify" / "ngspice.log").read_text(), [HELD])[HELD]

    assert result.charge == charge
    assert not result.disturbed(VDD) and not result.upset(VDD)
    assert VDD - result.q_extreme == pytest.approx(charge / (CAPACITANCE + hits.LOAD), rel=0.1)
    assert math.isclose(result.int1a, 0.0) and math.isclose(result.int1b, 0.0)


# planted waveforms on Q, each a step inside or outside a limit, judged through the bench's own measures

@pytest.mark.parametrize("dip, end, disturbed, upset", [
    (VDD / 2 + 0.01, VDD, False, False),
    (VDD / 2 - 0.01, VDD, True, False),
    (VDD / 2 - 0.3, VDD / 2 + 0.01, True, False),
    (VDD / 2 - 0.3, VDD / 2 - 0.01, True, True),
])
def test_classify_planted_waveform(tmp_path, dip, end, disturbed, upset):
    netlist = tmp_path / "wave.sp"
    late = hits.HIT + hits.OBSERVE
    netlist.write_text("\n".join([
        f".subckt wave {' '.join(PORTS)}",
        f"vq Q VSS pwl(0 {VDD:g} 3n {VDD:g} 3.2n {dip:g} 3.4n {VDD:g} 15n {VDD:g} 16n {end:g} {late + 1e-9:g} {end:g})",
        "X1 Q VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u",
        ".ends"]) + "\n")
    control = hits.classify_control([0], 1, Q_MAX, False)
    run(hits.deck(header(tmp_path), netlist, "wave", PORTS, 1, [HELD], VDD, TAU_COLLECT, TAU_TRACK, control),
        tmp_path / "run")
    found = hits.parse_results((tmp_path / "run" / "ngspice.log").read_text(), [HELD])[HELD]
    assert found.q_extreme == pytest.approx(min(dip, end), abs=1e-3)
    assert found.disturbed(VDD) is disturbed
    assert found.upset(VDD) is upset

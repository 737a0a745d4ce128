import math
import os
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from gavrel.benches import SUPPLIES, BenchError, Point, corner_names, corner_parameter, dominance, points, swept, write
from gavrel.circuits import build, hiper
from gavrel.cli import main
from gavrel.layout import generate
from gavrel.layout.placer import load_order, order_path
from gavrel.netlist.spice import schematic, write_schematic
from gavrel.spice import models, run

REPOSITORY = Path(__file__).resolve().parent.parent
SIZES = REPOSITORY / "cells" / "ga_hiper_lat_1.toml"

SHARE = 0.3
TYPICAL = Point("tt", "1.2", "25")
CLOSE = write.EDGE + write.PHASE
START = write.EDGE + write.SLEW / 2


@pytest.fixture(scope="module")
def cell():
    return build(SIZES)


# dominance levels

@pytest.mark.parametrize("net, fraction, held", [
    ("int1a", 0.299, True),
    ("int1a", 0.301, False),
    ("int1b", 0.701, True),
    ("int1b", 0.699, False),
])
def test_level_holds(net, fraction, held):
    assert dominance.Level(net, TYPICAL, fraction).holds(SHARE) is held


def spread(net, fractions):
    return [dominance.Level(net, Point("tt", supply, "25"), fraction) for supply, fraction in zip(SUPPLIES, fractions)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_int1a_is_highest(order):
    levels = spread("int1b", (0.9, 0.8)) + spread("int1a", (0.15, 0.25)[::order])
    assert dominance.worst(levels, "int1a").fraction == 0.25
    assert dominance.worst(levels, "int1a").net == "int1a"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_int1b_is_lowest(order):
    levels = spread("int1a", (0.1, 0.2)) + spread("int1b", (0.85, 0.75)[::order])
    assert dominance.worst(levels, "int1b").fraction == 0.75
    assert dominance.worst(levels, "int1b").net == "int1b"


def test_worst_without_levels():
    with pytest.raises(BenchError, match="no level of int1b"):
        dominance.worst(spread("int1a", (0.1, 0.2)), "int1b")


# dominance log

def planted_log():
    """Each copy at its held and forced levels: qint at vdd and int2 at 0 for int1a, the other way for int1b."""
    lines = ["Circuit: * dominance of ga_hiper_lat_1 at tt", "Doing analysis at TEMP = 25.000000"]
    for point in points(("tt",)):
        lines += [f"level int1a {point.supply} {point.temperature} 0.2 {point.supply} 0",
                  f"level int1b {point.supply} {point.temperature} 1 0 {point.supply}"]
    return lines


def test_parse_complete_log():
    levels = dominance.parse("\n".join(planted_log()), "tt")
    assert len(levels) == 18
    assert {level.point for level in levels} == set(points(("tt",)))
    first = levels[0]
    assert (first.net, first.point) == ("int1a", Point("tt", "1.08", "-40"))
    assert first.fraction == pytest.approx(0.2 / 1.08)
    assert levels[1].fraction == pytest.approx(1 / 1.08)


def test_parse_missing_point():
    lines = [line for line in planted_log() if line != "level int1b 1.32 125 1 0 1.32"]
    with pytest.raises(BenchError, match="no level for int1b at tt 1.32 V 125 C"):
        dominance.parse("\n".join(lines), "tt")


@pytest.mark.parametrize("text", ["nan", "abc"])
@pytest.mark.parametrize("column", [3, 4, 5])
def test_parse_garbled_level(text, column):
    def garble(line):
        words = line.split()
        words[1 + column] = text
        return " ".join(words)
    lines = [garble(line) if line.startswith("level int1a 1.2 25") else line for line in planted_log()]
    with pytest.raises(BenchError, match="int1a at tt 1.2 V 25 C"):
        dominance.parse("\n".join(lines), "tt")


# a held or forced net a step inside or outside the tolerance of its source

@pytest.mark.parametrize("column", [4, 5])
@pytest.mark.parametrize("offset, held", [(dominance.FORCED - 0.0002, True), (dominance.FORCED + 0.0002, False)])
def test_parse_forced_levels(column, offset, held):
    def shift(line):
        words = line.split()
        words[1 + column] = f"{float(words[1 + column]) + (offset if float(words[1 + column]) == 0 else -offset):.6f}"
        return " ".join(words)
    lines = [shift(line) if line.startswith("level int1b 1.32 -40") else line for line in planted_log()]
    if held:
        assert len(dominance.parse("\n".join(lines), "tt")) == 18
    else:
        with pytest.raises(BenchError, match="of the int1b copy is at .* not at its source's"):
            dominance.parse("\n".join(lines), "tt")


@pytest.mark.parametrize("net, fraction, margin", [("int1a", 0.25, 0.05), ("int1a", 0.31, -0.01),
                                                   ("int1b", 0.75, 0.05), ("int1b", 0.69, -0.01)])
def test_level_margin(net, fraction, margin):
    level = dominance.Level(net, TYPICAL, fraction)
    assert level.margin(0.3) * 100 == pytest.approx(margin * 100, abs=1e-9)
    assert level.holds(0.3) is (margin > 0)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_of_either_net(order):
    low = dominance.Level("int1a", TYPICAL, 0.28)
    high = dominance.Level("int1b", Point("sf", "1.08", "125"), 0.73)
    assert dominance.least_margin([low, high][::order], 0.3) is low
    other = dominance.Level("int1b", Point("sf", "1.08", "125"), 0.71)
    assert dominance.least_margin([low, other][::order], 0.3) is other


def test_least_margin_without_levels():
    with pytest.raises(BenchError, match="no level"):
        dominance.least_margin([], 0.3)


def test_failing_points_counts_each_point_once():
    point = Point("fs", "1.32", "25")
    levels = [dominance.Level("int1a", point, 0.35), dominance.Level("int1b", point, 0.5),
              dominance.Level("int1a", TYPICAL, 0.1)]
    assert dominance.failing_points(levels, 0.3) == [point]


def test_parse_repeated_point():
    with pytest.raises(BenchError, match="two levels of int1a at tt 1.08 V 25 C"):
        dominance.parse("\n".join(planted_log() + ["level int1a 1.08 25 0.1 1.08 0"]), "tt")


def test_parse_short_line():
    with pytest.raises(BenchError, match="unparsed line 'level int1a 1.08 25 0.1'"):
        dominance.parse("\n".join(planted_log() + ["level int1a 1.08 25 0.1"]), "tt")


# write judged on planted waveforms

def waveforms(cell, value, entries, q_miss=0.0):
    """One value written at TYPICAL. Each storage net ramps linearly from D's half-vdd crossing to its new level and
    enters the band at the time that entries gives (100 ps after the crossing otherwise). Q ends q_miss x vdd short
    of its new level."""
    vdd = TYPICAL.vdd
    high = write.VALUES[value]
    time = np.arange(round((CLOSE + write.HOLD) / write.STEP) + 1) * write.STEP
    table = {"time": time,
             f"v(d_{value})": np.interp(time, [write.EDGE, write.EDGE + write.SLEW], [vdd * (1 - high), vdd * high])}

    for net in cell.family.STORAGE:
        new = vdd * write.level_of(cell, net, high)
        # the band is the last tenth of a full swing
        end = START + (entries.get(net, START + 100e-12) - START) / (1 - write.BAND)
        table[f"v(x{value}.{net})"] = np.interp(time, [START, end], [vdd - new, new])

    final = vdd * high + (q_miss * vdd if not high else -q_miss * vdd)
    table[f"v(q_{value})"] = np.interp(time, [START, START + 100e-12], [vdd * (1 - high), final])
    return table


def test_settle_time():
    time = np.linspace(0, 1e-9, 101)
    wave = np.interp(time, [0.1e-9, 0.6e-9], [1.0, 0.0])
    assert write.settle_time(time, wave, 0.0, 0.1, 0.1e-9, 0.8e-9) == pytest.approx(0.55e-9, abs=1e-15)
    assert write.settle_time(time, wave, 0.0, 0.1, 0.1e-9, 0.54e-9) is None
    assert write.settle_time(time, wave, 1.0, 0.1, 0.0, 0.1e-9) == 0.0


@pytest.mark.parametrize("value", ["rise", "fall"])
def test_judge_written_just_before_close(cell, value):
    table = waveforms(cell, value, {"qint": CLOSE - 200e-12, "int2": CLOSE - 5e-12})
    result = write.judge(table, cell, TYPICAL, value)
    assert result.written, result.faults
    assert result.settle["qint"] == pytest.approx(CLOSE - 200e-12 - START, abs=0.1e-12)
    assert result.slowest == ("int2", pytest.approx(CLOSE - 5e-12 - START, abs=0.1e-12))


@pytest.mark.parametrize("value", ["rise", "fall"])
def test_judge_written_just_after_close(cell, value):
    table = waveforms(cell, value, {"qint": CLOSE - 200e-12, "int2": CLOSE + 5e-12})
    result = write.judge(table, cell, TYPICAL, value)
    assert not result.written
    assert len(result.faults) == 1
    assert result.faults[0].startswith("int2 at ") and result.faults[0].endswith("when the latch closes")
    assert "int2" not in result.settle


@pytest.mark.parametrize("value", ["rise", "fall"])
@pytest.mark.parametrize("q_miss, written", [(write.BAND - 0.002, True), (write.BAND + 0.002, False)])
def test_judge_final_q(cell, value, q_miss, written):
    table = waveforms(cell, value, {"qint": CLOSE - 200e-12, "int2": CLOSE - 100e-12}, q_miss)
    result = write.judge(table, cell, TYPICAL, value)
    assert result.written is written
    if not written:
        assert len(result.faults) == 1 and result.faults[0].startswith("Q latched at ")


def test_judge_final_storage_net(cell):
    table = waveforms(cell, "rise", {"qint": CLOSE - 200e-12, "int2": CLOSE - 100e-12})
    table["v(xrise.int1b)"][-1] = 0.5
    result = write.judge(table, cell, TYPICAL, "rise")
    assert result.faults == ["int1b latched at 0.500 V"]


@pytest.mark.parametrize("value", ["rise", "fall"])
@pytest.mark.parametrize("offset, written", [(write.BAND - 0.002, True), (write.BAND + 0.002, False)])
def test_judge_written_net_before_d_moves(cell, value, offset, written):
    table = waveforms(cell, value, {"qint": CLOSE - 200e-12, "int2": CLOSE - 100e-12})
    vdd = TYPICAL.vdd
    wave = table[f"v(x{value}.int2)"]
    toward_new = 1 if write.level_of(cell, "int2", write.VALUES[value]) else -1
    wave[table["time"] < START] += toward_new * offset * vdd
    result = write.judge(table, cell, TYPICAL, value)
    assert result.written is written
    if not written:
        old = vdd * write.level_of(cell, "int2", 1 - write.VALUES[value])
        assert result.faults == [f"int2 at {old + toward_new * offset * vdd:.3f} V before D moves"]


def test_judge_missing_waveform(cell):
    table = waveforms(cell, "fall", {})
    del table["v(xfall.int3)"]
    with pytest.raises(BenchError, match=r"lacks v\(xfall.int3\)"):
        write.judge(table, cell, TYPICAL, "fall")


# slowest write

def case(supply, int2, faults=()):
    return write.Write(Point("tt", supply, "25"), "rise", {"qint": 50e-12, "int2": int2}, list(faults))


def test_write_slowest_net():
    assert case("1.2", 80e-12).slowest == ("int2", 80e-12)
    assert write.Write(TYPICAL, "fall", {"int2": 30e-12, "qint": 60e-12}).slowest == ("qint", 60e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_written(order):
    cases = [case("1.08", 120e-12), case("1.2", 200e-12)][::order]
    cases.append(case("1.32", 500e-12, ["int2 at 0.700 V when the latch closes"]))
    chosen = write.slowest(cases)
    assert chosen.point.supply == "1.2"
    assert chosen.slowest == ("int2", 200e-12)


def test_slowest_none_written():
    with pytest.raises(BenchError, match="no value was written"):
        write.slowest([case("1.2", 80e-12, ["Q latched at 0.600 V"])])


# write tables

def test_load_table(tmp_path):
    path = tmp_path / "write_1.2_25.txt"
    path.write_text(" time v(d_rise)\n 0 0\n 1e-12 0.5\n 2e-12 1.2\n")
    table = write.load_table(path)
    assert list(table) == ["time", "v(d_rise)"]
    assert table["v(d_rise)"].tolist() == [0, 0.5, 1.2]


@pytest.mark.parametrize("text", [
    " time v(d_rise)\n 0 0\n 1e-12 0.5x\n 2e-12 1.2\n",
    " time v(d_rise)\n 0 0\n 1e-12\n 2e-12 1.2\n",
    " time v(d_rise)\n 0 0\n 1e-12 0.5 0.7\n 2e-12 1.2\n",
    " time v(d_rise) v(q_rise)\n 0 0\n 1e-12 0.5\n 2e-12 1.2\n",
])
def test_load_table_garbled(tmp_path, text):
    path = tmp_path / "write_1.2_25.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match="write_1.2_25.txt"):
        write.load_table(path)


def test_load_table_missing(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        write.load_table(tmp_path / "write_1.2_25.txt")


# specification parameters

def test_corner_parameter(monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    assert corner_parameter("int1_share") == SHARE


def limits(tmp_path, first, second):
    path = tmp_path / "limits.toml"
    path.write_text("\n".join([
        'kind = "cells"',
        "",
        "[[corner]]",
        'name = "tt"',
        f"params = {{{first}}}",
        "",
        "[[corner]]",
        'name = "ss"',
        f"params = {{{second}}}",
    ]) + "\n")
    return path


def test_corner_parameter_disagrees(tmp_path):
    path = limits(tmp_path, "int1_share = 0.3", "int1_share = 0.25")
    with pytest.raises(BenchError, match="not the same at every corner"):
        corner_parameter("int1_share", path)


def test_corner_parameter_absent(tmp_path):
    path = limits(tmp_path, "int1_share = 0.3", "q_max = 100e-15")
    with pytest.raises(BenchError, match="corner ss has no number int1_share"):
        corner_parameter("int1_share", path)


def test_corner_parameter_garbled(tmp_path):
    path = limits(tmp_path, "int1_share = 0.3", "int1_share = ")
    with pytest.raises(BenchError, match="not valid TOML"):
        corner_parameter("int1_share", path)


def test_corner_parameter_missing_file(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        corner_parameter("int1_share", tmp_path / "limits.toml")


# dominance against a hand deck

def test_dominance_by_hand(cell, tmp_path):
    vdd = TYPICAL.vdd
    lines = ["* MN3 against MP3 of ga_hiper_lat_1, qint at vdd and int2 at 0", models("tt"), ".temp 25",
             f"vdd vdd 0 {vdd:g}"]
    for name, gate, supply in (("MN3", "vdd", "0"), ("MP3", "0", "vdd")):
        device = cell.device(name)
        lines.append(f"x{name} int1a {gate} {supply} {supply} {device.model} w={device.total_width:g}u "
                     f"l={device.length:g}u ng={device.fingers}")
    lines += [".control", "op", "let level = v(int1a)", 'echo "int1a = $&level"', ".endc", ".end"]
    hand = run("\n".join(lines) + "\n", tmp_path / "hand", expect=["int1a"])["int1a"]

    levels = dominance.measure(schematic(cell), cell, "tt", tmp_path / "bench")
    found = {(level.net, level.point): level.fraction for level in levels}
    assert found[("int1a", TYPICAL)] * vdd == pytest.approx(hand, abs=0.02 * vdd)
    assert found[("int1b", TYPICAL)] > 0.5


def divider_netlist(name):
    """qint and int2 each pulled to VDD through 10 kohm, so sources that share a node other than ground carry unequal
    currents and move it; int1a and int1b are resistors to the rails."""
    lines = [f".subckt {name} {' '.join(hiper.PORTS)}"]
    for net in ("qint", "int2"):
        lines.append(f"r{net} {net} VDD 10k")
    lines += ["rint1a int1a VSS 10k", "rint1b int1b VDD 10k", "rq Q VSS 10k"]
    return "\n".join(lines + [".ends"]) + "\n"


@pytest.mark.parametrize("ground", ["0", "-1"])
def test_forced_sources_reach_their_nets(tmp_path, monkeypatch, ground):
    """Today's deck holds qint and int2 at their sources' levels. With the sources' second node moved off ground, the
    four sources share a floating node, which the unequal currents move by half of vdd, and parse refuses it."""
    planted = SimpleNamespace(name="divider_lat", family=hiper,
                              devices=[SimpleNamespace(name=name) for name in ("MN3", "MP3", "MP4", "MN4")])
    original = dominance.deck

    def moved(netlist, cell, process):
        text = original(netlist, cell, process)
        for net in dominance.CASES:
            for source, node in (("vq", "qint"), ("vw", "int2")):
                assert f"{source}_{net} x{net}.{node} 0 " in text
                text = text.replace(f"{source}_{net} x{net}.{node} 0 ", f"{source}_{net} x{net}.{node} {ground} ")
        return text

    monkeypatch.setattr(dominance, "deck", moved)
    if ground == "0":
        assert len(dominance.measure(divider_netlist(planted.name), planted, "tt", tmp_path / "run")) == 18
    else:
        with pytest.raises(BenchError, match="of the int1a copy is at"):
            dominance.measure(divider_netlist(planted.name), planted, "tt", tmp_path / "run")


# dominance on the schematic and on the netlist that signoff extracts from the drawn cell

@pytest.fixture(scope="module")
def extracted(cell, template, tmp_path_factory):
    """ga_hiper_lat_1 drawn in its committed order, in a project of its own, and extracted by `signoff extract`."""
    folder = tmp_path_factory.mktemp("extracted")
    drawn = build(SIZES, template.finger_limits())
    generated = generate(drawn, load_order(order_path(SIZES), drawn.name))
    (folder / "build" / "gds").mkdir(parents=True)
    (folder / "lib" / "spice").mkdir(parents=True)
    (folder / "signoff").mkdir()
    generated.layout.write(str(folder / "build" / "gds" / f"{cell.name}.gds"))
    write_schematic(drawn, folder / "lib" / "spice" / f"{cell.name}.spice")
    (folder / "signoff" / "extract.toml").write_text("\n".join([
        'kind = "cells"', 'kit = "ihp-sg13g2"', "[library]", f'cells = ["{cell.name}"]',
        'layout = "build/gds/{cell}.gds"', 'schematic = "lib/spice/{cell}.spice"']) + "\n")
    result = subprocess.run(["signoff", "extract", "signoff/extract.toml", cell.name], cwd=folder,
                            env=dict(os.environ, PDK="ihp-sg13g2"), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "build" / "extracted" / f"{cell.name}.spice"


def test_dominance_on_schematic_and_extracted(cell, extracted, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    figures = {}
    for name, netlist in (("schematic", tmp_path / "schematic.spice"), ("extracted", extracted)):
        if name == "schematic":
            netlist.write_text(schematic(cell))
        assert main(["dominance", "--cell", cell.name, "--netlist", str(netlist), "--processes", "tt",
                     "--out", str(tmp_path / name)]) == 0
        printed = capsys.readouterr().out
        figures[name] = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()
                         if " = " in line}
        assert figures[name]["failing_points"] == 0 and figures[name]["runs"] == 1

    # a DC fight, so the wiring that extraction adds moves the margin by little
    assert "Cw0" in extracted.read_text() and "Cw0" not in schematic(cell)
    assert figures["extracted"]["margin_pct"] == pytest.approx(figures["schematic"]["margin_pct"], abs=0.5)


def test_swept_corners():
    assert swept("tt") + swept("ss") == ("tt", "ff", "fs", "ss", "sf")
    with pytest.raises(BenchError, match="'ff'"):
        swept("ff")


def test_write_failing_points_counts_each_point_once():
    point = Point("sf", "1.08", "-40")
    results = [write.Write(point, "rise", faults=["qint at 0.5 V when the latch closes"]),
               write.Write(point, "fall", faults=["int2 at 0.7 V when the latch closes"]),
               write.Write(TYPICAL, "rise", {"qint": 100e-12})]
    assert write.failing_points(results) == [point]


# write against an RC of known settling

RESISTANCE = 10e3
CAPACITANCE = 10e-15


def rc_netlist(family, name):
    """dn follows D inverted, each written net is dn through an RC, and the rest of the state and Q follow qint."""
    lines = [f".subckt {name} {' '.join(family.PORTS)}", "bdn dn VSS v=v(VDD,VSS)-v(D,VSS)"]
    for net in family.WRITTEN:
        lines += [f"r{net} dn {net} {RESISTANCE:g}", f"c{net} {net} VSS {CAPACITANCE:g}"]
    for net in family.STORAGE:
        if net not in family.WRITTEN:
            same = family.STATE[net] == family.STATE["qint"]
            lines.append(f"b{net} {net} VSS v={'v(qint,VSS)' if same else 'v(VDD,VSS)-v(qint,VSS)'}")
    lines.append(f"bq Q VSS v={'v(qint,VSS)' if family.STATE['qint'] else 'v(VDD,VSS)-v(qint,VSS)'}")
    return "\n".join(lines + [".ends"]) + "\n"


def test_write_settle_of_rc(tmp_path):
    family = SimpleNamespace(NAME=hiper.NAME, PORTS=hiper.PORTS, STORAGE=hiper.STORAGE, STATE=hiper.STATE,
                             WRITTEN=hiper.WRITTEN)
    planted = SimpleNamespace(name="rc_lat", family=family)
    results = write.measure(rc_netlist(family, planted.name), planted, "tt", tmp_path / "rc")

    # an RC driven by a linear ramp of length SLEW, timed from the ramp's midpoint
    tau = RESISTANCE * CAPACITANCE
    lag = tau / write.SLEW * (1 - math.exp(-write.SLEW / tau))
    expected_ps = (write.SLEW / 2 + tau * math.log(lag / write.BAND)) * 1e12

    assert len(results) == 18
    assert {(result.point, result.value) for result in results} == {(point, value) for point in points(("tt",))
                                                                      for value in write.VALUES}
    for result in results:
        assert result.written, (result.point, result.value, result.faults)
        for net in family.WRITTEN:
            assert result.settle[net] * 1e12 == pytest.approx(expected_ps, rel=0.02), (result.point, result.value, net)


def test_corner_names(monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    assert corner_names() == ("tt", "ss")


def test_corner_names_without_corners(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(BenchError, match="no named sign-off corners"):
        corner_names(path)

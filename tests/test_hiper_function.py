from pathlib import Path

import pytest

from gavrel.circuits import build
from gavrel.netlist.spice import schematic
from gavrel.spice import models, run

REPOSITORY = Path(__file__).resolve().parent.parent
SIZES = REPOSITORY / "cells" / "ga_hiper_lat_1.toml"

CORNERS = {
    "tt": (1.2, 25),
    "ss": (1.08, 125),
}

# D edges in ns: two transparent toggles, a set before the latch closes, then toggles while held
D_EDGES = (0.5, 1.5, 2.5, 3.5, 4.0, 4.5, 6.5, 7.0, 7.5)
SLEW = 0.05

# a D to Q delay beyond this means a broken or starved write path, not a slow corner
DELAY_LIMIT = {"tt": 0.35e-9, "ss": 0.6e-9}

STORAGE = ("qint", "int2", "int3", "int1a", "int1b")

# qint = not Q, and the rest follow the HiPeR paper, Section 2
HELD_HIGH = {"qint": 0, "int2": 0, "int3": 1, "int1a": 1, "int1b": 1}


def edges(times, vdd):
    points = ["0 0"]
    level = 0.0
    for time in times:
        points.append(f"{time:g}n {level:g}")
        level = vdd - level
        points.append(f"{time + SLEW:g}n {level:g}")
    return " ".join(points)


def deck(corner):
    vdd, temperature = CORNERS[corner]
    half = vdd / 2
    gate = f"0 0 3n 0 3.05n {vdd:g} 5n {vdd:g} 5.05n 0 6n 0 6.05n {vdd:g}"
    lines = [
        f"* ga_hiper_lat_1 function at {corner}",
        models(corner),
        schematic(build(SIZES)),
        f".temp {temperature}",
        "x1 q d gate_n vdd 0 ga_hiper_lat_1",
        f"vdd vdd 0 {vdd:g}",
        f"vd d 0 pwl({edges(D_EDGES, vdd)})",
        f"vg gate_n 0 pwl({gate})",
        "cq q 0 2f",
        ".tran 5p 8n",

        # transparent
        f".meas tran dq_rise trig v(d) val={half:g} rise=1 targ v(q) val={half:g} rise=1",
        f".meas tran dq_fall trig v(d) val={half:g} fall=1 targ v(q) val={half:g} fall=1",
        ".meas tran q_follow_high find v(q) at=1.4n",
        ".meas tran q_follow_low find v(q) at=2.4n",

        # held, D toggling
        ".meas tran q_held_high min v(q) from=3.1n to=5n",
        f".meas tran gq_fall trig v(gate_n) val={half:g} fall=1 targ v(q) val={half:g} fall=1 td=4.9n",
        ".meas tran q_held_low max v(q) from=6.1n to=8n",
    ]
    for net in STORAGE:
        lines.append(f".meas tran q1_{net} find v(x1.{net}) at=4.9n")
        lines.append(f".meas tran q0_{net} find v(x1.{net}) at=7.9n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_function(corner, tmp_path):
    vdd = CORNERS[corner][0]
    expect = ["dq_rise", "dq_fall", "q_follow_high", "q_follow_low", "q_held_high", "gq_fall", "q_held_low"]
    expect += [f"q{value}_{net}" for net in STORAGE for value in (0, 1)]
    found = run(deck(corner), tmp_path / corner, expect=expect)

    print(f"\n{corner}: vdd {vdd} V, temp {CORNERS[corner][1]} C")
    for name in expect:
        value = found[name]
        shown = f"{value * 1e12:.1f} ps" if name.startswith(("dq", "gq")) else f"{value:.4f} V"
        print(f"  {name} = {shown}")

    for name in ("dq_rise", "dq_fall", "gq_fall"):
        assert 0 < found[name] < DELAY_LIMIT[corner], name

    assert found["q_follow_high"] > 0.9 * vdd
    assert found["q_follow_low"] < 0.1 * vdd
    assert found["q_held_high"] > 0.9 * vdd
    assert found["q_held_low"] < 0.1 * vdd

    for net, level in HELD_HIGH.items():
        high, low = found[f"q1_{net}"], found[f"q0_{net}"]
        if level:
            assert high > 0.9 * vdd and low < 0.1 * vdd, net
        else:
            assert high < 0.1 * vdd and low > 0.9 * vdd, net

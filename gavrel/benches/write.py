"""Write check: the input writes both values through every transfer gate within one transparent phase."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gavrel.spice import models, run

from . import LOAD, SLEW, BenchError, Point, level, ordered, points, sweep

EDGE = 1e-9
# half the period of the HiPeR paper's 500 MHz clock
PHASE = 1e-9
# latched time before the state is read
HOLD = 2e-9
STEP = 2e-12
BAND = 0.1
VALUES = {"rise": 1, "fall": 0}


@dataclass
class Write:
    """One value written at one point: the slowest settling written net, and what went wrong."""
    point: Point
    value: str
    settle: dict[str, float] = field(default_factory=dict)
    faults: list[str] = field(default_factory=list)

    @property
    def written(self) -> bool:
        return not self.faults

    @property
    def slowest(self) -> tuple[str, float]:
        return max(self.settle.items(), key=lambda item: item[1])


def table_name(supply: str, temperature: str) -> str:
    return f"write_{supply}_{temperature}.txt"


def vectors(cell) -> list[str]:
    names = []
    for value in VALUES:
        names += [f"v(d_{value})", f"v(q_{value})"]
        names += [f"v(x{value}.{net})" for net in cell.family.STORAGE]
    return names


def deck(netlist: str, cell, process: str) -> str:
    close = EDGE + PHASE
    lines = [f"* write check of {cell.name} at {process}", models(process), netlist.rstrip(),
             ".param vdd=1.2", "vdd vdd 0 {vdd}",
             f"vg gate_n 0 pwl(0 0 {close:g} 0 {close + SLEW:g} {{vdd}})",
             f"vd_rise d_rise 0 pwl(0 0 {EDGE:g} 0 {EDGE + SLEW:g} {{vdd}})",
             f"vd_fall d_fall 0 pwl(0 {{vdd}} {EDGE:g} {{vdd}} {EDGE + SLEW:g} 0)"]
    for value in VALUES:
        ports = {"Q": f"q_{value}", "D": f"d_{value}", "GATE_N": "gate_n", "VDD": "vdd", "VSS": "0"}
        lines += [f"x{value} {' '.join(ports[port] for port in cell.family.PORTS)} {cell.name}",
                  f"cq_{value} q_{value} 0 {LOAD:g}"]

    body = [f"tran {STEP:g} {close + HOLD:g}",
            "wrdata write_{$supply}_{$celsius}.txt " + f"{' '.join(vectors(cell))}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", *sweep(body), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_table(path) -> dict[str, np.ndarray]:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"write: cannot read {path} ({error.strerror})") from None
    lines = text.splitlines()
    if len(lines) < 3:
        raise BenchError(f"write: {path} holds no waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise BenchError(f"write: {path} line {number} has {len(words)} values for {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"write: {path} line {number} does not parse") from None
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise BenchError(f"write: {path} holds values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossing(time, wave, level, rising):
    beyond = wave > level if rising else wave < level
    if not beyond.any():
        return None
    index = int(np.argmax(beyond))
    if index == 0:
        return time[0]
    return time[index - 1] + (level - wave[index - 1]) * (time[index] - time[index - 1]) / (wave[index] - wave[index - 1])


def settle_time(time, wave, target, band, start, end):
    """When wave last entered the band around target before end, or None if it is outside at end."""
    inside = np.abs(wave - target) <= band
    if abs(np.interp(end, time, wave) - target) > band:
        return None
    window = np.nonzero((time >= start) & (time <= end))[0]
    outside = window[~inside[window]]
    if len(outside) == 0:
        return start
    index = outside[-1]
    return time[index] + (time[index + 1] - time[index]) * (
        (abs(wave[index] - target) - band) / (abs(wave[index] - target) - abs(wave[index + 1] - target)))


def level_of(cell, net: str, q: int) -> int:
    return level(cell.family.STATE, net, q)


def judge(table: dict[str, np.ndarray], cell, point: Point, value: str) -> Write:
    vdd = point.vdd
    band = BAND * vdd
    high = VALUES[value]
    time = table.get("time")
    wanted = [f"v(d_{value})", f"v(q_{value})"] + [f"v(x{value}.{net})" for net in cell.family.STORAGE]
    missing = [name for name in wanted if name not in table]
    if time is None or missing:
        raise BenchError(f"write: the waveform of {point} lacks {', '.join(missing) or 'time'}")
    if time[-1] < EDGE + PHASE + HOLD * 0.99:
        raise BenchError(f"write: the waveform of {point} ends at {time[-1]:.3g} s, before the state is read")

    result = Write(point, value)
    start = crossing(time, table[f"v(d_{value})"], vdd / 2, rising=bool(high))
    if start is None:
        raise BenchError(f"write: D never moves at {point}")

    # a net that already holds the new level before D moves was never written
    for net in cell.family.WRITTEN:
        level = np.interp(EDGE, time, table[f"v(x{value}.{net})"])
        if abs(level - vdd * level_of(cell, net, 1 - high)) > band:
            result.faults.append(f"{net} at {level:.3f} V before D moves")

    # each written net within the band of its new level before the latch closes
    close = EDGE + PHASE
    for net in cell.family.WRITTEN:
        target = vdd * level_of(cell, net, high)
        settled = settle_time(time, table[f"v(x{value}.{net})"], target, band, start, close)
        if settled is None:
            level = np.interp(close, time, table[f"v(x{value}.{net})"])
            result.faults.append(f"{net} at {level:.3f} V when the latch closes")
        else:
            result.settle[net] = settled - start

    # every storage net and Q at the new state once latched
    final = {"Q": table[f"v(q_{value})"][-1]}
    final.update({net: table[f"v(x{value}.{net})"][-1] for net in cell.family.STORAGE})
    for net, level in final.items():
        target = vdd * (high if net == "Q" else level_of(cell, net, high))
        if abs(level - target) > band:
            result.faults.append(f"{net} latched at {level:.3f} V")
    return result


def measure(netlist: str, cell, process: str, folder) -> list[Write]:
    folder = Path(folder)
    run(deck(netlist, cell, process), folder)
    results = []
    for point in points((process,)):
        table = load_table(folder / table_name(point.supply, point.temperature))
        results += [judge(table, cell, point, value) for value in VALUES]
    return results


def slowest(results: list[Write]) -> Write:
    written = [result for result in results if result.written]
    if not written:
        raise BenchError("write: no value was written at any point")
    return max(written, key=lambda result: result.slowest[1])


def failing_points(results: list[Write]) -> list[Point]:
    """Points at which either value is not written."""
    return ordered(result.point for result in results if not result.written)

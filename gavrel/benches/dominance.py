"""DC dominance of MN3 over MP3 and of MP4 over MN4, with qint held and int2 forced to the wrong value."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from gavrel.spice import models, run

from . import BenchError, Point, ordered, points, sweep

# net: devices that fight over it, qint held, int2 forced, and whether the net must stay low
CASES = {
    "int1a": (("MN3", "MP3"), 1, 0, True),
    "int1b": (("MP4", "MN4"), 0, 1, False),
}
LEVEL = re.compile(r"^level (int1a|int1b) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")
# a held or forced net further than this from its source's level means the source does not reach it
FORCED = 1e-3


@dataclass(frozen=True)
class Level:
    net: str
    point: Point
    fraction: float

    def holds(self, share: float) -> bool:
        return self.fraction < share if CASES[self.net][3] else self.fraction > 1 - share

    def margin(self, share: float) -> float:
        """Distance from the limit toward holding, as a fraction of vdd."""
        return share - self.fraction if CASES[self.net][3] else self.fraction - (1 - share)


def applies(cell) -> bool:
    names = {device.name for device in cell.devices}
    return all(name in names for pair, *_ in CASES.values() for name in pair)


def deck(netlist: str, cell, process: str) -> str:
    ports = {"D": "d", "GATE_N": "gate_n", "VDD": "vdd", "VSS": "0"}
    lines = [f"* dominance of {cell.name} at {process}", models(process), netlist.rstrip(),
             ".param vdd=1.2", "vdd vdd 0 {vdd}", "vd d 0 0", "vg gate_n 0 {vdd}"]

    # one copy of the cell for each net, latching, its qint and int2 held by sources
    for net, (_, qint, int2, _) in CASES.items():
        wiring = " ".join(ports.get(port, f"q_{net}") for port in cell.family.PORTS)
        lines += [f"x{net} {wiring} {cell.name}",
                  f"vq_{net} x{net}.qint 0 {{vdd*{qint}}}",
                  f"vw_{net} x{net}.int2 0 {{vdd*{int2}}}"]

    body = ["op"]
    for net in CASES:
        body += [f"let found = v(x{net}.{net})", f"let held = v(x{net}.qint)", f"let forced = v(x{net}.int2)",
                 f'echo "level {net} $supply $celsius $&found $&held $&forced"']
    lines += [".control", *sweep(body), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log: str, process: str) -> list[Level]:
    found = {}
    for line in log.splitlines():
        if not line.startswith("level "):
            continue
        match = LEVEL.match(line)
        if not match:
            raise BenchError(f"dominance: unparsed line {line.strip()!r}")
        net, supply, temperature, *texts = match.groups()
        point = Point(process, supply, temperature)
        try:
            value, held, forced = (float(text) for text in texts)
        except ValueError:
            raise BenchError(f"dominance: unparsed level of {net} at {point} ({line.strip()!r})") from None
        if not all(math.isfinite(number) for number in (value, held, forced)):
            raise BenchError(f"dominance: a level of {net} at {point} is not finite ({line.strip()!r})")
        _, qint, int2, _ = CASES[net]
        for name, level, wanted in (("qint", held, qint), ("int2", forced, int2)):
            if abs(level - wanted * point.vdd) > FORCED:
                raise BenchError(f"dominance: {name} of the {net} copy is at {level:.4f} V, not at its source's "
                                 f"{wanted * point.vdd:g} V, at {point}")
        if (net, point) in found:
            raise BenchError(f"dominance: two levels of {net} at {point}")
        found[(net, point)] = Level(net, point, value / point.vdd)

    missing = [f"{net} at {point}" for point in points((process,)) for net in CASES if (net, point) not in found]
    if missing:
        raise BenchError(f"dominance: no level for {', '.join(missing)}")
    return [found[(net, point)] for point in points((process,)) for net in CASES]


def measure(netlist: str, cell, process: str, folder) -> list[Level]:
    if not applies(cell):
        raise BenchError(f"dominance: {cell.name} has no MN3, MP3, MP4 and MN4")
    run(deck(netlist, cell, process), folder)
    return parse((Path(folder) / "ngspice.log").read_text(), process)


def worst(levels: list[Level], net: str) -> Level:
    """The point nearest to losing: the highest int1a, or the lowest int1b."""
    chosen = [level for level in levels if level.net == net]
    if not chosen:
        raise BenchError(f"dominance: no level of {net}")
    low = CASES[net][3]
    return max(chosen, key=lambda level: level.fraction if low else -level.fraction)


def least_margin(levels: list[Level], share: float) -> Level:
    """The level nearest to its limit, of either net; on equal margins the first."""
    if not levels:
        raise BenchError("dominance: no level")
    return min(levels, key=lambda level: level.margin(share))


def failing_points(levels: list[Level], share: float) -> list[Point]:
    return ordered(level.point for level in levels if not level.holds(share))

"""DC dominance of MN3 over MP3 and of MP4 over MN4, with qint held and int2 forced to the wrong value."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from gavrel.spice import models, run

from . import BenchError, Point, points, sweep

# net: devices that fight over it, qint held, int2 forced, and whether the net must stay low
CASES = {
    "int1a": (("MN3", "MP3"), 1, 0, True),
    "int1b": (("MP4", "MN4"), 0, 1, False),
}
LEVEL = re.compile(r"^level (int1a|int1b) (\S+) (\S+) (\S+)\s*$")


@dataclass(frozen=True)
class Level:
    net: str
    point: Point
    fraction: float

    def holds(self, share: float) -> bool:
        return self.fraction < share if CASES[self.net][3] else self.fraction > 1 - share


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
        body += [f"let found = v(x{net}.{net})", f'echo "level {net} $supply $celsius $&found"']
    lines += [".control", *sweep(body), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log: str, process: str) -> list[Level]:
    found = {}
    for line in log.splitlines():
        match = LEVEL.match(line)
        if not match:
            continue
        net, supply, temperature, text = match.groups()
        point = Point(process, supply, temperature)
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"dominance: unparsed level {text!r} of {net} at {point}") from None
        if not math.isfinite(value):
            raise BenchError(f"dominance: level {text!r} of {net} at {point} is not finite")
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

"""Gavrel's own benches, run on a cell's netlist at the process, supply and temperature points below."""

import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gavrel.spice import CORNERS

SUPPLIES = ("1.08", "1.2", "1.32")
TEMPERATURES = ("-40", "25", "125")
LIMITS = Path("signoff/gavrel.limits.toml")

# edges of the drive sources, and the load on Q, in every bench
SLEW = 20e-12
LOAD = 2e-15


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    process: str
    supply: str
    temperature: str

    @property
    def vdd(self) -> float:
        return float(self.supply)

    def __str__(self):
        return f"{self.process} {self.supply} V {self.temperature} C"


# the model corners that a bench sweeps at each sign-off corner, so that each of the 45 points runs once
SWEPT = {"tt": ("tt", "ff", "fs"), "ss": ("ss", "sf")}


def swept(process: str) -> tuple[str, ...]:
    if process not in SWEPT:
        raise BenchError(f"no model corners are swept at the sign-off corner {process!r} (known: {', '.join(SWEPT)})")
    return SWEPT[process]


def ordered(found) -> list[Point]:
    """Points without repeats, by process, supply and temperature."""
    return sorted(set(found), key=lambda point: (point.process, float(point.supply), float(point.temperature)))


def level(state: dict, net: str, stored: int) -> int:
    """The level of a storage net while Q holds `stored`; a family's STATE gives the levels while Q = 1."""
    if net not in state:
        raise BenchError(f"the family's state has no level for {net}")
    return state[net] if stored else 1 - state[net]


def wrong_side(value: float, expected: int, vdd: float) -> bool:
    """A node meant to be at `expected` (0 or 1) is across half of vdd from it."""
    return value < vdd / 2 if expected else value > vdd / 2


def points(processes=CORNERS) -> tuple[Point, ...]:
    return tuple(Point(*values) for values in itertools.product(processes, SUPPLIES, TEMPERATURES))


def sweep(body: list[str]) -> list[str]:
    """Control lines that run body at every supply and temperature of one model corner."""
    lines = [f"foreach supply {' '.join(SUPPLIES)}", f"  foreach celsius {' '.join(TEMPERATURES)}",
             "    alterparam vdd = $supply", "    reset", "    option temp = $celsius"]
    lines += [f"    {line}" for line in body]
    return lines + ["  end", "end"]


def _sign_off_corners(limits) -> list[dict]:
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"cannot read the specification {path} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"specification {path} is not valid TOML ({error})") from None
    corners = data.get("corner", [])
    if not corners or any(not isinstance(corner.get("name"), str) for corner in corners):
        raise BenchError(f"specification {path}: no named sign-off corners")
    return corners


def corner_names(limits=LIMITS) -> tuple[str, ...]:
    return tuple(corner["name"] for corner in _sign_off_corners(limits))


def corner_parameter(name: str, limits=LIMITS) -> float:
    """A hit parameter of the specification, which must be the same at every sign-off corner."""
    path = Path(limits)
    values = set()
    for corner in _sign_off_corners(limits):
        value = corner.get("params", {}).get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise BenchError(f"specification {path}: corner {corner.get('name', '?')} has no number {name}")
        values.add(float(value))
    if len(values) != 1:
        raise BenchError(f"specification {path}: {name} is {'missing' if not values else 'not the same at every corner'}")
    return values.pop()

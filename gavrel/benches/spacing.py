"""Node pairs: the least distance between the source and drain diffusions of two storage nets on the drawn layout,
and the double hit of both nets at q_max."""

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from gavrel.spice import run

from . import BenchError, level, wrong_side
from . import hits
from .hits import Case, Clock

DIRECTION = {1: "down", 0: "up"}
KIND = {"down": "n", "up": "p"}
PAIR = re.compile(r"^pair (\d+) (\d+) (\S+) (\S+)\s*$")

# the layers of the net trace, and the pairs that touch
LAYERS = {"activ": "Activ.drawing", "poly": "GatPoly.drawing", "cont": "Cont.drawing", "m1": "Metal1.drawing",
          "m1_text": "Metal1.text", "via1": "Via1.drawing", "m2": "Metal2.drawing",
          "boundary": "prBoundary.boundary"}
JOINS = (("sd", "cont"), ("poly", "cont"), ("cont", "m1"), ("m1", "via1"), ("via1", "m2"))


@dataclass(frozen=True)
class Gap:
    """The least edge-to-edge distance between two nets' diffusions, and the boxes of the two shapes, in um."""
    first: str
    second: str
    um: float
    first_box: tuple
    second_box: tuple

    @property
    def pair(self):
        return self.first, self.second


@dataclass
class Report:
    gaps: dict
    width_um: float
    coupling: dict
    outcomes: dict = field(default_factory=dict)
    skipped: dict = field(default_factory=dict)


# geometry

def _segment_distance(a, b) -> float:
    """Distance between two segments that do not cross, from each end point to the other segment."""
    def to_segment(point, edge):
        (x1, y1), (x2, y2) = edge
        dx, dy = x2 - x1, y2 - y1
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - x1) * dx + (point[1] - y1) * dy) / length))
        return math.hypot(point[0] - x1 - t * dx, point[1] - y1 - t * dy)
    return min(to_segment(a[0], b), to_segment(a[1], b), to_segment(b[0], a), to_segment(b[1], a))


def polygon_distance(first: db.Polygon, second: db.Polygon) -> float:
    """Edge-to-edge distance of two polygons in database units, 0 where they touch or overlap."""
    if db.Region(first).interacting(db.Region(second)).count():
        return 0.0
    edges = [[((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)) for edge in polygon.each_edge()]
             for polygon in (first, second)]
    return min(_segment_distance(a, b) for a in edges[0] for b in edges[1])


def diffusions(gds, cell: str, layers, nets) -> tuple[dict[str, list[db.Polygon]], float, float]:
    """The source and drain diffusions (Activ outside GatPoly) of each named net, traced through Cont, Metal1, Via1
    and Metal2 and named by the Metal1 labels; the database unit; and the cell's width in um."""
    path = Path(gds)
    if not path.is_file():
        raise BenchError(f"spacing: no layout {path}")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(cell):
        raise BenchError(f"spacing: {path} has no cell {cell}")
    top = layout.cell(cell)
    trace = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    index = {name: layout.layer(*layers[layer]) for name, layer in LAYERS.items()}
    found = {name: trace.make_polygon_layer(index[name], name)
             for name in ("activ", "poly", "cont", "m1", "via1", "m2")}
    found["sd"] = found["activ"] - found["poly"]
    trace.register(found["sd"], "sd")
    labels = trace.make_text_layer(index["m1_text"], "m1_text")
    for name in ("sd", "poly", "cont", "m1", "via1", "m2"):
        trace.connect(found[name])
    for first, second in JOINS:
        trace.connect(found[first], found[second])
    trace.connect(found["m1"], labels)
    trace.extract_netlist()

    circuit = trace.netlist().circuit_by_name(cell)
    named = {}
    for net in circuit.each_net():
        if net.name in named:
            raise BenchError(f"spacing: two nets of {cell} are labelled {net.name}")
        if net.name:
            named[net.name] = net
    missing = [name for name in nets if name not in named]
    if missing:
        raise BenchError(f"spacing: no net labelled {', '.join(missing)} in {path}")
    shapes = {name: list(trace.shapes_of_net(named[name], found["sd"], True).each()) for name in nets}
    bare = [name for name, polygons in shapes.items() if not polygons]
    if bare:
        raise BenchError(f"spacing: {', '.join(bare)} of {cell} touch no source or drain diffusion")

    boundary = db.Region(top.begin_shapes_rec(index["boundary"]))
    if boundary.is_empty():
        raise BenchError(f"spacing: {cell} has no prBoundary")
    return shapes, layout.dbu, boundary.bbox().width() * layout.dbu


def gaps(shapes: dict, dbu: float) -> dict[tuple[str, str], Gap]:
    found = {}
    for first, second in itertools.combinations(shapes, 2):
        best = min(((polygon_distance(a, b), a, b) for a in shapes[first] for b in shapes[second]),
                   key=lambda item: item[0])
        distance, a, b = best
        boxes = [tuple(round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
                 for box in (a.bbox(), b.bbox())]
        found[(first, second)] = Gap(first, second, round(distance * dbu, 4), *boxes)
    return found


def coupling(text: str, cell: str, pairs) -> dict[tuple[str, str], float]:
    """The capacitance between the two nets of each pair in the extracted netlist."""
    capacitors = hits.capacitors(text, cell)
    return {pair: sum(farads for nets, farads in capacitors if set(nets) == set(pair)) for pair in pairs}


# double hits

def pair_cases(storage, state: dict, diffusions_of: dict, stored: int) -> tuple[list[Case], dict[str, str]]:
    """Each storage net hit toward the rail opposite its level while Q holds `stored`, where a diffusion of that kind
    is on it, and the nets that cannot be moved so, with the reason."""
    found, skipped = [], {}
    for net in storage:
        direction = DIRECTION[level(state, net, stored)]
        if direction in diffusions_of.get(net, ()):
            found.append(Case(net, direction, stored))
        else:
            skipped[net] = f"no {KIND[direction]} diffusion to pull it {direction}"
    return found, skipped


def pair_control(pairs, stored: int, charge: float) -> list[str]:
    """Both hits of each pair of case indices at once."""
    lines = []
    for first, second in pairs:
        lines += [f"alterparam charge{first} = {charge:g}", f"alterparam charge{second} = {charge:g}", "reset",
                  *hits.observe(stored, False), f'echo "pair {first} {second} $&q_far $&q_end"',
                  f"alterparam charge{first} = 0", f"alterparam charge{second} = 0"]
    return lines


def parse_pairs(log: str, pairs) -> dict[tuple[int, int], tuple[float, float]]:
    found = {}
    for line in log.splitlines():
        if not line.startswith("pair "):
            continue
        match = PAIR.match(line)
        if not match:
            raise BenchError(f"spacing: unparsed line {line.strip()!r}")
        key = (int(match.group(1)), int(match.group(2)))
        if key not in pairs:
            raise BenchError(f"spacing: result for the pair {key}, which the run does not have")
        if key in found:
            raise BenchError(f"spacing: two results for the pair {key}")
        try:
            values = (float(match.group(3)), float(match.group(4)))
        except ValueError:
            raise BenchError(f"spacing: unparsed line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"spacing: line {line.strip()!r} is not finite")
        found[key] = values
    missing = [key for key in pairs if key not in found]
    if missing:
        raise BenchError(f"spacing: no result for the pairs {missing}")
    return found


def upset(q_end: float, stored: int, vdd: float) -> bool:
    return wrong_side(q_end, stored, vdd)


def critical(report: Report, vdd: float) -> list[tuple[str, str]]:
    """Pairs whose double hit leaves Q wrong at the end of the watch, at either stored value."""
    return [pair for pair in report.gaps if any(upset(q_end, stored, vdd) for (name, stored), (_, q_end)
                                                in report.outcomes.items() if name == pair)]


def least_critical(report: Report, vdd: float) -> Gap | None:
    """The closest critical pair; on equal spacings the first in pair order."""
    found = [report.gaps[pair] for pair in critical(report, vdd)]
    return min(found, key=lambda gap: gap.um) if found else None


def measure(header, netlist, gds, cell: str, storage, state: dict, layers, vdd: float, tau_collect: float,
            tau_track: float, q_max: float, folder, clock: Clock = Clock()) -> Report:
    folder = Path(folder)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"spacing: cannot read the netlist {netlist} ({error.strerror})") from None
    shapes, dbu, width = diffusions(gds, cell, layers, storage)
    report = Report(gaps(shapes, dbu), width, {})
    report.coupling = coupling(text, cell, report.gaps)
    ports = hits.subckt(text, cell)[0]
    found = hits.directions(text, cell)

    for stored in (0, 1):
        mine, skipped = pair_cases(storage, state, found, stored)
        for net, reason in skipped.items():
            report.skipped[(net, stored)] = reason
        index = {case.net: number for number, case in enumerate(mine)}
        pairs = [pair for pair in report.gaps if pair[0] in index and pair[1] in index]
        if not pairs:
            continue
        keys = [(index[first], index[second]) for first, second in pairs]
        run(hits.deck(header, netlist, cell, ports, stored, mine, vdd, tau_collect, tau_track,
                      pair_control(keys, stored, q_max), clock), folder / f"pairs_{stored}")
        results = parse_pairs((folder / f"pairs_{stored}" / "ngspice.log").read_text(), keys)
        for pair, key in zip(pairs, keys):
            report.outcomes[(pair, stored)] = results[key]
    if not report.outcomes:
        raise BenchError(f"spacing: no pair of {cell} could be hit")
    return report

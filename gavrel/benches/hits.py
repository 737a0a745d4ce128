"""Single-node hits on a held latch: the HiPeR paper's double exponential on each net, in each direction that
its diffusions allow, with D opposite to the stored value."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from gavrel.circuits import KINDS
from gavrel.spice import run

from . import LOAD, SLEW, BenchError

MODELS = {model: kind for kind, (model, _) in KINDS.items()}
SUPPLIES = tuple(bulk for _, bulk in KINDS.values())
# an n+ diffusion collects electrons and pulls its net down, a p+ diffusion in the NWell collects holes
DIRECTIONS = {"n": "down", "p": "up"}

LATCH = 1e-9
D_FLIP = 1.5e-9
HIT = 2e-9
OBSERVE = 20e-9
FINE = 5e-12
FINE_SPAN = 2e-9
COARSE = 200e-12
# the bisection stops at 2% or 0.2 fC, whichever is larger
RELATIVE = 0.02
ABSOLUTE = 0.2e-15

RESULT = re.compile(r"^hit (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")
BOUND = re.compile(r"^bound (\d+) (\S+) (\S+)\s*$")


@dataclass(frozen=True)
class Case:
    net: str
    direction: str
    stored: int

    @property
    def name(self):
        return f"{self.net} {self.direction}, Q = {self.stored}"


@dataclass
class Outcome:
    """A case at one charge: the far excursion of Q after the hit, Q at the end, and int1a and int1b at the end."""
    case: Case
    charge: float
    q_extreme: float
    q_end: float
    int1a: float
    int1b: float

    def disturbed(self, vdd):
        return self.q_extreme < vdd / 2 if self.case.stored else self.q_extreme > vdd / 2

    def upset(self, vdd):
        return self.q_end < vdd / 2 if self.case.stored else self.q_end > vdd / 2


@dataclass
class Report:
    cases: list
    outcomes: dict = field(default_factory=dict)
    critical: dict = field(default_factory=dict)
    above: dict = field(default_factory=dict)


# the extracted netlist

def subckt(text: str, cell: str) -> tuple[list[str], list[list[str]]]:
    """Ports and device lines (continuations joined) of one subckt."""
    ports, devices, _ = read_subckt(text, cell)
    return ports, devices


def read_subckt(text: str, cell: str) -> tuple[list[str], list[list[str]], list[list[str]]]:
    """Ports, device lines and capacitor and resistor lines (continuations joined) of one subckt."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, devices, passives, inside = None, [], [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, devices, passives
        elif inside and words[0][0] in "Xx":
            devices.append(words)
        elif inside and words[0][0] in "CcRr":
            if len(words) < 4:
                raise BenchError(f"hits: line {words[0]} of {cell} has no two nets and a value")
            passives.append(words)
        elif inside:
            raise BenchError(f"hits: line {words[0]} of {cell} is of a kind the bench does not read")
    if ports is None:
        raise BenchError(f"hits: no subckt {cell} in the netlist")
    raise BenchError(f"hits: subckt {cell} has no .ends")


SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def capacitors(text: str, cell: str) -> list[tuple[tuple[str, str], float]]:
    """Each capacitor of the subckt: its two nets and its value in farads."""
    found = []
    for words in read_subckt(text, cell)[2]:
        if words[0][0] not in "Cc":
            continue
        match = SPICE_NUMBER.match(words[3])
        if not match:
            raise BenchError(f"capacitor {words[0]} of {cell} has the value {words[3]!r}")
        found.append(((words[1], words[2]), float(match.group(1)) * SCALES[(match.group(2) or "").lower()]))
    return found


def directions(text: str, cell: str) -> dict[str, tuple[str, ...]]:
    """Each net's hit directions, from the kinds of diffusion on it (drains and sources of the devices)."""
    _, devices = subckt(text, cell)
    if not devices:
        raise BenchError(f"hits: subckt {cell} has no transistor")
    kinds = {}
    for words in devices:
        model = next((word for word in words[1:] if word in MODELS), None)
        if model is None:
            raise BenchError(f"hits: device {words[0]} of {cell} is of no known model")
        index = words.index(model)
        if index != 5:
            raise BenchError(f"hits: device {words[0]} of {cell} does not have four terminals")
        drain, _, source, _ = words[1:5]
        for net in (drain, source):
            kinds.setdefault(net, set()).add(MODELS[model])
    return {net: tuple(DIRECTIONS[kind] for kind in ("n", "p") if kind in found) for net, found in kinds.items()}


def cases(text: str, cell: str, inputs) -> list[Case]:
    found = directions(text, cell)
    hit = [net for net in sorted(found) if net not in SUPPLIES and net not in inputs]
    return [Case(net, direction, stored) for stored in (0, 1) for net in hit for direction in found[net]]


# decks

@dataclass(frozen=True)
class Clock:
    """The clock pin and its level while the latch holds (GATE_N high, or the kit's GATE low)."""
    pin: str = "GATE_N"
    holds: int = 1


def top_nets(cell: str, ports, clock: Clock = Clock()) -> dict[str, str]:
    """The bench's net on each port of a latch."""
    wiring = {"Q": "q", "D": "d", clock.pin: "gate", "VDD": "vdd", "VSS": "vss"}
    missing = [port for port in ports if port not in wiring]
    if missing:
        raise BenchError(f"{cell} has ports the benches do not drive: {', '.join(missing)}")
    return wiring


def deck(header: str, netlist: str, cell: str, ports, stored: int, cases_here: list[Case], vdd: float,
         tau_collect: float, tau_track: float, control: list[str], clock: Clock = Clock()) -> str:
    wiring = top_nets(cell, ports, clock)
    high, low = vdd * stored, vdd * (1 - stored)
    opened, held = vdd * (1 - clock.holds), vdd * clock.holds
    lines = [f"* hits of {cell}, Q held at {stored}", f".include {header}", f".include {netlist}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
             f"vgate gate 0 pwl(0 {opened:g} {LATCH:g} {opened:g} {LATCH + SLEW:g} {held:g})",
             f"vd d 0 pwl(0 {high:g} {D_FLIP:g} {high:g} {D_FLIP + SLEW:g} {low:g})",
             f"xdut {' '.join(wiring[port] for port in ports)} {cell}",
             f"cq q vss {LOAD:g}"]

    # one source a case, each at zero charge until the control loop sets it
    for index, case in enumerate(cases_here):
        net = f"xdut.{case.net}" if case.net not in wiring else wiring[case.net]
        pins = f"{net} vss" if case.direction == "down" else f"vdd {net}"
        lines += [f".param charge{index}=0",
                  f"ihit{index} {pins} exp(0 {{charge{index}/{tau_collect - tau_track:g}}} {HIT:g} {tau_track:g} "
                  f"{HIT:g} {tau_collect:g})"]

    # breakpoints every 5 ps for 2 ns after the hit
    periods = round(FINE_SPAN / (4 * FINE))
    lines += [f"vwindow window 0 pulse(0 0 {HIT:g} {FINE:g} {FINE:g} {FINE:g} {4 * FINE:g} {periods})",
              "rwindow window 0 1k"]
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def observe(stored: int, int1: bool) -> list[str]:
    end = HIT + OBSERVE
    far = "min" if stored else "max"
    lines = [f"tran {FINE:g} {end:g} 0 {COARSE:g}",
             f"meas tran q_far {far} v(q) from={HIT:g} to={end:g}",
             f"meas tran q_end find v(q) at={end:g}"]
    if int1:
        lines += [f"meas tran i1a find v(xdut.int1a) at={end:g}", f"meas tran i1b find v(xdut.int1b) at={end:g}"]
    else:
        lines += ["let i1a = 0", "let i1b = 0"]
    return lines


def classify_control(indices, stored: int, charge: float, int1: bool) -> list[str]:
    lines = []
    for index in indices:
        lines += [f"alterparam charge{index} = {charge:g}", "reset", *observe(stored, int1),
                  f'echo "hit {index} {charge:g} $&q_far $&q_end $&i1a $&i1b"',
                  f"alterparam charge{index} = 0"]
    return lines


def bisection(index: int, low: float, high: float, measures: list[str], condition: str) -> list[str]:
    """Least charge on one case after which `condition` holds, between a charge where it does not and one where it
    does, to RELATIVE or ABSOLUTE, whichever is larger."""
    tolerance = [f"let tol = {RELATIVE:g} * hi", f"if tol < {ABSOLUTE:g}", f"let tol = {ABSOLUTE:g}", "end"]
    return [f"let lo = {low:g}", f"let hi = {high:g}", *tolerance,
            "while hi - lo > tol",
            "let mid = (lo + hi) / 2",
            f"alterparam charge{index} = $&mid", "reset", *measures,
            f"if {condition}", "let hi = mid", "else", "let lo = mid", "end",
            *tolerance,
            "end",
            f"alterparam charge{index} = 0",
            f'echo "bound {index} $&lo $&hi"']


def bisect_control(index: int, stored: int, vdd: float, low: float, high: float) -> list[str]:
    """Least charge on one case that takes Q across half of vdd, between a charge that does not and one that does."""
    crossed = "q_far < half" if stored else "q_far > half"
    return [f"let half = {vdd / 2:g}", *bisection(index, low, high, observe(stored, False), crossed)]


# parsing

def parse_results(log: str, cases_here: list[Case], indices=None) -> dict[Case, Outcome]:
    """Results of the cases at the given indices of the deck (every case by default)."""
    indices = range(len(cases_here)) if indices is None else indices
    wanted = [cases_here[index] for index in indices]
    found = {}
    for line in log.splitlines():
        match = RESULT.match(line)
        if not match:
            continue
        index = int(match.group(1))
        if index not in indices:
            raise BenchError(f"hits: result for case {index}, which the run does not have")
        try:
            values = [float(text) for text in match.groups()[1:]]
        except ValueError:
            raise BenchError(f"hits: unparsed result line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"hits: result line {line.strip()!r} is not finite")
        case = cases_here[index]
        if case in found:
            raise BenchError(f"hits: two results for {case.name}")
        found[case] = Outcome(case, *values)
    missing = [case.name for case in wanted if case not in found]
    if missing:
        raise BenchError(f"hits: no result for {', '.join(missing)}")
    return found


def parse_bound(log: str, index: int) -> float:
    bounds = [match for match in map(BOUND.match, log.splitlines()) if match and int(match.group(1)) == index]
    if len(bounds) != 1:
        raise BenchError(f"hits: {len(bounds)} bisection results for case {index}")
    try:
        low, high = float(bounds[0].group(2)), float(bounds[0].group(3))
    except ValueError:
        raise BenchError(f"hits: unparsed bisection result {bounds[0].group(0)!r}") from None
    if not (math.isfinite(low) and math.isfinite(high)) or high < low:
        raise BenchError(f"hits: bisection result {bounds[0].group(0)!r} is not an interval")
    return high


# figures

def least(critical: dict[Case, float]) -> tuple[Case, float] | None:
    """The case of least critical charge; on equal charges the first in case order."""
    if not critical:
        return None
    return min(critical.items(), key=lambda item: item[1])


def int1_lost(outcomes: dict[Case, Outcome], vdd: float, share: float) -> list[Case]:
    """int2 and int3 hits after which int1a ends above its limit (qint = 1, so Q = 0) or int1b below its own (Q = 1)."""
    lost = []
    for case, outcome in outcomes.items():
        if case.net not in ("int2", "int3"):
            continue
        if case.stored == 0 and outcome.int1a > share * vdd:
            lost.append(case)
        if case.stored == 1 and outcome.int1b < (1 - share) * vdd:
            lost.append(case)
    return lost


def figures(report: Report, vdd: float, q_max: float, share: float | None) -> dict[str, float]:
    outcomes = report.outcomes
    found = {"upsets": float(sum(outcome.upset(vdd) for outcome in outcomes.values()))}
    lowest = least(report.critical)
    found["qcrit_min_fc"] = (lowest[1] if lowest else q_max) * 1e15

    # each net's least charge where it was searched; a net that never disturbs Q up to q_max reports q_max
    nets = sorted({case.net for case in report.cases})
    for net in nets:
        mine = {case: charge for case, charge in report.critical.items() if case.net == net}
        disturbing = [case for case in report.cases if case.net == net and outcomes[case].disturbed(vdd)]
        if mine and all(case in mine for case in disturbing):
            found[f"qcrit_{net}_fc"] = min(mine.values()) * 1e15
        elif not disturbing:
            found[f"qcrit_{net}_fc"] = q_max * 1e15
    if share is not None:
        found["int1_lost"] = float(len(int1_lost(outcomes, vdd, share)))
    return found


def measure(header, netlist, cell: str, vdd: float, tau_collect: float, tau_track: float, q_max: float, folder,
            full=False, int1=False, clock: Clock = Clock()) -> Report:
    """Classify every case at q_max, then search the critical charge of the cases that disturb Q: all of them when
    full, otherwise only those that disturb Q at or below the least charge found so far. D and the clock are driven,
    so they are not hit."""
    folder = Path(folder)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"hits: cannot read the netlist {netlist} ({error.strerror})") from None
    ports = subckt(text, cell)[0]
    every = cases(text, cell, ("D", clock.pin))
    report = Report(every)

    for stored in (0, 1):
        mine = [case for case in every if case.stored == stored]
        control = classify_control(range(len(mine)), stored, q_max, int1)
        run(deck(header, netlist, cell, ports, stored, mine, vdd, tau_collect, tau_track, control, clock),
            folder / f"classify_{stored}")
        report.outcomes.update(parse_results((folder / f"classify_{stored}" / "ngspice.log").read_text(), mine))

    disturbing = [case for case in every if report.outcomes[case].disturbed(vdd)]
    bound = q_max
    for number, case in enumerate(disturbing):
        mine = [other for other in every if other.stored == case.stored]
        index = mine.index(case)
        high = q_max if full else bound
        if not full and high < q_max:
            # does the case disturb Q at the least charge so far?
            check = folder / f"check_{number}"
            run(deck(header, netlist, cell, ports, case.stored, mine, vdd, tau_collect, tau_track,
                     classify_control([index], case.stored, high, False), clock), check)
            outcome = parse_results((check / "ngspice.log").read_text(), mine, [index])[case]
            if not outcome.disturbed(vdd):
                report.above[case] = high
                continue
        search = folder / f"search_{number}"
        run(deck(header, netlist, cell, ports, case.stored, mine, vdd, tau_collect, tau_track,
                 bisect_control(index, case.stored, vdd, 0.0, high), clock), search)
        report.critical[case] = parse_bound((search / "ngspice.log").read_text(), index)
        bound = min(bound, report.critical[case])
    return report

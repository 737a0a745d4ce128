"""The held clock of a HiPeR-family latch: after a hit, is `qint` still driven, what least charge leaves int2 and int3
flipped with Q right, and for how long does Q keep its value on leakage alone (the HiPeR paper, Section 4)."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from gavrel.spice import run

from . import LOAD, BenchError, level, wrong_side
from . import hits
from .hits import COARSE, FINE, HIT, OBSERVE, Case, Clock

STORE = "qint"
LOOP = ("int2", "int3")

# the watch lasts this many times the time in which i_test moves a floating `qint` by half of vdd
WATCH_FACTOR = 3
WATCH_POINTS = 200
# the leakage stage runs to the window, counted from the hit, with the coarse largest step; each case that crosses
# runs again to REFINE_SPAN times its crossing with REFINE_POINTS steps, because the coarse step puts the crossing
# up to one step early (at ss, 907 ns against 963 ns with a 5 ns step, which takes nine times as long)
WINDOW = 100e-6
LEAK_STEP = 50e-9
REFINE_SPAN = 1.2
REFINE_POINTS = 1000
# the capacitance on `qint` is the imaginary part of its admittance at this frequency, in the held state
AC_FREQUENCY = 1e9
# the one-stage cross-check runs to this many two-stage float times after the hit, and must agree within the tolerance
CHECK_SPAN = 1.25
CHECK_PROCESS = "ss"
CHECK_TOLERANCE = 0.1

NUMBER = r"(\S+)"
END = re.compile(r"^end (\d+) (.+?)\s*$")
WATCHED = re.compile(rf"^watch (\d+) {NUMBER} {NUMBER} {NUMBER} {NUMBER}\s*$")
FLOATED = re.compile(rf"^float (\d+) {NUMBER} {NUMBER} {NUMBER}\s*$")
CAPACITANCE = re.compile(rf"^cap {NUMBER} {NUMBER}\s*$")
CHECKED = re.compile(rf"^check {NUMBER} {NUMBER}\s*$")


@dataclass
class End:
    """A case at one charge, at the end of the hit stage: every probed net's voltage, Q under the name Q."""
    case: Case
    charge: float
    nodes: dict

    def q_right(self, vdd: float) -> bool:
        return not wrong_side(self.nodes["Q"], self.case.stored, vdd)

    def loop_flipped(self, vdd: float, state: dict) -> bool:
        return all(wrong_side(self.nodes[net], level(state, net, self.case.stored), vdd) for net in LOOP)

    def floats(self, vdd: float, state: dict) -> bool:
        """The second loop flipped while Q is still right: `qint` is then held by its own charge alone."""
        return self.loop_flipped(vdd, state) and self.q_right(vdd)


@dataclass
class Watch:
    """The driven watch of a case: Q's far excursion and end, `qint`'s far excursion, and the run's last time."""
    case: Case
    q_far: float
    q_end: float
    store_far: float
    end_time: float

    def changed(self, vdd: float) -> bool:
        """Q crossed half of vdd at some time in the watch."""
        return wrong_side(self.q_far, self.case.stored, vdd)


@dataclass
class Report:
    cases: list
    ends: dict
    capacitance: dict
    wiring: float
    watch: float
    watched: dict = field(default_factory=dict)
    loop: dict = field(default_factory=dict)
    above: dict = field(default_factory=dict)
    floats: dict = field(default_factory=dict)
    coarse: dict = field(default_factory=dict)
    check: tuple | None = None


# the netlist

def probes(text: str, cell: str, clock: Clock = Clock()) -> list[tuple[str, str]]:
    """Every net of the cell that no source drives, with its vector: Q at the top level, the rest inside xdut."""
    ports, devices, passives = hits.read_subckt(text, cell)
    driven = {"D", clock.pin, "VDD", "VSS"}
    if "Q" not in ports or not driven <= set(ports):
        raise BenchError(f"gated: {cell} does not have the ports Q, D, {clock.pin}, VDD and VSS")
    inner = {net for words in devices for net in words[1:5]} | {net for words in passives for net in words[1:3]}
    found = [("Q", "q")] + [(net, f"xdut.{net}") for net in sorted(inner - set(ports))]
    missing = [net for net in (STORE, *LOOP) if net not in dict(found)]
    if missing:
        raise BenchError(f"gated: {cell} has no net {', '.join(missing)}")
    return found


def wiring(text: str, cell: str, net: str = STORE) -> float:
    """The capacitors on one net in the netlist (wiring only; the devices' own capacitance is not in them)."""
    return sum(farads for nets, farads in hits.capacitors(text, cell) if net in nets)


def held_cases(ends: dict, every: list[Case], directions: dict, vdd: float, state: dict) -> list[Case]:
    """Every hit on int2 and int3 in each direction that their diffusions allow, both stored values, and every other
    case whose hit at q_max leaves the second loop flipped with Q right, in the hit bench's case order."""
    always = {Case(net, direction, stored) for net in LOOP for direction in directions.get(net, ())
              for stored in (0, 1)}
    found = [case for case in every if case in always or ends[case].floats(vdd, state)]
    if not found:
        raise BenchError(f"gated: no held-clock case (no diffusion on {' or '.join(LOOP)}, and no hit flips the loop)")
    return found


def watch_length(capacitance: float, vdd: float, i_test: float, window: float = WINDOW) -> float:
    """At least WATCH_FACTOR times C vdd / (2 i_test), rounded up to a whole ns, and no longer than the window."""
    if not (capacitance > 0 and i_test > 0 and math.isfinite(capacitance)):
        raise BenchError(f"gated: no watch from C = {capacitance!r} F and i_test = {i_test!r} A")
    needed = WATCH_FACTOR * capacitance * vdd / (2 * i_test)
    length = math.ceil(needed * 1e9 - 1e-6) * 1e-9
    if length > window:
        raise BenchError(f"gated: the watch of {needed * 1e9:.0f} ns (C = {capacitance * 1e15:.2f} fF) is longer than "
                         f"the window of {window * 1e9:.0f} ns")
    return length


# decks

def _state_lines(ports, cell: str, stored: int, vdd: float, clock: Clock) -> list[str]:
    """Sources of the held latch: the clock at its holding level and D opposite to the stored value."""
    wiring_map = hits.top_nets(cell, ports, clock)
    return [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"vgate gate 0 {vdd * clock.holds:g}",
            f"vd d 0 {vdd * (1 - stored):g}", f"xdut {' '.join(wiring_map[port] for port in ports)} {cell}",
            f"cq q vss {LOAD:g}"]


def leak_deck(header, netlist, cell: str, ports, stored: int, found_probes, vdd: float, current: float,
              state: dict, control: list[str], clock: Clock = Clock()) -> str:
    """The held latch started from the voltages of the parameters ic0, ic1, ... (one a probe), with `current` drawn
    from `qint` against its value, and no hit source."""
    lines = [f"* held {cell}, Q = {stored}, {current:g} A against {STORE}", f".include {header}",
             f".include {netlist}", *_state_lines(ports, cell, stored, vdd, clock)]
    if current:
        pins = f"xdut.{STORE} vss" if level(state, STORE, stored) else f"vdd xdut.{STORE}"
        lines.append(f"itest {pins} dc {current:g}")
    lines += [f".param ic{index}=0" for index in range(len(found_probes))]
    lines += [f".ic v({vector})={{ic{index}}}" for index, (_, vector) in enumerate(found_probes)]
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def capacitance_deck(header, netlist, cell: str, ports, stored: int, vdd: float, state: dict,
                     clock: Clock = Clock()) -> str:
    """The held latch at its operating point, started near its stored levels, with a unit AC current into `qint`."""
    lines = [f"* capacitance on {STORE} of {cell}, Q = {stored}", f".include {header}", f".include {netlist}",
             *_state_lines(ports, cell, stored, vdd, clock), f"iac vss xdut.{STORE} dc 0 ac 1"]
    levels = [f"v(xdut.{net})={vdd * level(state, net, stored):g}" for net in sorted(state)]
    lines.append(f".nodeset v(q)={vdd * stored:g} {' '.join(levels)}")
    # the operating point's level of qint is kept in a variable, because the AC analysis opens a plot of its own
    control = ["op", f"let held = v(xdut.{STORE})", 'set held = "$&held"',
               f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
               f"let y = 1 / v(xdut.{STORE})", f"let c = imag(y) / (2 * pi * {AC_FREQUENCY:g})",
               'echo "cap $&c $held"']
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def hit_control(indices, charge: float, found_probes, end: float = HIT + OBSERVE) -> list[str]:
    """The hit stage of each case at one charge, with every probe's voltage at its end."""
    lines = []
    for index in indices:
        lines += [f"alterparam charge{index} = {charge:g}", "reset", f"tran {FINE:g} {end:g} 0 {COARSE:g}"]
        lines += [f"meas tran p{number} find v({vector}) at={end:g}" for number, (_, vector) in enumerate(found_probes)]
        values = " ".join(f"$&p{number}" for number in range(len(found_probes)))
        lines += [f'echo "end {index} {charge:g} {values}"', f"alterparam charge{index} = 0"]
    return lines


def _floats_condition(stored: int, state: dict) -> str:
    parts = [f"(l{number} {'<' if level(state, net, stored) else '>'} half)" for number, net in enumerate(LOOP)]
    parts.append(f"(qe {'>' if stored else '<'} half)")
    return " and ".join(parts)


def bisect_control(index: int, stored: int, vdd: float, low: float, high: float, state: dict,
                   end: float = HIT + OBSERVE) -> list[str]:
    """Least charge on one case that leaves the loop flipped with Q right, between a charge that does not and one that
    does, searched as the hit bench searches."""
    measures = [f"tran {FINE:g} {end:g} 0 {COARSE:g}", f"meas tran qe find v(q) at={end:g}"]
    measures += [f"meas tran l{number} find v(xdut.{net}) at={end:g}" for number, net in enumerate(LOOP)]
    return [f"let half = {vdd / 2:g}", *hits.bisection(index, low, high, measures, _floats_condition(stored, state))]


def _start(end: End, found_probes) -> list[str]:
    missing = [name for name, _ in found_probes if name not in end.nodes]
    if missing:
        raise BenchError(f"gated: no end voltage of {', '.join(missing)} for {end.case.name}")
    return [f"alterparam ic{number} = {end.nodes[name]:.6g}" for number, (name, _) in enumerate(found_probes)]


def watch_control(indices_ends, stored: int, watch: float, found_probes, state: dict) -> list[str]:
    far = "min" if stored else "max"
    store_far = "min" if level(state, STORE, stored) else "max"
    step = watch / WATCH_POINTS
    lines = []
    for index, end in indices_ends:
        lines += [*_start(end, found_probes), "reset", f"tran {step:g} {watch:g} 0 {step:g}",
                  f"meas tran qf {far} v(q) from=0 to={watch:g}", f"meas tran qe find v(q) at={watch:g}",
                  f"meas tran sf {store_far} v(xdut.{STORE}) from=0 to={watch:g}",
                  "let tl = time[length(time) - 1]",
                  f'echo "watch {index} $&qf $&qe $&sf $&tl"']
    return lines


def float_control(runs, stored: int, vdd: float, found_probes) -> list[str]:
    """The leakage stage of each case, given as (index, end, span, largest step): Q's first crossing of half of vdd
    in the span, or -1."""
    far, crossed = ("min", "<") if stored else ("max", ">")
    lines = []
    for index, end, span, step in runs:
        lines += [*_start(end, found_probes), "reset", f"tran {step / 50:.6g} {span:.12g} 0 {step:.6g}",
                  f"meas tran qf {far} v(q) from=0 to={span:.12g}",
                  f"if qf {crossed} {vdd / 2:g}", f"meas tran tc when v(q)={vdd / 2:g} cross=1", "else",
                  "let tc = -1", "end",
                  "let tl = time[length(time) - 1]",
                  f'echo "float {index} $&tc $&qf $&tl"']
    return lines


def refine_span(coarse: float) -> float:
    """The span of the fine-step leakage stage after a coarse crossing at `coarse` from the hit, in whole ns."""
    return min(WINDOW - OBSERVE, math.ceil((REFINE_SPAN * (coarse - OBSERVE) + 2 * LEAK_STEP) * 1e9) * 1e-9)


def check_control(index: int, stored: int, vdd: float, charge: float, span: float) -> list[str]:
    """One run of the hit with the fine step, to `span` after the hit: Q's first crossing of half of vdd, or -1."""
    far, crossed = ("min", "<") if stored else ("max", ">")
    end = HIT + span
    return [f"alterparam charge{index} = {charge:g}", "reset", f"tran {FINE:g} {end:g} 0 {COARSE:g}",
            f"meas tran qf {far} v(q) from={HIT:g} to={end:g}",
            f"if qf {crossed} {vdd / 2:g}", f"meas tran tc when v(q)={vdd / 2:g} cross=1", "else", "let tc = -1",
            "end", "let tl = time[length(time) - 1]", 'echo "check $&tc $&tl"']


# parsing

def _numbers(line: str, texts) -> list[float]:
    try:
        values = [float(text) for text in texts]
    except ValueError:
        raise BenchError(f"gated: unparsed line {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"gated: line {line.strip()!r} is not finite")
    return values


def _lines(log: str, pattern, indices, cases_here, what: str) -> dict:
    found = {}
    for line in log.splitlines():
        if not line.startswith(what + " "):
            continue
        match = pattern.match(line)
        if not match:
            raise BenchError(f"gated: unparsed line {line.strip()!r}")
        index = int(match.group(1))
        if index not in indices:
            raise BenchError(f"gated: {what} result for case {index}, which the run does not have")
        case = cases_here[index]
        if case in found:
            raise BenchError(f"gated: two {what} results for {case.name}")
        found[case] = (line, match.groups()[1:])
    missing = [cases_here[index].name for index in indices if cases_here[index] not in found]
    if missing:
        raise BenchError(f"gated: no {what} result for {', '.join(missing)}")
    return found


def parse_ends(log: str, cases_here: list[Case], indices, found_probes) -> dict[Case, End]:
    ends = {}
    for case, (line, (rest,)) in _lines(log, END, list(indices), cases_here, "end").items():
        values = _numbers(line, rest.split())
        if len(values) != len(found_probes) + 1:
            raise BenchError(f"gated: {len(values) - 1} voltages for {case.name}, not {len(found_probes)}")
        ends[case] = End(case, values[0], {name: value for (name, _), value in zip(found_probes, values[1:])})
    return ends


def parse_watches(log: str, cases_here: list[Case], indices, watch: float) -> dict[Case, Watch]:
    watched = {}
    for case, (line, texts) in _lines(log, WATCHED, list(indices), cases_here, "watch").items():
        result = Watch(case, *_numbers(line, texts))
        if result.end_time < watch * (1 - 1e-6):
            raise BenchError(f"gated: the watch of {case.name} ended at {result.end_time * 1e9:.1f} ns, before "
                             f"{watch * 1e9:.1f} ns")
        watched[case] = result
    return watched


def parse_floats(log: str, cases_here: list[Case], spans: dict) -> dict:
    """Each case's float time from the hit, or None where Q held to the end of its span; spans maps the index of each
    case in the deck to the span of its run."""
    floats = {}
    for case, (line, texts) in _lines(log, FLOATED, list(spans), cases_here, "float").items():
        crossing, _, last = _numbers(line, texts)
        span = spans[cases_here.index(case)]
        if last < span * (1 - 1e-6):
            raise BenchError(f"gated: the leakage stage of {case.name} ended at {last * 1e9:.1f} ns, before its span "
                             f"of {span * 1e9:.1f} ns")
        if crossing < 0 and crossing != -1:
            raise BenchError(f"gated: unparsed crossing in {line.strip()!r}")
        floats[case] = None if crossing == -1 else OBSERVE + crossing
    return floats


def parse_capacitance(log: str, vdd: float, high: int) -> float:
    matches = [(line, CAPACITANCE.match(line)) for line in log.splitlines() if line.startswith("cap ")]
    if len(matches) != 1 or matches[0][1] is None:
        raise BenchError(f"gated: {len(matches)} capacitance results, or one unparsed")
    line, match = matches[0]
    capacitance, held = _numbers(line, match.groups())
    if wrong_side(held, high, vdd):
        raise BenchError(f"gated: the operating point holds {STORE} at {held:.3f} V, not at its stored level")
    if capacitance <= 0:
        raise BenchError(f"gated: capacitance {capacitance:g} F on {STORE} is not positive")
    return capacitance


def parse_check(log: str) -> tuple[float, float]:
    matches = [(line, CHECKED.match(line)) for line in log.splitlines() if line.startswith("check ")]
    if len(matches) != 1 or matches[0][1] is None:
        raise BenchError(f"gated: {len(matches)} cross-check results, or one unparsed")
    line, match = matches[0]
    crossing, last = _numbers(line, match.groups())
    return crossing, last


# figures

def least(values: dict):
    """The case of the least value; None stands for a value past every other (held to the window); on equal values
    the first in case order."""
    known = [(case, value) for case, value in values.items() if value is not None]
    if known:
        return min(known, key=lambda item: item[1])
    return next(iter(values.items()), None)


def undriven(watched: dict, vdd: float) -> list[Case]:
    return [case for case, result in watched.items() if result.changed(vdd)]


def figures(report: Report, vdd: float, q_max: float, floating: bool) -> dict[str, float]:
    found = {"cases": float(len(report.cases)), "undriven": float(len(undriven(report.watched, vdd))),
             "c_qint_ff": max(report.capacitance.values()) * 1e15, "wiring_qint_ff": report.wiring * 1e15,
             "watch_ns": report.watch * 1e9}
    lowest = least(report.loop)
    found["loop_qcrit_fc"] = (lowest[1] if lowest else q_max) * 1e15
    if floating:
        shortest = least(report.floats)
        found["float_ns"] = (shortest[1] if shortest and shortest[1] is not None else WINDOW) * 1e9
    if report.check:
        _, two, one = report.check
        found["float_check_ns"] = one * 1e9
        found["float_check_ratio"] = one / two
    return found


# the bench

def _run(deck: str, folder: Path) -> str:
    run(deck, folder)
    return (folder / "ngspice.log").read_text()


def measure(header, netlist, cell: str, vdd: float, tau_collect: float, tau_track: float, q_max: float,
            i_test: float, state: dict, folder, floating: bool = False, check: bool = False,
            clock: Clock = Clock()) -> Report:
    folder = Path(folder)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"gated: cannot read the netlist {netlist} ({error.strerror})") from None
    ports = hits.subckt(text, cell)[0]
    found_probes = probes(text, cell, clock)
    every = hits.cases(text, cell, ("D", clock.pin))
    found_directions = hits.directions(text, cell)
    split = {stored: [case for case in every if case.stored == stored] for stored in (0, 1)}

    def hit_deck(stored, control):
        return hits.deck(header, netlist, cell, ports, stored, split[stored], vdd, tau_collect, tau_track, control,
                         clock)

    # the capacitance on qint in the held state, for each stored value, and the watch from the larger
    capacitance = {}
    for stored in (0, 1):
        log = _run(capacitance_deck(header, netlist, cell, ports, stored, vdd, state, clock), folder / f"cap_{stored}")
        capacitance[stored] = parse_capacitance(log, vdd, level(state, STORE, stored))
    watch = watch_length(max(capacitance.values()), vdd, i_test)

    # the hit stage of every case at q_max, one ngspice process for each stored value
    ends = {}
    for stored, mine in split.items():
        log = _run(hit_deck(stored, hit_control(range(len(mine)), q_max, found_probes)), folder / f"hit_{stored}")
        ends.update(parse_ends(log, mine, range(len(mine)), found_probes))
    report = Report(held_cases(ends, every, found_directions, vdd, state), ends, capacitance, wiring(text, cell),
                    watch)

    # the driven watch: i_test against qint from the end of each case's hit stage
    for stored, mine in split.items():
        picked = [(mine.index(case), ends[case]) for case in report.cases if case.stored == stored]
        if not picked:
            continue
        control = watch_control(picked, stored, watch, found_probes, state)
        log = _run(leak_deck(header, netlist, cell, ports, stored, found_probes, vdd, i_test, state, control, clock),
                   folder / f"watch_{stored}")
        report.watched.update(parse_watches(log, mine, [index for index, _ in picked], watch))

    # the least charge that leaves the loop flipped with Q right, searched as the hit bench searches Q's
    flipping = [case for case in every if ends[case].floats(vdd, state)]
    bound = q_max
    for number, case in enumerate(flipping):
        mine = split[case.stored]
        index = mine.index(case)
        if bound < q_max:
            log = _run(hit_deck(case.stored, hit_control([index], bound, found_probes)),
                       folder / f"loop_check_{number}")
            if not parse_ends(log, mine, [index], found_probes)[case].floats(vdd, state):
                report.above[case] = bound
                continue
        log = _run(hit_deck(case.stored, bisect_control(index, case.stored, vdd, 0.0, bound, state)),
                   folder / f"loop_{number}")
        report.loop[case] = hits.parse_bound(log, index)
        bound = min(bound, report.loop[case])

    if not floating:
        return report

    # the leakage stage of every case that leaves qint floating, to the window, and again to each crossing
    span = WINDOW - OBSERVE
    for stored, mine in split.items():
        picked = [(mine.index(case), ends[case], span, LEAK_STEP) for case in flipping if case.stored == stored]
        if not picked:
            continue
        log = _run(leak_deck(header, netlist, cell, ports, stored, found_probes, vdd, 0.0, state,
                             float_control(picked, stored, vdd, found_probes), clock), folder / f"float_{stored}")
        coarse = parse_floats(log, mine, {index: span for index, *_ in picked})
        report.coarse.update(coarse)
        again = [(mine.index(case), ends[case], refine_span(time), refine_span(time) / REFINE_POINTS)
                 for case, time in coarse.items() if time is not None]
        report.floats.update(coarse)
        if not again:
            continue
        log = _run(leak_deck(header, netlist, cell, ports, stored, found_probes, vdd, 0.0, state,
                             float_control(again, stored, vdd, found_probes), clock), folder / f"refine_{stored}")
        refined = parse_floats(log, mine, {index: refined for index, _, refined, _ in again})
        late = [case.name for case, time in refined.items() if time is None]
        if late:
            raise BenchError(f"gated: with the fine step, Q of {', '.join(late)} did not cross by {REFINE_SPAN:g} "
                             f"times the coarse crossing")
        report.floats.update(refined)

    if check and report.floats:
        case, two_stage = least(report.floats)
        if two_stage is None:
            raise BenchError("gated: no case floats to a crossing inside the window, so the one-stage cross-check "
                             "cannot run")
        mine = split[case.stored]
        index = mine.index(case)
        log = _run(hit_deck(case.stored, check_control(index, case.stored, vdd, q_max, CHECK_SPAN * two_stage)),
                   folder / "float_check")
        crossing, _ = parse_check(log)
        if crossing < 0:
            raise BenchError(f"gated: in one stage, Q of {case.name} did not cross by {CHECK_SPAN:g} times the "
                             f"two-stage float time of {two_stage * 1e9:.1f} ns")
        report.check = (case, two_stage, crossing - HIT)
        ratio = (crossing - HIT) / two_stage
        if abs(ratio - 1) > CHECK_TOLERANCE:
            raise BenchError(f"gated: one stage floats {case.name} for {(crossing - HIT) * 1e9:.1f} ns against "
                             f"{two_stage * 1e9:.1f} ns in two stages, ratio {ratio:.3f}")
    return report

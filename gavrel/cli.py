import argparse
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gavrel import spice, sweep
from gavrel.benches import BenchError, corner_names, corner_parameter, dominance, gated, hits, spacing, swept, write
from gavrel.circuits import SizeSetError, build, load_sizes
from gavrel.layout import array, generate
from gavrel.layout.compact import CompactionError
from gavrel.layout.draw import DrawError
from gavrel.layout.lef import LefError, pin_nets
from gavrel.layout.placer import PlacementError, load_order, order_path, write_order
from gavrel.layout.router import PASSES, RoutingError
from gavrel.layout.search import CANDIDATES, MOVES, ROUTED, SEEDS, STEPS, SearchError, choose
from gavrel.layout.template import build_template
from gavrel.netlist.spice import schematic, write_schematic
from gavrel.tech import load_layers, load_rules
from gavrel.views.tables import cell_tables

ORDER_SUFFIX = ".order.toml"

def size_sets(arguments):
    sources = [Path(path) for path in arguments.cells]
    if not sources:
        sources = sorted(path for path in Path("cells").glob("*.toml") if not path.name.endswith(ORDER_SUFFIX))
    return sources

def cells(arguments):
    sources = size_sets(arguments)
    if not sources:
        print("no size sets under cells/", file=sys.stderr)
        return 1
    template = build_template(load_rules())
    layers = load_layers()
    out = Path(arguments.out)
    for folder in ("spice", "gds", "lef", "doc"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for source in sources:
        start = time.monotonic()
        cell = build(source, template.finger_limits())
        order = load_order(order_path(source), cell.name)
        write_schematic(cell, out / "spice" / f"{cell.name}.spice")
        generated = generate(cell, order)
        generated.layout.write(str(out / "gds" / f"{cell.name}.gds"))
        (out / "lef" / f"{cell.name}.lef").write_text(generated.lef)
        (out / "doc" / f"{cell.name}.rst").write_text(cell_tables(cell, pin_boxes(generated, layers)))
        width, height = generated.width_um, generated.height_um
        compaction = generated.compaction
        least = compaction.least * generated.layout.dbu
        path = ", ".join(f"{rule} {count}" for rule, count in compaction.rules_on_path().most_common())
        print(f"{cell.name}: {len(cell.devices)} devices, {width:.2f} x {height:.2f} um = {width * height:.3f} um2, "
              f"{generated.routed_width_um:.2f} um as routed and {least:.3f} um least, "
              f"Metal2 {generated.metal2_um2(layers):.3f} um2, {generated.via1_count(layers)} Via1, "
              f"routed in {generated.passes} passes, route {generated.route_seconds:.1f} core-s, "
              f"compaction {compaction.seconds:.1f} core-s, cell {time.monotonic() - start:.1f} s")
        print(f"{cell.name}: critical path {path}")
    return 0

def pin_boxes(generated, layers):
    """Bounding box of each Metal1 pin shape of each port, in um."""
    dbu = generated.layout.dbu
    boxes = {}
    for net, by_layer in pin_nets(generated.layout, generated.cell, layers).items():
        if "Metal1" not in by_layer:
            continue
        for polygon in by_layer["Metal1"].merged().each():
            box = polygon.bbox()
            boxes.setdefault(net, []).append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return boxes

def place(arguments):
    sources = size_sets(arguments)
    template = build_template(load_rules())
    for source in sources:
        cell = build(source, template.finger_limits())
        seeds = tuple(range(1, arguments.seeds + 1))
        best, index, total = choose(cell, template, arguments.moves, arguments.candidates, ROUTED,
                                    arguments.passes, seeds, arguments.workers, steps=arguments.steps)
        command = (f"gavrel place {source} --seeds {arguments.seeds} --moves {arguments.moves} "
                   f"--candidates {arguments.candidates} --passes {arguments.passes} --steps {arguments.steps}")
        comment = (f"row orders of {cell.name}, written by `{command}` (make place)\n"
                   f"candidate {index} of {total}, routed with {best.widenings} widenings and improved by single "
                   f"moves: {best.describe()}")
        write_order(order_path(source), cell.name, best.order, comment)
        print(f"{cell.name}: wrote {order_path(source)}, {best.describe()}")
    return 0


def ratios(arguments):
    sources = size_sets(arguments)
    share = corner_parameter("int1_share")
    limits = build_template(load_rules()).finger_limits()
    out = Path(arguments.out) / "ratios"
    rows = []
    start, runs = time.monotonic(), spice.runner.started
    for source in sources:
        cell = build(source, limits)
        netlist = schematic(cell)
        jobs = [(write.measure, process, out / cell.name / f"write_{process}") for process in spice.CORNERS]
        if dominance.applies(cell):
            jobs += [(dominance.measure, process, out / cell.name / f"dominance_{process}")
                     for process in spice.CORNERS]
        with ThreadPoolExecutor(arguments.workers) as pool:
            found = list(pool.map(lambda job: job[0](netlist, cell, job[1], job[2]), jobs))
        writes = [item for part in found for item in part if isinstance(item, write.Write)]
        levels = [item for part in found for item in part if isinstance(item, dominance.Level)]
        rows.append(ratio_row(cell, writes, levels, share))
        print(f"{cell.name}: {rows[-1]['written']} written, slowest {rows[-1]['slowest']}; "
              f"int1a {rows[-1]['int1a']}; int1b {rows[-1]['int1b']}")
        for fault in rows[-1]["faults"]:
            print(f"  not written: {fault}")
    print(f"ratios: {spice.runner.started - runs} ngspice runs, {time.monotonic() - start:.0f} s "
          f"on {arguments.workers} workers")
    if arguments.report:
        Path(arguments.report).write_text(ratio_report(rows))
    return 0 if all(row["held"] for row in rows) else 1

def ratio_row(cell, writes, levels, share):
    failed = [result for result in writes if not result.written]
    row = {"cell": cell.name, "written": f"{len(writes) - len(failed)} of {len(writes)}",
           "faults": [f"D {result.value} at {result.point}: {'; '.join(result.faults)}" for result in failed],
           "slowest": "none written", "int1a": "no MN3, MP3, MP4 or MN4", "int1b": "no MN3, MP3, MP4 or MN4"}
    if len(failed) < len(writes):
        slowest = write.slowest(writes)
        net, seconds = slowest.slowest
        row["slowest"] = f"{seconds * 1e12:.0f} ps, {net}, D {slowest.value} at {slowest.point}"
    held = not failed
    for net in dominance.CASES if levels else ():
        worst = dominance.worst(levels, net)
        mine = [level for level in levels if level.net == net]
        lost = [level for level in mine if not level.holds(share)]
        held = held and not lost
        row[net] = f"{worst.fraction * 100:.1f}% of vdd at {worst.point}"
        if lost:
            row[net] += f", {len(lost)} of {len(mine)} points past the limit"
    row["held"] = held
    return row

def ratio_report(rows):
    lines = ["..",
             "   Generated by `make ratios` (gavrel ratios --report doc/ratios.rst) from the committed size sets,",
             "   and included by the manual.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - cell",
             "     - values written",
             "     - slowest write",
             "     - highest int1a",
             "     - lowest int1b"]
    for row in rows:
        lines += [f"   * - {row['cell']}", f"     - {row['written']}", f"     - {row['slowest']}",
                  f"     - {row['int1a']}", f"     - {row['int1b']}"]
    faults = [(row["cell"], fault) for row in rows for fault in row["faults"]]
    if faults:
        lines += ["", "Values not written:", ""] + [f"* {cell}, {fault}" for cell, fault in faults]
    return "\n".join(lines) + "\n"


def size_bench_setup(arguments):
    """The cell, the netlist's text, the model corners and the run folder of a dominance or write bench: from the
    arguments, or else from signoff's settings."""
    names = [name for name, given in (("NETLIST", arguments.netlist), ("PROCESS", arguments.processes),
                                      ("DIR", arguments.out)) if not given]
    setting, _ = signoff_settings(arguments.command, names, ())
    path = Path(arguments.netlist or setting["NETLIST"])
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{arguments.command}: cannot read the netlist {path} ({error.strerror})") from None
    hits.subckt(text, arguments.cell)
    processes = arguments.processes.split(",") if arguments.processes else swept(setting["PROCESS"])
    unknown = [process for process in processes if process not in spice.CORNERS]
    if unknown:
        raise BenchError(f"{arguments.command}: no model corner {', '.join(unknown)} "
                         f"(known: {', '.join(spice.CORNERS)})")
    cell = build(Path("cells") / f"{arguments.cell}.toml")
    return cell, text, processes, Path(arguments.out or setting["DIR"]) / arguments.command


def bench_counts(start, runs):
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"runs = {spice.runner.started - runs}")
    print(f"core_s = {end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime:.1f}")


def dominance_bench(arguments):
    """MN3 over MP3 and MP4 over MN4 at every supply and temperature of the model corners of one sign-off corner."""
    cell, text, processes, folder = size_bench_setup(arguments)
    if not dominance.applies(cell):
        raise BenchError(f"dominance: {cell.name} has no MN3, MP3, MP4 and MN4")
    if os.environ.get("SIGNOFF_INT1_SHARE"):
        share = signoff_settings("dominance", ("INT1_SHARE",), ("INT1_SHARE",))[1][0]
    else:
        share = corner_parameter("int1_share")
    start, runs = resource.getrusage(resource.RUSAGE_CHILDREN), spice.runner.started
    levels = [level for process in processes for level in dominance.measure(text, cell, process, folder / process)]
    for point in dict.fromkeys(level.point for level in levels):
        here = {level.net: level for level in levels if level.point == point}
        states = ", ".join(f"{net} {level.fraction * 100:.1f}% of vdd{'' if level.holds(share) else ' (lost)'}"
                           for net, level in here.items())
        print(f"point {point}: {states}")
    nearest = dominance.least_margin(levels, share)
    print(f"least margin: {nearest.net} at {nearest.point}, {nearest.fraction * 100:.1f}% of vdd against the limit "
          f"of {share * 100:g}%")
    print(f"failing_points = {len(dominance.failing_points(levels, share))}")
    print(f"margin_pct = {nearest.margin(share) * 100:.3f}")
    bench_counts(start, runs)
    return 0


def write_bench(arguments):
    """Both values written through every transfer gate in one transparent phase, at every supply and temperature of
    the model corners of one sign-off corner."""
    cell, text, processes, folder = size_bench_setup(arguments)
    start, runs = resource.getrusage(resource.RUSAGE_CHILDREN), spice.runner.started
    results = [result for process in processes for result in write.measure(text, cell, process, folder / process)]
    for result in results:
        if result.written:
            net, seconds = result.slowest
            print(f"point {result.point}: D {result.value} written, {net} last in {seconds * 1e12:.0f} ps")
        else:
            print(f"point {result.point}: D {result.value} not written: {'; '.join(result.faults)}")
    failing = write.failing_points(results)
    print(f"failing_points = {len(failing)}")
    slowest = write.slowest(results)
    net, seconds = slowest.slowest
    print(f"slowest write: {net}, D {slowest.value} at {slowest.point}")
    print(f"slowest_ps = {seconds * 1e12:.1f}")
    bench_counts(start, runs)
    return 0


HIT_SETTINGS = ("NETLIST", "HEADER", "DIR", "VDD", "TAU_COLLECT", "TAU_TRACK", "Q_MAX")


def signoff_settings(bench: str, names, numbers) -> tuple[dict, list[float]]:
    """The settings that signoff gives a command bench, and those of `numbers` as floats."""
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{bench}: signoff settings missing: {', '.join('SIGNOFF_' + name for name in missing)}")
    setting = {name: os.environ[f"SIGNOFF_{name}"] for name in names}
    try:
        return setting, [float(setting[name]) for name in numbers]
    except ValueError as error:
        raise BenchError(f"{bench}: a signoff setting does not parse ({error})") from None


def hit_bench(arguments):
    """The hit bench of one cell at one sign-off corner, as signoff runs it, with its settings from the environment."""
    setting, (vdd, tau_collect, tau_track, q_max) = signoff_settings(
        "hits", HIT_SETTINGS, ("VDD", "TAU_COLLECT", "TAU_TRACK", "Q_MAX"))
    try:
        share = float(os.environ["SIGNOFF_INT1_SHARE"]) if arguments.int1 else None
    except (KeyError, ValueError) as error:
        raise BenchError(f"hits: a signoff setting does not parse ({error})") from None

    start, runs = resource.getrusage(resource.RUSAGE_CHILDREN), spice.runner.started
    clock = hits.Clock(arguments.clock, 0 if arguments.holds_low else 1)
    report = hits.measure(setting["HEADER"], setting["NETLIST"], arguments.cell, vdd, tau_collect, tau_track, q_max,
                          Path(setting["DIR"]) / "hits", full=arguments.full, int1=arguments.int1, clock=clock)

    for case in report.cases:
        outcome = report.outcomes[case]
        state = "upset" if outcome.upset(vdd) else "glitch" if outcome.disturbed(vdd) else "none"
        charge = report.critical.get(case)
        searched = f", critical {charge * 1e15:.2f} fC" if charge is not None else ""
        above = f", above {report.above[case] * 1e15:.2f} fC" if case in report.above else ""
        print(f"case {case.name}: {state} at q_max{searched}{above}")
    for name, value in hits.figures(report, vdd, q_max, share).items():
        print(f"{name} = {value:g}")
    bench_counts(start, runs)
    return 0


GATED_SETTINGS = HIT_SETTINGS + ("I_TEST", "PROCESS")


def gated_bench(arguments):
    """The held-clock bench of one HiPeR-family latch at one sign-off corner, as signoff runs it."""
    setting, (vdd, tau_collect, tau_track, q_max, i_test) = signoff_settings(
        "gated", GATED_SETTINGS, ("VDD", "TAU_COLLECT", "TAU_TRACK", "Q_MAX", "I_TEST"))
    state = load_sizes(Path("cells") / f"{arguments.cell}.toml").family.STATE
    check = arguments.float and setting["PROCESS"] == gated.CHECK_PROCESS

    start, runs = resource.getrusage(resource.RUSAGE_CHILDREN), spice.runner.started
    report = gated.measure(setting["HEADER"], setting["NETLIST"], arguments.cell, vdd, tau_collect, tau_track, q_max,
                           i_test, state, Path(setting["DIR"]) / "gated", floating=arguments.float, check=check)

    found = gated.figures(report, vdd, q_max, arguments.float)
    print(f"C on {gated.STORE}: {found['c_qint_ff']:.2f} fF in the held state (Q = 0: "
          f"{report.capacitance[0] * 1e15:.2f} fF, Q = 1: {report.capacitance[1] * 1e15:.2f} fF), of which "
          f"{found['wiring_qint_ff']:.2f} fF in the netlist's capacitors; i_test {i_test * 1e9:g} nA, "
          f"watch {found['watch_ns']:.0f} ns")
    for case in report.cases:
        end_state = report.ends[case]
        loop = "loop flipped" if end_state.loop_flipped(vdd, state) else "loop held"
        right = "Q right" if end_state.q_right(vdd) else "Q wrong"
        watched = report.watched[case]
        verdict = "undriven, Q changed" if watched.changed(vdd) else "driven"
        print(f"case {case.name}: {loop}, {right} 20 ns after q_max; {verdict} in the watch "
              f"({gated.STORE} reached {watched.store_far:.3f} V, Q {watched.q_far:.3f} V)")
    for case, charge in report.loop.items():
        print(f"loop {case.name}: least charge {charge * 1e15:.2f} fC")
    for case, charge in report.above.items():
        print(f"loop {case.name}: above {charge * 1e15:.2f} fC (not searched)")
    if not report.loop:
        print("no case leaves the loop flipped with Q right up to q_max, so loop_qcrit_fc is q_max")
    for case, time in report.floats.items():
        coarse = report.coarse[case]
        held = ("held to the window" if time is None
                else f"{time * 1e9:.1f} ns ({coarse * 1e9:.1f} ns with the coarse step)")
        print(f"float {case.name}: {held}")
    if arguments.float:
        shortest = gated.least(report.floats)
        if shortest is None:
            print("no case leaves qint floating, so float_ns is the window")
        elif shortest[1] is None:
            print("Q was still held at the end of the window in every case, so float_ns is the window")
        if report.check:
            case, two, one = report.check
            print(f"cross-check {case.name}: {one * 1e9:.1f} ns in one fine-step run against {two * 1e9:.1f} ns "
                  f"in two stages")
        elif check:
            print("no cross-check: no case leaves qint floating")
    for name, value in found.items():
        print(f"{name} = {value:g}")
    bench_counts(start, runs)
    return 0


def spacing_bench(arguments):
    """The node pairs of one latch: their spacing on the drawn layout, and their double hits at one sign-off corner."""
    setting, (vdd, tau_collect, tau_track, q_max) = signoff_settings(
        "spacing", HIT_SETTINGS, ("VDD", "TAU_COLLECT", "TAU_TRACK", "Q_MAX"))
    family = load_sizes(Path("cells") / f"{arguments.cell}.toml").family
    gds = arguments.gds or f"build/gds/{arguments.cell}.gds"
    start, runs = resource.getrusage(resource.RUSAGE_CHILDREN), spice.runner.started
    report = spacing.measure(setting["HEADER"], setting["NETLIST"], gds, arguments.cell, family.STORAGE, family.STATE,
                             load_layers(), vdd, tau_collect, tau_track, q_max, Path(setting["DIR"]) / "spacing")

    for pair, gap in report.gaps.items():
        states = []
        for stored in (0, 1):
            if (pair, stored) not in report.outcomes:
                states.append(f"Q = {stored}: not hit")
                continue
            _, q_end = report.outcomes[(pair, stored)]
            states.append(f"Q = {stored}: {'upset' if spacing.upset(q_end, stored, vdd) else 'held'}")
        print(f"pair {gap.first} {gap.second}: {gap.um:.3f} um, {report.coupling[pair] * 1e15:.3f} fF; "
              f"{'; '.join(states)}; shapes {gap.first_box} and {gap.second_box}")
    for (net, stored), reason in report.skipped.items():
        print(f"not hit: {net} with Q = {stored}, {reason}")
    closest = spacing.least_critical(report, vdd)
    if closest is None:
        print("no pair upsets Q, so least_critical_um is the cell's width")
    else:
        print(f"closest critical pair: {closest.first} and {closest.second}")
    print(f"critical_pairs = {len(spacing.critical(report, vdd))}")
    print(f"least_critical_um = {closest.um if closest else report.width_um:g}")
    bench_counts(start, runs)
    return 0


CASE_LINE = re.compile(r"^case (\S+) (up|down), Q = ([01]): (none|glitch|upset) at q_max"
                       r"(?:, critical ([\d.]+) fC)?(?:, above ([\d.]+) fC)?\s*$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_hit_log(path):
    """Cases and figures that the hit bench printed at one corner."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"hits report: cannot read {path} ({error.strerror})") from None
    found, figures = {}, {}
    for line in text.splitlines():
        match = CASE_LINE.match(line)
        if match:
            net, direction, stored, state, critical, above = match.groups()
            found[(net, direction, int(stored))] = (state, float(critical) if critical else None,
                                                    float(above) if above else None)
            continue
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"hits report: unparsed figure {line.strip()!r} in {path}") from None
    if not found or "qcrit_min_fc" not in figures:
        raise BenchError(f"hits report: {path} holds no complete hit bench")
    return found, figures


def hit_charge(entry, q_max_fc):
    state, critical, above = entry
    if state == "none":
        return f"over {q_max_fc:g}"
    if critical is None:
        return f"over {above:.1f} (not searched)"
    return f"{critical:.1f}" + (" (upset)" if state == "upset" else "")


def bench_logs(folder, kind: str, read, corners):
    """Each bench of one kind that `signoff sim` ran into folder, with what `read` takes from its log at each corner."""
    spec = Path(folder) / "spec"
    benches = sorted(path.name for path in spec.glob(f"{kind}_*") if path.is_dir())
    if not benches:
        raise BenchError(f"{kind} report: no {kind} bench under {spec}")
    return [(bench, {corner: read(spec / bench / corner / "command.log") for corner in corners}) for bench in benches]


def hits_table(arguments):
    q_max_fc = corner_parameter("q_max") * 1e15
    report_corners = corner_names()
    lines = ["..",
             f"   Generated by `make hits-report` (gavrel hits-table {arguments.folder}) from the full search of every",
             "   case at each corner, and included by the manual.",
             ""]
    for bench, logs in bench_logs(arguments.folder, "hits", read_hit_log, report_corners):
        lines += [bench, "~" * len(bench), ""]
        summary = []
        for corner, (found, figures) in logs.items():
            part = (f"{corner}: {figures.get('upsets', 0):g} upsets, least charge {figures['qcrit_min_fc']:.1f} fC, "
                    f"{figures.get('runs', 0):g} runs, {figures.get('core_s', 0):g} core-s")
            if "int1_lost" in figures:
                part += f", int1_lost {figures['int1_lost']:g}"
            summary.append(part)
        cases = sorted(set().union(*(found for found, _ in logs.values())))
        quiet = [case for case in cases
                 if all(logs[corner][0].get(case, ("none",))[0] == "none" for corner in report_corners)]
        lines += ["; ".join(summary) + ".", "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - net", "     - hit", "     - Q", *[f"     - {corner} (fC)" for corner in report_corners]]
        for net, direction, stored in cases:
            if (net, direction, stored) in quiet:
                continue
            cells = [hit_charge(logs[corner][0][(net, direction, stored)], q_max_fc)
                     if (net, direction, stored) in logs[corner][0] else "not run" for corner in report_corners]
            lines += [f"   * - {net}", f"     - {direction}", f"     - {stored}", *[f"     - {cell}" for cell in cells]]
        if quiet:
            named = ", ".join(f"{net} {direction} (Q = {stored})" for net, direction, stored in quiet)
            lines += ["", f"No hit up to {q_max_fc:g} fC took Q across half of vdd at either corner on: {named}."]
        lines.append("")
    Path(arguments.report).write_text("\n".join(lines))
    return 0


PAIR_LINE = re.compile(r"^pair (\S+) (\S+): ([\d.]+) um, ([\d.]+) fF; Q = 0: (held|upset|not hit); "
                       r"Q = 1: (held|upset|not hit); shapes (\([^)]*\)) and (\([^)]*\))\s*$")
# a coupling above this is named under the table
STRONG_FF = 0.75


def read_spacing_log(path):
    """Each pair's spacing, coupling and outcome at both stored values, from one corner's spacing bench."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"spacing report: cannot read {path} ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        if not line.startswith("pair "):
            continue
        match = PAIR_LINE.match(line)
        if not match:
            raise BenchError(f"spacing report: unparsed line {line.strip()!r} in {path}")
        first, second, um, ff, low, high, first_box, second_box = match.groups()
        found[(first, second)] = (float(um), float(ff), low, high, f"{first_box} and {second_box}")
    if not found or "least_critical_um = " not in text:
        raise BenchError(f"spacing report: {path} holds no complete spacing bench")
    return found


def spacing_table(arguments):
    report_corners = corner_names()
    lines = ["..",
             f"   Generated by `make spacing-report` (gavrel spacing-table {arguments.folder}) from the double hits of",
             "   every pair of storage nets at each corner, and included by the manual.",
             ""]
    for bench, logs in bench_logs(arguments.folder, "spacing", read_spacing_log, report_corners):
        pairs = list(logs[report_corners[0]])
        if any(list(found) != pairs for found in logs.values()):
            raise BenchError(f"spacing report: {bench} has other pairs at another corner")
        lines += [bench, "~" * len(bench), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - pair", "     - spacing (um)", "     - coupling (fF)",
                  *[f"     - {corner} (Q = 0, Q = 1)" for corner in report_corners],
                  "     - closest shapes (x0, y0, x1, y1 in um)"]
        for pair in sorted(pairs, key=lambda pair: logs[report_corners[0]][pair][0]):
            um, ff, _, _, places = logs[report_corners[0]][pair]
            lines += [f"   * - {pair[0]}, {pair[1]}", f"     - {um:.3f}", f"     - {ff:.3f}",
                      *[f"     - {logs[corner][pair][2]}, {logs[corner][pair][3]}" for corner in report_corners],
                      f"     - {places}"]
        strong = [f"{first} and {second} ({logs[report_corners[0]][(first, second)][1]:.2f} fF)"
                  for first, second in pairs if logs[report_corners[0]][(first, second)][1] > STRONG_FF]
        if strong:
            lines += ["", f"Coupled by more than {STRONG_FF:g} fF in the extracted netlist: {', '.join(strong)}."]
        lines.append("")
    Path(arguments.report).write_text("\n".join(lines))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gavrel")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("cells", help="schematic, layout and LEF of each size set")
    command.add_argument("cells", nargs="*", help="size sets (default: cells/*.toml)")
    command.add_argument("--out", default="build")
    command.set_defaults(run=cells)

    command = commands.add_parser("place", help="search row orders and write the chosen one beside each size set")
    command.add_argument("cells", nargs="*", help="size sets (default: cells/*.toml)")
    command.add_argument("--moves", type=int, default=MOVES)
    command.add_argument("--candidates", type=int, default=CANDIDATES)
    command.add_argument("--passes", type=int, default=PASSES)
    command.add_argument("--seeds", type=int, default=SEEDS)
    command.add_argument("--steps", type=int, default=STEPS, help="improvement steps by single moves, at most")
    command.add_argument("--workers", type=int, default=2)
    command.set_defaults(run=place)

    command = commands.add_parser("ratios", help="write check and dominance of each size set's schematic")
    command.add_argument("cells", nargs="*", help="size sets (default: cells/*.toml)")
    command.add_argument("--out", default="build")
    command.add_argument("--workers", type=int, default=2)
    command.add_argument("--report", help="write the table as reStructuredText")
    command.set_defaults(run=ratios)

    command = commands.add_parser("hits", help="the hit bench of one cell, run by signoff at each corner")
    command.add_argument("--cell", required=True)
    command.add_argument("--clock", default="GATE_N", help="the clock pin, which holds high unless --holds-low")
    command.add_argument("--holds-low", action="store_true", help="the latch holds while its clock is low")
    command.add_argument("--int1", action="store_true", help="report int1_lost (HiPeR families)")
    command.add_argument("--full", action="store_true", help="search every case that disturbs Q")
    command.set_defaults(run=hit_bench)

    for name, run, about in (("dominance", dominance_bench, "dominance of MN3 and MP4 on one netlist, run by signoff"),
                             ("write", write_bench, "the write check on one netlist, run by signoff")):
        command = commands.add_parser(name, help=about)
        command.add_argument("--cell", required=True)
        command.add_argument("--netlist", help="the netlist (default: signoff's extracted netlist)")
        command.add_argument("--processes", help="model corners, such as tt,ff,fs (default: those of signoff's corner)")
        command.add_argument("--out", help="the run folder (default: signoff's)")
        command.set_defaults(run=run)

    command = commands.add_parser("spacing", help="node-pair spacing and double hits of one latch, run by signoff")
    command.add_argument("--cell", required=True)
    command.add_argument("--gds", help="the layout (default: build/gds/<cell>.gds)")
    command.set_defaults(run=spacing_bench)

    command = commands.add_parser("gated", help="the held-clock bench of one HiPeR-family latch, run by signoff")
    command.add_argument("--cell", required=True)
    command.add_argument("--float", action="store_true", help="report float_ns, and cross-check it at ss (HiPeR)")
    command.set_defaults(run=gated_bench)

    command = commands.add_parser("hits-table", help="the table of a full hit search, from signoff sim's logs")
    command.add_argument("folder")
    command.add_argument("--report", required=True)
    command.set_defaults(run=hits_table)

    command = commands.add_parser("spacing-table", help="the table of the double hits, from signoff sim's logs")
    command.add_argument("folder")
    command.add_argument("--report", required=True)
    command.set_defaults(run=spacing_table)

    command = commands.add_parser("sweep", help="route, draw and check each size set at the widths of its rows")
    command.add_argument("cells", nargs="*", help="size sets (default: cells/*.toml)")
    command.add_argument("--out", default="build/sweep")
    command.add_argument("--report", help="write the table as reStructuredText")
    command.set_defaults(run=lambda arguments: sweep.run(size_sets(arguments), arguments.out, arguments.report))

    array.add_arguments(commands.add_parser("access", help="route every cell among kit cells with OpenROAD"))

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (SizeSetError, PlacementError, RoutingError, CompactionError, DrawError, LefError, SearchError, BenchError,
            sweep.SweepError) as error:
        print(f"gavrel {arguments.command}: {error}", file=sys.stderr)
        return 2

if __name__ == "__main__":
    sys.exit(main())

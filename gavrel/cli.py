import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gavrel import spice
from gavrel.benches import corner_parameter, dominance, write
from gavrel.circuits import SizeSetError, build
from gavrel.layout import array, generate
from gavrel.layout.lef import pin_nets
from gavrel.layout.placer import PlacementError, load_order, order_path, write_order
from gavrel.layout.search import CANDIDATES, MOVES, PASSES, ROUTED, SEEDS, SearchError, choose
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
        print(f"{cell.name}: {len(cell.devices)} devices, {width:.2f} x {height:.2f} um = {width * height:.3f} um2, "
              f"Metal2 {generated.metal2_um2(layers):.3f} um2, {generated.via1_count(layers)} Via1, "
              f"routed in {generated.passes} passes, route {generated.route_seconds:.1f} core-s, "
              f"cell {time.monotonic() - start:.1f} s")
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
        order, rank, index, total = choose(cell, template, arguments.moves, arguments.candidates, ROUTED,
                                           arguments.passes, seeds, arguments.workers)
        vias, columns, cost = rank
        command = (f"gavrel place {source} --seeds {arguments.seeds} --moves {arguments.moves} "
                   f"--candidates {arguments.candidates} --passes {arguments.passes}")
        comment = (f"row orders of {cell.name}, written by `{command}` (make place)\n"
                   f"candidate {index} of {total} routed, improved by single moves and narrowed: "
                   f"{vias} Via1 on {columns} gate columns, wire cost {cost:.1f}")
        write_order(order_path(source), cell.name, order, comment)
        print(f"{cell.name}: wrote {order_path(source)}, {vias} Via1 on {columns} gate columns")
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
    command.add_argument("--workers", type=int, default=2)
    command.set_defaults(run=place)

    command = commands.add_parser("ratios", help="write check and dominance of each size set's schematic")
    command.add_argument("cells", nargs="*", help="size sets (default: cells/*.toml)")
    command.add_argument("--out", default="build")
    command.add_argument("--workers", type=int, default=2)
    command.add_argument("--report", help="write the table as reStructuredText")
    command.set_defaults(run=ratios)

    array.add_arguments(commands.add_parser("access", help="route every cell among kit cells with OpenROAD"))

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (SizeSetError, PlacementError, SearchError) as error:
        print(f"gavrel {arguments.command}: {error}", file=sys.stderr)
        return 2

if __name__ == "__main__":
    sys.exit(main())

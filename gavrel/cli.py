import argparse
import sys
import time
from pathlib import Path

from gavrel.circuits import build
from gavrel.layout import array, generate
from gavrel.layout.placer import load_order, order_path, write_order
from gavrel.layout.search import CANDIDATES, MOVES, PASSES, ROUTED, SEEDS, choose
from gavrel.layout.template import build_template
from gavrel.netlist.spice import write_schematic
from gavrel.tech import load_layers, load_rules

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
    for folder in ("spice", "gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for source in sources:
        start = time.monotonic()
        cell = build(source, template.finger_limits())
        order = load_order(order_path(source), cell.name)
        write_schematic(cell, out / "spice" / f"{cell.name}.spice")
        generated = generate(cell, order)
        generated.layout.write(str(out / "gds" / f"{cell.name}.gds"))
        (out / "lef" / f"{cell.name}.lef").write_text(generated.lef)
        width, height = generated.width_um, generated.height_um
        print(f"{cell.name}: {len(cell.devices)} devices, {width:.2f} x {height:.2f} um = {width * height:.3f} um2, "
              f"Metal2 {generated.metal2_um2(layers):.3f} um2, {generated.via1_count(layers)} Via1, "
              f"routed in {generated.passes} passes, route {generated.route_seconds:.1f} core-s, "
              f"cell {time.monotonic() - start:.1f} s")
    return 0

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

    array.add_arguments(commands.add_parser("access", help="route every cell among kit cells with OpenROAD"))

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)

if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
import time
from pathlib import Path

from gavrel.circuits import build
from gavrel.layout import generate
from gavrel.netlist.spice import write_schematic


def cells(arguments):
    sources = [Path(path) for path in arguments.cells] or sorted(Path("cells").glob("*.toml"))
    if not sources:
        print("no size sets under cells/", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    for folder in ("spice", "gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for source in sources:
        start = time.monotonic()
        cell = build(source)
        write_schematic(cell, out / "spice" / f"{cell.name}.spice")
        generated = generate(cell)
        generated.layout.write(str(out / "gds" / f"{cell.name}.gds"))
        (out / "lef" / f"{cell.name}.lef").write_text(generated.lef)
        width, height = generated.width_um, generated.height_um
        print(f"{cell.name}: {len(cell.devices)} devices, {width:.2f} x {height:.2f} um = {width * height:.3f} um2, "
              f"{len(generated.placement.slots)} slots, routed in {generated.passes} passes, "
              f"{time.monotonic() - start:.1f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gavrel")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("cells", help="schematic, layout and LEF of each size set")
    command.add_argument("cells", nargs="*", help="size sets (default: cells/*.toml)")
    command.add_argument("--out", default="build")
    command.set_defaults(run=cells)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())

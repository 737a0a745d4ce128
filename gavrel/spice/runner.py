"""ngspice in batch mode, one run folder a run, with the kit's models."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
DECK = "deck.sp"
LOG = "ngspice.log"
TAIL_LINES = 25

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]]*)\s*=\s*(\S+)")
ERROR = re.compile(
    r"^\s*(stderr\s+)?error\b|timestep too small|simulation\(s\) aborted|simulation interrupted",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


# ngspice processes started by this interpreter, for the run counts that CI prints
started = 0


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SpiceError(f"no {KIT} under PDK_ROOT ({root})")
    return path


def models(corner: str) -> str:
    if corner not in CORNERS:
        raise ValueError(f"unknown process corner {corner!r} (known: {', '.join(CORNERS)})")
    library = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not library.is_file():
        raise SpiceError(f"model library {library} is missing")
    return f".lib {library} mos_{corner}"


def spiceinit() -> str:
    source = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = source.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read the kit's {source} ({error.strerror})") from None

    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not any(line.lstrip().startswith("osdi") for line in lines):
        raise SpiceError(f"the kit's {source} loads no osdi model")

    # ngspice starts two spinning OpenMP threads otherwise, whatever OMP_NUM_THREADS says
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def figures(text: str) -> dict[str, float]:
    """Every `name = value` line whose value parses, the last one winning."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def errors(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def run(deck: str, folder, expect=()) -> dict[str, float]:
    folder = Path(folder)
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")

    global started
    started += 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / DECK).write_text(deck)

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root().parent))
    result = subprocess.run(
        [program, "-b", DECK],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    )
    log = result.stdout
    (folder / LOG).write_text(log)

    if result.returncode != 0:
        _fail(folder, log, f"ngspice exited with {result.returncode}")
    found_errors = errors(log)
    if found_errors:
        _fail(folder, log, f"ngspice reported an error: {found_errors[0]}")

    found = figures(log)
    missing = [name for name in expect if name not in found or not math.isfinite(found[name])]
    if missing:
        _fail(folder, log, f"figures missing or unparsed: {', '.join(missing)}")
    return found


def _fail(folder: Path, log: str, reason: str):
    tail = "\n".join(log.splitlines()[-TAIL_LINES:])
    raise SpiceError(f"{reason} (run folder {folder})\n{tail}")

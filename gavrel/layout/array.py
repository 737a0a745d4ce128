import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from functools import cached_property
from pathlib import Path

from gavrel.layout.lef import PLATFORM, TECH_LEF, lef_tokens

KIT_LEF = PLATFORM / "lef" / "sg13g2_stdcell.lef"
TRACKS = PLATFORM / "make_tracks.tcl"
FASTROUTE = PLATFORM / "fastroute.tcl"
CONFIG = PLATFORM / "config.mk"

SITE = "CoreSite"
TRACK_LAYER = "Metal2"
FILL = ("sg13g2_inv_1", "sg13g2_nand2_1")
FLOP = "sg13g2_dfrbpq_1"
KIT_CELLS = (*FILL, FLOP)
DBU = 1000

THREADS = 2
SEED = 1
# the flow's own iteration counts for global_route and detailed_route
CONGESTION_ITERATIONS = 30
ROUTE_ITERATIONS = 64
FANOUT = 4
MARGIN_SITES = 4

SUPPLY_NETS = {"POWER": "VDD", "GROUND": "VSS"}
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")

# rows from the bottom, each with the flips of the Gavrel cells it holds
ROWS = (("N", ()), ("FS", ("FS", "S")), ("N", ("N", "FN")), ("FS", ()))
FLIPS = tuple(flip for _, flips in ROWS for flip in flips)

# messages of pin access, in the detailed router and in the global router's use of its access points
PIN_ACCESS_IDS = {
    ("DRT", 66), ("DRT", 73), ("DRT", 74), ("DRT", 85), ("DRT", 86), ("DRT", 87), ("DRT", 90), ("DRT", 91),
    ("DRT", 122), ("DRT", 416), ("DRT", 417), ("DRT", 1231), ("GRT", 274), ("GRT", 283),
}
MESSAGE = re.compile(r"^\[(INFO|WARNING|ERROR|CRITICAL)\s+([A-Z]+)-(\d+)\]\s*(.*)$")
PIN_ACCESS_START = ("DRT", 165)
PIN_ACCESS_END = ("DRT", 166)
EXPECTED = ((PIN_ACCESS_START, "start of pin access"), (PIN_ACCESS_END, "end of pin access"),
            (("GRT", 14), "count of globally routed nets"), (("DRT", 198), "end of detailed routing"))
NO_ACCESS = ("stdCellPinNoAp", "macroNoAp")
SUMMARY = re.compile(r"^#(" + "|".join(NO_ACCESS) + r")\s*=\s*(\d+)$")
UNIQUE = re.compile(r"^#unique\s+instances\s*=\s*(\d+)$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
BBOX = re.compile(r"bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+")
ROUTED = "gavrel routed:"
DONE = "gavrel access done"

COMPONENT = re.compile(r"^- (\S+) (\S+) \+ (?:FIXED|PLACED) \( (-?\d+) (-?\d+) \) (N|S|FN|FS|W|E|FW|FE) ;$")


class AccessError(Exception):
    pass


# LEF reading

@dataclass
class Pin:
    name: str
    direction: str | None
    use: str

    @property
    def supply(self):
        return self.use in SUPPLY_NETS


@dataclass
class Macro:
    name: str
    width: float | None = None
    height: float | None = None
    pins: list = field(default_factory=list)

    def signal_pins(self):
        return [pin for pin in self.pins if not pin.supply]


@dataclass
class Library:
    sites: dict = field(default_factory=dict)
    macros: dict = field(default_factory=dict)


class _Tokens:
    def __init__(self, text, source):
        self.items = lef_tokens(text)
        self.position = 0
        self.source = source

    def next(self, what):
        if self.position >= len(self.items):
            raise AccessError(f"{self.source}: file ends inside {what}")
        token = self.items[self.position]
        self.position += 1
        return token

    def done(self):
        return self.position >= len(self.items)

    def statement(self, what):
        words = []
        while True:
            token = self.next(what)
            if token == ";":
                return words
            words.append(token)

    def skip_block(self, name, what):
        while True:
            if self.next(what) == "END" and self.next(what) == name:
                return

    def number(self, token, what):
        try:
            return float(token)
        except ValueError:
            raise AccessError(f"{self.source}: {what} has {token!r} where a number belongs") from None


def _close(tokens, name, what):
    closing = tokens.next(what)
    if closing != name:
        raise AccessError(f"{tokens.source}: {what} closes with END {closing}")


def _size(tokens, words, what):
    if len(words) != 3 or words[1] != "BY":
        raise AccessError(f"{tokens.source}: {what} has a garbled SIZE")
    return tokens.number(words[0], what), tokens.number(words[2], what)


def _read_pin(tokens, name, macro):
    what = f"PIN {name} of {macro}"
    direction, use = None, "SIGNAL"
    while True:
        token = tokens.next(what)
        if token == "END":
            _close(tokens, name, what)
            return Pin(name, direction, use)
        if token == "PORT":
            while tokens.next(what) != "END":
                pass
        elif token == "DIRECTION":
            words = tokens.statement(what)
            if not words:
                raise AccessError(f"{tokens.source}: {what} has an empty DIRECTION")
            direction = words[0]
        elif token == "USE":
            words = tokens.statement(what)
            if len(words) != 1:
                raise AccessError(f"{tokens.source}: {what} has a garbled USE")
            use = words[0]
        else:
            tokens.statement(what)


def _read_macro(tokens, name):
    what = f"MACRO {name}"
    macro = Macro(name)
    while True:
        token = tokens.next(what)
        if token == "END":
            _close(tokens, name, what)
            return macro
        if token == "SIZE":
            macro.width, macro.height = _size(tokens, tokens.statement(what), what)
        elif token == "PIN":
            pin = tokens.next(what)
            macro.pins.append(_read_pin(tokens, pin, name))
        elif token == "OBS":
            while tokens.next(what) != "END":
                pass
        else:
            tokens.statement(what)


def parse_lef(text, source="LEF"):
    """Sites and macros of a LEF text, with each macro's size and pins (name, direction, use)."""
    tokens = _Tokens(text, source)
    library = Library()
    while not tokens.done():
        token = tokens.next("the library")
        if token == "MACRO":
            name = tokens.next("MACRO")
            if name in library.macros:
                raise AccessError(f"{source}: MACRO {name} is defined twice")
            library.macros[name] = _read_macro(tokens, name)
        elif token == "SITE":
            name = tokens.next("SITE")
            size = None
            while True:
                word = tokens.next(f"SITE {name}")
                if word == "END":
                    if tokens.next(f"SITE {name}") != name:
                        raise AccessError(f"{source}: SITE {name} is not closed")
                    break
                words = tokens.statement(f"SITE {name}")
                if word == "SIZE":
                    size = _size(tokens, words, f"SITE {name}")
            if size is None:
                raise AccessError(f"{source}: SITE {name} has no SIZE")
            library.sites[name] = size
        elif token in ("PROPERTYDEFINITIONS", "UNITS", "SPACING"):
            tokens.skip_block(token, token)
        elif token in ("LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"):
            name = tokens.next(token)
            tokens.skip_block(name, f"{token} {name}")
        elif token == "END":
            if tokens.next("the library") != "LIBRARY":
                raise AccessError(f"{source}: stray END outside any block")
            break
        else:
            tokens.statement("the library")
    return library


def read_lef(path):
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"LEF {path} is missing")
    return parse_lef(path.read_text(), str(path))


def check_cell(macro, site):
    """Reasons why a Gavrel macro can't take part in the array, or an empty list."""
    height = site[1]
    problems = []
    if macro.width is None:
        problems.append(f"{macro.name} has no SIZE")
    elif round(macro.height * DBU) != round(height * DBU):
        problems.append(f"{macro.name} is {macro.height} um high, but a row is {height} um")
    if not macro.signal_pins():
        problems.append(f"{macro.name} has no signal PIN")
    for pin in macro.signal_pins():
        if pin.direction not in DIRECTIONS:
            problems.append(f"{macro.name} pin {pin.name} has DIRECTION {pin.direction}")
    for use in SUPPLY_NETS:
        if not any(pin.use == use for pin in macro.pins):
            problems.append(f"{macro.name} has no PIN of USE {use}")
    return problems


# array and nets

@dataclass
class Instance:
    name: str
    macro: Macro
    x: int
    y: int
    orient: str
    gavrel: bool

    @cached_property
    def center(self):
        return self.x + round(self.macro.width * DBU) // 2, self.y + round(self.macro.height * DBU) // 2


@dataclass
class Net:
    name: str
    driver: tuple
    loads: list = field(default_factory=list)


@dataclass
class Array:
    width: int
    height: int
    site: tuple
    rows: list
    instances: list
    nets: list


def _distance(first, second):
    (x1, y1), (x2, y2) = first.center, second.center
    return abs(x1 - x2) + abs(y1 - y2)


def _kit_terms(instances, direction):
    terms = []
    for index, instance in enumerate(instances):
        if instance.gavrel:
            continue
        for pin in instance.macro.signal_pins():
            if (pin.direction == "OUTPUT") == (direction == "OUTPUT"):
                terms.append((index, pin.name))
    return terms


def nearest(instances, origin, candidates):
    return min(candidates, key=lambda term: (_distance(instances[origin], instances[term[0]]), term))


def track_offsets(site_width, tracks, origin=0):
    """Every offset from the tracks, modulo their pitch, that a site of a row starting at origin can take."""
    offset, pitch = tracks
    count = pitch // math.gcd(site_width, pitch)
    return sorted({(origin + k * site_width - offset) % pitch for k in range(count)})


def build_array(cells, kit, site, tracks):
    """Every Gavrel cell in every flip at every track offset, with kit cells between and around, and nets from kit
    cells to every signal pin."""
    if not cells:
        raise AccessError("no Gavrel cell to place")
    site_width, row_height = round(site[0] * DBU), round(site[1] * DBU)
    track_offset, pitch = tracks
    offsets = track_offsets(site_width, tracks)
    group = max(2, max(len(cell.signal_pins()) for cell in cells))
    instances = []

    def slot(macro):
        return -(-round(macro.width * DBU) // site_width) * site_width

    def place(macro, x, y, orient, name=None):
        instances.append(Instance(name or f"kit_{len(instances)}", macro, x, y, orient, name is not None))
        return x + slot(macro)

    def fill(x, y, orient):
        for step in range(group):
            x = place(kit[FILL[step % len(FILL)]], x, y, orient)
        return x

    # one flip-flop opens each row, because its pin access costs far more than that of the other kit cells
    margin = MARGIN_SITES * site_width
    width = margin
    for row, (orient, flips) in enumerate(ROWS):
        if not flips:
            continue
        y = row * row_height
        x = fill(place(kit[FLOP], margin, y, orient), y, orient)

        # every site takes the first cell and flip that still lacks its offset; a site that none lacks stays empty
        missing = {(cell.name, flip): set(offsets) for cell in cells for flip in flips}
        while any(missing.values()):
            offset = (x - track_offset) % pitch
            choice = next(((cell, flip) for cell in cells for flip in flips if offset in missing[cell.name, flip]), None)
            if choice is None:
                x += site_width
                continue
            cell, flip = choice
            missing[cell.name, flip].remove(offset)
            x = fill(place(cell, x, y, flip, f"{cell.name}_{flip}_{offset}"), y, orient)
        width = max(width, x)
    for row, (orient, flips) in enumerate(ROWS):
        if flips:
            continue
        y = row * row_height
        x = place(kit[FLOP], margin, y, orient)
        step = 0
        while x + slot(kit[FILL[step % len(FILL)]]) <= width:
            x = place(kit[FILL[step % len(FILL)]], x, y, orient)
            step += 1
    width += margin

    nets = []
    outputs = _kit_terms(instances, "OUTPUT")
    inputs = _kit_terms(instances, "INPUT")
    for index, instance in enumerate(instances):
        if not instance.gavrel:
            continue
        for pin in instance.macro.signal_pins():
            term = (index, pin.name)
            pool = inputs if pin.direction == "OUTPUT" else outputs
            if not pool:
                raise AccessError(f"no kit cell is left for {instance.name}/{pin.name}")
            other = nearest(instances, index, pool)
            pool.remove(other)
            if pin.direction == "OUTPUT":
                nets.append(Net(f"net_{len(nets)}", term, [other]))
            else:
                nets.append(Net(f"net_{len(nets)}", other, [term]))

    # kit pins among themselves
    spare = []
    for term in outputs:
        candidates = [load for load in inputs if load[0] != term[0]]
        if not candidates:
            continue
        load = nearest(instances, term[0], candidates)
        inputs.remove(load)
        spare.append(Net(f"net_{len(nets) + len(spare)}", term, [load]))
    nets += spare
    for term in list(inputs):
        others = [net for net in nets if net.driver[0] != term[0]]
        if not others:
            raise AccessError(f"no net can drive {instances[term[0]].name}/{term[1]}")
        light = [net for net in others if len(net.loads) < FANOUT] or others
        net = min(light, key=lambda net: (_distance(instances[term[0]], instances[net.driver[0]]), net.name))
        net.loads.append(term)

    rows = [(row * row_height, orient) for row, (orient, _) in enumerate(ROWS)]
    return Array(width, len(ROWS) * row_height, (site_width, row_height), rows, instances, nets)


def write_def(array, path):
    site_width, _ = array.site
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        "DESIGN gavrel_access ;",
        f"UNITS DISTANCE MICRONS {DBU} ;",
        f"DIEAREA ( 0 0 ) ( {array.width} {array.height} ) ;",
    ]
    for index, (y, orient) in enumerate(array.rows):
        lines.append(f"ROW row_{index} {SITE} 0 {y} {orient} DO {array.width // site_width} BY 1 STEP {site_width} 0 ;")
    lines.append(f"COMPONENTS {len(array.instances)} ;")
    for instance in array.instances:
        lines.append(f"- {instance.name} {instance.macro.name} + FIXED ( {instance.x} {instance.y} ) {instance.orient} ;")
    lines += ["END COMPONENTS", f"NETS {len(array.nets)} ;"]
    for net in array.nets:
        terms = " ".join(f"( {array.instances[index].name} {pin} )" for index, pin in [net.driver, *net.loads])
        lines.append(f"- {net.name} {terms} + USE SIGNAL ;")
    lines += ["END NETS", "END DESIGN", ""]
    Path(path).write_text("\n".join(lines))


# track offsets of the written array

def read_tracks(text, layer=TRACK_LAYER):
    """x offset and x pitch of a layer in the platform's make_tracks.tcl, in database units."""
    found = [line.split() for line in text.splitlines() if line.split()[:2] == ["make_tracks", layer]]
    if len(found) != 1:
        raise AccessError(f"make_tracks.tcl sets the {layer} tracks {len(found)} times, not once")
    words = found[0][2:]
    if len(words) % 2 or not all(word.startswith("-") for word in words[::2]):
        raise AccessError(f"make_tracks.tcl has a garbled {layer} line: {' '.join(found[0])}")
    options = dict(zip(words[::2], words[1::2]))
    values = []
    for key in ("-x_offset", "-x_pitch"):
        if key not in options:
            raise AccessError(f"make_tracks.tcl gives {layer} no {key}")
        try:
            value = Decimal(options[key]) * DBU
        except InvalidOperation:
            raise AccessError(f"make_tracks.tcl gives {layer} {key} {options[key]!r}, not a number") from None
        if not value.is_finite() or value != value.to_integral_value():
            raise AccessError(f"{layer} {key} {options[key]} is off the {1 / DBU} um grid")
        values.append(int(value))
    if values[1] <= 0:
        raise AccessError(f"{layer} -x_pitch is {options['-x_pitch']}")
    return tuple(values)


def read_components(text):
    """Database units and placed components (name, macro, x, y, orient) of a DEF text."""
    lines = [line.strip() for line in text.splitlines()]
    units = [line for line in lines if line.startswith("UNITS DISTANCE MICRONS")]
    if len(units) != 1 or not re.fullmatch(r"UNITS DISTANCE MICRONS \d+ ;", units[0]):
        raise AccessError("DEF lacks a single UNITS DISTANCE MICRONS line")
    starts = [index for index, line in enumerate(lines) if line.startswith("COMPONENTS")]
    if len(starts) != 1:
        raise AccessError(f"DEF has {len(starts)} COMPONENTS sections, not one")
    declared = re.fullmatch(r"COMPONENTS (\d+) ;", lines[starts[0]])
    if not declared:
        raise AccessError(f"DEF has a garbled line: {lines[starts[0]]}")
    components = []
    for line in lines[starts[0] + 1:]:
        if line == "END COMPONENTS":
            break
        match = COMPONENT.match(line)
        if not match:
            raise AccessError(f"DEF has a component line that is not understood: {line[:80]}")
        name, macro, x, y, orient = match.groups()
        components.append((name, macro, int(x), int(y), orient))
    else:
        raise AccessError("DEF ends inside COMPONENTS")
    if len(components) != int(declared.group(1)):
        raise AccessError(f"DEF declares {declared.group(1)} components but lists {len(components)}")
    return int(units[0].split()[3]), components


def offset_gaps(text, names, site_width, tracks):
    """Offsets from the tracks, per Gavrel macro and flip, that no instance of a DEF text takes."""
    units, components = read_components(text)
    if units != DBU:
        raise AccessError(f"DEF is in {units} units per micron, not {DBU}")
    offset, pitch = tracks
    seen = {}
    for _, macro, x, _, orient in components:
        seen.setdefault((macro, orient), set()).add((x - offset) % pitch)
    gaps = []
    for name in names:
        for flip in FLIPS:
            missing = sorted(set(track_offsets(site_width, tracks)) - seen.get((name, flip), set()))
            if missing:
                gaps.append(f"{name} {flip} misses the offsets {', '.join(str(value) for value in missing)}")
    return gaps


# router run

def routing_layers(config_text):
    """MIN_ROUTING_LAYER and MAX_ROUTING_LAYER of the platform's config.mk."""
    layers = {}
    for key in ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER"):
        found = re.findall(rf"^\s*export\s+{key}\s*\??=\s*(\S+)\s*$", config_text, re.MULTILINE)
        if len(found) != 1:
            raise AccessError(f"config.mk sets {key} {len(found)} times, not once")
        layers[key] = found[0]
    return layers


def write_script(path, files, lefs, def_path, report_path, layers, supplies):
    lines = [f"set_thread_count {THREADS}"]
    lines += [f"read_lef {{{lef}}}" for lef in lefs]
    lines.append(f"read_def {{{def_path}}}")
    for net, (use, names) in supplies.items():
        pattern = "^(" + "|".join(sorted(names)) + ")$"
        lines.append(f"add_global_connection -net {net} -pin_pattern {{{pattern}}} -{use.lower()}")
    lines.append("global_connect")
    lines.append(f"source {{{files['tracks']}}}")
    for key, value in layers.items():
        lines.append(f"set ::env({key}) {value}")
    lines.append(f"source {{{files['fastroute']}}}")
    lines.append(f"global_route -congestion_iterations {CONGESTION_ITERATIONS} -verbose")
    lines.append(f"detailed_route -output_drc {{{report_path}}} -droute_end_iter {ROUTE_ITERATIONS} "
                 f"-or_seed {SEED} -verbose 1")
    lines.append(f'puts "{ROUTED} [design_is_routed -verbose]"')
    lines.append(f'puts "{DONE}"')
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass
class Outcome:
    violations: int | None = None
    unique: int | None = None
    pin_access: list = field(default_factory=list)
    failure: str | None = None


def parse_report(text):
    """Violations in a detailed_route -output_drc report; an empty report holds none."""
    count = 0
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            if inside:
                raise AccessError(f"DRC report line {number} starts a violation before the last one has a bbox")
            count += 1
            inside = True
        elif inside and stripped.startswith("srcs:"):
            continue
        elif inside and BBOX.fullmatch(stripped):
            inside = False
        else:
            raise AccessError(f"DRC report line {number} is not understood: {stripped[:80]}")
    if inside:
        raise AccessError("DRC report ends inside a violation")
    return count


def parse_log(text):
    """Pin-access messages, the last violation count and the first missing or failing line of an openroad log."""
    outcome = Outcome()
    seen = set()
    inside = False
    routed = None
    summary = {}
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        match = MESSAGE.match(line)
        if match:
            level, tool, number = match.group(1), match.group(2), int(match.group(3))
            key = (tool, number)
            seen.add(key)
            if key == PIN_ACCESS_START:
                inside = True
            elif key == PIN_ACCESS_END:
                inside = False
            if level != "INFO" and (key in PIN_ACCESS_IDS or (inside and tool == "DRT")):
                outcome.pin_access.append(line)
        found = SUMMARY.match(line)
        if found:
            summary[found.group(1)] = int(found.group(2))
            if int(found.group(2)):
                outcome.pin_access.append(line)
        found = UNIQUE.match(line)
        if found:
            outcome.unique = int(found.group(1))
        found = VIOLATIONS.search(line)
        if found:
            outcome.violations = int(found.group(1))
        if line.startswith(ROUTED):
            routed = line[len(ROUTED):].strip()

    if outcome.pin_access:
        outcome.failure = f"{len(outcome.pin_access)} pin-access errors, the first: {outcome.pin_access[0]}"
        return outcome
    errors = [line for line in lines if line.startswith(("[ERROR", "[CRITICAL"))]
    if errors:
        outcome.failure = errors[0]
        return outcome
    for key, what in EXPECTED:
        if key not in seen:
            outcome.failure = f"log lacks the {what} ({key[0]}-{key[1]:04d})"
            return outcome
    for name in NO_ACCESS:
        if name not in summary:
            outcome.failure = f"log lacks the pin access count #{name}"
            return outcome
    if outcome.violations is None:
        outcome.failure = "log lacks a violation count of the detailed router"
    elif routed is None or DONE not in lines:
        outcome.failure = "log lacks the last lines of the script"
    elif routed != "1":
        outcome.failure = f"nets are left unrouted ({ROUTED} {routed})"
    return outcome


def judge(log_text, report_text, returncode):
    """Outcome of a router run from its log, its DRC report (None when missing) and openroad's exit code."""
    outcome = parse_log(log_text)
    if outcome.pin_access:
        return outcome
    if returncode != 0:
        outcome.failure = f"openroad exited with {returncode}" + (f", {outcome.failure}" if outcome.failure else "")
        return outcome
    if outcome.failure:
        return outcome
    if report_text is None:
        outcome.failure = "the DRC report of the detailed router is missing"
        return outcome
    try:
        counted = parse_report(report_text)
    except AccessError as error:
        outcome.failure = str(error)
        return outcome
    if counted != outcome.violations:
        outcome.failure = f"the DRC report holds {counted} violations, but the log ends with {outcome.violations}"
    elif counted:
        outcome.failure = f"{counted} violations are left after detailed routing"
    return outcome


def platform_files():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise AccessError("FLOW_HOME is not set")
    files = {name: Path(home) / path for name, path in
             (("tech", TECH_LEF), ("kit", KIT_LEF), ("tracks", TRACKS), ("fastroute", FASTROUTE), ("config", CONFIG))}
    for path in files.values():
        if not path.is_file():
            raise AccessError(f"platform file {path} is missing")
    return files


def read_cells(lef_folder, kit, site):
    lefs = sorted(Path(lef_folder).glob("*.lef"))
    if not lefs:
        raise AccessError(f"no LEF in {lef_folder}")
    cells = {}
    for lef in lefs:
        library = read_lef(lef)
        if not library.macros:
            raise AccessError(f"{lef} has no MACRO")
        for macro in library.macros.values():
            if macro.name in kit or macro.name in cells:
                raise AccessError(f"MACRO {macro.name} of {lef} is defined twice")
            problems = check_cell(macro, site)
            if problems:
                raise AccessError(f"{lef}: {problems[0]}")
            cells[macro.name] = macro
    return lefs, list(cells.values())


def supply_names(macros):
    supplies = {}
    for macro in macros:
        for pin in macro.pins:
            if pin.supply:
                supplies.setdefault(SUPPLY_NETS[pin.use], (pin.use, set()))[1].add(pin.name)
    return supplies


def run(lef_folder, out_folder):
    """Place, route and judge the array; returns the array and the outcome."""
    files = platform_files()
    tool = shutil.which("openroad")
    if tool is None:
        raise AccessError("openroad is not on PATH")
    kit = read_lef(files["kit"])
    if SITE not in kit.sites:
        raise AccessError(f"{files['kit']} has no SITE {SITE}")
    missing = [name for name in KIT_CELLS if name not in kit.macros]
    if missing:
        raise AccessError(f"{files['kit']} lacks {', '.join(missing)}")
    lefs, cells = read_cells(lef_folder, kit.macros, kit.sites[SITE])
    tracks = read_tracks(files["tracks"].read_text())
    array = build_array(cells, kit.macros, kit.sites[SITE], tracks)

    out = Path(out_folder).resolve()
    out.mkdir(parents=True, exist_ok=True)
    def_path, script, report, log = (out / name for name in ("array.def", "route.tcl", "drc.rpt", "route.log"))
    for stale in (report, log):
        stale.unlink(missing_ok=True)
    write_def(array, def_path)
    gaps = offset_gaps(def_path.read_text(), [cell.name for cell in cells], array.site[0], tracks)
    if gaps:
        raise AccessError(f"the array leaves {len(gaps)} flips short of an offset, the first: {gaps[0]}")
    write_script(script, files, [files["tech"], files["kit"], *(lef.resolve() for lef in lefs)], def_path, report,
                 routing_layers(files["config"].read_text()),
                 supply_names([*cells, *(kit.macros[name] for name in KIT_CELLS)]))

    environment = dict(os.environ, OMP_NUM_THREADS=str(THREADS))
    with open(log, "w") as handle:
        finished = subprocess.run([tool, "-no_init", "-no_splash", "-exit", str(script)], cwd=out,
                                  stdout=handle, stderr=subprocess.STDOUT, env=environment)
    report_text = report.read_text() if report.is_file() else None
    return array, judge(log.read_text(), report_text, finished.returncode)


def _count(value):
    return "?" if value is None else str(value)


def access(arguments):
    start = time.monotonic()
    try:
        array, outcome = run(arguments.lef, arguments.out)
    except AccessError as error:
        print(f"access: FAIL {error}")
        return 1
    print(f"access: {len(array.instances)} instances, {_count(outcome.unique)} unique in pin access, "
          f"{len(array.nets)} nets, {_count(outcome.violations)} violations, {len(outcome.pin_access)} pin-access errors, "
          f"{time.monotonic() - start:.1f} s")
    if outcome.failure:
        print(f"access: FAIL {outcome.failure}")
        return 1
    print("access: PASS")
    return 0


def add_arguments(parser):
    parser.add_argument("--lef", default="build/lef", help="folder of the Gavrel LEF files (default: build/lef)")
    parser.add_argument("--out", default="build/access", help="run folder (default: build/access)")
    parser.set_defaults(run=access)

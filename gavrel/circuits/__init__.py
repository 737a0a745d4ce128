"""Circuit families as data, and the size sets that turn them into cells."""

import importlib
import math
import pkgutil
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import ModuleType

KINDS = {
    "n": ("sg13_lv_nmos", "VSS"),
    "p": ("sg13_lv_pmos", "VDD"),
}

FAMILY_FIELDS = ("NAME", "PORTS", "INPUTS", "OUTPUTS", "TOPOLOGY", "STORAGE", "STATE", "WRITTEN", "COLUMNS")
SIZE_KEYS = ("width", "fingers")
TOP_KEYS = ("cell", "family", "devices")


class SizeSetError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    fingers: int
    length: float = 0.13

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"device {self.name}: kind {self.kind!r} is neither 'n' nor 'p'")

    @property
    def model(self) -> str:
        return KINDS[self.kind][0]

    @property
    def bulk(self) -> str:
        return KINDS[self.kind][1]

    @property
    def total_width(self) -> float:
        # round away the float noise of width x fingers (0.3 x 3)
        return round(self.width * self.fingers, 6)

    def terminals(self) -> tuple[str, str, str, str]:
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class SizeSet:
    cell: str
    family: ModuleType
    sizes: dict[str, tuple[float, int]]


@dataclass
class Cell:
    name: str
    family: ModuleType
    devices: list[Device]

    def nets(self) -> tuple[str, ...]:
        """Ports in subckt order, then internal nets in order of first use."""
        names = list(self.family.PORTS)
        for device in self.devices:
            for net in device.terminals():
                if net not in names:
                    names.append(net)
        return tuple(names)

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise ValueError(f"cell {self.name} has no device {name!r}")


def families() -> tuple[str, ...]:
    return tuple(sorted(info.name for info in pkgutil.iter_modules(__path__)))


def family(name: str) -> ModuleType:
    if name not in families():
        known = ", ".join(families())
        raise ValueError(f"unknown circuit family {name!r} (known: {known})")
    module = importlib.import_module(f"{__name__}.{name}")
    _check_family(module)
    return module


def _check_family(module: ModuleType):
    missing = [field for field in FAMILY_FIELDS if not hasattr(module, field)]
    if missing:
        raise ValueError(f"family module {module.__name__} lacks {', '.join(missing)}")

    names = [row[0] for row in module.TOPOLOGY]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"family {module.NAME}: device names repeated: {', '.join(repeated)}")

    for row in module.TOPOLOGY:
        if len(row) != 5 or row[1] not in KINDS:
            raise ValueError(f"family {module.NAME}: malformed topology row {row!r}")

    for pin in module.INPUTS + module.OUTPUTS + ("VDD", "VSS"):
        if pin not in module.PORTS:
            raise ValueError(f"family {module.NAME}: pin {pin} is not among the ports")

    nets = {net for row in module.TOPOLOGY for net in row[2:]}
    for net in module.STORAGE:
        if net not in nets:
            raise ValueError(f"family {module.NAME}: storage net {net} is on no device")

    if set(module.STATE) != set(module.STORAGE) or any(level not in (0, 1) for level in module.STATE.values()):
        raise ValueError(f"family {module.NAME}: STATE must give every storage net a level of 0 or 1")
    if not module.WRITTEN:
        raise ValueError(f"family {module.NAME}: WRITTEN names no net")
    stray = [net for net in module.WRITTEN if net not in module.STORAGE]
    if stray:
        raise ValueError(f"family {module.NAME}: written nets {', '.join(stray)} are not storage nets")


def load_sizes(path, limits=None) -> SizeSet:
    """Read a size set. limits, from the template, gives each kind's least and greatest finger width in um, the
    least and greatest finger count and the drawing grid in um."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizeSetError(f"size set {path}: cannot be read ({error.strerror})") from None

    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizeSetError(f"size set {path}: not valid TOML ({error})") from None

    for key in TOP_KEYS:
        if key not in data:
            raise SizeSetError(f"size set {path}: missing key {key!r}")
    extra = sorted(set(data) - set(TOP_KEYS))
    if extra:
        raise SizeSetError(f"size set {path}: unknown keys {', '.join(extra)}")

    cell = data["cell"]
    if cell != path.stem:
        raise SizeSetError(f"size set {path}: cell {cell!r} does not match the file name {path.stem!r}")

    if not isinstance(data["family"], str):
        raise SizeSetError(f"size set {path}: family must be a string")
    try:
        module = family(data["family"])
    except ValueError as error:
        raise SizeSetError(f"size set {path}: {error}") from None

    devices = data["devices"]
    if not isinstance(devices, dict):
        raise SizeSetError(f"size set {path}: devices must be a table")
    wanted = [row[0] for row in module.TOPOLOGY]
    unknown = [name for name in devices if name not in wanted]
    if unknown:
        raise SizeSetError(f"size set {path}: family {module.NAME} has no device {', '.join(unknown)}")
    absent = [name for name in wanted if name not in devices]
    if absent:
        raise SizeSetError(f"size set {path}: no size for {', '.join(absent)}")

    kinds = {row[0]: row[1] for row in module.TOPOLOGY}
    sizes = {}
    for name in wanted:
        sizes[name] = _device_size(path, name, devices[name])
        if limits is not None:
            least, greatest = limits[kinds[name]]
            width, fingers = sizes[name]
            if not limits["fingers"][0] <= fingers <= limits["fingers"][1]:
                raise SizeSetError(f"size set {path}: {name} has {fingers} fingers, outside the template's "
                                   f"{limits['fingers'][0]} to {limits['fingers'][1]}")
            steps = width / limits["grid"]
            if abs(steps - round(steps)) > 1e-6:
                raise SizeSetError(f"size set {path}: {name} width {width} um is off the {limits['grid']} um "
                                   f"drawing grid")
            if round(width, 6) > round(greatest, 6):
                raise SizeSetError(f"size set {path}: {name} width {width} um is wider than the {kinds[name]}MOS row "
                                   f"allows ({greatest:.3f} um)")
            if round(width, 6) < round(least, 6):
                raise SizeSetError(f"size set {path}: {name} width {width} um is narrower than a contact takes "
                                   f"({least:.3f} um)")
    return SizeSet(cell=cell, family=module, sizes=sizes)


def _device_size(path: Path, name: str, entry) -> tuple[float, int]:
    if not isinstance(entry, dict):
        raise SizeSetError(f"size set {path}: {name} must be a table of width and fingers")
    for key in SIZE_KEYS:
        if key not in entry:
            raise SizeSetError(f"size set {path}: {name} lacks {key!r}")
    extra = sorted(set(entry) - set(SIZE_KEYS))
    if extra:
        raise SizeSetError(f"size set {path}: {name} has unknown keys {', '.join(extra)}")

    # bool is an int in Python, so it is refused by name
    width = entry["width"]
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width) or width <= 0:
        raise SizeSetError(f"size set {path}: {name} width {width!r} is not a positive number")

    fingers = entry["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizeSetError(f"size set {path}: {name} fingers {fingers!r} is not a positive integer")

    return float(width), fingers


def build(path, limits=None) -> Cell:
    size_set = load_sizes(path, limits)
    devices = []
    for name, kind, drain, gate, source in size_set.family.TOPOLOGY:
        width, fingers = size_set.sizes[name]
        devices.append(Device(name, kind, drain, gate, source, width, fingers))
    return Cell(name=size_set.cell, family=size_set.family, devices=devices)

import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from gavrel.layout.template import FINGERS, nm

SUPPLIES = ("VDD", "VSS")
ROWS = ("n", "p")
GAP = "-"

# a device of more fingers belongs to a drive strength beyond this library


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    kind: str
    index: int
    left: str
    right: str
    gate: str
    width: int
    source: str


@dataclass
class Slot:
    n: Finger | None = None
    p: Finger | None = None

    def row(self, row):
        return self.n if row == "n" else self.p


@dataclass
class Placement:
    template: object
    slots: list
    ports: tuple
    nets: dict = field(default_factory=dict)
    origin: int = 0
    width: int = 0

    @property
    def positions(self):
        return 2 * len(self.slots) + 1

    def gate_x(self, slot):
        return self.x(2 * slot + 1)

    def x(self, position):
        return self.origin + position * self.template.half

    def finger(self, row, slot):
        if 0 <= slot < len(self.slots):
            return self.slots[slot].row(row)
        return None

    def sd_net(self, row, position):
        """Net of the diffusion at a source/drain position, or None where the row has none."""
        slot = position // 2
        left = self.finger(row, slot - 1)
        right = self.finger(row, slot)
        if left and right and left.right != right.left:
            raise PlacementError(f"{left.device} and {right.device} share a diffusion but not a net")
        if left:
            return left.right
        if right:
            return right.left
        return None

    def contacted(self, row, position):
        net = self.sd_net(row, position)
        if net is None:
            return False
        if net in SUPPLIES or net in self.ports:
            return True
        uses = self.nets.get(net, [])
        return any(use != ("sd", row, position) for use in uses)

    def row_span(self, row, width):
        template = self.template
        if row == "n":
            return template.n_outer, template.n_outer + width
        return template.p_outer - width, template.p_outer

    def activ(self):
        """Activ box of every finger as (row, slot, (left, bottom, right, top)).

        A finger reaches its neighbours' gates, and where it is wider it stops Gat.d short of the narrower gate.
        """
        template = self.template
        gate_space = nm(template.rules["Gat.d"], template.grid)
        boxes = []
        for row in ROWS:
            for slot in range(len(self.slots)):
                finger = self.finger(row, slot)
                if finger is None:
                    continue
                bottom, top = self.row_span(row, finger.width)
                gate_x = self.gate_x(slot)
                edges = []
                for side in (-1, 1):
                    neighbour = self.finger(row, slot + side)
                    if neighbour is None:
                        edges.append(gate_x + side * (template.half + template.sd_end))
                    elif finger.width > neighbour.width:
                        edges.append(gate_x + side * (template.pitch - template.gate_half - gate_space))
                    else:
                        edges.append(gate_x + side * (template.pitch - template.gate_half))
                boxes.append((row, slot, (edges[0], bottom, edges[1], top)))
        return boxes

    def columns(self):
        """Per-column rows, one entry a finger with the side of its source or drain that is on its left."""
        return {row: [GAP if slot.row(row) is None else f"{slot.row(row).device}:{_side(slot.row(row))}"
                      for slot in self.slots] for row in ROWS}

    def order(self):
        """The row orders of this placement, as the committed order file holds them."""
        fingers = Counter(slot.row(row).device for slot in self.slots for row in ROWS if slot.row(row))
        return group(self.columns(), fingers)


def _side(finger):
    # a device whose source and drain share a net has no side of its own, so its fingers alternate by place
    if finger.left == finger.right:
        return "s" if finger.index % 2 == 0 else "d"
    return "s" if finger.left == finger.source else "d"


def check_width(device, template):
    if device.fingers not in FINGERS:
        raise PlacementError(f"{device.name}: {device.fingers} fingers is outside the template's range "
                             f"{FINGERS.start} to {FINGERS.stop - 1}")
    width = nm(device.width, template.grid)
    if width < template.least_width:
        raise PlacementError(f"{device.name}: {device.width} um a finger is narrower than a contact takes "
                             f"({template.least_width / 1000} um)")
    greatest = template.greatest_width(device.kind)
    if width > greatest:
        raise PlacementError(f"{device.name}: {device.width} um a finger is wider than the {device.kind}MOS row "
                             f"allows ({greatest / 1000} um)")


def parse_entry(entry):
    """'MN1:s' is MN1 with its source on the left, 'MN1:d' with its drain there, '-' an empty gate column."""
    if entry == GAP:
        return None
    if not isinstance(entry, str) or entry.count(":") != 1:
        raise PlacementError(f"row entry {entry!r} is neither '-' nor DEVICE:s or DEVICE:d")
    name, side = entry.split(":")
    if side not in ("s", "d") or not name:
        raise PlacementError(f"row entry {entry!r} is neither '-' nor DEVICE:s or DEVICE:d")
    return name, side


def _check_rows(order):
    if set(order) != set(ROWS):
        raise PlacementError(f"an order needs exactly the rows n and p, not {sorted(order)}")


def fingers_of(name, side, count):
    """The per-column entries of one device, the first finger turned as written and the others alternating."""
    other = "d" if side == "s" else "s"
    return [f"{name}:{side if index % 2 == 0 else other}" for index in range(count)]


def expand(cell, order):
    """Per-column rows of a committed order.

    The entries at one index of the two rows form a group as wide as its wider entry, and the narrower row is
    padded with empty columns after its own fingers.
    """
    devices = {device.name: device for device in cell.devices}
    _check_rows(order)
    named = set()
    for row in ROWS:
        for entry in order[row]:
            parsed = parse_entry(entry)
            if parsed is None:
                continue
            name = parsed[0]
            if name not in devices:
                raise PlacementError(f"the order names {name}, which the cell lacks")
            if devices[name].kind != row:
                raise PlacementError(f"{name} is a {devices[name].kind}MOS device in the {row}MOS row")
            if name in named:
                raise PlacementError(f"the order names {name} twice, and one entry stands for all its fingers")
            named.add(name)

    length = max(len(order[row]) for row in ROWS)
    rows = {row: list(order[row]) + [GAP] * (length - len(order[row])) for row in ROWS}
    columns = {row: [] for row in ROWS}
    for index in range(length):
        parts = {}
        for row in ROWS:
            parsed = parse_entry(rows[row][index])
            parts[row] = [GAP] if parsed is None else fingers_of(*parsed, devices[parsed[0]].fingers)
        width = max(len(part) for part in parts.values())
        for row in ROWS:
            columns[row] += parts[row] + [GAP] * (width - len(parts[row]))
    return columns


def _shown(entry):
    return "nothing" if entry is None else "an empty column" if entry == GAP else entry


def group(columns, fingers):
    """The committed form of per-column rows, given the finger count of each device.

    Each device's run of fingers becomes one entry, and the empty columns that pad the narrower row of a group
    are taken into it.
    """
    _check_rows(columns)
    length = max(len(columns[row]) for row in ROWS)
    rows = {row: list(columns[row]) + [GAP] * (length - len(columns[row])) for row in ROWS}
    order = {row: [] for row in ROWS}
    seen = set()
    start = 0
    while start < length:
        heads = {}
        for row in ROWS:
            entry = rows[row][start]
            parsed = parse_entry(entry)
            if parsed is None:
                heads[row] = (entry, [GAP])
                continue
            if parsed[0] in seen:
                raise PlacementError(f"gate column {start + 1} of {length}: the fingers of {parsed[0]} stand apart")
            seen.add(parsed[0])
            heads[row] = (entry, fingers_of(*parsed, fingers[parsed[0]]))
        width = max(len(part) for _, part in heads.values())
        for row in ROWS:
            entry, part = heads[row]
            wanted = part + [GAP] * (width - len(part))
            found = rows[row][start:start + width] + [None] * width
            for offset, (have, need) in enumerate(zip(found, wanted)):
                if have != need:
                    raise PlacementError(
                        f"gate column {start + offset + 1} of {length}: the {row}MOS row holds {_shown(have)} "
                        f"where the group of {heads['n'][0]} and {heads['p'][0]} needs {_shown(need)}")
            order[row].append(entry)
        start += width

    for row in ROWS:
        while order[row] and order[row][-1] == GAP:
            order[row].pop()
    return order


def place(cell, template, order):
    """Expand the committed order into gate columns and lay the fingers there."""
    return place_columns(cell, template, expand(cell, order))


def place_columns(cell, template, columns):
    """Lay the fingers of each row one gate column each, as the per-column rows give them, and check the shared
    diffusions."""
    devices = {device.name: device for device in cell.devices}
    for device in cell.devices:
        check_width(device, template)
    _check_rows(columns)

    rows = {}
    counted = {name: 0 for name in devices}
    for row in ROWS:
        fingers = []
        for entry in columns[row]:
            parsed = parse_entry(entry)
            if parsed is None:
                fingers.append(None)
                continue
            name, side = parsed
            if name not in devices:
                raise PlacementError(f"the order names {name}, which the cell lacks")
            device = devices[name]
            if device.kind != row:
                raise PlacementError(f"{name} is a {device.kind}MOS device in the {row}MOS row")
            left, right = (device.source, device.drain) if side == "s" else (device.drain, device.source)
            fingers.append(Finger(name, device.kind, counted[name], left, right, device.gate,
                                  nm(device.width, template.grid), device.source))
            counted[name] += 1
        rows[row] = fingers

    wrong = [f"{name} ({count} of {devices[name].fingers})" for name, count in counted.items()
             if count != devices[name].fingers]
    if wrong:
        raise PlacementError(f"the order places the wrong number of fingers of {', '.join(wrong)}")

    length = max(len(rows["n"]), len(rows["p"]))
    for row in ROWS:
        rows[row] += [None] * (length - len(rows[row]))
        for left, right in zip(rows[row], rows[row][1:]):
            if left and right and left.right != right.left:
                raise PlacementError(f"{left.device} and {right.device} share a diffusion but not a net "
                                     f"({left.right} against {right.left})")
    slots = [Slot(n, p) for n, p in zip(rows["n"], rows["p"])]
    if not slots or any(slot.n is None and slot.p is None for slot in (slots[0], slots[-1])):
        raise PlacementError("an order must start and end with a finger")

    placement = Placement(template=template, slots=slots, ports=tuple(cell.family.PORTS))
    placement.nets = _net_uses(placement)
    content = placement.positions - 1
    width = -(-(content * template.half + 2 * template.edge_margin) // template.site) * template.site
    slack = width - content * template.half - 2 * template.edge_margin
    placement.origin = template.edge_margin + (slack // 2 // template.grid) * template.grid
    placement.width = width
    return placement


def order_path(sizes_path):
    path = Path(sizes_path)
    return path.with_name(f"{path.stem}.order.toml")


def load_order(path, cell_name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlacementError(f"order {path}: cannot be read ({error.strerror}); `make place` writes it") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PlacementError(f"order {path}: not valid TOML ({error})") from None
    if set(data) != {"cell", "n", "p"}:
        raise PlacementError(f"order {path}: needs exactly the keys cell, n and p")
    if data["cell"] != cell_name:
        raise PlacementError(f"order {path}: written for {data['cell']!r}, not {cell_name!r}")
    for row in ROWS:
        if not isinstance(data[row], list):
            raise PlacementError(f"order {path}: row {row} is not a list")
    return {row: list(data[row]) for row in ROWS}


def write_order(path, cell_name, order, comment):
    lines = [f"# {line}" if line else "#" for line in comment.splitlines()]
    lines.append(f'cell = "{cell_name}"')
    for row in ROWS:
        entries = ", ".join(f'"{entry}"' for entry in order[row])
        lines.append(f"{row} = [{entries}]")
    Path(path).write_text("\n".join(lines) + "\n")


def _net_uses(placement):
    uses = {}
    for position in range(0, placement.positions, 2):
        for row in ROWS:
            net = placement.sd_net(row, position)
            if net:
                uses.setdefault(net, []).append(("sd", row, position))
    for slot, entry in enumerate(placement.slots):
        for row in ROWS:
            finger = entry.row(row)
            if finger:
                uses.setdefault(finger.gate, []).append(("gate", row, slot))
    return uses

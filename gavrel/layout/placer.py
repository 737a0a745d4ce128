import tomllib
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

    def order(self):
        """The row orders of this placement, as the committed order file holds them."""
        rows = {}
        for row in ROWS:
            entries = []
            for slot in self.slots:
                finger = slot.row(row)
                entries.append(GAP if finger is None else f"{finger.device}:{_side(finger)}")
            while entries and entries[-1] == GAP:
                entries.pop()
            rows[row] = entries
        return rows


def _side(finger):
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


def place(cell, template, order):
    """Lay the fingers of each row in the committed order, one gate column each, and check the shared diffusions."""
    devices = {device.name: device for device in cell.devices}
    for device in cell.devices:
        check_width(device, template)
    if set(order) != set(ROWS):
        raise PlacementError(f"an order needs exactly the rows n and p, not {sorted(order)}")

    rows = {}
    counted = {name: 0 for name in devices}
    for row in ROWS:
        fingers = []
        for entry in order[row]:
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

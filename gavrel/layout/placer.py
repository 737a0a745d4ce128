from dataclasses import dataclass, field

from gavrel.layout.template import nm

SUPPLIES = ("VDD", "VSS")
ROWS = ("n", "p")

# a device of more fingers belongs to a drive strength beyond this library
FINGERS = range(1, 9)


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

    def sd_net(self, row, position):
        """Net of the diffusion at a source/drain position, or None where the row has none."""
        slot = position // 2
        left = self.slots[slot - 1].row(row) if slot >= 1 else None
        right = self.slots[slot].row(row) if slot < len(self.slots) else None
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

    def gate_nets(self, slot):
        """(net, rows) of each gate contact wanted at a slot: one for a common gate, else one a row."""
        n, p = self.slots[slot].n, self.slots[slot].p
        if n and p and n.gate == p.gate:
            return [(n.gate, "np")]
        return [(finger.gate, row) for row, finger in (("n", n), ("p", p)) if finger]

    def row_width(self, row, slot):
        if 0 <= slot < len(self.slots):
            finger = self.slots[slot].row(row)
            if finger:
                return finger.width
        return 0

    def contact_tracks(self, slot):
        """Tracks on which a poly contact of this slot keeps clear of the diffusion around it."""
        template = self.template
        n_top = template.n_outer + max(self.row_width("n", s) for s in (slot - 1, slot, slot + 1))
        p_bottom = template.p_outer - max(self.row_width("p", s) for s in (slot - 1, slot, slot + 1))
        return [index for index, y in enumerate(template.tracks)
                if y - template.gate_clear >= n_top and y + template.gate_clear <= p_bottom]


def _fingers(device, template, orientation):
    """Fingers of a device left to right; orientation 0 puts the source on the left."""
    width = nm(device.width, template.grid)
    ends = (device.source, device.drain) if orientation == 0 else (device.drain, device.source)
    fingers = []
    for index in range(device.fingers):
        left, right = ends if index % 2 == 0 else ends[::-1]
        fingers.append(Finger(device.name, device.kind, index, left, right, device.gate, width))
    return fingers


def _check_width(device, template):
    if device.fingers not in FINGERS:
        raise PlacementError(f"{device.name}: {device.fingers} fingers is outside the template's range "
                             f"{FINGERS.start} to {FINGERS.stop - 1}")
    width = nm(device.width, template.grid)
    rules = template.rules
    least = nm(rules["Cnt.a"] + 2 * rules["Cnt.c"], template.grid)
    if width < least:
        raise PlacementError(f"{device.name}: {device.width} um a finger is narrower than a contact takes ({least / 1000} um)")
    if device.kind == "n":
        greatest = template.n_top_limit() - template.n_outer
    else:
        greatest = template.p_outer - template.p_bottom_limit()
    if width > greatest:
        raise PlacementError(f"{device.name}: {device.width} um a finger is wider than the row allows ({greatest / 1000} um)")


def place(cell, template, columns=None):
    """Expand the family's column order into slots, orient each device and break the diffusion where nets differ."""
    columns = columns if columns is not None else cell.family.COLUMNS
    devices = {device.name: device for device in cell.devices}
    placed = []
    entries = []
    for entry in columns:
        if len(entry) != 2:
            raise PlacementError(f"column entry {entry!r} is not a pair of nMOS and pMOS device names")
        pair = []
        for row, name in zip(ROWS, entry):
            if name is None:
                pair.append(None)
                continue
            if name not in devices:
                raise PlacementError(f"column entry names {name}, which the cell lacks")
            device = devices[name]
            if device.kind != row:
                raise PlacementError(f"{name} is a {device.kind}MOS device in the {row}MOS row")
            if name in placed:
                raise PlacementError(f"{name} stands twice in the column order")
            _check_width(device, template)
            placed.append(name)
            pair.append(device)
        entries.append(tuple(pair))
    missing = [name for name in devices if name not in placed]
    if missing:
        raise PlacementError(f"the column order leaves out {', '.join(missing)}")

    # slot skeleton: (device, finger index) for each row
    skeleton = []
    for n_device, p_device in entries:
        count = max(n_device.fingers if n_device else 0, p_device.fingers if p_device else 0)
        if count == 0:
            skeleton.append((None, None))
        for index in range(count):
            skeleton.append(((n_device, index) if n_device and index < n_device.fingers else None,
                             (p_device, index) if p_device and index < p_device.fingers else None))

    orientation = _orient(skeleton, template)

    slots = []
    for n_item, p_item in skeleton:
        fingers = []
        for item in (n_item, p_item):
            if item is None:
                fingers.append(None)
            else:
                device, index = item
                fingers.append(_fingers(device, template, orientation[device.name])[index])
        slot = Slot(*fingers)
        if slots and _mismatch(slots[-1], slot):
            slots.append(Slot())
        slots.append(slot)

    placement = Placement(template=template, slots=slots, ports=tuple(cell.family.PORTS))
    placement.nets = _net_uses(placement)
    content = placement.positions - 1
    width = -(-(content * template.half + 2 * template.edge_margin) // template.site) * template.site
    slack = width - content * template.half - 2 * template.edge_margin
    placement.origin = template.edge_margin + (slack // 2 // template.grid) * template.grid
    placement.width = width
    return placement


def _mismatch(left, right):
    return any(a and b and a.right != b.left for a, b in ((left.n, right.n), (left.p, right.p)))


def _orient(skeleton, template):
    """Orientation of every device that needs the fewest diffusion breaks, found slot by slot."""
    devices = []
    for item in (entry for slot in skeleton for entry in slot if entry):
        if item[0] not in devices:
            devices.append(item[0])

    def ends(item, orientation):
        device, index = item
        finger = _fingers(device, template, orientation)[index]
        return finger.left, finger.right

    # states: the orientations chosen so far, scored by breaks; ties keep the earlier choice
    states = {(): 0}
    order = []
    for position, (n_item, p_item) in enumerate(skeleton):
        for item in (n_item, p_item):
            if item and item[1] == 0:
                order.append(item[0])
                grown = {}
                for chosen, cost in states.items():
                    for orientation in (0, 1):
                        key = chosen + (orientation,)
                        grown[key] = cost
                states = grown
        if position == 0:
            continue
        previous = skeleton[position - 1]
        rescored = {}
        for chosen, cost in states.items():
            pick = dict(zip(order, chosen))
            broken = False
            for a, b in ((previous[0], n_item), (previous[1], p_item)):
                if a and b and ends(a, pick[a[0]])[1] != ends(b, pick[b[0]])[0]:
                    broken = True
            rescored[chosen] = cost + (1 if broken else 0)
        # keep the best state for each orientation of the devices still open
        open_devices = {item[0] for item in (n_item, p_item) if item}
        best = {}
        for chosen, cost in rescored.items():
            pick = dict(zip(order, chosen))
            key = tuple(pick[device] for device in order if device in open_devices)
            if key not in best or cost < best[key][1]:
                best[key] = (chosen, cost)
        states = {chosen: cost for chosen, cost in best.values()}
    chosen = min(states.items(), key=lambda item: (item[1], item[0]))[0]
    return {device.name: orientation for device, orientation in zip(order, chosen)}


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

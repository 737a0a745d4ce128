import heapq
import random
from collections import defaultdict
from dataclasses import dataclass, field

from gavrel.layout.placer import SUPPLIES

# base costs of one step
TRACK_STEP = 1.0
STRAP_STEP = 1.5
VIA = 2.0
JOG = 1.0
CONTACT = 1.0
PIN = 1.0
# Metal2 runs mostly vertical; a horizontal jumper costs more than a track
JUMPER_STEP = 3.0
ATTEMPTS = ((3.0, 2), (6.0, 4), (1.5, 4), (1.5, 0), (3.0, 4), (3.0, 0), (6.0, 0), (3.0, 7))
BUS_STEP = 1.5

ITERATIONS = 250
HISTORY = 1.0
PRESENT_GROWTH = 1.5
PRESENT_CAP = 1000.0


class RoutingError(Exception):
    pass


@dataclass
class Route:
    net: str
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    resources: set = field(default_factory=set)
    window: tuple = ()


class Grid:
    """Tracks, straps, pads and gate contacts of one placement as a graph with shared resources."""

    def __init__(self, placement, jumper=None):
        self.placement = placement
        self.jumper = JUMPER_STEP if jumper is None else jumper
        template = placement.template
        self.tracks = len(template.tracks)
        self.levels = self.tracks + 2
        self.positions = placement.positions
        self.owner = {}
        self.adjacent = defaultdict(list)
        self.terminals = defaultdict(list)

        self.self_conflicts = defaultdict(set)
        self.fixed = {}
        self._spacing()
        self._build()

    def conflicts(self, resource):
        return self._conflicts.get(resource, (resource,))

    def _pair(self, a, b):
        self._conflict_sets[a].add(b)
        self._conflict_sets[b].add(a)

    def _spacing(self):
        """Which resources of two nets may not both be used, from the template and the rules."""
        template = self.placement.template
        rules = template.rules
        tracks, levels = template.tracks, template.levels()
        m1_space = round(rules["M1.b"] * 1000)
        m2_space = round(rules["M2.b"] * 1000)
        poly_space = round(rules["Gat.b"] * 1000)
        via_space = round(rules["V1.b"] * 1000)
        half = template.half
        positions = self.positions
        self._conflict_sets = defaultdict(set)

        def reach(end, space):
            steps = 0
            while (steps + 1) * half - 2 * end < space:
                steps += 1
            return steps

        m1_reach = reach(template.track_end, m1_space)
        for position in range(positions):
            for track in range(self.tracks):
                for step in range(0, m1_reach + 1):
                    if position + step < positions:
                        self._pair(("m1", track, position), ("m1", track, position + step))

        # Metal2 pieces end a via landing past their node in both directions
        m2_reach = reach(template.m2_end, m2_space)
        for level in range(self.levels):
            for other in range(level, self.levels):
                gap_y = max(0, levels[other] - levels[level] - 2 * template.m2_end)
                for step in range(0, m2_reach + 1):
                    gap_x = max(0, step * half - 2 * template.m2_end)
                    if (gap_x * gap_x + gap_y * gap_y) ** 0.5 >= m2_space:
                        continue
                    for position in range(positions - step):
                        self._pair(("m2", level, position), ("m2", other, position + step))
                        self._pair(("m2", other, position), ("m2", level, position + step))

        # a via widens its track towards the neighbouring tracks and the contact rows
        bump = template.bump_width // 2
        for position in range(0, positions, 2):
            for level in range(self.levels):
                via = ("via", level, position)
                self._pair(via, via)
                for other in range(level + 1, self.levels):
                    if levels[other] - levels[level] - template.via < via_space:
                        self._pair(via, ("via", other, position))
                        self.self_conflicts[via].add(("via", other, position))
                        self.self_conflicts[("via", other, position)].add(via)
                if not 1 <= level <= self.tracks:
                    continue
                track = level - 1
                for neighbour in (track - 1, track + 1):
                    if 0 <= neighbour < self.tracks:
                        gap = abs(tracks[neighbour] - tracks[track]) - bump - template.track_width // 2
                        if gap < m1_space:
                            for step in (-1, 0, 1):
                                if 0 <= position + step < positions:
                                    self._pair(via, ("m1", neighbour, position + step))
                if track == 0 and tracks[0] - bump - (template.n_contact + template.pad_height // 2) < m1_space:
                    self._pair(via, ("pad", "n", position))
                if track == self.tracks - 1 and (template.p_contact - template.pad_height // 2) - tracks[-1] - bump < m1_space:
                    self._pair(via, ("pad", "p", position))

        for slot in range(len(self.placement.slots)):
            for track in range(self.tracks):
                for other in range(track, self.tracks):
                    if other == track or abs(tracks[other] - tracks[track]) - template.poly_pad < poly_space:
                        self._pair(("poly", slot, track), ("poly", slot, other))
        for position in range(0, positions, 2):
            for row in ("n", "p"):
                self._pair(("pad", row, position), ("pad", row, position))
        for slot in range(len(self.placement.slots)):
            for row in ("n", "p"):
                self._pair(("bus", row, slot), ("bus", row, slot))
        self._conflicts = {key: tuple(sorted(value)) for key, value in self._conflict_sets.items()}

    def _edge(self, a, b, cost, resources=()):
        self.adjacent[a].append((b, cost, tuple(resources)))
        self.adjacent[b].append((a, cost, tuple(resources)))

    def _build(self):
        placement = self.placement
        tracks, levels, positions = self.tracks, self.levels, self.positions

        for track in range(tracks):
            for position in range(positions - 1):
                self._edge(("m1", track, position), ("m1", track, position + 1), TRACK_STEP)
        for position in range(positions):
            for level in range(levels - 1):
                self._edge(("m2", level, position), ("m2", level + 1, position), STRAP_STEP)
            for level in range(levels):
                if position + 1 < positions:
                    self._edge(("m2", level, position), ("m2", level, position + 1), self.jumper)
        for position in range(0, positions, 2):
            for track in range(tracks):
                self._edge(("m1", track, position), ("m2", track + 1, position), VIA,
                           [("via", track + 1, position)])

        # supply straps keep other nets' vias at their distance
        for position in range(0, positions, 2):
            for row in ("n", "p"):
                net = placement.sd_net(row, position)
                if net in SUPPLIES and placement.contacted(row, position):
                    self.fixed[("pad", row, position)] = net

        # a gate's end cap keeps other nets' poly contacts at their distance
        template = placement.template
        for slot, entry in enumerate(placement.slots):
            for row in ("n", "p"):
                finger = entry.row(row)
                if finger is None:
                    continue
                for track, y in enumerate(template.tracks):
                    if row == "p":
                        gap = template.p_outer - finger.width - template.endcap - (y + template.poly_pad // 2)
                    else:
                        gap = (y - template.poly_pad // 2) - (template.n_outer + finger.width + template.endcap)
                    if gap < round(template.rules["Gat.b"] * 1000):
                        self.fixed[("poly", slot, track)] = finger.gate

        # source and drain contacts of signal nets
        for position in range(0, positions, 2):
            for row in ("n", "p"):
                net = placement.sd_net(row, position)
                if net is None or net in SUPPLIES or not placement.contacted(row, position):
                    continue
                pad = ("pad", row, position)
                self.owner[pad] = net
                self.terminals[net].append(pad)
                level = 0 if row == "n" else levels - 1
                edge_track = 0 if row == "n" else tracks - 1
                self._edge(pad, ("m2", level, position), VIA, [("via", level, position)])
                self._edge(pad, ("m1", edge_track, position), JOG)

        # gate contacts on the tracks that clear the diffusion
        for slot in range(len(placement.slots)):
            eligible = placement.contact_tracks(slot)
            for net, rows in placement.gate_nets(slot):
                gate = ("gate", slot, rows)
                if not eligible:
                    raise RoutingError(f"gate {net} of slot {slot} has no track clear of the diffusion")
                self.owner[gate] = net
                self.terminals[net].append(gate)
                for track in eligible:
                    if rows == "n":
                        span = range(0, track + 1)
                    elif rows == "p":
                        span = range(track, tracks)
                    else:
                        span = range(tracks)
                    poly = [("poly", slot, level) for level in span]
                    self._edge(gate, ("m1", track, 2 * slot + 1), CONTACT, poly)

        # poly buses outside the device rows join neighbouring gates of one net without a track
        slots = placement.slots
        for row in ("n", "p"):
            for slot in range(len(slots)):
                finger = slots[slot].row(row)
                bus = ("bus", row, slot)
                if finger is not None:
                    self.owner[bus] = finger.gate
                if slot + 1 < len(slots):
                    self._edge(bus, ("bus", row, slot + 1), BUS_STEP)
            for slot in range(len(slots)):
                for net, rows in placement.gate_nets(slot):
                    if row in rows:
                        self._edge(("gate", slot, rows), ("bus", row, slot), CONTACT)

        # pins: a run of track long enough for two router vias, with the Metal2 above it kept clear of
        # other nets so that the block router can land those vias
        length = placement.template.pin_positions
        for net in placement.ports:
            if net in SUPPLIES:
                continue
            pin = ("pin", net)
            self.owner[pin] = net
            self.terminals[net].append(pin)
            for track in range(tracks):
                for start in range(0, positions - length + 1):
                    window = [("m1", track, p) for p in range(start, start + length)]
                    above = [("m2", track + 1, p) for p in range(start, start + length)]
                    for node in window:
                        self._edge(pin, node, PIN, window + above)

    @staticmethod
    def node_resources(node):
        if node[0] in ("m1", "m2", "bus", "pad"):
            return (node,)
        return ()


class Router:
    def __init__(self, grid, seed=0):
        self.grid = grid
        self.seed = seed
        self.usage = defaultdict(set)
        self.history = defaultdict(float)
        self.present = 0.5

    def users(self, resource):
        """Nets on a resource: the routed ones and the one whose device holds it for good."""
        users = set(self.usage.get(resource, ()))
        if resource in self.grid.fixed:
            users.add(self.grid.fixed[resource])
        return users

    def occupancy(self, resource, net, own):
        if resource in own:
            return 0.0, 0
        others = set()
        for other in self.grid.conflicts(resource):
            others |= self.users(other)
        others.discard(net)
        return self.history[resource], len(others)

    def route_net(self, net):
        grid = self.grid
        # a pin is reached last, so that its window is chosen once and never left through
        terminals = sorted(grid.terminals[net], key=lambda node: node[0] == "pin")
        if len(terminals) < 2:
            raise RoutingError(f"net {net} has fewer than two terminals")
        route = Route(net)
        route.nodes.add(terminals[0])
        remaining = set(terminals[1:])
        while remaining:
            path = self._search(net, route, remaining)
            if path is None:
                raise RoutingError(f"net {net} can't reach {sorted(remaining)}")
            for a, b, resources in path:
                route.nodes.update((a, b))
                route.edges.add((a, b) if a <= b else (b, a))
                route.resources.update(resources)
                route.resources.update(grid.node_resources(b))
                route.resources.update(grid.node_resources(a))
                # a pin takes its whole window of track nodes
                if b[0] == "pin":
                    route.window = tuple(resource for resource in resources if resource[0] == "m1")
                    route.nodes.update(route.window)
            remaining -= route.nodes
        return route

    def _search(self, net, route, targets):
        grid = self.grid
        best = {node: 0.0 for node in route.nodes}
        heap = [(0.0, index, node) for index, node in enumerate(sorted(route.nodes))]
        heapq.heapify(heap)
        came = {}
        counter = len(heap)
        while heap:
            cost, _, node = heapq.heappop(heap)
            if cost > best.get(node, float("inf")):
                continue
            if node in targets:
                path = []
                while node in came:
                    previous, resources = came[node]
                    path.append((previous, node, resources))
                    node = previous
                return path[::-1]
            if node[0] == "pin":
                continue
            for neighbour, step, resources in grid.adjacent[node]:
                owner = grid.owner.get(neighbour)
                if owner is not None and owner != net:
                    continue
                if neighbour[0] in ("gate", "pin", "pad") and neighbour not in targets and neighbour not in route.nodes:
                    continue
                if self._clashes_with_self(resources, route, node, came):
                    continue
                history, shared = 0.0, 0
                for resource in resources + grid.node_resources(neighbour):
                    more_history, more_shared = self.occupancy(resource, net, route.resources)
                    history += more_history
                    shared += more_shared
                total = cost + (step + history) * (1.0 + self.present * shared)
                if total < best.get(neighbour, float("inf")):
                    best[neighbour] = total
                    came[neighbour] = (node, resources)
                    counter += 1
                    heapq.heappush(heap, (total, counter, neighbour))
        return None

    def _clashes_with_self(self, resources, route, node, came):
        """A via may not sit next to another via of its own net on the same strap, in the tree or on the path."""
        clashes = set()
        for resource in resources:
            clashes |= self.grid.self_conflicts.get(resource, set())
        if not clashes:
            return False
        if clashes & route.resources:
            return True
        while node in came:
            node, path_resources = came[node]
            if clashes & set(path_resources):
                return True
        return False

    def conflicting(self, routes):
        clashes = set()
        for route in routes.values():
            for resource in route.resources:
                for other in self.grid.conflicts(resource):
                    if self.users(other) - {route.net}:
                        clashes.add(resource)
        return clashes

    def run(self, nets, iterations=ITERATIONS):
        routes = {}
        shuffle = random.Random(self.seed)
        for iteration in range(iterations):
            order = list(nets)
            if self.seed:
                shuffle.shuffle(order)
            for net in order:
                if net in routes:
                    for resource in routes[net].resources:
                        self.usage[resource].discard(net)
                routes[net] = self.route_net(net)
                for resource in routes[net].resources:
                    self.usage[resource].add(net)
            clashes = self.conflicting(routes)
            if not clashes:
                return routes, iteration + 1
            for resource in clashes:
                self.history[resource] += HISTORY
            self.present = min(self.present * PRESENT_GROWTH, PRESENT_CAP)
        raise RoutingError(f"no legal routing after {iterations} passes; {len(clashes)} resources still shared, "
                           f"e.g. {sorted(clashes)[:6]}")


def route(placement, iterations=ITERATIONS):
    """Negotiated routing; each attempt of a fixed list changes the jumper cost or the net order."""
    failures = []
    for jumper, seed in ATTEMPTS:
        grid = Grid(placement, jumper)
        nets = sorted(grid.terminals, key=lambda net: (-len(grid.terminals[net]), net))
        try:
            routes, passes = Router(grid, seed).run(nets, iterations)
        except RoutingError as error:
            failures.append(f"jumper {jumper}, order {seed}: {error}")
            continue
        return grid, routes, passes
    raise RoutingError("; ".join(failures))

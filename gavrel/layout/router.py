import random
from dataclasses import dataclass, field

import numpy as np
from scipy.sparse import csr_matrix
from scipy.sparse.csgraph import dijkstra

from gavrel.layout.placer import ROWS, SUPPLIES
from gavrel.layout.template import nm, up

# costs of one step; a via costs a hundred contact steps, so Metal2 is a last resort
TRACK_STEP = 1.0
COLUMN_STEP = 1.4
POLY_STEP = 1.5
POLY_JOG = 1.0
CONTACT = 1.0
VIA = 100.0
STRAP_STEP = 1.5
PIN = 1.0
STUB = 0.5

# a cell's committed order must converge within this many passes, in the search and in every build
PASSES = 40
SEED = 1
HISTORY = 1.0
PRESENT_START = 0.5
PRESENT_GROWTH = 1.5
PRESENT_CAP = 1000.0
# conflicts few enough to try rerouting their nets clear of all others
SETTLE_LIMIT = 40

# spacing rule of each routing layer, and where a wide shape needs more
SPACING = {"m1": "M1.b", "m2": "M2.b", "via1": "V1.b", "cont": "Cnt.b", "poly": "Gat.b"}
WIDE = {"m1": ("M1.e", "M1.e.width")}


class RoutingError(Exception):
    pass


@dataclass
class Route:
    net: str
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    resources: set = field(default_factory=set)
    window: tuple = ()


def _distance(a, b):
    """Euclidean distance between two boxes, as the kit's deck measures space; zero where they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def _box(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


class Grid:
    """The whole-cell routing graph of one placement: nodes, directed edges and the resources they take."""

    def __init__(self, placement, access):
        self.placement = placement
        self.access = access
        template = placement.template
        self.template = template
        rules = template.rules
        self.grid_nm = template.grid
        self.tracks = template.tracks
        self.columns = placement.positions
        self.gat_d = nm(rules["Gat.d"], template.grid)
        self.cnt_c = nm(rules["Cnt.c"], template.grid)
        self.cnt_e = nm(rules["Cnt.e"], template.grid)

        self.node_id = {}
        self.node_keys = []
        self.node_resource = []
        self.resource_id = {}
        self.resource_keys = []
        self.shapes = []
        self.fixed = {}
        self.edges = {}
        self.terminals = {}
        self.terminal_net = {}

        self.activ = [box for _, _, box in placement.activ()]
        self.own_activ = {(row, slot): box for row, slot, box in placement.activ()}
        self._fixed_shapes()
        self._metal()
        self._poly()
        self._contacts()
        self._pins()
        self.compile()

    # resources and nodes

    def resource(self, key, shapes):
        if key in self.resource_id:
            return self.resource_id[key]
        index = len(self.resource_keys)
        self.resource_id[key] = index
        self.resource_keys.append(key)
        self.shapes.append(tuple(shapes))
        return index

    def node(self, key, shapes=()):
        if key in self.node_id:
            return self.node_id[key]
        index = len(self.node_keys)
        self.node_id[key] = index
        self.node_keys.append(key)
        self.node_resource.append(self.resource(key, shapes) if shapes else -1)
        return index

    def edge(self, tail, head, cost, extras=(), both=True):
        for a, b in ((tail, head), (head, tail)) if both else ((tail, head),):
            ids = tuple(self.resource(key, shapes) for key, shapes in extras)
            self.edges[(self.node_id[a], self.node_id[b])] = (cost, ids)

    def terminal(self, key, net):
        self.node(key)
        self.terminal_net[key] = net
        self.terminals.setdefault(net, []).append(key)

    def clear_of_activ(self, box, space, skip=None):
        return all(_distance(box, activ) >= space for activ in self.activ if activ is not skip)

    def contact_fits(self, box, row):
        grown = (box[0] - self.cnt_c, box[1] - self.cnt_c, box[2] + self.cnt_c, box[3] + self.cnt_c)
        return any(activ[0] <= grown[0] and activ[1] <= grown[1] and activ[2] >= grown[2] and activ[3] >= grown[3]
                   for (kind, _), activ in self.own_activ.items() if kind == row)

    # fixed shapes: rails, supply straps and the gates

    def _fixed_shapes(self):
        placement, template = self.placement, self.template
        width = placement.width
        self.fixed[self.resource(("rail", "VSS"), [("m1", (0, -template.rail_half, width, template.rail_half))])] = "VSS"
        self.fixed[self.resource(("rail", "VDD"), [("m1", (0, template.height - template.rail_half, width,
                                                          template.height + template.rail_half))])] = "VDD"
        half = template.wire // 2
        for position in range(0, self.columns, 2):
            x = placement.x(position)
            for row in ROWS:
                net = placement.sd_net(row, position)
                if net not in SUPPLIES or not placement.contacted(row, position):
                    continue
                if (net == "VSS") != (row == "n"):
                    raise RoutingError(f"{net} on the {row}MOS row at position {position}")
                y = template.tracks[0] if row == "n" else template.tracks[-1]
                low, high = (0, y + half) if row == "n" else (y - half, template.height)
                shapes = [("m1", (x - half, low, x + half, high)),
                          ("m1", _box(x, y, template.contact_pad, half)),
                          ("cont", _box(x, y, template.contact // 2, template.contact // 2))]
                if not self.contact_fits(_box(x, y, template.contact // 2, template.contact // 2), row):
                    raise RoutingError(f"the {net} contact at position {position} does not fit its diffusion")
                self.fixed[self.resource(("strap", row, position), shapes)] = net
        for slot in range(len(placement.slots)):
            for row in ROWS:
                finger = placement.finger(row, slot)
                if finger is None:
                    continue
                if finger.gate in SUPPLIES:
                    raise RoutingError(f"{finger.device} has its gate on {finger.gate}, which the grid can't reach")
                bottom, top = placement.row_span(row, finger.width)
                x = placement.gate_x(slot)
                box = (x - template.gate_half, bottom - template.endcap, x + template.gate_half, top + template.endcap)
                self.fixed[self.resource(("gatepoly", row, slot), [("poly", box)])] = finger.gate

    # Metal1 on every column and track, Metal2 vertical with vias

    def _metal(self):
        placement, template = self.placement, self.template
        half = template.wire // 2
        m2_half = template.m2_width // 2
        across, along = template.via_landing
        m2_across, m2_along = template.m2_landing
        margin = up(nm(template.rules["M1.b"], template.grid) / 2, template.grid)
        for column in range(self.columns):
            x = placement.x(column)
            for track, y in enumerate(self.tracks):
                self.node(("m1", column, track), [("m1", _box(x, y, half, half))])
                self.node(("m2", column, track), [("m2", _box(x, y, m2_half, m2_half))])
        for column in range(self.columns):
            x = placement.x(column)
            for track, y in enumerate(self.tracks):
                if column + 1 < self.columns:
                    self.edge(("m1", column, track), ("m1", column + 1, track), TRACK_STEP)
                if track + 1 < len(self.tracks):
                    self.edge(("m1", column, track), ("m1", column, track + 1), COLUMN_STEP)
                    self.edge(("m2", column, track), ("m2", column, track + 1), STRAP_STEP)
                if x - along // 2 < margin or x + along // 2 > placement.width - margin:
                    continue
                via = [("via1", _box(x, y, template.via // 2, template.via // 2)),
                       ("m1", _box(x, y, along // 2, across // 2)),
                       ("m2", _box(x, y, m2_across // 2, m2_along // 2))]
                self.edge(("m1", column, track), ("m2", column, track), VIA, [(("via", column, track), via)])

    # GatPoly: gates, buses outside the rows and lines between them, off the diffusion

    def _poly(self):
        placement, template = self.placement, self.template
        half = template.gate_half
        levels = (template.bus_n,) + self.tracks + (template.bus_p,)
        self.poly_levels = levels
        for column in range(self.columns):
            x = placement.x(column)
            for y in levels:
                box = _box(x, y, half, half)
                if self.clear_of_activ(box, self.gat_d):
                    self.node(("poly", column, y), [("poly", box)])
        for column in range(self.columns):
            x = placement.x(column)
            for low, high in zip(levels, levels[1:]):
                box = (x - half, low - half, x + half, high + half)
                if ("poly", column, low) in self.node_id and ("poly", column, high) in self.node_id \
                        and self.clear_of_activ(box, self.gat_d):
                    self.edge(("poly", column, low), ("poly", column, high), POLY_STEP * (high - low) / 360)
            if column + 1 < self.columns:
                right = placement.x(column + 1)
                for y in levels:
                    box = (x - half, y - half, right + half, y + half)
                    if ("poly", column, y) in self.node_id and ("poly", column + 1, y) in self.node_id \
                            and self.clear_of_activ(box, self.gat_d):
                        self.edge(("poly", column, y), ("poly", column + 1, y), POLY_JOG)

        # each gate reaches its bus and the first line beyond its diffusion
        for slot in range(len(placement.slots)):
            column = 2 * slot + 1
            x = placement.x(column)
            for row in ROWS:
                finger = placement.finger(row, slot)
                if finger is None:
                    continue
                key = ("gate", row, slot)
                self.terminal(key, finger.gate)
                bus = template.bus_n if row == "n" else template.bus_p
                if ("poly", column, bus) in self.node_id:
                    self.edge(key, ("poly", column, bus), STUB)
                bottom, top = placement.row_span(row, finger.width)
                inner = [y for y in self.tracks if (y > top if row == "n" else y < bottom)]
                inner = inner if row == "n" else inner[::-1]
                own = self.own_activ[(row, slot)]
                edge_y = top + template.endcap if row == "n" else bottom - template.endcap
                for y in inner:
                    if ("poly", column, y) not in self.node_id:
                        continue
                    stub = (x - half, min(edge_y, y), x + half, max(edge_y, y))
                    if self.clear_of_activ(stub, self.gat_d, skip=own):
                        length = abs(y - (top if row == "n" else bottom))
                        self.edge(key, ("poly", column, y), STUB + POLY_STEP * length / 360,
                                  [(("stub", row, slot), [("poly", stub)])])
                    break

    # contacts: sources and drains on every track their diffusion covers, gates on every clear track

    def _contacts(self):
        placement, template = self.placement, self.template
        contact = template.contact // 2
        pad = template.contact_pad
        half = template.wire // 2
        for position in range(0, self.columns, 2):
            x = placement.x(position)
            for row in ROWS:
                net = placement.sd_net(row, position)
                if net is None or not placement.contacted(row, position):
                    continue
                fits = [track for track, y in enumerate(self.tracks)
                        if self.contact_fits(_box(x, y, contact, contact), row)]
                if not fits:
                    raise RoutingError(f"the {net} diffusion at position {position} has room for no contact")
                pads = {track: (("cpad", row, position, track),
                                [("m1", _box(x, self.tracks[track], pad, half)),
                                 ("cont", _box(x, self.tracks[track], contact, contact))]) for track in fits}
                if net in SUPPLIES:
                    # the drawing may lengthen a supply strap over these pads where no net comes near them
                    for key, shapes in pads.values():
                        self.resource(key, shapes)
                    continue
                key = ("sd", row, position)
                self.terminal(key, net)
                for track in fits:
                    self.edge(key, ("m1", position, track), CONTACT, [pads[track]])

        poly_half = template.poly_pad // 2
        for column in range(self.columns):
            x = placement.x(column)
            for track, y in enumerate(self.tracks):
                if ("poly", column, y) not in self.node_id:
                    continue
                poly = _box(x, y, poly_half, poly_half)
                cont = _box(x, y, contact, contact)
                if not self.clear_of_activ(poly, self.gat_d) or not self.clear_of_activ(cont, self.cnt_e):
                    continue
                shapes = [("poly", poly), ("cont", cont), ("m1", _box(x, y, pad, half))]
                self.edge(("poly", column, y), ("m1", column, track), CONTACT, [(("gcont", column, track), shapes)])

    # pins: a run of track with room for two of the block router's vias, its neighbours kept clear

    def _pins(self):
        placement, template = self.placement, self.template
        length = template.pin_positions
        half = template.wire // 2
        pins = [net for net in placement.ports if net not in SUPPLIES]
        for net in pins:
            self.terminal(("pin", net), net)
        landing = self.access.metal1
        metal2 = self.access.metal2
        for track, y in enumerate(self.tracks):
            for start in range(0, self.columns - length + 1):
                left, right = placement.x(start) - half, placement.x(start + length - 1) + half
                window = ("win", track, start)
                self.node(window)
                land = [("m1", (left, y + landing.bottom, right, y + landing.top)),
                        ("m2", (left + landing.width() // 2 - metal2.width() // 2, y + metal2.bottom,
                                right - landing.width() // 2 + metal2.width() // 2, y + metal2.top))]
                run = [(("m1", column, track), self.shapes[self.resource_id[("m1", column, track)]])
                       for column in range(start, start + length)]
                extras = run + [(("land", track, start), land)]
                for column in range(start, start + length):
                    self.edge(("m1", column, track), window, PIN, extras, both=False)
                for net in pins:
                    self.edge(window, ("pin", net), 0.0, both=False)

    # conflicts between resources from the spacing rules

    def compile(self):
        rules = self.template.rules
        count = len(self.resource_keys)
        pairs = []
        by_layer = {}
        for index, shapes in enumerate(self.shapes):
            for layer, box in shapes:
                by_layer.setdefault(layer, []).append((index, box))
        for layer, entries in by_layer.items():
            owners = np.array([index for index, _ in entries])
            boxes = np.array([box for _, box in entries], dtype=np.int64)
            space = nm(rules[SPACING[layer]], self.grid_nm)
            dx = np.maximum(np.maximum(boxes[:, None, 0] - boxes[None, :, 2], boxes[None, :, 0] - boxes[:, None, 2]), 0)
            dy = np.maximum(np.maximum(boxes[:, None, 1] - boxes[None, :, 3], boxes[None, :, 1] - boxes[:, None, 3]), 0)
            distance = dx * dx + dy * dy
            limit = np.full(distance.shape, space * space)
            if layer in WIDE:
                rule, width_rule = WIDE[layer]
                narrow = np.minimum(boxes[:, 2] - boxes[:, 0], boxes[:, 3] - boxes[:, 1])
                wide = narrow > nm(rules[width_rule], self.grid_nm)
                limit[wide[:, None] | wide[None, :]] = nm(rules[rule], self.grid_nm) ** 2
            first, second = np.nonzero(distance < limit)
            pairs.append(np.stack([owners[first], owners[second]]))
        pairs = np.concatenate(pairs, axis=1) if pairs else np.zeros((2, 0), dtype=int)
        self.conflicts = csr_matrix((np.ones(pairs.shape[1], dtype=np.int32), (pairs[0], pairs[1])),
                                    shape=(count, count))
        self.conflicts.data[:] = 1

        edge_keys = list(self.edges)
        self.edge_tail = np.array([tail for tail, _ in edge_keys], dtype=np.int64)
        self.edge_head = np.array([head for _, head in edge_keys], dtype=np.int64)
        self.edge_base = np.array([self.edges[key][0] for key in edge_keys])
        self.edge_index = {key: index for index, key in enumerate(edge_keys)}
        rows, columns = [], []
        for index, key in enumerate(edge_keys):
            resources = set(self.edges[key][1])
            head = self.node_resource[key[1]]
            if head >= 0:
                resources.add(head)
            for resource in resources:
                rows.append(index)
                columns.append(resource)
        self.incidence = csr_matrix((np.ones(len(rows)), (rows, columns)), shape=(len(edge_keys), count))
        self.edge_resources = [np.array(sorted(set(self.edges[key][1]) | ({self.node_resource[key[1]]}
                                                                          - {-1})), dtype=np.int64)
                               for key in edge_keys]

        terminal_nodes = {self.node_id[key] for key in self.terminal_net}
        self.tail_terminal = np.array([tail in terminal_nodes for tail in self.edge_tail])
        self.nets = sorted(self.terminals)
        self.net_index = {net: index for index, net in enumerate(self.nets)}
        head_net = np.full(len(edge_keys), -1)
        for index, head in enumerate(self.edge_head):
            net = self.terminal_net.get(self.node_keys[head])
            if net is not None:
                head_net[index] = self.net_index[net]
        self.head_net = head_net

        # fixed shapes of each net: a resource near another net's fixed shape is closed to everyone else
        fixed = np.zeros((count, len(self.nets) + len(SUPPLIES)))
        self.fixed_columns = dict(self.net_index)
        for supply in SUPPLIES:
            self.fixed_columns.setdefault(supply, len(self.fixed_columns))
        for resource, net in self.fixed.items():
            fixed[resource, self.fixed_columns[net]] = 1
        self.fixed_near = np.asarray(self.conflicts @ fixed) > 0


class Router:
    def __init__(self, grid):
        self.grid = grid
        count = len(grid.resource_keys)
        self.usage = np.zeros((count, len(grid.nets)))
        self.near = np.zeros((count, len(grid.nets)))
        self.history = np.zeros(count)
        self.present = PRESENT_START
        self.routes = {}
        self.shuffle = random.Random(SEED)

    def _blocked(self, net):
        grid = self.grid
        near = grid.fixed_near.copy()
        near[:, grid.fixed_columns[net]] = False
        return near.any(axis=1)

    def occupy(self, net, resources):
        column = self.grid.net_index[net]
        self.usage[:, column] = 0
        if resources:
            self.usage[list(resources), column] = 1
        self.near[:, column] = self.grid.conflicts @ self.usage[:, column]

    def route_net(self, net, hard=False):
        """Route one net; a hard route may not come within spacing of any other net."""
        grid = self.grid
        column = grid.net_index[net]
        occupied = self.near > 0
        shared = occupied.sum(axis=1) - occupied[:, column]
        blocked = self._blocked(net)
        if hard:
            blocked = blocked | (shared > 0)
        incidence = grid.incidence
        cost = (grid.edge_base + incidence @ self.history) * (1.0 + self.present * (incidence @ shared))
        cost = np.maximum(cost, 1e-6)
        usable = ((incidence @ blocked) == 0) & ((grid.head_net == -1) | (grid.head_net == column))

        keys = grid.terminals[net]
        ordered = [key for key in keys if key[0] != "pin"] + [key for key in keys if key[0] == "pin"]
        if len(ordered) < 2:
            raise RoutingError(f"net {net} has fewer than two terminals")
        route = Route(net)
        tree = {grid.node_id[ordered[0]]}
        route.nodes.add(ordered[0])
        remaining = [grid.node_id[key] for key in ordered[1:]]
        pins = {grid.node_id[key] for key in ordered if key[0] == "pin"}
        size = len(grid.node_keys)
        while remaining:
            in_tree = np.zeros(size, dtype=bool)
            in_tree[list(tree)] = True
            mask = usable & (~grid.tail_terminal | in_tree[grid.edge_tail])
            matrix = csr_matrix((cost[mask], (grid.edge_tail[mask], grid.edge_head[mask])), shape=(size, size))
            distance, previous, _ = dijkstra(matrix, indices=sorted(tree), min_only=True, return_predecessors=True)
            targets = [node for node in remaining if node not in pins] or remaining
            target = min(targets, key=lambda node: (distance[node], node))
            if not np.isfinite(distance[target]):
                raise RoutingError(f"net {net} can't reach {grid.node_keys[target]}")
            node = target
            while node not in tree:
                tail = previous[node]
                key = (tail, node)
                route.edges.add((grid.node_keys[tail], grid.node_keys[node]))
                route.resources.update(grid.resource_keys[index] for index in grid.edge_resources[grid.edge_index[key]])
                route.nodes.update((grid.node_keys[tail], grid.node_keys[node]))
                if grid.node_keys[node][0] == "win":
                    _, track, start = grid.node_keys[node]
                    route.window = tuple(("m1", position, track)
                                         for position in range(start, start + grid.template.pin_positions))
                    route.nodes.update(route.window)
                tree.add(node)
                node = tail
            remaining.remove(target)
        return route

    def clashes(self):
        """Resources of each net that lie within spacing of another net's."""
        occupied = self.near > 0
        total = occupied.sum(axis=1)
        found = {}
        for net, column in self.grid.net_index.items():
            others = total - occupied[:, column]
            hit = np.nonzero((self.usage[:, column] > 0) & (others > 0))[0]
            if len(hit):
                found[net] = hit
        return found

    def run(self, passes=PASSES):
        grid = self.grid
        order = sorted(grid.terminals, key=lambda net: (-len(grid.terminals[net]), net))
        todo = order
        for number in range(1, passes + 1):
            for net in todo:
                self._reroute(net)
            found = self.clashes()
            if not found:
                return self.routes, number
            if self._settle(found):
                return self.routes, number
            for resources in found.values():
                self.history[resources] += HISTORY
            self.present = min(self.present * PRESENT_GROWTH, PRESENT_CAP)
            todo = list(order)
            self.shuffle.shuffle(todo)
        names = ", ".join(sorted(found))
        raise RoutingError(f"no legal routing after {passes} passes; nets still too close to another: {names}")

    def _reroute(self, net, hard=False):
        grid = self.grid
        old = self.routes.get(net)
        self.occupy(net, ())
        try:
            route = self.route_net(net, hard)
        except RoutingError:
            if not hard:
                raise
            self.occupy(net, {grid.resource_id[key] for key in old.resources})
            return False
        self.routes[net] = route
        self.occupy(net, {grid.resource_id[key] for key in route.resources})
        return True

    def _settle(self, found):
        """Reroute the nets in conflict one at a time, each kept clear of all others, while that helps."""
        if sum(len(resources) for resources in found.values()) > SETTLE_LIMIT:
            return False
        for net in sorted(found, key=lambda net: (len(found[net]), net)):
            if net in self.clashes():
                self._reroute(net, hard=True)
        return not self.clashes()


def route(placement, access, passes=PASSES):
    """Route a placement; access is the block router's Via1, whose landing every pin run must hold."""
    grid = Grid(placement, access)
    routes, used = Router(grid).run(passes)
    return grid, routes, used

import math

import klayout.db as db

from gavrel.layout.compact import AREA, JOINED, SPACE, WIDTH, Sketch, compact
from gavrel.layout.lef import join_spans
from gavrel.layout.placer import ROWS, SUPPLIES
from gavrel.layout.template import DBU, nm, up

LAYERS = {
    "activ": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "m1": "Metal1.drawing",
    "m1_pin": "Metal1.pin",
    "m1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "m2": "Metal2.drawing",
    "boundary": "prBoundary.boundary",
}

# routing layers whose same-net pieces are joined and grown to the least area, with the compactor's width, space
# and area rules
NET_LAYERS = tuple((layer, WIDTH[layer], SPACE[layer], AREA[layer]) for layer in JOINED)


class DrawError(Exception):
    pass


class Canvas:
    def __init__(self, name, layers):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*layers[value]) for key, value in LAYERS.items()}
        self.nets = {key: {} for key, *_ in NET_LAYERS}

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise DrawError(f"empty {layer} box ({left}, {bottom}; {right}, {top})")
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def net_box(self, net, layer, box):
        """A shape that belongs to a net: routing layers are also kept by net for joining and area."""
        left, bottom, right, top = box
        if right <= left or top <= bottom:
            return
        self.box(layer, *box)
        if layer in self.nets:
            self.nets[layer].setdefault(net, db.Region()).insert(db.Box(*box))

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(name, db.Trans(x, y)))

    def region(self, layer):
        return db.Region(self.cell.shapes(self.index[layer]))


def draw_cell(name, placement, grid, routes, layers, access):
    """Sketch the routed cell, compact it in x, and draw it with the template over the compacted width."""
    template = placement.template
    drawing = sketch(placement, grid, routes, access)
    compaction = compact(drawing, template.rules)
    x = compaction.x
    canvas = Canvas(name, layers)
    activ = [drawing.box(shape, x) for shape in drawing.shapes if shape.layer == "activ"]
    _template(canvas, template, compaction.width, min(min(box[0] for box in activ),
                                                      min(compaction.width - box[2] for box in activ)))
    for shape in drawing.shapes:
        if shape.drawn:
            canvas.net_box(shape.net, shape.layer, drawing.box(shape, x))
    _join(canvas, template)
    _pins(canvas, placement, routes, drawing, x)
    _check(canvas, template)
    return canvas, drawing, compaction


def _template(canvas, template, width, activ_margin):
    rules = template.rules
    height, grid = template.height, template.grid
    canvas.box("boundary", 0, 0, width, height)

    # rails and ties
    for y in (0, height):
        canvas.box("m1_pin", 0, y - template.rail_half, width, y + template.rail_half)
        canvas.box("activ", 0, y - template.tie_half, width, y + template.tie_half)
        for x in range(template.tie_pitch // 2, width, template.tie_pitch):
            canvas.box("cont", x - template.contact // 2, y - template.contact // 2,
                       x + template.contact // 2, y + template.contact // 2)
    canvas.net_box("VSS", "m1", (0, -template.rail_half, width, template.rail_half))
    canvas.net_box("VDD", "m1", (0, height - template.rail_half, width, height + template.rail_half))
    canvas.text("m1_text", "VSS", width // 2, 0)
    canvas.text("m1_text", "VDD", width // 2, height)
    tie_psd = template.tie_half + nm(rules["pSD.c1"], grid)
    canvas.box("psd", -nm(rules["pSD.c1"], grid), -tie_psd, width + nm(rules["pSD.c1"], grid), tie_psd)

    # NWell and the pSD of the pMOS row run past both edges, so neighbours merge
    well_out = nm(rules["NW.e"], grid)
    canvas.box("nwell", -well_out, template.well_edge, width + well_out, height + template.tie_half + well_out)
    psd_out = max(nm(rules["pSD.c1"], grid), nm(rules["pSD.c"], grid) - activ_margin)
    canvas.box("psd", -psd_out, template.well_edge, width + psd_out,
               height - template.tie_half - nm(rules["pSD.d1"], grid))


class _Positions:
    """Routed positions that must stay in one column: a vertical wire, a contact, a via or a gate's stub."""

    def __init__(self, placement):
        self.placement = placement
        self.parent = {}

    def x(self, key):
        kind = key[0]
        if kind in ("m1", "m2", "poly"):
            return self.placement.x(key[1])
        if kind == "sd":
            return self.placement.x(key[2])
        if kind == "gate":
            return self.placement.gate_x(key[2])
        raise DrawError(f"routed node {key} has no position")

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        if self.x(first) != self.x(second):
            raise DrawError(f"routed nodes {first} and {second} are joined in one column but stand apart")
        self.parent[self.find(first)] = self.find(second)


def _horizontal(first, second):
    """The two ends of a wire along a track, left first, or None for a step within one column."""
    if first[0] != second[0] or first[0] not in ("m1", "m2", "poly") or first[1] == second[1]:
        return None
    if first[2] != second[2] or abs(first[1] - second[1]) != 1:
        raise DrawError(f"routed step from {first} to {second} is neither along a track nor within a column")
    return (first, second) if first[1] < second[1] else (second, first)


def sketch(placement, grid, routes, access):
    """The routed cell as shapes whose x edges hang on variables, one for each group of positions in a column."""
    template = placement.template
    positions = _Positions(placement)
    tracks = template.tracks
    wire = template.wire // 2
    half = {"m1": wire, "m2": template.m2_width // 2, "poly": template.gate_half}

    def centre(node):
        y = tracks[node[2]] if node[0] in ("m1", "m2") else node[2]
        return positions.x(node), y

    # columns joined by vertical wires, contacts, vias and gate stubs; steps along a track stretch
    along, within = [], []
    for net, route in sorted(routes.items()):
        for first, second in sorted(route.edges, key=repr):
            if first[0] in ("win", "pin") or second[0] in ("win", "pin"):
                continue
            ends = _horizontal(first, second)
            if ends:
                along.append((net, *ends))
                continue
            positions.join(first, second)
            if first[0] == second[0] and first[0] in half:
                within.append((net, first, second))
        window = list(route.window)
        along += [(net, first, second) for first, second in zip(window, window[1:])]
    extra = _more_contacts(placement, grid, routes)
    for net, row, position, track in extra:
        if net not in SUPPLIES:
            positions.join(("m1", position, track), ("sd", row, position))

    drawing = Sketch()
    drawing.origin[1] = placement.width

    def var(key):
        root = positions.find(key)
        drawing.places[key] = drawing.var(root, positions.x(root))
        return drawing.places[key]

    # diffusion: a finger reaches its neighbours' gates and ends half a contact and Cnt.c past an end contact
    for row, slot, box in placement.activ():
        finger = placement.finger(row, slot)
        edges, ends = [], []
        for side, position in ((-1, 2 * slot), (1, 2 * slot + 2)):
            neighbour = placement.finger(row, slot + side)
            edges.append(var(("gate", row, slot + side)) if neighbour else var(("sd", row, position)))
            ends.append(neighbour is None or neighbour.width < finger.width)
        drawing.add("activ", None, box, edges[0], edges[1], name=f"diffusion of {finger.device}", ends=tuple(ends))

    shapes = _Shapes(drawing, half)

    # gates and supply straps
    for resource, net in sorted(grid.fixed.items()):
        key = grid.resource_keys[resource]
        if key[0] == "gatepoly":
            for layer, box in grid.shapes[resource]:
                drawing.add(layer, net, box, var(("gate", key[1], key[2])), kind="gate", name=f"gate of {net}")
        elif key[0] == "strap":
            shapes.contact(net, grid.shapes[resource], var(("sd", key[1], key[2])), "cont_activ", f"{net} strap")

    # resources of the routes, and wires within a column
    for net, route in sorted(routes.items()):
        for key in sorted(route.resources, key=repr):
            if key[0] != "land":
                _resource(shapes, grid, net, key, var, tracks)
    for net, first, second in within:
        (x, low), (_, high) = centre(first), centre(second)
        size = half[first[0]]
        shapes.column(first[0], net, var(first), x, min(low, high) - size, max(low, high) + size)

    # extra contacts and the supply straps grown over them
    for net, row, position, track in extra:
        anchor = var(("sd", row, position))
        shapes.contact(net, grid.shapes[grid.resource_id[("cpad", row, position, track)]], anchor, "cont_activ",
                       f"contact of {net}")
        if net in SUPPLIES:
            first = tracks[0] if row == "n" else tracks[-1]
            shapes.column("m1", net, anchor, placement.x(position), min(first, tracks[track]) - wire,
                          max(first, tracks[track]) + wire)

    # wires along a track stretch between their ends
    for net, first, second in along:
        (left, y), (right, _) = centre(first), centre(second)
        size = half[first[0]]
        shapes.along.append((first[0], net, (left - size, y - size, right + size, y + size), var(first), var(second)))
        drawing.wire(var(first), var(second))

    # pin runs keep the block router's landing clear of other nets, and its length
    landing, metal2 = access.metal1, access.metal2
    bands = []
    for net in placement.ports:
        route = routes.get(net)
        if net in SUPPLIES or route is None or not route.window:
            continue
        first, last = route.window[0], route.window[-1]
        (left, y), (right, _) = centre(first), centre(last)
        inset = landing.width() // 2 - metal2.width() // 2
        bands.append((net, (left - wire, y + landing.bottom, right + wire, y + landing.top),
                      (left - wire + inset, y + metal2.bottom, right + wire - inset, y + metal2.top),
                      var(first), var(last)))
        shapes.fixed.append(("m1", net, bands[-1][1]))
    shapes.finish(template.rules, template.grid)
    for net, m1_band, m2_band, first, last in bands:
        band = drawing.add("m1", net, m1_band, first, last, kind="band", name=f"Via1 landing band of pin {net}")
        drawing.add("m2", net, m2_band, first, last, kind="band", name=f"Metal2 landing band of pin {net}")
        drawing.run(band, landing.width())
    return drawing


class _Shapes:
    """Routed shapes on their way into the sketch: wires within a column are merged into runs, and each contact
    gets the Metal1 around it that its column leaves, so that a contact pad widens the cell only where needed."""

    def __init__(self, drawing, half):
        self.drawing = drawing
        self.half = half
        self.runs = {}
        self.along = []
        self.pads = []
        self.fixed = []

    def column(self, layer, net, anchor, x, bottom, top):
        size = self.half[layer]
        self.runs.setdefault((layer, net, anchor, x - size, x + size), []).append((bottom, top))

    def contact(self, net, shapes, anchor, kind, name):
        """A contact with its pads: poly and cut as they are, the Metal1 pad decided at the end."""
        cut = next(box for layer, box in shapes if layer == "cont")
        for layer, box in shapes:
            if layer == "m1" and box[3] - box[1] == cut[3] - cut[1] and box[2] - box[0] > cut[2] - cut[0]:
                self.pads.append((net, box, cut, anchor, name))
            elif layer == "m1":
                self.column("m1", net, anchor, (box[0] + box[2]) // 2, box[1], box[3])
            else:
                self.drawing.add(layer, net, box, anchor, kind=kind if layer == "cont" else "", name=name)

    def add(self, layer, net, box, anchor, name):
        if layer in self.half and box[2] - box[0] == 2 * self.half[layer]:
            self.column(layer, net, anchor, (box[0] + box[2]) // 2, box[1], box[3])
        else:
            self.fixed.append((layer, net, box))
            self.drawing.add(layer, net, box, anchor, name=name)

    def _merged(self):
        return {key: join_spans(spans) for key, spans in self.runs.items()}

    def finish(self, rules, grid):
        """Each contact pad is left out where its column's Metal1 holds the end caps above and below, turned
        upright where the routed Metal1 of other nets leaves room, and drawn along the track otherwise."""
        cap = nm(rules["M1.c1"], grid)
        space = nm(rules["M1.b"], grid)
        for net, box, cut, anchor, name in self.pads:
            merged = self._merged()
            need = (cut[1] - cap, cut[3] + cap)
            x = (cut[0] + cut[2]) // 2
            column = merged.get(("m1", net, anchor, x - self.half["m1"], x + self.half["m1"]), [])
            if any(bottom <= need[0] and top >= need[1] for bottom, top in column):
                continue
            upright = (x - self.half["m1"], need[0], x + self.half["m1"], need[1])
            if self._clear(merged, net, upright, space):
                self.column("m1", net, anchor, x, *need)
            else:
                self.fixed.append(("m1", net, box))
                self.drawing.add("m1", net, box, anchor, name=name)
        for (layer, net, anchor, left, right), runs in self._merged().items():
            for bottom, top in runs:
                self.drawing.add(layer, net, (left, bottom, right, top), anchor, name=f"{layer} of {net} in a column")
        for layer, net, box, first, second in self.along:
            self.drawing.add(layer, net, box, first, second, name=f"{layer} of {net} along a track")

    def _clear(self, merged, net, box, space):
        others = [(left, bottom, right, top) for (layer, owner, _, left, right), runs in merged.items()
                  if layer == "m1" and owner != net for bottom, top in runs]
        others += [shape for layer, owner, shape, *_ in self.along if layer == "m1" and owner != net]
        others += [shape for layer, owner, shape in self.fixed if layer == "m1" and owner != net]
        others += [pad for owner, pad, *_ in self.pads if owner != net]
        return all(_euclidean(box, other) >= space for other in others)


def _euclidean(first, second):
    dx = max(first[0] - second[2], second[0] - first[2], 0)
    dy = max(first[1] - second[3], second[1] - first[3], 0)
    return math.hypot(dx, dy)


def _resource(shapes, grid, net, key, var, tracks):
    kind = key[0]
    items = grid.shapes[grid.resource_id[key]]
    if kind in ("m1", "m2", "poly"):
        for layer, box in items:
            shapes.add(layer, net, box, var(key), f"{kind} of {net}")
    elif kind == "cpad":
        shapes.contact(net, items, var(("sd", key[1], key[2])), "cont_activ", f"contact of {net}")
    elif kind == "gcont":
        shapes.contact(net, items, var(("poly", key[1], tracks[key[2]])), "cont_poly", f"gate contact of {net}")
    elif kind == "via":
        for layer, box in items:
            shapes.add(layer, net, box, var(("m1", key[1], key[2])), f"Via1 of {net}")
    elif kind == "stub":
        for layer, box in items:
            shapes.add(layer, net, box, var(("gate", key[1], key[2])), f"poly stub of {net}")
    else:
        raise DrawError(f"route of {net} holds {key}, which the drawing does not know")


def _more_contacts(placement, grid, routes):
    """Contacts on every track where a source or drain meets its own net's Metal1, and longer supply straps.

    Chosen on the routing grid, where the conflicts hold every spacing rule; returns (net, row, position, track).
    """
    template = placement.template
    space = nm(template.rules["Cnt.b"], template.grid)
    used = {}
    for net, route in routes.items():
        for key in route.resources:
            used[grid.resource_id[key]] = net
    for resource, net in grid.fixed.items():
        used[resource] = net
    contacts = db.Region()
    for index, net in used.items():
        for layer, box in grid.shapes[index]:
            if layer == "cont":
                contacts.insert(db.Box(*box))
    extra = []

    def free(keys, net):
        for key in keys:
            index = grid.resource_id.get(key)
            if index is None:
                return False
            for other in grid.conflicts[index].indices:
                owner = used.get(other)
                if owner is not None and owner != net:
                    return False
        return True

    def add(net, row, position, track):
        key = ("cpad", row, position, track)
        shapes = grid.shapes[grid.resource_id[key]]
        cut = next(box for layer, box in shapes if layer == "cont")
        grown = db.Box(cut[0] - space + 1, cut[1] - space + 1, cut[2] + space - 1, cut[3] + space - 1)
        if not (contacts & db.Region(grown)).is_empty():
            return False
        contacts.insert(db.Box(*cut))
        used[grid.resource_id[key]] = net
        extra.append((net, row, position, track))
        return True

    for position in range(0, placement.positions, 2):
        for row in ROWS:
            net = placement.sd_net(row, position)
            if net is None or not placement.contacted(row, position):
                continue
            order = range(len(template.tracks)) if row == "n" else range(len(template.tracks) - 1, -1, -1)
            if net in SUPPLIES:
                # a supply strap grows inward, track by track, while its diffusion and the grid allow
                for track in list(order)[1:]:
                    key = ("cpad", row, position, track)
                    node = ("m1", position, track)
                    if key not in grid.resource_id or not free((key, node), net):
                        break
                    if not add(net, row, position, track):
                        break
                    used[grid.resource_id[node]] = net
                continue
            nodes = routes[net].nodes if net in routes else set()
            for track in order:
                key = ("cpad", row, position, track)
                if key in grid.resource_id and ("m1", position, track) in nodes \
                        and key not in routes[net].resources and free((key,), net):
                    add(net, row, position, track)
    return extra


def _join(canvas, template):
    """Same-net gaps under the space rule are filled, then pieces under the least area grow where there is room."""
    rules = template.rules
    for layer, width_rule, space_rule, area_rule in NET_LAYERS:
        width = nm(rules[width_rule], template.grid)
        space = nm(rules[space_rule], template.grid)
        # closing by just under half the space joins every same-net gap below the rule, and no wider one
        fill = -(-(space - template.grid) // 2)
        for net, region in sorted(canvas.nets[layer].items()):
            merged = region.merged()
            closed = merged.sized(fill).sized(-fill)
            added = closed - merged
            # pieces that share less than the least width across their gap would be joined by a neck that narrow
            narrow = closed.width_check(width).polygons(1).interacting(added)
            if not narrow.is_empty():
                box = narrow.bbox()
                raise DrawError(f"{net} {layer} pieces at ({box.center().x * DBU:.3f}, {box.center().y * DBU:.3f}) "
                                f"would be joined by a piece narrower than {width_rule} ({rules[width_rule]} um)")
            for polygon in added.each():
                for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                    box = piece.bbox()
                    canvas.net_box(net, layer, (box.left, box.bottom, box.right, box.top))

        least = round(rules[area_rule] / DBU / DBU)
        for net, region in sorted(canvas.nets[layer].items()):
            others = db.Region()
            for other, shapes in canvas.nets[layer].items():
                if other != net:
                    others += shapes
            for polygon in region.merged().each():
                short = least - polygon.area()
                if short <= 0:
                    continue
                box = polygon.bbox()
                grown = _grow(box, short, template.grid, others, space)
                if grown is None:
                    raise DrawError(f"{net} {layer} piece at ({box.center().x * DBU:.3f}, {box.center().y * DBU:.3f}) "
                                    f"is under {area_rule} and has no room to grow")
                canvas.net_box(net, layer, grown)


def _grow(box, short, grid, others, space):
    """A box grown to the least area, along its longer side first, that keeps the space to other nets."""
    trials = []
    for along_x in ((True, False) if box.width() >= box.height() else (False, True)):
        side = box.height() if along_x else box.width()
        both = up(short / side / 2, grid)
        one = up(short / side, grid)
        if along_x:
            trials += [(box.left - both, box.bottom, box.right + both, box.top),
                       (box.left - one, box.bottom, box.right, box.top),
                       (box.left, box.bottom, box.right + one, box.top)]
        else:
            trials += [(box.left, box.bottom - both, box.right, box.top + both),
                       (box.left, box.bottom - one, box.right, box.top),
                       (box.left, box.bottom, box.right, box.top + one)]
    for trial in trials:
        halo = db.Box(trial[0] - space + 1, trial[1] - space + 1, trial[2] + space - 1, trial[3] + space - 1)
        if (others & db.Region(halo)).is_empty():
            return trial
    return None


def _pins(canvas, placement, routes, drawing, x):
    """Port nets carry Metal1.pin over all their Metal1; every net with Metal1 gets a label on it."""
    for net, region in sorted(canvas.nets["m1"].items()):
        if net in SUPPLIES:
            continue
        if net in placement.ports:
            for polygon in region.merged().each():
                for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                    box = piece.bbox()
                    canvas.box("m1_pin", box.left, box.bottom, box.right, box.top)
            route = routes.get(net)
            if route is None or not route.window:
                raise DrawError(f"pin {net} has no run of track")
            middle = route.window[len(route.window) // 2]
            label = x[drawing.places[middle]], placement.template.tracks[middle[2]]
        else:
            # internal nets are labelled on the text layer and never on a pin layer
            box = max((piece.bbox() for polygon in region.merged().each()
                       for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple)),
                      key=lambda box: (box.area(), -box.left, -box.bottom))
            label = box.center().x, box.center().y
        canvas.text("m1_text", net, *label)


def _check(canvas, template):
    """Area rules that the drawing alone decides; spacing is left to the kit's deck."""
    rules = template.rules
    for layer, rule in (("m1", "M1.d"), ("m2", "M2.d"), ("poly", "Gat.e"), ("activ", "Act.d")):
        least = rules[rule] / DBU / DBU
        for polygon in canvas.region(layer).merged().each():
            if polygon.area() < least - 1:
                box = polygon.bbox()
                raise DrawError(f"{layer} piece at ({box.center().x * DBU:.3f}, {box.center().y * DBU:.3f}) "
                                f"is smaller than {rule} ({rules[rule]} um2)")

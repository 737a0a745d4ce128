import klayout.db as db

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

# routing layers whose same-net pieces are joined and grown to the least area
NET_LAYERS = (("m1", "M1.b", "M1.d"), ("m2", "M2.b", "M2.d"), ("poly", "Gat.b", "Gat.e"))


class DrawError(Exception):
    pass


class Canvas:
    def __init__(self, name, layers):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*layers[value]) for key, value in LAYERS.items()}
        self.nets = {key: {} for key, _, _ in NET_LAYERS}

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


def draw_cell(name, placement, grid, routes, layers):
    template = placement.template
    canvas = Canvas(name, layers)
    _template(canvas, template, placement)
    _devices(canvas, placement, grid)
    _routes(canvas, placement, grid, routes)
    _more_contacts(canvas, placement, grid, routes)
    _join(canvas, template)
    _pins(canvas, placement, routes)
    _check(canvas, template)
    return canvas


def _template(canvas, template, placement):
    rules = template.rules
    width, height, grid = placement.width, template.height, template.grid
    canvas.box("boundary", 0, 0, width, height)

    # rails and ties
    for y in (0, height):
        canvas.box("m1_pin", 0, y - template.rail_half, width, y + template.rail_half)
        canvas.box("activ", 0, y - template.tie_half, width, y + template.tie_half)
        for x in range(template.tie_pitch // 2, width, template.tie_pitch):
            canvas.box("cont", x - template.contact // 2, y - template.contact // 2,
                       x + template.contact // 2, y + template.contact // 2)
    canvas.text("m1_text", "VSS", width // 2, 0)
    canvas.text("m1_text", "VDD", width // 2, height)
    tie_psd = template.tie_half + nm(rules["pSD.c1"], grid)
    canvas.box("psd", -nm(rules["pSD.c1"], grid), -tie_psd, width + nm(rules["pSD.c1"], grid), tie_psd)

    # NWell and the pSD of the pMOS row run past both edges, so neighbours merge
    well_out = nm(rules["NW.e"], grid)
    canvas.box("nwell", -well_out, template.well_edge, width + well_out, height + template.tie_half + well_out)
    activ_margin = placement.origin - template.sd_end
    psd_out = max(nm(rules["pSD.c1"], grid), nm(rules["pSD.c"], grid) - activ_margin)
    canvas.box("psd", -psd_out, template.well_edge, width + psd_out,
               height - template.tie_half - nm(rules["pSD.d1"], grid))


def _devices(canvas, placement, grid):
    for _, _, box in placement.activ():
        canvas.box("activ", *box)

    # rails, supply straps and gates are fixed shapes of their nets
    for resource, net in sorted(grid.fixed.items()):
        for layer, box in grid.shapes[resource]:
            canvas.net_box(net, layer, box)


def _routes(canvas, placement, grid, routes):
    template = placement.template
    tracks = template.tracks
    wire = template.wire // 2
    poly = template.gate_half
    m2 = template.m2_width // 2

    def centre(node):
        kind, column = node[0], node[1]
        y = tracks[node[2]] if kind in ("m1", "m2") else node[2]
        return placement.x(column), y

    for net, route in sorted(routes.items()):
        for key in sorted(route.resources, key=repr):
            if key[0] == "land":
                continue
            for layer, box in grid.shapes[grid.resource_id[key]]:
                canvas.net_box(net, layer, box)

        # wires between neighbouring nodes of one layer, the pin run included
        edges = set(route.edges)
        window = list(route.window)
        edges.update(zip(window, window[1:]))
        for a, b in sorted(edges, key=repr):
            if a[0] != b[0] or a[0] not in ("m1", "m2", "poly"):
                continue
            (xa, ya), (xb, yb) = centre(a), centre(b)
            half = {"m1": wire, "m2": m2, "poly": poly}[a[0]]
            canvas.net_box(net, a[0], (min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))


def _more_contacts(canvas, placement, grid, routes):
    """Contacts on every track where a source or drain meets its own net's Metal1, and longer supply straps."""
    template = placement.template
    space = nm(template.rules["Cnt.b"], template.grid)
    used = {}
    for net, route in routes.items():
        for key in route.resources:
            used[grid.resource_id[key]] = net
    for resource, net in grid.fixed.items():
        used[resource] = net
    contacts = canvas.region("cont")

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

    def add(net, key):
        shapes = grid.shapes[grid.resource_id[key]]
        cut = next(box for layer, box in shapes if layer == "cont")
        grown = db.Box(cut[0] - space + 1, cut[1] - space + 1, cut[2] + space - 1, cut[3] + space - 1)
        if not (contacts & db.Region(grown)).is_empty():
            return False
        for layer, box in shapes:
            canvas.net_box(net, layer, box)
        contacts.insert(db.Box(*cut))
        used[grid.resource_id[key]] = net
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
                    if not add(net, key):
                        break
                    last = template.tracks[track]
                    first = template.tracks[order[0]]
                    half = template.wire // 2
                    x = placement.x(position)
                    canvas.net_box(net, "m1", (x - half, min(first, last) - half, x + half, max(first, last) + half))
                    used[grid.resource_id[node]] = net
                continue
            nodes = routes[net].nodes if net in routes else set()
            for track in order:
                key = ("cpad", row, position, track)
                if key in grid.resource_id and ("m1", position, track) in nodes \
                        and key not in routes[net].resources and free((key,), net):
                    add(net, key)


def _join(canvas, template):
    """Same-net gaps under the space rule are filled, then pieces under the least area grow where there is room."""
    rules = template.rules
    for layer, space_rule, area_rule in NET_LAYERS:
        space = nm(rules[space_rule], template.grid)
        # closing by just under half the space joins every same-net gap below the rule, and no wider one
        fill = -(-(space - template.grid) // 2)
        for net, region in sorted(canvas.nets[layer].items()):
            merged = region.merged()
            closed = merged.sized(fill).sized(-fill)
            for polygon in (closed - merged).each():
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


def _pins(canvas, placement, routes):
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
            x, y = placement.x(middle[1]), placement.template.tracks[middle[2]]
        else:
            # internal nets are labelled on the text layer and never on a pin layer
            box = max((piece.bbox() for polygon in region.merged().each()
                       for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple)),
                      key=lambda box: (box.area(), -box.left, -box.bottom))
            x, y = box.center().x, box.center().y
        canvas.text("m1_text", net, x, y)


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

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
    "m2_pin": "Metal2.pin",
    "boundary": "prBoundary.boundary",
}


class DrawError(Exception):
    pass


class Canvas:
    def __init__(self, name, layers):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*layers[value]) for key, value in LAYERS.items()}
        self.net_m1 = {}
        self.net_m2 = {}

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise DrawError(f"empty {layer} box ({left}, {bottom}; {right}, {top})")
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def wire(self, net, left, bottom, right, top, pin=False):
        self.box("m1", left, bottom, right, top)
        if pin:
            self.box("m1_pin", left, bottom, right, top)
        self.net_m1.setdefault(net, db.Region()).insert(db.Box(left, bottom, right, top))

    def metal2(self, net, left, bottom, right, top, pin=False):
        self.box("m2", left, bottom, right, top)
        if pin:
            self.box("m2_pin", left, bottom, right, top)
        self.net_m2.setdefault(net, db.Region()).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(name, db.Trans(x, y)))

    def region(self, layer):
        return db.Region(self.cell.shapes(self.index[layer]))


def draw_cell(name, placement, grid, routes, layers):
    template = placement.template
    rules = template.rules
    canvas = Canvas(name, layers)
    _template(canvas, template, placement, rules)
    _devices(canvas, template, placement)
    _routes(canvas, template, placement, grid, routes)
    _check(canvas, template, rules)
    return canvas


def _template(canvas, template, placement, rules):
    width, height, grid = placement.width, template.height, template.grid
    canvas.box("boundary", 0, 0, width, height)

    # rails and ties
    for y in (0, height):
        canvas.box("m1", 0, y - template.rail_half, width, y + template.rail_half)
        canvas.box("m1_pin", 0, y - template.rail_half, width, y + template.rail_half)
        canvas.box("activ", 0, y - template.tie_half, width, y + template.tie_half)
        for x in range(template.tie_pitch // 2, width, template.tie_pitch):
            canvas.square("cont", x, y, template.contact // 2)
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


def _row_span(row, template, finger):
    if row == "n":
        return template.n_outer, template.n_outer + finger.width
    return template.p_outer - finger.width, template.p_outer


def _devices(canvas, template, placement):
    rules = template.rules
    gate_space = nm(rules["Gat.d"], template.grid)
    slots = placement.slots
    for row in ROWS:
        for slot, entry in enumerate(slots):
            finger = entry.row(row)
            if finger is None:
                continue
            bottom, top = _row_span(row, template, finger)
            gate_x = placement.gate_x(slot)
            edges = []
            for side, neighbour_slot in ((-1, slot - 1), (1, slot + 1)):
                neighbour = slots[neighbour_slot].row(row) if 0 <= neighbour_slot < len(slots) else None
                if neighbour is None:
                    edges.append(gate_x + side * (template.half + template.sd_end))
                elif finger.width > neighbour.width:
                    # the wider diffusion keeps Gat.d from the narrower gate's end cap
                    edges.append(gate_x + side * (template.pitch - template.gate_half - gate_space))
                else:
                    edges.append(gate_x + side * (template.pitch - template.gate_half))
            canvas.box("activ", edges[0], bottom, edges[1], top)

    # source and drain contacts, pads and supply straps
    for position in range(0, placement.positions, 2):
        x = placement.x(position)
        for row in ROWS:
            net = placement.sd_net(row, position)
            if net is None or not placement.contacted(row, position):
                continue
            y = template.n_contact if row == "n" else template.p_contact
            half = template.contact // 2
            canvas.square("cont", x, y, half)
            end = nm(rules["M1.c1"], template.grid)
            if net in SUPPLIES:
                if (net == "VSS") != (row == "n"):
                    raise DrawError(f"{net} on the {row}MOS row at position {position}")
                if row == "n":
                    canvas.box("m1", x - half, 0, x + half, y + half + end)
                else:
                    canvas.box("m1", x - half, y - half - end, x + half, template.height)
            else:
                canvas.wire(net, x - template.pad_width // 2, y - template.pad_height // 2,
                            x + template.pad_width // 2, y + template.pad_height // 2, pin=net in placement.ports)


def _routes(canvas, template, placement, grid, routes):
    tracks = template.tracks
    levels = template.levels()
    slots = placement.slots
    bus_y = {
        "n": template.tie_half + nm(template.rules["Gat.d"], template.grid) + template.gate_half,
        "p": template.height - template.tie_half - nm(template.rules["Gat.d"], template.grid) - template.gate_half,
    }
    poly_spans = {}

    def poly_span(slot, row, low, high):
        key = (slot, row)
        old = poly_spans.get(key, (low, high))
        poly_spans[key] = (min(old[0], low), max(old[1], high))

    # every gate reaches past its diffusion by the end cap
    for slot, entry in enumerate(slots):
        for row in ROWS:
            finger = entry.row(row)
            if finger:
                bottom, top = _row_span(row, template, finger)
                poly_span(slot, row, bottom - template.endcap, top + template.endcap)

    for net, route in sorted(routes.items()):
        pin_net = net in placement.ports
        nodes = set(route.nodes)

        # a via beside its own net's track end pulls that end over, so the two join in full
        for a, b in route.edges:
            kinds = {a[0]: a, b[0]: b}
            if "m1" in kinds and "m2" in kinds:
                _, track, position = kinds["m1"]
                for neighbour in (track - 1, track + 1):
                    near = {("m1", neighbour, position - 1), ("m1", neighbour, position + 1)}
                    if near & nodes and ("m1", neighbour, position) not in nodes:
                        nodes.add(("m1", neighbour, position))

        # tracks
        for track in range(len(tracks)):
            positions = sorted(node[2] for node in nodes if node[0] == "m1" and node[1] == track)
            for run in _runs(positions):
                left = placement.x(run[0]) - template.track_end
                right = placement.x(run[-1]) + template.track_end
                y = tracks[track]
                canvas.wire(net, left, y - template.track_width // 2, right, y + template.track_width // 2, pin_net)

        # straps and jumpers on Metal2, drawn edge by edge, with via landings
        half_m2 = template.m2_width // 2
        for a, b in sorted(route.edges):
            if a[0] != "m2" or b[0] != "m2":
                continue
            xa, ya, xb, yb = placement.x(a[2]), levels[a[1]], placement.x(b[2]), levels[b[1]]
            canvas.metal2(net, min(xa, xb) - half_m2, min(ya, yb) - half_m2, max(xa, xb) + half_m2, max(ya, yb) + half_m2,
                          pin_net)
        for a, b in sorted(route.edges):
            kinds = {a[0]: a, b[0]: b}
            if "m2" not in kinds or not ("m1" in kinds or "pad" in kinds):
                continue
            node = kinds["m2"]
            x, y = placement.x(node[2]), levels[node[1]]
            vertical = any(other[0] == "m2" and other[2] == node[2] and other != node
                           for edge in route.edges for other in edge if node in edge)
            if vertical:
                canvas.metal2(net, x - half_m2, y - template.m2_end, x + half_m2, y + template.m2_end, pin_net)
            else:
                canvas.metal2(net, x - template.m2_end, y - half_m2, x + template.m2_end, y + half_m2, pin_net)

        for a, b in sorted(route.edges):
            kinds = {a[0]: a, b[0]: b}
            if "m2" in kinds and ("m1" in kinds or "pad" in kinds):
                strap = kinds["m2"]
                x, y = placement.x(strap[2]), levels[strap[1]]
                canvas.square("via1", x, y, template.via // 2)
                if "m1" in kinds:
                    reach = template.via // 2 + nm(template.rules["V1.c1"], template.grid)
                    canvas.wire(net, x - reach, y - template.bump_width // 2, x + reach, y + template.bump_width // 2,
                                pin_net)
            elif "pad" in kinds and "m1" in kinds:
                pad, node = kinds["pad"], kinds["m1"]
                x = placement.x(pad[2])
                half = template.jog_width // 2
                low, high = sorted((template.n_contact if pad[1] == "n" else template.p_contact, tracks[node[1]]))
                canvas.wire(net, x - half, low, x + half, high, pin_net)
            elif "gate" in kinds and "m1" in kinds:
                gate, node = kinds["gate"], kinds["m1"]
                slot, rows = gate[1], gate[2]
                x, y = placement.gate_x(slot), tracks[node[1]]
                canvas.square("poly", x, y, template.poly_pad // 2)
                canvas.square("cont", x, y, template.contact // 2)
                for row in rows:
                    poly_span(slot, row, y, y)
            elif "gate" in kinds and "bus" in kinds:
                bus = kinds["bus"]
                poly_span(bus[2], bus[1], bus_y[bus[1]] - template.gate_half, bus_y[bus[1]] + template.gate_half)
            elif a[0] == "bus" and b[0] == "bus":
                row = a[1]
                left, right = sorted((a[2], b[2]))
                canvas.box("poly", placement.gate_x(left) - template.gate_half, bus_y[row] - template.gate_half,
                           placement.gate_x(right) + template.gate_half, bus_y[row] + template.gate_half)

        # pin label in the middle of the pin's run of track
        if pin_net and net not in SUPPLIES:
            if not route.window:
                raise DrawError(f"pin {net} has no run of track")
            middle = route.window[len(route.window) // 2]
            track, position = middle[1], middle[2]
            canvas.text("m1_text", net, placement.x(position), tracks[track])

        # internal nets are labelled too, on the text layer and never on the pin layer, so that
        # benches and measurements on the layout find them by name
        if not pin_net:
            runs = [(len(run), track, run) for track in range(len(tracks))
                    for run in _runs(sorted(node[2] for node in nodes if node[0] == "m1" and node[1] == track))]
            if runs:
                _, track, run = max(runs)
                canvas.text("m1_text", net, placement.x(run[len(run) // 2]), tracks[track])

    # same-net pieces closer than the space rule, such as a via beside its own net's track, are joined
    for key, rule, regions in (("m1", "M1.b", canvas.net_m1), ("m2", "M2.b", canvas.net_m2)):
        space = nm(template.rules[rule], template.grid)
        fill = (space - template.grid) // 2 // template.grid * template.grid
        for net, region in sorted(regions.items()):
            merged = region.merged()
            closed = merged.sized(fill).sized(-fill)
            for polygon in (closed - merged).each():
                for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                    box = piece.bbox()
                    if key == "m1":
                        canvas.wire(net, box.left, box.bottom, box.right, box.top, net in placement.ports)
                    else:
                        canvas.metal2(net, box.left, box.bottom, box.right, box.top, net in placement.ports)

    # pieces under the least area grow along their longer side
    for key, rule, regions in (("m1", "M1.d", canvas.net_m1), ("m2", "M2.d", canvas.net_m2)):
        least = round(template.rules[rule] / DBU / DBU)
        for net, region in sorted(regions.items()):
            for polygon in region.merged().each():
                short = least - polygon.area()
                if short <= 0:
                    continue
                box = polygon.bbox()
                if box.width() >= box.height():
                    grow = up(short / box.height() / 2, template.grid)
                    grown = (box.left - grow, box.bottom, box.right + grow, box.top)
                else:
                    grow = up(short / box.width() / 2, template.grid)
                    grown = (box.left, box.bottom - grow, box.right, box.top + grow)
                if key == "m1":
                    canvas.wire(net, *grown, pin=net in placement.ports)
                else:
                    canvas.metal2(net, *grown, pin=net in placement.ports)

    # a common gate is one poly line from the nMOS row to the pMOS row
    for slot in range(len(slots)):
        for net, rows in placement.gate_nets(slot):
            if rows == "np":
                low = min(poly_spans[(slot, "n")][0], poly_spans[(slot, "p")][0])
                high = max(poly_spans[(slot, "n")][1], poly_spans[(slot, "p")][1])
                poly_spans[(slot, "n")] = poly_spans[(slot, "p")] = (low, high)

    for (slot, row), (low, high) in sorted(poly_spans.items()):
        x = placement.gate_x(slot)
        canvas.box("poly", x - template.gate_half, low, x + template.gate_half, high)

    # contacts of one gate on neighbouring tracks share one poly pad
    space = nm(template.rules["Gat.b"], template.grid)
    fill = (space - template.grid) // 2 // template.grid * template.grid
    for slot in range(len(slots)):
        x = placement.gate_x(slot)
        column = canvas.region("poly") & db.Region(db.Box(x - template.pitch // 2, -template.height,
                                                          x + template.pitch // 2, 2 * template.height))
        merged = column.merged()
        for polygon in (merged.sized(fill).sized(-fill) - merged).each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                box = piece.bbox()
                canvas.box("poly", box.left, box.bottom, box.right, box.top)


def _runs(values):
    runs = []
    for value in values:
        if runs and value == runs[-1][-1] + 1:
            runs[-1].append(value)
        else:
            runs.append([value])
    return runs


def _check(canvas, template, rules):
    """Area rules that the drawing alone decides; spacing is left to the kit's deck."""
    for layer, rule in (("m1", "M1.d"), ("m2", "M2.d"), ("poly", "Gat.e"), ("activ", "Act.d")):
        least = rules[rule] / DBU / DBU
        for polygon in canvas.region(layer).merged().each():
            if polygon.area() < least - 1:
                box = polygon.bbox()
                raise DrawError(f"{layer} piece at ({box.center().x * DBU:.3f}, {box.center().y * DBU:.3f}) "
                                f"is smaller than {rule} ({rules[rule]} um2)")

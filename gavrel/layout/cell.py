import time
from dataclasses import dataclass

import klayout.db as db

from gavrel.layout.draw import draw_cell
from gavrel.layout.lef import PIN_ACCESS, LefError, access_points, flow_via, pin_nets, write_lef
from gavrel.layout.placer import place
from gavrel.layout.router import route
from gavrel.layout.template import build_template
from gavrel.tech import load_layers, load_rules


@dataclass
class Generated:
    layout: object
    cell: object
    lef: str
    placement: object
    grid: object
    routes: dict
    passes: int
    route_seconds: float
    sketch: object
    compaction: object

    @property
    def width_um(self):
        return self.compaction.width * self.layout.dbu

    @property
    def routed_width_um(self):
        return self.placement.width * self.layout.dbu

    def x(self, key):
        """Compacted x of a routed position, such as ("gate", "n", slot) or ("sd", "p", position)."""
        return self.compaction.x[self.sketch.places[key]]

    @property
    def height_um(self):
        return self.placement.template.height * self.layout.dbu

    def region(self, name, layers):
        return db.Region(self.cell.shapes(self.layout.layer(*layers[name])))

    def metal2_um2(self, layers):
        return self.region("Metal2.drawing", layers).merged().area() * self.layout.dbu ** 2

    def via1_count(self, layers):
        return self.region("Via1.drawing", layers).merged().count()


def generate(cell, order, kit="ihp-sg13g2"):
    """Place in the committed order, route, compact, draw, and write the LEF from the drawing."""
    rules = load_rules(kit)
    layers = load_layers(kit)
    template = build_template(rules)
    placement = place(cell, template, order)
    via = flow_via()
    start = time.process_time()
    grid, routes, passes = route(placement, via)
    seconds = time.process_time() - start
    canvas, sketch, compaction = draw_cell(cell.name, placement, grid, routes, layers, via)
    family = cell.family

    # the nets of the pin shapes are extracted once for the abstract and the access check
    pieces = pin_nets(canvas.layout, canvas.cell, layers)
    lef = write_lef(canvas.layout, canvas.cell, layers, family.PORTS, family.INPUTS, family.OUTPUTS, pieces=pieces)
    for net in family.INPUTS + family.OUTPUTS:
        reached = access_points(canvas.layout, canvas.cell, layers, rules, net, via, pieces)
        if reached < PIN_ACCESS:
            raise LefError(f"{cell.name} pin {net}: {reached} Metal2 tracks reach it, fewer than {PIN_ACCESS}")
    return Generated(canvas.layout, canvas.cell, lef, placement, grid, routes, passes, seconds, sketch, compaction)

import math
import time
from collections import Counter
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import linprog
from scipy.sparse import csr_matrix

from gavrel.layout.lef import PIN_ACCESS
from gavrel.layout.template import DBU
from gavrel.tech import RuleError

LEFT, RIGHT = 0, 1
UNREACHED = np.iinfo(np.int64).min // 4

# same-layer space of each layer, its least width and its least area
SPACE = {"activ": "Act.b", "poly": "Gat.b", "cont": "Cnt.b", "m1": "M1.b", "via1": "V1.b", "m2": "M2.b"}
WIDTH = {"activ": "Act.a", "poly": "Gat.a", "m1": "M1.a", "m2": "M2.a"}
AREA = {"poly": "Gat.e", "m1": "M1.d", "m2": "M2.d"}
WIDE = {"m1": ("M1.e", "M1.e.width", "M1.e.run")}

# layers whose same-net pieces the drawing joins, so a same-net gap under the space only keeps its order
JOINED = ("poly", "m1", "m2")

# spaces between layers: (first layer or kind, second layer or kind, rule)
BETWEEN = (("cont_activ", "poly", "Cnt.f"), ("cont_poly", "activ", "Cnt.e"), ("poly", "activ", "Gat.d"))

# enclosures: (inner layer, outer layer, rule, end-cap rule or None)
ENCLOSURE = (("cont_activ", "activ", "Cnt.c", None), ("cont_poly", "poly", "Cnt.d", None),
             ("cont", "m1", "M1.c", "M1.c1"), ("via1", "m1", "V1.c", "V1.c1"), ("via1", "m2", "M2.c", "M2.c1"))

NEEDED = tuple(sorted(set(SPACE.values()) | set(WIDTH.values()) | set(AREA.values())
                      | {rule for wide in WIDE.values() for rule in wide}
                      | {rule for _, _, rule in BETWEEN} | {rule for *_, rule, _ in ENCLOSURE}
                      | {cap for *_, cap in ENCLOSURE if cap} | {"Act.c", "Gat.c", "grid", "CoreSite.width",
                                                                 "Metal2.pitch"}))

# pairs of one net at a corner that compaction tries to join, at most
CORNER_TRIALS = 8

# the dual simplex ends on a vertex, and a vertex of difference constraints lies on the grid
SOLVER_METHOD = "highs-ds"
# weight of diffusion length against wire length in the second pass
DIFFUSION_WEIGHT = 1


class CompactionError(Exception):
    pass


class CycleError(CompactionError):
    """A positive cycle of constraints, which no layout meets, with its constraints in cycle."""

    def __init__(self, message, cycle):
        super().__init__(message)
        self.cycle = cycle


@dataclass(frozen=True)
class Edge:
    var: int
    offset: int


@dataclass(frozen=True)
class Shape:
    """A rectangle whose left and right edges each sit at an offset from an x variable; y never changes.

    kind tells a contact on diffusion (cont_activ) from one on poly (cont_poly), a gate from other poly, and a pin's
    landing band (band), which is kept clear of other nets but not drawn. ends marks the sides of a diffusion where
    the strip ends over the shape's whole height, for Act.c.
    """

    layer: str
    net: str | None
    left: Edge
    right: Edge
    bottom: int
    top: int
    kind: str = ""
    name: str = ""
    ends: tuple = (False, False)

    @property
    def drawn(self):
        return self.kind != "band"


@dataclass(frozen=True)
class Constraint:
    """x[right] - x[left] >= distance, in nm."""

    left: int
    right: int
    distance: int
    rule: str
    about: str
    corner: int = -1


@dataclass
class Sketch:
    """Routed geometry with symbolic x: variables with their routed positions, shapes, wires and pin runs."""

    keys: list = field(default_factory=lambda: ["left edge", "right edge"])
    origin: list = field(default_factory=lambda: [0, 0])
    shapes: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    runs: list = field(default_factory=list)
    index: dict = field(default_factory=dict)
    places: dict = field(default_factory=dict)

    def var(self, key, x):
        if key in self.index:
            var = self.index[key]
            if self.origin[var] != x:
                raise CompactionError(f"{key} stands at x = {x} and at x = {self.origin[var]}")
            return var
        self.index[key] = len(self.keys)
        self.keys.append(key)
        self.origin.append(x)
        return self.index[key]

    def add(self, layer, net, box, left_var, right_var=None, kind="", name="", ends=(False, False)):
        """A shape from its routed box, each edge anchored to a variable."""
        right_var = left_var if right_var is None else right_var
        left, bottom, right, top = box
        shape = Shape(layer, net, Edge(left_var, left - self.origin[left_var]),
                      Edge(right_var, right - self.origin[right_var]), bottom, top, kind, name, ends)
        self.shapes.append(shape)
        return shape

    def wire(self, left_var, right_var):
        self.wires.append((left_var, right_var))

    def run(self, shape, landing_length):
        """A pin run that must hold the block router's Via1 landing at two Metal2 tracks at every offset."""
        self.runs.append((shape, landing_length))

    def box(self, shape, x):
        return (x[shape.left.var] + shape.left.offset, shape.bottom, x[shape.right.var] + shape.right.offset,
                shape.top)


@dataclass
class Compaction:
    x: list
    width: int
    least: int
    routed_width: int
    critical: list
    constraints: list
    seconds: float

    def rules_on_path(self):
        return Counter(constraint.rule for constraint in self.critical)


def _up(value, grid):
    # rounded first, so that a value a hair above a whole step from float division does not take one more
    return int(math.ceil(round(value / grid, 6))) * grid


def _nm(rules, name, grid):
    return _up(rules[name] / DBU, grid)


def _check_sketch(sketch):
    count = len(sketch.keys)
    if count != len(sketch.origin):
        raise CompactionError("the sketch has a variable without a routed position")
    for shape in sketch.shapes:
        if shape.layer not in SPACE:
            raise CompactionError(f"{shape.name or 'a shape'} is on layer {shape.layer!r}, which the compactor "
                                  f"does not know")
        for edge in (shape.left, shape.right):
            if not isinstance(edge.var, int) or not 0 <= edge.var < count:
                raise CompactionError(f"{shape.name or 'a shape'} is anchored to no variable of the sketch")
        left = sketch.origin[shape.left.var] + shape.left.offset
        right = sketch.origin[shape.right.var] + shape.right.offset
        if right <= left or shape.top <= shape.bottom:
            raise CompactionError(f"{shape.name or 'a shape'} on {shape.layer} is empty as routed "
                                  f"({left}, {shape.bottom}; {right}, {shape.top})")
    for left, right in sketch.wires:
        if sketch.origin[left] > sketch.origin[right]:
            raise CompactionError(f"wire from {sketch.keys[left]} to {sketch.keys[right]} runs right to left")


def _routed_boxes(sketch, shapes):
    x = sketch.origin
    return np.array([sketch.box(shape, x) for shape in shapes], dtype=np.int64).reshape(-1, 4)


def _gaps(first, second):
    dx = np.maximum(second[None, :, 0] - first[:, None, 2], first[:, None, 0] - second[None, :, 2])
    dy = np.maximum(second[None, :, 1] - first[:, None, 3], first[:, None, 1] - second[None, :, 3])
    return dx, dy


def _describe(shape):
    return shape.name or f"{shape.layer} of {shape.net}"


def _groups(sketch, drawn=False):
    """Indices of the shapes of each layer and of each kind."""
    groups = {}
    for index, shape in enumerate(sketch.shapes):
        if drawn and not shape.drawn:
            continue
        groups.setdefault(shape.layer, []).append(index)
        if shape.kind:
            groups.setdefault(shape.kind, []).append(index)
    return groups


def _spacing(sketch, rules, grid, corners=None):
    """Spaces between shapes whose y ranges come within the rule, kept in their routed order along x.

    A pair of one net at a corner is kept apart, and the constraints that would join it instead go to corners.
    """
    found = []
    corners = [] if corners is None else corners
    groups = _groups(sketch)
    pairs = [(layer, layer, rule) for layer, rule in SPACE.items()] + list(BETWEEN)
    for first_group, second_group, rule in pairs:
        first = groups.get(first_group, [])
        second = groups.get(second_group, [])
        if not first or not second:
            continue
        same = first_group == second_group
        layer = sketch.shapes[first[0]].layer
        strips = None
        space = _nm(rules, rule, grid)
        first_boxes, second_boxes = _routed_boxes(sketch, [sketch.shapes[i] for i in first]), \
            _routed_boxes(sketch, [sketch.shapes[i] for i in second])
        dx, dy = _gaps(first_boxes, second_boxes)
        limit = np.full(dx.shape, space)
        if same and layer in WIDE:
            wide_rule, width_rule, _ = WIDE[layer]
            least = _nm(rules, width_rule, grid)
            wide_first = np.array([_fixed_width(sketch.shapes[i]) > least for i in first])
            wide_second = np.array([_fixed_width(sketch.shapes[i]) > least for i in second])
            limit[wide_first[:, None] | wide_second[None, :]] = _nm(rules, wide_rule, grid)
        near = dy < limit
        members, pieces = None, None
        if same:
            near &= np.triu(np.ones(near.shape, dtype=bool), 1)
            # one diffusion strip is one conductor, whatever its fingers' widths
            strips = _components(first_boxes, [None] * len(first)) if layer == "activ" else None
            if layer in JOINED:
                # drawn pieces that hang on one variable, by that variable and their net
                members = [sketch.shapes[item] for item in first]
                pieces = {}
                for index, shape in enumerate(members):
                    if shape.drawn and shape.left.var == shape.right.var:
                        pieces.setdefault((shape.left.var, shape.net), []).append(index)
        for a, b in zip(*np.nonzero(near)):
            i, j = first[a], second[b]
            one, other = sketch.shapes[i], sketch.shapes[j]
            if not one.drawn and not other.drawn:
                continue
            gap = int(dx[a, b])
            space_here = int(limit[a, b])
            named = WIDE[layer][0] if space_here != space else rule
            joined = same and layer in JOINED and one.net is not None and one.net == other.net
            # pieces of one net that share less than a line's least width in y are kept as at a corner, because the
            # drawing would join them with a piece as low as their shared range
            least = _nm(rules, WIDTH[layer], grid) if joined else 0
            cornered = joined and one.drawn and other.drawn and dy[a, b] > -least
            overlapped = cornered and -gap >= least
            if cornered and not overlapped:
                kept = _covered(members, pieces, first_boxes, a, b, dx, dy, space, least, grid, rule)
                if kept is not None:
                    found.extend(kept)
                    cornered = False
            if strips is not None and strips[a] == strips[b]:
                continue
            if first_boxes[a, 0] <= second_boxes[b, 0]:
                left, right = one, other
            else:
                left, right = other, one
            about = f"{_describe(left)} to {_describe(right)}"
            if gap <= 0:
                if overlapped:
                    found.extend(_overlap(left, right, layer, rules, grid, about))
                    continue
                # shapes that overlap as routed are one conductor, or a gate over its diffusion
                if dy[a, b] <= 0 and not cornered and (same and (layer == "activ" or one.net == other.net)
                                                       or rule == "Gat.d"):
                    continue
                if dy[a, b] > 0 and joined and not cornered:
                    continue
                if not cornered:
                    raise CompactionError(f"as routed, {_describe(one)} and {_describe(other)} are closer than "
                                          f"{named} ({space_here} nm) with no room between them in x")
            elif not cornered and joined and (gap < space_here or _may_merge(one, other, first_boxes[a],
                                                                               second_boxes[b], rules, grid)):
                # pieces of one net may overlap, and their edges keep their order along the track
                found.append(Constraint(left.left.var, right.left.var, left.left.offset - right.left.offset,
                                        f"{named} (order)", about))
                found.append(Constraint(left.right.var, right.right.var, left.right.offset - right.right.offset,
                                        f"{named} (order)", about))
                continue
            if cornered:
                # the drawing does not join them, so they keep the space as the deck measures it, or overlap
                corners.append(_overlap(left, right, layer, rules, grid, about))
                space_here = _up(math.sqrt(space_here ** 2 - max(int(dy[a, b]), 0) ** 2), grid)
                found.append(Constraint(left.right.var, right.left.var,
                                        space_here + left.right.offset - right.left.offset, f"{named} (corner)", about,
                                        len(corners) - 1))
                continue
            found.append(Constraint(left.right.var, right.left.var, space_here + left.right.offset - right.left.offset,
                                    named, about))
    return found


def _overlap(left, right, layer, rules, grid, about):
    """Two pieces of one net, one above the other, that overlap in x by the layer's least width, so that the drawing
    fills the gap between them with a line that wide."""
    least = _nm(rules, WIDTH[layer], grid)
    return [Constraint(start.var, end.var, least + start.offset - end.offset, f"{WIDTH[layer]} (joined)", about)
            for start, end in ((right.left, left.right), (left.left, right.right))]


def _covered(shapes, pieces, boxes, a, b, dx, dy, space, least, grid, rule):
    """Constraints that keep the corner between two same-net pieces filled, or None where nothing fills it.

    The corner is filled where a piece on the same variable as one of them shares at least the least width of y
    with the other and stands less than the space from it in x as routed. The drawing joins that piece and the
    other, and the gap left at the corner is lower than the space, so it is closed too. The gap in x is then kept
    under the space.
    """
    for own, far in ((a, b), (b, a)):
        var = shapes[own].left.var
        if shapes[own].right.var != var:
            continue
        for index in pieces.get((var, shapes[own].net), ()):
            piece = shapes[index]
            if (index in (a, b) or dx[index, own] > 0 or dy[index, own] > 0 or dy[index, far] > -least
                    or dx[index, far] >= space):
                continue
            if dx[index, far] <= 0:
                return []
            distant = shapes[far]
            about = f"{_describe(piece)} and {_describe(distant)}"
            if boxes[index, 2] <= boxes[far, 0]:
                return [Constraint(distant.left.var, piece.right.var,
                                   grid - space + distant.left.offset - piece.right.offset, f"{rule} (filled)", about)]
            return [Constraint(piece.left.var, distant.right.var,
                               grid - space + piece.left.offset - distant.right.offset, f"{rule} (filled)", about)]
    return None


def _may_merge(one, other, first, second, rules, grid):
    """Same-net pieces may close up and be joined unless they are two gates, or their join would be a wide line."""
    if one.kind == "gate" and other.kind == "gate":
        return False
    if one.layer in WIDE:
        run = _nm(rules, WIDE[one.layer][2], grid)
        return min(first[3], second[3]) - max(first[1], second[1]) <= run
    return True


def _fixed_width(shape):
    height = shape.top - shape.bottom
    if shape.left.var == shape.right.var:
        return min(height, shape.right.offset - shape.left.offset)
    return height


def _widths(sketch, rules, grid):
    found = []
    for shape in sketch.shapes:
        if shape.left.var == shape.right.var or shape.layer not in WIDTH:
            continue
        rule = WIDTH[shape.layer]
        least = _nm(rules, rule, grid)
        found.append(Constraint(shape.left.var, shape.right.var, least + shape.left.offset - shape.right.offset,
                                rule, f"width of {_describe(shape)}"))
    return found


def _enclosures(sketch, rules, grid):
    found = []
    by_layer = {name: [sketch.shapes[index] for index in indices]
                for name, indices in _groups(sketch, drawn=True).items()}
    x = sketch.origin
    for inner_layer, outer_layer, rule, cap_rule in ENCLOSURE:
        margin = _nm(rules, rule, grid)
        cap = _nm(rules, cap_rule, grid) if cap_rule else None
        outers = by_layer.get(outer_layer, [])
        for inner in by_layer.get(inner_layer, []):
            box = sketch.box(inner, x)
            best = None
            for outer in outers:
                if outer.net is not None and inner.net is not None and outer.net != inner.net:
                    continue
                around = sketch.box(outer, x)
                sides = (box[0] - around[0], box[1] - around[1], around[2] - box[2], around[3] - box[3])
                if min(sides) < 0:
                    continue
                # the end cap goes across when the shape holds less than it above and below
                across = cap if cap is not None and min(sides[1], sides[3]) < cap else margin
                if min(sides[1], sides[3]) < margin:
                    continue
                if best is None or min(sides[0], sides[2]) - across > best[0]:
                    best = (min(sides[0], sides[2]) - across, outer, across,
                            cap_rule if across == cap and cap != margin else rule)
            if best is None:
                raise CompactionError(f"as routed, {_describe(inner)} has no {outer_layer} around it that keeps "
                                      f"{rule}")
            _, outer, across, named = best
            about = f"{_describe(outer)} around {_describe(inner)}"
            found.append(Constraint(outer.left.var, inner.left.var, across + outer.left.offset - inner.left.offset,
                                    named, about))
            found.append(Constraint(inner.right.var, outer.right.var,
                                    across + inner.right.offset - outer.right.offset, named, about))
    return found


def _diffusion_ends(sketch, rules, grid):
    """Act.c past every gate to each end of its diffusion, and Gat.c of the gate past the diffusion in y."""
    found = []
    beyond = _nm(rules, "Act.c", grid)
    endcap = _nm(rules, "Gat.c", grid)
    gates = [shape for shape in sketch.shapes if shape.kind == "gate"]
    activ = [shape for shape in sketch.shapes if shape.layer == "activ"]
    x = sketch.origin
    for gate in gates:
        poly = sketch.box(gate, x)
        crossed = False
        for diffusion in activ:
            box = sketch.box(diffusion, x)
            if box[0] >= poly[2] or box[2] <= poly[0] or box[1] >= poly[3] or box[3] <= poly[1]:
                continue
            crossed = True
            if box[1] - poly[1] < endcap or poly[3] - box[3] < endcap:
                raise CompactionError(f"{_describe(gate)} reaches less than Gat.c past its diffusion")
            about = f"{_describe(diffusion)} past {_describe(gate)}"
            if diffusion.ends[0] and box[0] < poly[0]:
                found.append(Constraint(diffusion.left.var, gate.left.var,
                                        beyond + diffusion.left.offset - gate.left.offset, "Act.c", about))
            if diffusion.ends[1] and box[2] > poly[2]:
                found.append(Constraint(gate.right.var, diffusion.right.var,
                                        beyond + gate.right.offset - diffusion.right.offset, "Act.c", about))
        if not crossed:
            raise CompactionError(f"{_describe(gate)} crosses no diffusion")
    return found


def _components(boxes, nets):
    """Label of the group of same-net boxes that touch, directly or through others, for each box."""
    dx, dy = _gaps(boxes, boxes)
    nets = np.array(nets, dtype=object)
    touch = (dx <= 0) & (dy <= 0) & (nets[:, None] == nets[None, :])
    parent = list(range(len(boxes)))

    def find(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    for a, b in zip(*np.nonzero(touch)):
        parent[find(a)] = find(b)
    return [find(index) for index in range(len(boxes))]


def _pieces(sketch, layer):
    """Same-net shapes of a layer that touch as routed, as lists of shapes with their routed boxes."""
    shapes = [shape for shape in sketch.shapes if shape.layer == layer and shape.drawn]
    if not shapes:
        return []
    boxes = _routed_boxes(sketch, shapes)
    groups = {}
    for index, label in enumerate(_components(boxes, [shape.net for shape in shapes])):
        groups.setdefault(label, []).append(index)
    return [([shapes[i] for i in members], boxes[members]) for members in groups.values()]


def _areas(sketch, rules, grid):
    """A piece that lies in one band of y keeps the length that its least area needs."""
    found = []
    for layer, rule in AREA.items():
        least = rules[rule] / DBU / DBU
        for shapes, boxes in _pieces(sketch, layer):
            bands = {(shape.bottom, shape.top) for shape in shapes}
            if len(bands) != 1:
                continue
            bottom, top = bands.pop()
            if any(shape.left.var == shape.right.var and (shape.right.offset - shape.left.offset) * (top - bottom)
                   >= least for shape in shapes):
                continue
            length = _up(least / (top - bottom), grid)
            first = shapes[int(np.argmin(boxes[:, 0]))]
            last = shapes[int(np.argmax(boxes[:, 2]))]
            # a piece that can't stretch is grown by the drawing, or refused there
            if first.left.var == last.right.var:
                continue
            found.append(Constraint(first.left.var, last.right.var, length + first.left.offset - last.right.offset,
                                    rule, f"length of the {layer} piece of {first.net} from {_describe(first)} "
                                          f"to {_describe(last)}"))
    return found


def _pin_runs(sketch, rules, grid):
    found = []
    pitch = _nm(rules, "Metal2.pitch", grid)
    for shape, landing in sketch.runs:
        length = PIN_ACCESS * pitch + landing
        found.append(Constraint(shape.left.var, shape.right.var, length + shape.left.offset - shape.right.offset,
                                "Metal2.pitch", f"pin run of {shape.net}, {PIN_ACCESS} Metal2 tracks at every offset"))
    return found


def _cell_edges(sketch, rules, grid):
    found = []
    for shape in sketch.shapes:
        if not shape.drawn:
            continue
        half = _up(rules[SPACE[shape.layer]] / DBU / 2, grid)
        rule = f"{SPACE[shape.layer]}/2"
        found.append(Constraint(LEFT, shape.left.var, half - shape.left.offset, rule,
                                f"left cell edge to {_describe(shape)}"))
        found.append(Constraint(shape.right.var, RIGHT, half + shape.right.offset, rule,
                                f"{_describe(shape)} to the right cell edge"))
    return found


def constraints(sketch, rules, corners=None):
    """Every rule that the drawing obeys, as difference constraints between x variables.

    Pairs of one net at a corner are kept apart, and the constraints that would join each of them instead are
    appended to corners, where the pair's own constraint points.
    """
    try:
        rules.require(*NEEDED)
    except RuleError as error:
        raise CompactionError(str(error)) from None
    grid = round(rules["grid"] / DBU)
    _check_sketch(sketch)
    corners = [] if corners is None else corners
    found = (_widths(sketch, rules, grid) + _spacing(sketch, rules, grid, corners)
             + _enclosures(sketch, rules, grid) + _diffusion_ends(sketch, rules, grid) + _areas(sketch, rules, grid)
             + _pin_runs(sketch, rules, grid) + _cell_edges(sketch, rules, grid))
    corners[:] = [_kept(group, grid) for group in corners]
    return _kept(found, grid)


def _kept(found, grid):
    kept = []
    for constraint in found:
        if constraint.distance % grid:
            raise CompactionError(f"{constraint.rule} ({constraint.about}) is off the {grid} nm grid")
        if constraint.left == constraint.right:
            if constraint.distance > 0:
                raise CompactionError(f"{constraint.rule} fails within one variable: {constraint.about}")
            continue
        kept.append(constraint)
    return kept


def violations(found, x):
    """The constraints that positions x do not meet."""
    return [constraint for constraint in found if x[constraint.right] - x[constraint.left] < constraint.distance]


def longest_path(count, found, source=LEFT):
    """Least positions meeting every constraint, and for each variable the constraint that set it.

    A positive cycle has no solution: the error names the rules and the shapes on it.
    """
    tails = np.array([constraint.left for constraint in found], dtype=np.int64)
    heads = np.array([constraint.right for constraint in found], dtype=np.int64)
    lengths = np.array([constraint.distance for constraint in found], dtype=np.int64)

    # of the constraints between one pair of variables only the longest can set a position, and of equal ones the
    # last, as the full pass below would pick; they are sorted by head for one reduction a pass
    pairs = tails * count + heads
    ranked = np.lexsort((np.arange(len(found)), lengths, pairs))
    last = np.flatnonzero(np.diff(pairs[ranked], append=-1))
    kept = ranked[last]
    kept = kept[np.lexsort((kept, heads[kept]))]
    tails, heads, lengths = tails[kept], heads[kept], lengths[kept]
    starts = np.flatnonzero(np.diff(heads, prepend=-1))
    targets = heads[starts]

    low = UNREACHED
    x = np.full(count, low, dtype=np.int64)
    x[source] = 0
    setter = np.full(count, -1, dtype=np.int64)
    for _ in range(count + 1):
        reached = x[tails] > low
        candidate = np.where(reached, x[tails] + lengths, low)
        best = np.full(count, low, dtype=np.int64)
        if len(kept):
            best[targets] = np.maximum.reduceat(candidate, starts)
        better = best > x
        if not better.any():
            break
        chosen = np.nonzero(better[heads] & (candidate == best[heads]))[0]
        setter[heads[chosen]] = kept[chosen]
        x = np.maximum(x, best)
    else:
        cycle = _cycle(found, setter, better)
        if not cycle:
            raise CompactionError("the constraints do not settle, but no positive cycle was traced")
        names = [f"{constraint.rule} ({constraint.about})" for constraint in cycle]
        raise CycleError("the constraints have a positive cycle, so no layout meets them: " + "; ".join(names), cycle)
    return x, setter


def _cycle(found, setter, moving):
    # walk back from a variable that still moves until a variable repeats: that loop is the cycle
    var = int(np.nonzero(moving)[0][0])
    seen = []
    while var not in seen:
        if setter[var] < 0:
            return []
        seen.append(var)
        var = found[setter[var]].left
    loop = seen[seen.index(var):]
    return [found[setter[item]] for item in reversed(loop)]


def critical_path(found, setter, target=RIGHT):
    path = []
    var = target
    while setter[var] >= 0:
        path.append(found[setter[var]])
        var = found[setter[var]].left
        if len(path) > len(setter):
            raise CompactionError("the critical path does not end at the left cell edge")
    return path[::-1]


def shorten(sketch, found, x, width, grid):
    """Second pass: the least total wire and diffusion length within the width, every constraint kept."""
    count = len(sketch.keys)
    cost = np.zeros(count)
    for left, right in sketch.wires:
        cost[right] += 1
        cost[left] -= 1
    for shape in sketch.shapes:
        if shape.layer == "activ" and shape.left.var != shape.right.var:
            cost[shape.right.var] += DIFFUSION_WEIGHT
            cost[shape.left.var] -= DIFFUSION_WEIGHT
    rows = np.arange(len(found))
    tails = [constraint.left for constraint in found]
    heads = [constraint.right for constraint in found]
    matrix = csr_matrix((np.concatenate([np.ones(len(found)), -np.ones(len(found))]),
                         (np.concatenate([rows, rows]), np.concatenate([tails, heads]))), shape=(len(found), count))
    limits = -np.array([constraint.distance // grid for constraint in found], dtype=float)
    bounds = [(0, width // grid)] * count
    bounds[LEFT] = (0, 0)
    bounds[RIGHT] = (width // grid, width // grid)
    result = linprog(cost, A_ub=matrix, b_ub=limits, bounds=bounds, method=SOLVER_METHOD)
    if result.status != 0:
        raise CompactionError(f"the second pass found no layout within {width} nm: {result.message}")
    shortened = np.rint(result.x).astype(np.int64) * grid
    if violations(found, shortened):
        return x
    return shortened


@dataclass
class Least:
    """The longest-path solution: least positions, the cell width on whole sites, and the critical path."""

    found: list
    x: object
    setter: object
    least: int
    width: int

    def rules_on_path(self):
        return Counter(constraint.rule for constraint in critical_path(self.found, self.setter))


def least_width(sketch, rules):
    """Least positions of a sketch and the narrowest cell on whole sites, without the second pass.

    A pair of one net at a corner that closes a positive cycle is joined instead of kept apart, and so is each such
    pair on the critical path where that narrows the cell and leaves a solution, a number of pairs at most.
    """
    corners = []
    found = constraints(sketch, rules, corners)
    tried = set()
    while True:
        try:
            solved = _solve(sketch, found, rules)
            break
        except CycleError as error:
            closing = [constraint.corner for constraint in error.cycle if constraint.corner >= 0]
            if not closing or len(tried) == CORNER_TRIALS:
                raise
            tried.add(closing[0])
            found = _joined(found, corners, closing[0])
    for _ in range(CORNER_TRIALS):
        open_corners = [constraint.corner for constraint in critical_path(solved.found, solved.setter)
                        if constraint.corner >= 0 and constraint.corner not in tried]
        if not open_corners:
            break
        corner = open_corners[0]
        tried.add(corner)
        trial = _joined(solved.found, corners, corner)
        try:
            joined = _solve(sketch, trial, rules)
        except CompactionError:
            continue
        if joined.least < solved.least:
            solved = joined
    return solved


def _joined(found, corners, corner):
    return [constraint for constraint in found if constraint.corner != corner] + corners[corner]


def _solve(sketch, found, rules):
    grid = round(rules["grid"] / DBU)
    site = _nm(rules, "CoreSite.width", grid)
    x, setter = longest_path(len(sketch.keys), found)
    if (x == UNREACHED).any():
        lost = [sketch.keys[var] for var in np.nonzero(x == UNREACHED)[0]]
        raise CompactionError(f"no constraint places {', '.join(map(str, lost[:5]))}")
    if x[LEFT] != 0:
        raise CompactionError(f"a constraint pushes the left cell edge: {found[setter[LEFT]].rule} "
                              f"({found[setter[LEFT]].about})")
    least = int(x[RIGHT])
    return Least(found, x, setter, least, _up(least, site))


def compact(sketch, rules):
    """Narrowest cell on whole sites that meets every constraint, then the shortest wires within it."""
    start = time.process_time()
    solved = least_width(sketch, rules)
    found, x, setter, least, width = solved.found, solved.x.copy(), solved.setter, solved.least, solved.width
    grid = round(rules["grid"] / DBU)
    x[RIGHT] = width
    x = shorten(sketch, found, x, width, grid)
    missed = violations(found, x)
    if missed:
        raise CompactionError(f"compacted layout breaks {missed[0].rule} ({missed[0].about})")
    return Compaction([int(value) for value in x], width, least, int(sketch.origin[RIGHT]),
                      critical_path(found, setter), found, time.process_time() - start)

import math
import multiprocessing
import random
from dataclasses import dataclass

from gavrel.layout.compact import CompactionError, least_width
from gavrel.layout.draw import DrawError, sketch
from gavrel.layout.lef import flow_via
from gavrel.layout.placer import GAP, ROWS, SUPPLIES, PlacementError, group, place
from gavrel.layout.router import PASSES, Grid, Router, RoutingError
from gavrel.layout.template import DBU

SEED = 1
MOVES = 20000
START_TEMPERATURE = 5.0
END_TEMPERATURE = 0.05
CANDIDATES = 14
SEEDS = 7
ROUTED = CANDIDATES
# a candidate that does not converge within the passes is given more room, this many times at most
WIDENINGS = 3
STEPS = 6

# score weights: width in gate columns, wire span in half pitches, cuts over the gate
WIDTH = 4.0
SPAN = 1.0
CROWDED = 20.0
SPLIT_GATE = 3.0
CONTACT = 1.0
BUS = 3.0
CROSSING = 8.0
# below one break, so a preferred side only ever settles a tie
PREFERENCE = 0.01


class SearchError(Exception):
    pass


@dataclass
class Candidate:
    order: dict
    score: float
    width: int
    span: int
    density: int
    pairs: tuple = ()
    prefer: dict = None


@dataclass
class Routed:
    order: dict
    passes: int
    cost: float
    vias: int
    columns: int
    width: int = 0
    least: int = 0
    widenings: int = 0

    @property
    def rank(self):
        """Fewer Via1 first, then the compacted width on whole sites, the least width, passes and wire."""
        return (self.vias, self.width, self.least, self.passes, round(self.cost, 6))

    def describe(self):
        return (f"{self.vias} Via1, {self.width * DBU:.2f} um compacted ({self.least * DBU:.3f} um least) "
                f"on {self.columns} gate columns in {self.passes} passes")


def paired(cell, columns, prefer=None):
    """An order from (nMOS, pMOS) column pairs, each device turned for the fewest diffusion breaks.

    A break in either row is a gap in both, so the pairs keep their gate columns. Among turns with equal breaks
    the one that keeps most devices on their preferred side ('s' or 'd' on the left) wins.
    """
    prefer = prefer or {}
    devices = {device.name: device for device in cell.devices}
    skeleton = []
    for n_name, p_name in columns:
        pair = (devices.get(n_name), devices.get(p_name))
        count = max(device.fingers if device else 0 for device in pair)
        for index in range(count):
            skeleton.append(tuple((device, index) if device and index < device.fingers else None for device in pair))

    def turned(item, side):
        return side if item[1] % 2 == 0 else ("d" if side == "s" else "s")

    def ends(item, side):
        device = item[0]
        return (device.source, device.drain) if turned(item, side) == "s" else (device.drain, device.source)

    # states: the sides chosen so far and their breaks; only the devices still open matter for what follows
    states = {(): 0}
    chosen_order = []
    for position, slot in enumerate(skeleton):
        for item in slot:
            if item and item[1] == 0:
                chosen_order.append(item[0].name)
                name = item[0].name
                states = {chosen + (side,): cost + (PREFERENCE if side != prefer.get(name, "s") else 0)
                          for chosen, cost in states.items() for side in ("s", "d")}
        if position:
            previous = skeleton[position - 1]
            open_names = {item[0].name for item in slot if item}
            best = {}
            for chosen, cost in states.items():
                pick = dict(zip(chosen_order, chosen))
                broken = any(a and b and ends(a, pick[a[0].name])[1] != ends(b, pick[b[0].name])[0]
                             for a, b in zip(previous, slot))
                key = tuple(pick[name] for name in chosen_order if name in open_names)
                if key not in best or cost + broken < best[key][1]:
                    best[key] = (chosen, cost + broken)
            states = {chosen: cost for chosen, cost in best.values()}
    pick = dict(zip(chosen_order, min(states.items(), key=lambda item: (item[1], item[0]))[0]))

    order = {row: [] for row in ROWS}
    last = None
    for slot in skeleton:
        here = [ends(item, pick[item[0].name]) if item else None for item in slot]
        if last and any(a and b and a[1] != b[0] for a, b in zip(last, here)):
            for row in ROWS:
                order[row].append(GAP)
        for row, item in zip(ROWS, slot):
            if item is None:
                order[row].append(GAP)
            else:
                order[row].append(f"{item[0].name}:{turned(item, pick[item[0].name])}")
        last = here
    return order


def widen_breaks(order):
    """The order with every run of empty columns one column wider."""
    length = max(len(order[row]) for row in ROWS)
    rows = {row: list(order[row]) + [GAP] * (length - len(order[row])) for row in ROWS}
    empty = [all(rows[row][index] == GAP for row in ROWS) for index in range(length)] + [False]
    widened = {row: [] for row in ROWS}
    for index in range(length):
        for row in ROWS:
            widened[row].append(rows[row][index])
            if empty[index] and not empty[index + 1]:
                widened[row].append(GAP)
    return widened


def measure(cell, order, capacity):
    """Score of an order: width, net spans, crowded cuts, split gate columns, contacts, crossings and buses."""
    devices = {device.name: device for device in cell.devices}
    ports = set(cell.family.PORTS)
    columns = {}
    sides = {}
    gates = {}
    buses = 0
    contacts = 0
    for row in ROWS:
        last_right = None
        last_gate = None
        for slot, entry in enumerate(order[row]):
            if entry == GAP:
                last_right = None
                continue
            name, side = entry.split(":")
            device = devices[name]
            left, right = (device.source, device.drain) if side == "s" else (device.drain, device.source)
            columns.setdefault(device.gate, []).append(2 * slot + 1)
            sides.setdefault((device.gate, row), []).append(2 * slot + 1)
            gates.setdefault(slot, {})[row] = device.gate
            if last_gate == device.gate:
                buses += 1
            last_gate = device.gate
            if last_right is None:
                columns.setdefault(left, []).append(2 * slot)
                sides.setdefault((left, row), []).append(2 * slot)
            columns.setdefault(right, []).append(2 * slot + 2)
            sides.setdefault((right, row), []).append(2 * slot + 2)
            last_right = right
    width = max(len(order[row]) for row in ROWS)
    cuts = [0] * (2 * width + 1)
    span = 0
    for net, where in columns.items():
        if net in SUPPLIES or (len(where) < 2 and net not in ports):
            continue
        contacts += sum(1 for column in where if column % 2 == 0)
        low, high = min(where), max(where)
        span += high - low
        for cut in range(low, high):
            cuts[cut] += 1
    split = sum(1 for pair in gates.values() if len(pair) == 2 and pair["n"] != pair["p"])

    # nets that join the rows, each at the middle of its terminals in a row; two such nets cross where their
    # order in the nMOS row is the reverse of their order in the pMOS row
    middles = {}
    for net in columns:
        if net in SUPPLIES or (net, "n") not in sides or (net, "p") not in sides:
            continue
        middles[net] = tuple(sorted(sides[(net, row)])[len(sides[(net, row)]) // 2] for row in ROWS)
    joined = sorted(middles.values())
    crossings = sum(1 for index, (n_a, p_a) in enumerate(joined) for n_b, p_b in joined[index + 1:]
                    if (n_a - n_b) * (p_a - p_b) < 0)
    density = max(cuts) if cuts else 0
    crowded = sum(max(0, count - capacity) for count in cuts)
    score = (WIDTH * width + SPAN * span + CROWDED * crowded + SPLIT_GATE * split + CONTACT * contacts
             + CROSSING * crossings - BUS * buses)
    return Candidate(order, score, width, span, density)


def scored(cell, pairs, prefer, capacity):
    candidate = measure(cell, paired(cell, pairs, prefer), capacity)
    candidate.pairs, candidate.prefer = tuple(pairs), dict(prefer)
    return candidate


def pairs_of(cell):
    """The family's column pairs, with any device it leaves out in a column of its own."""
    pairs = [tuple(pair) for pair in getattr(cell.family, "COLUMNS", ())]
    named = {name for pair in pairs for name in pair if name}
    for device in cell.devices:
        if device.name not in named:
            pairs.append((device.name, None) if device.kind == "n" else (None, device.name))
    return pairs


def search(cell, template, moves=MOVES, candidates=CANDIDATES, seed=SEED):
    """Annealed column pairs, the best distinct orders that pass the density gate, best first.

    The first seed starts from the family's column pairs and the others from a shuffle of them. A move swaps
    or moves two columns, exchanges the nMOS or the pMOS devices of two columns, so the rows need not pair gate
    for gate, or turns the preferred side of one device.
    """
    shuffle = random.Random(seed)
    capacity = len(template.tracks) - 2
    pairs = pairs_of(cell)
    prefer = {device.name: "s" for device in cell.devices}
    if seed != SEED:
        shuffle.shuffle(pairs)

    def evaluate(pairs, prefer):
        return scored(cell, pairs, prefer, capacity)

    current = evaluate(pairs, prefer)
    seen = {repr(current.order): current} if current.density <= capacity else {}
    temperature = START_TEMPERATURE
    cooling = math.exp(math.log(END_TEMPERATURE / temperature) / max(moves, 1))
    names = sorted(prefer)
    for _ in range(moves):
        trial, trial_prefer = list(pairs), prefer
        first, second = shuffle.sample(range(len(trial)), 2)
        move = shuffle.random()
        if move < 0.3:
            trial[first], trial[second] = trial[second], trial[first]
        elif move < 0.5:
            trial.insert(second, trial.pop(first))
        elif move < 0.8:
            row = 0 if move < 0.65 else 1
            a, b = list(trial[first]), list(trial[second])
            a[row], b[row] = b[row], a[row]
            trial[first], trial[second] = tuple(a), tuple(b)
            trial = [pair for pair in trial if pair != (None, None)]
        else:
            name = shuffle.choice(names)
            trial_prefer = dict(prefer)
            trial_prefer[name] = "d" if prefer[name] == "s" else "s"
        outcome = evaluate(trial, trial_prefer)
        if outcome.score <= current.score or shuffle.random() < math.exp((current.score - outcome.score) / temperature):
            pairs, prefer, current = trial, trial_prefer, outcome
            key = repr(current.order)
            if current.density <= capacity and key not in seen:
                seen[key] = current
        temperature *= cooling
    ranked = sorted(seen.values(), key=lambda candidate: (candidate.score, repr(candidate.order)))
    return ranked[:candidates]


def routed_cost(grid, routes):
    return sum(grid.edge_base[grid.edge_index[(grid.node_id[a], grid.node_id[b])]]
               for route in routes.values() for a, b in route.edges)


def _route(cell, template, access, columns, passes, widenings=0):
    fingers = {device.name: device.fingers for device in cell.devices}
    placement = place(cell, template, group(columns, fingers))
    grid = Grid(placement, access)
    routes, used = Router(grid).run(passes)
    vias = sum(1 for route in routes.values() for key in route.resources if key[0] == "via")
    solved = least_width(sketch(placement, grid, routes, access), template.rules)
    return Routed(placement.order(), used, routed_cost(grid, routes), vias, len(placement.slots), solved.width,
                  solved.least, widenings)


def widened(order, count):
    for _ in range(count):
        order = widen_breaks(order)
    return order


def attempt(cell, template, access, order, passes, widenings=WIDENINGS):
    """Route a candidate with room: every diffusion break is widened by a column while the order does not
    converge within the passes, a number of times at most.

    Returns a Routed or None, and the last reason.
    """
    reason = ""
    for count in range(widenings + 1):
        try:
            return _route(cell, template, access, widened(order, count), passes, count), ""
        except (PlacementError, CompactionError, DrawError) as error:
            return None, str(error)
        except RoutingError as error:
            reason = str(error)
    return None, reason


def _neighbour(cell, template, access, pairs, prefer, widenings, passes):
    try:
        return _route(cell, template, access, widened(paired(cell, pairs, prefer), widenings), passes, widenings)
    except (PlacementError, RoutingError, CompactionError, DrawError):
        return None


def neighbours(pairs, prefer):
    """Every order one move from the given one: a device turned, or neighbouring columns swapped or re-paired."""
    for name in sorted(prefer):
        turned = dict(prefer)
        turned[name] = "d" if prefer[name] == "s" else "s"
        yield list(pairs), turned
    for index in range(len(pairs) - 1):
        swapped = list(pairs)
        swapped[index], swapped[index + 1] = swapped[index + 1], swapped[index]
        yield swapped, prefer
        for row in (0, 1):
            exchanged = list(pairs)
            a, b = list(exchanged[index]), list(exchanged[index + 1])
            a[row], b[row] = b[row], a[row]
            exchanged[index], exchanged[index + 1] = tuple(a), tuple(b)
            yield [pair for pair in exchanged if pair != (None, None)], prefer


# a forked worker reads its job from here, because a cell holds its family module, which does not pickle
_JOBS = []


def _run(index):
    work, arguments = _JOBS[index]
    return work(*arguments)


def _map(jobs, workers):
    _JOBS[:] = jobs
    if workers > 1:
        with multiprocessing.get_context("fork").Pool(workers) as pool:
            return pool.map(_run, range(len(jobs)), chunksize=1)
    return [_run(index) for index in range(len(jobs))]


def choose(cell, template, moves=MOVES, candidates=CANDIDATES, routed=ROUTED, passes=PASSES, seeds=(SEED,),
           workers=1, report=print, steps=STEPS):
    """Route the family's own order and the best annealed candidates with room, keep the narrowest after
    compaction of the first few that route, and improve it by single moves while the result gets better.

    Results are compared on Via1 count first, then the compacted width (see Routed.rank). Returns the best
    Routed, the number of the candidate it came from, and the number of candidates.
    """
    capacity = len(template.tracks) - 2
    pool = {}
    family = scored(cell, pairs_of(cell), {device.name: "s" for device in cell.devices}, capacity)
    for found in _map([(search, (cell, template, moves, candidates, seed)) for seed in seeds], workers):
        for candidate in found:
            pool.setdefault(repr(candidate.order), candidate)
    pool.pop(repr(family.order), None)
    ranked = [family] + sorted(pool.values(), key=lambda candidate: (candidate.score, repr(candidate.order)))
    ranked = ranked[:candidates]
    access = flow_via()
    results = _map([(attempt, (cell, template, access, candidate.order, passes)) for candidate in ranked], workers)

    found = []
    for index, (candidate, (outcome, reason)) in enumerate(zip(ranked, results), start=1):
        if outcome is None:
            report(f"candidate {index}: score {candidate.score:.0f}, {candidate.width} columns, not routed "
                   f"({reason[:100]})")
            continue
        report(f"candidate {index}: score {candidate.score:.0f}, {candidate.width} columns, "
               f"{outcome.widenings} widenings, {outcome.describe()}")
        if len(found) < routed:
            found.append((outcome.rank, index, candidate, outcome))
    if not found:
        raise SearchError(f"{cell.name}: none of {len(ranked)} candidates routed")
    _, index, candidate, best = min(found, key=lambda item: (item[0], item[1]))

    pairs, prefer = list(candidate.pairs), dict(candidate.prefer)
    for step in range(1, steps + 1):
        # the room is searched too: the same order with one widening more or one fewer
        moves_here = [(trial_pairs, trial_prefer, best.widenings) for trial_pairs, trial_prefer
                      in neighbours(pairs, prefer)]
        moves_here += [(pairs, prefer, count) for count in (best.widenings - 1, best.widenings + 1)
                       if 0 <= count <= WIDENINGS + 1]
        outcomes = _map([(_neighbour, (cell, template, access, trial_pairs, trial_prefer, count, passes))
                         for trial_pairs, trial_prefer, count in moves_here], workers)
        better = [(outcome.rank, number, outcome) for number, outcome in enumerate(outcomes)
                  if outcome is not None and outcome.rank < best.rank]
        if not better:
            break
        _, number, best = min(better, key=lambda item: (item[0], item[1]))
        pairs, prefer, _ = moves_here[number]
        report(f"step {step}: {best.describe()}")
    return best, index, len(ranked)

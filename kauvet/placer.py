"""Placement of OTA1's device groups and routes of its paired nets, solved as one mixed-integer program."""
import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import numpy as np
from scipy.optimize import Bounds, LinearConstraint, milp
from scipy.sparse import coo_array

from kauvet.layoutfile import LayoutFileError, read

OPPOSITE = {"left": "right", "right": "left", "up": "down", "down": "up"}
DIRECTIONS = ("right", "left", "up", "down")


class PlacementError(RuntimeError):
    pass


class Infeasible(PlacementError):
    pass


class NoAnswer(PlacementError):
    pass


@dataclass
class Settings:
    node_limit: int = 4000
    segments: int = 3
    most_segments: int = 6
    blur: Fraction = Fraction(1, 2)
    refine_window: Fraction = Fraction(1, 8)
    rounds: int = 8


@dataclass
class Plan:
    """Segments per hop of every paired net, with optional window centres from an earlier pass."""
    segments: dict
    points: dict = field(default_factory=dict)
    places: dict = field(default_factory=dict)
    tau: int = 0
    blur: Fraction = Fraction(1)
    sides: dict = field(default_factory=dict)
    orient: list = None
    bends_at_least: int = 0
    bends_at_most: int = None
    shortest: bool = False
    wire_at_most: int = None
    stacked: bool = False


@dataclass
class Solution:
    places: dict
    points: dict
    hops: dict
    bends: dict
    lengths: dict
    least_bends: int
    grid: Fraction = Fraction(1)
    size: str = ""
    seconds: float = 0
    optimal: bool = False
    extent: tuple = None

    @property
    def wire(self):
        return sum(metal_length(chain) for chain in self.points.values()) * self.grid

    def score(self):
        return sum(self.bends.values()), self.wire


class Model:
    def __init__(self):
        self.lower, self.upper = [], []
        self.rows = []
        self.cost = {}

    def var(self, lower, upper):
        self.lower.append(lower)
        self.upper.append(upper)
        return len(self.lower) - 1

    def binary(self):
        return self.var(0, 1)

    def row(self, terms, lower=-np.inf, upper=np.inf):
        self.rows.append((terms, lower, upper))

    def separate(self, sides):
        """At least one of the sides (terms, low, high, rhs), each meaning terms <= rhs, holds."""
        live = []
        for terms, low, high, rhs in sides:
            rhs = math.floor(rhs + 1e-9)
            if high <= rhs:
                return
            if low <= rhs:
                live.append((terms, high, rhs))
        if not live:
            terms, low, high, rhs = sides[0]
            self.row(terms, upper=math.floor(rhs + 1e-9))
            return
        if len(live) == 1:
            terms, high, rhs = live[0]
            self.row(terms, upper=rhs)
            return
        chosen = {}
        for terms, high, rhs in live:
            flag = self.binary()
            big = high - rhs
            self.row({**terms, flag: big}, upper=rhs + big)
            chosen[flag] = 1
        self.row(chosen, lower=1)

    def solve(self, node_limit):
        count = len(self.lower)
        cost = np.zeros(count)
        for index, value in self.cost.items():
            cost[index] = value
        rows, cols, data, lower, upper = [], [], [], [], []
        for number, (terms, low, high) in enumerate(self.rows):
            for index, value in terms.items():
                rows.append(number)
                cols.append(index)
                data.append(value)
            lower.append(low)
            upper.append(high)
        matrix = coo_array((data, (rows, cols)), shape=(len(self.rows), count)).tocsr()
        return milp(cost, integrality=np.ones(count),
                    bounds=Bounds(np.array(self.lower, float), np.array(self.upper, float)),
                    constraints=LinearConstraint(matrix, lower, upper),
                    options={"node_limit": node_limit, "presolve": True, "mip_rel_gap": 0})


class Builder:
    """One pass's program over a core and a plan of chain points."""

    def __init__(self, core, plan):
        self.core, self.plan = core, plan
        self.model = Model()
        grid = core.grid
        self.width = int(core.outline[0] / grid)
        self.height = int(core.outline[1] / grid)
        self.gap = 2 * float(core.spacing / grid)
        self.wire = float(core.width / grid)
        self.sizes = {name: (float(w / grid), float(h / grid)) for name, (w, h) in core.groups.items()}
        self.bend = core.bend / grid
        self.places, self.points, self.segments, self.turns = {}, {}, [], {}
        self.overlapping = set()
        self.arrivals, self.stubs = {}, {}
        self.stack = None
        self.warnings = []
        self.weight = 1

    def box(self, name):
        """Offset and size of a group's box as this pass sees it (shrunk about its centre when blurred)."""
        width, height = self.sizes[name]
        blur = float(self.plan.blur)
        return ((1 - blur) * width / 2, (1 - blur) * height / 2, blur * width, blur * height)

    def window(self, low, high, centre):
        if centre is None or not self.plan.tau:
            return low, high
        return max(low, centre - self.plan.tau), min(high, centre + self.plan.tau)

    def build(self):
        # geometry
        self.place_groups()
        self.symmetry()
        for net in self.core.paired_nets():
            self.route(net)
        self.retraces()
        self.lengths()
        self.keep_apart()

        # objective and bounds
        bends = {turn: 1 for turns in self.turns.values() for turn in turns}
        self.model.cost = dict(bends)
        if self.plan.shortest:
            # Wire length only breaks ties, so one bend must outweigh every route's longest length.
            lengths = [length for segment in self.segments for length in segment["len"].values()]
            self.weight = weight = 1 + sum(self.model.upper[length] for length in lengths)
            self.model.cost = {turn: weight for turn in bends}
            self.model.cost.update({length: 1 for length in lengths})
            self.model.cost.update({stub: -1 for stubs in self.stubs.values() for stub in stubs})
        if bends and self.plan.bends_at_least:
            self.model.row(bends, lower=self.plan.bends_at_least)
        if bends and self.plan.bends_at_most is not None:
            self.model.row(bends, upper=self.plan.bends_at_most)
        if self.plan.wire_at_most is not None:
            self.model.row(self.wire_terms(), upper=self.plan.wire_at_most)
        if self.plan.stacked:
            self.model.cost = self.stack_cost()
        return self.model

    def wire_terms(self):
        terms = {length: 1 for segment in self.segments for length in segment["len"].values()}
        terms.update({stub: -1 for stubs in self.stubs.values() for stub in stubs})
        return terms

    def stack_cost(self):
        # The box around all groups comes first: its height plus width, weighted above the pull
        # that then settles every group towards the box's lower left corner, so that a group with
        # room around it rests on a neighbour instead of wherever the solver leaves it. A mirrored
        # pair keeps its sum of x whatever it does, so it is drawn together instead.
        model = self.model
        bottom, top = model.var(0, self.height), model.var(0, self.height)
        left, right = model.var(0, self.width), model.var(0, self.width)
        self.stack = (left, bottom, right, top)
        for name, (x, y) in self.places.items():
            width, height = self.sizes[name]
            model.row({left: 1, x: -1}, upper=0)
            model.row({bottom: 1, y: -1}, upper=0)
            model.row({right: 1, x: -1}, lower=width)
            model.row({top: 1, y: -1}, lower=height)
        count = len(self.places)
        weight = 1 + count * (self.width + self.height)
        cost = {top: weight, right: weight, bottom: -weight - count, left: -weight - count}
        for x, y in self.places.values():
            cost[x] = cost[y] = 1
        for first, second in self.core.mirrors:
            cost[self.places[first][0]], cost[self.places[second][0]] = -1, 1
        return cost

    def place_groups(self):
        for name, (width, height) in self.sizes.items():
            centre = self.plan.places.get(name, (None, None))
            x = self.window(0, math.floor(self.width - width + 1e-9), centre[0])
            y = self.window(0, math.floor(self.height - height + 1e-9), centre[1])
            if x[0] > x[1] or y[0] > y[1]:
                raise PlacementError(f"group {name} does not fit in the outline")
            self.places[name] = (self.model.var(*x), self.model.var(*y))

    def symmetry(self):
        model = self.model
        for name in self.core.centres:
            target = Fraction(self.width) - self.core.groups[name][0] / self.core.grid
            position = self.nearest(target / 2, f"centre line of {name}")
            index = self.places[name][0]
            if not model.lower[index] <= position <= model.upper[index]:
                raise PlacementError(f"group {name} cannot be centred in this pass's window")
            model.lower[index] = model.upper[index] = position
        for first, second in self.core.mirrors:
            total = self.nearest(Fraction(self.width) - self.core.groups[second][0] / self.core.grid,
                                 f"mirror of {first} and {second}")
            (xa, ya), (xb, yb) = self.places[first], self.places[second]
            model.row({xa: 1, xb: 1}, lower=total, upper=total)
            model.row({ya: 1, yb: -1}, lower=0, upper=0)

    def nearest(self, value, what):
        position = math.floor(value + Fraction(1, 2))
        if position != value:
            self.warnings.append(f"{what} is off by {float((position - value) * self.core.grid):.3f} um "
                                 "because the group's width is not on the grid")
        return position

    def pin_point(self, pin):
        model = self.model
        x0, y0 = int(pin.x / self.core.grid), int(pin.y / self.core.grid)
        if pin.group == "core":
            return model.var(x0, x0), model.var(y0, y0)
        gx, gy = self.places[pin.group]
        x = model.var(model.lower[gx] + x0, model.upper[gx] + x0)
        y = model.var(model.lower[gy] + y0, model.upper[gy] + y0)
        model.row({x: 1, gx: -1}, lower=x0, upper=x0)
        model.row({y: 1, gy: -1}, lower=y0, upper=y0)
        return x, y

    def free_point(self, centre):
        # A point may lie on the outline only as an empty piece at a port, because every segment
        # keeps half its width inside the outline across its run (see inside()).
        x = self.window(0, self.width, None if centre is None else centre[0])
        y = self.window(0, self.height, None if centre is None else centre[1])
        return self.model.var(*x), self.model.var(*y)

    def inside(self, segment):
        margin = math.ceil(self.wire / 2)
        (x, y), flags = segment["start"], segment["dir"]
        across = {flags["right"]: margin, flags["left"]: margin}
        along = {flags["up"]: margin, flags["down"]: margin}
        self.model.row({y: 1, **negate(across)}, lower=0)
        self.model.row({y: 1, **across}, upper=self.height)
        self.model.row({x: 1, **negate(along)}, lower=0)
        self.model.row({x: 1, **along}, upper=self.width)

    def route(self, net):
        model = self.model
        pins = self.core.net_pins(net)
        guesses = self.plan.points.get(net)
        points, turns = [], []
        self.turns[net] = turns
        for hop, count in enumerate(self.plan.segments[net]):
            start, end = pins[hop], pins[hop + 1]
            if not points:
                points.append(self.pin_point(start))
            chain = [points[-1]]
            for index in range(1, count):
                centre = guesses[hop][index] if guesses else None
                chain.append(self.free_point(centre))
            chain.append(self.pin_point(end))
            points.extend(chain[1:])

            hop_segments = []
            for index in range(count):
                fixed = None
                exempt = set()
                if index == 0:
                    fixed = start.exit
                    exempt.add(start.group)
                if index == count - 1:
                    arrival = OPPOSITE[end.exit]
                    if fixed is not None and fixed != arrival:
                        raise Infeasible(f"{net} cannot leave {start.group} and reach {end.group} "
                                         "in one straight segment")
                    fixed = arrival
                    exempt.add(end.group)
                if fixed is None and self.plan.orient:
                    fixed = self.plan.orient[len(self.segments) + len(hop_segments)]
                hop_segments.append(self.segment(net, hop, chain[index], chain[index + 1], fixed, exempt))

            hop_turns = []
            for before, after in zip(hop_segments, hop_segments[1:]):
                hop_turns.append(self.turn(before, after))
            if hop_turns:
                self.parity(hop_turns, start.exit, OPPOSITE[end.exit])
            last = hop == len(self.plan.segments[net]) - 1
            self.pieces(hop_segments, hop_turns, "end" if last else "start" if hop == 0 else None)
            for index, segment in enumerate(hop_segments):
                segment["turns"] = hop_turns
                segment["piece"] = index
                segment["loose"] = [(start.group, hop_turns[:index]), (end.group, hop_turns[index:])]
                self.inside(segment)
            turns.extend(hop_turns)
            self.segments.extend(hop_segments)
            if hop + 1 < len(self.plan.segments[net]):
                arrival = len(self.segments) - 1
                self.overlapping |= {(arrival - 1, arrival + 1), (arrival, arrival + 2)}
                self.arrivals.setdefault(net, []).append(arrival)
        self.points[net] = points

    def retraces(self):
        # A middle pin is reached and left through one edge, so the route runs twice over the stub.
        # The metal shared is the shorter of the arrival and the departure, and the spacing to every
        # other segment keeps it the only metal a route shares with itself.
        model = self.model
        for net, arrivals in self.arrivals.items():
            self.stubs[net] = []
            for arrival in arrivals:
                into, out = self.segments[arrival], self.segments[arrival + 1]
                (inward,) = [name for name in DIRECTIONS if model.lower[into["dir"][name]] == 1]
                first, second = into["len"][inward], out["len"][OPPOSITE[inward]]
                big = max(model.upper[first], model.upper[second])
                stub = model.var(0, min(model.upper[first], model.upper[second]))
                shorter = model.binary()
                model.row({stub: 1, first: -1}, upper=0)
                model.row({stub: 1, second: -1}, upper=0)
                model.row({stub: 1, first: -1, shorter: big}, lower=0)
                model.row({stub: 1, second: -1, shorter: -big}, lower=-big)
                self.stubs[net].append(stub)

    def pieces(self, segments, turns, spare):
        # A straight split cannot always be drawn, since each piece is a grid step or more. So the
        # segments a hop does not bend between may be empty, and they gather at its end pin, or at its
        # start pin when the hop ends at a middle pin, whose stub must stay one whole segment.
        model = self.model
        for index, segment in enumerate(segments):
            allowance = None
            if spare == "end" and index > 0:
                allowance = turns[index - 1]
            elif spare == "start" and index < len(segments) - 1:
                allowance = turns[index]
            for name in DIRECTIONS:
                length, flag = segment["len"][name], segment["dir"][name]
                if allowance is None:
                    model.row({length: 1, flag: -1}, lower=0)
                else:
                    model.row({length: 1, flag: -1, allowance: -1}, lower=-1)
        for earlier, later in zip(turns, turns[1:]):
            if spare == "end":
                model.row({earlier: 1, later: -1}, lower=0)
            elif spare == "start":
                model.row({earlier: 1, later: -1}, upper=0)

    def parity(self, turns, leaving, arriving):
        """A hop that leaves and arrives on different axes bends an odd number of times, else an even one,
        and one that arrives against its leaving direction bends at least twice."""
        model = self.model
        axes = {"right": 0, "left": 0, "up": 1, "down": 1}
        odd = int(axes[leaving] != axes[arriving])
        least = 2 if arriving == OPPOSITE[leaving] else odd
        half = model.var(0, len(turns) // 2)
        model.row({**{turn: 1 for turn in turns}, half: -2}, lower=odd, upper=odd)
        model.row({turn: 1 for turn in turns}, lower=least)

    def segment(self, net, hop, start, end, fixed, exempt):
        model = self.model
        (xa, ya), (xb, yb) = start, end
        lo, hi = model.lower, model.upper
        direction = {}
        allowed = {"across": ("right", "left"), "along": ("up", "down")}.get(fixed, (fixed,))
        for name in DIRECTIONS:
            flag = model.binary()
            if fixed is not None and name not in allowed:
                hi[flag] = 0
            elif fixed in DIRECTIONS:
                lo[flag] = 1
            direction[name] = flag
        model.row({flag: 1 for flag in direction.values()}, lower=1, upper=1)
        lengths = {
            "right": model.var(0, max(0, hi[xb] - lo[xa])),
            "left": model.var(0, max(0, hi[xa] - lo[xb])),
            "up": model.var(0, max(0, hi[yb] - lo[ya])),
            "down": model.var(0, max(0, hi[ya] - lo[yb])),
        }
        model.row({xb: 1, xa: -1, lengths["right"]: -1, lengths["left"]: 1}, lower=0, upper=0)
        model.row({yb: 1, ya: -1, lengths["up"]: -1, lengths["down"]: 1}, lower=0, upper=0)
        for name in DIRECTIONS:
            length, flag = lengths[name], direction[name]
            model.row({length: 1, flag: -max(1, hi[length])}, upper=0)
        record = {"net": net, "hop": hop, "start": start, "end": end, "dir": direction,
                  "len": lengths, "exempt": exempt}
        record["extent"] = self.extent(record)
        return record

    def extent(self, segment):
        """Low and high edges of a segment's centre line per axis, as (terms, min, max)."""
        lo, hi = self.model.lower, self.model.upper
        (xa, ya), (xb, yb) = segment["start"], segment["end"]
        lengths = segment["len"]
        result = {}
        for axis, a, b, up, down in (("x", xa, xb, "right", "left"), ("y", ya, yb, "up", "down")):
            result[axis + "lo"] = ({a: 1, lengths[down]: -1}, min(lo[a], lo[b]), min(hi[a], hi[b]))
            result[axis + "hi"] = ({a: 1, lengths[up]: 1}, max(lo[a], lo[b]), max(hi[a], hi[b]))
        return result

    def turn(self, before, after):
        model = self.model
        turn = model.binary()
        previous = {before["dir"]["right"]: 1, before["dir"]["left"]: 1}
        following = {after["dir"]["right"]: 1, after["dir"]["left"]: 1}
        model.row({turn: 1, **negate(previous), **following}, lower=0)
        model.row({turn: 1, **previous, **negate(following)}, lower=0)
        model.row({turn: 1, **negate(previous), **negate(following)}, upper=0)
        model.row({turn: -1, **negate(previous), **negate(following)}, lower=-2)
        for name in DIRECTIONS:
            model.row({before["dir"][name]: 1, after["dir"][OPPOSITE[name]]: 1}, upper=1)
        return turn

    def lengths(self):
        # scaled by the bend's denominator to keep the equality in integers
        bend = self.bend
        for first, second in self.core.pairs:
            terms = {}
            for net, sign in ((first, 1), (second, -1)):
                for segment in self.segments:
                    if segment["net"] == net:
                        for length in segment["len"].values():
                            terms[length] = sign * bend.denominator
                for turn in self.turns[net]:
                    terms[turn] = sign * bend.numerator
                for stub in self.stubs.get(net, []):
                    terms[stub] = -sign * bend.denominator
            self.model.row(terms, lower=0, upper=0)

    def keep_apart(self):
        model = self.model
        gap, half = self.gap, self.wire / 2
        names = list(self.sizes)
        mirrored = {(a, b) for a, b in self.core.mirrors}

        def group_edges(name):
            x, y = self.places[name]
            ox, oy, width, height = self.box(name)
            return {"xlo": ({x: 1}, ox, model.lower[x] + ox, model.upper[x] + ox),
                    "xhi": ({x: 1}, ox + width, model.lower[x] + ox + width, model.upper[x] + ox + width),
                    "ylo": ({y: 1}, oy, model.lower[y] + oy, model.upper[y] + oy),
                    "yhi": ({y: 1}, oy + height, model.lower[y] + oy + height, model.upper[y] + oy + height)}

        def wire_edges(segment):
            extent = segment["extent"]
            return {key: (terms, 0.0, low, high) for key, (terms, low, high) in extent.items()}

        def below(first, second, axis, clearance):
            # first's high edge plus the clearance stays at or below second's low edge
            terms_a, offset_a, low_a, high_a = first[axis + "hi"]
            terms_b, offset_b, low_b, high_b = second[axis + "lo"]
            terms = dict(terms_a)
            for index, value in terms_b.items():
                terms[index] = terms.get(index, 0) - value
            return (terms, low_a - offset_a - (high_b - offset_b), high_a - offset_a - (low_b - offset_b),
                    offset_b - offset_a - clearance)

        def pick(options, key):
            side = self.plan.sides.get(key)
            return options if side is None else [options[side]]

        def sides(first, second, clearance):
            return [below(first, second, "x", clearance), below(second, first, "x", clearance),
                    below(first, second, "y", clearance), below(second, first, "y", clearance)]

        def at_most(turns, count):
            return ({turn: 1 for turn in turns}, 0, len(turns), count)

        # groups
        edges = {name: group_edges(name) for name in names}
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                if (first, second) in mirrored:
                    chosen = [below(edges[first], edges[second], "x", gap)]
                elif (second, first) in mirrored:
                    chosen = [below(edges[second], edges[first], "x", gap)]
                else:
                    chosen = pick(sides(edges[first], edges[second], gap), ("groups", first, second))
                model.separate(chosen)

        # wires against groups
        # Every piece of a hop's first leg may touch its start group, and every piece of its last leg
        # its end group, as the whole leg would.
        wires = [wire_edges(segment) for segment in self.segments]
        for i, (segment, wire) in enumerate(zip(self.segments, wires)):
            for name in names:
                if name not in segment["exempt"]:
                    options = pick(sides(wire, edges[name], gap + half), ("wire", i, name))
                    options += [at_most(turns, 0) for group, turns in segment["loose"] if group == name]
                    model.separate(options)

        # Wires of one net stay apart too, so that no stretch of metal counts twice in its length. The
        # exceptions are pieces of one leg or of neighbouring legs, and the stub into a middle pin,
        # which the route must retrace.
        for i, first in enumerate(self.segments):
            for j in range(i + 1, len(self.segments)):
                second = self.segments[j]
                if second["net"] == first["net"] and (j == i + 1 or (i, j) in self.overlapping):
                    continue
                options = pick(sides(wires[i], wires[j], gap + self.wire), ("wires", i, j))
                if second["net"] == first["net"] and second["hop"] == first["hop"]:
                    options.append(at_most(first["turns"][first["piece"]:second["piece"]], 1))
                model.separate(options)


def negate(terms):
    return {index: -value for index, value in terms.items()}


def polyline_bends(points):
    """Bends of a chain of points: corners where the route turns by 90 degrees."""
    steps = [(b[0] - a[0], b[1] - a[1]) for a, b in zip(points, points[1:])]
    steps = [step for step in steps if step != (0, 0)]
    return sum(1 for a, b in zip(steps, steps[1:]) if (a[0] == 0) != (b[0] == 0))


def metal_length(points):
    """Length of a route's centre line as drawn: a stretch run more than once counts once."""
    lines = {}
    for a, b in zip(points, points[1:]):
        if a == b:
            continue
        if a[0] != b[0] and a[1] != b[1]:
            raise ValueError(f"segment from {a} to {b} is slanted")
        key = ("across", a[1]) if a[1] == b[1] else ("along", a[0])
        axis = 0 if key[0] == "across" else 1
        lines.setdefault(key, []).append(sorted((a[axis], b[axis])))
    total = 0
    for spans in lines.values():
        spans.sort()
        low, high = spans[0]
        for start, end in spans[1:]:
            if start > high:
                total += high - low
                low = start
            high = max(high, end)
        total += high - low
    return total


def simplify(points, keep):
    """Drop repeated and straight-through points, keeping the indices in keep (the pins)."""
    result, kept = [points[0]], [0]
    for index in range(1, len(points)):
        point = points[index]
        if point == result[-1]:
            if index in keep:
                kept[-1] = index
            continue
        if len(result) >= 2 and kept[-1] not in keep:
            a, b = result[-2], result[-1]
            straight = (a[0] == b[0] == point[0] and (b[1] - a[1]) * (point[1] - b[1]) > 0) or \
                       (a[1] == b[1] == point[1] and (b[0] - a[0]) * (point[0] - b[0]) > 0)
            if straight:
                result[-1], kept[-1] = point, index
                continue
        result.append(point)
        kept.append(index)
    return result


def extract(builder, result):
    values = np.round(result.x).astype(int)
    core = builder.core
    places = {name: (int(values[x]), int(values[y])) for name, (x, y) in builder.places.items()}
    points, hops, bends, lengths = {}, {}, {}, {}
    for net in core.paired_nets():
        chain = [(int(values[x]), int(values[y])) for x, y in builder.points[net]]
        points[net] = chain
        counts = builder.plan.segments[net]
        start, pieces = 0, []
        for count in counts:
            pieces.append(chain[start:start + count + 1])
            start += count
        hops[net] = pieces
        bends[net] = int(sum(values[turn] for turn in builder.turns[net]))
        if bends[net] != polyline_bends(chain):
            raise PlacementError(f"{net} has {polyline_bends(chain)} bends drawn but {bends[net]} counted")
        wire = sum(int(values[length]) for segment in builder.segments if segment["net"] == net
                   for length in segment["len"].values())
        wire -= sum(int(values[stub]) for stub in builder.stubs.get(net, []))
        lengths[net] = wire * core.grid + bends[net] * core.bend
    # the wire length in the objective is below one weight, so the bound on bends drops it
    bound = result.mip_dual_bound if result.mip_dual_bound is not None else 0
    least = max(0, math.ceil((bound - (builder.weight - 1)) / builder.weight - 1e-6))
    solution = Solution(places, points, hops, bends, lengths, least, core.grid)
    if builder.stack:
        left, bottom, right, top = (int(values[index]) for index in builder.stack)
        solution.extent = ((right - left) * core.grid, (top - bottom) * core.grid)
    return solution


def solve_pass(core, plan, node_limit, label, log, warned, quiet=False):
    builder = Builder(core, plan)
    model = builder.build()
    for warning in builder.warnings:
        if warning not in warned:
            warned.add(warning)
            log(f"warning: {warning}")
    began = time.perf_counter()
    result = model.solve(node_limit)
    seconds = time.perf_counter() - began
    size = f"{label}: {len(model.lower)} variables, {len(model.rows)} constraints"
    if result.status == 2:
        log(f"{size}, infeasible, {seconds:.2f} s")
        raise Infeasible(f"{label} is infeasible: no placement and routing keeps to the outline, "
                         "spacing, symmetry and equal lengths")
    if result.x is None:
        log(f"{size}, no answer within {node_limit} nodes, {seconds:.2f} s")
        raise NoAnswer(f"{label} stopped after {node_limit} nodes without a feasible answer")
    solution = extract(builder, result)
    solution.size, solution.seconds, solution.optimal = size, seconds, result.status == 0
    if not quiet:
        log(summary(solution, solution.size, seconds))
    return solution


def summary(solution, size, seconds):
    if solution.extent:
        note = "optimal" if solution.optimal else "node limit"
        width, height = solution.extent
        return (f"{size}, objective groups in {decimal(width)} x {decimal(height)} um ({note}), "
                f"{sum(solution.bends.values())} bends, wire {decimal(solution.wire)} um, {seconds:.2f} s")
    note = "optimal" if solution.optimal else f"node limit, at least {solution.least_bends}"
    return (f"{size}, objective {sum(solution.bends.values())} bends ({note}), "
            f"wire {decimal(solution.wire)} um, {seconds:.2f} s")


def refined_plan(core, solution, tau, most):
    """Chain points of an earlier solution with the straight-through ones removed and one spare per bent hop."""
    segments, points = {}, {}
    for net, hops in solution.hops.items():
        segments[net], points[net] = [], []
        for number, hop in enumerate(hops):
            corners = simplify(hop, keep={0, len(hop) - 1})
            count = len(corners) - 1
            guess = list(corners)
            # The spare stays within pass 1's segment count, so pass 1's bound still holds. It goes
            # on the first leg of a hop that keeps its spares at the start, else on the last leg.
            if 1 < count < most:
                at = 1 if number == 0 and len(hops) > 1 else -1
                a, b = corners[at - 1], corners[at]
                guess.insert(at, ((a[0] + b[0]) // 2, (a[1] + b[1]) // 2))
                count += 1
            segments[net].append(count)
            points[net].append(guess)
    return Plan(segments=segments, points=points, places=dict(solution.places), tau=tau)


def stacked_plan(core, solution, tau):
    """An earlier solution's chains as they stand, so that it stays feasible, with its bends and wire as limits.

    Groups without a paired pin lose their window, as nothing but the stack holds them."""
    carrying = {pin.group for pin in core.pins if pin.net in core.paired_nets()}
    segments = {net: [len(hop) - 1 for hop in hops] for net, hops in solution.hops.items()}
    points = {net: [list(hop) for hop in hops] for net, hops in solution.hops.items()}
    places = {name: place for name, place in solution.places.items() if name in carrying}
    bends = sum(solution.bends.values())
    wire = sum(solution.lengths[net] - solution.bends[net] * core.bend for net in core.paired_nets()) / core.grid
    return Plan(segments=segments, points=points, places=places, tau=tau, bends_at_least=bends,
                bends_at_most=bends, wire_at_most=int(wire), stacked=True)


def fixed_sides(core, solution, wires=False):
    """Side on which each pair of boxes lies in an earlier solution, as an index into the four sides."""
    grid = core.grid
    gap, wire = 2 * core.spacing / grid, core.width / grid
    boxes = {}
    for name, (width, height) in core.groups.items():
        x, y = solution.places[name]
        boxes[name] = (x, y, x + width / grid, y + height / grid)

    def side(a, b, clearance):
        apart = [a[2] + clearance <= b[0], b[2] + clearance <= a[0],
                 a[3] + clearance <= b[1], b[3] + clearance <= a[1]]
        return apart.index(True) if any(apart) else None

    chosen = {}
    names = list(core.groups)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            chosen[("groups", first, second)] = side(boxes[first], boxes[second], gap)
    if wires:
        segments = [(net, a, b) for net, chain in solution.points.items() for a, b in zip(chain, chain[1:])]
        lines = [(min(a[0], b[0]), min(a[1], b[1]), max(a[0], b[0]), max(a[1], b[1])) for _, a, b in segments]
        for i, line in enumerate(lines):
            for name in names:
                chosen[("wire", i, name)] = side(line, boxes[name], gap + wire / 2)
            for j in range(i + 1, len(lines)):
                if segments[i][0] != segments[j][0]:
                    chosen[("wires", i, j)] = side(line, lines[j], gap + wire)
    return {key: value for key, value in chosen.items() if value is not None}


def orientations(solution):
    """Each segment's axis in an earlier solution, in the order the builder makes them.

    An empty segment takes the axis of the nearest drawn one in its hop, before it if there is one."""
    result = []
    for hops in solution.hops.values():
        for hop in hops:
            steps = [(b[0] - a[0], b[1] - a[1]) for a, b in zip(hop, hop[1:])]
            axes = [None if step == (0, 0) else "across" if step[1] == 0 else "along" for step in steps]
            for index, axis in enumerate(axes):
                if axis is None:
                    before = [known for known in axes[:index] if known]
                    after = [known for known in axes[index:] if known]
                    axis = before[-1] if before else after[0]
                result.append(axis)
    return result


def place(core, settings=None, log=None):
    log = log or (lambda line: print(line, flush=True))
    settings = settings or Settings()
    if settings.segments < 1:
        raise PlacementError("a hop needs at least one segment")
    size = max(core.outline) / core.grid
    warned = set()

    # Too few chain points can make a feasible core look infeasible, and the branch and bound can stall
    # at one count where the next solves in seconds, so the first two passes add one segment to every
    # hop until both succeed or the count reaches its largest value.
    most = max(settings.segments, settings.most_segments)
    for count in range(settings.segments, most + 1):
        segments = {net: [count] * (len(core.net_pins(net)) - 1) for net in core.paired_nets()}
        try:
            blurred = solve_pass(core, Plan(segments=segments, blur=settings.blur), settings.node_limit,
                                 f"pass 1 (blurred, {count} segments a hop)", log, warned)
            lowest = blurred.least_bends

            # Blurred boxes only relax the program, so pass 1's bound holds for the full-size passes.
            # Pass 2 first keeps pass 1's topology (the axis of every segment, and the side of every
            # pair of boxes that are apart at full size) and frees it only when that cannot be drawn.
            plan = Plan(segments=segments, bends_at_least=lowest, orient=orientations(blurred),
                        sides=fixed_sides(core, blurred, wires=True), shortest=True)
            try:
                placed = solve_pass(core, plan, settings.node_limit, "pass 2 (placed, pass 1's topology)",
                                    log, warned)
            except (Infeasible, NoAnswer):
                plan = Plan(segments=segments, bends_at_least=lowest, shortest=True)
                placed = solve_pass(core, plan, settings.node_limit,
                                    f"pass 2 (placed, free, {count} segments a hop)", log, warned)
            break
        except Infeasible:
            if count == most:
                raise Infeasible(f"infeasible: no placement and routing keeps to the outline, spacing, "
                                 f"symmetry and equal lengths with up to {count} segments a hop") from None
        except NoAnswer:
            if count == most:
                raise

    # Pass 3 repeats in windows around its last answer while the wire gets shorter.
    best, seconds = placed, 0.0
    for round_number in range(1, settings.rounds + 1):
        plan = refined_plan(core, best, int(size * settings.refine_window), count)
        plan.bends_at_least = lowest
        plan.bends_at_most = sum(best.bends.values())
        plan.shortest = True
        label = f"pass 3 (refined, round {round_number})"
        solution = solve_pass(core, plan, settings.node_limit, label, log, warned, quiet=True)
        seconds += solution.seconds
        improved = solution.score() < best.score()
        if solution.score() <= best.score():
            best = solution
        if not improved:
            break
    rounds = f"{round_number} round" + ("s" if round_number > 1 else "")
    log(summary(best, solution.size.replace(label, f"pass 3 (refined, {rounds})"), seconds))

    # Bends and wire stay as pass 3 left them, so the groups' box decides only among its ties.
    plan = stacked_plan(core, best, int(size * settings.refine_window))
    try:
        best = solve_pass(core, plan, settings.node_limit, "pass 4 (stacked)", log, warned)
    except NoAnswer:
        log("warning: pass 4 found no answer, so the groups stay where pass 3 left them")

    for first, second in core.pairs:
        if best.lengths[first] != best.lengths[second]:
            raise PlacementError(f"{first} and {second} came out {decimal(best.lengths[first])} and "
                                 f"{decimal(best.lengths[second])} um long")
    return best


def decimal(value):
    value = Fraction(value)
    text = f"{float(value):.6f}".rstrip("0").rstrip(".")
    return text if Fraction(text) == value else repr(float(value))


def routes(core, solution):
    result = {}
    for net, chain in solution.points.items():
        keep, index = {0}, 0
        for hop in solution.hops[net]:
            index += len(hop) - 1
            keep.add(index)
        result[net] = simplify(chain, keep)
    return result


def length_record(core, text, source="<placement>"):
    """Reported and drawn length of every paired net in a written placement, as (net, reported, drawn)."""
    routes, lengths = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        where = f"{source}:{number}"
        match = re.fullmatch(r"set (place|route|length)\((\w+)\) (\{[^{}]*\}|[^\s{}]+)", line.strip())
        if not match:
            raise PlacementError(f"{where}: cannot read '{line}'")
        kind, name, value = match.groups()
        try:
            numbers = [Fraction(word) for word in value.strip("{}").split()]
        except (ValueError, ZeroDivisionError):
            raise PlacementError(f"{where}: '{value}' holds something other than numbers") from None
        if kind == "route":
            if len(numbers) < 4 or len(numbers) % 2:
                raise PlacementError(f"{where}: route of {name} needs two or more x y points")
            routes[name] = list(zip(numbers[0::2], numbers[1::2]))
        elif kind == "length":
            if len(numbers) != 1:
                raise PlacementError(f"{where}: length of {name} is not one number")
            lengths[name] = numbers[0]

    rows = []
    for net in core.paired_nets():
        if net not in routes or net not in lengths:
            raise PlacementError(f"{source}: no route or no length of {net}")
        try:
            wire = metal_length(routes[net])
        except ValueError as error:
            raise PlacementError(f"{source}: route of {net}: {error}") from None
        rows.append((net, lengths[net], wire + polyline_bends(routes[net]) * core.bend))
    wrong = [f"{net} {decimal(reported)} um against {decimal(drawn)} um"
             for net, reported, drawn in rows if reported != drawn]
    if wrong:
        raise PlacementError(f"{source}: reported length differs from the metal drawn: {', '.join(wrong)}")
    return rows


def write_tcl(core, solution, path, source):
    grid = core.grid
    lines = [f"# generated by kauvet/placer.py from {source}; do not edit"]
    for name, (x, y) in solution.places.items():
        lines.append(f"set place({name}) {{{decimal(x * grid)} {decimal(y * grid)}}}")
    for net, chain in routes(core, solution).items():
        coordinates = " ".join(f"{decimal(x * grid)} {decimal(y * grid)}" for x, y in chain)
        lines.append(f"set route({net}) {{{coordinates}}}")
    for net in core.paired_nets():
        lines.append(f"set length({net}) {decimal(solution.lengths[net])}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kauvet.placer",
                                     description="Place OTA1's groups and route its paired nets.")
    parser.add_argument("groups")
    parser.add_argument("output")
    parser.add_argument("--node-limit", type=int, default=Settings.node_limit)
    parser.add_argument("--segments", type=int, default=Settings.segments,
                        help="segments a hop to start pass 1 with")
    parser.add_argument("--most-segments", type=int, default=Settings.most_segments,
                        help="segments a hop at which pass 1 gives up")
    args = parser.parse_args(argv)
    try:
        core = read(args.groups)
        settings = Settings(node_limit=args.node_limit, segments=args.segments, most_segments=args.most_segments)
        solution = place(core, settings)
    except (OSError, LayoutFileError, PlacementError) as error:
        print(f"placer: error: {error}", file=sys.stderr)
        return 1
    # The lengths are read back from the file as written, so a route that shares metal with itself
    # cannot pass with the length the program counted.
    try:
        write_tcl(core, solution, args.output, args.groups)
        rows = length_record(core, Path(args.output).read_text(), args.output)
    except PlacementError as error:
        Path(args.output).unlink(missing_ok=True)
        print(f"placer: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"placer: error: {error}", file=sys.stderr)
        return 1
    drawn = {net: length for net, _, length in rows}
    for first, second in core.pairs:
        print(f"{first}/{second}: {decimal(solution.lengths[first])} um, "
              f"{solution.bends[first]} and {solution.bends[second]} bends, "
              f"drawn {decimal(drawn[first])} and {decimal(drawn[second])} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

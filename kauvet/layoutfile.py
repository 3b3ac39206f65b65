"""Groups file of the drawn core: outline, device groups, pins, symmetry and paired nets."""
from dataclasses import dataclass, field
from fractions import Fraction

SINGLE = {"outline": 2, "grid": 1, "spacing": 1, "width": 1, "bend": 1}
RECORDS = {"group": 3, "pin": 4, "mirror": 2, "centre": 1, "pair": 2, **SINGLE}


class LayoutFileError(ValueError):
    pass


@dataclass
class Pin:
    group: str
    net: str
    x: Fraction
    y: Fraction
    exit: str = ""
    line: int = 0


@dataclass
class Core:
    source: str
    outline: tuple
    grid: Fraction
    spacing: Fraction
    width: Fraction
    bend: Fraction
    groups: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    mirrors: list = field(default_factory=list)
    centres: list = field(default_factory=list)
    pairs: list = field(default_factory=list)

    def net_pins(self, net):
        return [pin for pin in self.pins if pin.net == net]

    def paired_nets(self):
        return [net for pair in self.pairs for net in pair]


def number(word, where):
    try:
        return Fraction(word)
    except (ValueError, ZeroDivisionError):
        raise LayoutFileError(f"{where}: '{word}' is not a number") from None


def on_grid(value, grid):
    return (value / grid).denominator == 1


def read(path):
    with open(path) as handle:
        return parse(handle.read(), str(path))


def parse(text, source="<groups>"):
    single = {}
    groups, pins, mirrors, centres, pairs = {}, [], [], [], []
    lines = {}

    for index, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{source}:{index}"
        key, fields = words[0], words[1:]
        if key not in RECORDS:
            raise LayoutFileError(f"{where}: unknown record '{key}'")
        if len(fields) != RECORDS[key]:
            raise LayoutFileError(f"{where}: '{key}' takes {RECORDS[key]} fields, found {len(fields)}")

        if key in SINGLE:
            if key in single:
                raise LayoutFileError(f"{where}: second '{key}' record (first on line {lines[key]})")
            values = [number(word, where) for word in fields]
            # A bend may be shorter than its centre line, so its length alone may be negative.
            if key != "bend" and (any(value < 0 for value in values) or (key != "spacing" and 0 in values)):
                raise LayoutFileError(f"{where}: '{key}' must be positive")
            single[key] = values if key == "outline" else values[0]
            lines[key] = index
        elif key == "group":
            name = fields[0]
            if name in groups or name == "core":
                raise LayoutFileError(f"{where}: group '{name}' given twice or reserved")
            width, height = number(fields[1], where), number(fields[2], where)
            if width <= 0 or height <= 0:
                raise LayoutFileError(f"{where}: group '{name}' must have a positive size")
            groups[name] = (width, height)
        elif key == "pin":
            pins.append(Pin(fields[0], fields[1], number(fields[2], where), number(fields[3], where),
                            line=index))
        elif key == "mirror":
            mirrors.append((fields[0], fields[1], index))
        elif key == "centre":
            centres.append((fields[0], index))
        else:
            pairs.append((fields[0], fields[1], index))

    missing = [key for key in SINGLE if key not in single]
    if missing:
        raise LayoutFileError(f"{source}: no {', '.join(missing)} record")
    core = Core(source, tuple(single["outline"]), single["grid"], single["spacing"],
                single["width"], single["bend"])
    core.groups = groups
    check(core, pins, mirrors, centres, pairs)
    return core


def pin_exit(pin, box, where):
    """Side through which a route leaves the pin, outward from its box (inward for an outline port)."""
    width, height = box
    sides = []
    if pin.x == 0:
        sides.append("left")
    if pin.x == width:
        sides.append("right")
    if pin.y == 0:
        sides.append("down")
    if pin.y == height:
        sides.append("up")
    inside_x = 0 <= pin.x <= width
    inside_y = 0 <= pin.y <= height
    if not (inside_x and inside_y) or not sides:
        raise LayoutFileError(f"{where}: pin of {pin.net} at ({pin.x}, {pin.y}) "
                              f"is not on the edge of {pin.group}")
    if len(sides) > 1:
        raise LayoutFileError(f"{where}: pin of {pin.net} sits on a corner of {pin.group}")
    side = sides[0]
    if pin.group == "core":
        side = {"left": "right", "right": "left", "down": "up", "up": "down"}[side]
    return side


def check(core, pins, mirrors, centres, pairs):
    source, grid = core.source, core.grid
    width, height = core.outline
    if not (on_grid(width, grid) and on_grid(height, grid)):
        raise LayoutFileError(f"{source}: outline is not on the grid of {grid}")

    paired = {net for first, second, _ in pairs for net in (first, second)}
    for pin in pins:
        where = f"{source}:{pin.line}"
        if pin.group != "core" and pin.group not in core.groups:
            raise LayoutFileError(f"{where}: pin on unknown group '{pin.group}'")
        if pin.net not in paired:
            continue
        if not (on_grid(pin.x, grid) and on_grid(pin.y, grid)):
            raise LayoutFileError(f"{where}: pin of {pin.net} on {pin.group} is off the grid of {grid}")
        box = core.outline if pin.group == "core" else core.groups[pin.group]
        pin.exit = pin_exit(pin, box, where)
    core.pins = pins

    for first, second, line in mirrors:
        for name in (first, second):
            if name not in core.groups:
                raise LayoutFileError(f"{source}:{line}: mirror names unknown group '{name}'")
        if first == second:
            raise LayoutFileError(f"{source}:{line}: a group cannot mirror itself")
        core.mirrors.append((first, second))
    for name, line in centres:
        if name not in core.groups:
            raise LayoutFileError(f"{source}:{line}: centre names unknown group '{name}'")
        core.centres.append(name)

    seen = set()
    for first, second, line in pairs:
        for net in (first, second):
            if net in seen:
                raise LayoutFileError(f"{source}:{line}: net {net} is in two pairs")
            seen.add(net)
            if len(core.net_pins(net)) < 2:
                raise LayoutFileError(f"{source}:{line}: paired net {net} needs at least two pins")
        if first == second:
            raise LayoutFileError(f"{source}:{line}: a net cannot pair with itself")
        core.pairs.append((first, second))
    if not core.pairs:
        raise LayoutFileError(f"{source}: no pair record")

"""Capacitance balance of paired nets in an extracted netlist."""
from kauvet.spice import logical_lines, value

# The chopper splits the input path at its gate switches and the folding path at its output
# switches, so each of those paths is judged by the worse of its two net pairs.
PATHS = {
    "in": (("inp", "inn"), ("g1", "g2")),
    "fold": (("foldp", "foldn"), ("srcp", "srcn")),
    "out": (("outp", "outn"),),
}


def net_capacitance(text, subckt=None):
    """Total capacitance on each net from the C elements of a netlist (inside one subcircuit if named)."""
    totals = {}
    inside = subckt is None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = subckt is None or words[1] == subckt
            continue
        if head == ".ends":
            inside = subckt is None
            continue
        if not inside or not head.startswith("c") or len(words) < 4:
            continue
        farads = value(words[3].split("=")[-1])
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def mismatch_pct(totals, first, second):
    """Difference of two nets' capacitance as a share of their mean, in percent."""
    missing = [net for net in (first, second) if totals.get(net, 0.0) <= 0]
    if missing:
        raise ValueError("no extracted capacitance on " + ", ".join(missing)
                         + " (a schematic netlist has none; the core must be drawn and extracted)")
    a, b = totals[first], totals[second]
    return abs(a - b) / ((a + b) / 2) * 100


def worst_pct(totals, pairs):
    """Largest mismatch over a path's net pairs, in percent."""
    return max(mismatch_pct(totals, first, second) for first, second in pairs)

"""Parallel unit transistors of an extracted netlist, merged into one instance each.

OTA1 and OTA2 are drawn in unit transistors (common-centroid pairs, mirrors of equal units, the
trim DAC's binary-weighted cells), and extraction lists one instance a unit: OTA1's 237
transistors are 86 distinct devices. Units with the same model, width, length and the same net on
each of drain, gate, source and body carry the same current and charge at every instant, so one
instance with m = N carries exactly their sum. The kit scales its mismatch term by
1/sqrt(W L mult), so mult = N gives the merged instance the spread of the mean of N independent
units. Junction areas and perimeters are the units' means, so that N times them is the units' sum.

A unit whose drain, gate, source and body are all one net (a shorted dummy) carries no current
and no charge, and is dropped. Units whose drain and source are listed the other way round are not
merged, so nothing here leans on the model being symmetric. Every other line is kept as it is.

    python -m kauvet.parallel IN.spice OUT.spice
"""
import sys
from pathlib import Path

from kauvet.spice import logical_lines, value

KIT_MOS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def _mos(words):
    """(name, nets, model, params) of a kit transistor line, or None for any other line."""
    if len(words) < 6 or words[0][0] not in "xX" or not words[5].lower().startswith(KIT_MOS):
        return None
    params = {}
    for word in words[6:]:
        key, sep, text = word.partition("=")
        if not sep or not text:
            raise MergeError(f"{words[0]}: {word!r} is not a parameter")
        params[key.lower()] = text
    missing = [key for key in JUNCTIONS + ("w", "l") if key not in params]
    if missing:
        raise MergeError(f"{words[0]}: no {', '.join(missing)}")
    if "m" in params or "mult" in params:
        raise MergeError(f"{words[0]}: already has a multiplier")
    for key in JUNCTIONS + ("w", "l"):
        value(params[key])
    return words[0], tuple(words[1:5]), words[5], params


def _merged_line(units):
    name, nets, model, params = units[0]
    count = len(units)
    if count == 1:
        return None
    means = {key: sum(value(unit[3][key]) for unit in units) / count for key in JUNCTIONS}
    rest = [f"{key}={text}" for key, text in params.items() if key not in JUNCTIONS]
    junctions = [f"{key}={means[key]:.10g}" for key in JUNCTIONS]
    return " ".join([name, *nets, model, *junctions, *rest, f"m={count}", f"mult={count}"])


def merge(text):
    """The netlist with its parallel unit transistors merged; returns (text, units, devices)."""
    out = []
    groups = None
    units = devices = 0
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if groups is not None:
                raise MergeError("a subcircuit opens inside another")
            groups = {}
            out.append(line)
            continue
        if head == ".ends":
            if groups is None:
                raise MergeError(".ends outside a subcircuit")
            for place, members in groups.values():
                merged = _merged_line(members)
                if merged is not None:
                    out[place] = merged
            groups = None
            out.append(line)
            continue
        mos = _mos(words)
        if mos is None:
            out.append(line)
            continue
        if groups is None:
            raise MergeError(f"{words[0]} is outside a subcircuit")
        units += 1
        name, nets, model, params = mos
        if len(set(nets)) == 1:
            continue
        key = (model.lower(), nets, tuple(sorted((k, value(v)) for k, v in params.items() if k not in JUNCTIONS)))
        if key in groups:
            groups[key][1].append(mos)
        else:
            devices += 1
            groups[key] = (len(out), [mos])
            out.append(line)
    if groups is not None:
        raise MergeError("the last subcircuit has no .ends")
    if units == 0:
        raise MergeError("the netlist has no kit transistor")
    return "\n".join(out) + "\n", units, devices


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python -m kauvet.parallel IN.spice OUT.spice")
    source, target = (Path(arg) for arg in argv)
    try:
        text, units, devices = merge(source.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"parallel: {source}: {error}")
    header = (f"* {source} with its parallel unit transistors merged by kauvet/parallel.py "
              f"(generated): {units} units, {devices} devices\n")
    target.write_text(header + text)
    print(f"{target}: {units} unit transistors as {devices} devices")


if __name__ == "__main__":
    main(sys.argv[1:])

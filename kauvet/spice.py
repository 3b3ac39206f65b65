"""Reading SPICE numbers, netlists and ngspice output, and running ngspice in batch."""
import re
import subprocess
from pathlib import Path

import numpy as np

# start-up file of the benches' own ngspice runs: one thread, HSPICE compatibility for the kit
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def value(text):
    """A SPICE number such as 4.7k, 1e-15, 2.5pF or 3meg."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_devices(text, name):
    """Devices of one subcircuit in a netlist, as {instance: (model, nets)}, names in lower case.

    A device's nets are the words before its first parameter, less the last word, which names
    its model or subcircuit (for an X, M, R or C line alike).
    """
    devices = None
    for line in logical_lines(text):
        words = line.lower().split()
        if devices is not None and words[0] == ".subckt":
            break
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            devices = {}
        elif devices is not None and words[0] == ".ends":
            return devices
        elif devices is not None and not words[0].startswith("."):
            cut = next((i for i, word in enumerate(words[1:]) if "=" in word), len(words) - 1)
            terminals = words[1:cut + 1]
            if len(terminals) < 2:
                raise ValueError(f"{name}: device {words[0]} has no nets")
            if words[0] in devices:
                raise ValueError(f"{name}: device {words[0]} is defined twice")
            devices[words[0]] = (terminals[-1], tuple(terminals[:-1]))
    raise ValueError(f"the netlist has no complete subcircuit {name}")


def figures(text):
    """The `name = number` lines of a log, as a dict; later lines win."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def read_table(path):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames, as a dict of columns."""
    with open(path) as handle:
        names = handle.readline().split()
    if not names:
        raise ValueError(f"{path}: no header line")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return {name: data[:, i] for i, name in enumerate(names)}


def read_waveform(path):
    """A transient written by wrdata, with its first column as "time" and repeated instants dropped.

    ngspice writes a time point twice at some breakpoints; the later of the two is kept.
    """
    table = read_table(path)
    table["time"] = table.pop(next(iter(table)))
    steps = np.diff(table["time"])
    if np.any(steps < 0):
        raise ValueError(f"{path}: time runs backwards")
    keep = np.append(steps > 0, True)
    return {name: column[keep] for name, column in table.items()}


def run_deck(folder, name, text):
    """Run a deck as NAME.cir in folder with ngspice in batch mode; its output is kept as NAME.log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.cir").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    return run


def inline_root(text, root):
    """A deck with every `.include $ROOT/...` replaced by the file's text and $ROOT set to root.

    Files read by a netlist at run time, such as a d_cosim library, name $ROOT too, and ngspice
    does not expand it, so included files are inlined with the same substitution.
    """
    root = Path(root)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            path = root / words[1][len("$ROOT/"):]
            if not path.is_file():
                raise FileNotFoundError(f"included file {path} is missing")
            lines.append(inline_root(path.read_text(), root))
        else:
            lines.append(line.replace("$ROOT/", f"{root}/"))
    return "\n".join(lines)

"""Modulator, offset and sndr benches at the crossings of the corners, recorded in runs/.

With bench names as arguments only those run, and the record is runs/crossings-NAMES.md.

Supply and temperature crossings run through signoff with --at. The passives crossings rerun
the typical corner's own decks with the resistor and capacitor corner swapped, because the
corners of the configuration tie passives to the transistors.
"""
import datetime
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kauvet.spice import SPICEINIT, figures

ROOT = Path.cwd()
OUT = ROOT / "build" / "crossings"
BENCHES = ("modulator", "offset", "sndr")
MAIN = {"modulator": "convert_error_mv", "offset": "trimmed_mv", "sndr": "sndr_db"}
SHOWN = {
    "modulator": ("convert_error_mv", "circuit_error_mv", "late_bit_changes", "startup_clocks", "cal_clocks", "held_code"),
    "offset": ("held_code", "trimmed_mv", "trimmed_signed_mv", "untrimmed_mv", "trim_half_range_mv"),
    "sndr": ("sndr_db", "inband_noise_uvrms", "ota1_gain_db", "ota2_gain_db"),
}

THROUGH_SIGNOFF = {
    "tt": ("tt", []),
    "ss_1v62_70c": ("ss_cold", ["--at", "vdd=1.62", "--at", "temp=70"]),
    "ff_1v98_0c": ("ff_hot", ["--at", "vdd=1.98", "--at", "temp=0"]),
}
PASSIVES = {"tt_rc_high": "high", "tt_rc_low": "low"}


def run(command, **options):
    result = subprocess.run(command, capture_output=True, text=True, **options)
    return result.returncode, result.stdout + result.stderr


def with_passives(text, level):
    """A typical corner's header or deck with its resistor and capacitor corner at level."""
    rescap = "res_high__cap_high" if level == "high" else "res_low__cap_low"
    swaps = {"parameters_res_nom": f"parameters_res_{level}", "parameters_cap_nom": f"parameters_cap_{level}",
             "res_typical__cap_typical": rescap}
    for typical, other in swaps.items():
        if typical not in text:
            raise SystemExit(f"crossings: the typical deck names no {typical}")
        text = text.replace(typical, other)
    return text


def through_signoff(name, bench, again=True):
    corner, extra = THROUGH_SIGNOFF[name]
    folder = OUT / name / bench
    status = 0
    if again:
        status, log = run(["signoff", "sim", "signoff/kauvet.toml", bench, "--corner", corner,
                           "--samples", "0", "--out", str(folder)] + extra)
    found = {}
    for name in ("run.log", "post.log", "command.log"):
        for path in (folder / "spec" / bench).glob(f"*/{name}"):
            found.update(figures(path.read_text()))
    return status, found, folder


def run_folder(name, bench):
    return next((OUT / name / bench / "spec" / bench).glob("*/"))


def passives(name, bench):
    """The typical corner's run of the bench again, with the passives at another corner."""
    source = run_folder("tt", bench)
    folder = OUT / name / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=name, SIGNOFF_PROCESS="tt",
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_SEED="1")
    if bench == "modulator":
        deck = with_passives((source / "run.sp").read_text(), PASSIVES[name])
        (folder / "run.sp").write_text(deck)
        (folder / "cells.spice").write_text((source / "cells.spice").read_text())
        status, log = run(["ngspice", "-b", "run.sp"], cwd=folder)
        if status == 0:
            status, post = run([sys.executable, "benches/modulator_post.py"], env=environment)
            log += post
    else:
        header = with_passives((source / "header.spice").read_text(), PASSIVES[name])
        (folder / "header.spice").write_text(header)
        environment.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(source / "cells.spice"))
        status, log = run([sys.executable, f"benches/{bench}.py"], env=environment)
    (folder / "run.log").write_text(log)
    return status, figures(log), folder


def main():
    # "passives" reruns only the passives crossings and reads the others from their folders
    arguments = sys.argv[1:]
    again = "passives" not in arguments
    benches = [name for name in arguments if name != "passives"] or list(BENCHES)
    unknown = set(benches) - set(BENCHES)
    if unknown:
        sys.exit(f"crossings: no bench {', '.join(sorted(unknown))}")
    shown = list(dict.fromkeys(key for bench in benches for key in SHOWN[bench]))
    jobs = [(name, bench) for name in THROUGH_SIGNOFF for bench in benches]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = dict(zip(jobs, pool.map(lambda job: through_signoff(*job, again), jobs)))
    jobs = [(name, bench) for name in PASSIVES for bench in benches]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results.update(zip(jobs, pool.map(lambda job: passives(*job), jobs)))

    commit = run(["git", "rev-parse", "--short", "HEAD"])[1].strip()
    dirty = run(["git", "status", "--porcelain", "--untracked-files=no"])[1].strip()
    lines = [
        "# Crossings",
        "",
        f"Made by `python3 benches/crossings.py{''.join(' ' + word for word in arguments)}` at commit {commit}{' with uncommitted changes' if dirty else ''}, "
        f"{datetime.date.today().isoformat()}. Generated by benches/crossings.py; failures are kept.",
        "",
        "| Crossing | Bench | Status | " + " | ".join(shown) + " |",
        "|---" * (len(shown) + 3) + "|",
    ]
    failed = False
    for (name, bench), (status, found, folder) in results.items():
        ran = MAIN[bench] in found
        failed |= not ran
        cells = [f"{found[key]:.4g}" if key in found and key in SHOWN[bench] else "" for key in shown]
        lines.append(f"| {name} | {bench} | {'ran' if ran else f'no figures (exit {status})'} | " + " | ".join(cells) + " |")
    text = "\n".join(lines) + "\n"
    (ROOT / "runs").mkdir(exist_ok=True)
    record = "crossings.md" if set(benches) == set(BENCHES) else f"crossings-{'-'.join(benches)}.md"
    (ROOT / "runs" / record).write_text(text)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

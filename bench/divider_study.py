#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

BENCH = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCH)
DECK = os.path.join(BENCH, "divider_study.sp")
SPICEINIT = os.path.join(ROOT, "tests", "cases", ".spiceinit")
FIGURES = ["trip_0c_v", "trip_27c_v", "trip_70c_v", "drift_mv", "drift_cancelled_pct",
           "divider_current_na", "casc_above_tap_hi_mv", "failures"]
TARGET_V = 1.000
WINDOW_V = 0.080


def corner_deck(text, corner, bias):
    for library in ("cornerMOSlv.lib", "cornerMOShv.lib"):
        if text.count(f"{library} mos_tt") != 1:
            raise ValueError(f"the deck must select mos_tt from {library} on exactly one line")
        text = text.replace(f"{library} mos_tt", f"{library} mos_" + corner)
    if bias:
        text = text.replace("../netlist/bias.spice", os.path.abspath(bias))
    return text.replace("../netlist/", os.path.join(ROOT, "netlist") + "/")


def parse(stdout):
    values = {}
    for line in stdout.splitlines():
        match = re.match(r"^([A-Za-z]\w*) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    return values


def run_corner(corner, bias, workdir):
    deck = os.path.join(workdir, f"divider_study_{corner}.sp")
    with open(DECK) as source:
        text = source.read()
    with open(deck, "w") as target:
        target.write(corner_deck(text, corner, bias))
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, f"divider_study_{corner}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    problems = []
    if result.returncode != 0:
        problems.append(f"ngspice exited with {result.returncode}")
    output = result.stdout + result.stderr
    if "timestep too small" in output:
        problems.append("timestep too small")
    if re.search(r"^\s*meas\b.*failed", output, re.M | re.I):
        problems.append("a measurement failed")
    values = parse(result.stdout)
    figures = {}
    for name in FIGURES:
        try:
            figures[name] = float(values[name])
        except (KeyError, ValueError):
            problems.append(f"{name} missing or not a number")
    if figures.get("failures", 1) != 0:
        problems.append("the deck counted failures")
    return figures, problems


def main():
    parser = argparse.ArgumentParser(description="Code-16 trip of the divider study at several corners.")
    parser.add_argument("corners", nargs="*", help="any of ss, tt and ff (default: all three)")
    parser.add_argument("--bias", help="reference netlist in place of netlist/bias.spice")
    parser.add_argument("--keep", help="folder for the corner decks and logs (kept)")
    args = parser.parse_args()
    corners = args.corners or ["ss", "tt", "ff"]
    unknown = [corner for corner in corners if corner not in ("ss", "tt", "ff")]
    if unknown:
        parser.error("unknown corner " + ", ".join(unknown))

    workdir = args.keep or tempfile.mkdtemp(prefix="divider_study_")
    os.makedirs(workdir, exist_ok=True)
    shutil.copy(SPICEINIT, workdir)

    rows = {}
    failed = False
    for corner in corners:
        figures, problems = run_corner(corner, args.bias, workdir)
        rows[corner] = figures
        for problem in problems:
            print(f"{corner}: FAIL: {problem}")
            failed = True

    header = ["corner", "trip 0 C", "trip 27 C", "trip 70 C", "drift mV", "cancelled %", "I(1.1 V) nA", "27 C in window"]
    print(" | ".join(header))
    for corner, figures in rows.items():
        if any(name not in figures for name in FIGURES):
            print(f"{corner} | no result")
            continue
        inside = abs(figures["trip_27c_v"] - TARGET_V) <= WINDOW_V
        failed |= not inside
        print(" | ".join([corner,
                          f"{figures['trip_0c_v']:.4f}", f"{figures['trip_27c_v']:.4f}", f"{figures['trip_70c_v']:.4f}",
                          f"{figures['drift_mv']:+.1f}", f"{figures['drift_cancelled_pct']:.1f}",
                          f"{figures['divider_current_na']:.2f}", "yes" if inside else "NO"]))
    if all(corner in rows and "trip_27c_v" in rows[corner] for corner in ("ss", "ff")):
        print(f"ss to ff spread at 27 C: {1000 * (rows['ff']['trip_27c_v'] - rows['ss']['trip_27c_v']):+.1f} mV")
    if not args.keep:
        shutil.rmtree(workdir)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

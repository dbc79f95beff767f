#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile

import checklist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
NGSPICE = os.environ.get("NGSPICE", "ngspice")
INCLUDE = re.compile(r"^\s*\.include\s+(bench/\S+)\s*$", re.IGNORECASE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"(?im)^\s*error|failed!|no such vector|is not available")

# Case, then the figures it must print with their tolerance, or None where the bench's
# measurement must fail rather than print a figure.
CASES_TABLE = [
    ("meas_cycle_clean.sp", {"ok": (1, 0), "enable_edges": (2, 0), "rise_v": (1.000, 0.0005), "fall_v": (0.900, 0.0005)}),
    ("meas_cycle_inexact.sp", {"ok": (1, 0), "enable_edges": (2, 0)}),
    ("meas_cycle_chatter.sp", {"ok": (0, 0), "enable_edges": (4, 0)}),
    ("meas_cycle_stuck.sp", {"ok": (0, 0), "enable_edges": (2, 0)}),
    ("meas_cycle_silent.sp", None),
    ("meas_trips_known.sp", {"rise_v": (1.003, 0.0005), "fall_v": (0.901, 0.0005), "hysteresis_mv": (102, 0.5)}),
    ("meas_trips_reversed.sp", {"rise_v": (1.020, 0.0005), "fall_v": (0.950, 0.0005), "hysteresis_mv": (70, 0.5)}),
    ("meas_trips_nofall.sp", None),
    ("meas_fall_late.sp", {"gate_delay_us": (12, 1.5)}),
    ("meas_fall_early.sp", {"gate_delay_us": (-10, 1.5)}),
    ("meas_fall_stuck.sp", None),
    ("meas_fall_header_off.sp", None),
    ("meas_steps_late.sp", {"step_max_mv": (10.5, 0.01), "step_min_mv": (-2, 0.01),
                            "range_down_mv": (118, 0.01), "range_up_mv": (122.5, 0.01),
                            "msb_step_mv": (8, 0.01)}),
    ("meas_steps_early.sp", {"step_max_mv": (12, 0.01), "step_min_mv": (-12, 0.01),
                             "range_down_mv": (130.5, 0.01), "range_up_mv": (100, 0.01)}),
    ("meas_steps_msb.sp", {"msb_step_mv": (5, 0.01), "step_max_mv": (11, 0.01), "step_min_mv": (5, 0.01),
                           "range_down_mv": (128, 0.01), "range_up_mv": (120, 0.01)}),
    ("meas_count_known.sp", {"trip4": (0.932, 0.00002), "trip20": (1.064, 0.00002),
                             "step_max_mv": (12, 0.05), "step_min_mv": (8, 0.05),
                             "range_down_mv": (128, 0.05), "range_up_mv": (124, 0.05)}),
    ("meas_count_stall.sp", None),
    ("meas_count_early.sp", None),
    ("meas_count_pause.sp", None),
    ("meas_msb_short.sp", {"trip15_v": (0.950, 0.0002), "trip16_v": (0.953, 0.0002), "msb_step_mv": (3, 0.05)}),
    ("meas_msb_reversed.sp", {"trip15_v": (1.020, 0.0002), "trip16_v": (1.010, 0.0002), "msb_step_mv": (-10, 0.05)}),
    ("meas_msb_missing.sp", None),
    ("meas_msb_early.sp", None),
]


class CheckFailed(Exception):
    pass


# DECK EXPANSION
# signoff reads bench includes into the deck, inside .control too; plain ngspice does not.

def expand(path, seen=()):
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            match = INCLUDE.match(line)
            if match:
                target = os.path.join(ROOT, match.group(1))
                if target in seen:
                    raise CheckFailed(f"{match.group(1)} includes itself")
                if not os.path.isfile(target):
                    raise CheckFailed(f"{match.group(1)} is missing")
                lines.extend(expand(target, seen + (target,)))
            else:
                lines.append(line)
    return lines


def run_case(name):
    with tempfile.TemporaryDirectory() as scratch:
        deck = os.path.join(scratch, name)
        with open(deck, "w") as handle:
            handle.write("\n".join(expand(os.path.join(CASES, name))) + "\n")
        shutil.copy(os.path.join(CASES, ".spiceinit"), scratch)
        result = subprocess.run([NGSPICE, "-b", name], cwd=scratch, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return log, values


def check(name, expected):
    log, values = run_case(name)
    if expected is None:
        if not ERROR.search(log):
            raise CheckFailed("the measurement gave no error on a run that cannot be measured")
        return "fails as it must"
    if ERROR.search(log):
        raise CheckFailed(f"ngspice reported an error: {ERROR.search(log).group(0).strip()}")
    for figure, (value, tolerance) in expected.items():
        if figure not in values:
            raise CheckFailed(f"{figure} was not printed")
        if abs(values[figure] - value) > tolerance:
            raise CheckFailed(f"{figure} is {values[figure]:g}, expected {value:g} +- {tolerance:g}")
    return ", ".join(f"{figure} {values[figure]:g}" for figure in expected)


def main():
    tests = [(name, lambda name=name, expected=expected: check(name, expected)) for name, expected in CASES_TABLE]
    return checklist.run(tests, (CheckFailed, OSError, subprocess.TimeoutExpired))


if __name__ == "__main__":
    sys.exit(main())

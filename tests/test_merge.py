#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile

import checklist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "merge_fingers.py")


class CheckFailed(Exception):
    pass


def run(case, output):
    return subprocess.run([sys.executable, TOOL, os.path.join(CASES, case), "-o", output],
                          capture_output=True, text=True)


def known():
    # Three fingers of one unit, the middle one written with drain and source the other way
    # round, so its areas land on the other side; two NMOS of different lengths stay apart.
    with tempfile.TemporaryDirectory() as folder:
        output = os.path.join(folder, "merged.spice")
        result = run("merge_known.spice", output)
        if result.returncode != 0:
            raise CheckFailed(result.stderr.strip())
        with open(output) as produced, open(os.path.join(CASES, "merge_known.expected")) as expected:
            if produced.read() != expected.read():
                raise CheckFailed("output differs from tests/cases/merge_known.expected")
    return result.stdout.strip()


def refused(case, words):
    def check():
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "merged.spice")
            result = run(case, output)
            if result.returncode == 0:
                raise CheckFailed("accepted a bad input")
            if words not in result.stderr:
                raise CheckFailed(f"message lacks '{words}': {result.stderr.strip()}")
            if os.path.exists(output):
                raise CheckFailed("wrote an output for a bad input")
            return result.stderr.strip()
    return check


if __name__ == "__main__":
    sys.exit(checklist.run([
        ("merge of known fingers", known),
        ("merge refuses a garbled parameter", refused("merge_garbled.spice", "merge_garbled.spice:3")),
        ("merge refuses an open subcircuit", refused("merge_open.spice", "without .ends")),
        ("merge refuses a missing file", refused("merge_missing.spice", "No such file")),
    ], (CheckFailed,)))

#!/usr/bin/env python3
"""Merge the fingers of each drawn transistor in Magic's flat extraction into one device."""
import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PARAMETER = re.compile(r"^([a-z_]+)=(\S+)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)$")


class MergeError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: cannot read the number '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def spice(value, unit):
    scaled = value / SCALE[unit]
    return f"{scaled:.6g}{unit}"


# DEVICE LINES
# Magic writes one device a finger: name, drain, gate, source, bulk, model, then parameters.
# Drain and source are interchangeable on a finger, so a finger is keyed by its model, gate,
# bulk, the pair of its diffusion nets, its length and its own width.
def parse_device(line, where):
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = words[:6]
    parameters = OrderedDict()
    for word in words[6:]:
        match = PARAMETER.match(word)
        if not match:
            raise MergeError(f"{where}: cannot read the parameter '{word}'")
        parameters[match.group(1).lower()] = match.group(2)
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        if key not in parameters:
            raise MergeError(f"{where}: {name} has no {key}")
    if "ng" in parameters or "m" in parameters:
        raise MergeError(f"{where}: {name} already has fingers or a multiplier")
    return dict(name=name, drain=drain, gate=gate, source=source, bulk=bulk, model=model,
                w=number(parameters["w"], where), l=number(parameters["l"], where),
                area={key: number(parameters[key], where) for key in ("as", "ad", "ps", "pd")},
                rest=[f"{key}={value}" for key, value in parameters.items() if key not in ("w", "l", "as", "ad", "ps", "pd")])


def merge(lines, source_name):
    output = []
    groups = OrderedDict()
    inside = False
    for number_, line in enumerate(lines, 1):
        where = f"{source_name}:{number_}"
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise MergeError(f"{where}: nested .subckt")
            inside = True
            output.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise MergeError(f"{where}: .ends without .subckt")
            for group in groups.values():
                output.append(write_group(group))
            groups.clear()
            inside = False
            output.append(line)
            continue
        device = parse_device(stripped, where) if stripped[:1].upper() == "X" else None
        if device is None:
            output.append(line)
            continue
        if not inside:
            raise MergeError(f"{where}: device outside a .subckt")
        key = (device["model"], device["gate"], device["bulk"], frozenset((device["drain"], device["source"])),
               round(device["l"] * 1e9, 3), round(device["w"] * 1e9, 3))
        groups.setdefault(key, []).append(device)
    if inside:
        raise MergeError(f"{source_name}: .subckt without .ends")
    return output


def write_group(fingers):
    first = fingers[0]
    total = {"as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
    for finger in fingers:
        # A finger written with drain and source the other way round brings its areas swapped.
        swapped = finger["drain"] != first["drain"]
        for key in total:
            mirror = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key] if swapped else key
            total[key] += finger["area"][mirror]
    words = [first["name"], first["drain"], first["gate"], first["source"], first["bulk"], first["model"],
             f"w={spice(first['w'] * len(fingers), 'u')}", f"l={spice(first['l'], 'u')}"]
    if len(fingers) > 1:
        words.append(f"ng={len(fingers)}")
    words += [f"as={spice(total['as'], 'p')}", f"ad={spice(total['ad'], 'p')}",
              f"ps={spice(total['ps'], 'u')}", f"pd={spice(total['pd'], 'u')}", *first["rest"]]
    return " ".join(words)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extraction written by signoff extract")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{args.netlist}: no .subckt")
        merged = merge(lines, args.netlist)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write("* fingers merged by tools/merge_fingers.py\n" + "\n".join(merged) + "\n")
    before = sum(1 for line in lines if parse_device(line.strip(), "") is not None) if lines else 0
    after = sum(1 for line in merged if line[:1].upper() == "X" and len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    print(f"merge_fingers: {before} fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())

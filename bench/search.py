#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys

TARGET_V = 1.000  # the specification's rising trip
HELD_SEARCH_TEMP = 27.0
CODES = 32
MAX_EXTRA_CODES = 6

# TESTER TIMING
# From bench/settling.sp at ss, 0 C on the schematic (make settling). After trim_mode rises at
# vtest, releasing the hysteresis, the tap difference is within 0.1 mV of its final value after
# 47 ms, and its slowest time constant is 15 ms, so the wait is five time constants. A trip read
# starts from a 1 ms rise, whose slowest time constant is 12 ms, so its hold is 60 ms. After a
# decision the comparator's swing moves the tap difference by up to 0.3 mV through the input
# pair's gates, back within 0.02 mV in 5 ms, and decisions took 0.06 ms (1.2 ms at typical,
# where the last trial lay a small fraction of a step from vtest), so the clock is 5 ms. The
# 20 ms clock and 120 ms wait used before covered charge that strap edges left on the divider
# through casc, which the cascode buffer now keeps off it.
RISE_S = 1e-3
ENTRY_HOLD_S = 20e-3
WAIT_S = 80e-3
READ_HOLD_S = 60e-3
CLOCK_PERIOD_S = 5e-3
CLOCK_EDGE_S = 10e-9
CLOCK_EDGES = 5
STEP_S = 50e-6
RERUN_STEP_S = 5e-6
SETTLE_WINDOW_S = 20e-3

# TRIP READS
# Slow reads rise at 0.5 mV/ms after the hold. At 2 mV/ms after a shorter hold, single trip reads
# at ss and 27 C came out up to 5 mV late, by a different amount at each code (design notes, trim
# sweep readings). The search decides on held levels, so late reads move the best code away from
# the one it finds.
FINE_RATE_V_PER_S = 0.5
FINE_BELOW_V = 0.015
FINE_SPAN_V = 0.030
COARSE_START_V = 0.70
COARSE_SPAN_V = 0.60
COARSE_RAMP_S = 30e-3
LOCATED_BELOW_V = 0.045
LOCATED_SPAN_V = 0.055
STEP_GUESS_V = 0.008
MAX_ATTEMPTS = 4

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ABORT_PATTERNS = (
    r"timestep too small",
    r"simulation\(s\) aborted",
)
FATAL_PATTERNS = ABORT_PATTERNS + (
    r"\bfailed!",
    r"^error",
    r"fatal",
    r"can't open",
    r"could not",
    r"no such vector",
    r"unknown (?:subckt|model|device)",
)


# BLOCKS
# The deck instantiates hanto_analog. A block that $SIGNOFF_NETLIST lacks is included from
# netlist/, and so are the blocks below it; one that the netlist holds brings its own.
TOP_BLOCK = "hanto_analog"
BLOCK_FOLDER = "netlist"
KIT_PREFIXES = ("sg13_", "sg13g2_", "cap_cmim", "cap_rfcmim", "rsil", "rppd", "rhigh", "npn13g2")


class BenchError(Exception):
    pass


# ENVIRONMENT

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VTEST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(settings[name]):
            raise BenchError(f"{name} is not a file: {settings[name]}")
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VTEST"):
        settings[name] = parse_number(settings[name], name)
    return settings


def parse_number(text, what):
    if text is None or not re.fullmatch(NUMBER, text.strip()):
        raise BenchError(f"{what} is not a number: {text!r}")
    return float(text)


def parse_code(text, what):
    value = parse_number(text, what)
    if value != int(value) or not 0 <= value < CODES:
        raise BenchError(f"{what} is not a code: {text!r}")
    return int(value)


# BLOCKS

def subckt_names(path, seen=None):
    """Names of the subcircuits that a netlist defines, following its .include lines."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return set()
    seen.add(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read netlist {path}: {error.strerror}")
    names = set()
    open_name = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if len(words) < 2:
                raise BenchError(f"{where}: .subckt without a name")
            if open_name is not None:
                raise BenchError(f"{where}: .subckt {words[1]} inside {open_name}")
            name = words[1].lower()
            if name in names:
                raise BenchError(f"{where}: {name} is defined twice")
            open_name = name
            names.add(name)
        elif keyword == ".ends":
            if open_name is None:
                raise BenchError(f"{where}: .ends without .subckt")
            open_name = None
        elif keyword in (".include", ".inc"):
            if len(words) < 2:
                raise BenchError(f"{where}: .include without a file")
            target = words[1].strip("'\"")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            for name in subckt_names(target, seen):
                if name in names:
                    raise BenchError(f"{where}: {name} is defined twice")
                names.add(name)
    if open_name is not None:
        raise BenchError(f"{path}: .subckt {open_name} has no .ends")
    return names


def instantiated_blocks(path):
    """Subcircuit names of the X lines in a block file, in order."""
    statements = []
    with open(path) as handle:
        for line in handle:
            line = re.split(r"\s[$;]", line.rstrip("\n"), maxsplit=1)[0]
            if line.startswith("+") and statements:
                statements[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                statements.append(line)
    blocks = []
    for statement in statements:
        words = statement.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes:
            raise BenchError(f"{path}: instance without a subcircuit: {statement.strip()}")
        name = nodes[-1].lower()
        if name not in blocks:
            blocks.append(name)
    return blocks


def block_includes(netlist, root, top=TOP_BLOCK):
    """Files of the blocks under top that the netlist lacks, each after the blocks it uses."""
    present = subckt_names(netlist)
    files = []
    visiting = []

    def need(name):
        if name in present or name in visiting:
            return
        path = os.path.join(root, BLOCK_FOLDER, name + ".spice")
        if path in files:
            return
        if not os.path.isfile(path):
            raise BenchError(f"block {name} is neither in {netlist} nor in {BLOCK_FOLDER}/")
        if name not in subckt_names(path):
            raise BenchError(f"{path} does not define {name}")
        visiting.append(name)
        for child in instantiated_blocks(path):
            if not child.startswith(KIT_PREFIXES):
                need(child)
        visiting.pop()
        files.append(path)

    need(top)
    return files


# DECK

def seconds(value):
    return f"{value:.9g}"


def clock_edges(first_edge):
    return [first_edge + index * CLOCK_PERIOD_S for index in range(CLOCK_EDGES)]


def clock_pwl(first_edge):
    points = ["0 0"]
    high = "{clock_level*vtest}"
    for edge in clock_edges(first_edge):
        fall = edge + CLOCK_PERIOD_S / 2
        points += [f"{seconds(edge)} 0", f"{seconds(edge + CLOCK_EDGE_S)} {high}",
                   f"{seconds(fall)} {high}", f"{seconds(fall + CLOCK_EDGE_S)} 0"]
    return "\n+ ".join(points)


def decision_measures(first_edge):
    lines = ["let trial = 16*(v(te4) gt 0.5*v(vsto)) + 8*(v(te3) gt 0.5*v(vsto))"
             " + 4*(v(te2) gt 0.5*v(vsto)) + 2*(v(te1) gt 0.5*v(vsto)) + (v(te0) gt 0.5*v(vsto))"]
    for number, edge in enumerate(clock_edges(first_edge), start=1):
        before = seconds(edge - 1e-6)
        lines += [f"meas tran trial_{number} find trial at={before}",
                  f"meas tran above_{number} find v(above) at={before}",
                  f'echo "decision {number} trial $&trial_{number} above $&above_{number}"']
    return "\n".join(lines)


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise BenchError("deck template keeps unfilled fields: " + ", ".join(left))
    return text


def deck_text(template, root, settings, held, blocks):
    mode_time = RISE_S + ENTRY_HOLD_S
    first_edge = mode_time + WAIT_S
    last_edge = clock_edges(first_edge)[-1]
    search_stop = last_edge + CLOCK_PERIOD_S / 2
    search_temp = HELD_SEARCH_TEMP if held else settings["SIGNOFF_TEMP"]
    values = {
        "HEADER": settings["SIGNOFF_HEADER"],
        "NETLIST": settings["SIGNOFF_NETLIST"],
        "BLOCKS": "\n".join(f".include {path}" for path in blocks),
        "ROOT": root,
        "COSIM": os.path.join(root, "build", "logic", "trim_sar_cosim.so"),
        "RISE": seconds(RISE_S),
        "RAMP_START": seconds(RISE_S + READ_HOLD_S),
        "MODE_TIME": seconds(mode_time),
        "CLOCK_PWL": clock_pwl(first_edge),
        "HELD": 1 if held else 0,
        "TARGET": f"{TARGET_V:g}",
        "SEARCH_TEMP": f"{search_temp:g}",
        "ROW_TEMP": f"{settings['SIGNOFF_TEMP']:g}",
        "STEP": seconds(STEP_S),
        "RERUN_STEP": seconds(RERUN_STEP_S),
        "SEARCH_STOP": seconds(search_stop),
        "SEARCH_END": seconds(search_stop - 1e-6),
        "ENTRY_TIME": seconds(mode_time - 10e-6),
        "SETTLE_FROM": seconds(first_edge - SETTLE_WINDOW_S),
        "FIRST_EDGE_BEFORE": seconds(first_edge - 1e-6),
        "LAST_EDGE_BEFORE": seconds(last_edge - 1e-6),
        "DECISION_MEASURES": decision_measures(first_edge),
        "MAX_READS": 2 if held else 1 + MAX_EXTRA_CODES,
        "COARSE_START": f"{COARSE_START_V:g}",
        "COARSE_SPAN": f"{COARSE_SPAN_V:g}",
        "COARSE_RAMP": seconds(COARSE_RAMP_S),
        "FINE_BELOW": f"{FINE_BELOW_V:g}",
        "FINE_SPAN": f"{FINE_SPAN_V:g}",
        "FINE_RATE": f"{FINE_RATE_V_PER_S:g}",
        "LOCATED_BELOW": f"{LOCATED_BELOW_V:g}",
        "LOCATED_SPAN": f"{LOCATED_SPAN_V:g}",
        "MAX_ATTEMPTS": MAX_ATTEMPTS,
        "STEP_GUESS": f"{STEP_GUESS_V:g}",
    }
    return fill(template, values)


# LOG

def check_log(text):
    """Fails on any simulator error but an aborted read attempt that the deck reran; returns
    the number of reruns."""
    lines = text.splitlines()
    reruns = sum(1 for line in lines if line.startswith("attempt aborted "))
    aborts = {pattern: 0 for pattern in ABORT_PATTERNS}
    for line in lines:
        for pattern in FATAL_PATTERNS:
            if re.search(pattern, line.strip(), re.IGNORECASE):
                if pattern not in aborts:
                    raise BenchError(f"ngspice: {line.strip()}")
                aborts[pattern] += 1
                if aborts[pattern] > reruns:
                    raise BenchError(f"ngspice: {line.strip()}")
    if any(line.startswith("rerun aborted ") for line in lines):
        raise BenchError("a read attempt stopped again when rerun with the step limited")
    return reruns


def fields(line, keys):
    words = line.split()
    found = {}
    for index, word in enumerate(words[:-1]):
        if word in keys and word not in found:
            found[word] = words[index + 1]
    missing = [key for key in keys if key not in found]
    if missing:
        raise BenchError(f"result line lacks {', '.join(missing)}: {line.strip()}")
    return found


def parse_search(text):
    lines = [line for line in text.splitlines() if line.startswith("search code ")]
    if len(lines) != 1:
        raise BenchError(f"expected one search result line, found {len(lines)}")
    values = fields(lines[0], ("code", "done", "entry", "tap", "drift"))
    flag = {"0": 0, "1": 1}
    if values["done"] not in flag or values["entry"] not in flag:
        raise BenchError(f"garbled search flags: {lines[0].strip()}")
    return {
        "code": parse_code(values["code"], "search code"),
        "done": flag[values["done"]],
        "entry": flag[values["entry"]],
        "tap": parse_number(values["tap"], "tap difference"),
        "drift": parse_number(values["drift"], "tap drift"),
    }


def parse_reads(text):
    reads = []
    for line in text.splitlines():
        if line.startswith("read failed"):
            raise BenchError(f"trip not found: {line.strip()}")
        if not line.startswith("read code "):
            continue
        values = fields(line, ("code", "trip", "temp"))
        reads.append((parse_code(values["code"], "read code"),
                      parse_number(values["trip"], "rising trip"),
                      parse_number(values["temp"], "read temperature")))
    if not reads:
        raise BenchError("no rising trip was read")
    return reads


def analysis_temperatures(text):
    """The circuit temperature of each search or read, from the analysis line before it."""
    temperatures = []
    current = None
    for line in text.splitlines():
        match = re.match(r"\s*Doing analysis at TEMP\s*=\s*(" + NUMBER + ")", line)
        if match:
            current = float(match.group(1))
        elif line.startswith(("search code ", "read code ")):
            if current is None:
                raise BenchError(f"no analysis temperature before: {line.strip()}")
            temperatures.append(current)
            current = None
    return temperatures


# FIGURES

def nearest_code(reads, target=TARGET_V):
    """The code whose rising trip is nearest the target, the lower code on a tie."""
    if not reads:
        raise BenchError("no trips to choose from")
    code, _ = min(reads, key=lambda pair: (abs(pair[1] - target), pair[0]))
    return code


def brackets(reads, target=TARGET_V):
    """True when the reads hold adjacent codes whose trips lie on either side of the target, or
    an end code whose trip lies beyond it, which makes that end the nearest code."""
    trips = dict(reads)
    if len(trips) != len(reads):
        raise BenchError("a code was read twice")
    if trips.get(0, -1.0) >= target or trips.get(31, target) < target:
        return True
    for code, trip in trips.items():
        above = trips.get(code + 1)
        if above is not None and trip < target <= above:
            return True
    return False


def settle_drift_uv(tap, drift, node_v):
    """Drift of the tap difference over the last part of the wait, referred to the node."""
    if tap <= 0:
        raise BenchError(f"tap difference is not positive: {tap}")
    return round(abs(drift) / tap * node_v * 1e6, 1)


def search_figures(search, reads, temperature):
    if any(read_temp != temperature for _, _, read_temp in reads):
        raise BenchError("a read ran away from the row's temperature")
    if reads[0][0] != search["code"]:
        raise BenchError("the first read is not at the search result")
    pairs = [(code, trip) for code, trip, _ in reads]
    if not brackets(pairs):
        raise BenchError("the swept rising trips do not bracket the target: "
                         + ", ".join(f"{code}: {trip:.5f} V" for code, trip in pairs))
    best = nearest_code(pairs)
    return [
        ("code", search["code"]),
        ("best_code", best),
        ("code_error", abs(search["code"] - best)),
        ("rise_trip_v", reads[0][1]),
        ("done", search["done"]),
    ]


def held_figures(search, reads, temperature):
    if len(reads) != 2:
        raise BenchError(f"expected two reads in held mode, found {len(reads)}")
    (trim_code, trim_trip, trim_temp), (held_code, held_trip, held_temp) = reads
    if trim_code != search["code"] or held_code != search["code"]:
        raise BenchError("a held read is not at the search result")
    if trim_temp != HELD_SEARCH_TEMP or held_temp != temperature:
        raise BenchError("held reads ran at the wrong temperatures")
    return [
        ("code", search["code"]),
        ("trim_rise_trip_v", trim_trip),
        ("rise_trip_v", held_trip),
        ("done", search["done"]),
    ]


def expected_temperatures(reads, temperature, held):
    """Temperatures of the search and of each read, in the order the deck runs them."""
    if held:
        return [HELD_SEARCH_TEMP, HELD_SEARCH_TEMP, temperature]
    return [temperature] * (1 + len(reads))


def figures_from_log(text, temperature, held, node_v):
    reruns = check_log(text)
    if "reads finished" not in text:
        raise BenchError("the deck stopped before its reads finished")
    search = parse_search(text)
    reads = parse_reads(text)
    ran = analysis_temperatures(text)
    expected = expected_temperatures(reads, temperature, held)
    if ran != expected:
        raise BenchError(f"analyses ran at {ran} C, expected {expected} C")

    make = held_figures if held else search_figures
    figures = make(search, reads, temperature)
    figures += [
        ("entry_enable", search["entry"]),
        ("settle_drift_uv", settle_drift_uv(search["tap"], search["drift"], node_v)),
        ("reruns", reruns),
        ("wait_ms", WAIT_S * 1e3),
        ("clock_period_ms", CLOCK_PERIOD_S * 1e3),
    ]
    return figures


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


# RUN

def main(argv=None):
    parser = argparse.ArgumentParser(description="HANTO trim search with the SAR in d_cosim")
    parser.add_argument("--held", action="store_true",
                        help="search at 27 C, then read the rising trip at SIGNOFF_TEMP")
    options = parser.parse_args(argv)

    try:
        settings = environment()
        root = os.getcwd()
        cosim = os.path.join(root, "build", "logic", "trim_sar_cosim.so")
        if not os.path.isfile(cosim):
            raise BenchError(f"{cosim} is missing: run make logic-cosim")
        template_path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "search.sp")
        with open(template_path) as handle:
            template = handle.read()

        blocks = block_includes(settings["SIGNOFF_NETLIST"], root)
        workdir = settings["SIGNOFF_DIR"]
        os.makedirs(workdir, exist_ok=True)
        shutil.copy(os.path.join(root, "tests", "cases", ".spiceinit"), os.path.join(workdir, ".spiceinit"))
        deck = os.path.join(workdir, "search.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text(template, root, settings, options.held, blocks))

        result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=workdir, capture_output=True, text=True)
        text = result.stdout + result.stderr
        with open(os.path.join(workdir, "search.log"), "w") as handle:
            handle.write(text)
        check_log(text)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode}")
        figures = figures_from_log(text, settings["SIGNOFF_TEMP"], options.held, settings["SIGNOFF_VTEST"])
    except BenchError as error:
        print(f"search: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())

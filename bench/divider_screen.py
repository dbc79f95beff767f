#!/usr/bin/env python3
"""Screen of three-kind divider stacks from single-device curves."""
import argparse
import itertools
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICEINIT = os.path.join(ROOT, "tests", "cases", ".spiceinit")
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
PROCESSES = ("ss", "tt", "ff")
TEMPERATURES = (0, 27, 70)
CORNER_TEMP = {"ss": 0, "tt": 27, "ff": 70}
FINGER_WIDTHS = (0.15, 0.3, 0.5, 1.0, 2.0)
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0)
FINGERS = 4
STEP = 0.025  # natural-log step of the current grid
TARGET_V = 1.000

# LIMITS OF THE SCREEN
# The drift and spread margins of the divider's requirements, the hysteresis aim and the current
# at ss, 0 C. The headroom is the node's height above tap_hi with the units split evenly.
HELD_MARGIN_V = 0.045
SPREAD_V = 0.080
HYSTERESIS_V = (0.080, 0.120)
HEADROOM_V = 0.40
STACK_CURRENT_A = 50e-12


def run(deck_text, name, workdir):
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as deck:
        deck.write(deck_text)
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed on {name}, see {path}")
    return result.stdout


# DEVICE CURVES
# Diode-connected sg13_lv PMOS with the body on the source, one DC sweep per process and
# temperature, currents kept per finger.
def device_curves(workdir):
    kinds = list(itertools.product(FINGER_WIDTHS, LENGTHS))
    curves = {}
    for process in PROCESSES:
        lines = [f"single units at {process}", f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
                 ".option gmin=1e-15 abstol=1e-16 reltol=1e-5", "VS s 0 0"]
        for index, (finger, length) in enumerate(kinds):
            width = finger * FINGERS
            area = 0.34 * width
            lines.append(f"V{index} s s{index} 0")
            lines.append(f"XM{index} 0 0 s{index} s{index} sg13_lv_pmos w={width:g}u l={length:g}u ng={FINGERS} "
                         f"as={area:.3g}p ad={area:.3g}p ps={2 * width + 0.68 * FINGERS:.3g}u pd={2 * width + 0.68 * FINGERS:.3g}u")
        lines.append(".control")
        for temp in TEMPERATURES:
            lines += [f"option temp={temp}", "dc VS 0 0.6 0.5m",
                      f"wrdata {process}_{temp}.dat " + " ".join(f"i(V{index})" for index in range(len(kinds)))]
        lines += [".endc", ".end"]
        run("\n".join(lines) + "\n", f"units_{process}", workdir)
        for temp in TEMPERATURES:
            data = np.loadtxt(os.path.join(workdir, f"{process}_{temp}.dat"))
            for index, kind in enumerate(kinds):
                curves[process, temp, kind] = (data[:, 0], data[:, 2 * index + 1] / FINGERS)
    return kinds, curves


# PAIR OFFSET
# The pair with the reference and the trim array at code 16, driven by ideal taps that part
# slowly; the offset is the mean of the rising and falling difference at which cmp switches.
def pair_offsets(workdir):
    offsets = {}
    for process in PROCESSES:
        lines = [f"pair offset at {process}",
                 f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".lib {MODELS}/cornerMOShv.lib mos_{process}",
                 f".lib {MODELS}/cornerCAP.lib cap_typ",
                 ".option gmin=1e-15 abstol=1e-15 chgtol=1e-18 method=gear reltol=1e-4"]
        lines += [f".include {ROOT}/netlist/{block}.spice" for block in ("bias", "pair", "trim_array")]
        lines += ["VDD vsto 0 1.0", "VLO tap_lo 0 0.45", "VD d 0 PWL(0 0.06 20m 0.06 120m 0.18 220m 0.06)",
                  "EHI tap_hi tap_lo d 0 1", "ECA casc tap_hi vsto 0 0.15", "XBIAS vsto 0 nbias pbias bias",
                  "XPAIR vsto 0 tap_hi tap_lo casc nbias sa sb cmp pair",
                  "XTRIM vsto 0 pbias sa sb vsto 0 0 0 0 0 trim_array", "CC cmp 0 5f", ".control"]
        for temp in TEMPERATURES:
            lines += [f"option temp={temp}", "tran 50u 220m 0 50u",
                      "meas tran up find v(d) when v(cmp)=0.5 fall=1", "meas tran down find v(d) when v(cmp)=0.5 rise=1",
                      f"echo offset {temp} $&up $&down"]
        lines += [".endc", ".end"]
        text = run("\n".join(lines) + "\n", f"offset_{process}", workdir)
        for temp, up, down in re.findall(r"^offset (\d+) (\S+) (\S+)$", text, re.M):
            offsets[process, int(temp)] = (float(up) + float(down)) / 2
        if len([key for key in offsets if key[0] == process]) != len(TEMPERATURES):
            raise RuntimeError(f"no pair offset read at {process}")
    return offsets


# STACK
# One current flows through every unit. The trip is the node voltage at which the tap unit's Vsg
# equals the pair's offset, so it is the sum of the units' Vsg at that current.
class Stack:
    def __init__(self, kinds, curves, offsets):
        self.offsets = offsets
        self.log_current = np.arange(np.log(1e-16), np.log(3e-7), STEP)
        self.index = np.arange(self.log_current.size, dtype=float)
        self.table = {}
        for kind in kinds:
            for process in PROCESSES:
                for temp in TEMPERATURES:
                    volts, current = curves[process, temp, kind]
                    keep = (volts > 0.004) & (current > 0)
                    self.table[process, temp, kind] = np.interp(self.log_current, np.log(current[keep]), volts[keep],
                                                                left=np.nan, right=np.nan)

    def vsg(self, process, temp, kind, position):
        row = self.table[process, temp, kind]
        position = np.asarray(position, float)
        bad = ~np.isfinite(position) | (position < 0) | (position > row.size - 2)
        clean = np.where(bad, 0, position)
        low = np.floor(clean).astype(int)
        fraction = clean - low
        return np.where(bad, np.nan, row[low] * (1 - fraction) + row[low + 1] * fraction)

    def trip(self, candidate, process, temp, difference):
        """Node voltage, tap-current index and the section's Vsg at a tap difference."""
        tap, wide, narrow, n_wide, n_narrow, shift_wide, shift_narrow = candidate
        row = self.table[process, temp, tap]
        keep = ~np.isnan(row)
        position = np.interp(difference, row[keep], self.index[keep], left=np.nan, right=np.nan)
        position = position + np.zeros_like(shift_wide, dtype=float)
        v_wide = self.vsg(process, temp, wide, position - shift_wide)
        v_narrow = self.vsg(process, temp, narrow, position - shift_narrow)
        return difference + n_wide * v_wide + n_narrow * v_narrow, position, v_wide + v_narrow, (n_wide * v_wide + n_narrow * v_narrow) / 2

    def evaluate(self, candidate):
        """Figures of a candidate over arrays of finger ratios (shift = ln(ratio)/STEP)."""
        scales = np.linspace(0.6, 1.8, 61)
        figures = {}
        for process in PROCESSES:
            # Trim at 27 C: the offset scales as nUT ln(27 M), so a code scales it at every temperature.
            nodes = np.stack([self.trip(candidate, process, 27, scale * self.offsets[process, 27])[0] for scale in scales])
            above = nodes > TARGET_V
            index = np.clip(np.argmax(above, axis=0), 1, scales.size - 1)
            valid = above.any(axis=0) & (np.argmax(above, axis=0) > 0)
            high = np.take_along_axis(nodes, index[None], 0)[0]
            low = np.take_along_axis(nodes, (index - 1)[None], 0)[0]
            scale = np.where(valid, scales[index - 1] + (TARGET_V - low) / (high - low) * (scales[1] - scales[0]), np.nan)
            figures[process, "code16"] = self.trip(candidate, process, 27, self.offsets[process, 27])[0]
            for temp in TEMPERATURES:
                difference = scale * self.offsets[process, temp]
                node, position, section, headroom = self.trip(candidate, process, temp, difference)
                nudged = self.trip(candidate, process, temp, 1.01 * difference)[0]
                slope = 0.01 * difference / (nudged - node)
                figures[process, temp] = dict(node=node, position=position, section=section, headroom=headroom,
                                              slope=slope, offset=difference - slope * node)
        return figures


def screen(stack, kinds, counts):
    taps = [kind for kind in kinds if kind[0] <= 0.3 and kind[1] <= 1.0]
    wides = [kind for kind in kinds if kind[0] >= 0.5 and kind[1] >= 0.35]
    narrows = [kind for kind in kinds if kind[0] <= 0.5 and kind[1] <= 0.25]
    shifts = np.arange(-120, 260, 5, dtype=float)
    shift_wide, shift_narrow = np.meshgrid(shifts, shifts, indexing="ij")
    found = []
    for tap, wide, narrow, n_wide, n_narrow in itertools.product(taps, wides, narrows, counts, counts):
        if narrow == tap:
            continue
        with np.errstate(all="ignore"):
            figures = stack.evaluate((tap, wide, narrow, n_wide, n_narrow, shift_wide, shift_narrow))
            held = np.max([np.abs(figures[p, t]["node"] - TARGET_V) for p in PROCESSES for t in (0, 70)], axis=0)
            spread = np.max([np.abs(figures[p, "code16"] - TARGET_V) for p in PROCESSES], axis=0)
            offset = np.min([figures[p, 0]["offset"] for p in PROCESSES], axis=0)
            sections = np.array([figures[p, CORNER_TEMP[p]]["section"] for p in PROCESSES])
            headroom = figures["ss", 0]["headroom"]
            good = ((held < HELD_MARGIN_V) & (spread < SPREAD_V) & (offset >= 0) & (headroom > HEADROOM_V)
                    & np.all((sections > HYSTERESIS_V[0]) & (sections < HYSTERESIS_V[1]), axis=0))
        for place in zip(*np.nonzero(good)):
            # Tap fingers for the current at ss, 0 C; the other kinds follow their ratios.
            per_finger = np.exp(stack.log_current[0] + STEP * figures["ss", 0]["position"][place])
            tap_fingers = STACK_CURRENT_A / per_finger
            ratio_wide = np.exp(STEP * shift_wide[place])
            ratio_narrow = np.exp(STEP * shift_narrow[place])
            found.append(dict(
                tap=tap, wide=wide, narrow=narrow, n_wide=n_wide, n_narrow=n_narrow,
                tap_fingers=tap_fingers, wide_fingers=tap_fingers * ratio_wide, narrow_fingers=tap_fingers * ratio_narrow,
                held_mv=1000 * held[place], spread_mv=1000 * spread[place], offset_mv=1000 * offset[place],
                hysteresis_mv=[1000 * value for value in sections[(slice(None),) + place]],
                slope_27c=[figures[p, 27]["slope"][place] for p in PROCESSES],
                current_tt_na=1e9 * tap_fingers * np.exp(stack.log_current[0] + STEP * figures["tt", 27]["position"][place]),
                fingers=tap_fingers * (1 + n_wide * ratio_wide + n_narrow * ratio_narrow)))
    return found


def main():
    parser = argparse.ArgumentParser(description="Screen three-kind divider stacks from single-device curves.")
    parser.add_argument("--counts", default="7,8,9,10", help="unit counts of the wide and narrow kinds to try")
    parser.add_argument("--show", type=int, default=20, help="how many candidates to print")
    parser.add_argument("--keep", help="folder for the decks and curves (kept)")
    args = parser.parse_args()
    workdir = args.keep or tempfile.mkdtemp(prefix="divider_screen_")
    os.makedirs(workdir, exist_ok=True)
    with open(SPICEINIT) as source, open(os.path.join(workdir, ".spiceinit"), "w") as target:
        target.write(source.read())
    kinds, curves = device_curves(workdir)
    offsets = pair_offsets(workdir)
    found = screen(Stack(kinds, curves, offsets), kinds, [int(count) for count in args.counts.split(",")])
    if not found:
        print("no candidate met the screen")
        return 1
    # Fewest fingers first, since every finger is a device of the extracted netlist; steps that
    # move least with process next.
    found.sort(key=lambda item: item["fingers"] * (max(item["slope_27c"]) / min(item["slope_27c"])) ** 8)
    for item in found[:args.show]:
        print(f"tap {item['tap']} x{item['tap_fingers']:.0f}, wide {item['wide']} {item['n_wide']} units x{item['wide_fingers']:.0f}, "
              f"narrow {item['narrow']} {item['n_narrow']} units x{item['narrow_fingers']:.0f}: "
              f"held {item['held_mv']:.1f} mV, spread {item['spread_mv']:.1f} mV, b {item['offset_mv']:.1f} mV, "
              f"hysteresis {'/'.join(f'{value:.0f}' for value in item['hysteresis_mv'])} mV, "
              f"slope {'/'.join(f'{value:.4f}' for value in item['slope_27c'])}, {item['current_tt_na']:.2f} nA at tt, "
              f"{item['fingers']:.0f} fingers")
    print(f"{len(found)} candidates met the screen")
    return 0


if __name__ == "__main__":
    sys.exit(main())

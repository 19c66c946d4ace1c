import argparse
import math
import os
import re
import sys
import tomllib

import numpy as np

from edges import rising_crossings
from plots import BAND_MHZ, plt, read_figure, save
from runlog import InputError, fail, read_points, read_table, run_folder

REACH_MHZ = (2000.0, 3000.0)
JUDGED_EDGES = 21        # rising output crossings judged per run, as in the deck
SLIP_CYCLES = 0.1        # largest offset of an output edge from the two-cycle grid
MIN_SWING_V = 0.3        # differential output, peak to peak
AGREE_PCT = 1.0          # deck's and script's self-oscillation frequency
FIELDS = ("mhz", "pass_mv", "fail_mv", "divides")
CORNER_FILES = ("signoff/belcross.limits.toml", "signoff/crossing_corners.toml")
CORNER_COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


# MEASURES

def check_wave(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 4:
        raise InputError("waveform too short or ragged")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise InputError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise InputError("waveform time does not rise")
    return time, signal


def divides_by_two(time, output, frequency_hz):
    """Whether the differential output follows the input at exactly half its frequency."""
    time, output = check_wave(time, output)
    if frequency_hz <= 0:
        raise InputError("input frequency must be positive")
    if np.ptp(output) < MIN_SWING_V:
        return False
    edges = rising_crossings(time, output, 0.0)
    if edges.size < JUDGED_EDGES:
        return False
    cycles = (edges[:JUDGED_EDGES] - edges[0]) * frequency_hz
    grid = 2.0 * np.arange(JUDGED_EDGES)
    return bool(np.all(np.abs(cycles - grid) <= SLIP_CYCLES))


def oscillation_hz(time, output):
    """Frequency of a free-running differential output, from its rising zero crossings."""
    time, output = check_wave(time, output)
    if np.ptp(output) < MIN_SWING_V:
        raise InputError("the output does not oscillate without input")
    edges = rising_crossings(time, output, 0.0)
    if edges.size < 5:
        raise InputError("fewer than five output cycles without input")
    periods = np.diff(edges)
    if periods.max() > 1.05 * periods.min():
        raise InputError("the output without input is not a steady oscillation")
    return (edges.size - 1) / (edges[-1] - edges[0])


def minimum(mhz, sens_mv, divides):
    """Lowest sensitivity among the points that divide, and its frequency."""
    found = [(value, frequency) for frequency, value, good in zip(mhz, sens_mv, divides) if good]
    if not found:
        raise InputError("no frequency divides by two")
    value, frequency = min(found)
    return frequency, value


def reach_worst(mhz, sens_mv, divides, low=REACH_MHZ[0], high=REACH_MHZ[1]):
    """Highest sensitivity from low to high MHz; infinite where a point never divides."""
    inside = [(value if good else math.inf, frequency)
              for frequency, value, good in zip(mhz, sens_mv, divides) if low <= frequency <= high]
    if not inside:
        raise InputError(f"no point from {low:.0f} to {high:.0f} MHz")
    value, frequency = max(inside)
    return frequency, value


# RUN FOLDERS

def corner_name(header, files=CORNER_FILES):
    """The corner whose conditions the run deck's first line states, or those conditions."""
    match = re.match(r"\*\s*run at (\w+), ([-+\d.]+) V, ([-+\d.]+) C(?:, res (\w+), cap (\w+))?\s*$", header)
    if not match:
        raise InputError(f"the run deck's first line does not state its corner: {header.strip()}")
    process, vdd, temp, res, cap = match.groups()
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for name in files:
        try:
            with open(os.path.join(root, name), "rb") as handle:
                corners = tomllib.load(handle).get("corner", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise InputError(f"cannot read the corners in {name}: {error}")
        for corner in corners:
            if (corner.get("process"), corner.get("res"), corner.get("cap")) == (process, res, cap) \
                    and math.isclose(corner.get("vdd", math.nan), float(vdd)) \
                    and math.isclose(corner.get("temp", math.nan), float(temp)):
                return corner["name"]
    return header.strip().removeprefix("*").strip().removeprefix("run at ")


def run_labels(folder):
    """Corner from the run deck's first line, and whether the divider came from its layout."""
    deck = os.path.join(folder, "run.sp")
    cells = os.path.join(folder, "cells.spice")
    try:
        first = open(deck).readline()
        netlist = open(cells).read()
    except OSError as error:
        raise InputError(f"cannot read the run's deck or cells in {folder}: {error}")
    if not re.search(r"^\.subckt\s+cml_divider_first\b", netlist, re.M):
        raise InputError(f"{cells} holds no cml_divider_first")
    extracted = re.search(r"^\*\s*cml_divider_first, extracted\b", netlist, re.M)
    return corner_name(first), "extracted" if extracted else "schematic"


def judge_file(folder, kind, mhz):
    path = os.path.join(folder, f"{kind}_{mhz:.0f}.dat")
    if not os.path.isfile(path):
        raise InputError(f"no {kind} waveform at {mhz:.0f} MHz in {folder}")
    _, data = read_table(path, 3)
    return divides_by_two(data[:, 0], data[:, 2], mhz * 1e6)


def read_run(folder):
    corner, view = run_labels(folder)
    log = os.path.join(folder, "run.log")
    rows = read_points(log, FIELDS)
    mhz = np.array([float(row["mhz"]) for row in rows])
    passed = np.array([float(row["pass_mv"]) for row in rows])
    failed = np.array([float(row["fail_mv"]) for row in rows])
    divides = np.array([row["divides"] == "1" for row in rows])
    if any(row["divides"] not in ("0", "1") for row in rows):
        raise InputError(f"divides is neither 0 nor 1 in {log}")
    if np.any(np.diff(mhz) <= 0):
        raise InputError(f"frequencies in {log} do not rise")

    # The deck bisects on its own measures; every bracket is judged again here.
    for frequency, good, low in zip(mhz, divides, failed):
        if good and not judge_file(folder, "pass", frequency):
            raise InputError(f"{folder}: the smallest passing run at {frequency:.0f} MHz does not divide by two")
        if low > 0 and judge_file(folder, "fail", frequency):
            raise InputError(f"{folder}: the largest failing run at {frequency:.0f} MHz divides by two")

    _, data = read_table(os.path.join(folder, "self_osc.dat"), 2)
    self_osc_mhz = oscillation_hz(data[:, 0], data[:, 1]) / 1e6
    printed = read_figure(log, "self_osc_mhz")
    if abs(printed - self_osc_mhz) > AGREE_PCT / 100 * self_osc_mhz:
        raise InputError(f"{folder}: self-oscillation {self_osc_mhz:.0f} MHz against {printed:.0f} MHz in the log")
    if mhz.max() <= 2 * self_osc_mhz:
        raise InputError(f"{folder}: the sweep stops at {mhz.max():.0f} MHz, below twice the self-oscillation")
    return {"folder": folder, "corner": corner, "view": view, "mhz": mhz, "sens_mv": passed,
            "divides": divides, "self_osc_mhz": self_osc_mhz}


# PLOT

def plot_runs(runs, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.axvspan(REACH_MHZ[0] / 1e3, REACH_MHZ[1] / 1e3, color="0.93", zorder=0, label="2.0 to 3.0 GHz")
    axes.axvspan(BAND_MHZ[0] / 1e3, BAND_MHZ[1] / 1e3, color="0.75", zorder=0, label="2.45 to 2.55 GHz")
    top = max(run["sens_mv"].max() for run in runs) * 1.5
    missing = 0
    for run in runs:
        colour = CORNER_COLOURS.get(run["corner"], "0.3")
        style = "-" if run["view"] == "schematic" else "--"
        good = run["divides"]
        axes.plot(run["mhz"][good] / 1e3, run["sens_mv"][good], style, marker="o", markersize=2.5,
                  color=colour, linewidth=1, label=f"{run['corner']}, {run['view']}")
        if np.any(~good):
            # Stagger the misses of each run so that one corner's do not hide another's.
            level = top * 1.25 ** missing
            axes.plot(run["mhz"][~good] / 1e3, np.full(np.count_nonzero(~good), level), "x", color=colour)
            missing += 1
        axes.axvline(2 * run["self_osc_mhz"] / 1e3, color=colour, linestyle=":", linewidth=0.8)
    axes.plot([], [], ":", color="0.4", linewidth=0.8, label="twice the self-oscillation")
    if any(np.any(~run["divides"]) for run in runs):
        axes.plot([], [], "x", color="0.4", label="no division up to 1.6 V")
    axes.set_yscale("log")
    axes.set_xlabel("Input frequency (GHz)")
    axes.set_ylabel("Smallest input (mV pp, differential)")
    axes.set_title("cml_divider_first loaded by cml_divider_second, smallest input divided by two", fontsize=10)
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=7, loc="lower left")
    save(figure, path)


# MAIN

def report(run, prefix=""):
    low_mhz, low_mv = minimum(run["mhz"], run["sens_mv"], run["divides"])
    worst_mhz, worst_mv = reach_worst(run["mhz"], run["sens_mv"], run["divides"])
    print(f"{prefix}self_osc_mhz = {run['self_osc_mhz']:.1f}")
    print(f"{prefix}sens_min_mv = {low_mv:.2f}")
    print(f"{prefix}sens_min_mhz = {low_mhz:.0f}")
    if math.isinf(worst_mv):
        print(f"{prefix}no division by two up to 1.6 V at {worst_mhz:.0f} MHz")
    else:
        print(f"{prefix}sens_reach_mv = {worst_mv:.2f}")
        print(f"{prefix}sens_reach_mhz = {worst_mhz:.0f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="*", help="run folders; the bench's own when none is given")
    parser.add_argument("--plot", help="PNG to draw")
    args = parser.parse_args()
    folders = args.folders or [run_folder()]
    try:
        runs = [read_run(folder) for folder in folders]
        plotted = []
        for run in runs:
            same = [other for other in plotted if (other["corner"], other["view"]) == (run["corner"], run["view"])]
            if same:
                print(f"{run['folder']}: {run['corner']} {run['view']} again, as in {same[0]['folder']}; plotted once")
            else:
                plotted.append(run)
        for run in runs:
            if len(runs) > 1:
                print(f"{run['corner']}, {run['view']} ({run['folder']}):")
            report(run, "  " if len(runs) > 1 else "")
        if args.plot:
            plot_runs(plotted, args.plot)
    except InputError as error:
        fail(str(error))


if __name__ == "__main__":
    sys.exit(main())

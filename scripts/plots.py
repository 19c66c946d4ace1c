import argparse
import io
import math
import os
import re
import sys
import tomllib

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

from linefit import line_error_pct
from runlog import NUMBER, InputError, fail, read_points, read_table

CODES = ("00", "01", "10", "11")
BAND_MHZ = (2450.0, 2550.0)
OFFSET_HZ = 1e6
CODE_COLOURS = {"00": "tab:blue", "01": "tab:orange", "10": "tab:green", "11": "tab:red"}
CORNER_STYLES = ["--", ":", "-."]


# RUN FOLDERS

def corner_names(limits):
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read the corners from {limits}: {error}")
    names = [corner.get("name") for corner in table.get("corner", [])]
    if not names or None in names or "tt" not in names:
        raise InputError(f"{limits} lists no corners, or no tt corner")
    return names


def run_file(runs, bench, corner, name):
    """The file from the first of the run roots that holds this bench's run at this corner."""
    roots = [runs] if isinstance(runs, str) else list(runs)
    for root in roots:
        folder = os.path.join(root, bench, corner)
        if os.path.isdir(folder):
            path = os.path.join(folder, name)
            if not os.path.isfile(path):
                raise InputError(f"no {name} in {folder}")
            return path
    raise InputError(f"no run folder {bench}/{corner} under {', '.join(roots)}")


# READERS

def read_figure(path, name):
    """The one value printed as `name = number`."""
    try:
        text = open(path).read()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}")
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not values:
        raise InputError(f"{path} prints no {name}")
    if len(values) > 1:
        raise InputError(f"{path} prints {name} {len(values)} times")
    if not re.fullmatch(NUMBER, values[0]):
        raise InputError(f"{name} in {path} is not a number: {values[0]}")
    return float(values[0])


def read_supply(deck):
    """The supply that signoff set in a run deck (`.param vdd=...`)."""
    try:
        text = open(deck).read()
    except OSError as error:
        raise InputError(f"cannot read {deck}: {error}")
    match = re.search(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text, re.M | re.I)
    if not match:
        raise InputError(f"{deck} sets no vdd")
    return float(match.group(1))


def read_curves(path):
    """Vtune and carrier in MHz for each band code, in rising Vtune."""
    curves = {}
    for point in read_points(path, ["code", "vtune", "f_mhz"]):
        curves.setdefault(point["code"], []).append((float(point["vtune"]), float(point["f_mhz"])))
    missing = [code for code in CODES if code not in curves]
    if missing:
        raise InputError(f"{path} has no points for code {', '.join(missing)}")
    result = {}
    for code in CODES:
        points = sorted(curves[code])
        vtune = np.array([v for v, _ in points])
        if vtune.size < 2 or np.unique(vtune).size != vtune.size:
            raise InputError(f"code {code} in {path} needs two or more distinct Vtune points")
        result[code] = (vtune, np.array([f for _, f in points]))
    return result


def read_detector(path):
    points = read_points(path, ["amp_vpp", "det_v"])
    amplitude = np.array([float(p["amp_vpp"]) for p in points])
    output = np.array([float(p["det_v"]) for p in points])
    order = np.argsort(amplitude)
    return amplitude[order], output[order]


def read_lines(path):
    try:
        return open(path).read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}")


SOURCE_LINE = re.compile(rf"^\s+(fast|slow)\s+(.+?)\s+({NUMBER}) dBc/Hz\s*$")
CARRIER_LINE = re.compile(rf"^carrier at code \d+, Vtune ({NUMBER}) V: ({NUMBER}) MHz\s*$")
BLOCK_LINE = re.compile(rf"^Vtune ({NUMBER}) V: slow ({NUMBER}), total ({NUMBER}) dBc/Hz\s*$")


def read_breakdown(path):
    """The phase-noise estimate's sources at the Vtune point that sets pn_1mhz_dbc."""
    lines = read_lines(path)
    fast, blocks, sweep = [], {}, {}
    fast_total = None
    fast_vtune = None
    worst = None
    vtune = None
    for line in lines:
        carrier = CARRIER_LINE.match(line)
        if carrier:
            fast_vtune = float(carrier.group(1))
            continue
        if line.startswith("tuning sweep at code 01:"):
            words = line.split(":", 1)[1].split()
            if len(words) % 2:
                raise InputError(f"unpaired tuning sweep in {path}")
            for setting, frequency in zip(words[0::2], words[1::2]):
                if not (setting.endswith("V") and re.fullmatch(NUMBER, setting[:-1])
                        and re.fullmatch(NUMBER, frequency)):
                    raise InputError(f"garbled tuning sweep in {path}: {line}")
                sweep[float(setting[:-1])] = float(frequency)
            continue
        block = BLOCK_LINE.match(line)
        if block:
            vtune = float(block.group(1))
            blocks[vtune] = {"slow": float(block.group(2)), "total": float(block.group(3)),
                             "sources": [], "printed": None}
            continue
        if line.startswith("pn_vtune_dbc"):
            if vtune is None:
                raise InputError(f"pn_vtune_dbc before any Vtune block in {path}")
            blocks[vtune]["printed"] = figure_value(line, path)
            continue
        if line.startswith("pn_1mhz_dbc"):
            worst = figure_value(line, path)
            continue
        if re.match(r"^\s+(fast|slow)\s", line):
            source = SOURCE_LINE.match(line)
            if not source:
                raise InputError(f"garbled source line in {path}: {line.strip()}")
            kind, label, value = source.group(1), source.group(2), float(source.group(3))
            label = re.split(r"\s+K\s", label)[0].strip()
            if kind == "fast" and label == "total":
                fast_total = value
            elif kind == "fast":
                fast.append((label, value))
            elif vtune is None:
                raise InputError(f"slow source before any Vtune block in {path}")
            else:
                blocks[vtune]["sources"].append((label, value))
    if worst is None:
        raise InputError(f"{path} prints no pn_1mhz_dbc")
    if fast_vtune is None:
        raise InputError(f"{path} gives no Vtune for its fast part")
    if not fast or fast_total is None:
        raise InputError(f"{path} has no fast sources or no fast total")
    if not blocks or any(not b["sources"] or b["printed"] is None for b in blocks.values()):
        raise InputError(f"{path} has a Vtune block without sources or without pn_vtune_dbc")
    matches = [v for v, b in blocks.items() if abs(b["printed"] - worst) < 0.005]
    if not matches:
        raise InputError(f"no Vtune block of {path} gives pn_1mhz_dbc {worst}")
    vtune = matches[0]
    if vtune not in sweep:
        raise InputError(f"{path} has no carrier at Vtune {vtune} V in its tuning sweep")
    return {"pn_1mhz_dbc": worst, "vtune": vtune, "carrier_mhz": sweep[vtune], "fast": fast,
            "fast_vtune": fast_vtune, "fast_total": fast_total, "slow": blocks[vtune]["sources"],
            "slow_total": blocks[vtune]["slow"], "total": blocks[vtune]["total"]}


LAW_LINE = re.compile(rf"^law code (\d\d): c_min ({NUMBER}) pF, c_span ({NUMBER}) pF, "
                      rf"v_mid ({NUMBER}) V, v_width ({NUMBER}) V")
MODEL_POINT = re.compile(rf"^(fit point|point): code (\d\d) vtune ({NUMBER}) ring_mhz ({NUMBER}) ")


def read_model(path):
    """Each code's fitted law and its ring points (Vtune, MHz, checked or fitted) from the model bench."""
    lines = read_lines(path)
    laws, points = {}, {}
    for line in lines:
        law = LAW_LINE.match(line)
        if law:
            laws[law.group(1)] = tuple(float(law.group(index)) for index in range(2, 6))
            continue
        point = MODEL_POINT.match(line)
        if point:
            points.setdefault(point.group(2), []).append(
                (float(point.group(3)), float(point.group(4)), point.group(1) == "point"))
        elif line.startswith(("point:", "fit point:", "law code")):
            raise InputError(f"garbled model line in {path}: {line}")
    missing = [code for code in CODES if code not in laws or code not in points]
    if missing:
        raise InputError(f"{path} has no law or no points for code {', '.join(missing)}")
    return laws, points


def law_mhz(law, vtune, inductance_h=1.92e-9):
    minimum, span, middle, width = (law[0] * 1e-12, law[1] * 1e-12, law[2], law[3])
    capacitance = minimum + span / (1 + np.exp((np.asarray(vtune, float) - middle) / width))
    return 1e-6 / (2 * np.pi * np.sqrt(inductance_h * capacitance))


def read_enable(path):
    """Time (ns) and core 0's port voltage (a0 less b3) from an enable run's table."""
    names, data = read_table(path)
    wanted = [name for name in ("v(a0)", "v(b3)") if name in names]
    if len(wanted) != 2:
        raise InputError(f"{path} has no v(a0) and v(b3) columns")
    return data[:, 0] * 1e9, data[:, names.index("v(a0)")] - data[:, names.index("v(b3)")]


def figure_value(line, path):
    words = line.split("=")
    if len(words) != 2 or not re.fullmatch(NUMBER, words[1].strip()):
        raise InputError(f"garbled figure in {path}: {line}")
    return float(words[1])


def fom_db(phase_noise_dbc, carrier_hz, offset_hz, power_w):
    if power_w <= 0 or carrier_hz <= 0 or offset_hz <= 0:
        raise InputError("the figure of merit needs a positive carrier, offset and power")
    return -phase_noise_dbc + 20 * math.log10(carrier_hz / offset_hz) - 10 * math.log10(power_w / 1e-3)


# PLOTS

def save(figure, path):
    # Reduce to a palette so that each plot stays well under 60 kB.
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)


def plot_tuning(curves, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    axes.axhspan(BAND_MHZ[0] / 1e3, BAND_MHZ[1] / 1e3, color="0.88", zorder=0, label="2.45 to 2.55 GHz")
    others = [corner for corner in curves if corner != "tt"]
    for index, corner in enumerate(others):
        style = CORNER_STYLES[index % len(CORNER_STYLES)]
        for code in CODES:
            vtune, frequency = curves[corner][code]
            axes.plot(vtune, frequency / 1e3, style, color=CODE_COLOURS[code], alpha=0.4, linewidth=1)
        axes.plot([], [], style, color="0.5", linewidth=1, label=corner)
    for code in CODES:
        vtune, frequency = curves["tt"][code]
        axes.plot(vtune, frequency / 1e3, "-o", color=CODE_COLOURS[code], markersize=3.5, linewidth=1.6,
                  label=f"code {code}, tt")
    axes.set_xlabel("Vtune (V)")
    axes.set_ylabel("Carrier (GHz)")
    axes.set_title("Carrier against Vtune at each band code (drawn leaves extracted)")
    axes.set_axisbelow(True)
    axes.grid(True, color="0.92")
    axes.legend(fontsize=7.5, ncol=2, loc="upper left")
    save(figure, path)


def plot_detector(detector, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for index, (corner, (amplitude, output)) in enumerate(detector.items()):
        error, slope, offset = line_error_pct(amplitude, output)
        colour = f"C{index}"
        axes.plot(amplitude, output, "o", color=colour, markersize=4,
                  label=f"{corner}: {slope:.3f} V/Vpp, worst {error:.2f}% off the line")
        span = np.array([amplitude.min(), amplitude.max()])
        axes.plot(span, slope * span + offset, "-", color=colour, linewidth=1)
    axes.set_xlabel("Differential amplitude (Vpp)")
    axes.set_ylabel("det_out (V)")
    axes.set_title("Peak detector output and fitted line at each corner (schematic)")
    axes.grid(True, color="0.92")
    axes.legend(fontsize=7.5, loc="upper left")
    save(figure, path)


def plot_pnoise(breakdown, path):
    rows = [(f"{label} (fast)", value, "tab:blue") for label, value in breakdown["fast"]]
    rows += [(f"{label} (slow)", value, "tab:orange") for label, value in breakdown["slow"]]
    rows += [("fast total", breakdown["fast_total"], "0.45"), ("slow total", breakdown["slow_total"], "0.45"),
             ("total", breakdown["total"], "0.15")]
    values = np.array([value for _, value, _ in rows])
    floor = 10 * math.floor((values.min() - 5) / 10)
    figure, axes = plt.subplots(figsize=(6.4, 0.26 * len(rows) + 1.4))
    positions = np.arange(len(rows))[::-1]
    axes.barh(positions, values - floor, left=floor, color=[colour for _, _, colour in rows], height=0.7)
    for position, value in zip(positions, values):
        axes.text(value + 0.4, position, f"{value:.1f}", va="center", fontsize=7.5)
    axes.set_yticks(positions, [label for label, _, _ in rows], fontsize=8)
    axes.set_xlim(floor, 10 * math.ceil((values.max() + 6) / 10))
    axes.set_xlabel("Phase noise at 1 MHz (dBc/Hz)")
    axes.set_title("Phase noise at 1 MHz by source, tt (drawn leaves extracted, estimate)\n"
                   f"fast sources at Vtune {breakdown['fast_vtune']:g} V, slow sources at {breakdown['vtune']:g} V",
                   fontsize=9.5)
    axes.set_axisbelow(True)
    axes.grid(True, axis="x", color="0.92")
    save(figure, path)


def plot_model(models, path):
    corners = list(models)
    figure, grid = plt.subplots(2, (len(corners) + 1) // 2, figsize=(7.6, 5.6), sharex=True, squeeze=False)
    sweep = np.linspace(0.2, 1.6, 57)
    for axes, corner in zip(grid.flat, corners):
        laws, points = models[corner]
        for code in CODES:
            colour = CODE_COLOURS[code]
            axes.plot(sweep, law_mhz(laws[code], sweep) / 1e3, "-", color=colour, linewidth=1)
            fitted = np.array([(v, f) for v, f, checked in points[code] if not checked])
            checked = np.array([(v, f) for v, f, checked in points[code] if checked])
            axes.plot(fitted[:, 0], fitted[:, 1] / 1e3, "o", color=colour, markersize=3)
            axes.plot(checked[:, 0], checked[:, 1] / 1e3, "x", color=colour, markersize=4)
        axes.set_title(corner, fontsize=9)
        axes.grid(True, color="0.92")
    for axes in grid[-1]:
        axes.set_xlabel("Vtune (V)")
    for axes in grid[:, 0]:
        axes.set_ylabel("Carrier (GHz)")
    grid.flat[0].plot([], [], "o", color="0.4", markersize=3, label="ring, fit")
    grid.flat[0].plot([], [], "x", color="0.4", markersize=4, label="ring, check")
    grid.flat[0].plot([], [], "-", color="0.4", label="model law")
    grid.flat[0].legend(fontsize=7, loc="lower right")
    figure.suptitle("Model against the ring, codes 00 to 11 (model bench, drawn leaves extracted)", fontsize=10)
    save(figure, path)


def plot_startup(enables, path):
    figure, axes = plt.subplots(len(enables), 1, figsize=(6.4, 1.9 * len(enables) + 0.8), sharex=True)
    for row, (corner, (time, port)) in zip(np.atleast_1d(axes), enables.items()):
        row.plot(time, port, color="tab:blue", linewidth=0.4)
        row.set_ylabel(f"{corner}\na0 - b3 (V)", fontsize=8)
        row.grid(True, color="0.92")
    np.atleast_1d(axes)[-1].set_xlabel("Time (ns), en rises at 5 ns")
    np.atleast_1d(axes)[0].set_title("Core 0 port from enable, code 11, Vtune 0.2 V (startup bench, drawn leaves extracted)",
                                     fontsize=9)
    save(figure, path)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", action="append",
                        help="a run root (spec folder); repeat it, and the first that holds a run is read")
    parser.add_argument("--limits", default="signoff/belcross.limits.toml")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    args.runs = args.runs or ["build/signoff/belcross/spec"]
    try:
        corners = corner_names(args.limits)
        curves = {corner: read_curves(run_file(args.runs, "curves", corner, "run.log")) for corner in corners}
        detector = {corner: read_detector(run_file(args.runs, "detector", corner, "run.log")) for corner in corners}
        breakdown = read_breakdown(run_file(args.runs, "pnoise", "tt", "command.log"))
        ring = {corner: read_figure(run_file(args.runs, "curves", corner, "run.log"), "ring_idd_ma")
                for corner in corners}
        slope = {corner: read_figure(run_file(args.runs, "curves", corner, "run.log"), "kvco_max_mhz_per_v")
                 for corner in corners}
        merits = {}
        for corner in corners:
            found = breakdown if corner == "tt" else read_breakdown(run_file(args.runs, "pnoise", corner, "command.log"))
            vdd = read_supply(run_file(args.runs, "curves", corner, "run.sp"))
            if ring[corner] <= 0:
                raise InputError(f"ring_idd_ma at {corner} is {ring[corner]}, not a positive current")
            power = ring[corner] * 1e-3 * vdd
            merits[corner] = (found, power, fom_db(found["pn_1mhz_dbc"], found["carrier_mhz"] * 1e6, OFFSET_HZ, power))
        _, power, fom = merits["tt"]
        models = {corner: read_model(run_file(args.runs, "model", corner, "command.log")) for corner in corners}
        enables = {corner: read_enable(run_file(args.runs, "startup", corner, "enable.dat"))
                   for corner in ("tt", "ss_cold") if corner in corners}
        os.makedirs(args.out, exist_ok=True)
        plot_tuning(curves, os.path.join(args.out, "tuning.png"))
        plot_detector(detector, os.path.join(args.out, "detector.png"))
        plot_pnoise(breakdown, os.path.join(args.out, "pnoise.png"))
        plot_model(models, os.path.join(args.out, "model.png"))
        plot_startup(enables, os.path.join(args.out, "startup.png"))
    except InputError as error:
        fail(str(error))
    for corner in corners:
        ranges = ", ".join(f"code {code} {curves[corner][code][1].min():.0f} to {curves[corner][code][1].max():.0f}"
                           for code in CODES)
        print(f"{corner}: ring_idd_ma {ring[corner]:.3f}, kvco_max_mhz_per_v {slope[corner]:.0f}, MHz {ranges}")
    for corner in corners:
        found, corner_power, corner_fom = merits[corner]
        print(f"{corner}: pn {found['pn_1mhz_dbc']:.2f} dBc/Hz at Vtune {found['vtune']:g} V, "
              f"carrier {found['carrier_mhz']:.1f} MHz, ring {corner_power * 1e3:.2f} mW, FoM {corner_fom:.1f} dB")
    print(f"ring_power_mw = {power * 1e3:.2f}")
    print(f"fom_pn_dbc = {breakdown['pn_1mhz_dbc']:.2f}")
    print(f"fom_vtune_v = {breakdown['vtune']:g}")
    print(f"fom_carrier_mhz = {breakdown['carrier_mhz']:.1f}")
    print(f"fom_db = {fom:.1f}")


if __name__ == "__main__":
    sys.exit(main())

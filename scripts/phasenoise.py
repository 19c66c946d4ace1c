"""Phase-noise estimate from kicked transients (fast nodes) and pushing (slow lines).

Impulse sensitivity h = dphi/dq comes from charge kicks at a number of phases; device
noise densities come from .noise at the terminal voltages of the same phases. Slow lines
are not kicked: their frequency pushing K and their noise density S_v give the rest.
"""
import os
import re
import subprocess

import numpy as np

from runlog import InputError

BOLTZMANN = 1.380649e-23


# WAVEFORMS

def rising_crossings(time, signal):
    signal = signal - np.mean(signal)
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_near(time, signal, start, stop):
    edges = rising_crossings(time, signal)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise InputError("too few cycles to read a period")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def kick_times(time, signal, start, spacing, phases):
    """Kick i lands at phase i/phases after the first rising crossing following start + i*spacing."""
    edges = rising_crossings(time, signal)
    times = []
    for slot in range(phases):
        base = start + slot * spacing
        after = edges[edges >= base]
        if after.size < 2:
            raise InputError("the reference run ends before every kick")
        period = after[1] - after[0]
        times.append(after[0] + period * slot / phases)
    return np.array(times)


def phase_steps(time, reference, kicked, kicks, spacing, read_after=0.7):
    """Phase shift (rad) caused by each kick, read once the amplitude has recovered."""
    ref_edges = rising_crossings(time[0], reference)
    kick_edges = rising_crossings(time[1], kicked)
    readings = []
    for when in list(kicks) + [kicks[-1] + spacing]:
        start = when - (1 - read_after) * spacing
        mine = ref_edges[(ref_edges >= start) & (ref_edges < when - 0.05 * spacing)]
        if mine.size < 3:
            raise InputError("too few reference cycles before a kick")
        period = (mine[-1] - mine[0]) / (mine.size - 1)
        shifts = []
        for edge in mine:
            nearest = kick_edges[np.argmin(np.abs(kick_edges - edge))]
            if abs(nearest - edge) > period / 2:
                raise InputError("a kicked run lost track of the reference")
            shifts.append(2 * np.pi * (edge - nearest) / period)
        readings.append(np.mean(shifts))
    # the first reading comes before any kick and must be zero
    readings = np.array(readings)
    if abs(readings[0]) > 1e-3:
        raise InputError("kicked and reference runs differ before the first kick")
    return np.diff(readings)


# ESTIMATE

def fast_part(sources, offset_hz):
    """sources: list of (h per phase in rad/C, white density per phase in A^2/Hz, flicker density per phase)."""
    total = 0.0
    for sensitivity, white, flicker in sources:
        sensitivity = np.asarray(sensitivity, float)
        white = np.asarray(white, float)
        flicker = np.clip(np.asarray(flicker, float), 0.0, None)
        if sensitivity.shape != white.shape or white.shape != flicker.shape or np.any(white < 0):
            raise InputError("a source's sensitivity and densities do not line up")
        term = np.mean(sensitivity ** 2 * white) + np.mean(sensitivity * np.sqrt(flicker)) ** 2
        total += term / (2 * (2 * np.pi * offset_hz) ** 2)
    return total


def slow_part(lines, offset_hz):
    """lines: list of (K in Hz/V, S_v in V^2/Hz at the offset)."""
    total = 0.0
    for pushing, density in lines:
        if density < 0:
            raise InputError("a negative noise density")
        total += pushing ** 2 * density / (2 * offset_hz ** 2)
    return total


def dbc(value):
    if not value > 0:
        raise InputError("phase noise estimate is not positive")
    return 10 * np.log10(value)


# NGSPICE

SPICE_INIT = "set enable_noisy_r\n"


def run_ngspice(deck_text, folder, name):
    # The fixed-width poly models that extraction writes are silent unless
    # enable_noisy_r is set before the deck is parsed, so it goes in .spiceinit.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICE_INIT)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation(s)? aborted|Timestep too small", log, re.M | re.I):
        raise InputError(f"ngspice failed on {name}; see {name}.log")
    return log


def read_values(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not found:
            raise InputError(f"ngspice printed no {name}")
        values[name] = float(found[-1])
    return values


def load_table(path):
    from runlog import read_table
    return read_table(path)[1]


def device_noise(header, body, terminals, phases, frequencies, folder, name, sense="d", referred=False):
    """Current noise density (A^2/Hz) of one device held at each phase's terminal voltages.

    With referred, also the density referred to the first other terminal's source (V^2/Hz
    at a gate when that terminal is the gate).

    body is the device line on nodes named after terminals; phases is a list of dicts of
    terminal voltages. The current is read through a noiseless 1 ohm resistor in the sense
    terminal's lead, so the device's own output resistance barely divides it.
    """
    drive = next(t for t in terminals if t != sense)
    lines = [header, ".options sparse"]
    for terminal in terminals:
        node = terminal if terminal != sense else terminal + "_lead"
        lines.append(f"v{terminal} {node} 0 dc 0" + (" ac 1" if terminal == drive else ""))
    lines.append(f"rsense {sense}_lead {sense} 1 noisy=0")
    lines.append(body)
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set sqrnoise")
    for index, phase in enumerate(phases):
        for terminal in terminals:
            lines.append(f"alter v{terminal} dc = {phase[terminal]:.6g}")
        for slot, frequency in enumerate(frequencies):
            lines.append(f"noise v({sense},{sense}_lead) v{drive} lin 1 {frequency:.6g} {frequency:.6g}")
            lines.append("let s = onoise_spectrum")
            lines.append("let r = inoise_spectrum")
            lines.append(f"echo \"density_{index}_{slot} = $&s\"")
            lines.append(f"echo \"input_{index}_{slot} = $&r\"")
            lines.append("destroy all")
    lines.append(".endc")
    lines.append(".end")
    log = run_ngspice("* device noise\n" + "\n".join(lines) + "\n", folder, name)
    keys = [f"{kind}_{i}_{j}" for kind in ("density", "input")
            for i in range(len(phases)) for j in range(len(frequencies))]
    values = read_values(log, keys)
    density = np.array([[values[f"density_{i}_{j}"] for j in range(len(frequencies))] for i in range(len(phases))])
    if not referred:
        return density
    referred_density = np.array([[values[f"input_{i}_{j}"] for j in range(len(frequencies))]
                                 for i in range(len(phases))])
    return density, referred_density

"""Start-up figures from the enable run, the seeded runs and the settled reference."""
import argparse
import os
import sys

import numpy as np

import recognise
from runlog import InputError, fail, run_folder

SEEDED = ["quadrature_low.dat", "quadrature_high.dat", "alternate_high.dat"]
SAMPLE_MARK = "mismatch sample: settled reference not run"
SEEDED_MARK = "seeded runs not run: the settling figure only"


def frequency_between(ring, start, stop):
    """Mean carrier frequency from the rising crossings of core 0's port pair inside a window."""
    signal = ring.a[0] - ring.b[3]
    keep = (ring.time >= start) & (ring.time <= stop)
    edges = recognise_crossings(ring.time[keep], signal[keep])
    if edges.size < 4:
        raise InputError("too few carrier cycles in the settling window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def recognise_crossings(time, signal):
    signal = signal - signal.mean()
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    return time[index] - signal[index] * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def startup_figures(enable, seeded, settled, enable_at, settle_after=150e-9, span=10e-9):
    """startup_ns, phases, offsets and the carrier error at settle_after from enable."""
    times = [recognise.startup_ns(enable, enable_at)]
    times += [recognise.startup_ns(ring, 0.0) for ring in seeded]
    if any(value >= recognise.NEVER_NS for value in times):
        total = recognise.NEVER_NS
    else:
        total = times[0] + max(times[1:])
    phases = []
    offsets = []
    for ring in [enable] + seeded:
        ring_phases, ring_offsets = recognise.settled_figures(ring)
        phases += ring_phases
        offsets += ring_offsets
    if settled is None:
        return total, times, phases, offsets, None, None, None
    error, early, final = settle_figures(enable, settled, enable_at, settle_after, span)
    return total, times, phases, offsets, error, early, final


def marked(folder, mark):
    """Whether the deck's log holds the line that says it skipped a run on purpose."""
    log = os.path.join(folder, "run.log")
    return os.path.exists(log) and any(line.strip() == mark for line in open(log))


def load_seeded(folder=None):
    """The three seeded runs, or None where the deck says it left them out."""
    folder = folder or run_folder()
    paths = [os.path.join(folder, name) for name in SEEDED]
    if all(os.path.exists(path) for path in paths):
        return [recognise.load(path) for path in paths]
    if not any(os.path.exists(path) for path in paths) and marked(folder, SEEDED_MARK):
        return None
    raise InputError("seeded runs missing, and the deck did not mark them as left out")


def settle_figures(enable, settled, enable_at, settle_after=150e-9, span=10e-9):
    """The carrier at settle_after from enable against the settled reference's, in %."""
    when = enable_at + settle_after
    if enable.time[-1] < when + span / 2:
        raise InputError("the enable run ends before the settling check")
    early = frequency_between(enable, when - span / 2, when + span / 2)
    final = frequency_between(settled, settled.time[-1] - span, settled.time[-1])
    return abs(early - final) / final * 100, early, final


def load_settled(folder=None):
    """The settled reference, or None on a mismatch sample whose deck says it skipped it."""
    folder = folder or run_folder()
    path = os.path.join(folder, "settled.dat")
    if os.path.exists(path):
        return recognise.load(path)
    if marked(folder, SAMPLE_MARK):
        return None
    raise InputError("no settled.dat, and the deck did not mark the run as a mismatch sample")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--enable-ns", type=float, default=5.05)
    args = parser.parse_args()
    try:
        enable = recognise.load("enable.dat")
        seeded = load_seeded()
        settled = load_settled()
        if seeded is None:
            if settled is None:
                raise InputError("neither the seeded runs nor the settled reference were run")
            error, early, final = settle_figures(enable, settled, args.enable_ns * 1e-9)
        else:
            total, times, phases, offsets, error, early, final = startup_figures(
                enable, seeded, settled, args.enable_ns * 1e-9)
    except InputError as error:
        fail(str(error))
    if seeded is None:
        print("startup_ns, phases and offsets not read: the seeded runs were left out")
        print(f"carrier_150ns_mhz = {early / 1e6:.2f}")
        print(f"carrier_settled_mhz = {final / 1e6:.2f}")
        print(f"settle_error_pct = {error:.3f}")
        return 0
    print("mode times (ns): enable " + " seeded ".join(f"{value:.1f}" for value in times))
    print(f"startup_ns = {total:.2f}")
    for phase in phases:
        print(f"neighbour_phase_deg = {phase:.2f}")
    for offset in offsets:
        print(f"dc_offset_v = {offset:.5f}")
    if error is None:
        print("settle_error_pct not read: a mismatch sample, and its row is judged on the nominal run")
        return 0
    print(f"carrier_150ns_mhz = {early / 1e6:.2f}")
    print(f"carrier_settled_mhz = {final / 1e6:.2f}")
    print(f"settle_error_pct = {error:.3f}")


if __name__ == "__main__":
    sys.exit(main())

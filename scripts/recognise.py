"""Desired-mode recogniser for the ring: slab ends, core ports, mid-points and spectrum."""
import argparse
import sys

import numpy as np

from runlog import InputError, fail, read_table

NEVER_NS = 1000.0           # printed when a run does not hold the desired mode to its end
PHASE_TOLERANCE_DEG = 10.0
MIDPOINT_SHARE = 0.10
CORE_SPREAD = 0.10
END_FLOOR = 0.5             # each end's amplitude against the mean, so its phase means something
GROWN_SHARE = 0.8           # core swing against the final window's before the mode counts as held
LEAST_SWING_V = 0.1         # core port amplitude below which the ring counts as quiet
TONE_MARGIN_DB = 20.0
SHORT_NS = 4.0
TONE_NS = 30.0
STEP_NS = 1.0
SAMPLES_PER_CYCLE = 24
COLUMNS = ["a0", "b0", "a1", "b1", "a2", "b2", "a3", "b3", "m0", "m1", "m2", "m3"]


class Ring:
    """Uniformly resampled slab ends (a, b) and mid-points (m), four each, against time in seconds."""

    def __init__(self, time, a, b, m):
        self.time = np.asarray(time, float)
        self.a = np.asarray(a, float)
        self.b = np.asarray(b, float)
        self.m = np.asarray(m, float)
        if self.a.shape != (4, self.time.size) or self.b.shape != self.a.shape or self.m.shape != self.a.shape:
            raise InputError("ring signals must be four rows each, one sample per time point")
        self.carrier = carrier_frequency(self.time, self.a[0] - self.b[3])
        step = 1.0 / (self.carrier * SAMPLES_PER_CYCLE)
        grid = np.arange(self.time[0], self.time[-1], step)
        self.a, self.b, self.m = (np.array([np.interp(grid, self.time, row) for row in rows])
                                  for rows in (self.a, self.b, self.m))
        self.time = grid
        self.step = step

    def window(self, start, length):
        first = int(round((start - self.time[0]) / self.step))
        count = int(round(length / self.step))
        first = max(0, min(first, self.time.size - count))
        return slice(first, first + count)

    def phasors(self, part):
        """Complex amplitude of each signal at the carrier over a window."""
        time = self.time[part]
        taper = np.hanning(time.size)
        reference = taper * np.exp(-2j * np.pi * self.carrier * time)
        scale = 2.0 / taper.sum()

        def lock(rows):
            rows = rows[:, part]
            rows = rows - rows.mean(axis=1, keepdims=True)
            return rows @ reference * scale

        return lock(self.a), lock(self.b), lock(self.m)


def carrier_frequency(time, signal, span=10e-9):
    """Carrier from the rising zero crossings of the last span of a differential signal."""
    keep = time >= time[-1] - span
    t = time[keep]
    s = signal[keep] - signal[keep].mean()
    rising = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if rising.size < 4:
        raise InputError("too few carrier cycles at the end of the run")
    crossings = t[rising] - s[rising] * (t[rising + 1] - t[rising]) / (s[rising + 1] - s[rising])
    return (rising.size - 1) / (crossings[-1] - crossings[0])


def angle_deg(numerator, denominator):
    return float(np.degrees(np.angle(numerator / denominator)) % 360.0)


def pattern_holds(a, b, m, grown_swing=0.0):
    """Checks of one short window, from the carrier phasors."""
    ends = np.abs(np.concatenate([a, b]))
    mean_end = ends.mean()
    if mean_end <= 0 or np.any(ends < END_FLOOR * mean_end):
        return False
    for k in range(4):
        if abs(angle_deg(a[k], b[k]) - 180.0) > PHASE_TOLERANCE_DEG:
            return False
        if abs(angle_deg(a[k], b[k - 1]) - 180.0) > PHASE_TOLERANCE_DEG:
            return False
    if np.any(np.abs(m) > MIDPOINT_SHARE * mean_end):
        return False
    swings = np.abs(a - np.roll(b, 1))
    if np.any(np.abs(swings / swings.mean() - 1.0) > CORE_SPREAD):
        return False
    return swings.min() >= grown_swing


def strongest_other_tone_db(time, rows, carrier):
    """Strongest tone in 0.3..1.7 times the carrier, away from it, against the carrier, in dB."""
    taper = np.hanning(time.size)
    size = 1 << int(np.ceil(np.log2(time.size * 8)))
    step = time[1] - time[0]
    frequency = np.fft.rfftfreq(size, step)
    lobe = 2.2 / (time[-1] - time[0])
    near = np.abs(frequency - carrier) <= lobe
    band = (frequency >= 0.3 * carrier) & (frequency <= 1.7 * carrier) & ~near
    worst = -np.inf
    for row in rows:
        spectrum = np.abs(np.fft.rfft((row - row.mean()) * taper, size)) ** 2
        peak = spectrum[near].max()
        if peak <= 0:
            return np.inf
        worst = max(worst, 10 * np.log10(spectrum[band].max() / peak))
    return worst


def startup_ns(ring, t_from):
    """Time after t_from from which the desired mode holds to the end; NEVER_NS if it does not end held."""
    short = SHORT_NS * 1e-9
    tone = TONE_NS * 1e-9
    end = ring.time[-1]
    last = ring.window(end - short, short)
    a, b, m = ring.phasors(last)
    final_swing = max(np.abs(a - np.roll(b, 1)).min(), LEAST_SWING_V / GROWN_SHARE)
    starts = np.arange(t_from, end - short + 1e-15, STEP_NS * 1e-9)
    if starts.size == 0:
        raise InputError("the run ends before the first window")
    held = []
    ends = np.vstack([ring.a, ring.b])
    for start in starts:
        a, b, m = ring.phasors(ring.window(start, short))
        ok = pattern_holds(a, b, m, GROWN_SHARE * final_swing)
        if ok:
            part = ring.window(min(start, end - tone), tone)
            ok = strongest_other_tone_db(ring.time[part], ends[:, part], ring.carrier) < -TONE_MARGIN_DB
        held.append(ok)
    if not held[-1]:
        return NEVER_NS
    first = len(held)
    while first > 0 and held[first - 1]:
        first -= 1
    return (starts[first] - t_from) * 1e9


def settled_figures(ring, span=10e-9):
    """Neighbour phases (core ports then slab ends) and dc offsets across the cores, over the last span."""
    cycles = int(span * ring.carrier)
    length = cycles / ring.carrier
    part = ring.window(ring.time[-1] - length, length)
    a, b, _ = ring.phasors(part)
    phases = [angle_deg(a[k], b[k - 1]) for k in range(4)] + [angle_deg(a[k], b[k]) for k in range(4)]
    offsets = [abs(float(np.mean(ring.a[k, part] - ring.b[k - 1, part]))) for k in range(4)]
    return phases, offsets


def load(path):
    names, data = read_table(path)
    if data.shape[1] != 1 + len(COLUMNS):
        raise InputError(f"{path}: expected time and {len(COLUMNS)} ring signals ({' '.join(COLUMNS)})")
    time = data[:, 0]
    rows = data[:, 1:].T
    return Ring(time, rows[0:8:2], rows[1:8:2], rows[8:12])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--from-ns", type=float, default=0.0)
    args = parser.parse_args()
    try:
        ring = load(args.table)
        result = startup_ns(ring, args.from_ns * 1e-9)
        phases, offsets = settled_figures(ring)
    except InputError as error:
        fail(str(error))
    print(f"mode time {result:.2f} ns, carrier {ring.carrier / 1e6:.2f} MHz")
    print("phases " + " ".join(f"{phase:.1f}" for phase in phases))
    print("dc offsets " + " ".join(f"{offset:.4f}" for offset in offsets))


if __name__ == "__main__":
    sys.exit(main())

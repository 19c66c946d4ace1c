"""Prescaler check: carrier cycles in each divided period, and the divided clock's levels."""
import argparse
import glob
import os
import sys

import numpy as np

from runlog import InputError, fail, locate, read_table


def rising_crossings(time, signal, level):
    """Times where the signal rises through the level, by linear interpolation."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def divided_periods(time, carrier, divided, vdd):
    """Carrier rising edges inside every whole period of the divided clock, and its levels."""
    if vdd <= 0:
        raise InputError("supply must be positive")
    if np.ptp(divided) < 0.2 * vdd:
        raise InputError("divided clock does not toggle")
    carrier_edges = rising_crossings(time, carrier - np.mean(carrier), 0.0)
    rises = rising_crossings(time, divided, vdd / 2)
    falls = rising_crossings(time, -divided, -vdd / 2)
    if rises.size < 2:
        raise InputError("fewer than two rising edges of the divided clock")
    counts = []
    highs = []
    lows = []
    for start, stop in zip(rises[:-1], rises[1:]):
        counts.append(int(np.count_nonzero((carrier_edges >= start) & (carrier_edges < stop))))
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise InputError("a divided period without exactly one falling edge")

        # levels in the middle half of each phase, clear of the edges
        for first, last, store in ((start, fall[0], highs), (fall[0], stop, lows)):
            quarter = (last - first) / 4
            inside = (time >= first + quarter) & (time <= last - quarter)
            if not np.any(inside):
                raise InputError("a phase of the divided clock holds no sample")
            store.append(divided[inside].min() if store is highs else divided[inside].max())
    return counts, min(highs) / vdd * 100, max(lows) / vdd * 100


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tables", nargs="+")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args()
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        fail("no supply given (SIGNOFF_VDD or --vdd)")
    tables = []
    for pattern in args.tables:
        found = sorted(glob.glob(locate(pattern)))
        if not found:
            fail(f"no table matches {pattern}")
        tables += found
    for table in tables:
        try:
            names, data = read_table(table, 3)
            counts, high, low = divided_periods(data[:, 0], data[:, 1], data[:, 2], vdd)
        except InputError as error:
            fail(str(error))
        for count in counts:
            print(f"divide_count = {count}")
        print(f"div_high_pct = {high:.2f}")
        print(f"div_low_pct = {low:.2f}")


if __name__ == "__main__":
    sys.exit(main())

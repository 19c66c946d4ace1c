"""Second window count: div_clk rising edges between the ref_clk edges that open and close the counter's window."""
import argparse
import os
import re
import sys

import numpy as np

from edges import rising_crossings
from runlog import InputError, fail, locate, read_table

OPEN_AFTER_S0 = 3           # ref_clk edges from S0 to the gate opening


def window_edges(time, ref_clk, start, div_clk, vdd, window):
    """The ref_clk edges S0 + 3 and S0 + 3 + window, and the div_clk rising edges between them."""
    if vdd <= 0:
        raise InputError("supply must be positive")
    if window < 1:
        raise InputError("the window must be at least one ref_clk cycle")
    level = vdd / 2
    for name, signal in (("ref_clk", ref_clk), ("start", start), ("div_clk", div_clk)):
        if np.ptp(signal) < 0.4 * vdd:
            raise InputError(f"{name} does not switch")
    start_rises = rising_crossings(time, start, level)
    if start_rises.size == 0:
        raise InputError("start never rises")
    ref_rises = rising_crossings(time, ref_clk, level)

    # S0 is the first ref_clk edge that samples start high
    after = np.nonzero(ref_rises > start_rises[0])[0]
    if after.size == 0:
        raise InputError("no ref_clk edge after start rises")
    first = after[0] + OPEN_AFTER_S0
    last = first + window
    if last >= ref_rises.size:
        raise InputError("the run ends before the window closes")
    opened, closed = ref_rises[first], ref_rises[last]
    divided = rising_crossings(time, div_clk, level)
    return opened, closed, int(np.count_nonzero((divided >= opened) & (divided < closed)))


def logged_count(path):
    """The counter's count as the deck printed it."""
    try:
        text = open(locate(path)).read()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}")
    found = re.findall(r"^count = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise InputError(f"{path} holds {len(found)} count lines, one needed")
    try:
        value = float(found[0])
    except ValueError:
        raise InputError(f"the count in {path} is not a number")
    if value != int(value) or value < 0:
        raise InputError(f"the count in {path} is not a whole number")
    return int(value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--window", type=int, required=True)
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args()
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        fail("no supply given (SIGNOFF_VDD or --vdd)")
    try:
        names, data = read_table(args.table, 4)
        opened, closed, edges = window_edges(data[:, 0], data[:, 1], data[:, 2], data[:, 3], vdd, args.window)
        count = logged_count(args.log)
    except InputError as error:
        fail(str(error))
    print(f"window_open_ns = {opened * 1e9:.3f}")
    print(f"window_close_ns = {closed * 1e9:.3f}")
    print(f"window_edges = {edges}")
    print(f"window_count_error = {abs(count - edges)}")


if __name__ == "__main__":
    sys.exit(main())

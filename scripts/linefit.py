"""Detector linearity: worst departure from the least-squares line, in % of the line."""
import argparse
import sys

import numpy as np

from runlog import InputError, fail, read_points


def line_error_pct(amplitudes, outputs):
    amplitudes = np.asarray(amplitudes, float)
    outputs = np.asarray(outputs, float)
    if amplitudes.size < 3:
        raise InputError("fewer than three detector points")
    if np.unique(amplitudes).size != amplitudes.size:
        raise InputError("repeated detector amplitude")
    slope, offset = np.polyfit(amplitudes, outputs, 1)
    if slope <= 0:
        raise InputError("detector output does not rise with amplitude")
    line = slope * amplitudes + offset
    if np.any(line <= 0):
        raise InputError("fitted line is not positive over the range")
    return float(np.max(np.abs(outputs - line) / line) * 100), slope, offset


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", nargs="?", default="run.log")
    args = parser.parse_args()
    try:
        points = read_points(args.log, ["amp_vpp", "det_v"])
        error, slope, offset = line_error_pct([float(p["amp_vpp"]) for p in points],
                                              [float(p["det_v"]) for p in points])
    except InputError as error:
        fail(str(error))
    print(f"det_slope_v_per_v = {slope:.5g}")
    print(f"det_error_pct = {error:.3f}")


if __name__ == "__main__":
    sys.exit(main())

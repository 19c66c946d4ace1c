"""Band coverage: how far the best code reaches past 2.45..2.55 GHz over Vtune."""
import argparse
import sys

from runlog import InputError, fail, read_points

LOW_MHZ = 2450.0
HIGH_MHZ = 2550.0


def coverage(points):
    """Margin in MHz of the best band code; negative when no code spans the band."""
    codes = {}
    for point in points:
        codes.setdefault(point["code"], []).append(float(point["f_mhz"]))
    best = None
    for code, frequencies in codes.items():
        if len(frequencies) < 2:
            raise InputError(f"code {code} has a single tuning point")
        margin = min(LOW_MHZ - min(frequencies), max(frequencies) - HIGH_MHZ)
        if best is None or margin > best[1]:
            best = (code, margin)
    return best


def tuning_pct(points):
    """Tuning of each code over Vtune, as fmax / fmin - 1 in %."""
    codes = {}
    for point in points:
        codes.setdefault(point["code"], []).append(float(point["f_mhz"]))
    return {code: (max(values) / min(values) - 1) * 100 for code, values in sorted(codes.items())}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", nargs="?", default="run.log")
    args = parser.parse_args()
    try:
        points = read_points(args.log, ["code", "vtune", "f_mhz"])
        code, margin = coverage(points)
        tuning = tuning_pct(points)
    except InputError as error:
        fail(str(error))
    for name, value in tuning.items():
        print(f"code {name} tunes {value:.2f}%")
        print(f"code_tuning_pct = {value:.2f}")
    print(f"best_code = {int(code, 2)}")
    print(f"cover_mhz = {margin:.2f}")


if __name__ == "__main__":
    sys.exit(main())

"""Mode time after a re-enable, for each time that en was held low."""
import argparse
import sys

import recognise
from runlog import InputError, fail

EN_FALL_NS = 30.05


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("off_ns", nargs="+", type=float)
    args = parser.parse_args()
    for off in args.off_ns:
        try:
            ring = recognise.load(f"reenable_{off:g}.dat")
            rise = (EN_FALL_NS + 0.1 + off) * 1e-9
            result = recognise.startup_ns(ring, rise)
        except InputError as error:
            fail(str(error))
        print(f"low for {off:g} ns: desired mode {result:.1f} ns after en")
        print(f"reenable_ns = {result:.2f}")


if __name__ == "__main__":
    sys.exit(main())

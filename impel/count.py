"""Channel post of a run on a clean clock, with the sequencer's frequency count checked.

The clock's frequency is the run's osc_hz parameter (SIGNOFF_OSC_HZ). Over REF_PERIODS periods
of REF the counter must read that frequency times REF_PERIODS / REF_HZ, within one count.
"""

import argparse
import os
import sys
from pathlib import Path

from impel import extract, post

COUNT_TOLERANCE = 1


def expected_count(clock_hz):
    return clock_hz * extract.REF_PERIODS / extract.REF_HZ


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m impel.count")
    parser.add_argument("--run", type=Path, default=None)
    args, rest = parser.parse_known_args(argv)
    run = args.run or Path(os.environ.get("SIGNOFF_DIR", "."))
    status = post.main(rest + ["--run", str(run)])

    try:
        clock_hz = float(os.environ["SIGNOFF_OSC_HZ"])
    except (KeyError, ValueError):
        print("count check: SIGNOFF_OSC_HZ is not set; run with --at osc_hz=...", file=sys.stderr)
        return 1
    expected = expected_count(clock_hz)
    print(f"clock_mhz = {clock_hz / 1e6:.6g}")
    print(f"count_expected = {expected:.6g}")
    for name in ("sensor", "reference"):
        try:
            stream = extract.read_stream(run / f"codes_{name}.txt")
        except (OSError, extract.StreamError) as error:
            print(f"count check: {error}", file=sys.stderr)
            return 1
        if stream.count is None:
            print(f"count check: codes_{name}.txt has no count line", file=sys.stderr)
            return 1
        print(f"count_{name} = {stream.count}")
        print(f"count_{name}_error = {stream.count - expected:.4g}")
        if abs(stream.count - expected) > COUNT_TOLERANCE:
            print(f"count check: {name} counted {stream.count}, {expected:.1f} expected",
                  file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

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


def check(folders, clock_hz):
    """Figure lines of each channel's count against clock_hz, the failures apart.

    folders maps a channel's name to the folder holding its codes_NAME.txt."""
    expected = expected_count(clock_hz)
    lines = [f"clock_mhz = {clock_hz / 1e6:.6g}", f"count_expected = {expected:.6g}"]
    failures = []
    for name, folder in folders.items():
        try:
            stream = extract.read_stream(folder / f"codes_{name}.txt")
        except (OSError, extract.StreamError) as error:
            failures.append(f"count check: {error}")
            continue
        if stream.count is None:
            failures.append(f"count check: codes_{name}.txt has no count line")
            continue
        lines += [f"count_{name} = {stream.count}",
                  f"count_{name}_error = {stream.count - expected:.4g}"]
        if abs(stream.count - expected) > COUNT_TOLERANCE:
            failures.append(f"count check: {name} counted {stream.count}, "
                            f"{expected:.1f} expected")
    return lines, failures


def clock_from_environment():
    try:
        return float(os.environ["SIGNOFF_OSC_HZ"])
    except (KeyError, ValueError):
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m impel.count")
    parser.add_argument("--run", type=Path, default=None)
    args, rest = parser.parse_known_args(argv)
    run = args.run or Path(os.environ.get("SIGNOFF_DIR", "."))
    status = post.main(rest + ["--run", str(run)])

    clock_hz = clock_from_environment()
    if clock_hz is None:
        print("count check: SIGNOFF_OSC_HZ is not set; run with --at osc_hz=...", file=sys.stderr)
        return 1
    lines, failures = check({"sensor": run, "reference": run}, clock_hz)
    for line in lines:
        print(line)
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else status


if __name__ == "__main__":
    sys.exit(main())

"""Frequency count check of a run on a clean clock.

The clock's frequency is the run's osc_hz parameter (SIGNOFF_OSC_HZ). Over REF_PERIODS periods
of REF the counter must read that frequency times REF_PERIODS / REF_HZ, within one count.
"""

import os

from impel import extract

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

"""Trim search of the on-chip clock: every code on its own, then the code nearest 1.2288 MHz.

Runs as a signoff command bench. Each code is a short resolved run (impel.resolve) of clock_osc
on the corner's header and netlist, started from an operating point with the threshold settled,
and its frequency is taken between falling edges of OSC, the decisions of comparator B. The
operating point leaves comparator B's tail node at the supply, so its first decision comes about
2 ns early, and a period between rising edges, which holds that decision, read 0.24 % short at
code 32 at tt; the first period between falling edges starts at that decision and reads within
0.03 % of the periods that follow. One more run switches the code from 31 to 32, the largest
change of the switch tree, and gives the threshold's settling time.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from impel.clock import NOMINAL_CODE, bench, corner_environment, workers
from impel.resolve import ClockError, edges, phases, resolve

TARGET_HZ = 1.2288e6
CODES = 64
BITS = 6
PERIODS = 1
# longest period over every code and corner, with room; the fine passes stop at the last edge
LONGEST_PERIOD_S = 1.8e-6
SETTLE_FROM = 31
SETTLE_SWITCH_S = 1e-6
SETTLE_STOP_S = 20e-6
SETTLE_WITHIN = 1e-3
SHORTEST_PHASE = 0.25
# at fast a code's second decision lies up to about 5 ns after its place in the coarse pass,
# beyond the usual slack; widening three windows costs less than a second fine pass
CODE_SLACK_S = 5e-9
# a code is read from one period, so its decisions' timing sets the step rows: a resolved 12 us
# run at code 32 at tt showed periods with a spread (one sigma) of 0.37 ns with breakpoints
# every 0.17 ns, 0.14 ns at 0.12 ns and 0.06 ns at 0.08 ns, for 34 % and 89 % more points
CODE_BREAK_S = 0.12e-9


@dataclass
class Search:
    code: int
    frequency_hz: float
    error_pct: float
    step_max_pct: float
    step_at: int
    span: float
    end_distance: int


@dataclass
class Code:
    code: int
    frequency_hz: float
    shortest_high_s: float
    shortest_low_s: float
    passes: int

    @property
    def shortest_share(self):
        return min(self.shortest_high_s, self.shortest_low_s) * self.frequency_hz


def search(frequencies, target_hz=TARGET_HZ):
    """Code nearest the target, largest relative step between neighbours, span, end distance."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size != CODES or np.any(~np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ClockError(f"expected {CODES} positive frequencies")
    code = int(np.argmin(np.abs(frequencies / target_hz - 1)))
    steps = np.abs(frequencies[1:] / frequencies[:-1] - 1)
    return Search(code=code, frequency_hz=float(frequencies[code]),
                  error_pct=float(abs(frequencies[code] / target_hz - 1) * 100),
                  step_max_pct=float(steps.max() * 100), step_at=int(np.argmax(steps)),
                  span=float(frequencies.max() / frequencies.min()),
                  end_distance=min(code, CODES - 1 - code))


def code_clock(times, volts, level, periods=PERIODS):
    """Frequency over the first periods whole periods between falling edges, and the shortest
    high and low phase."""
    falls = edges(times, volts, level, rising=False)
    if falls.size < periods + 1:
        raise ClockError(f"{falls.size} falling edges, {periods + 1} needed")
    highs, lows = phases(times, volts, level)
    if highs.size == 0 or lows.size == 0:
        raise ClockError("no whole high or low phase")
    return periods / (falls[periods] - falls[0]), float(highs.min()), float(lows.min())


def measure_code(run, header, netlist, vdd, code, stop):
    """One code from a settled start; the coarse pass runs to stop, or to the longest period
    allowed if stop holds too few edges, and the fine passes end just after the last edge used."""
    folder = run / f"code{code:02d}"
    circuit = bench(header, netlist, vdd, codes=((0.0, code),), settled=True,
                    title=f"clock_osc trim code {code}")
    for length in (stop, (PERIODS + 1) * LONGEST_PERIOD_S):
        coarse = resolve(folder, "code", circuit, length, vdd, coarse_only=True)
        falls = edges(coarse.times, coarse["osc"], vdd / 2, rising=False)
        if falls.size >= PERIODS + 1:
            break
    else:
        raise ClockError(f"code {code}: {falls.size} falling edges in the coarse pass")
    end = min(length, falls[PERIODS] + 0.1 * (falls[PERIODS] - falls[0]) / PERIODS)
    trace = resolve(folder, "code", circuit, end, vdd, coarse=coarse, slack=CODE_SLACK_S,
                    spacing=CODE_BREAK_S)
    try:
        frequency, high, low = code_clock(trace.times, trace["osc"], vdd / 2)
    except ClockError as error:
        raise ClockError(f"code {code}: {error}") from None
    return Code(code, frequency, high, low, trace.passes)


def measure_codes(run, header, netlist, vdd, count):
    """Both end codes first at the longest length; between them the periods are interpolated
    geometrically, as the taps are, to size each code's coarse pass."""
    longest = (PERIODS + 1) * LONGEST_PERIOD_S
    ends = {code: measure_code(run, header, netlist, vdd, code, longest) for code in (0, CODES - 1)}
    first, last = 1 / ends[0].frequency_hz, 1 / ends[CODES - 1].frequency_hz

    def length(code):
        period = first * (last / first) ** (code / (CODES - 1))
        return min(longest, (PERIODS + 1) * period * 1.15 + 0.2e-6)

    with ThreadPoolExecutor(max_workers=count) as pool:
        middle = list(pool.map(lambda code: measure_code(run, header, netlist, vdd, code,
                                                         length(code)), range(1, CODES - 1)))
    return [ends[0]] + middle + [ends[CODES - 1]]


def settling(run, header, netlist, vdd):
    """Time from the switch of 31 to 32 to the end of the first period after which every
    period lies within SETTLE_WITHIN of the mean of the run's last three."""
    codes = ((0.0, SETTLE_FROM), (SETTLE_SWITCH_S, NOMINAL_CODE))
    circuit = bench(header, netlist, vdd, codes=codes, settled=True,
                    title="clock_osc trim settling from 31 to 32")
    trace = resolve(run / "settling", "settling", circuit, SETTLE_STOP_S, vdd)
    rises = edges(trace.times, trace["osc"], vdd / 2)
    rises = rises[rises > SETTLE_SWITCH_S]
    periods = np.diff(rises)
    if periods.size < 6:
        raise ClockError("the settling run holds fewer than six periods after the switch")
    final_period = periods[-3:].mean()
    off = np.nonzero(np.abs(periods / final_period - 1) > SETTLE_WITHIN)[0]
    first_good = 0 if off.size == 0 else off[-1] + 1
    if periods.size - first_good < 3:
        raise ClockError("code 32 has not settled by the end of the settling run")
    high, low = phases(trace.times, trace["osc"], vdd / 2)
    return float(rises[first_good + 1] - SETTLE_SWITCH_S), float(min(high.min(), low.min()))


def main():
    try:
        run, header, netlist, vdd = corner_environment()
        run.mkdir(parents=True, exist_ok=True)
        # the settling run, the longest single run of the search, goes beside the codes
        with ThreadPoolExecutor(max_workers=1) as beside:
            settled = beside.submit(settling, run, header, netlist, vdd)
            codes = measure_codes(run, header, netlist, vdd, workers())
            settle, settle_phase = settled.result()
        frequencies = np.array([code.frequency_hz for code in codes])
        with open(run / "trim_codes.csv", "w") as table:
            table.write("code,frequency_hz,shortest_high_ns,shortest_low_ns,fine_passes\n")
            for code in codes:
                table.write(f"{code.code},{code.frequency_hz:.7g},{code.shortest_high_s * 1e9:.4g},"
                            f"{code.shortest_low_s * 1e9:.4g},{code.passes}\n")
        worst = min(codes, key=lambda code: code.shortest_share)
        if worst.shortest_share < SHORTEST_PHASE:
            raise ClockError(f"code {worst.code} holds a phase of "
                             f"{worst.shortest_share * 100:.1f} % of its period, under a quarter")
        found = search(frequencies)
        if settle_phase * frequencies[NOMINAL_CODE] < SHORTEST_PHASE:
            raise ClockError("the settling run holds a phase under a quarter of the period")
    except ClockError as error:
        print(f"trim search: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {found.code}")
    print(f"trim_frequency_mhz = {found.frequency_hz / 1e6:.6g}")
    print(f"trim_error_pct = {found.error_pct:.4g}")
    print(f"trim_step_max_pct = {found.step_max_pct:.4g}")
    print(f"trim_step_at_code = {found.step_at}")
    print(f"trim_span = {found.span:.4g}")
    print(f"trim_end_distance = {found.end_distance}")
    print(f"trim_lowest_mhz = {frequencies.min() / 1e6:.6g}")
    print(f"trim_highest_mhz = {frequencies.max() / 1e6:.6g}")
    print(f"nominal_frequency_mhz = {frequencies[NOMINAL_CODE] / 1e6:.6g}")
    print(f"settle_us = {settle * 1e6:.4g}")
    print(f"shortest_high_ns = {min(code.shortest_high_s for code in codes) * 1e9:.4g}")
    print(f"shortest_low_ns = {min(code.shortest_low_s for code in codes) * 1e9:.4g}")
    shortest = min(worst.shortest_share, settle_phase * frequencies[NOMINAL_CODE])
    print(f"shortest_phase_pct = {shortest * 100:.4g}")
    print(f"fine_passes = {max(code.passes for code in codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

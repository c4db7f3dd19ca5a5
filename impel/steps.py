"""The on-chip clock driving the co-simulated sequencer: step rate against the clock's own rate.

Runs as a signoff command bench at tt. benches/clock_steps.sp holds the oscillator, the
sequencer and their bridges; every decision of the oscillator is resolved (impel.resolve).
"""

import sys
from pathlib import Path

import numpy as np

from impel.clock import corner_environment
from impel.resolve import ClockError, edges, phases, resolve

FIXTURE = Path("benches/clock_steps.sp")
CLOCKS_PER_STEP = 16
TAPS = tuple(f"s_sel{tap}" for tap in range(17))
STEPS = 1
START_S = 1e-6
# step 2 comes before 50 us at the slowest code-32 clock allowed
COARSE_STOP_S = 50e-6
AFTER_LAST_STEP_S = 1e-6
# with XSPICE devices in the deck ngspice holds trtol at 1, so the coarse pass places each
# decision nearly where the fine one does: 0.08 ns later a decision at tt on the extraction,
# against about 1.3 ns in the oscillator's own benches
STEPS_DRIFT_S = 0.1e-9


def deck(header, netlist, root):
    fixture = (root / FIXTURE).read_text().replace("$ROOT", str(root))
    return ["clock_osc driving the co-simulated sequencer", f".include {header}",
            f".include {netlist}", ".option klu method=gear", fixture]


def tap_rises(trace, vdd):
    """Instants after START at which some tap of the staircase rises, in order."""
    rises = np.sort(np.concatenate([edges(trace.times, trace[tap], vdd / 2) for tap in TAPS]))
    return rises[rises > START_S]


def step_figures(trace, vdd):
    """Mean step time over the first STEPS steps, and the clock's frequency over them."""
    steps = tap_rises(trace, vdd)[:STEPS + 1]
    if steps.size < STEPS + 1:
        raise ClockError(f"{steps.size} tap edges after START, {STEPS + 1} expected")
    rises = edges(trace.times, trace["osc"], vdd / 2)
    inside = rises[(rises >= steps[0]) & (rises <= steps[-1])]
    if inside.size < 2:
        raise ClockError(f"{inside.size} clock edges over the steps")
    osc_hz = (inside.size - 1) / (inside[-1] - inside[0])
    return osc_hz, (steps[-1] - steps[0]) / STEPS


def main():
    try:
        run, header, netlist, vdd = corner_environment()
        root = Path.cwd()
        circuit = deck(header, netlist, root)
        extra = list(TAPS)
        coarse = resolve(run, "steps", circuit, COARSE_STOP_S, vdd, prefix="xosc.", extra=extra,
                         coarse_only=True)
        steps = tap_rises(coarse, vdd)
        stop = COARSE_STOP_S
        if steps.size > STEPS:
            stop = min(stop, steps[STEPS] + AFTER_LAST_STEP_S)
        trace = resolve(run, "steps", circuit, stop, vdd, prefix="xosc.", extra=extra,
                        coarse=coarse, drift=STEPS_DRIFT_S)
        osc_hz, step_s = step_figures(trace, vdd)
        highs, lows = phases(trace.times, trace["osc"], vdd / 2)
        if highs.size == 0 or lows.size == 0:
            raise ClockError("no whole high or low phase of OSC")
    except ClockError as error:
        print(f"clock steps: {error}", file=sys.stderr)
        return 1

    clocks_per_step = osc_hz * step_s
    print(f"osc_frequency_mhz = {osc_hz / 1e6:.6g}")
    print(f"step_rate_khz = {1 / step_s / 1e3:.6g}")
    print(f"stimulus_hz = {1 / step_s / 32:.6g}")
    print(f"clocks_per_step = {clocks_per_step:.6g}")
    print(f"step_ratio_error_pct = {abs(clocks_per_step / CLOCKS_PER_STEP - 1) * 100:.4g}")
    print(f"shortest_high_ns = {highs.min() * 1e9:.4g}")
    print(f"shortest_low_ns = {lows.min() * 1e9:.4g}")
    print(f"shortest_phase_pct = {min(highs.min(), lows.min()) * osc_hz * 100:.4g}")
    print(f"fine_passes = {trace.passes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

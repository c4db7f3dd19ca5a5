"""Fixed-code bench of the on-chip clock: frequency, duty cycle, current, decisions and start-up.

Runs as a signoff command bench on the corner's header and netlist. Every run is resolved
(impel.resolve), so each edge of OSC comes from fine steps across its decision.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from impel.resolve import ClockError, edges, resolve, set_margins, decision_delays, phases

NOMINAL_HZ = 1.2288e6
NOMINAL_CODE = 32
BITS = 6
SETTLED = 0.01
FINAL_PERIODS = 8
SETTLED_PERIODS = 4
TAIL_PERIODS = 3
EDGE_S = 1e-9

SETTLED_STOP_S = 6e-6
ENABLE_AT_S = 1e-6
SUPPLY_RAMP_S = 10e-6
STARTUP_LIMIT_S = 20e-6
DISABLED_SPAN_S = (0.5e-6, 0.95e-6)

SOURCES = ["vdd", "ven"] + [f"vtrim{bit}" for bit in range(BITS)]
CURRENTS = [f"{source}#branch" for source in SOURCES]


def settled_period(rises, count=FINAL_PERIODS):
    """Mean of the last count periods, which must agree within SETTLED."""
    periods = np.diff(rises)
    if periods.size < count:
        raise ClockError(f"{periods.size} periods, {count} needed")
    final = periods[-count:]
    if np.max(np.abs(final / final.mean() - 1)) > SETTLED:
        raise ClockError("the last periods disagree: the clock has not settled")
    return float(final.mean())


def frequency_and_duty(times, volts, level, count=FINAL_PERIODS):
    """Frequency and duty cycle over the last count settled periods."""
    rises = edges(times, volts, level)
    falls = edges(times, volts, level, rising=False)
    period = settled_period(rises, count)
    highs = [fall - rise for rise in rises[-count - 1:-1]
             for fall in falls[(falls > rise) & (falls < rise + period)][:1]]
    if len(highs) != count:
        raise ClockError("a period without its falling edge")
    return 1 / period, float(np.mean(highs)) / period


def startup_time(times, volts, level, start, final=None):
    """From start to the end of the first period after which every period lies within
    SETTLED of the final one, taken from the last periods unless given."""
    rises = edges(times, volts, level)
    rises = rises[rises > start]
    if final is None:
        final = settled_period(rises)
    periods = np.diff(rises)
    off = np.nonzero(np.abs(periods / final - 1) > SETTLED)[0]
    first_good = 0 if off.size == 0 else off[-1] + 1
    if periods.size - first_good < TAIL_PERIODS:
        raise ClockError("the clock has not settled by the end of the run")
    return float(rises[first_good + 1] - start)


def mean_over(times, values, start, end):
    """Time average of a waveform with uneven steps."""
    inside = (times >= start) & (times <= end)
    if np.count_nonzero(inside) < 2:
        raise ClockError("no points to average over")
    times, values = times[inside], values[inside]
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def trim_levels(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(BITS)]


def bench(header, netlist, vdd, codes=((0.0, NOMINAL_CODE),), enable_at=None, supply_ramp=None,
          settled=False, title="clock_osc bench"):
    """The oscillator with its sources and load.

    codes lists (time, code) steps of TRIM, each switched with EDGE_S edges. EN is high from
    the start unless enable_at is given; with supply_ramp, VDD, EN and TRIM rise together over
    that time. settled starts from an operating point with the latch and capacitors set, so
    the threshold is settled at t = 0."""
    lines = [title, f".include {header}", f".include {netlist}", ".option klu method=gear"]
    if supply_ramp:
        lines += [f"vdd vdd 0 pwl(0 0 {supply_ramp:.9g} {vdd})",
                  f"ven en_src 0 pwl(0 0 {supply_ramp:.9g} {vdd})"]
    elif enable_at is not None:
        lines += [f"vdd vdd 0 {vdd}",
                  f"ven en_src 0 pwl(0 0 {enable_at:.9g} 0 {enable_at + 20e-9:.9g} {vdd})"]
    else:
        lines += [f"vdd vdd 0 {vdd}", f"ven en_src 0 {vdd}"]
    lines.append("ren en_src en 1k")

    for bit in range(BITS):
        levels = [(time, trim_levels(code, vdd)[bit]) for time, code in codes]
        if supply_ramp:
            source = f"pwl(0 0 {supply_ramp:.9g} {levels[0][1]})"
        elif len(levels) == 1:
            source = f"{levels[0][1]}"
        else:
            points = [(0.0, levels[0][1])]
            for time, level in levels[1:]:
                points += [(time, points[-1][1]), (time + EDGE_S, level)]
            source = "pwl(" + " ".join(f"{time:.9g} {level:g}" for time, level in points) + ")"
        lines += [f"vtrim{bit} t{bit}_src 0 {source}", f"rtrim{bit} t{bit}_src t{bit} 1k"]

    # a few gate inputs of the sequencer's clock mux and their wire
    lines += ["xdut vdd 0 en t5 t4 t3 t2 t1 t0 osc clock_osc", "cload osc 0 20f"]
    if settled:
        lines.append(f".ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.ca)=0 v(xdut.cb)=0")
    return lines


def shortest(runs, vdd):
    """Shortest high and low phase of OSC over every (trace, start) run, after its start; while
    the supply ramps, half the final supply is no edge of the clock."""
    highs, lows = zip(*(phases(trace.times, trace["osc"], vdd / 2, start) for trace, start in runs))
    highs, lows = np.concatenate(highs), np.concatenate(lows)
    if highs.size == 0 or lows.size == 0:
        raise ClockError("no whole high or low phase")
    return float(highs.min()), float(lows.min())


def startup_run(run, name, circuit, vdd, start, period, stop, drift):
    """Start-up time of one resolved run; the fine passes end a few periods after the coarse
    pass has settled, and run to stop only if that was too early. drift comes from the
    settled run at the same corner."""
    coarse = resolve(run, name, circuit, stop, vdd, extra=CURRENTS, coarse_only=True)
    try:
        settle = start + startup_time(coarse.times, coarse["osc"], vdd / 2, start, period)
        early = min(stop, settle + (TAIL_PERIODS + 1.5) * period)
    except ClockError:
        early = stop
    for end in sorted({early, stop}):
        trace = resolve(run, name, circuit, end, vdd, extra=CURRENTS, coarse=coarse,
                        drift=drift)
        try:
            return trace, startup_time(trace.times, trace["osc"], vdd / 2, start, period)
        except ClockError as error:
            failure = error
    raise ClockError(f"{name}: {failure}")


def settle(run, header, netlist, vdd):
    """The settled run at the nominal code and its period."""
    circuit = bench(header, netlist, vdd, settled=True, title="clock_osc settled")
    settled = resolve(run, "settled", circuit, SETTLED_STOP_S, vdd, extra=CURRENTS)
    frequency, duty = frequency_and_duty(settled.times, settled["osc"], vdd / 2, SETTLED_PERIODS)
    return settled, frequency, duty


def measure(run, header, netlist, vdd):
    """Figures of the settled run at one corner."""
    settled, frequency, duty = settle(run, header, netlist, vdd)
    times, osc = settled.times, settled["osc"]
    period = 1 / frequency
    rises = edges(times, osc, vdd / 2)
    supply = sum(np.abs(settled[name]) for name in CURRENTS)
    running = mean_over(times, supply, rises[0], rises[-1])
    delay_a, delay_b = decision_delays(settled, vdd)
    margins = set_margins(settled, vdd)
    high, low = shortest([(settled, 0.0)], vdd)
    return {
        "frequency_mhz": frequency / 1e6,
        "frequency_error_pct": (frequency / NOMINAL_HZ - 1) * 100,
        "duty_pct": duty * 100,
        "supply_ua": running * 1e6,
        "comparator_delay_ns": max(delay_a.max(), delay_b.max()) * 1e9,
        "comparator_a_delay_ns": delay_a.max() * 1e9,
        "comparator_b_delay_ns": delay_b.max() * 1e9,
        "set_margin_ns": margins.min() * 1e9,
        "shortest_high_ns": high * 1e9,
        "shortest_low_ns": low * 1e9,
        "shortest_phase_pct": min(high, low) / period * 100,
        "fine_passes": settled.passes,
    }


def measure_startup(run, header, netlist, vdd, workers=1):
    """Start-up from EN and from the supply, judged against the settled period."""
    settled, frequency, _ = settle(run, header, netlist, vdd)
    period = 1 / frequency
    enable_circuit = bench(header, netlist, vdd, enable_at=ENABLE_AT_S, title="clock_osc enable")
    supply_circuit = bench(header, netlist, vdd, supply_ramp=SUPPLY_RAMP_S,
                           title="clock_osc supply")
    supply_start = 0.9 * SUPPLY_RAMP_S
    cases = [("enable", enable_circuit, ENABLE_AT_S), ("supply", supply_circuit, supply_start)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(startup_run, run, name, circuit, vdd, start, period,
                            start + STARTUP_LIMIT_S + (TAIL_PERIODS + 1.5) * period,
                            settled.drift)
                for name, circuit, start in cases]
        (enable, enable_startup), (powered, supply_startup) = [job.result() for job in jobs]

    disabled = mean_over(enable.times, sum(np.abs(enable[name]) for name in CURRENTS),
                         *DISABLED_SPAN_S)
    high, low = shortest([(enable, ENABLE_AT_S), (powered, supply_start)], vdd)
    margins = np.concatenate([set_margins(enable, vdd, after=ENABLE_AT_S),
                              set_margins(powered, vdd, after=supply_start)])
    return {
        "disabled_na": disabled * 1e9,
        "startup_us": enable_startup * 1e6,
        "startup_supply_us": supply_startup * 1e6,
        "set_margin_startup_ns": margins.min() * 1e9,
        "shortest_high_ns": high * 1e9,
        "shortest_low_ns": low * 1e9,
        "shortest_phase_pct": min(high, low) / period * 100,
        "fine_passes": max(trace.passes for trace in (settled, enable, powered)),
    }


def corner_environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise ClockError(f"{missing.args[0]} is not set; run through signoff") from None


# runs of one corner side by side, one ngspice thread each; CI starts this configuration
# under nice 19 with four jobs, so the workers fill cores that the channel's configuration
# leaves idle, and eight a corner slowed every run by switching (design notes)
def workers():
    return max(1, int(os.environ.get("IMPEL_WORKERS", "4")))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m impel.clock")
    parser.add_argument("--startup", action="store_true",
                        help="start-up from EN and from the supply instead of the settled run")
    args = parser.parse_args(argv)
    try:
        run, header, netlist, vdd = corner_environment()
        if args.startup:
            figures = measure_startup(run, header, netlist, vdd, workers())
        else:
            figures = measure(run, header, netlist, vdd)
    except ClockError as error:
        print(f"clock bench: {error}", file=sys.stderr)
        return 1
    formats = {"fine_passes": "{:d}"}
    for name, value in figures.items():
        print(f"{name} = " + formats.get(name, "{:.6g}").format(value))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Channel bench: the sensor's and the reference resistor's rigs in two runs side by side.

Runs as a signoff command bench on the corner's header and netlist. The two rigs share nothing
but the corner, so each is its own deck (benches/PREFIX_sensor.sp and benches/PREFIX_reference.sp,
PREFIX channel in CI and clock_channel for the run on a clean clock at the oscillator's
frequency) in its own folder of the run; the supply figures come from the sensor's deck, and
the admittance figures from impel.post over both. With --count the sequencers' frequency
counts are checked against the run's osc_hz (impel.count).
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from impel import count, extract, model, post

HALVES = ("sensor", "reference")
# figures the sensor's deck prints; a missing one fails the bench
SUPPLY = ["idd_ua", "idd_bias_ua", "idd_dac_ua", "idd_conveyor_ua", "idd_integrator_ua",
          "idd_adc_ua", "idd_references_ua"]
CLOCK = ["osc_frequency_mhz"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m impel.channel")
    parser.add_argument("--reference-ohm", type=float, required=True,
                        help="the reference deck's rref")
    parser.add_argument("--band", type=int, choices=sorted(post.BAND_CAP_F), default=3)
    parser.add_argument("--decks", default="channel", choices=["channel", "clock_channel"],
                        help="the pair of decks, benches/DECKS_sensor.sp and _reference.sp")
    parser.add_argument("--divider", type=int, choices=range(32), default=None,
                        help="DIV of a run on the oscillator's clock, whose streams carry a count")
    parser.add_argument("--count", action="store_true",
                        help="check each sequencer's count against the run's osc_hz")
    args = parser.parse_args(argv)

    clock_hz = count.clock_from_environment() if args.count else None
    if args.count and clock_hz is None:
        print("channel: SIGNOFF_OSC_HZ is not set; run with --at osc_hz=...", file=sys.stderr)
        return 1
    expect = {"sensor": SUPPLY + (CLOCK if args.decks == "clock_channel" else []),
              "reference": []}
    try:
        corner = model.corner_from_environment()
        decks = {half: model.ROOT / "benches" / f"{args.decks}_{half}.sp" for half in HALVES}
        with ThreadPoolExecutor(max_workers=len(HALVES)) as pool:
            futures = {half: pool.submit(model.simulate, decks[half], corner, expect[half])
                       for half in HALVES}
            runs = {half: future.result() for half, future in futures.items()}
        folders = {half: runs[half][1] for half in HALVES}
        figures = post.figures(folders["sensor"], folders["reference"], args.reference_ohm,
                               args.band, args.divider)
    except (model.ModelError, extract.StreamError, OSError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1

    for name in expect["sensor"]:
        print(f"{name} = {runs['sensor'][0][name]:.10g}")
    for line in figures:
        print(line)
    if not args.count:
        return 0
    lines, failures = count.check(folders, clock_hz)
    for line in lines:
        print(line)
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

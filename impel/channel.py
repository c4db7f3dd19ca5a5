"""Channel bench: the sensor's and the reference resistor's rigs in two runs side by side.

Runs as a signoff command bench on the corner's header and netlist. The two rigs share nothing
but the corner, so each is its own deck (benches/channel_sensor.sp, benches/channel_reference.sp)
in its own folder of the run; the supply figures come from the sensor's deck, and the admittance
figures from impel.post over both.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from impel import extract, model, post

HALVES = ("sensor", "reference")
# figures the sensor's deck prints; a missing one fails the bench
SUPPLY = ["idd_ua", "idd_bias_ua", "idd_dac_ua", "idd_conveyor_ua", "idd_integrator_ua",
          "idd_adc_ua", "idd_references_ua"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m impel.channel")
    parser.add_argument("--reference-ohm", type=float, required=True,
                        help="the reference deck's rref")
    parser.add_argument("--band", type=int, choices=sorted(post.BAND_CAP_F), default=3)
    args = parser.parse_args(argv)

    try:
        corner = model.corner_from_environment()
        decks = [model.ROOT / "benches" / f"channel_{half}.sp" for half in HALVES]
        expect = {"sensor": SUPPLY, "reference": []}
        with ThreadPoolExecutor(max_workers=len(HALVES)) as pool:
            runs = dict(zip(HALVES, pool.map(
                lambda pair: model.simulate(pair[1], corner, expect[pair[0]]),
                zip(HALVES, decks))))
        figures = post.figures(runs["sensor"][1], runs["reference"][1], args.reference_ohm,
                               args.band)
    except (model.ModelError, extract.StreamError, OSError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1

    for name in SUPPLY:
        print(f"{name} = {runs['sensor'][0][name]:.10g}")
    for line in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

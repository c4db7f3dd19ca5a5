"""Channel bench figures from the code streams and electrode voltages of one run."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from impel import extract

BAND_CAP_F = {0: 44e-12, 1: 22e-12, 2: 11e-12, 3: 5.5e-12}
SPAN_V = 1.2
CODES = 256


def read_record(path):
    """Time and value columns of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise extract.StreamError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise extract.StreamError(f"{path}: no voltage record")
    return data[:, 0], data[:, 1]


def recover(run, name, band, divider=None):
    """Uncalibrated admittance of one channel instance of the run.

    With a divider setting the frequency is the sequencer's own count of its
    clock, as on the on-chip clock; otherwise it comes from the sample instants.
    """
    stream = extract.read_stream(run / f"codes_{name}.txt")
    if divider is None:
        frequency = extract.stream_frequency(stream)
    else:
        frequency = extract.counted_frequency(stream, divider)
    origin = extract.time_origin(stream)
    times, volts = read_record(run / f"electrode_{name}.txt")
    periods = extract.measured_periods(stream)
    voltage = extract.voltage_fundamental(times, volts, frequency, origin, periods)
    current = extract.current_phasor(stream.windows, frequency, SPAN_V / CODES, BAND_CAP_F[band])
    return frequency, current / voltage


def figures(sensor_run, reference_run, reference_ohm, band, divider=None):
    """The channel bench's figure lines from the sensor's and the reference's records."""
    frequency, sensor = recover(sensor_run, "sensor", band, divider)
    _, reference = recover(reference_run, "reference", band, divider)

    gain = extract.gain_from_reference(reference, reference_ohm)
    expected = extract.sensor_admittance(frequency)
    magnitude, phase = extract.errors(gain * sensor, expected)
    reference_phase = abs(math.degrees(np.angle(reference)))
    return [
        f"frequency_hz = {frequency:.6g}",
        f"sensor_us = {abs(gain * sensor) * 1e6:.6g}",
        f"sensor_deg = {math.degrees(np.angle(sensor)):.6g}",
        f"expected_us = {abs(expected) * 1e6:.6g}",
        f"expected_deg = {math.degrees(np.angle(expected)):.6g}",
        f"gain = {gain:.6g}",
        f"mag_error_pct = {magnitude:.6g}",
        f"phase_error_deg = {phase:.6g}",
        f"reference_phase_deg = {reference_phase:.6g}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m impel.post")
    parser.add_argument("--reference-ohm", type=float, required=True)
    parser.add_argument("--band", type=int, choices=sorted(BAND_CAP_F), default=3)
    parser.add_argument("--run", type=Path, default=None)
    parser.add_argument("--divider", type=int, choices=range(32), default=None,
                        help="DIV of a run on the on-chip clock, whose streams carry a count")
    args = parser.parse_args(argv)

    run = args.run or Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = figures(run, run, args.reference_ohm, args.band, args.divider)
    except extract.StreamError as error:
        print(f"channel post: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

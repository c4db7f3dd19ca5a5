"""Admittance from the IMPEL code stream.

Sign chain, written once: current that flows from DRV through the electrode
into SNS is drawn out of the integrator's summing node (one eighth of it,
through the conveyor's mirror), so the integrator output rises, and the SAR
reports a rising DOUT.  A quarter charge is therefore Qk = C (Vk - V(k-1))
with Vk = DOUT_k * LSB, and with the time origin at the middle of step 0,
where the staircase fundamental rises through VCOM,

    I = Q1 - Q2 - Q3 + Q4        Q = Q3 + Q4 - Q1 - Q2
    i_electrode = MIRROR * (w / 4) * (I + jQ)

is the electrode current phasor referred to sin(w t).
"""

import math
from dataclasses import dataclass

import numpy as np

MIRROR = 8
SAMPLES_PER_WINDOW = 5
CODE_MAX = 255

# frequency count of the on-chip clock: clock cycles over 64 periods of REF
REF_HZ = 32768.0
REF_PERIODS = 64
CLOCKS_PER_PERIOD = 512

SENSOR_SERIES_OHM = 100.0
SENSOR_PARALLEL_F = 20e-12
SENSOR_PARALLEL_OHM = 4e6


class StreamError(ValueError):
    """The code stream is empty, truncated or garbled."""


@dataclass
class Window:
    index: int
    times_ps: list
    codes: list

    @property
    def period_s(self):
        return (self.times_ps[4] - self.times_ps[0]) * 1e-12


@dataclass
class Stream:
    windows: list
    done_ps: int
    count: int = None


def parse_stream(text, source="code stream"):
    """Windows of five conversions each, from the sequencer's code file."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise StreamError(f"{source}: empty")

    done_ps = None
    count = None
    records = []
    for number, fields in enumerate(lines, 1):
        if done_ps is not None:
            raise StreamError(f"{source}: line {number} follows the done line")
        if fields[0] == "done":
            if len(fields) != 2 or not fields[1].isdigit():
                raise StreamError(f"{source}: line {number}: bad done line")
            done_ps = int(fields[1])
            continue
        if fields[0] == "count":
            if len(fields) != 2 or not fields[1].isdigit():
                raise StreamError(f"{source}: line {number}: bad count line")
            if count is not None:
                raise StreamError(f"{source}: line {number}: second count line")
            count = int(fields[1])
            continue
        if count is not None:
            raise StreamError(f"{source}: line {number}: conversion after the count line")
        if len(fields) != 4 or not all(f.isdigit() for f in fields):
            raise StreamError(f"{source}: line {number}: expected 'TIME_PS WINDOW QIDX DOUT'")
        time_ps, window, qidx, code = (int(f) for f in fields)
        if code > CODE_MAX:
            raise StreamError(f"{source}: line {number}: code {code} out of range")
        records.append((number, time_ps, window, qidx, code))

    if done_ps is None:
        raise StreamError(f"{source}: truncated, no done line")
    if not records:
        raise StreamError(f"{source}: no conversions")

    windows = []
    for position, (number, time_ps, window, qidx, code) in enumerate(records):
        expected_window, expected_qidx = divmod(position, SAMPLES_PER_WINDOW)
        if (window, qidx) != (expected_window, expected_qidx):
            raise StreamError(
                f"{source}: line {number}: window {window} sample {qidx}, "
                f"expected window {expected_window} sample {expected_qidx}")
        if qidx == 0:
            windows.append(Window(window, [], []))
        elif time_ps <= windows[-1].times_ps[-1]:
            raise StreamError(f"{source}: line {number}: time does not advance")
        windows[-1].times_ps.append(time_ps)
        windows[-1].codes.append(code)

    if len(windows[-1].codes) != SAMPLES_PER_WINDOW:
        raise StreamError(f"{source}: truncated, window {windows[-1].index} is incomplete")
    if done_ps < windows[-1].times_ps[-1]:
        raise StreamError(f"{source}: done before the last conversion")
    return Stream(windows, done_ps, count)


def read_stream(path):
    with open(path) as handle:
        return parse_stream(handle.read(), source=str(path))


def quarter_sums(codes, lsb_v, cap_f):
    """In-phase and quadrature charge sums of one window, in coulombs."""
    volts = np.asarray(codes, dtype=float) * lsb_v
    q1, q2, q3, q4 = cap_f * np.diff(volts)
    return q1 - q2 - q3 + q4, q3 + q4 - q1 - q2


def current_phasor(windows, frequency_hz, lsb_v, cap_f):
    """Electrode current phasor (sine reference), averaged over the windows."""
    omega = 2 * math.pi * frequency_hz
    sums = [quarter_sums(w.codes, lsb_v, cap_f) for w in windows]
    in_phase = np.mean([s[0] for s in sums])
    quadrature = np.mean([s[1] for s in sums])
    return MIRROR * omega / 4 * complex(in_phase, quadrature)


def stream_frequency(stream):
    """f0 from the sample instants: V0 to V4 spans one period."""
    periods = [w.period_s for w in stream.windows]
    return 1.0 / float(np.mean(periods))


def counted_frequency(stream, divider):
    """f0 from the sequencer's own count of its clock, at divider setting DIV."""
    if stream.count is None:
        raise StreamError("the stream has no count line")
    if stream.count == 0:
        raise StreamError("count 0: no reference clock reached the counter")
    clock_hz = stream.count * REF_HZ / REF_PERIODS
    return clock_hz / (CLOCKS_PER_PERIOD * (divider + 1))


def time_origin(stream):
    """Middle of step 0 ahead of the first window: V0 lies a quarter period later."""
    period = 1.0 / stream_frequency(stream)
    return stream.windows[0].times_ps[0] * 1e-12 - period / 4


def measured_periods(stream):
    """Whole periods from the first window's origin to the last window's V3."""
    return 2 * len(stream.windows) - 1


def voltage_fundamental(times, volts, frequency_hz, origin_s, periods):
    """Fundamental phasor of a sampled waveform over whole periods from origin_s.

    The waveform may be sampled unevenly; it is integrated by trapezoids.
    Returns a + jb for a sin(w (t - t0)) + b cos(w (t - t0)).
    """
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.size < 2 or times.size != volts.size:
        raise StreamError("voltage record is empty or uneven")
    if np.any(np.diff(times) < 0):
        raise StreamError("voltage record: time does not advance")
    span = periods / frequency_hz
    end = origin_s + span
    if times[0] > origin_s or times[-1] < end:
        raise StreamError(
            f"voltage record covers {times[0]:.6g} to {times[-1]:.6g} s, "
            f"needs {origin_s:.6g} to {end:.6g} s")

    grid = np.concatenate(([origin_s], times[(times > origin_s) & (times < end)], [end]))
    wave = np.interp(grid, times, volts)
    phase = 2 * math.pi * frequency_hz * (grid - origin_s)
    a = 2 / span * np.trapezoid(wave * np.sin(phase), grid)
    b = 2 / span * np.trapezoid(wave * np.cos(phase), grid)
    return complex(a, b)


def sensor_admittance(frequency_hz):
    omega = 2 * math.pi * frequency_hz
    branch = 1 / (1 / SENSOR_PARALLEL_OHM + 1j * omega * SENSOR_PARALLEL_F)
    return 1 / (SENSOR_SERIES_OHM + branch)


def gain_from_reference(measured_reference, reference_ohm):
    """Magnitude calibration from the reference resistor run."""
    return (1 / reference_ohm) / abs(measured_reference)


def errors(measured, expected):
    """Magnitude error in percent and phase error in degrees, both absolute."""
    magnitude = abs(abs(measured) / abs(expected) - 1) * 100
    phase = math.degrees(math.remainder(np.angle(measured) - np.angle(expected), 2 * math.pi))
    return magnitude, abs(phase)

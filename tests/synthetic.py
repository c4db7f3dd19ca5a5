import cmath
import math

from impel import extract

FREQUENCY = 2400.0
CAP = 5.5e-12
LSB = 1.2 / 256
PERIOD_PS = round(1e12 / FREQUENCY)


def integrator_codes(current, cap, lsb, dither, reset_code=128.3, origin=0.0):
    """Codes V0..V4 of one window for a sine-referenced current phasor."""
    omega = 2 * math.pi * FREQUENCY
    start = origin + 0.25 / FREQUENCY
    codes = []
    for k in range(5):
        t = start + k * 0.25 / FREQUENCY
        charge = (current * (cmath.exp(1j * omega * t) - cmath.exp(1j * omega * start)) / (1j * omega)).imag
        volts = charge / extract.MIRROR / cap
        codes.append(math.floor(volts / lsb + reset_code + dither / 4))
    return codes


def stream_text(windows_codes, period_ps=PERIOD_PS, first_ps=None):
    first_ps = period_ps + period_ps // 4 if first_ps is None else first_ps
    lines = []
    for window, codes in enumerate(windows_codes):
        base = first_ps + 2 * window * period_ps
        for qidx, code in enumerate(codes):
            lines.append(f"{base + qidx * period_ps // 4} {window} {qidx} {code}")
    lines.append(f"done {first_ps + 2 * len(windows_codes) * period_ps}")
    return "\n".join(lines) + "\n"


def response(admittance, voltage, cap=CAP, lsb=LSB, dithers=(0, 1, 2, 3)):
    current = admittance * voltage
    windows = []
    for w, d in enumerate(dithers):
        first = PERIOD_PS + PERIOD_PS // 4 + 2 * w * PERIOD_PS
        times = [first + k * (PERIOD_PS // 4) for k in range(5)]
        codes = integrator_codes(current, cap, lsb, d, origin=(2 * w + 1) / FREQUENCY)
        windows.append(extract.Window(w, times, codes))
    return extract.Stream(windows, windows[-1].times_ps[-1])

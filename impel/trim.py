"""Trim search of the on-chip clock: every code in one transient, then the code nearest 1.2288 MHz.

Runs as a signoff command bench. TRIM steps through the codes 0 to 63 in one ngspice run of
clock_osc on the corner's header and netlist; each code is held for a slot, and its frequency
is taken over the slot's last periods, after the threshold has settled.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from impel.clock import ClockError, edges, read_columns

TARGET_HZ = 1.2288e6
CODES = 64
BITS = 6
FIRST_SLOT_S = 12e-6
SLOT_S = 5e-6
SETTLE_S = 2e-6
GUARD_S = 0.1e-6
EDGE_S = 1e-9
ENABLE_S = 1e-6

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


@dataclass
class Search:
    code: int
    frequency_hz: float
    error_pct: float
    step_max_pct: float
    step_at: int
    span: float
    end_distance: int


def schedule():
    """Start and end of each code's slot."""
    starts = [0.0] + [FIRST_SLOT_S + SLOT_S * (code - 1) for code in range(1, CODES)]
    ends = starts[1:] + [starts[-1] + SLOT_S]
    return list(zip(starts, ends))


def bit_source(bit, vdd):
    """PWL of one TRIM bit over the schedule, with EDGE_S edges."""
    points = [(0.0, 0.0)]
    level = 0
    for code, (start, _) in enumerate(schedule()):
        value = (code >> bit) & 1
        if value != level:
            points += [(start, level * vdd), (start + EDGE_S, value * vdd)]
            level = value
    return " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)


def deck(header, netlist, vdd):
    stop = schedule()[-1][1]
    lines = ["clock_osc trim search", f".include {header}", f".include {netlist}",
             ".option method=gear", f"vdd vdd 0 {vdd}",
             f"ven en_src 0 pwl(0 0 {ENABLE_S} 0 {ENABLE_S + 20e-9} {vdd})", "ren en_src en 1k"]
    for bit in range(BITS):
        lines += [f"vtrim{bit} t{bit}_src 0 pwl({bit_source(bit, vdd)})", f"rtrim{bit} t{bit}_src t{bit} 1k"]
    lines += ["xdut vdd 0 en t5 t4 t3 t2 t1 t0 osc clock_osc", "cload osc 0 20f",
              ".control", "save osc", f"tran 2n {stop:.9g}", "wrdata trim.txt v(osc)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_frequencies(times, volts, level, slots):
    """Mean frequency of each slot over its last SLOT_S - SETTLE_S, clear of the next code's
    edge by GUARD_S; the first slot, which holds the start-up, is measured the same way."""
    rises = edges(times, volts, level)
    frequencies = []
    for code, (start, end) in enumerate(slots):
        inside = rises[(rises >= end - SLOT_S + SETTLE_S) & (rises <= end - GUARD_S)]
        if inside.size < 2:
            raise ClockError(f"code {code}: fewer than two rising edges in its slot")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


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


def main():
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"trim search: {missing.args[0]} is not set; run through signoff", file=sys.stderr)
        return 1

    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    (run / "trim.sp").write_text(deck(header, netlist, vdd))
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "trim.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        print(f"trim search: ngspice failed, see {run / 'trim.log'}", file=sys.stderr)
        return 1

    try:
        times, (osc,) = read_columns(run / "trim.txt", 1)
        frequencies = code_frequencies(times, osc, vdd / 2, schedule())
        found = search(frequencies)
    except ClockError as error:
        print(f"trim search: {error}", file=sys.stderr)
        return 1

    with open(run / "trim_codes.csv", "w") as table:
        table.write("code,frequency_hz\n")
        for code, frequency in enumerate(frequencies):
            table.write(f"{code},{frequency:.6g}\n")
    print(f"trim_code = {found.code}")
    print(f"trim_frequency_mhz = {found.frequency_hz / 1e6:.6g}")
    print(f"trim_error_pct = {found.error_pct:.4g}")
    print(f"trim_step_max_pct = {found.step_max_pct:.4g}")
    print(f"trim_step_at_code = {found.step_at}")
    print(f"trim_span = {found.span:.4g}")
    print(f"trim_end_distance = {found.end_distance}")
    print(f"trim_lowest_mhz = {frequencies.min() / 1e6:.6g}")
    print(f"trim_highest_mhz = {frequencies.max() / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Oscillator transients whose every decision is simulated with fine steps.

A coarse pass finds the decisions. Each later pass adds a breakpoint source with a corner every
BREAK_S over a window around each decision, so that ngspice must step finely there, and is
accepted once every decision it shows lies inside a window whose steps are all fine.

A decision is the regenerative part of a comparator's edge: from LEAD_S before its set pulse
starts the rise (through SET_START of the supply) that takes it past half the supply, through
the latch's flip, OSC's edge and the capacitor's reset, to TAIL_S after the last of them.
Before it, the capacitor's ramp and the comparator's output stage move slowly (about 35 mV/ns
on cmpa at tt), the output buffer leaves its rail some 7 ns before the set pulse starts, and
ngspice's own error control follows them.
"""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COARSE_S = 2e-9
FINE_S = 0.1e-9
# ngspice cuts its step after every breakpoint and lets it grow again, so the longest step
# between corners is about 0.53 of their spacing (0.080 ns at 0.15 ns, 0.126 ns at 0.24 ns on
# the extracted oscillator); corners every 0.17 ns give about 0.09 ns at 12 % fewer points than
# 0.15 ns, and every accepted pass is still checked against FINE_S
BREAK_S = 0.17e-9
LEAD_S = 6e-9
TAIL_S = 4e-9
GUARD_S = 1e-9
MERGE_S = 100e-9
DECISION_S = 100e-9
DRIFT_S = 1.3e-9
SPAN_SLACK_S = 2e-9
SLACK_S = 2e-9
# a decision that fell outside its window moves later in the next pass, by about 5 ns at fast
# (coarse steps cut it short), so its next window runs this far past it
RETRY_S = 25e-9
SPREAD_S = 0.3e-9
MAX_SLACK_S = 10e-9
RECENT = 6
SET_START = 0.05
PASSES = 4

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
PROBED = ("ca", "cb", "vth", "seta", "setb", "q", "qb")


class ClockError(ValueError):
    """A waveform too short, flat or garbled to give the figure, or a run that failed."""


def edges(times, volts, level, rising=True):
    """Interpolated instants at which the waveform crosses level."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.size < 2 or times.size != volts.size or np.any(np.diff(times) < 0):
        raise ClockError("waveform is empty, uneven or runs backwards")
    below, above = volts[:-1] < level, volts[1:] >= level
    if not rising:
        below, above = volts[:-1] > level, volts[1:] <= level
    index = np.nonzero(below & above)[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return times[index] + fraction * (times[index + 1] - times[index])


@dataclass
class Trace:
    """One pass: its time points and the saved vectors by name."""
    times: np.ndarray
    vectors: dict
    windows: list
    passes: int = 0
    drift: float = DRIFT_S

    def __getitem__(self, name):
        return self.vectors[name]


@dataclass
class Decisions:
    starts: np.ndarray
    osc_edges: np.ndarray
    set_ends: np.ndarray

    def all(self):
        return np.sort(np.concatenate([self.starts, self.osc_edges, self.set_ends]))


def merge(spans, gap=MERGE_S):
    """Spans sorted, with those that overlap or lie closer than gap joined."""
    merged = []
    for start, end in sorted(spans):
        if merged and start <= merged[-1][1] + gap:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def pulse_starts(times, volts, vdd):
    """For each rise of a set pulse through half the supply, its last rise through SET_START of
    the supply before it. Wiggles that never reach half the supply, as the set nodes show while
    the supply ramps, start no decision."""
    low = edges(times, volts, SET_START * vdd)
    half = edges(times, volts, vdd / 2)
    index = np.searchsorted(low, half, side="right") - 1
    return np.unique(low[index[index >= 0]])


def decisions(trace, vdd, prefix="xdut."):
    """Set pulse starts, OSC edges and set pulse ends of one pass."""
    times, half = trace.times, vdd / 2
    starts = [pulse_starts(times, trace[prefix + name], vdd) for name in ("seta", "setb")]
    osc = [edges(times, trace["osc"], half, rising) for rising in (True, False)]
    ends = [edges(times, trace[prefix + name], half, rising=False) for name in ("seta", "setb")]
    return Decisions(np.sort(np.concatenate(starts)), np.sort(np.concatenate(osc)),
                     np.sort(np.concatenate(ends)))


def decision_ends(found):
    """End of each decision: the last OSC edge or set pulse end after its set pulse starts and
    before the next one starts, or DECISION_S after the start when there is none (a coarse pass
    may leave a set pulse below half the supply). At a low supply one decision can take
    hundreds of ns and show several such events."""
    following = np.append(found.starts[1:], np.inf)
    events = np.sort(np.concatenate([found.osc_edges, found.set_ends]))
    ends = []
    for start, after in zip(found.starts, following):
        later = events[(events > start) & (events < after)]
        ends.append(later[-1] if later.size else start + DECISION_S)
    return np.asarray(ends)


def decision_windows(found, stop, predicted=(), spans=(), slack=()):
    """Windows from LEAD_S before each set pulse's start to TAIL_S after its decision's end,
    and around every other event, joined; predicted starts get the given spans, widened on
    both sides by their slack."""
    windows = [(start - LEAD_S, end + TAIL_S)
               for start, end in zip(found.starts, decision_ends(found))]
    windows += [(moment - LEAD_S, moment + TAIL_S) for moment in found.all()]
    slack = np.broadcast_to(np.asarray(slack if len(slack) else 0.0), np.shape(predicted))
    windows += [(start - LEAD_S - extra, start + span + TAIL_S + extra)
                for start, span, extra in zip(predicted, spans, slack)]
    return [(max(start, 0.0), min(end, stop)) for start, end in merge(windows) if start < stop]


def unresolved(trace, found, guard=GUARD_S, fine=FINE_S):
    """Decisions outside every window (by guard), and windows with a step over fine, as
    (time, reason) in time order."""
    problems = []
    for moment in found.all():
        if not any((start + guard <= moment or start <= 0.0) and moment <= end - guard
                   for start, end in trace.windows):
            problems.append((moment, f"decision at {moment * 1e9:.2f} ns outside the fine windows"))
    for start, end in trace.windows:
        inside = trace.times[(trace.times >= start) & (trace.times <= end)]
        if inside.size < 2 or np.diff(inside).max() > fine * 1.001:
            problems.append((start, f"window {start * 1e9:.1f} to {end * 1e9:.1f} ns has steps "
                                    f"over {fine * 1e9:g} ns"))
    return sorted(problems)


def before(found, moment):
    return Decisions(*(moments[moments < moment] for moments in
                       (found.starts, found.osc_edges, found.set_ends)))


def rewindow(coarse, stop, fine=None, failed_at=None, prior=DRIFT_S, slack=SLACK_S):
    """Windows for a fine pass: fine's decisions up to failed_at, and beyond them the coarse
    pass's set pulse starts moved by their expected drift.

    A coarse pass cuts each decision short by about DRIFT_S, so over a long run its decisions
    run ahead of the fine ones. Starts are paired in order; once fine has resolved a few,
    the drift is fitted to the last RECENT of them (it changes with the supply in a start-up),
    and until then prior is taken. Each predicted decision keeps its coarse length and
    SPAN_SLACK_S more, and a slack of slack that grows by SPREAD_S a decision ahead. The
    decision that failed is still placed well by fine, which left fine steps just before it,
    so its own events set its next window. Events of the coarse pass before its first set pulse
    (a start-up) are kept as they are."""
    good = before(fine, failed_at + GUARD_S) if fine is not None else before(coarse, 0.0)
    count = min(good.starts.size, coarse.starts.size)
    offsets = good.starts[:count] - coarse.starts[:count]
    recent = min(count, RECENT)
    drift = np.polyfit(np.arange(recent), offsets[-recent:], 1)[0] if recent >= 3 else prior
    index = np.arange(count, coarse.starts.size)
    last = offsets[-1] if count else 0.0
    predicted = coarse.starts[count:] + last + drift * (index - max(count - 1, 0))
    spans = (decision_ends(coarse) - coarse.starts)[count:] + SPAN_SLACK_S
    slack = np.minimum(slack + SPREAD_S * (index - count), max(MAX_SLACK_S, slack))
    first = coarse.starts[0] if coarse.starts.size else stop
    start_up = before(coarse, first - LEAD_S)
    events = Decisions(*(np.concatenate([mine, theirs]) for mine, theirs in
                         zip((good.starts, good.osc_edges, good.set_ends),
                             (start_up.starts, start_up.osc_edges, start_up.set_ends))))
    return decision_windows(events, stop, predicted, spans, slack)


def breakpoint_source(windows, spacing=BREAK_S):
    """A source on a spare node with a corner every spacing over each window."""
    corners = [0.0]
    for start, end in windows:
        count = int(np.ceil((end - start) / spacing - 1e-6))
        corners += list(start + spacing * np.arange(count + 1))
    corners = np.unique(np.round(np.asarray(corners), 15))
    points = " ".join(f"{moment:.12g} 0" for moment in corners)
    return [f"vresolve resolve 0 pwl({points})", "rresolve resolve 0 1meg"]


def vector_names(prefix="xdut.", extra=()):
    return ["osc"] + [prefix + name for name in PROBED] + list(extra)


def run_ngspice(folder, name, lines):
    """Run one deck in folder; the log is kept beside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise ClockError(f"ngspice failed, see {folder / name}.log")
    return log


def read_trace(path, names, windows):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ClockError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise ClockError(f"{path}: expected {len(names)} vectors")
    return Trace(data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}, windows)


def simulate(folder, name, circuit, stop, names, windows=(), control=(), spacing=BREAK_S):
    """One pass of circuit (the deck's lines up to .control) to stop, coarse outside windows."""
    lines = list(circuit)
    if windows:
        lines += breakpoint_source(windows, spacing)
    lines += [".control", "set wr_singlescale", "save " + " ".join(names),
              f"tran {COARSE_S:g} {stop:.9g} 0 {COARSE_S:g}", *control,
              f"wrdata {name}.txt " + " ".join(f"v({n})" if "#" not in n else n for n in names),
              ".endc", ".end"]
    run_ngspice(folder, name, lines)
    return read_trace(Path(folder) / f"{name}.txt", names, list(windows))


def resolve(folder, name, circuit, stop, vdd, prefix="xdut.", extra=(), control=(),
            passes=PASSES, coarse=None, coarse_only=False, drift=DRIFT_S, slack=SLACK_S,
            spacing=BREAK_S):
    """The accepted fine pass of circuit to stop, or ClockError after passes fine passes.

    coarse may hold an earlier coarse pass that reaches stop; with coarse_only the coarse pass
    itself is returned. drift is the expected lag of the fine decisions behind the coarse
    ones, per decision; the accepted pass carries the one it shows. slack is the least widening
    of each predicted window on either side, and spacing the breakpoints' spacing in windows."""
    names = vector_names(prefix, extra)
    if coarse is None or coarse.times[-1] < stop * (1 - 1e-9):
        coarse = simulate(folder, f"{name}_coarse", circuit, stop, names, control=control)
    if coarse_only:
        return coarse
    predicted = decisions(coarse, vdd, prefix)
    predicted = Decisions(*(moments[moments < stop] for moments in
                            (predicted.starts, predicted.osc_edges, predicted.set_ends)))
    windows = rewindow(predicted, stop, prior=drift, slack=slack)
    with open(Path(folder) / f"{name}_passes.txt", "a") as record:
        for attempt in range(1, passes + 1):
            trace = simulate(folder, f"{name}_fine", circuit, stop, names, windows, control,
                             spacing)
            found = decisions(trace, vdd, prefix)
            problems = unresolved(trace, found)
            fine_s = sum(end - start for start, end in windows)
            count = min(found.starts.size, predicted.starts.size)
            if not problems and count >= 3:
                offsets = found.starts[:count] - predicted.starts[:count]
                trace.drift = float(np.polyfit(np.arange(count), offsets, 1)[0])
            record.write(f"to {stop * 1e6:.4g} us, pass {attempt}: {len(windows)} windows, "
                         f"{fine_s * 1e9:.0f} ns fine, {trace.times.size} points, "
                         f"{len(problems)} unresolved"
                         + (f", first: {problems[0][1]}" if problems else
                            f", drift {trace.drift * 1e9:.3f} ns a decision" if count >= 3 else
                            ", too few decisions to fit the drift") + "\n")
            record.flush()
            if not problems:
                trace.passes = attempt
                return trace
            # windows only grow, so that a decision once resolved stays resolved even where a
            # low supply lets the next pass wander
            retry = [(moment - LEAD_S - slack, moment + RETRY_S) for moment, _ in problems]
            windows = merge(windows + retry
                            + rewindow(predicted, stop, found, problems[0][0], drift, slack), 0.0)
    raise ClockError(f"{name}: unresolved after {passes} fine passes: "
                     + "; ".join(reason for _, reason in problems[:3]))


def phases(times, volts, level, after=0.0):
    """Every whole high phase and low phase of a clock that starts after after, in seconds."""
    rises = edges(times, volts, level)
    falls = edges(times, volts, level, rising=False)
    rises, falls = rises[rises > after], falls[falls > after]
    highs = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
    lows = [rise - fall for fall in falls for rise in rises[rises > fall][:1]]
    return np.asarray(highs), np.asarray(lows)


def shortest_phases(times, volts, level):
    """Shortest high and low phase; a clock with no whole phase of either kind fails."""
    highs, lows = phases(times, volts, level)
    if highs.size == 0 or lows.size == 0:
        raise ClockError("no whole high or low phase")
    return float(highs.min()), float(lows.min())


def set_margins(trace, vdd, prefix="xdut.", after=0.0):
    """For each set pulse starting after after: its end less the later of the latch's two
    crossings (the flip), negative where the pulse ends first.

    Side A sets q high and qb low, side B the reverse. The crossings are looked for from
    DECISION_S before the set pulse crosses half the supply, because the latch may start to
    move before the pulse reaches that level, to DECISION_S after its end."""
    times, half, margins = trace.times, vdd / 2, []
    q, qb = trace[prefix + "q"], trace[prefix + "qb"]
    for name, rising, falling in (("seta", q, qb), ("setb", qb, q)):
        pulse = trace[prefix + name]
        starts, ends = edges(times, pulse, half), edges(times, pulse, half, rising=False)
        ups, downs = edges(times, rising, half), edges(times, falling, half, rising=False)
        for start in starts[starts > after]:
            end = ends[ends > start][:1]
            if end.size == 0:
                continue
            low, high = start - DECISION_S, end[0] + DECISION_S
            up = ups[(ups > low) & (ups < high)]
            down = downs[(downs > low) & (downs < high)]
            if up.size == 0 or down.size == 0:
                raise ClockError(f"{name} pulse at {start * 1e9:.2f} ns leaves the latch as it was")
            margins.append(end[0] - max(up[0], down[0]))
    if not margins:
        raise ClockError("no set pulse")
    return np.asarray(margins)


def decision_delays(trace, vdd, prefix="xdut."):
    """Ramp through the threshold to the latch's edge, for comparator A (q rising) and B (qb)."""
    times, half, delays = trace.times, vdd / 2, {}
    for side, output in (("ca", "q"), ("cb", "qb")):
        ramps = edges(times, trace[prefix + side] - trace[prefix + "vth"], 0.0)
        latch = edges(times, trace[prefix + output], half)
        delays[side] = np.asarray([latch[latch > ramp][0] - ramp for ramp in ramps
                                   if np.any(latch > ramp)])
    return delays["ca"], delays["cb"]

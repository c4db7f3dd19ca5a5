import numpy as np
import pytest

from impel import clock, resolve, trim

VDD = 1.8


def square(frequencies, durations, duty=0.5, step=2e-9):
    """A clock whose frequency changes from one span to the next, each span starting high."""
    bounds = np.concatenate(([0.0], np.cumsum(durations)))
    times = np.arange(0.0, bounds[-1], step)
    span = np.searchsorted(bounds, times, side="right") - 1
    phase = ((times - bounds[span]) * np.asarray(frequencies)[span]) % 1.0
    return times, np.where(phase < duty, VDD, 0.0)


def pulse(times, start, end, rise=0.2e-9):
    """A trapezoid from 0 to VDD, crossing half the supply at start and at end."""
    up = np.clip((times - start) / rise + 0.5, 0, 1)
    down = np.clip((end - times) / rise + 0.5, 0, 1)
    return VDD * np.minimum(up, down)


def oscillator(period=800e-9, delay=20e-9, set_width=2.5e-9, flip=0.3e-9, cycles=4, step=0.05e-9):
    """Internal nodes of an ideal relaxation oscillator: each capacitor ramps to the threshold
    in half a period less delay, its set pulse starts delay after the crossing, the latch flips
    flip after the pulse starts and the pulse lasts set_width."""
    half = period / 2
    times = np.arange(0.0, cycles * period + half, step)
    vth = np.full_like(times, 0.6)
    ramps = {"ca": np.zeros_like(times), "cb": np.zeros_like(times)}
    sets = {"seta": np.zeros_like(times), "setb": np.zeros_like(times)}
    q = np.zeros_like(times)
    crossings = {"ca": [], "cb": []}
    for index in range(2 * cycles):
        side, pulse_name = ("ca", "seta") if index % 2 == 0 else ("cb", "setb")
        begin = index * half
        cross = begin + half - delay
        crossings[side].append(cross)
        charging = (times >= begin) & (times < cross + delay + set_width)
        ramps[side][charging] = 0.6 * (times[charging] - begin) / (half - delay)
        sets[pulse_name] += pulse(times, cross + delay, cross + delay + set_width)
        q = np.where(times >= cross + delay + flip, VDD if index % 2 == 0 else 0.0, q)
    vectors = {"osc": q.copy(), "xdut.vth": vth, "xdut.q": q, "xdut.qb": VDD - q,
               **{f"xdut.{name}": wave for name, wave in {**ramps, **sets}.items()}}
    return resolve.Trace(times, vectors, []), crossings


def test_frequency_and_duty_of_a_known_clock():
    times, volts = square([1.2288e6], [20e-6], duty=0.3)
    frequency, duty = clock.frequency_and_duty(times, volts, VDD / 2)
    assert frequency == pytest.approx(1.2288e6, rel=2e-3)
    assert duty == pytest.approx(0.3, abs=0.01)


def test_inverted_clock_reads_the_other_duty():
    times, volts = square([1.0e6], [20e-6], duty=0.3)
    _, duty = clock.frequency_and_duty(times, VDD - volts, VDD / 2)
    assert duty == pytest.approx(0.7, abs=0.01)


def test_falling_edges_are_apart_from_rising_ones():
    times, volts = square([1.0e6], [5e-6], duty=0.25)
    rises = resolve.edges(times, volts, VDD / 2)
    falls = resolve.edges(times, volts, VDD / 2, rising=False)
    assert rises[0] == pytest.approx(1e-6, abs=5e-9)
    assert falls[0] == pytest.approx(0.25e-6, abs=5e-9)
    assert np.allclose((falls[1:4] - rises[:3]) * 1e6, 0.25, atol=0.01)


def test_startup_counts_from_the_enable():
    # rises every 2 us to 8 us, then every 1 us: the first settled period ends at 9 us
    times, volts = square([0.5e6, 1.0e6], [8e-6, 20e-6])
    settle = clock.startup_time(times, volts, VDD / 2, start=1e-6)
    assert settle == pytest.approx(8e-6, abs=0.05e-6)


def test_startup_against_a_given_final_period():
    times, volts = square([0.5e6, 1.0e6], [8e-6, 8e-6])
    settle = clock.startup_time(times, volts, VDD / 2, start=1e-6, final=1e-6)
    assert settle == pytest.approx(8e-6, abs=0.05e-6)
    with pytest.raises(resolve.ClockError, match="not settled"):
        clock.startup_time(times, volts, VDD / 2, start=1e-6, final=1.05e-6)


def test_a_run_too_short_to_show_the_settled_clock_fails():
    times, volts = square([0.5e6, 1.0e6], [8e-6, 3e-6])
    with pytest.raises(resolve.ClockError, match="not settled"):
        clock.startup_time(times, volts, VDD / 2, start=1e-6, final=1e-6)


def test_a_clock_that_never_settles_fails():
    frequencies = [1.0e6, 1.1e6] * 10
    times, volts = square(frequencies, [2e-6] * len(frequencies))
    with pytest.raises(resolve.ClockError, match="not settled"):
        clock.frequency_and_duty(times, volts, VDD / 2)


def test_a_flat_waveform_fails():
    times = np.linspace(0, 10e-6, 1000)
    with pytest.raises(resolve.ClockError, match="periods"):
        clock.frequency_and_duty(times, np.zeros_like(times), VDD / 2)


def test_mean_over_uneven_steps():
    times = np.concatenate([np.linspace(0, 1e-6, 3), np.linspace(1.001e-6, 2e-6, 500)])
    values = np.where(times <= 1e-6, 1.0, 3.0)
    assert clock.mean_over(times, values, 0, 2e-6) == pytest.approx(2.0, rel=0.01)


def test_bench_switches_the_trim_code_with_short_edges():
    lines = clock.bench("h.spice", "n.spice", VDD, codes=((0.0, 31), (1e-6, 32)), settled=True)
    bit5 = next(line for line in lines if line.startswith("vtrim5 "))
    bit0 = next(line for line in lines if line.startswith("vtrim0 "))
    assert "pwl(0 0 1e-06 0 1.001e-06 1.8)" in bit5
    assert "pwl(0 1.8 1e-06 1.8 1.001e-06 0)" in bit0
    assert any(line.startswith(".ic v(xdut.q)=0") for line in lines)


def test_supply_ramp_takes_enable_and_trim_along():
    lines = clock.bench("h.spice", "n.spice", VDD, supply_ramp=10e-6)
    for name in ("vdd ", "ven ", "vtrim5 "):
        assert "pwl(0 0 1e-05 1.8)" in next(line for line in lines if line.startswith(name))
    assert not any(line.startswith(".ic") for line in lines)


def test_merge_joins_near_spans_only():
    spans = [(0.0, 10e-9), (50e-9, 60e-9), (500e-9, 510e-9)]
    assert resolve.merge(spans) == [(0.0, 60e-9), (500e-9, 510e-9)]


def test_windows_run_from_the_set_pulse_start_to_its_end():
    trace, crossings = oscillator()
    found = resolve.decisions(trace, VDD)
    assert found.starts.size == 8 and found.set_ends.size == 8
    windows = resolve.decision_windows(found, trace.times[-1])
    assert len(windows) == 8
    for (start, end), ramp in zip(windows, sorted(crossings["ca"] + crossings["cb"])):
        # the pulse rises over 0.2 ns through half the supply 20 ns after the crossing
        assert start == pytest.approx(ramp + 20e-9 - 0.09e-9 - resolve.LEAD_S, abs=0.02e-9)
        assert end == pytest.approx(ramp + 20e-9 + 2.5e-9 + resolve.TAIL_S, abs=0.1e-9)


def test_first_windows_allow_for_the_coarse_drift():
    trace, _ = oscillator()
    found = resolve.decisions(trace, VDD)
    windows = resolve.rewindow(found, trace.times[-1])
    last = windows[-1]
    slack = min(resolve.SLACK_S + 7 * resolve.SPREAD_S, resolve.MAX_SLACK_S)
    assert last[0] == pytest.approx(found.starts[-1] + 7 * resolve.DRIFT_S - resolve.LEAD_S - slack)


def test_fitted_drift_moves_the_windows_ahead():
    coarse_trace, _ = oscillator(period=800e-9)
    fine_trace, _ = oscillator(period=804e-9)
    coarse = resolve.decisions(coarse_trace, VDD)
    fine = resolve.decisions(fine_trace, VDD)
    failed_at = fine.starts[4]
    windows = resolve.rewindow(coarse, fine_trace.times[-1], fine, failed_at)
    for begin, end in zip(fine.starts, fine.set_ends):
        assert any(start + resolve.GUARD_S <= begin and end <= stop - resolve.GUARD_S
                   for start, stop in windows)


def test_breakpoint_source_has_a_corner_every_spacing_in_each_window():
    windows = [(100e-9, 101e-9), (300e-9, 300.5e-9)]
    line = resolve.breakpoint_source(windows, spacing=0.1e-9)[0]
    corners = np.array([float(value) for value in line[line.index("(") + 1:-1].split()[0::2]])
    assert corners[0] == 0
    inside = corners[(corners >= 100e-9) & (corners <= 101e-9)]
    assert inside.size == 11 and np.allclose(np.diff(inside), 0.1e-9)
    assert np.count_nonzero((corners > 101.01e-9) & (corners < 299.99e-9)) == 0


def test_decisions_outside_windows_or_coarse_steps_are_reported():
    trace, _ = oscillator()
    found = resolve.decisions(trace, VDD)
    trace.windows = resolve.decision_windows(found, trace.times[-1])
    assert resolve.unresolved(trace, found) == []

    trace.windows = trace.windows[:3] + trace.windows[4:]
    problems = resolve.unresolved(trace, found)
    assert len(problems) == 3 and "outside" in problems[0][1]

    coarse = resolve.Trace(trace.times[::4], {}, trace.windows)
    problems = resolve.unresolved(coarse, resolve.Decisions(*(np.zeros(0),) * 3))
    assert problems and "steps over" in problems[0][1]


def test_a_runt_is_the_shortest_phase():
    times, volts = square([1.0e6], [10e-6], step=0.1e-9)
    even = pytest.approx((0.5e-6, 0.5e-6), abs=1e-9)
    assert resolve.shortest_phases(times, volts, VDD / 2) == even
    runt = (times > 3.6e-6) & (times < 3.6008e-6)
    volts = np.where(runt, VDD, volts)
    high, low = resolve.shortest_phases(times, volts, VDD / 2)
    assert high == pytest.approx(0.8e-9, abs=0.2e-9)
    assert low < 0.1e-6


def test_a_pulse_that_stays_under_half_the_supply_is_no_edge():
    times, volts = square([1.0e6], [10e-6], step=0.1e-9)
    volts = np.where((times > 3.6e-6) & (times < 3.601e-6), 0.4 * VDD, volts)
    even = pytest.approx((0.5e-6, 0.5e-6), abs=1e-9)
    assert resolve.shortest_phases(times, volts, VDD / 2) == even


def test_set_margin_is_the_pulse_end_less_the_later_latch_crossing():
    trace, _ = oscillator(set_width=2.5e-9, flip=0.3e-9)
    margins = resolve.set_margins(trace, VDD)
    assert margins.size == 8
    assert np.allclose(margins, 2.2e-9, atol=0.06e-9)


def test_a_set_pulse_that_ends_before_the_flip_has_a_negative_margin():
    trace, _ = oscillator(set_width=0.5e-9, flip=1.0e-9)
    assert np.allclose(resolve.set_margins(trace, VDD), -0.5e-9, atol=0.06e-9)


def test_a_set_pulse_that_leaves_the_latch_fails():
    trace, _ = oscillator()
    trace.vectors["xdut.q"] = np.zeros_like(trace.times)
    with pytest.raises(resolve.ClockError, match="leaves the latch"):
        resolve.set_margins(trace, VDD)


def test_margins_count_only_pulses_after_the_start():
    trace, _ = oscillator(period=800e-9, cycles=4)
    assert resolve.set_margins(trace, VDD, after=1.5e-6).size == 5


def test_decision_delay_on_both_comparators():
    trace, _ = oscillator(delay=20e-9, flip=0.3e-9)
    delay_a, delay_b = resolve.decision_delays(trace, VDD)
    assert delay_a.size == 4 and delay_b.size == 4
    assert np.allclose(delay_a, 20.3e-9, atol=0.06e-9)
    assert np.allclose(delay_b, 20.3e-9, atol=0.06e-9)


def test_trace_files_are_read_by_name(tmp_path):
    (tmp_path / "run.txt").write_text("0 0.1 0.2\n1e-9 0.3 0.4\n")
    trace = resolve.read_trace(tmp_path / "run.txt", ["osc", "xdut.q"], [])
    assert trace["xdut.q"].tolist() == [0.2, 0.4]
    with pytest.raises(resolve.ClockError, match="expected 3"):
        resolve.read_trace(tmp_path / "run.txt", ["osc", "xdut.q", "xdut.qb"], [])
    with pytest.raises(resolve.ClockError):
        resolve.read_trace(tmp_path / "none.txt", ["osc"], [])


def geometric(step=1.01, start=0.85e6):
    return start * step ** np.arange(trim.CODES)


def test_search_finds_the_nearest_code():
    found = trim.search(geometric())
    expected = int(round(np.log(1.2288e6 / 0.85e6) / np.log(1.01)))
    assert found.code == expected
    assert found.error_pct < 0.5
    assert found.step_max_pct == pytest.approx(1.0, abs=1e-6)
    assert found.span == pytest.approx(1.01 ** 63)
    assert found.end_distance == min(expected, 63 - expected)


@pytest.mark.parametrize("swapped", [5, 50])
def test_search_sees_two_codes_swapped_anywhere(swapped):
    frequencies = geometric()
    frequencies[[swapped, swapped + 1]] = frequencies[[swapped + 1, swapped]]
    found = trim.search(frequencies)
    assert found.step_max_pct > 1.9
    assert found.step_at in (swapped - 1, swapped, swapped + 1)


def test_search_refuses_a_short_or_broken_table():
    with pytest.raises(resolve.ClockError):
        trim.search(geometric()[:40])
    broken = geometric()
    broken[3] = np.nan
    with pytest.raises(resolve.ClockError):
        trim.search(broken)


def test_code_clock_takes_the_first_whole_period_between_falling_edges():
    times, volts = square([1.0e6, 1.25e6], [3.5e-6, 5e-6], step=0.1e-9)
    frequency, high, low = trim.code_clock(times, volts, VDD / 2)
    assert frequency == pytest.approx(1.0e6, rel=1e-3)
    assert high == pytest.approx(0.4e-6, abs=1e-9)
    with pytest.raises(resolve.ClockError, match="falling edges"):
        trim.code_clock(times[times < 1.5e-6], volts[times < 1.5e-6], VDD / 2)


def test_a_code_with_a_runt_reads_a_tiny_share():
    times, volts = square([1.0e6], [3e-6], step=0.1e-9)
    volts = np.where((times > 1.6e-6) & (times < 1.6008e-6), VDD, volts)
    frequency, high, low = trim.code_clock(times, volts, VDD / 2)
    code = trim.Code(7, frequency, high, low, 1)
    assert code.shortest_share < trim.SHORTEST_PHASE


def test_a_set_node_wiggle_below_half_the_supply_starts_no_decision():
    times = np.arange(0.0, 200e-9, 0.05e-9)
    wiggle = 0.2 * VDD * np.clip(1 - np.abs(times - 50e-9) / 5e-9, 0, 1)
    volts = wiggle + pulse(times, 120e-9, 125e-9)
    starts = resolve.pulse_starts(times, volts, VDD)
    # the pulse rises over 0.2 ns through half the supply at 120 ns
    assert starts == pytest.approx([120e-9 - 0.09e-9], abs=0.02e-9)

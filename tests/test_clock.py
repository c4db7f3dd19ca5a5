import numpy as np
import pytest

from impel import clock, trim

VDD = 1.8


def square(frequencies, durations, duty=0.5, step=2e-9):
    """A clock whose frequency changes from one span to the next, each span starting high."""
    bounds = np.concatenate(([0.0], np.cumsum(durations)))
    times = np.arange(0.0, bounds[-1], step)
    span = np.searchsorted(bounds, times, side="right") - 1
    phase = ((times - bounds[span]) * np.asarray(frequencies)[span]) % 1.0
    return times, np.where(phase < duty, VDD, 0.0)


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
    rises = clock.edges(times, volts, VDD / 2)
    falls = clock.edges(times, volts, VDD / 2, rising=False)
    assert rises[0] == pytest.approx(1e-6, abs=5e-9)
    assert falls[0] == pytest.approx(0.25e-6, abs=5e-9)
    assert np.allclose((falls[1:4] - rises[:3]) * 1e6, 0.25, atol=0.01)


def test_startup_counts_from_the_enable():
    # rises every 2 us to 8 us, then every 1 us: the first settled period ends at 9 us
    times, volts = square([0.5e6, 1.0e6], [8e-6, 20e-6])
    settle = clock.startup_time(times, volts, VDD / 2, start=1e-6)
    assert settle == pytest.approx(8e-6, abs=0.05e-6)


def test_a_clock_that_never_settles_fails():
    frequencies = [1.0e6, 1.1e6] * 10
    times, volts = square(frequencies, [2e-6] * len(frequencies))
    with pytest.raises(clock.ClockError, match="not settled"):
        clock.frequency_and_duty(times, volts, VDD / 2)


def test_a_flat_waveform_fails():
    times = np.linspace(0, 10e-6, 1000)
    with pytest.raises(clock.ClockError, match="periods"):
        clock.frequency_and_duty(times, np.zeros_like(times), VDD / 2)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(clock.ClockError):
        clock.read_columns(tmp_path / "none.txt", 1)
    (tmp_path / "garbled.txt").write_text("0 0.1\n1e-9 x\n")
    with pytest.raises(clock.ClockError):
        clock.read_columns(tmp_path / "garbled.txt", 1)
    (tmp_path / "one.txt").write_text("0 0.1\n1e-9 0.2\n")
    with pytest.raises(clock.ClockError, match="expected 2"):
        clock.read_columns(tmp_path / "one.txt", 2)


def test_post_prints_every_figure(tmp_path, capsys):
    times, volts = square([0.6e6, 1.2e6], [4e-6, 26e-6])
    np.savetxt(tmp_path / "osc_enable.txt", np.column_stack([times, volts]))
    supply = np.clip(times / 10e-6, 0, 1) * VDD
    np.savetxt(tmp_path / "osc_supply.txt", np.column_stack([times, volts, times, supply]))
    assert clock.main(["--run", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["frequency_mhz"]) == pytest.approx(1.2, rel=2e-3)
    assert float(printed["duty_pct"]) == pytest.approx(50, abs=1)
    # rises at 1.667, 3.333, 4.833 and 5.667 us: the first settled period ends at 5.667 us
    assert float(printed["startup_us"]) == pytest.approx(4.667, abs=0.05)
    assert float(printed["startup_supply_us"]) > 0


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
    with pytest.raises(clock.ClockError):
        trim.search(geometric()[:40])
    broken = geometric()
    broken[3] = np.nan
    with pytest.raises(clock.ClockError):
        trim.search(broken)


def test_each_slot_gets_its_own_frequency():
    slots = trim.schedule()
    expected = geometric()
    spans = [end - start for start, end in slots]
    times, volts = square(expected, spans)
    measured = trim.code_frequencies(times, volts, VDD / 2, slots)
    assert np.allclose(measured / expected, 1, atol=2e-3)


def test_trim_sources_follow_the_schedule():
    slots = trim.schedule()
    for bit in range(trim.BITS):
        values = [float(v) for v in trim.bit_source(bit, VDD).split()]
        times, volts = np.array(values[0::2]), np.array(values[1::2])
        for code, (start, end) in enumerate(slots):
            level = np.interp((start + end) / 2, times, volts)
            assert level == pytest.approx(VDD * ((code >> bit) & 1))

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from impel import count, extract, harmonics, post
from tests import synthetic

CASES = Path(__file__).parent / "cases"
VOLTAGE = 0.2 * complex(1, 0)


def recovered(stream, lsb=synthetic.LSB):
    frequency = extract.stream_frequency(stream)
    return extract.current_phasor(stream.windows, frequency, lsb, synthetic.CAP) / VOLTAGE


# one admittance in each quadrant, none at 45 deg, so a swapped I and Q moves every phase
@pytest.mark.parametrize("phase_deg", [50.3, 128.0, -151.0, -37.0])
def test_known_phase_in_each_quadrant(phase_deg):
    admittance = cmath.rect(0.392e-6, math.radians(phase_deg))
    stream = synthetic.response(admittance, VOLTAGE, lsb=1e-6)

    magnitude, phase = extract.errors(recovered(stream, lsb=1e-6), admittance)

    assert magnitude < 0.1
    assert phase < 0.1


def test_swapped_quarters_are_caught():
    admittance = cmath.rect(0.392e-6, math.radians(50.3))
    stream = synthetic.response(admittance, VOLTAGE, lsb=1e-6)
    for window in stream.windows:
        window.codes[1], window.codes[3] = window.codes[3], window.codes[1]

    magnitude, phase = extract.errors(recovered(stream, lsb=1e-6), admittance)

    assert magnitude > 1 or phase > 1


def test_sensor_at_typical_swing():
    expected = extract.sensor_admittance(synthetic.FREQUENCY)
    stream = synthetic.response(expected, VOLTAGE)

    magnitude, phase = extract.errors(recovered(stream), expected)

    assert abs(expected) == pytest.approx(0.3919e-6, rel=1e-3)
    assert math.degrees(cmath.phase(expected)) == pytest.approx(50.3, abs=0.1)
    assert magnitude < 1.0
    assert phase < 1.0


def test_factor_of_two_and_sign_are_caught():
    expected = extract.sensor_admittance(synthetic.FREQUENCY)
    stream = synthetic.response(expected, VOLTAGE, lsb=1e-6)
    measured = recovered(stream, lsb=1e-6)

    assert extract.errors(2 * measured, expected)[0] > 50
    assert extract.errors(-measured, expected)[1] > 170
    assert extract.errors(measured.conjugate(), expected)[1] > 90


def test_dithered_windows_average():
    """Four dithered windows beat four windows that repeat one threshold."""
    worst_dithered = worst_plain = 0.0
    for phase_deg in np.linspace(0, 90, 19):
        admittance = cmath.rect(0.392e-6, math.radians(phase_deg))
        dithered = synthetic.response(admittance, VOLTAGE)
        plain = synthetic.response(admittance, VOLTAGE, dithers=(0, 0, 0, 0))
        worst_dithered = max(worst_dithered, extract.errors(recovered(dithered), admittance)[0])
        worst_plain = max(worst_plain, extract.errors(recovered(plain), admittance)[0])

    assert worst_dithered < 0.6 * worst_plain


def test_reference_resistor_reads_zero_phase_and_calibrates():
    reference_ohm = 1.8e6
    stream = synthetic.response(1 / reference_ohm, VOLTAGE, lsb=1e-6)
    measured = recovered(stream, lsb=1e-6)

    assert abs(math.degrees(cmath.phase(measured))) < 0.1
    assert extract.gain_from_reference(0.5 * measured, reference_ohm) == pytest.approx(2.0, rel=1e-3)


def test_voltage_fundamental_on_a_staircase():
    frequency = synthetic.FREQUENCY
    period = 1 / frequency
    times = np.linspace(-period, 3 * period, 64001)
    steps = np.round(times * 32 * frequency)
    volts = 0.9 + 0.2 * np.sin(2 * math.pi * steps / 32)

    phasor = extract.voltage_fundamental(times, volts, frequency, 0.0, 2)

    sinc = math.sin(math.pi / 32) / (math.pi / 32)
    assert abs(phasor) == pytest.approx(0.2 * sinc, rel=1e-3)
    assert abs(math.degrees(cmath.phase(phasor))) < 0.2


def test_voltage_record_must_cover_the_periods():
    times = np.linspace(0, 1e-3, 100)
    with pytest.raises(extract.StreamError, match="covers"):
        extract.voltage_fundamental(times, np.zeros(100), 2400, 0.0, 8)


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "empty"),
    ("truncated.txt", "truncated"),
    ("garbled.txt", "expected"),
    ("reordered.txt", "expected window"),
    ("out_of_range.txt", "out of range"),
])
def test_bad_streams_fail(case, message):
    with pytest.raises(extract.StreamError, match=message):
        extract.read_stream(CASES / case)


def test_good_stream_case_parses():
    stream = extract.read_stream(CASES / "four_windows.txt")
    assert len(stream.windows) == 4
    assert stream.windows[2].codes == [128, 125, 90, 93, 128]


def counted_case(count_lines):
    lines = (CASES / "four_windows.txt").read_text().splitlines()
    return "\n".join(lines[:-1] + count_lines + lines[-1:]) + "\n"


def test_count_line_gives_the_stimulus_frequency():
    stream = extract.parse_stream(counted_case(["count 2400"]))

    assert stream.count == 2400
    assert len(stream.windows) == 4
    assert extract.counted_frequency(stream, 0) == pytest.approx(2400.0)
    assert extract.counted_frequency(stream, 23) == pytest.approx(100.0)
    assert extract.counted_frequency(stream, 2) == pytest.approx(800.0)


def test_count_from_a_slow_clock():
    stream = extract.parse_stream(counted_case(["count 1680"]))
    assert extract.counted_frequency(stream, 0) == pytest.approx(1680.0)


@pytest.mark.parametrize("count_lines, message", [
    (["count 2400", "count 2400"], "second count"),
    (["count"], "bad count"),
    (["count 24x0"], "bad count"),
    (["count 2400 7"], "bad count"),
])
def test_bad_count_lines_fail(count_lines, message):
    with pytest.raises(extract.StreamError, match=message):
        extract.parse_stream(counted_case(count_lines))


def test_conversion_after_the_count_fails():
    lines = (CASES / "four_windows.txt").read_text().splitlines()
    text = "\n".join(lines[:-2] + ["count 2400"] + lines[-2:]) + "\n"
    with pytest.raises(extract.StreamError, match="after the count"):
        extract.parse_stream(text)


def test_counted_frequency_needs_a_count():
    stream = extract.read_stream(CASES / "four_windows.txt")
    assert stream.count is None
    with pytest.raises(extract.StreamError, match="no count"):
        extract.counted_frequency(stream, 0)
    with pytest.raises(extract.StreamError, match="no reference clock"):
        extract.counted_frequency(extract.parse_stream(counted_case(["count 0"])), 0)


def codes_for(admittance):
    windows = [synthetic.integrator_codes(admittance * VOLTAGE, synthetic.CAP, synthetic.LSB, d,
                                          origin=(2 * w + 1) / synthetic.FREQUENCY)
               for w, d in enumerate(range(4))]
    return synthetic.stream_text(windows)


def write_run(folder, sensor_codes, reference_codes):
    stream = extract.parse_stream(sensor_codes)
    frequency = extract.stream_frequency(stream)
    origin = extract.time_origin(stream)
    times = np.linspace(origin - 1e-4, origin + 9 / frequency, 20001)
    volts = abs(VOLTAGE) * np.sin(2 * math.pi * frequency * (times - origin))
    for name, codes in (("sensor", sensor_codes), ("reference", reference_codes)):
        (folder / f"codes_{name}.txt").write_text(codes)
        np.savetxt(folder / f"electrode_{name}.txt", np.column_stack([times, volts]))


def test_channel_post_prints_figures(tmp_path, capsys):
    expected = extract.sensor_admittance(synthetic.FREQUENCY)
    write_run(tmp_path, codes_for(expected), codes_for(1 / 1.8e6))

    assert post.main(["--reference-ohm", "1.8e6", "--run", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mag_error_pct"]) < 1.5
    assert float(printed["phase_error_deg"]) < 1.0
    assert float(printed["reference_phase_deg"]) < 1.0
    assert float(printed["expected_us"]) == pytest.approx(0.3919, rel=1e-3)


def test_channel_figures_from_the_two_halves_folders(tmp_path, capsys):
    """The channel bench runs its sensor and reference decks in folders of their own; the
    figures from the two folders equal those of one folder holding both records."""
    expected = extract.sensor_admittance(synthetic.FREQUENCY)
    write_run(tmp_path, codes_for(expected), codes_for(1 / 1.8e6))
    assert post.main(["--reference-ohm", "1.8e6", "--run", str(tmp_path)]) == 0
    together = capsys.readouterr().out.splitlines()

    for half in ("sensor", "reference"):
        folder = tmp_path / f"channel_{half}"
        folder.mkdir()
        for record in (f"codes_{half}.txt", f"electrode_{half}.txt"):
            (tmp_path / record).rename(folder / record)
    apart = post.figures(tmp_path / "channel_sensor", tmp_path / "channel_reference", 1.8e6, 3)
    assert apart == together
    with pytest.raises(FileNotFoundError, match="codes_reference.txt"):
        post.figures(tmp_path / "channel_sensor", tmp_path / "channel_sensor", 1.8e6, 3)


def with_count(codes, count):
    lines = codes.splitlines()
    return "\n".join(lines[:-1] + [f"count {count}"] + lines[-1:]) + "\n"


def test_channel_post_on_the_counted_frequency(tmp_path, capsys):
    expected = extract.sensor_admittance(synthetic.FREQUENCY)
    count = round(synthetic.FREQUENCY * 512 * 64 / 32768)
    write_run(tmp_path, with_count(codes_for(expected), count),
              with_count(codes_for(1 / 1.8e6), count))

    assert post.main(["--reference-ohm", "1.8e6", "--run", str(tmp_path), "--divider", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["frequency_hz"]) == pytest.approx(count * 32768 / 64 / 512)
    assert float(printed["mag_error_pct"]) < 1.5
    assert float(printed["phase_error_deg"]) < 1.0


def test_channel_post_on_a_count_that_is_off(tmp_path, capsys):
    expected = extract.sensor_admittance(synthetic.FREQUENCY)
    count = round(synthetic.FREQUENCY * 512 * 64 / 32768)
    write_run(tmp_path, with_count(codes_for(expected), 2 * count),
              with_count(codes_for(1 / 1.8e6), 2 * count))

    assert post.main(["--reference-ohm", "1.8e6", "--run", str(tmp_path), "--divider", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mag_error_pct"]) > 10 or float(printed["phase_error_deg"]) > 10


def test_channel_post_needs_a_count_with_a_divider(tmp_path, capsys):
    expected = extract.sensor_admittance(synthetic.FREQUENCY)
    write_run(tmp_path, codes_for(expected), codes_for(1 / 1.8e6))

    assert post.main(["--reference-ohm", "1.8e6", "--run", str(tmp_path), "--divider", "0"]) == 1
    assert "no count" in capsys.readouterr().err


def test_channel_post_fails_on_a_garbled_stream(tmp_path, capsys):
    good = (CASES / "four_windows.txt").read_text()
    write_run(tmp_path, good, good)
    (tmp_path / "codes_reference.txt").write_text((CASES / "garbled.txt").read_text())
    before = sorted(p.name for p in tmp_path.iterdir())

    assert post.main(["--reference-ohm", "1.8e6", "--run", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "codes_reference.txt" in captured.err
    assert sorted(p.name for p in tmp_path.iterdir()) == before


@pytest.mark.parametrize("order", [(3, 6), (6, 3)])
def test_worst_harmonic_picks_the_largest_in_either_order(order):
    phasors = {1: 1.0, 2: 1e-4, 4: 1e-4, 5: 1e-4, 7: 1e-4}
    phasors[order[0]] = 0.02
    phasors[order[1]] = 0.001
    assert harmonics.worst_harmonic_dbc(phasors) == pytest.approx(20 * math.log10(0.02))


def test_count_check_reads_each_half_from_its_own_folder(tmp_path):
    """The clock run's halves keep their streams in folders of their own; a count within one
    of the clock's passes, one off by two fails, and a missing stream fails."""
    clock_hz = 1.23767e6
    expected = count.expected_count(clock_hz)
    codes = (CASES / "four_windows.txt").read_text()
    folders = {}
    for name, counted in (("sensor", round(expected)), ("reference", round(expected) + 2)):
        folders[name] = tmp_path / name
        folders[name].mkdir()
        (folders[name] / f"codes_{name}.txt").write_text(with_count(codes, counted))

    lines, failures = count.check(folders, clock_hz)
    assert f"count_sensor = {round(expected)}" in lines
    assert len(failures) == 1 and "reference counted" in failures[0]

    (folders["sensor"] / "codes_sensor.txt").unlink()
    _, failures = count.check(folders, clock_hz)
    assert len(failures) == 2 and "codes_sensor.txt" in failures[0]

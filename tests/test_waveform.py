"""Clock edges, interval means and settling on waveforms whose figures are known by hand."""

import math

import pytest

from dacsizer.current_steering import waveform

NS = 1e-9


def exponential(tau, start, final, delay=0.0, stop=60 * NS, step=0.01 * NS):
    """A step from start to final at delay with time constant tau, on an even grid."""
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    values = [start if time <= delay else final + (start - final) * math.exp(-(time - delay) / tau) for time in times]
    return times, values


def test_mean_of_a_ramp_between_points():
    times, values = [0.0, 1.0, 3.0, 4.0], [0.0, 1.0, 3.0, 4.0]
    assert waveform.mean(times, values, 0.5, 3.5) == pytest.approx(2.0)
    assert waveform.mean(times, values, 0.0, 4.0) == pytest.approx(2.0)


def test_mean_of_a_step_weighs_each_side_by_its_time():
    times, values = [0.0, 1.0, 1.0 + 1e-9, 4.0], [0.0, 0.0, 3.0, 3.0]
    assert waveform.mean(times, values, 0.0, 4.0) == pytest.approx(2.25, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(1.0, 1.0), (2.0, 1.0), (-1.0, 2.0), (1.0, 5.0)])
def test_mean_of_an_empty_or_outside_interval_fails(start, stop):
    with pytest.raises(waveform.WaveformError):
        waveform.mean([0.0, 1.0, 4.0], [0.0, 1.0, 4.0], start, stop)


def test_rising_edges_are_interpolated():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    clock = [3.3, 0.0, 3.3, 0.0, 0.0, 2.2]
    assert waveform.rising_edges(times, clock, 1.65) == pytest.approx([1.5, 4.75])


def test_settling_of_an_exponential_by_hand():
    tau, band = 2.0 * NS, 1e-4
    times, values = exponential(tau, 0.0, 0.2, delay=1.0 * NS)
    found = waveform.settling(times, values, 0.0, 0.2, band, 19.5 * NS)
    assert found == pytest.approx(1.0 * NS + tau * math.log(0.2 / band), abs=0.002 * NS)


def test_settling_of_a_step_down_crosses_the_lower_side():
    tau, band = 2.0 * NS, 1e-4
    times, values = exponential(tau, 0.2, 0.0)
    found = waveform.settling(times, values, 0.0, 0.0, band, 19.5 * NS)
    assert found == pytest.approx(tau * math.log(0.2 / band), abs=0.002 * NS)


def test_an_overshoot_is_judged_by_its_last_exit():
    band = 1e-4
    times = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS, 30 * NS]
    values = [0.0, 0.1, 0.1 + 4 * band, 0.1 + 2 * band, 0.1, 0.1]
    found = waveform.settling(times, values, 0.0, 0.1, band, 19.5 * NS)
    assert found == pytest.approx(3.5 * NS)


@pytest.mark.parametrize("settles_ns, expected", [(19.4, 19.4), (19.6, None)])
def test_settling_just_inside_and_just_past_the_window(settles_ns, expected):
    band, step = 1e-4, 0.2
    tau = settles_ns * NS / math.log(step / band)
    times, values = exponential(tau, 0.0, step)
    found = waveform.settling(times, values, 0.0, step, band, 19.5 * NS)
    if expected is None:
        assert found is None
    else:
        assert found == pytest.approx(expected * NS, abs=0.002 * NS)


def test_an_output_rc_three_times_too_slow_is_still_outside_at_the_window_end():
    band, step = 1e-4, 0.2
    tau = 19.0 * NS / math.log(step / band)
    times, values = exponential(tau, 0.0, step)
    assert waveform.settling(times, values, 0.0, step, band, 19.5 * NS) == pytest.approx(19.0 * NS, abs=0.002 * NS)
    times, values = exponential(3 * tau, 0.0, step)
    assert waveform.settling(times, values, 0.0, step, band, 19.5 * NS) is None


def test_an_output_that_never_leaves_the_band_made_no_step():
    with pytest.raises(waveform.WaveformError, match="never leaves"):
        waveform.settling([0.0, 1.0, 2.0], [0.1, 0.1, 0.1], 0.0, 0.1, 1e-3, 1.5)


@pytest.mark.parametrize("band", [0.0, -1e-4, float("nan")])
def test_a_band_that_is_not_positive_fails(band):
    with pytest.raises(waveform.WaveformError, match="band"):
        waveform.settling([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.0, 1.0, band, 1.5)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0], [0.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_a_broken_waveform_fails(times, values):
    with pytest.raises(waveform.WaveformError):
        waveform.mean(times, values, 0.0, 1.0)


# files

def write(path, text):
    path.write_text(text)
    return path


def test_a_written_waveform_reads_back(tmp_path):
    path = write(tmp_path / "w.txt", " time vout clock\n 0 0.1 3.3\n 1e-9 0.2 0.0\n 2e-9 0.3 3.3\n")
    table = waveform.read(path, ["vout", "clock"])
    assert table == {"time": [0.0, 1e-9, 2e-9], "vout": [0.1, 0.2, 0.3], "clock": [3.3, 0.0, 3.3]}


@pytest.mark.parametrize("text, reason", [
    (None, "no such file"),
    ("", "empty"),
    (" time vout\n 0 0.1\n 1e-9 0.2\n", "no column clock"),
    (" vout clock time\n 0 0.1 0\n 1e-9 0.2 1\n", "time first"),
    (" time vout clock\n 0 0.1 3.3\n", "expected at least 2"),
    (" time vout clock\n 0 0.1 3.3\n 1e-9 0,2 0\n", "not a number"),
    (" time vout clock\n 0 0.1 3.3\n 1e-9 0.2\n", "has 2 values"),
    (" time vout clock\n 0 0.1 3.3\n 1e-9 inf 0\n", "not finite"),
    (" time vout clock\n 0 0.1 3.3\n 1e-9 0.2 0\n 1e-9 0.3 3.3\n", "does not rise"),
    (b"\xff\xfe time", "can't be read"),
])
def test_a_missing_or_garbled_waveform_file_fails(tmp_path, text, reason):
    path = tmp_path / "w.txt"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(waveform.WaveformError if reason == "does not rise" else waveform.TransferError, match=reason):
        waveform.read(path, ["vout", "clock"])

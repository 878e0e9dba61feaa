import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import hd3_post  # noqa: E402
import lock_post  # noqa: E402
import tuning_post  # noqa: E402
import wake_post  # noqa: E402
import wake_rail_post  # noqa: E402
import measure  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def lowpass(frequency, f0, quality, gain=1.0):
    x = frequency / f0
    return gain / (1 - x * x + 1j * x / quality)


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))


def test_phasor_amplitude_and_phase():
    time = np.linspace(0, 2e-3, 20001)
    signal = 0.3 * np.cos(2 * math.pi * 4000 * time + 0.7)
    value = measure.phasor(time, signal, 4000, 0.0, 1e-3)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-3)


def test_phasor_needs_whole_periods():
    time = np.linspace(0, 2e-3, 2001)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, np.sin(time), 4100, 0.0, 1e-3)


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.window(time, time, 0.5e-3, 2e-3)


@pytest.mark.parametrize("f0, quality", [(5000.0, 0.7071), (4700.0, 0.65), (5400.0, 0.78)])
def test_lowpass_f0_q_known_answer(f0, quality):
    found = measure.lowpass_f0_q(4000, lowpass(4000, f0, quality, 0.97), 6000, lowpass(6000, f0, quality, 0.97))
    assert found[0] == pytest.approx(f0, rel=1e-9)
    assert found[1] == pytest.approx(quality, rel=1e-9)


def test_lowpass_f0_q_either_order():
    one = measure.lowpass_f0_q(4000, lowpass(4000, 5100, 0.7), 6000, lowpass(6000, 5100, 0.7))
    two = measure.lowpass_f0_q(6000, lowpass(6000, 5100, 0.7), 4000, lowpass(4000, 5100, 0.7))
    assert one == pytest.approx(two)


def test_lowpass_rejects_wrong_sign_of_phase():
    with pytest.raises(measure.MeasureError):
        measure.lowpass_f0_q(4000, np.conj(lowpass(4000, 5000, 0.7)), 6000, np.conj(lowpass(6000, 5000, 0.7)))


def test_harmonic_dbc():
    time = np.linspace(0, 3e-3, 30001)
    signal = np.sin(2 * math.pi * 1000 * time) + 0.01 * np.sin(2 * math.pi * 3000 * time + 1.0)
    assert measure.harmonic_dbc(time, signal, 1000, 3, 1e-3, 3e-3) == pytest.approx(-40.0, abs=0.01)


def step_response(time, damping, final=0.6, begin=0.1, natural=2 * math.pi * 300):
    damped = natural * math.sqrt(1 - damping ** 2)
    shape = 1 - np.exp(-damping * natural * time) * (np.cos(damped * time) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * time))
    return begin + (final - begin) * shape


@pytest.mark.parametrize("final, begin", [(0.6, 0.1), (0.1, 0.6)])
def test_overshoot_of_second_order_step(final, begin):
    time = np.linspace(0, 40e-3, 40001)
    values = step_response(time, 0.5, final, begin)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert measure.overshoot_pct(time, values, 0.0, 30e-3, 40e-3) == pytest.approx(expected, rel=2e-3)


def test_overshoot_zero_for_monotonic_step():
    time = np.linspace(0, 10e-3, 1001)
    values = 0.5 * (1 - np.exp(-time / 1e-3))
    assert measure.overshoot_pct(time, values, 0.0, 8e-3, 10e-3) == pytest.approx(0.0, abs=0.01)


def test_settling_time_of_exponential():
    time = np.linspace(0, 20e-3, 200001)
    values = 0.5 * (1 - np.exp(-time / 1e-3))
    # the tail window mean sits 2.4 uV below 0.5 V, well inside the answer's tolerance
    assert measure.settling_time(time, values, 0.0, 15e-3, 20e-3, 0.5e-3) == pytest.approx(1e-3 * math.log(1000), rel=2e-3)


def test_peak_to_peak_anywhere_in_window():
    time = np.linspace(0, 1e-3, 1001)
    for place in (100, 900):
        values = np.zeros_like(time)
        values[place] = 2e-3
        values[500] = -1e-3
        assert measure.peak_to_peak(time, values, 0.0, 1e-3) == pytest.approx(3e-3, rel=0.05)


def piecewise(time, default, segments):
    """A value for each sample, default outside the (start, stop, value) segments."""
    values = np.full_like(time, default)
    for start, stop, value in segments:
        # half a sample off so that a boundary does not hang on the rounding of the time steps
        values[(time >= start - 0.5e-6) & (time < stop - 0.5e-6)] = value
    return values


def tones(time, f0, quality=0.707):
    """The two test tones and a low-pass's response to them, with f0 given for each sample."""
    vin = np.zeros_like(time)
    vout = np.zeros_like(time)
    for tone, amplitude in ((4000, 0.01), (6000, 0.012)):
        vin += amplitude * np.sin(2 * math.pi * tone * time)
        for value in np.unique(f0):
            response = lowpass(tone, value, quality, 0.99)
            inside = f0 == value
            vout[inside] += amplitude * abs(response) * np.sin(2 * math.pi * tone * time[inside] + np.angle(response))
    return vin, vout


def lock_record(path, f0, quality, vhold=None, release=1e-3, time=None):
    if time is None:
        time = np.arange(0, 17e-3, 1e-6)
    vin, vout = tones(time, np.broadcast_to(f0, time.shape), quality)
    if vhold is None:
        vhold = np.where(time < release, 0.25, step_response(np.maximum(time - release, 0), 0.6, 0.55, 0.25, 2 * math.pi * 400))
    preset = np.where(time < release, 1.2, 0.0)
    write(path, {"time": time, "vin": vin, "vout": vout, "vhold": vhold, "preset": preset})


def test_lock_figures_known_answer(tmp_path):
    lock_record(tmp_path / "lock.txt", 5080.0, 0.69)
    found = lock_post.figures(str(tmp_path))
    assert found["f0_hz"] == pytest.approx(5080.0, rel=1e-4)
    assert found["f0_early_hz"] == pytest.approx(5080.0, rel=1e-4)
    assert found["f0_drift_pct"] == pytest.approx(0.0, abs=1e-3)
    assert found["tone_q"] == pytest.approx(0.69, rel=1e-3)
    assert found["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.6 / 0.8), rel=5e-3)
    assert found["vhold_ripple_mvpp"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("before, last", [(5100.0, 5000.0), (5000.0, 5100.0)])
def test_lock_drift_against_the_last_window_either_way(tmp_path, before, last):
    time = np.arange(0, 17e-3, 1e-6)
    f0 = piecewise(time, last, [(0, 13.5e-3, 5300.0), (13.5e-3, 14.5e-3, before)])
    lock_record(tmp_path / "lock.txt", f0, 0.7)
    found = lock_post.figures(str(tmp_path))
    assert found["f0_hz"] == pytest.approx(last, rel=1e-4)
    assert found["f0_early_hz"] == pytest.approx(5300.0, rel=1e-4)
    assert found["f0_drift_pct"] == pytest.approx(100 * abs(last - before) / last, rel=1e-3)


@pytest.mark.parametrize("begin, final", [(0.0, 0.6), (0.3, 0.6), (0.6, 0.3)])
def test_lock_time_of_exponential_in_an_absolute_band_from_preset_release(tmp_path, begin, final):
    time = np.arange(0, 17e-3, 1e-6)
    release, tau = 2e-3, 0.8e-3
    vhold = np.where(time < release, begin, final + (begin - final) * np.exp(-np.maximum(time - release, 0) / tau))
    lock_record(tmp_path / "lock.txt", 5000.0, 0.707, vhold, release)
    found = lock_post.figures(str(tmp_path))
    expected = 1e3 * tau * math.log(abs(final - begin) / lock_post.LOCK_BAND_V)
    assert found["lock_ms"] == pytest.approx(expected, abs=2e-3)
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=1e-3)


def test_lock_settles_to_the_mean_of_the_last_window(tmp_path):
    time = np.arange(0, 17e-3, 1e-6)
    release = 1e-3
    vhold = np.where(time < release, 0.25, step_response(np.maximum(time - release, 0), 0.6, 0.55, 0.25, 2 * math.pi * 400))
    vhold = vhold + piecewise(time, 0.0, [(14.2e-3, 17e-3, 3e-3)])
    lock_record(tmp_path / "lock.txt", 5000.0, 0.707, vhold, release)
    found = lock_post.figures(str(tmp_path))
    peak = 0.25 + 0.3 * (1 + math.exp(-math.pi * 0.6 / 0.8))
    assert found["overshoot_pct"] == pytest.approx(100 * (peak - 0.553) / (0.553 - 0.25), rel=5e-3)
    assert found["lock_ms"] == pytest.approx(13.2, abs=2e-3)


def test_lock_ripple_over_the_last_window_only(tmp_path):
    time = np.arange(0, 17e-3, 1e-6)
    release = 1e-3
    vhold = np.where(time < release, 0.0, 0.55 * (1 - np.exp(-np.maximum(time - release, 0) / 0.5e-3)))
    vhold = vhold + piecewise(time, 0.0, [(13.6e-3, 13.7e-3, 10e-3)])
    vhold = vhold + np.where(time >= 14.5e-3, 1e-3 * np.sin(2 * math.pi * 2000 * (time - 14.5e-3)), 0.0)
    lock_record(tmp_path / "lock.txt", 5000.0, 0.707, vhold, release)
    found = lock_post.figures(str(tmp_path))
    assert found["vhold_ripple_mvpp"] == pytest.approx(2.0, rel=1e-3)
    assert found["lock_ms"] == pytest.approx(12.7, abs=2e-3)


def test_unsettled_lock_keeps_f0_and_drops_lock_time(tmp_path, capsys):
    time = np.arange(0, 17e-3, 1e-6)
    vhold = np.where(time < 1e-3, 0.0, 0.05 * (time - 1e-3) / 1e-3)
    lock_record(tmp_path / "lock.txt", 4700.0, 0.7, vhold)
    found = lock_post.figures(str(tmp_path))
    assert found["f0_hz"] == pytest.approx(4700.0, rel=1e-4)
    assert "lock_ms" not in found
    assert "note: no lock time" in capsys.readouterr().out


@pytest.mark.parametrize("first, last", [(12.6e-3, 17e-3), (0, 15.4e-3)])
def test_lock_record_without_all_three_windows_fails(tmp_path, first, last):
    time = np.arange(first, last, 1e-6)
    lock_record(tmp_path / "lock.txt", 5000.0, 0.707, release=first + 0.1e-3, time=time)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        lock_post.figures(str(tmp_path))


def test_falling_edge_known_answer():
    time = np.linspace(0, 1e-3, 1001)
    values = np.where(time < 0.4e-3, 1.2, 0.0)
    assert measure.falling_edge(time, values) == pytest.approx(0.4e-3, abs=1e-6)


def test_falling_edge_ignores_a_rise():
    time = np.linspace(0, 1e-3, 1001)
    values = np.where((time > 0.2e-3) & (time < 0.7e-3), 1.2, 0.0)
    assert measure.falling_edge(time, values) == pytest.approx(0.7e-3, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.falling_edge(time, np.where(time > 0.2e-3, 1.2, 0.0))


def test_falling_edge_of_flat_signal_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(measure.MeasureError):
        measure.falling_edge(time, np.zeros_like(time))


def test_rising_edge_ignores_a_fall():
    time = np.linspace(0, 1e-3, 1001)
    values = np.where((time > 0.2e-3) & (time < 0.7e-3), 0.0, 1.2)
    assert measure.rising_edge(time, values) == pytest.approx(0.7e-3, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.rising_edge(time, np.where(time > 0.2e-3, 0.0, 1.2))


@pytest.mark.parametrize("rising", [True, False])
def test_edge_interpolates_between_samples(rising):
    time = np.linspace(0, 1e-3, 11)
    values = np.array([0.0, 0.0, 0.0, 0.0, 0.3, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    find = measure.rising_edge if rising else measure.falling_edge
    assert find(time, values if rising else 1.2 - values) == pytest.approx(0.4e-3 + 0.1e-3 / 3, abs=1e-12)


def test_rising_edge_of_flat_signal_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(measure.MeasureError):
        measure.rising_edge(time, np.full_like(time, 1.2))


@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_keeps_a_spike_between_grid_points(sign):
    time = np.linspace(0, 1e-3, 10001)
    values = np.full_like(time, 0.1)
    values[5003] += sign * 0.02
    values[9500] += 0.5
    assert measure.excursion(time, values, 0.1, 0.2e-3, 0.9e-3) == pytest.approx(0.02, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.excursion(time, values, 0.1, 0.2e-3, 1.1e-3)


def test_lock_figures_swapped_output_fails(tmp_path):
    lock_record(tmp_path / "lock.txt", 5000.0, 0.707)
    data = np.loadtxt(tmp_path / "lock.txt", skiprows=1)
    data[:, 1], data[:, 2] = data[:, 2].copy(), data[:, 1].copy()
    write(tmp_path / "lock.txt", {"time": data[:, 0], "vin": data[:, 1], "vout": data[:, 2], "vhold": data[:, 3], "preset": data[:, 4]})
    with pytest.raises(measure.MeasureError):
        lock_post.figures(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        lock_post.figures(str(tmp_path))


@pytest.mark.parametrize("text", ["time vin vout vhold\n0 1 2\nnot numbers\n", "", "time vin vout vhold\n"])
def test_garbled_empty_or_headless_file_fails(tmp_path, text):
    (tmp_path / "lock.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        lock_post.figures(str(tmp_path))


def test_repeated_time_stamps_keep_the_last_row(tmp_path):
    time = np.array([0.0, 1e-6, 1e-6, 2e-6, 3e-6, 3e-6, 3e-6, 4e-6])
    values = np.array([0.0, 5.0, 1.0, 2.0, 9.0, 8.0, 3.0, 4.0])
    write(tmp_path / "record.txt", {"time": time, "value": values})
    found = measure.read_columns(str(tmp_path / "record.txt"), ["value"])
    assert list(found["time"]) == [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    assert list(found["value"]) == [0.0, 1.0, 2.0, 3.0, 4.0]


def test_falling_time_fails(tmp_path):
    write(tmp_path / "record.txt", {"time": np.array([0.0, 2e-6, 1e-6, 3e-6]), "value": np.zeros(4)})
    with pytest.raises(measure.MeasureError, match="falls"):
        measure.read_columns(str(tmp_path / "record.txt"), ["value"])


def test_single_repeated_time_fails(tmp_path):
    write(tmp_path / "record.txt", {"time": np.array([1e-6, 1e-6, 1e-6]), "value": np.zeros(3)})
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "record.txt"), ["value"])


def test_missing_column_fails(tmp_path):
    write(tmp_path / "lock.txt", {"time": np.arange(3.0), "vin": np.zeros(3), "vout": np.zeros(3)})
    with pytest.raises(measure.MeasureError):
        lock_post.figures(str(tmp_path))


def test_post_script_exits_nonzero_without_data(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lock_post.py")], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error:" in done.stdout


def wake_record(path, f0_final, segments=(), vhold_step=0.0):
    time = np.arange(0, 41.001e-3, 1e-6)
    vin, vout = tones(time, piecewise(time, f0_final, segments))
    write(path, {"time": time, "vin": vin, "vout": vout, "vhold": np.where(time < 24.5e-3, 0.6, 0.6 + vhold_step)})


@pytest.mark.parametrize("early, final", [(4900.0, 5000.0), (5000.0, 4900.0)])
def test_wake_error_against_final_value_either_way(tmp_path, early, final):
    wake_record(tmp_path / "wake.txt", final, [(13e-3, 14.5e-3, 5100.0), (26.5e-3, 27.5e-3, early)], 4e-3)
    found = wake_post.figures(str(tmp_path))
    assert found["f0_before_hz"] == pytest.approx(5100.0, rel=1e-4)
    assert found["f0_wake_hz"] == pytest.approx(early, rel=1e-4)
    assert found["f0_final_hz"] == pytest.approx(final, rel=1e-4)
    assert found["f0_error_pct"] == pytest.approx(100 * abs(early - final) / final, rel=1e-3)
    assert found["worst_after_ms"] == pytest.approx(2.0, abs=1e-9)
    assert found["vhold_step_mv"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("early, late, worst, after", [(4900.0, 5150.0, 3.0, 11.0), (4850.0, 5100.0, 3.0, 2.0)])
def test_wake_takes_the_worst_window_early_or_late(tmp_path, early, late, worst, after):
    wake_record(tmp_path / "wake.txt", 5000.0, [(26.5e-3, 27.5e-3, early), (35.5e-3, 36.5e-3, late)], -2e-3)
    found = wake_post.figures(str(tmp_path))
    assert found["f0_wake_hz"] == pytest.approx(early, rel=1e-4)
    assert found["f0_error_pct"] == pytest.approx(worst, rel=1e-3)
    assert found["worst_after_ms"] == pytest.approx(after, abs=1e-9)
    assert found["vhold_step_mv"] == pytest.approx(-2.0, rel=1e-6)


def test_wake_ignores_the_first_two_milliseconds(tmp_path):
    wake_record(tmp_path / "wake.txt", 5000.0, [(24.5e-3, 26.5e-3, 4000.0)])
    found = wake_post.figures(str(tmp_path))
    assert found["f0_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_wake_counts_the_window_that_overlaps_the_final_one(tmp_path):
    wake_record(tmp_path / "wake.txt", 5000.0, [(39.5e-3, 40e-3, 5200.0)])
    found = wake_post.figures(str(tmp_path))
    assert found["f0_final_hz"] == pytest.approx(5000.0, rel=1e-4)
    assert found["worst_after_ms"] == pytest.approx(15.0, abs=1e-9)
    assert 1.0 < found["f0_error_pct"] < 4.0


def test_wake_short_record_fails(tmp_path):
    wake_record(tmp_path / "wake.txt", 5000.0)
    data = np.loadtxt(tmp_path / "wake.txt", skiprows=1)[:30000]
    write(tmp_path / "wake.txt", {"time": data[:, 0], "vin": data[:, 1], "vout": data[:, 2], "vhold": data[:, 3]})
    with pytest.raises(measure.MeasureError):
        wake_post.figures(str(tmp_path))


def test_wake_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        wake_post.figures(str(tmp_path))


@pytest.mark.parametrize("script, name, text", [
    (wake_post, "wake.txt", "time vin vout\n0 1 2\n"),
    (wake_post, "wake.txt", "time vin vout vhold\n0 1 2 3\n1e-6 1 nan 3\n"),
    (wake_rail_post, "wake_rail.txt", "time vin vout vhold\n0 1 2 3\n1e-6 1 2 3\n"),
    (wake_rail_post, "wake_rail.txt", "time vin vout vhold ready\n0 1 2 3 x\n"),
])
def test_wake_missing_column_or_garbled_data_fails(tmp_path, script, name, text):
    (tmp_path / name).write_text(text)
    with pytest.raises(measure.MeasureError):
        script.figures(str(tmp_path))


def rail_record(path, ready, segments, ready_before=14.2e-3):
    """READY high from ready_before to the power-down and again from ready on, with f0 given by segments."""
    time = np.arange(0, 42.001e-3, 1e-6)
    vin, vout = tones(time, piecewise(time, 5000.0, segments))
    flag = piecewise(time, 0.0, [(ready_before, 14.5e-3, 1.2), (ready, 42.1e-3, 1.2)])
    write(path, {"time": time, "vin": vin, "vout": vout, "vhold": np.where(time < ready, 0.3, 0.7), "ready": flag})


@pytest.mark.parametrize("first, second", [(4800.0, 5000.0), (5100.0, 4950.0)])
def test_rail_wake_windows_after_ready(tmp_path, first, second):
    ready = 39.3e-3
    rail_record(tmp_path / "wake_rail.txt", ready, [(ready, ready + 1e-3, first), (ready + 1e-3, ready + 2e-3, second)])
    found = wake_rail_post.figures(str(tmp_path))
    assert found["wake_ready_ms"] == pytest.approx(14.8, abs=2e-3)
    assert found["f0_ready_hz"] == pytest.approx(first, rel=1e-4)
    assert found["f0_next_hz"] == pytest.approx(second, rel=1e-4)
    assert found["f0_drift_pct"] == pytest.approx(100 * abs(second - first) / second, rel=1e-3)
    assert found["vhold_ready_v"] == pytest.approx(0.7, abs=1e-3)


def test_rail_wake_ignores_ready_before_the_power_down(tmp_path):
    rail_record(tmp_path / "wake_rail.txt", 38.0e-3, [])
    assert wake_rail_post.figures(str(tmp_path))["wake_ready_ms"] == pytest.approx(13.5, abs=2e-3)


def test_rail_wake_without_ready_fails(tmp_path):
    rail_record(tmp_path / "wake_rail.txt", 43e-3, [])
    with pytest.raises(measure.MeasureError):
        wake_rail_post.figures(str(tmp_path))


def test_rail_wake_ready_too_late_for_two_windows_fails(tmp_path):
    rail_record(tmp_path / "wake_rail.txt", 40.5e-3, [])
    with pytest.raises(measure.MeasureError):
        wake_rail_post.figures(str(tmp_path))




def tuning_record(path, enable, step=0.04, scale=1.0, last=3e-3):
    """100 nA that steps by step (a share) 0.9 ms after the loop is enabled.

    Spikes just before the baseline and just after the 1 ms window must not count.
    """
    time = np.arange(0, last, 1e-6)
    itune = np.full_like(time, 100e-9)
    itune *= piecewise(time, 1.0, [(enable + 0.9e-3, last, 1 + step)])
    itune *= piecewise(time, 1.0, [(enable - 0.3e-3, enable - 0.25e-3, 1.5), (enable + 1.05e-3, enable + 1.07e-3, 1.1)])
    en_loop = piecewise(time, 0.0, [(enable, last + 1e-3, 1.2)])
    write(path, {"time": time, "itune": scale * itune, "en_loop": en_loop})


@pytest.mark.parametrize("step", [0.04, -0.06])
def test_tuning_step_after_the_enable_either_sign(tmp_path, step):
    tuning_record(tmp_path / "tuning.txt", 1e-3, step)
    found = tuning_post.figures(str(tmp_path))
    assert found["itune_na"] == pytest.approx(100.0, rel=1e-6)
    assert found["itune_enable_pct"] == pytest.approx(100 * abs(step), rel=1e-6)


def test_tuning_baseline_before_the_enable_not_after(tmp_path):
    tuning_record(tmp_path / "tuning.txt", 1e-3, 0.5, last=2.5e-3)
    found = tuning_post.figures(str(tmp_path))
    assert found["itune_na"] == pytest.approx(100.0, rel=1e-6)
    assert found["itune_enable_pct"] == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("scale", [-1.0, 0.0])
def test_tuning_baseline_not_positive_fails(tmp_path, scale):
    tuning_record(tmp_path / "tuning.txt", 1e-3, scale=scale)
    with pytest.raises(measure.MeasureError, match="not positive"):
        tuning_post.figures(str(tmp_path))


@pytest.mark.parametrize("enable, last", [(0.1e-3, 3e-3), (1e-3, 1.8e-3)])
def test_tuning_window_outside_record_fails(tmp_path, enable, last):
    tuning_record(tmp_path / "tuning.txt", enable, last=last)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        tuning_post.figures(str(tmp_path))


def test_tuning_missing_edge_fails(tmp_path):
    tuning_record(tmp_path / "tuning.txt", 1e-3)
    data = np.loadtxt(tmp_path / "tuning.txt", skiprows=1)
    # an enable that only falls has no rise
    write(tmp_path / "tuning.txt", {"time": data[:, 0], "itune": data[:, 1], "en_loop": np.where(data[:, 0] < 2e-3, 1.2, 0.0)})
    with pytest.raises(measure.MeasureError, match="never"):
        tuning_post.figures(str(tmp_path))


@pytest.mark.parametrize("text", [None, "time itune\n0 1 0\n1e-6 1 1\n", "time itune en_loop\n0 1e-7 0\n1e-6 1e-7 x\n"])
def test_tuning_missing_or_garbled_record_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "tuning.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        tuning_post.figures(str(tmp_path))


@pytest.mark.parametrize("third, second", [(0.01, 0.003), (0.003, 0.01)])
def test_hd3_figures_known_answer(tmp_path, third, second):
    time = np.arange(0, 15.501e-3, 1e-6)
    vout = 0.1 * np.sin(2 * math.pi * 1000 * time) + 0.1 * third * np.sin(2 * math.pi * 3000 * time + 0.4)
    vout += 0.1 * second * np.sin(2 * math.pi * 2000 * time)
    write(tmp_path / "hd3.txt", {"time": time, "vout": vout})
    found = hd3_post.figures(str(tmp_path))
    assert found["hd3_dbc"] == pytest.approx(20 * math.log10(third), abs=0.01)
    assert found["hd2_dbc"] == pytest.approx(20 * math.log10(second), abs=0.01)
    assert found["out_mvpp"] == pytest.approx(200.0, rel=1e-3)


def test_hd3_missing_column_fails(tmp_path):
    write(tmp_path / "hd3.txt", {"time": np.arange(0, 15.501e-3, 1e-6), "vin": np.zeros(15501)})
    with pytest.raises(measure.MeasureError):
        hd3_post.figures(str(tmp_path))

from pathlib import Path

import numpy as np
import pytest

from meas.wave import (MeasureError, crossings, cycle_mean, envelope, frequency, largest, read_table, settling_time, smallest,
                       steps_pct, time_mean, window_envelope)

CASES = Path(__file__).parent / "cases"


def sine(freq=5.2e9, amplitude=0.45, stop=20e-9, step=3.5e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * freq * time + phase)


def test_frequency_of_known_sine():
    time, value = sine()
    assert frequency(time, value) == pytest.approx(5.2e9, rel=1e-4)


def test_frequency_is_not_half_or_double():
    time, value = sine(freq=2.6e9)
    assert frequency(time, value) == pytest.approx(2.6e9, rel=1e-4)


def test_frequency_with_offset_and_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(1e-12, 4e-12, 8000))
    value = 1.2 + 0.3 * np.sin(2 * np.pi * 4.92e9 * time)
    assert frequency(time, value) == pytest.approx(4.92e9, rel=2e-4)


def test_frequency_needs_cycles():
    time, value = sine(stop=0.5e-9)
    with pytest.raises(MeasureError):
        frequency(time, value)


def test_rising_and_falling_edges_differ():
    time, value = sine(freq=1e9, stop=3.2e-9, step=1e-12, phase=-np.pi / 2)
    rise = crossings(time, value, edge="rise")
    fall = crossings(time, value, edge="fall")
    # -cos starts at its minimum, so it rises through zero at T/4 and falls at 3T/4
    assert rise[0] == pytest.approx(0.25e-9, abs=2e-12)
    assert fall[0] == pytest.approx(0.75e-9, abs=2e-12)


def test_unknown_edge_is_refused():
    time, value = sine()
    with pytest.raises(ValueError):
        crossings(time, value, edge="both")


def test_envelope_is_peak_to_peak():
    time, value = sine(amplitude=0.45)
    _, swings = envelope(time, value)
    assert np.allclose(swings, 0.9, rtol=2e-3)


def test_window_envelope_is_peak_to_peak():
    time, value = sine(amplitude=0.45)
    middles, swings = window_envelope(time, value, 1e-9)
    assert np.allclose(swings, 0.9, rtol=2e-3)
    assert middles[1] - middles[0] == pytest.approx(1e-9)


def test_window_envelope_fails_on_sparse_samples():
    time = np.linspace(0, 10e-9, 41)
    with pytest.raises(MeasureError):
        window_envelope(time, np.sin(time * 3e10), 1e-9)


def test_settling_of_a_growing_envelope():
    times = np.linspace(0, 100e-9, 501)
    swings = 1.0 - np.exp(-times / 10e-9)
    # within 10% once exp(-t/10ns) < 0.1, at 23.03 ns
    assert settling_time(times, swings, 1.0) == pytest.approx(23.03e-9, abs=0.3e-9)


def test_settling_counts_the_last_excursion():
    times = np.linspace(0, 10e-9, 11)
    swings = np.array([0.1, 1.0, 1.0, 1.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert settling_time(times, swings, 1.0) == pytest.approx(5e-9)


def test_settling_fails_when_never_settled():
    times = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        settling_time(times, np.linspace(0.1, 0.5, 11), 1.0)


def test_steps_in_code_order():
    assert steps_pct([5.0, 5.1, 5.0]) == pytest.approx([2.0, -100 * 0.1 / 5.1])


def test_worst_in_both_orders():
    assert largest([1.0, 3.0]) == largest([3.0, 1.0]) == 3.0
    assert smallest([1.0, 3.0]) == smallest([3.0, 1.0]) == 1.0
    with pytest.raises(MeasureError):
        largest([])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_table(tmp_path / "absent.txt", ["time", "tank"])


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "no_header.txt"])
def test_damaged_file_fails(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, ["time", "tank"], min_rows=1)


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text("time tank\n" + "\n".join(f"{t:e} 0.1" for t in [0, 2e-12, 1e-12] * 10))
    with pytest.raises(MeasureError, match="backwards"):
        read_table(path, ["time", "tank"])


def test_time_mean_weights_uneven_samples():
    # 1 mA for 10 ns in 1000 fine steps, then 3 mA for 10 ns in 9 coarse ones: 2 mA over time,
    # against about 1.02 mA as a plain mean of the samples
    time = np.concatenate([np.linspace(0, 10e-9, 1001), np.linspace(10e-9, 20e-9, 10)])
    value = np.concatenate([np.full(1001, 1e-3), np.full(10, 3e-3)])
    assert np.mean(value) < 1.1e-3
    assert time_mean(time, value) == pytest.approx(2e-3, rel=1e-9)
    # a ramp is exact under the trapezoid rule whatever the spacing
    ramp_time = np.sort(np.concatenate([[0, 1e-9], np.random.default_rng(7).uniform(0, 1e-9, 50)]))
    assert time_mean(ramp_time, 4 * ramp_time / 1e-9) == pytest.approx(2.0, rel=1e-12)


def test_time_mean_of_a_window():
    time = np.array([0, 1, 1.5, 4, 10.0])
    value = np.array([5, 5, 1, 1, 1.0])
    assert time_mean(time, value, start=1.5) == pytest.approx(1.0)
    assert time_mean(time, value, stop=1.0) == pytest.approx(5.0)


def test_cycle_mean_removes_a_ripple_at_twice_the_carrier():
    # 3 mA with 3 mA of ripple at 2 f0 on a 5.3 GHz carrier, over a window of 79.25 cycles:
    # a plain mean is about 2 uA off, the mean over whole cycles within 0.1 uA
    time = np.linspace(0, 79.25 / 5.3e9, 60001)
    carrier = np.sin(2 * np.pi * 5.3e9 * time)
    tail = 3e-3 + 3e-3 * np.cos(2 * np.pi * 10.6e9 * time + 0.4)
    assert abs(time_mean(time, tail) - 3e-3) > 1e-6
    assert cycle_mean(time, tail, carrier) == pytest.approx(3e-3, abs=1e-7)
    assert cycle_mean(time, tail, carrier, start=5e-9) == pytest.approx(3e-3, abs=1e-7)


def test_cycle_mean_needs_whole_cycles():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError, match="rising crossings"):
        cycle_mean(time, np.ones_like(time), np.sin(2 * np.pi * 3e9 * time))


def test_time_mean_needs_two_samples():
    with pytest.raises(MeasureError):
        time_mean(np.array([0.0, 1.0]), np.array([1.0, 2.0]), start=0.5)

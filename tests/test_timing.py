# -----------------------------------------------------------------------------
# test_timing.py  Decision latency and alignment
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.timing import align_by_latency, decision_times, latency_clocks, sample_times

PERIOD = 50e-9
FIRST = 2e-9


def test_latency_of_each_position():
    assert [latency_clocks(k) for k in range(1, 8)] == [0, 1, 1, 2, 2, 3, 3]
    with pytest.raises(ValueError):
        latency_clocks(8)


def test_sample_times_are_falling_edges():
    assert sample_times(3, FIRST, PERIOD) == pytest.approx([27e-9, 77e-9, 127e-9])
    assert sample_times(2, FIRST, PERIOD, fall_delay=20e-9) == pytest.approx([22e-9, 72e-9])


def test_decision_times_step_by_half_periods():
    times = decision_times(2, FIRST, PERIOD, read_delay=5e-9)
    expected = FIRST + 25e-9 + np.arange(7) * 25e-9 + 5e-9
    assert times[0] == pytest.approx(expected, abs=1e-15)
    assert times[1] == pytest.approx(expected + PERIOD, abs=1e-15)


def test_decision_times_with_uneven_duty():
    times = decision_times(1, 0.0, PERIOD, fall_delay=20e-9, read_delay=0.0)[0]
    assert times == pytest.approx([20e-9, 50e-9, 70e-9, 100e-9, 120e-9, 150e-9, 170e-9], abs=1e-15)


def test_alignment_recovers_each_sample():
    rng = np.random.default_rng(3)
    samples, clocks = 10, 13
    high = rng.integers(0, 2, (samples, 6))
    low = rng.integers(0, 2, (samples, 6))
    flash = rng.integers(0, 4, samples)
    high_raw = rng.integers(0, 2, (clocks, 6))
    low_raw = rng.integers(0, 2, (clocks, 6))
    flash_raw = rng.integers(0, 4, clocks)
    for k in range(6):
        shift = latency_clocks(k + 1)
        high_raw[shift:shift + samples, k] = high[:, k]
        low_raw[shift:shift + samples, k] = low[:, k]
    flash_raw[3:3 + samples] = flash

    aligned = align_by_latency(high_raw, low_raw, flash_raw)
    assert np.array_equal(aligned[0], high)
    assert np.array_equal(aligned[1], low)
    assert np.array_equal(aligned[2], flash)


def test_alignment_needs_enough_clocks():
    with pytest.raises(ValueError):
        align_by_latency(np.zeros((3, 6)), np.zeros((3, 6)), np.zeros(3))

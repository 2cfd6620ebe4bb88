# ------------------------------------------------------------------
# test_measure.py : waveform measurements against known signals
# ------------------------------------------------------------------

import numpy as np
import pytest

from joist import measure

STEP = 1e-12


def square(period, duty, cycles, delay=0.0, edge=20e-12):
    """Trapezoid clock from 0 to 1 V with linear edges."""
    time = np.arange(0.0, cycles * period, STEP)
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0.0, 1.0)
    value[time < delay] = 0.0
    return time, value


# ------------------------------------------------------------------
# edges and periods
# ------------------------------------------------------------------

def test_crossings_interpolate_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_delay_between_signals():
    time, start = square(2.5e-9, 0.5, 4)
    _, stop = square(2.5e-9, 0.5, 4, delay=625e-12)
    found = measure.delays(time, start, stop, 0.5)
    assert found == pytest.approx(np.full(4, 625e-12), abs=1e-13)
    # falling stop edge of a 50 % clock is half a period later
    found = measure.delays(time, start, stop, 0.5, stop_edge="fall")
    assert found[0] == pytest.approx(625e-12 + 1.25e-9, abs=1e-13)


def test_period():
    time, value = square(4e-9, 0.5, 5)
    assert measure.period(time, value, 0.5) == pytest.approx(4e-9, rel=1e-4)


# ------------------------------------------------------------------
# duty cycle
# ------------------------------------------------------------------

def test_duty_is_not_its_complement():
    time, value = square(2.5e-9, 0.3, 5)
    assert measure.duty_cycle(time, value, 0.5) == pytest.approx(0.3, abs=1e-3)
    highs, lows = measure.high_low_times(time, value, 0.5)
    assert highs == pytest.approx(np.full(4, 0.75e-9), abs=2e-12)
    assert lows == pytest.approx(np.full(4, 1.75e-9), abs=2e-12)


# ------------------------------------------------------------------
# jitter and power
# ------------------------------------------------------------------

def test_jitter_against_given_grid():
    edges = 1e-9 * np.arange(8) + np.array([0, 5, 0, -3, 0, 0, 0, 0]) * 1e-12
    assert measure.jitter_pp(edges, 1e-9) == pytest.approx(8e-12, abs=1e-15)
    edges = 1e-9 * np.arange(8) + np.array([0, -3, 0, 0, 0, 0, 5, 0]) * 1e-12
    assert measure.jitter_pp(edges, 1e-9) == pytest.approx(8e-12, abs=1e-15)


def test_jitter_against_fitted_grid():
    edges = 1e-9 * np.arange(8) + np.array([2, -2, 2, -2, 2, -2, 2, -2]) * 1e-12
    assert measure.jitter_pp(edges) == pytest.approx(4e-12, rel=0.05)


def test_average_power():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, 2e-3, 0.0)
    assert measure.average_power(time, current, 1.8) == pytest.approx(1.8e-3, rel=0.02)
    with pytest.raises(ValueError, match="negative"):
        measure.average_power(time, -current, 1.8)


# ------------------------------------------------------------------
# trajectory agreement
# ------------------------------------------------------------------

def test_trajectory_error_known_answer():
    transistor = [60] * 8 + [64] * 8 + [70] * 8
    model = [60] * 8 + [66] * 8 + [70] * 8
    assert measure.trajectory_error_pct(model, transistor) == pytest.approx(20.0)


def test_trajectory_error_worst_at_either_end():
    transistor = [60] * 8 + [70] * 8
    early = [61] * 4 + [60] * 4 + [70] * 8
    late = [60] * 8 + [70] * 4 + [72] * 4
    assert measure.trajectory_error_pct(early, transistor) == pytest.approx(10.0)
    assert measure.trajectory_error_pct(late, transistor) == pytest.approx(20.0)


def test_trajectory_averages_non_overlapping_blocks():
    transistor = [0] * 4 + [10] * 4
    model = [0, 0, 0, 4] + [10] * 4
    assert measure.trajectory_error_pct(model, transistor) == pytest.approx(10.0)


# ------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------

@pytest.mark.parametrize("time, value", [
    (None, [0.0, 1.0]),
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_bad_waveforms_raise(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5)
    with pytest.raises(ValueError):
        measure.average_power(time, value, 1.8)


def test_bad_codes_and_edges_raise():
    with pytest.raises(ValueError):
        measure.trajectory_error_pct([1] * 8, [1] * 9)
    with pytest.raises(ValueError):
        measure.trajectory_error_pct([1] * 8, None)
    with pytest.raises(ValueError):
        measure.trajectory_error_pct([1] * 8, [5] * 8)
    with pytest.raises(ValueError):
        measure.jitter_pp([1e-9, np.nan])
    with pytest.raises(ValueError):
        measure.jitter_pp([2e-9, 1e-9])
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")

import numpy as np
import pytest

from lansi import LSB, measure


def test_inl_of_a_line_with_one_bent_code():
    current = np.linspace(0.2e-6, 7.8e-6, 16)
    code = 3.0 + current / LSB
    code[5] += 1.6
    # the fit spreads the bend over 16 points
    expected = 1.6 * (1 - 1 / 16 - (5 - 7.5) ** 2 / np.sum((np.arange(16) - 7.5) ** 2))
    assert measure.inl_best_fit(current, code) == pytest.approx(expected, rel=1e-9)


def test_inl_ignores_gain_and_offset():
    current = np.linspace(0.2e-6, 7.8e-6, 16)
    assert measure.inl_best_fit(current, 5 + 0.9 * current / LSB) == pytest.approx(0, abs=1e-9)


def test_inl_sign_of_the_bend_does_not_matter():
    current = np.linspace(0.2e-6, 7.8e-6, 16)
    up = current / LSB
    down = current / LSB
    up[3] += 1.0
    down[3] -= 1.0
    assert measure.inl_best_fit(current, up) == pytest.approx(measure.inl_best_fit(current, down))


def test_reversals_count_flat_and_falling_pairs():
    current = [1, 2, 3, 4, 5, 6]
    assert measure.reversals(current, [1, 2, 3, 4, 5, 6]) == 0
    assert measure.reversals(current, [1, 2, 2, 4, 3, 6]) == 2


def test_reversals_sort_by_current():
    assert measure.reversals([3, 1, 2], [30, 10, 20]) == 0
    assert measure.reversals([1, 3, 2], [30, 10, 20]) == 2


def test_code_error_against_the_line_through_zero():
    current = np.array([1e-6, 2e-6, 4e-6])
    assert measure.code_error(current, [16, 32, 64]) == pytest.approx(0)
    assert measure.code_error(current, [16, 34.5, 64]) == pytest.approx(2.5)
    assert measure.code_error(current, [16, 29.5, 64]) == pytest.approx(2.5)
    assert measure.code_error(current, [17, 29, 64]) == pytest.approx(3)
    assert measure.code_error(current, [13, 33, 64]) == pytest.approx(3)


def test_hold_error_removes_the_mean():
    sampled = np.array([0, 2e-6, 4e-6, 6e-6, 8e-6])
    held = sampled + 100e-9
    assert measure.hold_error(sampled, held) == pytest.approx(0, abs=1e-15)
    held[4] += 20e-9
    assert measure.hold_error(sampled, held) == pytest.approx(16e-9)
    held = sampled + 100e-9
    held[0] -= 20e-9
    assert measure.hold_error(sampled, held) == pytest.approx(16e-9)


def test_hold_error_sign_of_error_is_held_minus_sampled():
    sampled = np.array([0, 4e-6, 8e-6])
    held = np.array([0, 4e-6, 8.03e-6])
    assert measure.hold_error(sampled, held) == pytest.approx(20e-9)
    assert measure.hold_error(held, sampled) == pytest.approx(20e-9)


def test_feedthrough_reduction():
    assert measure.feedthrough_reduction(10e-9, 100e-9) == pytest.approx(90)
    assert measure.feedthrough_reduction(-10e-9, 100e-9) == pytest.approx(90)
    assert measure.feedthrough_reduction(50e-9, -100e-9) == pytest.approx(50)
    assert measure.feedthrough_reduction(100e-9, 50e-9) == pytest.approx(-100)
    with pytest.raises(ValueError):
        measure.feedthrough_reduction(1e-9, 0)


def test_ripple_shift_takes_the_worst_edge():
    quiet = np.array([4e-6, 4e-6, 4e-6])
    assert measure.ripple_shift([4.01e-6, 3.97e-6, 4e-6], quiet) == pytest.approx(30e-9)
    assert measure.ripple_shift([4.03e-6, 3.99e-6, 4e-6], quiet) == pytest.approx(30e-9)


def test_test_pin_error_is_relative_to_the_held_current():
    held = np.array([1e-6, 4e-6, 7e-6])
    assert measure.test_pin_error(held, [1.01e-6, 4e-6, 7e-6]) == pytest.approx(1.0)
    assert measure.test_pin_error(held, [1e-6, 4e-6, 6.93e-6]) == pytest.approx(1.0)
    assert measure.test_pin_error(held, [1.02e-6, 4.04e-6, 7e-6]) == pytest.approx(2.0)
    assert measure.test_pin_error(held, [1e-6, 4.04e-6, 7.14e-6]) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        measure.test_pin_error([0, 1e-6], [0, 1e-6])


def two_pole_loop(gain, pole1, pole2, frequency):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_a_two_pole_loop():
    # unity gain placed at the second pole
    frequency = np.logspace(0, 9, 4000)
    gain = np.sqrt(1 + 1e6) * np.sqrt(2)
    expected = 180 - np.degrees(np.arctan(1e3)) - 45
    assert measure.phase_margin(frequency, two_pole_loop(gain, 1e3, 1e6, frequency)) == pytest.approx(expected, abs=0.05)


def test_phase_margin_unwraps_past_180_degrees():
    # three equal poles and unity gain where each gives 80 degrees
    frequency = np.logspace(0, 9, 4000)
    s = 1j * frequency
    gain = 1 / np.cos(np.radians(80)) ** 3
    loop = gain / (1 + s / 1e3) ** 3
    assert measure.phase_margin(frequency, loop) == pytest.approx(-60, abs=0.1)


def test_phase_margin_rejects_positive_feedback_and_no_crossing():
    frequency = np.logspace(0, 9, 100)
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, -two_pole_loop(1000, 1e3, 1e6, frequency))
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, two_pole_loop(1000, 1e3, 1e12, frequency) * 1e9)
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, two_pole_loop(0.5, 1e3, 1e6, frequency))


def test_average_power():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, 100e-6, 50e-6)
    power = measure.average_power(time, [(1.2, current), (1.2, np.full_like(time, 10e-6))])
    assert power == pytest.approx(1.2 * (75e-6 + 10e-6), rel=1e-3)
    assert measure.average_power(time, [(1.2, -current)]) == pytest.approx(-1.2 * 75e-6, rel=1e-3)


def test_measures_reject_bad_input():
    with pytest.raises(ValueError):
        measure.code_error([1e-6, 2e-6], [16])
    with pytest.raises(ValueError):
        measure.hold_error([1e-6, np.nan], [1e-6, 1e-6])
    with pytest.raises(ValueError):
        measure.inl_best_fit([1e-6, 1e-6, 1e-6], [1, 2, 3])
    with pytest.raises(ValueError):
        measure.ripple_shift([], [])


def test_droop_of_a_straight_line():
    time = np.array([1e-6, 5e-6, 10e-6, 20e-6])
    assert measure.droop(time, 4e-6 + 0.2e-3 * time) == pytest.approx(20e-9)
    assert measure.droop(time, 4e-6 - 0.2e-3 * time) == pytest.approx(-20e-9)
    assert measure.droop(time, 4e-6 - 0.2e-3 * time, span=50e-6) == pytest.approx(-10e-9)


def test_droop_takes_the_end_readings():
    time = np.array([0.5e-6, 10e-6, 50e-6, 100.5e-6])
    current = np.array([4e-6, 4.005e-6, 3.99e-6, 4.002e-6])
    assert measure.droop(time, current) == pytest.approx(2e-9)


def test_droop_needs_two_rising_times():
    with pytest.raises(ValueError):
        measure.droop([1e-6], [4e-6])
    with pytest.raises(ValueError):
        measure.droop([1e-6, 1e-6], [4e-6, 5e-6])
    with pytest.raises(ValueError):
        measure.droop([2e-6, 1e-6], [4e-6, 5e-6])

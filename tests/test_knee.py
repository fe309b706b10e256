import numpy as np
import pytest

from measure import MeasureError
from measure.knee import Knee, knee, knee_ratio

V_DARK = 1.02
GAIN = 2e9  # V/A of the linear region


def _linear_log(currents, knee_current):
    # linear up to knee_current, then logarithmic with the same value and slope there
    x = currents / knee_current
    signal = np.where(x < 1, GAIN * currents,
                      GAIN * knee_current * (1 + np.log(np.maximum(x, 1e-30))))
    return V_DARK + signal


def _ten_percent_point():
    # (1 + ln x) / x = 0.9 has its root near x = 1.70
    low, high = 1.0, 5.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (1 + np.log(middle)) / middle > 0.9:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("knee_current", [3e-12, 20e-12, 45e-12])
def test_linear_log_response_gives_its_knee(knee_current):
    currents = np.logspace(-13, -10, 31)
    result = knee(currents, _linear_log(currents, knee_current), V_DARK)
    assert result.bound is None
    assert result.current == pytest.approx(_ten_percent_point() * knee_current, rel=0.02)
    assert result.slope == pytest.approx(GAIN, rel=1e-9)
    assert result.ratios.shape == currents.shape
    np.testing.assert_allclose(result.ratios[currents < knee_current], 1, rtol=1e-9)


def test_knee_of_a_falling_output():
    currents = np.logspace(-13, -10, 31)
    volts = 2 * V_DARK - _linear_log(currents, 20e-12)
    result = knee(currents, volts, V_DARK)
    assert result.slope == pytest.approx(-GAIN, rel=1e-9)
    assert result.current == pytest.approx(_ten_percent_point() * 20e-12, rel=0.02)


def test_interpolation_between_points():
    currents = np.array([1e-12, 2e-12, 10e-12, 100e-12])
    volts = V_DARK + GAIN * currents * np.array([1.0, 1.0, 0.95, 0.75])
    result = knee(currents, volts, V_DARK)
    assert result.bound is None
    assert result.current == pytest.approx(10 ** (-11 + 0.25), rel=1e-9)
    np.testing.assert_allclose(result.ratios, [1.0, 1.0, 0.95, 0.75], rtol=1e-9)


@pytest.mark.parametrize("ratios, knee_index", [
    ([1.0, 1.0, 0.98, 0.85, 0.95, 0.6, 0.5], 3),
    ([1.0, 1.0, 0.98, 0.95, 0.85, 0.6, 0.5], 4),
    ([1.0, 1.0, 0.98, 0.6, 0.95, 0.85, 0.5], 3),
])
def test_first_point_below_the_line_sets_the_knee(ratios, knee_index):
    currents = np.logspace(-12, -9, 7)
    ratios = np.array(ratios)
    result = knee(currents, V_DARK + GAIN * currents * ratios, V_DARK)
    before, after = ratios[knee_index - 1], ratios[knee_index]
    fraction = (before - 0.9) / (before - after)
    expected = 10 ** (np.log10(currents[knee_index - 1]) + 0.5 * fraction)
    assert result.current == pytest.approx(expected, rel=1e-9)


def test_compressed_from_the_start_is_below():
    currents = np.logspace(-13, -10, 10)
    volts = V_DARK + 0.1 * np.log10(currents / 1e-15)
    result = knee(currents, volts, V_DARK)
    assert result.bound == "below"
    assert result.current == currents[0]


def test_fit_just_outside_five_percent_is_below():
    # The fit weights the second point four times, so 0.95 leaves the first point at
    # 1.042 of the line and 0.93 moves it to 1.059.
    currents = np.array([1e-12, 2e-12, 5e-12, 1e-11])
    inside = knee(currents, V_DARK + GAIN * currents * np.array([1.0, 0.95, 0.8, 0.6]), V_DARK)
    outside = knee(currents, V_DARK + GAIN * currents * np.array([1.0, 0.93, 0.8, 0.6]), V_DARK)
    assert inside.bound is None
    np.testing.assert_allclose(inside.ratios[:2], [1 / 0.96, 0.95 / 0.96], rtol=1e-9)
    assert outside.bound == "below"
    assert outside.ratios[0] == pytest.approx(1 / 0.944, rel=1e-9)


def test_linear_throughout_is_above():
    currents = np.logspace(-13, -10, 10)
    result = knee(currents, V_DARK + GAIN * currents, V_DARK)
    assert result.bound == "above"
    assert result.current == currents[-1]


def test_dark_level_is_subtracted():
    currents = np.logspace(-13, -10, 31)
    volts = _linear_log(currents, 20e-12)
    assert knee(currents, volts, V_DARK).bound is None
    assert knee(currents, volts, 0.0).bound == "below"
    assert knee(currents, volts, V_DARK + 1e-3).bound == "below"


@pytest.mark.parametrize("currents, volts, v_dark", [
    ([], [], V_DARK),
    ([1e-12, 2e-12], [1.1, 1.2], V_DARK),
    ([1e-12, 2e-12, 3e-12], [1.1, 1.2], V_DARK),
    ([1e-12, 2e-12, 3e-12], [1.1, 1.2, 1.3, 1.4], V_DARK),
    ([3e-12, 2e-12, 1e-12], [1.1, 1.2, 1.3], V_DARK),
    ([1e-12, 1e-12, 3e-12], [1.1, 1.2, 1.3], V_DARK),
    ([0.0, 2e-12, 3e-12], [1.1, 1.2, 1.3], V_DARK),
    ([1e-12, 2e-12, 3e-12], [1.1, np.nan, 1.3], V_DARK),
    ([1e-12, 2e-12, 3e-12], [1.1, 1.2, 1.3], np.nan),
    ([1e-12, 2e-12, 3e-12], [V_DARK, V_DARK, 1.3], V_DARK),
])
def test_bad_input_fails(currents, volts, v_dark):
    with pytest.raises(MeasureError):
        knee(currents, volts, v_dark)


# RATIO
def _knee(current, bound=None):
    return Knee(current, bound, GAIN, np.ones(3))


@pytest.mark.parametrize("low, high, ratio, bound", [
    (_knee(100e-12), _knee(20e-12), 5.0, "exact"),
    (_knee(20e-12), _knee(100e-12), 0.2, "exact"),
    (_knee(100e-12), _knee(1e-13, "below"), 1000.0, "lower"),
    (_knee(100e-12, "above"), _knee(20e-12), 5.0, "lower"),
    (_knee(100e-12, "above"), _knee(1e-13, "below"), 1000.0, "lower"),
    (_knee(1e-13, "below"), _knee(20e-12), 0.005, "upper"),
    (_knee(100e-12), _knee(100e-12, "above"), 1.0, "upper"),
])
def test_knee_ratio(low, high, ratio, bound):
    result = knee_ratio(low, high)
    assert result.ratio == pytest.approx(ratio, rel=1e-12)
    assert result.bound == bound


@pytest.mark.parametrize("low, high", [
    (_knee(1e-13, "below"), _knee(1e-13, "below")),
    (_knee(100e-12, "above"), _knee(100e-12, "above")),
])
def test_undecidable_knee_ratio_fails(low, high):
    with pytest.raises(MeasureError, match="undecidable"):
        knee_ratio(low, high)


def test_knee_ratio_from_measured_knees():
    currents = np.logspace(-13, -10, 31)
    low = knee(currents, _linear_log(currents, 40e-12), V_DARK)
    high = knee(currents, _linear_log(currents, 10e-12), V_DARK)
    result = knee_ratio(low, high)
    assert result.bound == "exact"
    assert result.ratio == pytest.approx(4.0, rel=0.03)


@pytest.mark.parametrize("current", [0.0, -1e-12, np.nan])
def test_knee_ratio_with_bad_current_fails(current):
    with pytest.raises(MeasureError):
        knee_ratio(_knee(current), _knee(1e-12))
    with pytest.raises(MeasureError):
        knee_ratio(_knee(1e-12), _knee(current))


def test_unknown_bound_fails():
    with pytest.raises(MeasureError):
        knee_ratio(_knee(1e-12, "beyond"), _knee(1e-12))

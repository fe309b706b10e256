import numpy as np
import pytest

from measure import MeasureError
from measure.slope import band_top, local_slopes, slope_mv_dec

DECADES = np.array([20e-12, 200e-12, 2e-9, 20e-9])


def _log_response(currents, mv_per_decade, offset=1.3):
    return offset + 1e-3 * mv_per_decade * np.log10(currents / 1e-12)


def test_log_response_gives_its_slope():
    volts = _log_response(DECADES, 150)
    assert slope_mv_dec(DECADES, volts) == pytest.approx(150, rel=1e-3)


def test_slope_on_uneven_points():
    currents = np.array([20e-12, 50e-12, 90e-12, 700e-12, 3e-9, 20e-9])
    volts = _log_response(currents, 97.5, offset=-0.2)
    assert slope_mv_dec(currents, volts) == pytest.approx(97.5, rel=1e-3)


def test_falling_response_gives_negative_slope():
    volts = _log_response(DECADES, -120)
    assert slope_mv_dec(DECADES, volts) == pytest.approx(-120, rel=1e-3)


def test_reversed_decades_flip_the_sign():
    volts = _log_response(DECADES, 150)
    assert slope_mv_dec(DECADES[::-1], volts) == pytest.approx(-150, rel=1e-3)
    assert slope_mv_dec(DECADES[::-1], volts[::-1]) == pytest.approx(150, rel=1e-3)


def test_least_squares_over_scattered_points():
    # scatter of +-5 mV around a 150 mV/dec line, with a known least-squares answer
    scatter = np.array([5e-3, -5e-3, -5e-3, 5e-3])
    volts = _log_response(DECADES, 150) + scatter
    decades = np.log10(DECADES)
    expected = 1e3 * np.polyfit(decades, volts, 1)[0]
    assert slope_mv_dec(DECADES, volts) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(150, abs=1)


def test_local_slopes_follow_each_decade():
    slopes = [100.0, 125.0, 160.0]
    volts = np.concatenate(([1.0], 1.0 + 1e-3 * np.cumsum(slopes)))
    np.testing.assert_allclose(local_slopes(DECADES, volts), slopes, rtol=1e-9)
    np.testing.assert_allclose(local_slopes(DECADES[::-1], volts),
                               [-160.0, -125.0, -100.0][::-1], rtol=1e-9)


def test_local_slopes_of_half_decades():
    currents = np.array([10e-12, 10e-12 * np.sqrt(10), 100e-12])
    volts = np.array([1.0, 1.06, 1.10])
    np.testing.assert_allclose(local_slopes(currents, volts), [120.0, 80.0], rtol=1e-9)


@pytest.mark.parametrize("currents, volts", [
    ([], []),
    ([1e-9], [1.0]),
    ([1e-9, 1e-8], [1.0]),
    ([1e-9], [1.0, 1.1]),
    ([1e-9, 0.0], [1.0, 1.1]),
    ([1e-9, -1e-8], [1.0, 1.1]),
    ([1e-9, np.nan], [1.0, 1.1]),
    ([1e-9, 1e-8], [1.0, np.inf]),
    ([[1e-9, 1e-8]], [[1.0, 1.1]]),
])
def test_bad_input_fails(currents, volts):
    with pytest.raises(MeasureError):
        slope_mv_dec(currents, volts)
    with pytest.raises(MeasureError):
        local_slopes(currents, volts)


def test_equal_currents_fail():
    with pytest.raises(MeasureError):
        slope_mv_dec([1e-9, 1e-9, 1e-9], [1.0, 1.1, 1.2])
    with pytest.raises(MeasureError):
        local_slopes([1e-9, 1e-9, 1e-8], [1.0, 1.1, 1.2])


# LOG BAND
GRID = np.logspace(-15, -5, 41)  # four points a decade


def _bent_response(currents, mv_per_decade, bend):
    """Log law whose slope doubles smoothly above the current `bend`."""
    return _log_response(currents, mv_per_decade) + 1e-3 * mv_per_decade * np.log10(1 + currents / bend)


def test_band_holds_a_pure_log_law_to_the_end():
    volts = _log_response(GRID, 150)
    assert band_top(GRID, volts, 150, 1e-8) == pytest.approx(1e-5)


def test_band_ends_where_the_slope_leaves_it():
    # the local slope over a quarter decade reaches 1.2 times the log slope near 0.32 bend
    bend = 1e-7
    volts = _bent_response(GRID, 150, bend)
    top = band_top(GRID, volts, 150, 1e-8)
    ratios = local_slopes(GRID, volts) / 150
    index = np.flatnonzero(np.isclose(GRID, top))[0]
    assert abs(ratios[index - 1] - 1) <= 0.2 < abs(ratios[index] - 1)
    assert 1e-8 < top < bend


def test_band_of_a_factor_two_is_far_off():
    # a reference twice the real slope puts the first step out of the band at once
    volts = _log_response(GRID, 150)
    assert band_top(GRID, volts, 300, 1e-8) == pytest.approx(1e-8)


def test_band_of_a_falling_response():
    volts = _log_response(GRID, -150)
    assert band_top(GRID, volts, -150, 1e-8) == pytest.approx(1e-5)
    assert band_top(GRID, volts, 150, 1e-8) == pytest.approx(1e-8)


@pytest.mark.parametrize("clip_index, bend", [(30, 1e-5), (36, 3e-8)])
def test_clip_and_bend_in_either_order(clip_index, bend):
    # a clipped point before the bend ends the band there, a bend before the clip ends it first
    volts = _bent_response(GRID, 150, bend)
    usable = np.ones(GRID.size, dtype=bool)
    usable[clip_index:] = False
    top = band_top(GRID, volts, 150, 1e-8, usable=usable)
    assert top == pytest.approx(min(GRID[clip_index - 1], band_top(GRID, volts, 150, 1e-8)))


def test_band_does_not_resume_after_a_break():
    volts = _log_response(GRID, 150)
    volts[30] += 0.2
    assert band_top(GRID, volts, 150, 1e-8) == pytest.approx(GRID[29])


@pytest.mark.parametrize("currents, volts, reference, start, usable", [
    (GRID, _log_response(GRID, 150), 150, 1.1e-8, None),
    (GRID, _log_response(GRID, 150), 0.0, 1e-8, None),
    (GRID, _log_response(GRID, 150), np.nan, 1e-8, None),
    (GRID[::-1], _log_response(GRID[::-1], 150), 150, 1e-8, None),
    (GRID, _log_response(GRID, 150)[:-1], 150, 1e-8, None),
    (GRID, np.where(GRID > 1e-9, np.nan, _log_response(GRID, 150)), 150, 1e-8, None),
    (GRID, _log_response(GRID, 150), 150, 1e-8, np.zeros(GRID.size, dtype=bool)),
    (GRID, _log_response(GRID, 150), 150, 1e-8, np.ones(GRID.size - 1, dtype=bool)),
])
def test_band_bad_input_fails(currents, volts, reference, start, usable):
    with pytest.raises(MeasureError):
        band_top(currents, volts, reference, start, usable=usable)

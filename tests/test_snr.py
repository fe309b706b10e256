import numpy as np
import pytest

from measure import MeasureError
from measure.snr import snr_crossing

CURRENTS = np.logspace(-14, -9, 16)  # three points a decade


@pytest.mark.parametrize("crossing", [1e-13, 3.7e-12, 8.2e-11])
def test_snr_proportional_to_current(crossing):
    assert snr_crossing(CURRENTS, CURRENTS / crossing) == pytest.approx(crossing, rel=1e-9)


def test_shot_limited_snr():
    crossing = 2.5e-12
    snr = np.sqrt(CURRENTS / crossing)
    assert snr_crossing(CURRENTS, snr) == pytest.approx(crossing, rel=1e-9)


def test_interpolation_is_in_decades():
    # a straight line in log-log between the two points, not in linear current
    currents = [1e-12, 1e-11]
    assert snr_crossing(currents, [0.1, 10.0]) == pytest.approx(np.sqrt(1e-23), rel=1e-9)
    assert snr_crossing(currents, [0.5, 2.0]) == pytest.approx(np.sqrt(1e-23), rel=1e-9)
    assert snr_crossing(currents, [0.01, 10.0]) == pytest.approx(10 ** (-12 + 2 / 3), rel=1e-9)


def test_point_exactly_at_one():
    assert snr_crossing([1e-12, 2e-12, 4e-12], [0.5, 1.0, 2.0]) == pytest.approx(2e-12)


@pytest.mark.parametrize("snr, crossing", [
    # two crossings from below in either order of depth, then one crossing and a dip
    ([0.5, 2.0, 0.5, 0.5, 2.0, 8.0], 10 ** -10.5),
    ([0.5, 2.0, 8.0, 0.5, 2.0, 2.0], 10 ** -10.5),
    ([0.1, 10.0, 0.1, 0.5, 2.0, 2.0], 10 ** -10.5),
    ([0.5, 0.5, 2.0, 0.5, 0.9, 0.9], 10 ** -12.5),
])
def test_highest_crossing_from_below_is_taken(snr, crossing):
    currents = np.logspace(-14, -9, 6)
    assert snr_crossing(currents, snr) == pytest.approx(crossing, rel=1e-9)


def test_falling_crossing_is_not_taken():
    currents = np.logspace(-12, -9, 4)
    assert snr_crossing(currents, [0.5, 2.0, 3.0, 0.5]) == pytest.approx(10 ** -11.5)
    with pytest.raises(MeasureError, match="never"):
        snr_crossing(currents, [3.0, 2.0, 1.5, 0.5])


@pytest.mark.parametrize("snr", [
    np.full(16, 0.5),
    np.full(16, 3.0),
    CURRENTS / 1e-16,
])
def test_no_crossing_fails(snr):
    with pytest.raises(MeasureError, match="never"):
        snr_crossing(CURRENTS, snr)


@pytest.mark.parametrize("currents, snr", [
    ([], []),
    ([1e-12], [2.0]),
    ([1e-12, 1e-11, 1e-10], [0.5, 2.0]),
    ([1e-12, 1e-11], [0.5, 2.0, 4.0]),
    ([1e-11, 1e-12], [0.5, 2.0]),
    ([1e-12, 1e-12], [0.5, 2.0]),
    ([0.0, 1e-12], [0.5, 2.0]),
    ([1e-12, 1e-11], [0.0, 2.0]),
    ([1e-12, 1e-11], [-0.5, 2.0]),
    ([1e-12, 1e-11], [np.nan, 2.0]),
])
def test_bad_input_fails(currents, snr):
    with pytest.raises(MeasureError):
        snr_crossing(currents, snr)

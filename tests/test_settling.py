import numpy as np
import pytest

from measure import MeasureError
from measure.settling import settling_time, slew_and_tau

TAU = 20e-9
T_STEP = 100e-9
TIME = np.linspace(0, T_STEP + 12 * TAU, 4001)


def _step(start, final, tau=TAU, time=TIME):
    elapsed = np.maximum(time - T_STEP, 0)
    return start + (final - start) * (1 - np.exp(-elapsed / tau))


@pytest.mark.parametrize("start, final", [(1.0, 2.5), (2.5, 1.0), (0.0, -0.3)])
@pytest.mark.parametrize("band", [5e-4, 1e-3, 1e-2])
def test_exponential_settles_at_tau_ln_band(start, final, band):
    expected = TAU * np.log(1 / band)
    assert settling_time(TIME, _step(start, final), T_STEP, band, final) == \
        pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("start, final", [(1.0, 2.5), (2.5, 1.0)])
def test_final_defaults_to_last_sample(start, final):
    expected = TAU * np.log(1 / 5e-4)
    assert settling_time(TIME, _step(start, final), T_STEP, 5e-4) == \
        pytest.approx(expected, rel=0.01)


def test_band_is_a_fraction_of_the_step():
    expected = TAU * np.log(1 / 1e-3)
    for swing in (0.1, 2.0):
        assert settling_time(TIME, _step(1.0, 1.0 + swing), T_STEP, 1e-3, 1.0 + swing) == \
            pytest.approx(expected, rel=0.01)


def test_step_is_measured_from_the_level_at_the_step():
    # the input drifts from 0 to 1 V before the step, so the step itself is 1 V, not 2 V
    waveform = np.where(TIME < T_STEP, TIME / T_STEP, _step(1.0, 2.0))
    assert settling_time(TIME, waveform, T_STEP, 1e-3, 2.0) == \
        pytest.approx(TAU * np.log(1e3), rel=0.01)


def test_step_time_between_samples():
    time = np.linspace(0, 400e-9, 2001)
    t_step = 100.1e-9
    elapsed = np.maximum(time - t_step, 0)
    waveform = 1 - np.exp(-elapsed / TAU)
    assert settling_time(time, waveform, t_step, 1e-3, 1.0) == \
        pytest.approx(TAU * np.log(1e3), rel=0.01)


@pytest.mark.parametrize("glitch_times", [(150e-9, 250e-9), (250e-9, 150e-9)])
def test_last_exit_from_the_band_counts(glitch_times):
    # two glitches out of the band, large and small in both orders
    waveform = _step(0.0, 1.0)
    for height, centre in zip((0.05, 0.002), glitch_times):
        waveform = waveform + height * np.exp(-((TIME - centre) / 2e-9) ** 2)
    settled = settling_time(TIME, waveform, T_STEP, 1e-3, 1.0)
    last = max(glitch_times) - T_STEP
    assert last < settled < last + 10e-9


def test_ringing_step():
    # underdamped second order with a known envelope
    damping, natural = 0.3, 2 * np.pi * 20e6
    elapsed = np.maximum(TIME - T_STEP, 0)
    damped = natural * np.sqrt(1 - damping ** 2)
    phase = np.arccos(damping)
    waveform = 1 - np.exp(-damping * natural * elapsed) * np.sin(damped * elapsed + phase) \
        / np.sqrt(1 - damping ** 2)
    settled = settling_time(TIME, waveform, T_STEP, 1e-2, 1.0)
    envelope = np.log(1 / (1e-2 * np.sqrt(1 - damping ** 2))) / (damping * natural)
    assert settled <= envelope
    assert settled > envelope - np.pi / damped
    tail = (TIME >= T_STEP + settled + 0.1e-9)
    assert np.all(np.abs(waveform[tail] - 1) <= 1e-2)


def test_waveform_that_ends_outside_the_band_fails():
    short = TIME < T_STEP + 3 * TAU
    with pytest.raises(MeasureError, match="outside"):
        settling_time(TIME[short], _step(0.0, 1.0)[short], T_STEP, 5e-4, 1.0)


def test_waveform_still_moving_at_the_end_fails():
    short = TIME < T_STEP + 3 * TAU
    with pytest.raises(MeasureError, match="too soon"):
        settling_time(TIME[short], _step(0.0, 1.0)[short], T_STEP, 5e-4)


def test_ramp_never_settles():
    ramp = np.maximum(TIME - T_STEP, 0) * 1e7
    with pytest.raises(MeasureError):
        settling_time(TIME, ramp, T_STEP, 5e-4)


def test_oscillation_never_settles():
    waveform = 1 + 0.1 * np.sin(2 * np.pi * 50e6 * np.maximum(TIME - T_STEP, 0))
    with pytest.raises(MeasureError):
        settling_time(TIME, waveform, T_STEP, 1e-3, 1.0)


def test_no_step_fails():
    with pytest.raises(MeasureError, match="no step"):
        settling_time(TIME, np.ones_like(TIME), T_STEP, 1e-3)


@pytest.mark.parametrize("t, v, t_step, band", [
    ([], [], 0.0, 1e-3),
    ([0.0, 1.0], [0.0, 1.0], 0.0, 1e-3),
    (TIME, _step(0.0, 1.0)[:-1], T_STEP, 1e-3),
    (TIME[::-1], _step(0.0, 1.0), T_STEP, 1e-3),
    (TIME, _step(0.0, 1.0), TIME[-1] + 1e-9, 1e-3),
    (TIME, _step(0.0, 1.0), -1e-9, 1e-3),
    (TIME, _step(0.0, 1.0), T_STEP, 0.0),
    (TIME, _step(0.0, 1.0), T_STEP, 5.0),
    (TIME, np.where(TIME > 200e-9, np.nan, _step(0.0, 1.0)), T_STEP, 1e-3),
])
def test_bad_input_fails(t, v, t_step, band):
    with pytest.raises(MeasureError):
        settling_time(t, v, t_step, band)


# SLEW AND TAU
@pytest.mark.parametrize("start, final", [(1.0, 2.5), (2.5, 1.0)])
def test_exponential_slew_and_tau(start, final):
    result = slew_and_tau(TIME, _step(start, final), T_STEP, final)
    assert result.slew == pytest.approx(TAU * np.log(9), rel=0.01)
    assert result.tau == pytest.approx(TAU, rel=0.01)


def test_slew_limited_step():
    # a 50 V/us ramp over 1 V, then an exponential tail of 20 ns
    slew_rate, swing = 50e6, 1.0
    corner = swing * 0.9 / slew_rate
    elapsed = np.maximum(TIME - T_STEP, 0)
    waveform = np.where(elapsed < corner, slew_rate * elapsed,
                        swing - 0.1 * swing * np.exp(-(elapsed - corner) / TAU))
    result = slew_and_tau(TIME, waveform, T_STEP, swing)
    assert result.slew == pytest.approx(0.8 * swing / slew_rate, rel=0.01)
    assert result.tau == pytest.approx(TAU, rel=0.01)


def test_ringing_tail_fails():
    elapsed = np.maximum(TIME - T_STEP, 0)
    waveform = 1 - np.exp(-elapsed / TAU) * np.cos(2 * np.pi * 30e6 * elapsed)
    with pytest.raises(MeasureError):
        slew_and_tau(TIME, waveform, T_STEP, 1.0)


def test_step_that_never_reaches_ninety_percent_fails():
    short = TIME < T_STEP + 2 * TAU
    with pytest.raises(MeasureError, match="90%"):
        slew_and_tau(TIME[short], _step(0.0, 1.0)[short], T_STEP, 1.0)

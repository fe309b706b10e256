import numpy as np
import pytest

from measure import MeasureError
from measure.frames import falling_edges, frame_outputs, sample_at


def pulses(period, width, count, step=1e-9):
    t = np.arange(0, period * count, step)
    done = np.where((t % period) > (period - width), 1.2, 0.0)
    return t, done


def test_falling_edges_at_pulse_ends():
    t, done = pulses(1e-6, 0.2e-6, 3)
    edges = falling_edges(t, done, 0.6)
    assert edges == pytest.approx([1e-6, 2e-6], abs=2e-9)


def test_rising_edges_are_not_taken():
    t = np.linspace(0, 1, 101)
    assert falling_edges(t, np.where(t > 0.5, 1.2, 0.0), 0.6).size == 0


def test_frame_outputs_take_each_frame():
    t, done = pulses(1e-6, 0.2e-6, 4)
    vout = np.floor(t / 1e-6) * 0.1 + 1.0
    values = frame_outputs(t, done, vout, 0.6, 3, before=10e-9)
    assert values == pytest.approx([1.0, 1.1, 1.2], abs=1e-9)


def test_frame_count_must_match():
    t, done = pulses(1e-6, 0.2e-6, 4)
    with pytest.raises(MeasureError):
        frame_outputs(t, done, done, 0.6, 4)


def test_sampling_outside_the_waveform_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        sample_at(t, t, [1.5])


def test_unequal_arrays_fail():
    with pytest.raises(MeasureError):
        falling_edges([0, 1, 2], [1, 0], 0.5)

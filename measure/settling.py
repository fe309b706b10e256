from typing import NamedTuple

import numpy as np

from . import MeasureError


class StepResponse(NamedTuple):
    slew: float  # s, 10% to 90% of the step
    tau: float  # s, fitted on the tail from 10% to 0.5% error


def _waveform(t, v, t_step):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("time and voltage must be one-dimensional")
    if t.size != v.size:
        raise MeasureError(f"{t.size} time points but {v.size} voltages")
    if t.size < 3:
        raise MeasureError(f"a step response needs three samples or more, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.isfinite(t_step)):
        raise MeasureError("time, voltage and the step time must be finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must be strictly ascending")
    if not t[0] <= t_step < t[-1]:
        raise MeasureError(f"step time {t_step:.4g} s lies outside the waveform "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")

    # Start the record exactly at the step, so the first sample is the level before it.
    after = t > t_step
    start = float(np.interp(t_step, t, v))
    return np.concatenate(([t_step], t[after])), np.concatenate(([start], v[after]))


def _final(v, final):
    final = float(v[-1]) if final is None else float(final)
    step = abs(final - v[0])
    if not np.isfinite(final) or step == 0:
        raise MeasureError("the waveform has no step from its level at the step time")
    return final, step


def _crossing(t, error, index, level):
    # linear between samples index and index + 1, which lie on either side of level
    fraction = (error[index] - level) / (error[index] - error[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def settling_time(t, v, t_step, band, final=None, hold=0.1):
    """Time from t_step until v last leaves final +- band * |final - v(t_step)|.

    final defaults to the last sample. The waveform must then stay inside the band for
    at least hold times the settling time, or the result is taken as not settled.
    """
    if not 0 < band < 1:
        raise MeasureError(f"band {band!r} must be a fraction between 0 and 1")
    t, v = _waveform(t, v, t_step)
    final, step = _final(v, final)
    tolerance = band * step
    error = np.abs(v - final)

    outside = np.flatnonzero(error > tolerance)
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError(f"waveform ends outside the band of +-{tolerance:.3g} V "
                           f"around {final:.6g} V")
    settled = _crossing(t, error, last, tolerance)
    if t[-1] - settled < hold * (settled - t_step) or t.size - 1 - last < 2:
        raise MeasureError(
            f"waveform enters the band {settled - t_step:.4g} s after the step and the "
            f"record ends {t[-1] - settled:.3g} s later, too soon to call it settled")
    return float(settled - t_step)


def slew_and_tau(t, v, t_step, final=None):
    """Slew time (10% to 90% of the step) and the time constant of the exponential tail.

    The time constant is a least-squares fit of ln|error| over the samples after the
    last one with more than 10% error, up to the last one with 0.5% or more.
    """
    t, v = _waveform(t, v, t_step)
    final, step = _final(v, final)
    progress = (v - v[0]) / (final - v[0])

    # SLEW
    def first_reaching(level):
        index = np.flatnonzero(progress >= level)
        if index.size == 0:
            raise MeasureError(f"waveform never reaches {level:.0%} of its step")
        index = index[0]
        return _crossing(t, progress, index - 1, level)

    slew = first_reaching(0.9) - first_reaching(0.1)

    # TAIL FIT
    error = (final - v) / step * np.sign(final - v[0])
    large = np.flatnonzero(np.abs(error) > 0.1)
    begin = large[-1] + 1 if large.size else 0
    visible = np.flatnonzero(np.abs(error) >= 0.005)
    end = visible[-1] + 1 if visible.size else 0
    tail = slice(begin, end)
    if end - begin < 3:
        raise MeasureError(f"only {end - begin} samples lie between 10% and 0.5% error")
    if np.any(error[tail] <= 0):
        raise MeasureError("the tail crosses its final value, so it is not a single exponential")
    rate, _ = np.polyfit(t[tail], np.log(error[tail]), 1)
    if rate >= 0:
        raise MeasureError("the tail does not decay")
    return StepResponse(float(slew), float(-1 / rate))

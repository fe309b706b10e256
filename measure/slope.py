import numpy as np

from . import MeasureError


def _pair(currents, volts):
    currents = np.asarray(currents, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if currents.ndim != 1 or volts.ndim != 1:
        raise MeasureError("currents and volts must be one-dimensional")
    if currents.size != volts.size:
        raise MeasureError(f"{currents.size} currents but {volts.size} voltages")
    if currents.size < 2:
        raise MeasureError(f"a slope needs two points or more, got {currents.size}")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(volts))):
        raise MeasureError("currents and volts must be finite")
    if np.any(currents <= 0):
        raise MeasureError("every current must be positive for a slope per decade")
    return np.log10(currents), volts


def slope_mv_dec(currents, volts):
    """Least-squares slope of V against log10 I over the points as given, in mV/decade."""
    decades, volts = _pair(currents, volts)
    spread = decades - decades.mean()
    span = np.sum(spread ** 2)
    if span == 0:
        raise MeasureError("all currents are equal, so there is no slope")
    return float(1e3 * np.sum(spread * (volts - volts.mean())) / span)


def local_slopes(currents, volts):
    """Slope of each consecutive pair of points, in mV/decade (one fewer than the points)."""
    decades, volts = _pair(currents, volts)
    steps = np.diff(decades)
    if np.any(steps == 0):
        raise MeasureError("two consecutive currents are equal, so their slope is undefined")
    return 1e3 * np.diff(volts) / steps

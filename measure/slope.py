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


def band_top(currents, volts, reference_mv_dec, start, band=0.2, usable=None):
    """Highest current up to which the response stays logarithmic, walking up from `start`.

    Each step to the next current must keep the local slope within `band` of the reference
    slope, and land on a usable (unclipped) output. The current of the last point reached is
    returned. Currents must be strictly ascending and `start` must be one of them.
    """
    decades, volts = _pair(currents, volts)
    currents = np.asarray(currents, dtype=float)
    if np.any(np.diff(decades) <= 0):
        raise MeasureError("currents must be strictly ascending")
    if not np.isfinite(reference_mv_dec) or reference_mv_dec == 0:
        raise MeasureError(f"the reference slope must be finite and non-zero, got {reference_mv_dec}")
    if not 0 < band < 1:
        raise MeasureError(f"the band must lie between 0 and 1, got {band}")
    usable = np.ones(currents.size, dtype=bool) if usable is None else np.asarray(usable, dtype=bool)
    if usable.shape != currents.shape:
        raise MeasureError(f"{currents.size} currents but {usable.size} usable flags")
    matches = np.flatnonzero(np.isclose(currents, start, rtol=1e-9, atol=0.0))
    if matches.size != 1:
        raise MeasureError(f"the start current {start:.3g} A is not one of the currents")
    index = int(matches[0])
    if not usable[index]:
        raise MeasureError(f"the output at the start current {start:.3g} A is not usable")

    ratios = local_slopes(currents, volts) / reference_mv_dec
    while index + 1 < currents.size and usable[index + 1] and abs(ratios[index] - 1) <= band:
        index += 1
    return float(currents[index])

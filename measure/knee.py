from typing import NamedTuple, Optional

import numpy as np

from . import MeasureError

FIT_TOLERANCE = 0.05  # both fitted points within 5% of the line
KNEE_RATIO = 0.9  # knee where the output is 10% below the line


class Knee(NamedTuple):
    current: float  # A
    bound: Optional[str]  # None, "below" or "above"
    slope: float  # V/A, line through the origin at the two lowest currents
    ratios: np.ndarray  # y / (k I) at every current


class KneeRatio(NamedTuple):
    ratio: float  # knee at low V_LOG over knee at high V_LOG
    bound: str  # "exact", "lower" or "upper"


def knee(currents, volts, v_dark):
    """Knee of a linear-logarithmic response at one V_LOG, from outputs after CDS.

    The line through the origin is fitted to the two lowest currents. The knee is the
    current where V - v_dark first falls 10% below that line, interpolated in log10 I.
    """
    currents = np.asarray(currents, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if currents.ndim != 1 or volts.ndim != 1:
        raise MeasureError("currents and volts must be one-dimensional")
    if currents.size != volts.size:
        raise MeasureError(f"{currents.size} currents but {volts.size} voltages")
    if currents.size < 3:
        raise MeasureError(f"a knee needs three points or more, got {currents.size}")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(volts))
            and np.isfinite(v_dark)):
        raise MeasureError("currents, volts and the dark level must be finite")
    if np.any(currents <= 0):
        raise MeasureError("every current must be positive")
    if np.any(np.diff(currents) <= 0):
        raise MeasureError("currents must be strictly ascending")

    # LINEAR FIT
    signal = volts - v_dark
    fit_currents = currents[:2]
    slope = float(np.sum(fit_currents * signal[:2]) / np.sum(fit_currents ** 2))
    if slope == 0:
        raise MeasureError("the output does not move from dark at the two lowest currents")
    ratios = signal / (slope * currents)

    if np.any(np.abs(ratios[:2] - 1) > FIT_TOLERANCE):
        return Knee(float(currents[0]), "below", slope, ratios)

    # FIRST POINT BELOW THE LINE
    low = np.flatnonzero(ratios < KNEE_RATIO)
    if low.size == 0:
        return Knee(float(currents[-1]), "above", slope, ratios)
    index = low[0]
    decades = np.log10(currents[index - 1:index + 1])
    fraction = (ratios[index - 1] - KNEE_RATIO) / (ratios[index - 1] - ratios[index])
    current = 10 ** (decades[0] + fraction * (decades[1] - decades[0]))
    return Knee(float(current), None, slope, ratios)


def knee_ratio(knee_low_vlog, knee_high_vlog):
    """Ratio of the knee at low V_LOG to the knee at high V_LOG, and what kind of bound it is.

    A knee below the tested range at high V_LOG, or above it at low V_LOG, makes the
    ratio a lower bound; the opposite cases make it an upper bound. A mix of the two
    leaves the ratio undecided and raises.
    """
    directions = set()
    for result, raises_ratio in ((knee_low_vlog, "above"), (knee_high_vlog, "below")):
        if result.bound is None:
            continue
        if result.bound not in ("below", "above"):
            raise MeasureError(f"unknown knee bound {result.bound!r}")
        directions.add("lower" if result.bound == raises_ratio else "upper")
    if len(directions) > 1:
        raise MeasureError(
            f"knee ratio is undecidable: knee at low V_LOG is {knee_low_vlog.bound} "
            f"the tested range and knee at high V_LOG is {knee_high_vlog.bound} it")

    for result in (knee_low_vlog, knee_high_vlog):
        if not (np.isfinite(result.current) and result.current > 0):
            raise MeasureError(f"knee current {result.current!r} is not a positive number")
    ratio = knee_low_vlog.current / knee_high_vlog.current
    return KneeRatio(float(ratio), directions.pop() if directions else "exact")

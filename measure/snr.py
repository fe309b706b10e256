import numpy as np

from . import MeasureError


def snr_crossing(currents, snr):
    """Photocurrent at which the SNR rises through 1, interpolated in log10 I and log10 SNR.

    Currents must be ascending. If the SNR crosses 1 from below more than once, the
    crossing at the highest current is returned.
    """
    currents = np.asarray(currents, dtype=float)
    snr = np.asarray(snr, dtype=float)
    if currents.ndim != 1 or snr.ndim != 1:
        raise MeasureError("currents and SNR must be one-dimensional")
    if currents.size != snr.size:
        raise MeasureError(f"{currents.size} currents but {snr.size} SNR values")
    if currents.size < 2:
        raise MeasureError(f"an SNR crossing needs two points or more, got {currents.size}")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(snr))):
        raise MeasureError("currents and SNR must be finite")
    if np.any(currents <= 0) or np.any(snr <= 0):
        raise MeasureError("currents and SNR must be positive to interpolate in decades")
    if np.any(np.diff(currents) <= 0):
        raise MeasureError("currents must be strictly ascending")

    below = snr[:-1] < 1
    above = snr[1:] >= 1
    crossings = np.flatnonzero(below & above)
    if crossings.size == 0:
        raise MeasureError(f"SNR never rises through 1 (from {snr[0]:.3g} at "
                           f"{currents[0]:.3g} A to {snr[-1]:.3g} at {currents[-1]:.3g} A)")

    index = crossings[-1]
    log_current = np.log10(currents[index:index + 2])
    log_snr = np.log10(snr[index:index + 2])
    fraction = -log_snr[0] / (log_snr[1] - log_snr[0])
    return float(10 ** (log_current[0] + fraction * (log_current[1] - log_current[0])))

class MeasureError(ValueError):
    """Raised when a figure cannot be measured from its input."""


from . import frames, knee, raw, settling, slope, snr  # noqa: E402

__all__ = ["MeasureError", "frames", "knee", "raw", "settling", "slope", "snr"]

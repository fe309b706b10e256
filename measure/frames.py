import os

import numpy as np

from . import MeasureError


def falling_edges(t, logic, threshold):
    """Times at which a logic waveform falls through threshold, interpolated between samples."""
    t = np.asarray(t, dtype=float)
    logic = np.asarray(logic, dtype=float)
    if t.ndim != 1 or t.shape != logic.shape or t.size < 2:
        raise MeasureError("time and logic must be equal one-dimensional arrays of two samples or more")
    high = logic > threshold
    index = np.nonzero(high[:-1] & ~high[1:])[0]
    fraction = (logic[index] - threshold) / (logic[index] - logic[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_at(t, v, times, before=0.0):
    """Values of v at the given times less a set-up margin, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float) - before
    if t.shape != v.shape:
        raise MeasureError("time and value arrays differ in length")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a sampling time lies outside the waveform")
    return np.interp(times, t, v)


def frame_outputs(t, done, vout, threshold, count, before=0.0):
    """Output of each frame, taken where DONE falls; exactly count frames must be present."""
    edges = falling_edges(t, done, threshold)
    if edges.size != count:
        raise MeasureError(f"expected {count} frames, DONE fell {edges.size} times")
    return sample_at(t, vout, edges, before)


def vlog_run_outputs(folder, bench, vlogs, count):
    """Frame outputs after the settling frame of each per-V_LOG run (benches/cosim.py PARTS) in folder."""
    from . import raw

    outputs = []
    for vlog in vlogs:
        path = os.path.join(folder, "vlog_" + f"{vlog:.1f}".replace(".", "v"), f"{bench}.raw")
        plot = raw.select(raw.read(path), "Transient")
        outputs.append(frame_outputs(plot["time"], plot["v(done)"], plot["v(vout)"], 0.6, count, before=20e-9)[1:])
    return outputs

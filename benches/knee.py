import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw  # noqa: E402
from measure.frames import falling_edges, frame_outputs, sample_at  # noqa: E402
from measure.knee import knee, knee_ratio  # noqa: E402

CURRENTS = 0.1e-12 * 10.0 ** (np.arange(10) / 3)
FRAMES = 12  # a settling frame, dark, then CURRENTS, in the run at each V_LOG
SINK_HEADROOM = 0.15  # V, the column sink's budget
FLOOR_MARGIN = 0.05  # V, least distance of a used log point from the floor

results = {}
for name in ("2v4", "3v0"):
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"vlog_{name}", "knee.raw")
    plot = raw.select(raw.read(path), "Transient")
    time = plot["time"]
    outputs = frame_outputs(time, plot["v(done)"], plot["v(vout)"], 0.6, FRAMES, before=20e-9)

    # column level at each signal sample, where XS opens for the first time in a frame
    # XS is closed at rest, so its first opening is the start of the first frame
    openings = falling_edges(time, plot["v(xs)"], 0.6)
    if openings.size != 2 * FRAMES + 1:
        sys.exit(f"V_LOG {name}: expected {2 * FRAMES + 1} XS openings, found {openings.size}")
    column = sample_at(time, plot["v(xcol.col)"], openings[1::2], before=5e-9)

    dark = outputs[1]
    lit = outputs[2:FRAMES]
    result = knee(CURRENTS, lit, dark)
    results[name] = result

    # readout floor over the log points, those past the knee
    log_points = CURRENTS >= result.current
    levels = column[2:FRAMES][log_points]
    usable = np.count_nonzero(levels > SINK_HEADROOM + FLOOR_MARGIN)
    if result.bound != "above" and usable < 2:
        sys.exit(f"V_LOG {name}: {usable} log points above the readout floor, two are needed")
    margin = (levels.min() - SINK_HEADROOM) * 1e3 if levels.size else float("nan")

    print(f"knee_{name}_pa = {result.current * 1e12:.3f}")
    print(f"knee_{name}_bound = {0 if result.bound is None else (-1 if result.bound == 'below' else 1)}")
    print(f"vout_dark_{name}_v = {dark:.4f}")
    print(f"gain_{name}_mv_pa = {result.slope * 1e-12 * 1e3:.3f}")
    if levels.size:
        print(f"floor_margin_{name}_mv = {margin:.1f}")

ratio = knee_ratio(results["2v4"], results["3v0"])
print(f"knee_ratio = {ratio.ratio:.3f}")
print(f"knee_ratio_lower_bound = {1 if ratio.bound == 'lower' else 0}")
if ratio.bound == "upper":
    sys.exit("the knee ratio is only an upper bound")

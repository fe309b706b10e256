import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw, slope  # noqa: E402
from measure.frames import frame_outputs  # noqa: E402

LOG_CURRENTS = np.array([20e-9, 2e-9, 200e-12, 20e-12])
UPPER = slice(0, 3)  # decades read with the window up: 20 nA, 2 nA, 200 pA
LOWER = slice(2, 4)  # with it one decade lower: 200 pA, 20 pA
OUT_LOW = 0.3  # V, the gain stage's lowest output
OUT_HEADROOM = 0.4  # V, below VDD

plot = raw.select(raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "testmode.raw")), "Transient")
time = plot["time"]
outputs = frame_outputs(time, plot["v(done)"], plot["v(vout)"], 0.6, 14, before=20e-9)
linear, linear_diode = outputs[0:2], outputs[2:4]
tested = {"upper": outputs[4:7], "lower": outputs[7:9]}
diode = {"upper": outputs[9:12], "lower": outputs[12:14]}
currents = {"upper": LOG_CURRENTS[UPPER], "lower": LOG_CURRENTS[LOWER]}

# WINDOW
# every log frame, tester and photodiode, in both window positions
top = float(os.environ["SIGNOFF_VDD"]) - OUT_HEADROOM
margins = []
for position in ("upper", "lower"):
    levels = np.concatenate([tested[position], diode[position]])
    low = (levels.min() - OUT_LOW) * 1e3
    high = (top - levels.max()) * 1e3
    print(f"window_{position}_margin_low_mv = {low:.1f}")
    print(f"window_{position}_margin_high_mv = {high:.1f}")
    margins += [low, high]
print(f"window_margin_mv = {min(margins):.1f}")

# A decade outside the output range voids the slope: two clipped responses would agree.
clipped = [f"{current * 1e12:g} pA ({position} window)"
           for position in ("upper", "lower")
           for current, low, high in zip(currents[position], np.minimum(tested[position], diode[position]),
                                         np.maximum(tested[position], diode[position]))
           if low < OUT_LOW or high > top]
if clipped:
    sys.exit(f"decades outside the output range ({', '.join(clipped)}): no slope at this corner")

# LOG SLOPE
# Each source's lower window is joined to its upper one at the 200 pA decade that both read, so
# the window's step drops out and four decades make the slope.
def stitched(levels):
    step = levels["lower"][0] - levels["upper"][2]
    return np.concatenate([levels["upper"], levels["lower"][1:] - step]), step


joined_test, step_test = stitched(tested)
joined_diode, step_diode = stitched(diode)
slope_test = slope.slope_mv_dec(LOG_CURRENTS, joined_test)
slope_diode = slope.slope_mv_dec(LOG_CURRENTS, joined_diode)
print(f"window_step_test_mv = {step_test * 1e3:.1f}")
print(f"window_step_diode_mv = {step_diode * 1e3:.1f}")
print(f"slope_test_mv_dec = {slope_test:.2f}")
print(f"slope_diode_mv_dec = {slope_diode:.2f}")
print(f"slope_err_pct = {100 * abs(slope_test - slope_diode) / abs(slope_diode):.3f}")

# DECADES
# each decade's test output against the photodiode's in the same window, as an error of the
# current seen
errors = []
for position in ("upper", "lower"):
    error = 100 * (10 ** ((tested[position] - diode[position]) / (slope_diode * 1e-3)) - 1)
    for current, value in zip(currents[position], error):
        print(f"decade_{current * 1e12:g}pA_{position}_err_pct = {value:.2f}")
    errors += list(error)
print(f"decade_err_pct = {errors[int(np.argmax(np.abs(errors)))]:.2f}")

# LINEAR FRAMES
# 20 pA then 200 pA from the tester, against photodiode flashes of the same currents and
# length. The step between the two frames drops the offset of the reset sample and the dark
# charge, so the test path's conversion gain is compared with the light path's.
step_test = linear[1] - linear[0]
step_diode = linear_diode[1] - linear_diode[0]
print(f"vout_linear_20pA_v = {linear[0]:.4f}")
print(f"vout_linear_200pA_v = {linear[1]:.4f}")
print(f"vout_linear_diode_low_v = {linear_diode[0]:.4f}")
print(f"vout_linear_diode_high_v = {linear_diode[1]:.4f}")
print(f"linear_gain_err_pct = {100 * (step_test / step_diode - 1):.2f}")

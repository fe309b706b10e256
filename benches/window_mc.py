import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw  # noqa: E402

OUT_LOW = 0.3  # V, the output range the test is held to
OUT_HEADROOM = 0.4  # V, below VDD
LINEAR = 0.99  # the stage is linear while its incremental gain keeps 99% of its mid-range gain
FIRST = (0.25, 0.2)  # V, difference and window (V_B - V_A) of the first transfer
SECOND = 0.45  # V, both of the second transfer, where the triangle starts
DECADES = {"upper": [0, 1, 2], "lower": [2, 3]}  # 20 nA, 2 nA, 200 pA, 20 pA
NAMES = ["20nA", "2nA", "200pA", "20pA"]

folder = os.environ["SIGNOFF_DIR"]
vdd = float(os.environ["SIGNOFF_VDD"])

# DC LEVELS
with open(os.path.join(folder, "run.log")) as handle:
    log = handle.read()
levels = {}
for name in ["col_0", "col_1", "col_2", "col_3", "col_reset", "node_0", "node_3", "window_0", "window_1", "vcm"]:
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"run.log holds {len(found)} values of {name}")
    levels[name] = float(found[0])
difference = np.array([levels["col_reset"] - levels[f"col_{k}"] for k in range(4)])
window = {"upper": levels["window_0"], "lower": levels["window_1"]}

# GAIN STAGE
plot = raw.select(raw.read(os.path.join(folder, "window_mc.raw")), "Transient")
time = np.asarray(plot["time"])
vout = np.asarray(plot["v(vout)"])
shift = np.asarray(plot["v(shift)"])
ramp = (time[-1] - 2.7e-6) / 3.15


def mean_between(start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        sys.exit(f"no output samples between {start} and {stop} s")
    return float(vout[inside].mean())


first = mean_between(1.15e-6, 1.25e-6)
second = mean_between(2.55e-6, 2.65e-6)

# Both slopes of the triangle on one grid of V_B - V_A; their mean is the static transfer.
down = (time >= 2.7e-6 + 0.55 * ramp) & (time <= 2.7e-6 + 1.85 * ramp)
up = time >= 2.7e-6 + 1.85 * ramp
grid = np.arange(-0.28, 0.98, 0.002)
rising = np.interp(grid, shift[down][::-1], vout[down][::-1])
falling = np.interp(grid, shift[up], vout[up])
transfer = 0.5 * (rising + falling)
if transfer[0] < vdd - 0.1 or transfer[-1] > 0.1:
    sys.exit("the triangle does not take the output to both rails")

# incremental gain over 10 mV of V_B - V_A, against its median where the output is in mid-range
step = np.gradient(-transfer, grid)
kernel = np.ones(5) / 5
gain = np.convolve(step, kernel, mode="same")
middle = (transfer > levels["vcm"] + 0.2) & (transfer < vdd - 1.0)
if middle.sum() < 10:
    sys.exit("the transfer has no mid-range")
gain_ramp = float(np.median(gain[middle]))
centre = int(np.argmin(np.abs(transfer - 0.5 * (levels["vcm"] + vdd - 0.4))))
linear = gain >= LINEAR * gain_ramp
if not linear[centre]:
    sys.exit("the transfer is not linear in mid-range")
lower_edge = centre
while lower_edge + 1 < grid.size and linear[lower_edge + 1]:
    lower_edge += 1
upper_edge = centre
while upper_edge > 0 and linear[upper_edge - 1]:
    upper_edge -= 1
linear_low = float(transfer[lower_edge])
linear_high = float(transfer[upper_edge])
bottom = max(OUT_LOW, linear_low)
top = min(vdd - OUT_HEADROOM, linear_high)

# gain of the column difference, from the two transfers and the window's gain
gain_signal = (second - first + gain_ramp * (SECOND - FIRST[1])) / (SECOND - FIRST[0])
offset = second - gain_signal * SECOND + gain_ramp * SECOND - levels["vcm"]

print(f"vcm_v = {levels['vcm']:.4f}")
print(f"out_offset_mv = {offset * 1e3:.1f}")
print(f"gain_signal = {gain_signal:.4f}")
print(f"gain_window = {gain_ramp:.4f}")
print(f"out_linear_low_v = {linear_low:.3f}")
print(f"out_linear_high_v = {linear_high:.3f}")
print(f"out_spare_low_mv = {(OUT_LOW - linear_low) * 1e3:.1f}")
print(f"out_spare_high_mv = {(linear_high - vdd + OUT_HEADROOM) * 1e3:.1f}")

# DECADES
# Each decade's output is read off the measured transfer at the V_B that gives the same output as
# its column difference and window level, so clipping and compression near the ends are kept.
print(f"divider_err_20nA_pct = {(levels['node_0'] / 20e-9 - 1) * 100:.2f}")
print(f"divider_err_20pA_pct = {(levels['node_3'] / 20e-12 - 1) * 100:.2f}")
margins = []
for position, decades in DECADES.items():
    print(f"window_{position}_mv = {window[position] * 1e3:.2f}")
    outputs = []
    for k in decades:
        equivalent = -window[position] - gain_signal / gain_ramp * (difference[k] - SECOND)
        if not grid[0] <= equivalent <= grid[-1]:
            sys.exit(f"decade {NAMES[k]} ({position} window) lies outside the measured transfer")
        output = float(np.interp(equivalent, grid, transfer))
        print(f"difference_{NAMES[k]}_mv = {difference[k] * 1e3:.2f}")
        print(f"out_{NAMES[k]}_{position}_v = {output:.4f}")
        outputs.append(output)
    low = (min(outputs) - bottom) * 1e3
    high = (top - max(outputs)) * 1e3
    print(f"margin_{position}_low_mv = {low:.1f}")
    print(f"margin_{position}_high_mv = {high:.1f}")
    margins += [low, high]
print(f"margin_mv = {min(margins):.1f}")

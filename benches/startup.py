import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw  # noqa: E402

# level shifter, its input at reset (True for high), its two outputs
SHIFTERS = [("rst", True, "rsth", "rstb"), ("rs", False, "rsh", "rshb"), ("test", False, "testh", "testhb"),
            ("shs", True, "shsh", "shshb"), ("shr", True, "shrh", "shrhb"), ("xs", True, "xsh", "xshb"),
            ("az", True, "azh", "azhb"), ("xfer", False, "xfh", "xfhb"), ("win", False, "winh", "winhb"),
            ("wlo", False, "wloh", "wlohb"), ("byp", True, "byph", "byphb"),
            ("g0", True, "g0h", "g0hb"), ("g1", True, "g1h", "g1hb"), ("g2", True, "g2h", "g2hb"),
            ("g3", True, "g3h", "g3hb")]
LEVEL_TOLERANCE = 0.1  # share of VDD
OFFSET_LIMIT = 0.02  # V, output against V_CM in auto-zero
RESET_LIMIT = 0.05  # V, photodiode node against VRST
GAIN4_SWING = 1.6  # V above V_CM at gain 4, full scale
OUTPUT_LOW, OUTPUT_HEADROOM = 0.3, 0.4  # V, output range
# Column supply current at rest: the gain stage with its bias and the references, the column
# sink off because no row is selected. The band is a 30% spread around the design value.
CURRENT_RANGE_UA = (300.0, 700.0)


def settled_after(time, good):
    """Time from which good holds to the end of the run, or None if it does not hold at the end."""
    if not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    return time[0] if bad.size == 0 else time[bad[-1] + 1]


plot = raw.select(raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "startup.raw")), "Transient")
time = plot["time"]
vdd = plot["v(vdd)"]
final_vdd = vdd[-1]
failures = []
times = {}

# SUPPLY CURRENT
current = -plot["i(vdd)"] * 1e6
low, high = CURRENT_RANGE_UA
times["current"] = settled_after(time, (current > low) & (current < high))
print(f"i_column_ua = {current[-1]:.1f}")

# V_CM, OUTPUT AND PIXEL
# V_CM must leave the whole gain-4 swing inside the output range at this supply
vcm = plot["v(xcol.vcm)"]
vcm_high = vdd - OUTPUT_HEADROOM - GAIN4_SWING
times["vcm"] = settled_after(time, (vcm > OUTPUT_LOW) & (vcm < vcm_high) & (vdd > 0.98 * final_vdd))
print(f"vcm_v = {vcm[-1]:.4f}")
print(f"vcm_high_v = {vcm_high[-1]:.4f}")

vout = plot["v(vout)"]
offset = vout - vcm
times["vout"] = settled_after(time, np.abs(offset) < OFFSET_LIMIT)
print(f"vout_offset_mv = {offset[-1] * 1e3:.2f}")

ph = plot["v(ph)"] - plot["v(vrst)"]
times["reset"] = settled_after(time, np.abs(ph) < RESET_LIMIT)
print(f"ph_reset_error_mv = {ph[-1] * 1e3:.2f}")

# LEVEL SHIFTERS
for name, high_at_reset, out, outb in SHIFTERS:
    want = np.where(plot["v(on)"] > 0.5 * plot["v(vdd_d)"], vdd, 0) if high_at_reset else np.zeros_like(vdd)
    level = plot[f"v(xcol.{out})"]
    level_b = plot[f"v(xcol.{outb})"]
    good = (np.abs(level - want) < LEVEL_TOLERANCE * vdd) & (np.abs(level_b - (vdd - want)) < LEVEL_TOLERANCE * vdd)
    times[f"ls_{name}"] = settled_after(time, good & (vdd > 0.98 * final_vdd))

for name, settled in times.items():
    if settled is None:
        failures.append(name)
    else:
        print(f"t_{name}_us = {settled * 1e6:.2f}")

if failures:
    sys.exit("not in the expected state at the end of the run: " + ", ".join(failures))
print(f"t_ready_us = {max(times.values()) * 1e6:.2f}")

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw  # noqa: E402

SHIFTERS = ["az", "xfer", "shs", "shr", "xs", "g", "win"]
SHIFTER_OUT = {"az": "azh", "xfer": "xfh", "shs": "shsh", "shr": "shrh", "xs": "xsh", "g": "gh", "win": "winh"}
TOLERANCE = 0.1  # share of VDD
CURRENT_SHARE = 0.9


def settled_after(time, good):
    """Time from which good holds to the end of the run; fails if it never holds at the end."""
    if not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    return time[0] if bad.size == 0 else time[bad[-1] + 1]


plot = raw.select(raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "startup.raw")), "Transient")
time = plot["time"]
vdd = plot["v(vdd)"]
vdd_d = plot["v(vdd_d)"]

# AMPLIFIER
current = plot["i(vamm)"]  # flows from VDD through VAMM into the gain stage
final = current[-1]
if final <= 0:
    sys.exit("the gain stage draws no current at the end of the run")
t_amplifier = settled_after(time, current >= CURRENT_SHARE * final)

# LEVEL SHIFTERS
# each output must sit within 10% of VDD of what its input asks, and OUTB at the other rail
times = [t_amplifier]
for name in SHIFTERS:
    wanted = plot[f"v({name})"] > 0.5 * vdd_d
    out = plot[f"v({SHIFTER_OUT[name]})"]
    outb = plot[f"v({SHIFTER_OUT[name]}b)"]
    good = (np.abs(out - np.where(wanted, vdd, 0)) < TOLERANCE * vdd) & \
           (np.abs(outb - np.where(wanted, 0, vdd)) < TOLERANCE * vdd)
    settled = settled_after(time, good)
    if settled is None:
        sys.exit(f"level shifter {name} does not follow its input at the end of the run")
    times.append(settled)
    print(f"t_ls_{name}_us = {settled * 1e6:.2f}")

if t_amplifier is None:
    sys.exit("the gain stage does not reach 90% of its final current")
print(f"i_gain_stage_ua = {final * 1e6:.1f}")
print(f"t_amplifier_us = {t_amplifier * 1e6:.2f}")
print(f"t_ready_us = {max(times) * 1e6:.2f}")

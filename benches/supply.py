import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw  # noqa: E402
from measure.frames import falling_edges  # noqa: E402

plot = raw.select(raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "supply.raw")), "Transient")
time = plot["time"]
done = falling_edges(time, plot["v(done)"], 0.6)
if done.size != 2:
    sys.exit(f"expected two frames, DONE fell {done.size} times")

# one whole frame, from the end of the first to the end of the second
window = (time >= done[0]) & (time <= done[1])
span = done[1] - done[0]
# VDD also feeds the 10 uA bias source, so its current is the column's plus IBIAS
supply = -np.trapezoid(plot["i(vdd)"][window], time[window]) / span
logic = -np.trapezoid(plot["i(vddd)"][window], time[window]) / span
print(f"i_col_ua = {supply * 1e6:.2f}")
print(f"i_logic_ua = {logic * 1e6:.3f}")

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw  # noqa: E402

# level shifter, the bench node at its input, its two outputs
SHIFTERS = [("rst", "on", "rsth", "rstb"), ("rs", "off", "rsh", "rshb"), ("test", "off", "testh", "testhb"),
            ("shs", "on", "shsh", "shshb"), ("shr", "on", "shrh", "shrhb"), ("xs", "on", "xsh", "xshb"),
            ("az", "on", "azh", "azhb"), ("xfer", "off", "xfh", "xfhb"), ("win", "off", "winh", "winhb"),
            ("wlo", "off", "wloh", "wlohb"), ("byp", "byp", "byph", "byphb"),
            ("g0", "on", "g0h", "g0hb"), ("g1", "on", "g1h", "g1hb"), ("g2", "on", "g2h", "g2hb"),
            ("g3", "on", "g3h", "g3hb")]
LEVEL_TOLERANCE = 0.1  # share of VDD
SHIFTER_DELAY = 50e-9  # s, an output is not judged this long after its input crosses

# node, tolerance against its own final value (V, or share of the final current)
SETTLING = [("vcm", "v(xcol.vcm)", 1e-3), ("vout", "v(vout)", 1e-3), ("nb", "v(xcol.nb)", 1e-3)]
CURRENT_TOLERANCE = 0.1  # either side, so an overshoot counts too

# The final values are taken at the end of the run. Each judged signal must move less than a tenth
# of its tolerance over the last 5 us, which must start after the figure: a decay still running with
# a time constant up to 50 us would then leave less than the tolerance.
TAIL = 5e-6
TAIL_SHARE = 0.1


def settled_after(time, good):
    """Time from which good holds to the end of the run, or None if it does not hold at the end."""
    if not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    return time[0] if bad.size == 0 else time[bad[-1] + 1]


def quiet_tail(time, signal, tolerance):
    """Largest departure from the final value over the last TAIL of the run, as a share of tolerance."""
    tail = time >= time[-1] - TAIL
    return np.max(np.abs(signal[tail] - signal[-1])) / tolerance


plot = raw.select(raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "startup.raw")), "Transient")
time = plot["time"]
vdd = plot["v(vdd)"]
vdd_d = plot["v(vdd_d)"]
final_vdd = vdd[-1]
failures = []
times = {}
tails = {}

# V_CM, OUTPUT AND SINK GATE
for name, node, tolerance in SETTLING:
    signal = plot[node]
    times[name] = settled_after(time, np.abs(signal - signal[-1]) < tolerance)
    tails[name] = quiet_tail(time, signal, tolerance)
    print(f"{name}_final_v = {signal[-1]:.4f}")

# AMPLIFIER CURRENT
current = plot["i(vamp)"]
tolerance = CURRENT_TOLERANCE * abs(current[-1])
times["amplifier"] = settled_after(time, np.abs(current - current[-1]) < tolerance)
tails["amplifier"] = quiet_tail(time, current, tolerance)
print(f"i_amplifier_ua = {current[-1] * 1e6:.1f}")
print(f"i_column_ua = {-plot['i(vdd)'][-1] * 1e6:.1f}")

# LEVEL SHIFTERS
for name, input_node, out, outb in SHIFTERS:
    logic = plot[f"v({input_node})"] > 0.5 * vdd_d
    edges = time[np.flatnonzero(np.diff(logic.astype(int))) + 1]
    want = np.where(logic, vdd, 0)
    level = plot[f"v(xcol.{out})"]
    level_b = plot[f"v(xcol.{outb})"]
    good = (np.abs(level - want) < LEVEL_TOLERANCE * vdd) & (np.abs(level_b - (vdd - want)) < LEVEL_TOLERANCE * vdd)
    for edge in edges:
        good |= (time >= edge) & (time < edge + SHIFTER_DELAY)
    times[f"ls_{name}"] = settled_after(time, good & (vdd > 0.98 * final_vdd))

for name, settled in times.items():
    if settled is None:
        failures.append(name)
    else:
        print(f"t_{name}_us = {settled * 1e6:.2f}")
if failures:
    sys.exit("not at its final value at the end of the run: " + ", ".join(failures))

# FINAL VALUES
ready = max(times.values())
for name, share in tails.items():
    print(f"tail_{name}_share = {share:.3f}")
if time[-1] - TAIL < ready:
    sys.exit(f"the run ends {(time[-1] - ready) * 1e6:.2f} us after the figure, less than the quiet tail")
noisy = [name for name, share in tails.items() if share > TAIL_SHARE]
if noisy:
    sys.exit("still moving over the last 5 us: " + ", ".join(noisy))
print(f"t_ready_us = {ready * 1e6:.2f}")

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw  # noqa: E402
from measure.frames import frame_outputs  # noqa: E402

plot = raw.select(raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "fpn.raw")), "Transient")
# The output is taken against V_CM, its reference level, with no dark frame: a per-pixel dark
# subtraction would take out most of the load threshold mismatch.
(lit,) = frame_outputs(plot["time"], plot["v(done)"], plot["v(vout)"], 0.6, 1, before=20e-9)
(vcm,) = frame_outputs(plot["time"], plot["v(done)"], plot["v(xcol.vcm)"], 0.6, 1, before=20e-9)
print(f"vout_log_mv = {(lit - vcm) * 1e3:.2f}")
print(f"vout_lit_v = {lit:.4f}")
print(f"vcm_v = {vcm:.4f}")

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw  # noqa: E402
from measure.frames import frame_outputs  # noqa: E402

plot = raw.select(raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "fpn.raw")), "Transient")
settle, dark, lit = frame_outputs(plot["time"], plot["v(done)"], plot["v(vout)"], 0.6, 3, before=20e-9)
print(f"vout_log_mv = {(lit - dark) * 1e3:.2f}")
print(f"vout_dark_v = {dark:.4f}")

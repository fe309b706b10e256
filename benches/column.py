import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw  # noqa: E402
from measure.frames import falling_edges, frame_outputs, sample_at  # noqa: E402

# frames after the settling frame: dark, then a decade a frame from 1 pA
# column_typ runs once at each V_LOG, each in its own folder (benches/cosim.py)
BENCHES = {
    "column": {"vlog": [None], "label": ["2v7"], "frames": 5},
    "column_typ": {"vlog": ["2v4", "2v7", "3v0"], "label": ["2v4", "2v7", "3v0"], "frames": 8},
}
STEPS = 3  # 1 pA to 10 pA, 10 pA to 100 pA, 100 pA to 1 nA
GAIN = 1

bench = sys.argv[1]
setup = BENCHES[bench]
count = 1 + setup["frames"]
steps = []
runs = {}
for vlog, name in zip(setup["vlog"], setup["label"]):
    folder = os.environ["SIGNOFF_DIR"] if vlog is None else os.path.join(os.environ["SIGNOFF_DIR"], f"vlog_{vlog}")
    plot = raw.select(raw.read(os.path.join(folder, f"{bench}.raw")), "Transient")
    time = plot["time"]
    outputs = frame_outputs(time, plot["v(done)"], plot["v(vout)"], 0.6, count, before=20e-9)
    done = falling_edges(time, plot["v(done)"], 0.6)
    vcm = sample_at(time, plot["v(xcol.vcm)"], done, before=20e-9)

    # column levels where XS opens: signal sample, then reset sample, in every frame
    # XS is closed at rest, so its first opening is the start of the first frame
    openings = falling_edges(time, plot["v(xs)"], 0.6)
    if openings.size != 2 * count + 1:
        sys.exit(f"V_LOG {name}: expected {2 * count + 1} XS openings, found {openings.size}")
    column = sample_at(time, plot["v(xcol.col)"], openings[1:], before=5e-9)
    runs[name] = (outputs, vcm, column[0::2], column[1::2])

    frames = outputs[1:]
    print(f"vout_dark_{name}_v = {frames[0]:.4f}")
    for decade, (low, high) in enumerate(zip(frames[1:1 + STEPS], frames[2:2 + STEPS])):
        step = (high - low) * 1e3
        steps.append(step)
        print(f"step_{name}_{decade + 1}_mv = {step:.1f}")
    for offset, value in enumerate(frames[1:]):
        print(f"vout_{name}_{offset}_v = {value:.4f}")

print(f"min_decade_step_mv = {min(steps):.1f}")

# transfer against the sampled column levels, at 10 pA, 100 pA and 1 nA on the first V_LOG
outputs, vcm, signal, reset = runs[setup["label"][0]]
errors = []
for frame in (3, 4, 5):
    expected = GAIN * (reset[frame] - signal[frame])
    error = 100 * (outputs[frame] - vcm[frame] - expected) / expected
    errors.append(error)
    print(f"transfer_err_{frame - 2}_pct = {error:.3f}")
print(f"transfer_err_pct = {max(errors, key=abs):.3f}")

import datetime
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import MeasureError  # noqa: E402
from measure.frames import vlog_run_outputs  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

VLOGS = [2.4, 2.7, 3.0]
CURRENTS = 1e-12 * 10.0 ** np.arange(7)  # 1 pA to 1 uA, after the dark frame
FRAMES = 1 + len(CURRENTS)

kind, out, command = sys.argv[1], sys.argv[2], sys.argv[3]
printed = open(sys.argv[4]).read() if len(sys.argv) > 4 else ""
runs = sorted(glob.glob(os.path.join(out, "spec", "column_typ", "*")))
if not runs:
    sys.exit(f"no column_typ runs under {out}")

# READ EVERY RUN
# a run whose raw file is missing or short is kept as a failure, with its reason
results = {}
for folder in runs:
    name = os.path.basename(folder)
    try:
        results[name] = vlog_run_outputs(folder, "column_typ", VLOGS, 1 + FRAMES)
    except (MeasureError, OSError) as error:
        results[name] = str(error)

# PLOT
figure, axes = plt.subplots(1, len(VLOGS), figsize=(9, 3.4), dpi=100, sharey=True)
for index, vlog in enumerate(VLOGS):
    for name, curves in results.items():
        if isinstance(curves, list):
            axes[index].semilogx(CURRENTS, curves[index][1:], "o-", markersize=3, linewidth=1, label=name)
    axes[index].set_title(f"V_LOG {vlog:.1f} V", fontsize=9)
    axes[index].set_xlabel("photocurrent (A)")
    axes[index].grid(True, which="both", linewidth=0.3)
axes[0].set_ylabel("VOUT after CDS, gain 1 (V)")
axes[-1].legend(fontsize=6)
figure.suptitle(f"make {kind}: column, 1 ms, gain 1 (extracted core)", fontsize=9)
figure.tight_layout()
figure.savefig(f"doc/{kind}.png")

# RECORD
now = datetime.datetime.now()
os.makedirs(os.path.join("runs", kind), exist_ok=True)
record = os.path.join("runs", kind, now.strftime("%Y%m%d-%H%M") + ".md")
with open(record, "w") as handle:
    handle.write(f"# make {kind}, {now:%Y-%m-%d %H:%M}\n\n")
    handle.write("Written by benches/sweep_report.py from the run folder. Source: the column with the "
                 "extracted gain stage, TINT 1 (1.024 ms), gain 1.\n\n")
    handle.write(f"Command: `{command}`\n\n")
    for name, curves in results.items():
        handle.write(f"## {name}\n\n")
        if not isinstance(curves, list):
            handle.write(f"Failed: {curves}\n\n")
            continue
        handle.write("| photocurrent | " + " | ".join(f"V_LOG {v:.1f} V" for v in VLOGS) + " |\n")
        handle.write("|---|" + "---|" * len(VLOGS) + "\n")
        labels = ["dark"] + [f"{c:.0e} A" for c in CURRENTS]
        for offset, label in enumerate(labels):
            handle.write(f"| {label} | " + " | ".join(f"{curve[offset]:.4f} V" for curve in curves) + " |\n")
        steps = [(curve[2 + k] - curve[1 + k]) * 1e3 for curve in curves for k in range(3)]
        handle.write(f"\nSmallest rise per decade from 1 pA to 1 nA: {min(steps):.1f} mV\n\n")
    if printed:
        handle.write("## Printed by the command\n\n```\n" + printed.strip() + "\n```\n")
print(record)
print(f"doc/{kind}.png")

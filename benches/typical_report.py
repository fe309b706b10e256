import datetime
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.frames import vlog_run_outputs  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

VLOGS = [2.4, 2.7, 3.0]
CURRENTS = 1e-12 * 10.0 ** np.arange(7)  # 1 pA to 1 uA, after the dark frame
FRAMES = 1 + len(CURRENTS)

out = sys.argv[1]
folder = os.path.join(out, "spec", "column_typ", "tt")
outputs = vlog_run_outputs(folder, "column_typ", VLOGS, 1 + FRAMES)
with open(os.path.join(folder, "command.log")) as handle:
    figures = [line.strip() for line in handle if " = " in line]

# PLOT
figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
for index, vlog in enumerate(VLOGS):
    frames = outputs[index]
    axes.semilogx(CURRENTS, frames[1:], "o-", label=f"V_LOG {vlog:.1f} V")
    axes.axhline(frames[0], color=axes.lines[-1].get_color(), linestyle=":", linewidth=0.8)
axes.set_xlabel("photocurrent (A)")
axes.set_ylabel("VOUT after CDS, gain 1 (V)")
axes.set_title("Column at tt, 27 C, 1 ms (extracted core); dotted: dark", fontsize=9)
axes.grid(True, which="both", linewidth=0.3)
axes.legend(fontsize=8)
figure.tight_layout()
os.makedirs("doc", exist_ok=True)
figure.savefig("doc/column_typical.png")

# RECORD
stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
os.makedirs("runs/typical", exist_ok=True)
name = os.path.join("runs", "typical", datetime.datetime.now().strftime("%Y%m%d-%H%M") + ".md")
with open(name, "w") as handle:
    handle.write(f"# make typical, {stamp}\n\n")
    handle.write("Written by benches/typical_report.py from the run folder.\n\n")
    handle.write("Command: `make typical` (signoff sim signoff/amilog.toml column_typ --corner tt). "
                 "Source: the column with the extracted gain stage, tt, 27 C, 3.3 V, TINT 1 (1.024 ms), gain 1.\n\n")
    handle.write("| photocurrent | " + " | ".join(f"V_LOG {v:.1f} V" for v in VLOGS) + " |\n")
    handle.write("|---|" + "---|" * len(VLOGS) + "\n")
    rows = [("dark", 0)] + [(f"{c:.0e} A", i + 1) for i, c in enumerate(CURRENTS)]
    for label, offset in rows:
        cells = [f"{outputs[k][offset]:.4f} V" for k in range(len(VLOGS))]
        handle.write(f"| {label} | " + " | ".join(cells) + " |\n")
    handle.write("\nFigures printed by the bench:\n\n")
    for line in figures:
        handle.write(f"- {line}\n")
print(name)
print("doc/column_typical.png")

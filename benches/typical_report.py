import datetime
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw  # noqa: E402
from measure.frames import frame_outputs  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

VLOGS = [2.4, 2.7, 3.0]
CURRENTS = 1e-12 * 10.0 ** np.arange(7)  # 1 pA to 1 uA, after the dark frame
FRAMES = 1 + len(CURRENTS)

out = sys.argv[1]
runs = glob.glob(os.path.join(out, "spec", "column_typ", "tt", "column_typ.raw"))
if len(runs) != 1:
    sys.exit(f"no single column_typ run under {out}")
folder = os.path.dirname(runs[0])
plot = raw.select(raw.read(runs[0]), "Transient")
outputs = frame_outputs(plot["time"], plot["v(done)"], plot["v(vout)"], 0.6, 1 + FRAMES * len(VLOGS), before=20e-9)
with open(os.path.join(folder, "command.log")) as handle:
    figures = [line.strip() for line in handle if " = " in line]

# PLOT
figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
for index, vlog in enumerate(VLOGS):
    frames = outputs[1 + index * FRAMES:1 + (index + 1) * FRAMES]
    axes.semilogx(CURRENTS, frames[1:], "o-", label=f"V_LOG {vlog:.1f} V")
    axes.axhline(frames[0], color=axes.lines[-1].get_color(), linestyle=":", linewidth=0.8)
axes.set_xlabel("photocurrent (A)")
axes.set_ylabel("VOUT after CDS, gain 1 (V)")
axes.set_title("Column at tt, 27 C, 1 ms (schematic); dotted: dark", fontsize=9)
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
                 "Source: schematic, tt, 27 C, 3.3 V, TINT 1 (1.024 ms), gain 1.\n\n")
    handle.write("| photocurrent | " + " | ".join(f"V_LOG {v:.1f} V" for v in VLOGS) + " |\n")
    handle.write("|---|" + "---|" * len(VLOGS) + "\n")
    rows = [("dark", 0)] + [(f"{c:.0e} A", i + 1) for i, c in enumerate(CURRENTS)]
    for label, offset in rows:
        cells = [f"{outputs[1 + k * FRAMES + offset]:.4f} V" for k in range(len(VLOGS))]
        handle.write(f"| {label} | " + " | ".join(cells) + " |\n")
    handle.write("\nFigures printed by the bench:\n\n")
    for line in figures:
        handle.write(f"- {line}\n")
print(name)
print("doc/column_typical.png")

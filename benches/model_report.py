import datetime
import glob
import os
import re
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^([a-z_0-9.]+) = (\S+)$", re.MULTILINE)
SHOWN = ["dr_db", "dr_low_a", "dr_high_a", "dr_log_slope_mv_dec", "slope_err_pct", "slope_model_mv_dec",
         "slope_column_mv_dec", "dark_model_v_vlog3v0", "dark_pixel_v_vlog3v0", "dark_model_v_vlog2v4",
         "dark_pixel_v_vlog2v4", "dark_err_mv", "load_fit_rms_np", "follower_fit_max_mv"]

out, command = sys.argv[1], sys.argv[2]
printed = open(sys.argv[3]).read() if len(sys.argv) > 3 else ""
runs = sorted(glob.glob(os.path.join(out, "spec", "model", "*")))
if not runs:
    sys.exit(f"no model runs under {out}")

# READ EVERY RUN
# a run that printed no curve is kept as a failure, with the end of its log
results = {}
for folder in runs:
    name = os.path.basename(folder)
    log = os.path.join(folder, "command.log")
    text = open(log).read() if os.path.exists(log) else ""
    curve = os.path.join(folder, "range.txt")
    if not os.path.exists(curve):
        results[name] = "no curve; " + (text.strip().splitlines() or ["no log"])[-1]
        continue
    with open(curve) as handle:
        words = handle.readline().lstrip("# ").split()
    header = dict(zip(words[::2], map(float, words[1::2])))
    results[name] = (header, np.loadtxt(curve), dict(FIGURE.findall(text)))

# PLOT
figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
for name, result in results.items():
    if isinstance(result, str):
        continue
    header, table, _ = result
    current, v_out, signal, noise = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    line, = left.semilogx(current, v_out, linewidth=1, label=name)
    positive = signal > 0
    right.loglog(current[positive], signal[positive] / noise[positive], linewidth=1, color=line.get_color(),
                 label=f"{name}: {20 * np.log10(header['high'] / header['low']):.1f} dB")
    for end in (header["low"], header["high"]):
        right.axvline(end, color=line.get_color(), linewidth=0.5, linestyle=":")
right.axhline(1, color="black", linewidth=0.5)
left.set_xlabel("photocurrent (A)")
left.set_ylabel("VOUT after CDS, gain 1 (V)")
right.set_xlabel("photocurrent (A)")
right.set_ylabel("SNR (signal over rms noise)")
for axis in (left, right):
    axis.grid(True, which="both", linewidth=0.3)
left.legend(fontsize=6)
right.legend(fontsize=6)
figure.suptitle("make model: response and SNR at 10 ms, V_LOG 2.4 V, gain 1 (model, fitted at each corner)",
                fontsize=9)
figure.tight_layout()
figure.savefig("doc/model_range.png")

# RECORD
now = datetime.datetime.now()
os.makedirs(os.path.join("runs", "model"), exist_ok=True)
record = os.path.join("runs", "model", now.strftime("%Y%m%d-%H%M") + ".md")
with open(record, "w") as handle:
    handle.write(f"# make model, {now:%Y-%m-%d %H:%M}\n\n")
    handle.write("Written by benches/model_report.py from the run folders. Source: the real-number model, "
                 "fitted at each corner from its block runs (schematic pixel, extracted gain stage); "
                 "the column figures are the transistor column run of the same bench.\n\n")
    handle.write(f"Command: `{command}`\n\n")
    handle.write("| figure | " + " | ".join(results) + " |\n|---|" + "---|" * len(results) + "\n")
    for figure_name in SHOWN:
        cells = [result[2].get(figure_name, "-") if not isinstance(result, str) else "failed"
                 for result in results.values()]
        handle.write(f"| {figure_name} | " + " | ".join(cells) + " |\n")
    for name, result in results.items():
        handle.write(f"\n## {name}\n\n")
        if isinstance(result, str):
            handle.write(f"Failed: {result}\n")
            continue
        header, table, _ = result
        handle.write(f"Full response at 10 ms, {header['temp']:g} C, V_LOG {header['vlog']:g} V, gain 1, "
                     f"every half decade (dark output {header['dark']:.4f} V). The local slope is that of "
                     f"the half decade below each point, against the log slope of "
                     f"{header['slope']:.1f} mV/dec from 20 pA to 20 nA.\n\n")
        handle.write("| photocurrent | VOUT | signal | rms noise | SNR | local slope | clipped |\n")
        handle.write("|---|---|---|---|---|---|---|\n")
        for index in range(0, len(table), 5):
            current, v_out, signal, noise, clipped = table[index]
            local = "" if index == 0 else f"{(v_out - table[index - 5, 1]) * 2e3:.1f} mV/dec"
            handle.write(f"| {current:.2e} A | {v_out:.4f} V | {signal * 1e3:.2f} mV | {noise * 1e3:.3f} mV | "
                         f"{signal / noise:.3g} | {local} | {'yes' if clipped else 'no'} |\n")
    if printed:
        handle.write("\n## Printed by the command\n\n```\n" + printed.strip() + "\n```\n")
print(record)
print("doc/model_range.png")

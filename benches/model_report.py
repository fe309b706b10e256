import datetime
import glob
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import MeasureError  # noqa: E402
from measure.knee import knee  # noqa: E402

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^([a-z_0-9.]+) = (\S+)$", re.MULTILINE)
SHOWN = ["dr_db", "dr_low_a", "dr_high_a", "dr_log_slope_mv_dec", "slope_err_pct", "slope_model_mv_dec",
         "slope_column_mv_dec", "dark_model_v_vlog3v0", "dark_pixel_v_vlog3v0", "dark_model_v_vlog2v4",
         "dark_pixel_v_vlog2v4", "dark_err_mv", "load_fit_rms_np", "follower_fit_max_mv"]

KNEE_CURRENTS = 0.1e-12 * 10.0 ** (np.arange(13) / 3)  # 0.1 pA to 1 nA, three a decade
KNEE_VLOGS = np.round(np.arange(2.4, 3.01, 0.1), 2)


def knee_sweep(folder):
    """Knee against V_LOG at 1 ms and gain 1, from the model fitted in that run folder.

    The model's binary and parameters are the run's own, so this is the model at that corner.
    """
    folder = os.path.abspath(folder)
    plan = os.path.join(folder, "knee_plan.txt")
    with open(plan, "w") as handle:
        for vlog in KNEE_VLOGS:
            for current in [0.0, *KNEE_CURRENTS]:
                handle.write(f"1 1000.0 {vlog} {current:.6e} 1\n")
    frames = os.path.join(folder, "knee_frames.txt")
    result = subprocess.run(["vvp", "-n", os.path.join(folder, "model_tb"), f"+plan={plan}", f"+out={frames}"],
                            capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        return f"model knee run failed: {result.stdout.strip()[-300:]}"
    table = np.genfromtxt(frames, names=True)["v_out"].reshape(len(KNEE_VLOGS), -1)
    knees = []
    for row in table:
        try:
            found = knee(KNEE_CURRENTS, row[1:], row[0])
        except MeasureError as error:
            return f"knee: {error}"
        knees.append((found.current, found.bound))
    return knees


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
knees = {name: knee_sweep(os.path.join(out, "spec", "model", name))
         for name, result in results.items() if not isinstance(result, str)}

# PLOT
# The range at 70 C, once a corner: ss_hot and ff_hot run at 70 C already, so their runs with the
# temperature set again are the same. The knee at each corner's own temperature.
at_70 = {}
for name, result in results.items():
    if isinstance(result, str) or result[0]["temp"] != 70:
        continue
    corner = name.removesuffix("_temp_70")
    if corner not in at_70 or name == corner:
        at_70[corner] = result
figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=80)
for name, result in at_70.items():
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
figure.suptitle("make model: response and SNR at 10 ms and 70 C, V_LOG 2.4 V, gain 1 (model, fitted at each corner)",
                fontsize=9)
figure.tight_layout()
figure.savefig("doc/model_range.png")

figure, axis = plt.subplots(figsize=(4.5, 3.4), dpi=100)
for name, found in knees.items():
    if isinstance(found, str) or "_temp_" in name:
        continue
    values = np.array([current for current, _ in found])
    axis.semilogy(KNEE_VLOGS, values, "o-", markersize=3, linewidth=1, label=name)
    bounded = np.array([bound is not None for _, bound in found])
    axis.semilogy(KNEE_VLOGS[bounded], values[bounded], "x", color="black", markersize=6)  # outside the currents
axis.set_xlabel("V_LOG (V)")
axis.set_ylabel("knee photocurrent (A)")
axis.grid(True, which="both", linewidth=0.3)
axis.legend(fontsize=6)
axis.set_title("make model: knee at 1 ms, gain 1 (model)", fontsize=8)
figure.tight_layout()
figure.savefig("doc/model_knee.png")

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
    handle.write("\n## Knee against V_LOG\n\nModel at 1 ms, gain 1, three currents a decade from 0.1 pA "
                 "to 1 nA; the knee as the knee bench takes it (10% below the line through the two lowest "
                 "currents). A bound means the knee lies outside the currents run.\n\n")
    handle.write("| V_LOG | " + " | ".join(knees) + " |\n|---|" + "---|" * len(knees) + "\n")
    for index, vlog in enumerate(KNEE_VLOGS):
        cells = []
        for found in knees.values():
            if isinstance(found, str):
                cells.append(found)
            else:
                current, bound = found[index]
                cells.append(f"{current:.3g} A" + (f" ({bound})" if bound else ""))
        handle.write(f"| {vlog:.1f} V | " + " | ".join(cells) + " |\n")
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
print("doc/model_knee.png")

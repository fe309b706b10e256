"""Model bench: block runs at the corner, the model's fit, the model in Icarus, and the column.

The blocks are simulated through the corner's header and cells: the pixel (node current both
ways, follower, node capacitance, reset release, dark pixels, window levels), the gain stage
(benches/gain.sp) and the chain's noise (benches/noise.sp with benches/noise.py). The model's
parameters are fitted from those runs alone. The column deck benches/model_column.sp is the
transistor run that the model's slope is held against; nothing of it enters the fit.

Usage: python3 benches/model.py, as a signoff command bench. It leaves the dynamic range curve
in range.txt of its run folder for make model.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cosim  # noqa: E402
from measure import MeasureError, raw, slope, snr  # noqa: E402
from measure.frames import frame_outputs  # noqa: E402

Q = 1.602176634e-19
K_B = 1.380649e-23
VLOG_DR = "2.4"           # V_LOG of the dynamic range, one of the pixel deck's two
VLOG_SLOPE = "3.0"
SLOPE_CURRENTS = 20e-12 * 10.0 ** np.arange(4)
DR_CURRENTS = np.logspace(-15, -5, 101)  # ten points a decade, 1 fA to 10 uA
DR_CLOCK_NS = 1e7 / 10240  # 10 ms in 10 units of 1024 cycles
LOAD_FIT_SPAN = (0.8, 3.3)  # node levels of the load fit, V
LOG_SPAN = (5e-12, 1e-7)    # currents around the compared slope, A, weighed LOG_WEIGHT times
LOG_WEIGHT = 4.0
DARK_TOP = 2.9              # a dark pixel stays between V_LOG and this level, and weighs as much
FIGURE = re.compile(r"^([a-z_0-9.]+) = (\S+)$", re.MULTILINE)


# BLOCK RUNS
def prepare(folder):
    os.makedirs(folder, exist_ok=True)
    cosim.spiceinit(folder)
    return folder


def figures(path):
    with open(path) as handle:
        found = {name: value for name, value in FIGURE.findall(handle.read())}
    values = {}
    for name, value in found.items():
        try:
            values[name] = float(value)
        except ValueError:
            sys.exit(f"{path}: {name} = {value} is not a number")
    return values


def need(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        sys.exit(f"{source} did not print {', '.join(missing)}")
    return [values[name] for name in names]


def run_block(deck, folder, edits=None):
    cosim.simulate(deck, prepare(folder), 2, "run", edits=edits)
    return os.path.join(folder, "run.log")


def run_noise(folder):
    log = run_block("noise", folder)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "noise.py")], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=folder))
    if result.returncode != 0:
        sys.exit(f"noise.py failed: {result.stderr.strip()}")
    figures_log = os.path.join(folder, "noise_figures.log")
    with open(figures_log, "w") as handle:
        handle.write(result.stdout)
    return figures_log


def run_blocks(folder):
    """The block runs and the column run, the three long ones side by side.

    Each ngspice run keeps one thread, as the V_LOG parts of the knee bench do, so the bench
    takes as long as its longest run (the column, about 45 s at tt).
    """
    runs = {"pixel": run_block("model_pixel", os.path.join(folder, "pixel"))}
    # Gain 1 alone: over gains 1 to 4 the gain error stays within 0.2% of its gain-1 value and the
    # offset grows with the gain (runs/mismatch), so the model scales the gain-1 figures.
    jobs = {
        "gain": lambda: run_block("gain", os.path.join(folder, "gain"), {"foreach g 1 2 3 4": "foreach g 1"}),
        "noise": lambda: run_noise(os.path.join(folder, "noise")),
        "column": lambda: run_block("model_column", os.path.join(folder, "column")),
    }
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {pool.submit(job): name for name, job in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            try:
                runs[futures[future]] = future.result()
            except SystemExit as error:
                failed.append(f"{futures[future]}: {error}")
    if failed:
        sys.exit("; ".join(sorted(failed)))
    return runs


# FIT
def softplus(x):
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def diode_current(w, params, u_t):
    """One load diode at drop w, EKV form, with the junction of its drain in its well."""
    i_spec, v_th, n_slope, i_well, m_well = params
    pinch = (w - v_th) / n_slope
    forward = i_spec * softplus(pinch / (2 * u_t)) ** 2
    reverse = i_spec * softplus((pinch - w) / (2 * u_t)) ** 2
    return forward - reverse + i_well * (1 - np.exp(-w / (m_well * u_t)))


def load_current(node, vlog, params, leak, u_t):
    return diode_current((vlog - node) / 2, params, u_t) - leak


def fit_loads(sweeps, u_t):
    """Stack law fitted to the current that the pixel drives into PH, both ways, at both V_LOG.

    The residual is asinh(I / 1 fA), logarithmic over the decades and linear through zero, so the
    leak near zero bias counts as well as the log region. The decades around the compared slope
    and the levels that a dark pixel crosses weigh more, because a single slope factor cannot
    follow them and strong inversion alike. The well junction's ideality is fitted too: the
    reverse current grows by about a decade for 0.27 V of stack, which neither the channel nor
    an ideal junction gives.
    """
    nodes, vlogs, currents = [], [], []
    for vlog, (node, current) in sweeps.items():
        keep = (node >= LOAD_FIT_SPAN[0]) & (node <= LOAD_FIT_SPAN[1])
        nodes.append(node[keep])
        vlogs.append(np.full(keep.sum(), vlog))
        currents.append(current[keep])
    node, vlog, current = map(np.concatenate, (nodes, vlogs, currents))
    scale = 1e-15
    compared = (current > LOG_SPAN[0]) & (current < LOG_SPAN[1])
    dark = (node > vlog) & (node < DARK_TOP)
    weight = np.where(compared | dark, LOG_WEIGHT, 1.0)

    def unpack(x):
        return (10.0 ** x[0], x[1], x[2], 10.0 ** x[3], x[5]), x[4] * scale

    def residual(x):
        params, leak = unpack(x)
        return weight * (np.arcsinh(load_current(node, vlog, params, leak, u_t) / scale)
                         - np.arcsinh(current / scale))

    start = np.array([-7.0, 0.6, 1.3, -19.0, 0.0, 1.5])
    result = least_squares(residual, start, bounds=([-10, 0.2, 1.0, -26, -1e4, 1.0], [-4, 1.2, 2.5, -10, 1e4, 4.0]),
                           x_scale=[1, 0.1, 0.1, 1, 1, 0.1], max_nfev=3000)
    if not result.success:
        sys.exit(f"load fit failed: {result.message}")
    params, leak = unpack(result.x)
    error = residual(result.x) / weight
    # in the log region the asinh residual is the error in nepers of current
    return params, leak, float(np.sqrt(np.mean(error ** 2)))


def fit_follower(node, column):
    """Column level against the node: gain and its change at 2 V, and the floor of the sink."""
    gain = np.gradient(column, node)
    middle = np.argmin(np.abs(node - 2.0))
    floor_index = np.flatnonzero(gain[:middle] < 0.5 * gain[middle])
    floor = float(node[floor_index[-1] + 1]) if floor_index.size else float(node[0])
    keep = (node >= floor + 0.2) & (node <= 3.0)
    x = node[keep] - 2.0
    quadratic, linear, constant = np.polyfit(x, column[keep], 2)
    return {"V_COL_REF": constant, "A_SF": linear, "A_SF_SLOPE": 2 * quadratic / linear,
            "V_FLOOR": floor}, float(np.max(np.abs(np.polyval([quadratic, linear, constant], x)
                                                     - column[keep])))


def fit(runs, folder, temp):
    u_t = K_B * (temp + 273.15) / Q
    pixel = figures(runs["pixel"])
    sweeps = {}
    for vlog in (VLOG_SLOPE, VLOG_DR):
        plot = raw.select(raw.read(os.path.join(folder, "pixel", f"model_dc_vlog_{vlog}.raw")), "DC")
        sweeps[float(vlog)] = (plot["v(v_ph)"], plot["i(i_load)"])
        if vlog == VLOG_SLOPE:
            follower, follower_error = fit_follower(plot["v(v_ph)"], plot["v(v_col)"])
    (i_spec, v_th, n_slope, i_well, m_well), leak, load_error = fit_loads(sweeps, u_t)

    levels = np.array([2.8, 2.2, 1.6])
    capacitance = np.array(need(pixel, [f"c_node_ff_{level}" for level in levels], "model_pixel")) * 1e-15
    c_slope, c_mid = np.polyfit(levels - 2.5, capacitance, 1)

    gain = figures(runs["gain"])
    gain_1, offset_1 = need(gain, ["gain_1", "out_offset_1_mv"], "gain")
    noise = figures(runs["noise"])
    (chain_uv,) = need(noise, ["vn_out_uv"], "noise")
    release_mv, v_cm, v_window, v_window_low = need(
        pixel, ["release_mv", "v_cm", "v_window", "v_window_low"], "model_pixel")

    params = {
        "TEMP_C": temp, "VDD": float(os.environ["SIGNOFF_VDD"]),
        "C_PIXEL": c_mid, "C_SLOPE": c_slope,
        "I_SPEC": i_spec, "V_TH": v_th, "N_SLOPE": n_slope, "I_WELL": i_well, "M_WELL": m_well,
        "I_LEAK": leak,
        "V_RELEASE": release_mv * 1e-3, **follower,
        "V_CM": v_cm, "V_WINDOW": v_window, "V_WINDOW_LOW": v_window_low,
        "GAIN_ERR": gain_1 - 1, "OFFSET": offset_1 * 1e-3,
        "V_CHAIN": chain_uv * 1e-6,
    }
    quality = {"load_fit_rms_np": load_error, "follower_fit_max_mv": follower_error * 1e3}
    return params, quality, pixel


# MODEL RUN
def run_model(folder, params, frames, name):
    """The sequencer and the model in Icarus, one frame for each line of the plan."""
    with open(os.path.join(folder, "model_params.svh"), "w") as handle:
        handle.write("// written by benches/model.py from the block runs of this corner\n")
        handle.write(",\n".join(f"  .{key}({float(value)!r})" for key, value in params.items()) + "\n")
    plan = os.path.join(folder, f"{name}_plan.txt")
    with open(plan, "w") as handle:
        for tint, clock_ns, vlog, current in frames:
            handle.write(f"{tint} {clock_ns:.6f} {vlog} {current:.6e} 1\n")
    binary = os.path.join(folder, "model_tb")
    if not os.path.exists(binary):
        sources = [os.path.join(ROOT, path) for path in
                   ("rtl/amilog_seq.sv", "model/amilog_column.sv", "benches/model_tb.sv")]
        result = subprocess.run(["iverilog", "-g2012", "-DFITTED", "-I", folder, "-o", binary, *sources],
                                capture_output=True, text=True)
        if result.returncode != 0:
            sys.exit(f"iverilog failed: {result.stderr.strip()}")
    out = os.path.join(folder, f"{name}_frames.txt")
    result = subprocess.run(["vvp", "-n", binary, f"+plan={plan}", f"+out={out}"],
                            capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or not os.path.exists(out):
        sys.exit(f"model run {name} failed: {result.stdout.strip()[-400:]} {result.stderr.strip()}")
    table = np.genfromtxt(out, names=True)
    if table.size != len(frames):
        sys.exit(f"model run {name}: {table.size} frames of {len(frames)}")
    return table


def column_outputs(folder):
    plot = raw.select(raw.read(os.path.join(folder, "column", "model_column.raw")), "Transient")
    return frame_outputs(plot["time"], plot["v(done)"], plot["v(vout)"], 0.6, 2, before=20e-9)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])

    runs = run_blocks(folder)
    params, quality, pixel = fit(runs, folder, temp)

    # DYNAMIC RANGE
    # 10 ms frames at V_LOG_DR: the dark frame, the response from 1 fA to 10 uA, and the log
    # slope of that response from 20 pA to 20 nA as the reference of the 20% band
    currents = DR_CURRENTS
    frames = [(10, DR_CLOCK_NS, VLOG_DR, current) for current in [0.0, *currents]]
    table = run_model(folder, params, frames, "range")
    dark, lit = table[0], table[1:]
    signal = lit["v_out"] - dark["v_out"]
    noise = lit["v_out_sigma"]
    start = float(currents[np.argmin(np.abs(currents - 2e-8))])
    log_points = (currents >= 2e-11 * 0.999) & (currents <= 2e-8 * 1.001)
    log_slope = slope.slope_mv_dec(currents[log_points], lit["v_out"][log_points])
    try:
        positive = signal > 0
        low = snr.snr_crossing(currents[positive], signal[positive] / noise[positive])
        high = slope.band_top(currents, lit["v_out"], log_slope, start, 0.2, lit["clipped"] == 0)
    except MeasureError as error:
        sys.exit(f"dynamic range: {error}")
    np.savetxt(os.path.join(folder, "range.txt"),
               np.column_stack([currents, lit["v_out"], signal, noise, lit["clipped"]]),
               header=f"temp {temp:g} vlog {VLOG_DR} dark {dark['v_out']:.6f} low {low:.6e} "
                      f"high {high:.6e} slope {log_slope:.3f}\ncurrent_a v_out_v signal_v noise_v clipped")

    # SLOPE AGAINST THE TRANSISTORS
    # 1 ms frames at V_LOG 3.0 V as the column deck runs them, 20 pA and 20 nA
    ends = [SLOPE_CURRENTS[0], SLOPE_CURRENTS[-1]]
    model_ends = run_model(folder, params, [(1, 1000.0, VLOG_SLOPE, current) for current in ends], "slope")
    column_low, column_high = column_outputs(folder)
    decades = math.log10(ends[1] / ends[0])
    model_slope = (model_ends["v_out"][1] - model_ends["v_out"][0]) * 1e3 / decades
    column_slope = (column_high - column_low) * 1e3 / decades

    # DARK PIXEL
    # node level 10 ms after the reset opens, model against the transistor pixel
    dark_frames = run_model(folder, params, [(10, DR_CLOCK_NS, VLOG_SLOPE, 0.0),
                                             (10, DR_CLOCK_NS, VLOG_DR, 0.0)], "dark")
    dark_fit, dark_dr = need(pixel, ["vph_dark_fit", "vph_dark_dr"], "model_pixel")

    print(f"dr_db = {20 * math.log10(high / low):.2f}")
    print(f"dr_low_a = {low:.4e}")
    print(f"dr_high_a = {high:.4e}")
    print(f"dr_vlog_v = {float(VLOG_DR):.2f}")
    print(f"dr_log_slope_mv_dec = {log_slope:.2f}")
    print(f"slope_err_pct = {abs(model_slope / column_slope - 1) * 100:.3f}")
    print(f"slope_model_mv_dec = {model_slope:.2f}")
    print(f"slope_column_mv_dec = {column_slope:.2f}")
    print(f"dark_model_v_vlog3v0 = {dark_frames['v_ph_sample'][0]:.4f}")
    print(f"dark_pixel_v_vlog3v0 = {dark_fit:.4f}")
    print(f"dark_model_v_vlog{VLOG_DR.replace('.', 'v')} = {dark_frames['v_ph_sample'][1]:.4f}")
    print(f"dark_pixel_v_vlog{VLOG_DR.replace('.', 'v')} = {dark_dr:.4f}")
    worst = max(abs(dark_frames["v_ph_sample"][0] - dark_fit), abs(dark_frames["v_ph_sample"][1] - dark_dr))
    print(f"dark_err_mv = {worst * 1e3:.2f}")
    for name, value in quality.items():
        print(f"{name} = {value:.4f}")
    for name, value in params.items():
        print(f"param_{name.lower()} = {value:.6g}")


if __name__ == "__main__":
    main()

import argparse
import collections
import csv
import datetime
import glob
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import MeasureError, raw  # noqa: E402

BEGIN = "<!-- datasheet table: begin -->"
END = "<!-- datasheet table: end -->"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
XFER_EDGE_NS = 2000.25  # XFER edge at the shifter input in benches/settle.sp
SETTLE_BAND = 0.0005

# Figures that do not come from the netlist of their own run folder, or not from it alone
BENCH_SOURCES = {
    "model": "model, fitted at the corner from block runs ({netlist})",
    "seq_tb": "RTL around the real-number model (Icarus)",
    "seq_reset": "RTL (Icarus)",
    "seq_flow": "routed gate-level netlist (kit's stock OpenROAD flow)",
}
FIGURE_SOURCES = {
    "model.slope_err_pct": "model against the transistor column run ({netlist})",
}


class DatasheetError(Exception):
    pass


# CONFIGURATIONS
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def configurations(root):
    """Every sign-off configuration in signoff/, with the rows of its included limits first."""
    paths = sorted(path for path in glob.glob(os.path.join(root, "signoff", "*.toml"))
                   if not path.endswith(".limits.toml"))
    if not paths:
        raise DatasheetError(f"no configuration in {os.path.join(root, 'signoff')}")
    found = []
    for path in paths:
        config = read_toml(path)
        included = config.get("include", [])
        if isinstance(included, str):
            included = [included]
        files = [(name, read_toml(os.path.join(root, name))) for name in included]
        files.append((os.path.relpath(path, root), config))

        rows, corners, benches = [], [], {}
        for name, content in files:
            for row in content.get("spec", []):
                if "name" not in row or "figure" not in row or "." not in row["figure"]:
                    raise DatasheetError(f"{name}: a [[spec]] row has no name or no BENCH.FIGURE")
                rows.append(dict(row, file=name))
            corners += [corner["name"] for corner in content.get("corner", [])]
            benches.update({bench["name"]: bench for bench in content.get("bench", [])})
        names = [row["name"] for row in rows]
        if len(set(names)) != len(names):
            raise DatasheetError(f"{path}: a row name is used twice")
        found.append({"name": os.path.basename(path)[:-len(".toml")], "path": os.path.relpath(path, root),
                      "rows": rows, "corners": corners, "benches": benches})
    return found


# SIGN-OFF RUN
def read_values(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise DatasheetError(f"{path}: line {number} has {len(line)} fields")
        entry = dict(zip(COLUMNS, line))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: {entry['value']!r} is not a number") from None
        values.append(entry)
    return values


def read_report(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None
    if "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict")
    return report


def parse_where(where, corners):
    """Corner, conditions and sample of a 'where' entry, and the run folders it stands for."""
    point, _, statistic = where.partition(", ")
    words = point.split(" ")
    corner, changes, sample = words[0], [], None
    rest = words[1:]
    if len(rest) >= 2 and rest[-2] == "sample" and rest[-1].isdigit():
        sample, rest = int(rest[-1]), rest[:-2]
    for word in rest:
        if not re.fullmatch(r"\w+=\S+", word):
            raise DatasheetError(f"cannot read where {where!r}")
        changes.append(word)
    if corner not in corners:
        raise DatasheetError(f"where {where!r} names no corner of the configuration")

    folder = re.sub(r"[^\w.+-]", "_", point)
    if statistic:
        match = re.fullmatch(r"\S+ of (\d+) samples", statistic)
        if not match:
            raise DatasheetError(f"cannot read the statistic in where {where!r}")
        folders = [f"{folder}_sample_{index}" for index in range(1, int(match[1]) + 1)]
    else:
        folders = [folder]
    return {"corner": corner, "changes": changes, "sample": sample, "statistic": statistic,
            "folders": folders}


def netlist_of(folder):
    """What a run simulated, from the cell list that signoff wrote into its folder."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        return None
    extracted, schematic = [], []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"^\* (\S+), extracted by \S+", line)
            if match:
                extracted.append(match[1])
            elif re.match(r"^\* \S+\s*$", line):
                schematic.append(line[2:].strip())
    if not extracted and not schematic:
        raise DatasheetError(f"{path}: lists no cell")

    # A netlist of the project's own (extracted = in the configuration) repeats its cell's name
    # after signoff's line, and is still that cell's extraction.
    schematic = [cell for cell in schematic if cell not in extracted]
    if not schematic:
        return "extracted layout"
    if not extracted:
        return "schematic"
    return "schematic, " + ", ".join(extracted) + " extracted"


def provenance(root, folder, report):
    """When the run was made, and whether its recorded sources are those of the working tree."""
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(folder, "report.json")),
                                            datetime.timezone.utc)

    # The drawn layout under build/ is rebuilt with a new time stamp, so only sources are compared.
    sources = {name: digest for name, digest in report.get("inputs", {}).items() if not name.startswith("build/")}
    changed = []
    for name, digest in sources.items():
        path = os.path.join(root, name)
        if not os.path.exists(path):
            changed.append(f"{name} (missing)")
            continue
        with open(path, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                changed.append(name)
    if changed:
        verb = "differs" if len(changed) == 1 else "differ"
        match = f"{len(changed)} of its {len(sources)} recorded source files {verb} from the working tree ({', '.join(changed)})"
    else:
        match = f"its {len(sources)} recorded source files match the working tree"
    return f"verdict {report['verdict']}, report written {stamp:%Y-%m-%d %H:%M} UTC, {match}"


def commit_of(root):
    found = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if found.returncode != 0:
        raise DatasheetError(f"{root}: no git commit ({found.stderr.strip()})")
    return found.stdout.strip()


# TABLE
def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    elif high is not None:
        text = f"at most {high:g}{unit}"
    else:
        raise DatasheetError(f"row {row['name']} has no limit")
    return text + (", stretch" if row.get("stretch") else "")


def condition_text(changes):
    words = []
    for change in changes:
        name, value = change.split("=", 1)
        words.append({"temp": f"{value} C", "vdd": f"{value} V"}.get(name, change))
    return ", ".join(words)


def corner_cell(entries):
    figures = [entry["value"] for entry in entries]
    labels = sorted({condition_text(entry["where"]["changes"]) for entry in entries} - {""})
    labels += sorted({entry["where"]["statistic"] for entry in entries} - {""})
    if len(figures) == 1:
        text = number(figures[0])
    else:
        samples = sum(entry["where"]["sample"] is not None for entry in entries)
        labels.append(f"{len(figures)} samples" if samples == len(figures) else f"{len(figures)} values")
        text = f"{number(min(figures))} to {number(max(figures))}"
    return text + (f" ({'; '.join(labels)})" if labels else "")


def build_rows(root, signoff, config, problems):
    folder = os.path.join(signoff, config["name"])
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    report = read_report(os.path.join(folder, "report.json"))

    known = {row["name"] for row in config["rows"]}
    for name in sorted({entry["row"] for entry in values} - known):
        problems.append(f"{config['name']}: values.csv holds row {name}, which no .toml file of "
                        f"{config['path']} has")

    by_row = collections.defaultdict(list)
    for entry in values:
        if entry["row"] in known:
            entry["where"] = parse_where(entry["where"], config["corners"])
            by_row[entry["row"]].append(entry)

    table = []
    for row in config["rows"]:
        name, bench = row["name"], row["figure"].rpartition(".")[0]
        entries = by_row.get(name, [])
        if not entries:
            problems.append(f"{name}: no figure in {config['name']}/spec/values.csv")
            continue
        if bench not in config["benches"]:
            problems.append(f"{name}: no [[bench]] named {bench} for its run")
            continue

        # figures by corner
        # A mismatch row with no corners of its own runs at one typical corner, named by its figures.
        expected = row.get("corners") or config["corners"]
        if row.get("samples") and not row.get("corners"):
            expected = list(dict.fromkeys(entry["where"]["corner"] for entry in entries))
            if len(expected) != 1:
                problems.append(f"{name}: mismatch figures at {', '.join(expected)}, not at one corner")
        cells = {}
        for corner in config["corners"]:
            here = [entry for entry in entries if entry["where"]["corner"] == corner]
            if corner in expected and not here:
                problems.append(f"{name}: no figure at {corner}")
            elif here and corner not in expected:
                problems.append(f"{name}: a figure at {corner}, where the row is not run")
            elif here:
                cells[corner] = corner_cell(here)
        units = {entry["unit"] for entry in entries}
        if units != {row.get("unit", "")}:
            problems.append(f"{name}: unit {', '.join(sorted(units))} in values.csv against "
                            f"{row.get('unit', '')!r} in {row['file']}")

        # source and run
        netlists = set()
        for entry in entries:
            for run in entry["where"]["folders"]:
                path = os.path.join(folder, "spec", bench, run)
                if not os.path.isdir(path):
                    problems.append(f"{name}: no run folder {os.path.relpath(path, root)}")
                    continue
                # a bench with a fixed source (RTL, the flow) simulates no cell of the column
                fixed = FIGURE_SOURCES.get(row["figure"], BENCH_SOURCES.get(bench))
                found = None if fixed and "{netlist}" not in fixed else netlist_of(path)
                if found:
                    netlists.add(found)
                if found == "extracted layout" and entry["netlist"] == "schematic" or \
                        found and found.startswith("schematic") and entry["netlist"] == "layout":
                    problems.append(f"{name}: values.csv says {entry['netlist']}, the run folder {run} "
                                    f"holds {found}")
        pattern = FIGURE_SOURCES.get(row["figure"], BENCH_SOURCES.get(bench))
        if pattern and "{netlist}" not in pattern:
            source = pattern
        elif len(netlists) == 1:
            netlist = netlists.pop()
            source = pattern.format(netlist=netlist) if pattern else netlist
        else:
            problems.append(f"{name}: no source" + (f" (runs disagree: {', '.join(sorted(netlists))})"
                                                     if netlists else ", no cell list in its run folders"))
            continue
        run = f"`signoff run {config['path']}`, bench {bench}"
        if config["benches"][bench].get("no_corners"):
            run += ", run once (no corner bears on it)"
        table.append({"row": row, "cells": cells, "source": source, "run": run})
    return table, report


def render(root, signoff, configs, tables, reports):
    corners = list(dict.fromkeys(corner for config in configs for corner in config["corners"]))
    lines = [BEGIN, "",
             f"This table is generated by `make datasheet` (benches/datasheet.py) from the last sign-off run "
             f"in {os.path.relpath(signoff, root)}, whose recorded source files are compared with the working "
             f"tree at commit {commit_of(root)}. Edit the text outside its markers only.", ""]
    for config in configs:
        folder = os.path.join(signoff, config["name"])
        lines.append(f"- `signoff run {config['path']}`: {provenance(root, folder, reports[config['name']])}.")
    lines += ["", "| row | limit | " + " | ".join(corners) + " | source | run |",
              "|---|---|" + "---|" * len(corners) + "---|---|"]
    for config in configs:
        for entry in tables[config["name"]]:
            cells = [entry["cells"].get(corner, "") for corner in corners]
            lines.append(f"| {entry['row']['name']} | {limit_text(entry['row'])} | " + " | ".join(cells)
                         + f" | {entry['source']} | {entry['run']} |")
    lines += ["", "Each row's conditions, as its configuration states them:", ""]
    for config in configs:
        for entry in tables[config["name"]]:
            row = entry["row"]
            about = row.get("about", "").strip()
            if not about:
                raise DatasheetError(f"{row['name']}: no about text in {row['file']}")
            lines.append(f"- {row['name']} ({row['file']}): {about}.")
    lines += ["", END]
    return "\n".join(lines)


def table_page(root, signoff, datasheet):
    """The datasheet with a new table between its markers, or every reason why there is none."""
    configs = configurations(root)
    problems, tables, reports = [], {}, {}
    for config in configs:
        tables[config["name"]], reports[config["name"]] = build_rows(root, signoff, config, problems)
    covered = {entry["row"]["name"] for table in tables.values() for entry in table}
    named = {problem.split(":")[0] for problem in problems}
    missing = [row["name"] for config in configs for row in config["rows"]
               if row["name"] not in covered and row["name"] not in named]
    if missing:
        problems.append(f"the table does not cover {', '.join(missing)}")
    if problems:
        raise DatasheetError("\n".join(problems))

    try:
        with open(datasheet) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"{datasheet}: cannot read ({error.strerror})") from None
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError(f"{datasheet}: needs exactly one {BEGIN} followed by one {END}")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    return head + render(root, signoff, configs, tables, reports) + tail


def write_table(root, signoff, datasheet):
    page = table_page(root, signoff, datasheet)
    with open(datasheet, "w") as handle:
        handle.write(page)


# PLOTS
def run_folders(run, bench, corners, name):
    """The run folders of a bench by corner, each with the file that the plot reads."""
    base = os.path.join(run, "spec", bench)
    folders = sorted(os.listdir(base)) if os.path.isdir(base) else []
    if not folders:
        raise DatasheetError(f"no {bench} runs under {base}")
    unknown = [folder for folder in folders if folder not in corners]
    if unknown:
        raise DatasheetError(f"{base}: {', '.join(unknown)} is no corner of the configuration")
    found = [(corner, os.path.join(base, corner)) for corner in corners if corner in folders]
    for _, folder in found:
        if not os.path.exists(os.path.join(folder, name)):
            raise DatasheetError(f"{folder}: no {name}; the run was made before the bench wrote it")
    return found


def printed(folder, log, name):
    with open(os.path.join(folder, log)) as handle:
        match = re.search(rf"^{name} = (\S+)$", handle.read(), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{folder}/{log}: no '{name} = number' line")
    return float(match[1])


def source_of(folders):
    netlists = {netlist_of(folder) for _, folder in folders}
    if len(netlists) != 1 or None in netlists:
        raise DatasheetError(f"no single netlist for {', '.join(folder for _, folder in folders)}")
    return netlists.pop()


def read_noise(path):
    """Noise spectrum of one phase."""
    try:
        plot = raw.select(raw.read(path, number_repeats=True), "Noise Spectral Density")
    except MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return np.real(plot["frequency"]), np.real(plot["onoise_spectrum"])


def write_plots(run, command, corners, doc):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # SETTLING AT GAIN 4
    folders = run_folders(run, "settle", corners, "settle.raw")
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner, folder in folders:
        try:
            plot = raw.select(raw.read(os.path.join(folder, "settle.raw")), "Transient")
            time_ns = np.real(plot["time"]) * 1e9 - XFER_EDGE_NS
            v_out = np.real(plot["v(vout)"])
        except MeasureError as error:
            raise DatasheetError(str(error)) from None
        window = time_ns > -50
        final = np.mean(v_out[time_ns > time_ns[-1] - 50])
        start = np.interp(-10, time_ns, v_out)
        settle_ns = printed(folder, "run.log", "t_settle_ns")
        line, = left.plot(time_ns[window], v_out[window], linewidth=1, label=corner)
        after = time_ns > 0
        right.semilogy(time_ns[after], np.abs(v_out[after] - final) / abs(final - start), linewidth=1,
                       color=line.get_color(), label=f"{corner}: {settle_ns:.1f} ns")
        right.axvline(settle_ns, color=line.get_color(), linewidth=0.5, linestyle=":")
    right.axhline(SETTLE_BAND, color="black", linewidth=0.5)
    right.set_ylim(1e-5, 2)
    left.set_xlabel("time from XFER (ns)")
    left.set_ylabel("VOUT (V)")
    right.set_xlabel("time from XFER (ns)")
    right.set_ylabel("|VOUT - final| / step")
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    left.legend(fontsize=7)
    right.legend(fontsize=7, title="settled to 0.05%", title_fontsize=7)
    figure.suptitle(f"Full-scale step at gain 4 into 2 pF ({source_of(folders)})\n{command}, bench settle",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "settle_gain4.png"))
    plt.close(figure)

    # NOISE OF EACH PHASE
    phases = [("noise_sample.raw", "signal sample, across C_S"),
              ("noise_az.raw", "auto-zero, charge on X over C_F"),
              ("noise_xfer.raw", "transfer, at VOUT")]
    folders = run_folders(run, "noise", corners, phases[0][0])
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), dpi=100, sharey=True)
    for axis, (name, title) in zip(axes, phases):
        for corner, folder in folders:
            frequency, density = read_noise(os.path.join(folder, name))
            axis.loglog(frequency, density * 1e9, linewidth=1, label=corner)
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("noise density (nV/rtHz)")
    axes[-1].legend(fontsize=7)
    figure.suptitle(f"Noise density of each phase at gain 1, from .noise: an estimate, since the circuit is "
                    f"clocked ({source_of(folders)})\n{command}, bench noise", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "noise_phases.png"))
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("part", nargs="?", choices=["table", "plots"], help="one part only; both by default")
    parser.add_argument("--root", default=ROOT)
    parser.add_argument("--run", help="sign-off run folder of the plots (default build/signoff/amilog)")
    parser.add_argument("--command", default="signoff run signoff/amilog.toml",
                        help="the command that made the plots' run, for their titles")
    args = parser.parse_args(argv)
    signoff = os.path.join(args.root, "build", "signoff")
    run = args.run or os.path.join(signoff, "amilog")
    datasheet = os.path.join(args.root, "doc", "datasheet.md")
    try:
        corners = next(config["corners"] for config in configurations(args.root) if config["name"] == "amilog")

        # Every input is checked before anything is written, so a failure leaves doc/ as it was.
        problems, page = [], None
        if args.part in (None, "table"):
            try:
                page = table_page(args.root, signoff, datasheet)
            except DatasheetError as error:
                problems.append(str(error))
        if args.part in (None, "plots"):
            for bench, name in (("settle", "settle.raw"), ("noise", "noise_sample.raw")):
                try:
                    run_folders(run, bench, corners, name)
                except DatasheetError as error:
                    problems.append(str(error))
        if problems:
            raise DatasheetError("\n".join(problems))

        if page is not None:
            with open(datasheet, "w") as handle:
                handle.write(page)
            print("doc/datasheet.md")
        if args.part in (None, "plots"):
            write_plots(run, args.command, corners, os.path.join(args.root, "doc"))
            print("doc/settle_gain4.png")
            print("doc/noise_phases.png")
    except DatasheetError as error:
        sys.exit("\n".join(f"datasheet: {line}" for line in str(error).splitlines()))


if __name__ == "__main__":
    main(sys.argv[1:])

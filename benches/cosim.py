"""Command-bench runner: the corner's header and cells in front of a bench deck, with retries.

A deck with a `.if (pass == 1)` branch runs in two passes: the logic first, then the column with
the logic replayed. The sequencer has no analog input, so its drivers' waveforms do not depend on
the column. Pass 1 co-simulates the RTL (d_cosim with Icarus) with its kit drivers, its route
and the level shifters' input capacitance as load, and records each driver's output. Pass 2
drives the same route from those waveforms into the column. A coupled run stalled at switching
edges, because d_cosim can't abandon a time step that ngspice later rejects (notes/004). Other
decks run in one pass.

A deck with a line `.param vlog_run=...` is run once for each V_LOG of its entry in PARTS, in
parallel, each in its own folder (vlog_2v4 and so on). The frames at one V_LOG do not depend on
those at another, and one long run would set the time of the whole CI.

A run that stops with "timestep too small" is run again with a slightly different relative
tolerance, at most twice, and every attempt keeps its deck and log (notes/011). A run that
still stalls, such as one whose operating point fails, gets a last try with 1e15 Ohm from every
node to ground, about 3 fA at 3 V, or 0.3 mV on the photodiode node over a 1 ms frame
(notes/017).

Usage: python3 benches/cosim.py BENCH, as a signoff command bench.
"""
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import raw  # noqa: E402

DRIVERS = "RST_PX RS TEST SHS SHR XS AZ XFER G0 G1 G2 G3 WIN WLO DEC0 DEC1 DONE BYP".split()
FAILURES = re.compile(r"^(Error|ERROR)|Timestep too small|time reversal|simulation\(s\) aborted",
                      re.MULTILINE)
STALL = re.compile(r"Timestep too small")
RETRY_RELTOL = ["8e-5", "1.25e-4"]  # after the header's 1e-4
LAST_RETRY = ".option rshunt=1e15"
STEP = 1e-3  # V, a driver sample that moves less than this from the straight line is dropped
PARTS = {"knee": ["2.4", "3.0"], "column_typ": ["2.4", "2.7", "3.0"]}


def select_pass(body, stage):
    """Keep only the deck's branch of `.if (pass == 1)` ... `.else` ... `.endif` for this pass.

    ngspice reads every .include and applies every .option before it weighs .if, so the column's
    options would reach the logic pass; the branch is therefore cut here.
    """
    kept, branch = [], None
    for line in body.split("\n"):
        word = line.strip().lower()
        if word == ".if (pass == 1)":
            if branch is not None:
                sys.exit("nested pass branches in the deck")
            branch = 1
        elif word == ".else" and branch is not None:
            branch = 2
        elif word == ".endif" and branch is not None:
            branch = None
        elif branch is None or branch == stage:
            kept.append(line)
    if branch is not None:
        sys.exit("the deck's pass branch has no .endif")
    return "\n".join(kept)


def part_folder(folder, vlog):
    return os.path.join(folder, "vlog_" + vlog.replace(".", "v"))


def deck(bench, folder, stage, name, option="", vlog=None, edits=None):
    """The bench deck for one pass, with the corner's header and cells in front.

    Each of `edits` replaces one line of the deck that must occur exactly once.
    """
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace("$ROOT", ROOT)
    body = re.sub(r"^\.param pass=2$", f".param pass={stage}", body, count=1, flags=re.MULTILINE)
    body = select_pass(body, stage)
    if vlog is not None:
        body, count = re.subn(r"^\.param vlog_run=.*$", f".param vlog_run={vlog}", body, flags=re.MULTILINE)
        if count != 1:
            sys.exit(f"{bench}.sp needs exactly one .param vlog_run line")
    for old, new in (edits or {}).items():
        body, count = re.subn(rf"^{re.escape(old)}$", new, body, flags=re.MULTILINE)
        if count != 1:
            sys.exit(f"{bench}.sp needs exactly one line '{old}', found {count}")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n{header}\n{option}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}")
    return path


def simulate(bench, folder, stage, name, vlog=None, edits=None):
    """Run one pass; a stalled run is retried with another relative tolerance, then with rshunt."""
    options = [""] + [f".option reltol={value}" for value in RETRY_RELTOL] + [LAST_RETRY]
    for attempt, option in enumerate(options):
        label = name if attempt == 0 else f"{name}_retry{attempt}"
        path = deck(bench, folder, stage, label, option, vlog, edits)
        log = path[:-3] + ".log"
        environment = dict(os.environ, PDK="ihp-sg13g2")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT)
        with open(log) as handle:
            text = handle.read()
        problems = FAILURES.findall(text)
        if result.returncode == 0 and not problems:
            return
        stalled = STALL.search(text) is not None
        message = f"{label}.sp failed (exit {result.returncode}, {len(problems)} errors); see {log}"
        if not stalled or attempt == len(options) - 1:
            sys.exit(message)
        with open(os.path.join(folder, "retries.log"), "a") as handle:
            handle.write(f"{message}; stalled, run again with {options[attempt + 1]}\n")
        sys.stderr.write(f"{label}: stalled, run again with {options[attempt + 1]}\n")


def corners(time, value):
    """Indices of the samples that a piecewise-linear copy of the waveform needs."""
    keep = [0]
    for index in range(1, time.size - 1):
        start = keep[-1]
        span = time[index + 1] - time[start]
        line = value[start] + (value[index + 1] - value[start]) * (time[index] - time[start]) / span
        if abs(value[index] - line) > STEP:
            keep.append(index)
    keep.append(time.size - 1)
    return keep


def replay(folder):
    """Write replay.inc: a source on each driver node, copied from pass 1."""
    plot = raw.select(raw.read(os.path.join(folder, "logic.raw")), "Transient")
    time = plot["time"]
    lines = ["* written by benches/cosim.py from pass 1"]
    for name in DRIVERS:
        value = plot[f"v({name.lower()}_drv)"]
        points = " ".join(f"{time[i]:.12e} {value[i]:.6f}" for i in corners(time, value))
        lines.append(f"VRP_{name} {name}_DRV 0 PWL({points})")
    with open(os.path.join(folder, "replay.inc"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_parts(bench, folder, name):
    """Pass 2 once for each V_LOG of the bench, in parallel, each in its own folder."""
    jobs = []
    for vlog in PARTS[bench]:
        part = part_folder(folder, vlog)
        os.makedirs(part, exist_ok=True)
        for shared in (".spiceinit", "replay.inc"):
            if os.path.exists(os.path.join(folder, shared)):
                shutil.copy(os.path.join(folder, shared), part)
        jobs.append((vlog, part))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {pool.submit(simulate, bench, part, 2, name, vlog): vlog for vlog, part in jobs}
        failed = []
        for future in concurrent.futures.as_completed(futures):
            try:
                future.result()
            except SystemExit as error:
                failed.append(f"V_LOG {futures[future]}: {error}")
    if failed:
        sys.exit("; ".join(sorted(failed)))


def spiceinit(folder):
    """The kit's start-up file in a run folder, with the project's root on the source path."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
    shutil.copy(os.path.join(kit, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write(f"\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")


def main():
    bench = sys.argv[1]
    folder = os.environ["SIGNOFF_DIR"]
    spiceinit(folder)

    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        two_pass = re.search(r"^\.if \(pass == 1\)$", handle.read(), re.MULTILINE) is not None
    if two_pass:
        simulate(bench, folder, 1, "pass1")
        replay(folder)
    name = "pass2" if two_pass else "run"
    if bench in PARTS:
        run_parts(bench, folder, name)
    else:
        simulate(bench, folder, 2, name)

    post = {"column": ["benches/column.py", "column"], "column_typ": ["benches/column.py", "column_typ"],
            "testmode": ["benches/testmode.py"], "slope": ["benches/slope.py"],
            "knee": ["benches/knee.py"], "fpn": ["benches/fpn.py"], "supply": ["benches/supply.py"]}[bench]
    result = subprocess.run([sys.executable, *post], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.exit(result.stderr.strip() or f"{post[0]} failed")


if __name__ == "__main__":
    main()

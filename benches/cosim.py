"""Two-pass run of a sequenced bench: the logic first, then the column with the logic replayed.

The sequencer has no analog input, so its drivers' waveforms do not depend on the column. Pass 1
co-simulates the RTL (d_cosim with Icarus) with its kit drivers, its route and the column's
level shifters as load, and records each driver's output. Pass 2 drives the same route from
those waveforms into the column. A coupled run stalled at switching edges, because d_cosim
can't abandon a time step that ngspice later rejects (notes/004).

Usage: python3 benches/cosim.py BENCH, as a signoff command bench.
"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import raw  # noqa: E402

DRIVERS = "RST_PX RS TEST SHS SHR XS AZ XFER G0 G1 G2 G3 WIN DEC0 DEC1 DONE".split()
FAILURES = re.compile(r"^(Error|ERROR)|Timestep too small|time reversal|simulation\(s\) aborted",
                      re.MULTILINE)
STEP = 1e-3  # V, a driver sample that moves less than this from the straight line is dropped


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


def deck(bench, folder, stage):
    """The bench deck for one pass, with the corner's header and cells in front."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace("$ROOT", ROOT)
    body = re.sub(r"^\.param pass=2$", f".param pass={stage}", body, count=1, flags=re.MULTILINE)
    body = select_pass(body, stage)
    path = os.path.join(folder, f"pass{stage}.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n{header}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}")
    return path


def simulate(path, folder):
    log = path[:-3] + ".log"
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    problems = FAILURES.findall(text)
    if result.returncode != 0 or problems:
        sys.exit(f"{os.path.basename(path)} failed (exit {result.returncode}, {len(problems)} errors); see {log}")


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


def main():
    bench = sys.argv[1]
    folder = os.environ["SIGNOFF_DIR"]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
    shutil.copy(os.path.join(kit, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write(f"\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")

    simulate(deck(bench, folder, 1), folder)
    replay(folder)
    simulate(deck(bench, folder, 2), folder)

    post = {"column": ["benches/column.py", "column"], "column_typ": ["benches/column.py", "column_typ"],
            "testmode": ["benches/testmode.py"]}[bench]
    result = subprocess.run([sys.executable, *post], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.exit(result.stderr.strip() or f"{post[0]} failed")


if __name__ == "__main__":
    main()

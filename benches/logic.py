import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# SOURCES AND FIGURES
BENCHES = {
    "seq_tb": (["benches/seq_tb.sv", "rtl/amilog_seq.sv", "model/amilog_column.sv"], "failures"),
    "seq_reset": (["benches/seq_reset.sv", "rtl/amilog_seq.sv"], "unknown_outputs"),
}
FIGURE = re.compile(r"^([a-z_]+) = (.*)$")


def main():
    parser = argparse.ArgumentParser(description="Sequencer benches in Icarus")
    parser.add_argument("bench", choices=sorted(BENCHES))
    bench = parser.parse_args().bench
    sources, figure = BENCHES[bench]

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, f"{bench}.vvp")

    # COMPILE
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary,
                             *[os.path.join(ROOT, source) for source in sources]],
                            cwd=folder, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.exit(f"{bench}: iverilog failed with status {result.returncode}")

    # SIMULATE
    # The benches end themselves by cycle count and stop with $fatal on a hang.
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{bench}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.exit(f"{bench}: vvp failed with status {result.returncode}")

    # FIGURE
    values = [match.group(2) for match in map(FIGURE.match, result.stdout.splitlines())
              if match and match.group(1) == figure]
    if len(values) != 1:
        sys.exit(f"{bench}: {len(values)} lines of {figure}, expected exactly one")
    if not re.fullmatch(r"\d+", values[0].strip()):
        sys.exit(f"{bench}: {figure} reads '{values[0]}', not a count")
    if "$finish called" not in result.stdout + result.stderr:
        sys.exit(f"{bench}: the simulation did not reach its end")


if __name__ == "__main__":
    main()

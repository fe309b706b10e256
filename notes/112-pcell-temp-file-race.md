# 112 Core build fails when two PCell builds run at once

Failure: in a clean-clone CI run of commit 415b131, signoff's faults check on signoff/core.toml
stopped with "the command fails without the fault". The clean build's `layout/core.py pcells`
step exited 1 with a FileNotFoundError that named ihp/pnpMPA_code.py of the kit's PCell library,
a file that is present. The amilog configuration passed in the same run.

Cause: the kit's PCell library (sg13g2_pycell_lib) preprocesses each module into
`<temp folder>/<module>_pre.py`, loads it and deletes it. The name is fixed, so two builds that
share a temp folder delete each other's file, and the error message prints the module's own path
in place of the temp file's. Six `pcells` runs at once with one temp folder failed 9 times in 30.

Fix: layout/core.py runs the PCell step with its own TMPDIR. The same six-at-once test failed 0
times in 30, and every run wrote the same kit_cells.gds.

# make typical, 2026-12-23 04:14, report step failed

The simulation (signoff sim signoff/amilog.toml column_typ --corner tt --out build/typical)
finished and printed min_decade_step_mv = 153.5. The report step then stopped with
FileNotFoundError on build/typical/spec/column_typ/tt/post.log: column_typ is a command bench,
whose figures go to command.log. benches/typical_report.py now reads command.log, and the report
step alone was rerun on the same run folder (python3 benches/typical_report.py build/typical);
its record is the one written next to this file.

# CI run

This page records the CI run on the sequenced macro with the regulated VGH
rail and the drawn RF ground: `.ci/run` of commit 627bedb in a fresh clone
beside the project, with an empty HOME, on 8 cores with one thread per ngspice
run. Every bench of signoff/ottis.toml simulated the own extracted netlist of
the top cell ottis, except vgh_loop, which takes the rail's schematic.

RESULT

## Time per bench

The table is the output of `python3 doc/run_times.py build/signoff/ottis` on
the run's folder: the wall time of each ngspice run with its post script, from
run.sp to the last file written. SHARE

TABLE

STAGES

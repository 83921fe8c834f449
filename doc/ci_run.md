# CI run

This page records the CI runs on the sequenced macro with the regulated VGH
rail and the drawn RF ground, each `.ci/run` in a fresh clone beside the
project with an empty HOME, on 8 cores with one thread per ngspice run. Every
bench of signoff/ottis.toml simulated the own extracted netlist of the top cell
ottis, except vgh_loop, which takes the rail's schematic.

| Run | Commit | Result |
|---|---|---|
| CI 2bf7979 | 2bf7979 | exit 1 after 25.0 minutes: SIGNOFF FAIL for ottis, whose spec stage passed 33 of 35 items (the two pending rows hot_burst and vgh_after_edge missed) and whose fault stage caught 2 of 3 faults; stx_command_copy gave model_il_tx no value (doc/design_notes.md) |
| CI 627bedb | 627bedb | every signoff verdict OPEN or PASS (exit 0 each; the exit code of .ci/run itself was not captured) after 34.9 minutes and 110 CPU minutes, with the antenna and power sweeps sharing the cores for its first 25 minutes: SIGNOFF OPEN for ottis (spec 33 of 35 and faults 3 of 4, each miss on signoff/pending), ottis_core_layout and ottis_layout (the tool: LVS rows), SIGNOFF PASS for ottis_drv_layout; stx_command_swap, tx_make_without_rx_shunt, rx2_gate_line and top_gate_swap were caught |

The circuits, benches and layouts of the two commits are the same, and the
spec stage of both gave the same value for every row. The datasheet and the
README take their figures from CI 627bedb.

## Time per bench

The table is the output of `python3 doc/run_times.py build/signoff/ottis` on
the run folder of CI 2bf7979: the wall time of each ngspice run with its post
script, from run.sp to the last file written. No other job shared the cores
during its spec stage, so this is close to each run's CPU time. During CI
627bedb the antenna and power sweeps ran beside it on the same 8 cores, and
its times are 2 to 3 times these (151 CPU minutes for the spec stage).

| Bench | tt | ss_cold | ss_hot | ff_hot | CPU minutes |
|---|---|---|---|---|---|
| antenna |  | 2 runs, 78 to 80 s each |  | 2 runs, 78 to 78 s each | 5.2 |
| function | 83 s | 81 s | 81 s | 80 s | 5.4 |
| hot_edges | 78 s | 73 s | 83 s | 86 s | 5.3 |
| idle | 11 s |  |  |  | 0.2 |
| model | 144 s | 147 s | 138 s | 211 s | 10.7 |
| model_small | 8 s | 5 s | 4 s | 5 s | 0.4 |
| power | 127 s | 126 s | 129 s | 129 s | 8.5 |
| power14 | 130 s | 129 s | 132 s | 133 s | 8.8 |
| rx | 4 s | 4 s | 3 s | 3 s | 0.2 |
| switching | 43 s | 11 runs, 42 to 46 s each | 11 runs, 39 to 45 s each | 43 s | 17.2 |
| tx | 2 s | 2 s | 2 s | 2 s | 0.1 |
| vgh_loop | 0 s | 1 s | 0 s | 1 s | 0.0 |
| wrong_mode | 112 s | 87 s | 123 s | 124 s | 7.4 |
| all | | | | | 69.5 |

In CI 2bf7979 the spec stage of signoff/ottis.toml took 554 s of wall time and
its fault stage 684 s, most of it one model_small run of the stx_command_copy
fault at ff_hot, where ngspice's transient operating point ran for about 11
minutes on the oscillating faulted decode. The whole run took 25.0 minutes and
94 CPU minutes. CI 627bedb took 34.9 minutes beside the sweeps; alone it would
take about the 25 minutes of CI 2bf7979 plus the one more fault, whose
model_small runs take under a minute.

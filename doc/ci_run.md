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

## CPU time of the changed benches

The rating, power and model benches were made cheaper without a change of
row, sample or figure:

| Bench | Change |
|---|---|
| power, power14 | the small-signal run starts 30 ns after the operating point, not 250 ns (the 12 and 14 dBm runs still hold 250 ns); only transistor terminals are saved |
| model | the -10 dBm transistor reference run is taken the same way |
| model, model_small | ngspice's transient operating point is off, so the planted fault stx_command_copy fails in seconds |
| function | the power-up ratings come from the two full runs, which save the transistor terminals; the two power-up reruns with every node saved are gone |
| wrong_mode, antenna | only transistor terminals, boxes, gate lines and the nets the posts read are saved (about 100 vectors, not 844) |

Each deck writes its save list at run time from its own netlist
(measure/saves.py), so the list follows the layout.

The table gives ngspice's and the post scripts' CPU seconds per run, from
`signoff sim signoff/ottis.toml wrong_mode antenna function power power14 model
model_small --corner tt --samples 0 -j 1` on a copy of 01fc73b (before) and of
857b8e8 (after), the two side by side, one core each, with no other job on
those cores. The ff_hot column comes from the same command at `--corner
tt,ff_hot` while other runs shared the machine, so it is rougher. Every
figure of both corners was the same before and after, the compressions to
within 1e-7 dB.

| Bench | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| power | 169 s | 95 s | 237 s | 99 s |
| power14 | 174 s | 105 s | 227 s | 94 s |
| function | 104 s | 81 s | 120 s | 79 s |
| model | 196 s | 141 s | 303 s | 240 s |
| model_small | 10 s | 10 s | 5 s | 5 s |
| wrong_mode | 148 s | 134 s | 182 s | 123 s |
| antenna, phase 0 | 103 s | 104 s | 104 s | 99 s |
| antenna, phase 45 | 108 s | 111 s | 100 s | 100 s |
| all seven at tt | 1020 s | 789 s | | |

The save lists cut the output, not the simulation: wrong_mode's run folder
holds 24 MB in place of 199 MB, antenna's 7 MB in place of 53 MB, and their CPU
time moves only within the machine's spread of about 10%.

The planted fault stx_command_copy took 357.5 CPU s and 10 min 9 s at ff_hot
before, where its gate-level deck ran into the model's 600 s time-out, and
15.6 CPU s and 25 s after (doc/design_notes.md).

`make typical` on a fresh clone of 92d407c with an empty HOME, on 2 cores
(`taskset -c 4,5`), took 7 min 3 s with the package install and the layout,
361 s for its ten benches side by side; it printed the whole table, with
hot_burst missed (1.37 dB), and exited non-zero after it.

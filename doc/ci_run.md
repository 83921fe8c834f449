# CI run

This page records the CI runs of the SPDT, each `.ci/run` in a fresh clone
beside the project with an empty HOME, with one thread per ngspice run. Every
bench of signoff/ottis.toml simulated the own extracted netlist of the top cell
ottis, except vgh_loop, which takes the rail's schematic. The same ngspice run
takes 2 to 3.5 times longer on one machine of this kind than on another, so
only runs on one machine are compared.

| Run | Commit | Machine | Result | Wall | CPU (user + system) |
|---|---|---|---|---|---|
| CI 2882069 | 2882069, the same circuit as CI 28871ff with the idle and states benches sharing their stimulus | the machine of CI 28871ff, all 8 cores, nothing else running; `CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` in a fresh clone, ../ottis-ci | exit 0: SIGNOFF OPEN for ottis (spec 50 of 59 and faults 4 of 5, each miss on signoff/pending; spec stage 1067 s, fault stage 685 s), ottis_core_layout and ottis_layout (the tool: LVS rows); SIGNOFF PASS for ottis_drv_layout; 362 tests passed | 34 min 38 s | 9947 s + 110 s = 167.6 min |
| CI 28871ff | 28871ff, the rail repair with the cold crossings' power rows | a third machine of this kind, all 8 cores, with one idle run of four corners beside it for its first minutes | exit 0: SIGNOFF OPEN for ottis (spec 50 of 59 and faults 4 of 5, each miss on signoff/pending), ottis_core_layout and ottis_layout (the tool: LVS rows); SIGNOFF PASS for ottis_drv_layout | 50 min 18 s | 14492 s + 144 s = 243.9 min |
| CI 01fc73b | 01fc73b, the sequenced decode before the reversal-safe waits | this page's machine, on 6 of its 8 cores (`taskset -c 2-7`), with other jobs on up to 4 of those cores for its first 30 minutes | exit 0: SIGNOFF OPEN for ottis (spec 33 of 35, faults 3 of 4, each miss on signoff/pending) | 44 min 36 s | 9315 s + 71 s = 156.4 min |
| CI ba203d1 | ba203d1, the reversal-safe decode | the same machine, all 8 cores, with one layout build and one short bench beside it for its first minutes | exit 1: SIGNOFF OPEN for ottis (spec 48 of 57 and faults 4 of 5, each miss on signoff/pending; rx_replica_slow_charge, rx2_gate_line, stx_command_swap and tx_make_without_rx_shunt caught, and top_gate_swap in ottis_layout), ottis_core_layout (the tool: LVS row); SIGNOFF PASS for ottis_drv_layout; SIGNOFF FAIL for ottis_layout, whose top_il_tx found no operating point at ss_cold (doc/design_notes.md; its configuration's solver options are mended since) | 34 min 54 s | 9860 s + 69 s = 165.5 min |
| CI 2bf7979 | 2bf7979 | another machine | exit 1 after 25.0 minutes: SIGNOFF FAIL for ottis, whose spec stage passed 33 of 35 items and whose fault stage caught 2 of 3 faults | 25.0 min | 94 min |
| CI 627bedb | 627bedb | another machine, with sweeps beside it | every signoff verdict OPEN or PASS | 34.9 min | 110 min |

CI 28871ff ran on another machine of this kind than CI ba203d1 and CI
01fc73b: each of its ngspice runs of more than 30 s took 1.25 to 1.7 times as
long as the same bench at the same corner in CI ba203d1 (tables below), so its
times are not compared with theirs. On that machine, `signoff sim
signoff/ottis.toml switching power --corner tt -j 2` took 41 s (switching) and
118 s (power) at 5b83e70, the commit before the repair, and 40 s and 114 to
132 s at 28871ff, so the repair itself did not slow the benches. Its spec stage took 1561 s and its fault stage 1022 s of
wall time; the two power runs of rows stress_hv_ff_cold and stress_hv_tt_cold
add 5 CPU minutes to the spec stage. CI 2882069, on the same machine and the
same circuit, took 34.6 minutes and 167.6 CPU minutes: the same runs took about
a third less time there than in CI 28871ff, so runs on one machine also vary
between sittings.

The target for the SPDT is at most half of CI 01fc73b's CPU time on the same
machine, 78 CPU minutes. CI ba203d1 took 165.5 CPU minutes, 6% more than CI 01fc73b, so the target is missed (signoff/pending): the shorter switching and power runs, the terminal save lists and the listed-miss fault's operating-point limit took CPU off, and the four reversal benches (26.8 minutes of runs), vdd_lost (5.9), the ten switching samples at ff_hot and the new fault's reruns (11.0) added more. Its spec stage took 1057 s of wall time. The datasheet and the README take their
figures from CI ba203d1.

## Time per bench, CI 28871ff

The output of `python3 doc/run_times.py build/signoff/ottis` on the run folder
of CI 28871ff.

| Bench | tt | ss_cold | ss_hot | ff_hot | CPU minutes |
|---|---|---|---|---|---|
| antenna |  | 2 runs, 242 to 243 s each |  | 2 runs, 258 to 262 s each | 16.8 |
| function | 200 s | 201 s | 195 s | 193 s | 13.1 |
| hot_edges | 241 s | 218 s | 257 s | 274 s | 16.5 |
| idle | 37 s |  |  |  | 0.6 |
| model | 269 s | 276 s | 278 s | 508 s | 22.2 |
| model_small | 17 s | 14 s | 16 s | 15 s | 1.0 |
| power | 2 runs, 129 to 152 s each | 119 s | 140 s | 2 runs, 148 to 161 s each | 14.1 |
| power14 | 156 s | 147 s | 180 s | 201 s | 11.4 |
| reversal_to_rx_early | 149 s | 137 s | 157 s | 159 s | 10.0 |
| reversal_to_rx_late | 150 s | 142 s | 158 s | 156 s | 10.1 |
| reversal_to_tx_early | 138 s | 117 s | 134 s | 151 s | 9.0 |
| reversal_to_tx_late | 136 s | 125 s | 150 s | 153 s | 9.4 |
| rx | 10 s | 8 s | 11 s | 9 s | 0.6 |
| switching | 43 s | 11 runs, 44 to 53 s each | 11 runs, 47 to 58 s each | 11 runs, 48 to 57 s each | 28.9 |
| tx | 4 s | 4 s | 4 s | 3 s | 0.2 |
| vdd_lost | 145 s | 159 s | 123 s | 129 s | 9.3 |
| vgh_loop | 1 s | 1 s | 1 s | 1 s | 0.1 |
| wrong_mode | 336 s | 276 s | 399 s | 411 s | 23.7 |
| rx, fault rx2_gate_line | 15 s | 17 s | 18 s | 18 s | 1.1 |
| reversal_to_rx_early, fault rx_replica_slow_charge | 251 s | 252 s | 288 s | 289 s | 18.0 |
| model_small, fault stx_command_copy | 23 s | 13 s | 23 s | 31 s | 1.5 |
| model_small, fault stx_command_swap | 31 s | 15 s | 32 s | 33 s | 1.8 |
| hot_edges, fault tx_make_without_rx_shunt | 429 s | 431 s | 493 s | 493 s | 30.8 |
| all | | | | | 250.3 |

## Time per bench, CI ba203d1

The table is the output of `python3 doc/run_times.py build/signoff/ottis` on
the run folder of CI ba203d1: the wall time of each ngspice run with its post
script, from run.sp to the last file written, which is close to its CPU time
while no more runs than cores share the machine.

| Bench | tt | ss_cold | ss_hot | ff_hot | CPU minutes |
|---|---|---|---|---|---|
| antenna |  | 2 runs, 176 to 177 s each |  | 2 runs, 187 to 208 s each | 12.5 |
| function | 135 s | 134 s | 137 s | 133 s | 9.0 |
| hot_edges | 172 s | 146 s | 174 s | 188 s | 11.3 |
| idle | 22 s |  |  |  | 0.4 |
| model | 191 s | 195 s | 199 s | 356 s | 15.7 |
| model_small | 10 s | 8 s | 11 s | 11 s | 0.7 |
| power | 95 s | 92 s | 103 s | 111 s | 6.7 |
| power14 | 113 s | 101 s | 126 s | 134 s | 7.9 |
| reversal_to_rx_early | 111 s | 100 s | 119 s | 120 s | 7.5 |
| reversal_to_rx_late | 108 s | 98 s | 113 s | 118 s | 7.3 |
| reversal_to_tx_early | 90 s | 79 s | 95 s | 100 s | 6.1 |
| reversal_to_tx_late | 89 s | 78 s | 93 s | 97 s | 5.9 |
| rx | 6 s | 7 s | 6 s | 4 s | 0.4 |
| switching | 33 s | 11 runs, 33 to 37 s each | 11 runs, 34 to 41 s each | 11 runs, 32 to 36 s each | 20.0 |
| tx | 3 s | 2 s | 3 s | 2 s | 0.2 |
| vdd_lost | 88 s | 102 s | 75 s | 86 s | 5.9 |
| vgh_loop | 1 s | 1 s | 1 s | 1 s | 0.0 |
| wrong_mode | 248 s | 205 s | 284 s | 290 s | 17.1 |
| rx, fault rx2_gate_line | 11 s | 10 s | 9 s | 9 s | 0.6 |
| reversal_to_rx_early, fault rx_replica_slow_charge | 156 s | 155 s | 174 s | 174 s | 11.0 |
| model_small, fault stx_command_copy | 13 s | 7 s | 15 s | 18 s | 0.9 |
| model_small, fault stx_command_swap | 10 s | 18 s | 18 s | 20 s | 1.1 |
| hot_edges, fault tx_make_without_rx_shunt | 268 s | 269 s | 332 s | 332 s | 20.0 |
| all | | | | | 168.1 |

## Time per bench, CI 01fc73b

The same table for CI 01fc73b, whose runs shared the cores with other jobs for
part of the run, so its times are upper bounds.

| Bench | tt | ss_cold | ss_hot | ff_hot | CPU minutes |
|---|---|---|---|---|---|
| antenna |  | 2 runs, 276 to 283 s each |  | 2 runs, 165 to 200 s each | 15.4 |
| function | 116 s | 116 s | 134 s | 127 s | 8.2 |
| hot_edges | 140 s | 129 s | 169 s | 187 s | 10.4 |
| idle | 16 s |  |  |  | 0.3 |
| model | 266 s | 262 s | 257 s | 415 s | 20.0 |
| model_small | 17 s | 10 s | 9 s | 8 s | 0.7 |
| power | 201 s | 201 s | 201 s | 205 s | 13.5 |
| power14 | 192 s | 194 s | 195 s | 206 s | 13.1 |
| rx | 6 s | 5 s | 5 s | 4 s | 0.3 |
| switching | 71 s | 11 runs, 63 to 73 s each | 11 runs, 69 to 116 s each | 64 s | 32.0 |
| tx | 3 s | 3 s | 2 s | 2 s | 0.2 |
| vgh_loop | 1 s | 1 s | 1 s | 1 s | 0.1 |
| wrong_mode | 344 s | 269 s | 379 s | 387 s | 23.0 |
| rx, fault rx2_gate_line | 12 s | 13 s | 10 s | 10 s | 0.7 |
| model_small, fault stx_command_copy | 119 s | 57 s | 120 s | 659 s | 15.9 |
| model_small, fault stx_command_swap | 25 s | 12 s | 20 s | 14 s | 1.2 |
| hot_edges, fault tx_make_without_rx_shunt | 249 s | 250 s | 304 s | 304 s | 18.4 |
| all | | | | | 173.4 |

## Time per bench, CI 2bf7979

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
(benches/save_terminals.py), so the list follows the layout.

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

## CPU time of the reversal, switching and power benches

You find here what changed in these benches since dfa9720, with the figures
and CPU seconds before and after. No row, limit or sample count changed.

| Bench | Change |
|---|---|
| reversal_to_rx, reversal_to_tx | split into reversal_to_rx_early, _late, reversal_to_tx_early and _late, one run of four events each; a bench that starts in TX keeps its own settled RX run for the reference; 40 ns of settling before the first event, not 60, and 35 ns after each event, not 60 |
| reversal points | TX to RX reversed after 2, 9, 18 (early) and 5, 14, 22 ns (late), RX to TX after 2, 9, 14 and 5, 11, 19 ns, around the waits of the new sequence (2, 9, 20, 5, 14 and 28 ns before, in both directions) |
| switching | 35 ns before the edge, not 50, and a 70 ns window, not 100 |
| power, power14 | a 12 ps maximum step, not 6 ps; the stress scan fits a parabola through the three samples around each peak (measure/stress.py), which never reads under the samples |

Each planted fault reruns its row's bench at every corner, so
tests/faults/rx_replica_slow_charge.patch reruns the short
reversal_to_rx_early alone.

CPU seconds of one run at tt, user time of `signoff sim --samples 0 -j 1`,
post included, old and new side by side on one core each:

| Bench | Before | After |
|---|---|---|
| reversal from TX mode | 241.6 s (reversal_to_rx) | 179.2 s (reversal_to_rx_early and _late) |
| switching | 40.1 s | 31.3 s |
| power | 154.4 s | 92.3 s |
| power14 | 150.0 s | 110 s (wall, two runs on two cores) |

Reversal figures, each the worse of the two new benches of a direction, from
`signoff sim signoff/ottis.toml BENCH --corner tt,ss_cold --samples 0 -j 2` at
dfa9720 (before) and 6bf5652 (after), the after values read again with the
peak fit:

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| reversal_to_rx lv | 1.3706 V | 1.3708 V | 1.2495 V | 1.2496 V |
| reversal_to_rx hv | 2.8840 V | 2.8841 V | 3.0448 V | 3.0448 V |
| reversal_to_rx burst | 1.82 dB | 2.02 dB | 0.80 dB | 0.82 dB |
| reversal_to_rx mode | 9.7 mV | 9.8 mV | 11.2 mV | 11.2 mV |
| reversal_to_tx lv | 1.5039 V | 1.5043 V | 1.3107 V | 1.3618 V |
| reversal_to_tx hv | 2.9197 V | 2.9196 V | 3.0807 V | 3.0806 V |
| reversal_to_tx burst | 1.99 dB | 2.27 dB | 0.97 dB | 0.95 dB |
| reversal_to_tx mode | 7.0 mV | 9.6 mV | 3.9 mV | 4.3 mV |
| reversal_to_tx exposed_ns | 1.04 ns | 0.79 ns | 0 ns | 1.45 ns |

The ratings agree where a point stayed; the bursts and the RX to TX figures at
ss_cold move with the new points (the 18 and 19 ns points meet the RX arm
later in its make). The switching figures at tt and ss_cold are the same
to the printed digits, except the final level (0.0001 to 0.0002 dB) and the
shunt gates at the window's end (0.42 and 0.32 mV before, 0.76 and 0.67 mV
after).

The planted fault, on a patched copy after `make layout`, against the
unpatched macro (reversal_to_rx_lv, the lv figure of reversal_to_rx_early):

| Corner | Unpatched | Patched |
|---|---|---|
| tt | 1.371 V | 1.511 V |
| ss_cold | 1.250 V | 1.250 V |
| ss_hot | 1.281 V | 1.281 V |
| ff_hot | 1.497 V | 1.609 V, fails |

Power figures, `signoff sim signoff/ottis.toml power power14 --corner tt,ff_hot
--samples 0 -j 2`, 6 ps before and 12 ps with the peak fit after:

| Figure | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| power comp12_db | 0.0262 dB | 0.0255 dB | 0.1776 dB | 0.1763 dB |
| power vpeak_lv_v | 1.3105 V | 1.3105 V | 1.4715 V | 1.4715 V |
| power vpeak_hv_v | 2.5764 V | 2.5762 V | 2.7906 V | 2.7906 V |
| power14 comp14_db | 0.1125 dB | 0.1114 dB | 0.3712 dB | 0.3701 dB |
| power14 vpeak_lv_v | 1.3375 V | 1.3374 V | 1.5099 V | 1.5098 V |
| power14 vpeak_hv_v | 2.6045 V | 2.6043 V | 2.7914 V | 2.7914 V |

The ratings move by 0.2 mV or less, some of it downward: the 12 ps run's own
waveform, not its sampling, differs by that much.

Measured and not taken: a 20 ps step in reversal_to_rx_early at tt took
84.8 s against about 89 s at 10 ps, with the ratings within 0.4 mV; the
reversal runs' steps are set by the solver, not by the maximum step.

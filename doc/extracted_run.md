# Extracted run

This page records the first whole CI run on the drawn macro: `.ci/run` of commit
c84fba6 in a fresh clone with an empty HOME, on 8 cores with one thread per
ngspice run. Every bench of signoff/ottis.toml simulated the own extracted
netlist of the top cell ottis (build/extracted/ottis.spice, from layout/extract.py).
The run ended with exit 0 after 449 s of wall time: SIGNOFF OPEN for ottis,
ottis_core_layout and ottis_layout, SIGNOFF PASS for ottis_drv_layout. The open
items are the three of signoff/pending that the run reaches: model_agreement,
and signoff's LVS of ottis_core and ottis. The planted faults
tests/faults/rx2_gate_line.patch (nf_rx) and tests/faults/top_gate_swap.patch
(the layout match of make layout) were caught.

The schematic figures beside them come from `signoff sim signoff/ottis.toml
rx tx power power14 switching function idle --corner tt,ss_cold,ss_hot,ff_hot
--schematic -j 4 --samples 0` at commit 017d518, whose circuits and benches are
those of c84fba6.

## Figures per corner

Each cell gives the extracted figure, then the schematic's.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| nf_rx | rx.nf_db | at most 1.6 dB | 0.641 / 0.554 | 0.497 / 0.429 | 1.098 / 0.988 | 0.959 / 0.850 |
| il_tx | tx.il_db | at most 1.5 dB | 0.483 / 0.407 | 0.473 / 0.398 | 0.659 / 0.581 | 0.576 / 0.501 |
| iso_tx_rx | tx.iso_db | at least 20 dB | 35.2 / 39.2 | 36.7 / 40.7 | 32.8 / 36.6 | 34.9 / 38.8 |
| comp_12dbm | power.comp12_db | at most 1 dB | 0.022 / 0.022 | 0.009 / 0.009 | 0.048 / 0.053 | 0.161 / 0.167 |
| stress_lv | power.vpeak_lv_v | at most 1.6 V | 1.300 / 1.304 | 1.166 / 1.170 | 1.269 / 1.277 | 1.441 / 1.442 |
| stress_hv | power.vpeak_hv_v | at most 3.0 V | 2.411 / 2.414 | 2.578 / 2.579 | 2.228 / 2.240 | 2.821 / 2.827 |
| t_to_tx | switching.t_to_tx_ns | at most 50 ns | 14.9 / 12.1 | 24.4 / 19.7 | 13.2 / 10.1 | 9.8 / 8.0 |
| t_to_rx | switching.t_to_rx_ns | at most 50 ns | 12.6 / 10.2 | 20.7 / 16.3 | 11.5 / 8.4 | 8.4 / 6.8 |
| t_to_rx_mismatch | switching.t_to_rx_ns, 10 samples | at most 50 ns | | 20.7 to 21.7 / not run | | |
| iq | idle.iq_ua | at most 10 uA at tt | 1.58 / 1.57 | not run / 2.12 | not run / 1.10 | not run / 2.49 |
| comp_14dbm (stretch) | power14.comp14_db | at most 1 dB | 0.098 / 0.102 | 0.022 / 0.022 | 0.160 / 0.177 | 0.344 / 0.355 |
| rl_ant_rx (stretch) | rx.rl_ant_db | at least 10 dB | 20.3 / 23.4 | 20.1 / 23.0 | 20.0 / 23.0 | 20.6 / 23.7 |
| function_tt, function | function.modes_ok | at least 2 | 2 / 2 | 2 / 2 | 2 / 2 | 2 / 2 |
| switching_final (own) | switching.final_error_db | at most 0.5 dB | 0.0007 / 0.0003 | 0.0005 / 0.0002 | 0.0010 / 0.0006 | 0.0007 / 0.0002 |
| switching_gates (own) | switching.shunt_gate_error_v | at most 0.1 V | 0.0005 / 0.0003 | 0.0004 / 0.0003 | 0.0005 / 0.0003 | 0.0006 / 0.0004 |
| iso_after_tx_edge (own) | switching.iso_edge_change_db | at least -3 dB | -0.70 / -0.49 | -0.58 / -0.36 | -0.72 / -0.43 | -0.85 / -0.52 |
| vgh_max (own) | function.vgh_v | at most 2.9 V | 2.30 / 2.32 | 2.50 / 2.53 | 2.00 / 2.04 | 2.66 / 2.69 |

The rows of the drawn cells, each on its own extracted netlist:

| Row | Configuration | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| core_il_tx | ottis_core_layout | at most 1.5 dB | 0.491 | 0.478 | 0.685 | 0.594 |
| drivers_gsrx | ottis_drv_layout | at most 25 ns | 10.1 | 12.7 | 18.4 | 8.7 |
| top_il_tx | ottis_layout | at most 1.5 dB | 0.483 | 0.473 | 0.659 | 0.576 |

## Layout figures

| Cell | Area (signoff) | DRC | LVS | Wiring capacitance |
|---|---|---|---|---|
| ottis_core | 7,316 um2 | clean | open in signoff (isolbox), matched by make layout | 393 fF (Magic) |
| ottis_drv | 20,495 um2 | clean | match | extracted by signoff (Magic) |
| ottis | 36,154 um2 | clean | open in signoff (isolbox), matched by make layout | 1,066 fF (Magic) |

The RF path resistance that make layout printed, in ohm, at the terminals of
the devices on each net, with the kit's typical sheet and via resistances:

| Net | Terminals |
|---|---|
| ANT | 0.281 (M_RX1), 0.346 (M_TX) |
| TX | 0.503 (M_STX1), 0.354 (M_TX) |
| RX | 0.276 (M_RX2), 0.669 (M_SRX) |
| mid_rx | 0.154 (M_RX1), 0.159 (M_RX2) |
| mid_stx | 0.391 (M_STX1), 0.363 (M_STX2) |

The RX path through the stack carries 0.87 ohm. The extracted NF at ss_hot is
0.11 dB above the schematic's, from this resistance and the wiring capacitance
together.

make rules on the three GDS files found no violation. LU.b: 14.5 um at most
from N+ outside a well to a substrate tie (drivers), and 13.5 um from N+ in an
isolated well to that well's ring (core), against 20 um. The smallest spaces
beside wide lines were 0.595 um on Metal1, 1.0 um on Metal3, 1.4 um on Metal4
and 1.1 um on Metal5.

## Time per bench

Wall time of each ngspice run with its post script, one thread each, from the
run folders (from run.sp to the last file written). At most 8 runs shared the 8
cores, so this is close to the CPU time. The extracted column is this CI run,
the schematic column the schematic record above (at most 6 runs at once).

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| rx | 3 s / 3 s | 3 s / 2 s | 2 s / 2 s | 2 s / 2 s |
| tx | 1 s / 1 s | 2 s / 1 s | 2 s / 1 s | 1 s / 1 s |
| power | 86 s / 86 s | 90 s / 88 s | 90 s / 88 s | 89 s / 89 s |
| power14 | 86 s / 84 s | 90 s / 84 s | 88 s / 85 s | 90 s / 89 s |
| switching | 87 s / 86 s | 90 s / 88 s | 90 s / 88 s | 95 s / 95 s |
| switching, 10 mismatch samples | | 87 to 90 s each / not run | | |
| idle | 7 s / 7 s | not run / 7 s | not run / 7 s | not run / 6 s |
| function | 35 s / 34 s | 34 s / 34 s | 34 s / 34 s | 34 s / 31 s |

The extracted macro, with its fingers merged, runs as fast as the schematic.
The four corners and the mismatch samples add up to about 35 CPU minutes. The
spec stage of signoff/ottis.toml took 273 s of wall time, its fault stage 34 s,
and the three layout configurations about 80 s together.

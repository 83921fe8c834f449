# OTTIS datasheet

OTTIS is a single-pole double-throw transmit/receive switch hard macro for the
2.4 GHz front end of a low-power transceiver on IHP SG13G2. It has no
inductor. The antenna port ANT connects either to TX, which a power amplifier
drives at up to 12 dBm, or to RX, the input of the low-noise amplifier. You
place it as one drawn cell, ottis, and drive it with two 1.2 V control inputs.

The switch is a hybrid-shunt SPDT. Thin-oxide sg13_lv NMOS form the series
arms (M_TX on the TX arm, the stack M_RX1 and M_RX2 on the RX arm), and
thick-oxide sg13_hv NMOS form the shunts (the stack M_STX1 and M_STX2 on TX,
M_SRX on RX). Every gate, body and deep n-well is tied through its own rhigh
resistor, so it follows the channel at 2.4 GHz. A 1.2 V decode drives the
series gates, and two 1.2-to-3.3 V level shifters on a regulated rail VGH below
VDDH drive the shunt gates. Every mode change runs as a sequence of sensed
steps, so the power amplifier may stay on through an edge.

```
            VDD 1.2 V             VDDH 3.3 V
               |                      |
TXEN --+   +------------+  commands  +----------+  VGH  +-----------+
RXEN --+-->| ottis_ctrl |----------->| ottis_ls |<------| ottis_vgh |
           +------------+            | (x2)     |       | regulator |
             |      ^ STXON, SRXON   +----------+       +-----------+
             |      +--[ottis_sense x2]<--+ GSTX  GSRX
             | GTX  GRX                   |
             v                            v
   TX ---[M_TX lv]---+---[M_RX1 lv]---[M_RX2 lv]---+--- RX
         |           |                              |
   [M_STX1 hv]      ANT                         [M_SRX hv]
   [M_STX2 hv]                                      |
         |                                         VSS
        VSS
```

![OTTIS top cell](layout_ottis.png)

The top cell is 322.1 um by 269.5 um, an area of 86,790 um2 (the bounding box
of the drawn top cell after make layout at 28871ff, the commit of CI 28871ff);
the drivers take 204.9 um by 269.5 um (55,210 um2) and the core 113.2 um by
78.5 um. The gate drivers (ottis_drv)
sit on the left and the switch core (ottis_core) on the right. ANT, TX and RX
leave the core's right edge on TopMetal2, each between two VSS ground pins
(ground, signal, ground), and every port is labelled on metal in the top cell;
the README's port plan gives the pin spans. The chip's ground is yours:
doc/ground.md gives TX loss and isolation with 0.1 and 0.3 nH of common ground
inductance.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| ANT | inout | RF, 0 V DC | antenna, 50 ohm |
| TX | input | RF, 0 V DC | from the power amplifier, 50 ohm |
| RX | output | RF, 0 V DC | to the low-noise amplifier, 50 ohm |
| TXEN | input | 1.2 V CMOS | high selects TX |
| RXEN | input | 1.2 V CMOS | high selects RX |
| VDD | supply | 1.2 V | control, deep n-well bias |
| VDDH | supply | 3.3 V | shunt gate drive |
| VSS | ground | | RF and circuit ground |

The RF ports sit at 0 V DC and need no blocking capacitor. Every RF node has a
DC path to VSS through rhigh.

## Modes

| TXEN | RXEN | Mode | M_TX | M_RX1, M_RX2 | M_STX1, M_STX2 | M_SRX | Shown by |
|---|---|---|---|---|---|---|---|
| 1 | 0 | TX | on | off | off | on | function, tx, power, switching |
| 0 | 1 | RX | off | on | on | off | function, rx, switching |
| 0 | 0 | isolate | off | off | on | on | function |
| 1 | 1 | isolate | off | off | on | on | function |

| Supply state | TXEN, RXEN | Mode | Shown by |
|---|---|---|---|
| power-up, VDD before VDDH | both low | isolate | function |
| power-up, VDDH before VDD | both low | isolate | function |
| power-up with either input high | | not simulated | none |
| VDD removed in TX mode, VDDH on | TXEN high | isolate | function |
| VDD never applied, VDDH on | both low | isolate: both shunt arms on | function |
| VDDH absent, VDD on | both low | every switch off | function |

The function bench powers the macro up with both inputs low, in each supply
order, then steps through isolate, TX, RX, isolate with both inputs high and TX,
and finally removes VDD in TX mode. In each state it sends a tone through each
path and counts a mode as working when the through path loses under 3 dB and
the other throw is at least 20 dB below it. It prints isolate_ok for the
isolate states, the VDD-removed state included, and no row holds that figure.
After VDD is removed, nothing pulls the series gates low, and they float near
ground. Two more runs apply one supply alone for 700 ns. With VDDH alone the
rail starts by itself and the level shifters put both shunt arms on; with VDD
alone VGH stays at 0 V, no shunt can turn on, and every switch is off, so the
RF ports are joined only through the off devices. Both inputs are low in these
runs. In CI 627bedb:

| Supply state | Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| VDDH alone | VGH (V) | 2.49 | 2.61 | 2.22 | 2.84 |
| VDDH alone | TX to ANT / ANT to RX (dB) | -29.1 / -35.5 | -30.3 / -36.7 | -27.2 / -33.4 | -28.7 / -35.4 |
| VDD alone | TX to ANT / ANT to RX (dB) | -21.8 / -25.3 | -21.7 / -25.1 | -21.9 / -25.3 | -21.9 / -25.5 |

Every mode change passes through a state with both series arms off. The steps
that protect the LNA are sensed: the RX arm makes only once M_TX's gate is off
and both TX shunt gates are on, and on the way back M_TX makes and the TX
shunts release only once the RX gates are off and M_SRX's gate is on. M_TX
opens once the TX shunt line is up, so the TX shunts and M_TX overlap by
design, and the rating rows hold the TX node there. The table gives the steps'
times after the TXEN edge with 12 dBm on TX, read on the devices' own gates
inside the core (one-period means; series gates at 10% and 90% of VDD, shunt
gates at 90% of VGH at that moment), from the hot_edges run at ff_hot, the
corner with the least margin, in CI ba203d1 (extracted).

| Edge | Step | Waits on | Starts | Margin |
|---|---|---|---|---|
| TX to RX | M_TX opens (overlaps by design) | TX shunt gates on, 8.32 ns | 8.22 ns | -0.10 ns |
| TX to RX | RX arm makes, M_SRX turns off | M_TX gate off, 10.88 ns; TX shunt gates on, 8.32 ns | 12.74 ns | +1.86 ns |
| RX to TX | M_TX makes, TX shunts release | RX gates off, 3.53 ns; M_SRX gate on, 7.48 ns | 10.60 ns | +3.12 ns |
| RX to TX | TX shunts turn off (overlaps by design) | M_TX gate on, 13.60 ns | 13.00 ns | -0.60 ns |

The least LNA margin is 2.05 ns at tt, 2.62 ns at ss_cold and 2.72 ns at
ss_hot (row hot_order), and 1.41 ns in the switching bench's 10 mismatch
samples at ff_hot (row order_mismatch).

## Operating conditions

| Quantity | Range |
|---|---|
| VDD | 1.08 to 1.32 V |
| VDDH | 2.97 to 3.63 V, with VGH at most 2.9 V |
| Junction temperature | -40 to 105 C |
| Source and load impedance | 50 ohm at ANT, TX and RX |
| TX drive | at most 12 dBm available power at 2.4 GHz, in settled TX mode only |
| Control edges | 100 ps through 50 ohm in every bench |

Every figure below is taken at four corners:

| Corner | Process | VDD | VDDH | Temperature | rhigh and MIM |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 3.3 V | 27 C | typical |
| ss_cold | ss | 1.08 V | 3.63 V | -40 C | wcs |
| ss_hot | ss | 1.08 V | 2.97 V | 105 C | rhigh bcs, MIM wcs |
| ff_hot | ff | 1.32 V | 3.63 V | 105 C | bcs |

## Results

RF figures are at 2.4 GHz with 50 ohm ports. Each line gives the worst case
at each corner, and the Source column says what was simulated. doc/results.py
writes the table from the run folder of one whole `signoff run
signoff/ottis.toml`, the run named in its first line; the lines with row none are
figures that a bench prints and no row holds.

Sections that name CI 627bedb (the supply states, the RX port's power with
12 dBm on TX) give the figures of the earlier decode: their benches ran again
in later CI runs, but those sections were not brought to their figures. The
Modes section's steps are from CI ba203d1. The results table, the ratings and
the VGH rail are from CI 28871ff, and the supply current from the idle bench at
28871ff.

<!-- results table: generated by doc/results.py, do not edit -->
Run: CI 28871ff, the `.ci/run` of commit 28871ff in a fresh clone with an empty HOME. Source: the netlist that made each figure (extracted: the own extracted netlist of the drawn top cell; extracted core: the extracted ottis_core alone; model: the Python model, from arm tables and core S-parameters of the same corner and run).

| Figure | Unit | Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|---|
| ANT to RX noise figure | dB | nf_rx | at most 1.6 | 0.69 | 0.52 | 1.20 | 1.07 | extracted |
| TX to ANT insertion loss | dB | il_tx | at most 1.5 | 0.52 | 0.49 | 0.72 | 0.63 | extracted |
| TX to RX isolation in TX mode | dB | iso_tx_rx | at least 20 | 35.3 | 36.8 | 33.5 | 33.7 | extracted |
| ANT to RX insertion loss | dB | none |  | 0.68 | 0.65 | 0.94 | 0.84 | extracted |
| ANT to TX isolation in RX mode | dB | none |  | 28.8 | 30.1 | 27.0 | 27.3 | extracted |
| ANT return loss in RX mode | dB | rl_ant_rx | at least 10 (stretch) | 20.2 | 20.1 | 19.8 | 20.4 | extracted |
| TX return loss in TX mode | dB | none |  | 20.6 | 20.3 | 20.2 | 20.8 | extracted |
| Compression at 12 dBm | dB | comp_12dbm | at most 1 | 0.026 | 0.009 | 0.057 | 0.176 | extracted |
| Compression at 14 dBm | dB | comp_14dbm | at most 1 (stretch) | 0.111 | 0.025 | 0.191 | 0.370 | extracted |
| Peak lv device voltage at 12 dBm | V | stress_lv | at most 1.6 | 1.31 | 1.17 | 1.27 | 1.47 | extracted |
| Peak hv device voltage at 12 dBm | V | stress_hv | at most 3 | 2.58 | 2.72 | 2.63 | 2.30 | extracted |
| Peak hv device voltage at 12 dBm, ff_hot's process, supplies and passives at -40 C | V | stress_hv_ff_cold | at most 3 |  |  |  | 2.54 | extracted |
| Peak hv device voltage at 12 dBm, tt at -10 C and VDDH 3.63 V | V | stress_hv_tt_cold | at most 3 at tt | 2.59 |  |  |  | extracted |
| RX to TX switching time | ns | t_to_tx | at most 50 | 14.0 | 17.7 | 19.1 | 14.5 | extracted |
| TX to RX switching time | ns | t_to_rx | at most 50 | 17.1 | 22.7 | 22.4 | 16.2 | extracted |
| TX to RX time, 10 mismatch samples | ns | t_to_rx_mismatch | at most 50 |  | 22.6 to 23.6 |  |  | extracted |
| Isolation 50 ns after a switch to TX, against settled | dB | iso_after_tx_edge | at least -3 | -0.16 | -0.13 | -0.25 | -0.22 | extracted |
| Final envelope against power-up level | dB | switching_final | at most 0.5 | 0.0002 | 0.0001 | 0.0003 | 0.0003 | extracted |
| Shunt gates against their rails | V | switching_gates | at most 0.1 | 0.0008 | 0.0007 | 0.0014 | 0.0009 | extracted |
| Quiescent current, worst control state | uA | iq | at most 10 at tt | 8.12 |  |  |  | extracted |
| Working modes (TX, RX) |  | function | at least 2 | 2 | 2 | 2 | 2 | extracted |
| VGH in TX mode | V | vgh_max | at most 2.9 | 2.49 | 2.64 | 2.33 | 2.78 | extracted |
| VGH loop phase margin, worst load | deg | vgh_phase_margin | at least 45 | 88.3 | 88.2 | 89.8 | 89.9 | schematic |
| RX return loss in RX mode | dB | none |  | 20.7 | 20.6 | 20.4 | 20.9 | extracted |
| Junction forward bias at 12 dBm | V | none |  | 0.59 | 0.58 | 0.59 | 0.57 | extracted |
| Deep n-well under the substrate at 12 dBm | V | none |  | -0.44 | -0.30 | -0.31 | -0.57 | extracted |
| TX to RX time, 10 mismatch samples at ss_hot | ns | t_to_rx_mismatch_hot | at most 50 |  |  | 21.9 to 23.2 |  | extracted |
| Hot edges: peak lv device voltage | V | hot_stress_lv | at most 1.6 | 1.37 | 1.25 | 1.28 | 1.50 | extracted |
| Hot edges: peak hv device voltage | V | hot_stress_hv | at most 3 | 2.71 | 2.86 | 2.66 | 2.38 | extracted |
| Hot edges: least step ordering margin | ns | hot_order | at least 0 | 2.21 | 2.91 | 2.71 | 1.85 | extracted |
| Hot edges: RX burst over settled leakage | dB | hot_burst | at most 1 | 1.73 | 0.56 | 1.39 | 1.35 | extracted |
| VGH 50 ns after an edge, off settled | % | vgh_after_edge | at most 5 | 4.1 | 3.0 | 6.9 | 5.6 | extracted |
| RX-mode leakage 50 ns after the edge, over settled | dB | leakage_after_edge | at most 1 | 0.57 | 0.20 | 0.74 | 0.53 | extracted |
| Hot edges: junction forward bias | V | none |  | 0.72 | 0.74 | 0.69 | 0.66 | extracted |
| Hot edges: TX node step (overlaps by design) | ns | none |  | -1.80 | -2.32 | 1.29 | -0.59 | extracted |
| RX to TX time, 10 mismatch samples at ss_cold | ns | t_to_tx_mismatch | at most 50 |  | 17.8 to 18.2 |  |  | extracted |
| RX to TX time, 10 mismatch samples at ss_hot | ns | t_to_tx_mismatch_hot | at most 50 |  |  | 19.0 to 19.5 |  | extracted |
| LNA step ordering margin, small carriers | ns | none |  | 2.20 | 2.92 | 2.79 | 1.82 | extracted |
| LNA step ordering margin, 10 mismatch samples at ff_hot | ns | order_mismatch | at least 1 |  |  |  | 1.41 to 1.97 | extracted |
| TX node step, small carriers (overlaps by design) | ns | none |  | -1.82 | -2.39 | 1.29 | -0.62 | extracted |
| Reversals from TX, early: peak lv device voltage | V | reversal_to_rx_lv | at most 1.6 | 1.37 | 1.25 | 1.28 | 1.51 | extracted |
| Reversals from TX, early: peak hv device voltage | V | reversal_to_rx_hv | at most 3 | 2.71 | 2.86 | 2.65 | 2.38 | extracted |
| Reversals from TX, early: RX burst over settled RX leakage | dB | reversal_to_rx_burst | at most 1 | 2.01 | -6.00 | -10.82 | 1.53 | extracted |
| Reversals from TX, early: gate lines off their rails at the end | V | reversal_to_rx_mode | at most 0.1 | 0.010 | 0.011 | 0.034 | 0.012 | extracted |
| Reversals from TX, early: RX arm exposed | ns | none |  | 0.00 | 0.00 | 0.00 | 0.00 | extracted |
| Reversals from TX, late: peak lv device voltage | V | reversal_to_rx_late_lv | at most 1.6 | 1.37 | 1.25 | 1.28 | 1.49 | extracted |
| Reversals from TX, late: peak hv device voltage | V | reversal_to_rx_late_hv | at most 3 | 2.71 | 2.86 | 2.67 | 2.38 | extracted |
| Reversals from TX, late: RX burst over settled RX leakage | dB | reversal_to_rx_late_burst | at most 1 | 1.84 | 0.73 | 1.54 | 1.50 | extracted |
| Reversals from TX, late: gate lines off their rails at the end | V | reversal_to_rx_late_mode | at most 0.1 | 0.008 | 0.009 | 0.031 | 0.009 | extracted |
| Reversals from TX, late: RX arm exposed | ns | none |  | 0.00 | 0.00 | 0.00 | 0.00 | extracted |
| Reversals from RX, early: peak lv device voltage | V | reversal_to_tx_lv | at most 1.6 | 1.38 | 1.30 | 1.29 | 1.54 | extracted |
| Reversals from RX, early: peak hv device voltage | V | reversal_to_tx_hv | at most 3 | 2.73 | 2.89 | 2.77 | 2.42 | extracted |
| Reversals from RX, early: RX burst over settled RX leakage | dB | reversal_to_tx_burst | at most 1 | 1.97 | 0.93 | 1.19 | 1.59 | extracted |
| Reversals from RX, early: gate lines off their rails at the end | V | reversal_to_tx_mode | at most 0.1 | 0.007 | 0.004 | 0.014 | 0.012 | extracted |
| Reversals from RX, early: RX arm exposed | ns | none |  | 0.00 | 0.00 | 0.00 | 0.00 | extracted |
| Reversals from RX, late: peak lv device voltage | V | reversal_to_tx_late_lv | at most 1.6 | 1.38 | 1.30 | 1.28 | 1.51 | extracted |
| Reversals from RX, late: peak hv device voltage | V | reversal_to_tx_late_hv | at most 3 | 2.73 | 2.89 | 2.77 | 2.42 | extracted |
| Reversals from RX, late: RX burst over settled RX leakage | dB | reversal_to_tx_late_burst | at most 1 | 2.50 | 0.69 | 1.68 | 1.57 | extracted |
| Reversals from RX, late: gate lines off their rails at the end | V | reversal_to_tx_late_mode | at most 0.1 | 0.009 | 0.004 | 0.015 | 0.012 | extracted |
| Reversals from RX, late: RX arm exposed | ns | none |  | 0.05 | 0.00 | 0.00 | 0.00 | extracted |
| Wrong mode: peak lv device voltage | V | wrong_mode_lv | at most 1.6 | 1.34 | 1.23 | 1.24 | 1.48 | extracted |
| Wrong mode: peak hv device voltage | V | wrong_mode_hv | at most 3 | 2.74 | 2.89 | 2.77 | 2.44 | extracted |
| Wrong mode: RX port power in RX mode | dBm | none |  | -14.0 | -18.4 | -10.5 | -7.1 | extracted |
| Wrong mode: RX port power in isolate | dBm | none |  | -43.4 | -48.7 | -37.9 | -35.1 | extracted |
| 3:1 antenna, phases 0 and 45: peak lv device voltage | V | antenna_lv | at most 1.6 |  | 1.21 to 1.22 |  | 1.53 to 1.53 | extracted |
| 3:1 antenna, phases 0 and 45: peak hv device voltage | V | antenna_hv | at most 3 |  | 2.75 to 2.75 |  | 2.35 to 2.36 | extracted |
| Power-up, both orders: peak lv device voltage | V | powerup_lv | at most 1.6 | 1.31 | 1.18 | 1.18 | 1.44 | extracted |
| Power-up, both orders: peak hv device voltage | V | powerup_hv | at most 3 | 2.48 | 2.61 | 2.28 | 2.92 | extracted |
| One supply alone: peak lv device voltage | V | single_supply_lv | at most 1.6 | 1.21 | 1.08 | 1.09 | 1.33 | extracted |
| One supply alone: peak hv device voltage | V | single_supply_hv | at most 3 | 2.48 | 2.60 | 2.25 | 2.92 | extracted |
| Model: TX to ANT insertion loss | dB | model_il_tx | at most 1.5 | 0.54 | 0.51 | 0.75 | 0.66 | model |
| Core S-parameters: TX to ANT insertion loss | dB | none |  | 0.53 | 0.50 | 0.76 | 0.67 | extracted core |
| Model: ANT to RX insertion loss | dB | none |  | 0.72 | 0.69 | 1.01 | 0.88 | model |
| Model: TX to RX isolation in TX mode | dB | none |  | 35.4 | 36.7 | 33.6 | 33.8 | model |
| Model: ANT to RX noise figure | dB | none |  | 0.71 | 0.54 | 1.23 | 1.08 | model |
| Model: compression at 12 dBm | dB | none |  | 0.008 | 0.001 | 0.017 | 0.111 | model |
| Transistors: compression at 12 dBm | dB | none |  | 0.026 | 0.009 | 0.058 | 0.178 | extracted |
| Model minus transistors at 12 dBm | dB | model_agreement | at most 0.3 | 0.018 | 0.008 | 0.042 | 0.067 | model, extracted |
| Model: compression at 16 dBm | dB | none |  |  |  |  | 0.497 | model |
| Transistors: compression at 16 dBm | dB | none |  |  |  |  | 0.662 | extracted |
| Model minus transistors at 16 dBm | dB | model_agreement_16 | at most 0.3 |  |  |  | 0.165 | model, extracted |
| Model: input 1 dB compression point | dBm | none |  | 20.6 | 21.6 | 21.0 | 19.1 | model |
| Model: second harmonic at 12 dBm | dBc | none |  | -57.2 | -53.3 | -51.5 | -46.4 | model |
| Model: third harmonic at 12 dBm | dBc | none |  | -65.9 | -79.2 | -61.2 | -46.2 | model |
| Transistors: second harmonic at 12 dBm | dBc | none |  | -53.7 | -51.3 | -50.0 | -43.1 | extracted |
| Transistors: third harmonic at 12 dBm | dBc | none |  | -55.6 | -67.4 | -51.4 | -42.2 | extracted |
<!-- end of results table -->

The model predicts less compression than the transistors at every corner and
power: by up to 0.26 dB at 16 dBm at ss_hot in make model_curve (ac25d95, the
earlier circuit) and by 0.15 dB at 16 dBm at ff_hot in this run. Its input
1 dB compression point in the table is therefore optimistic. On the earlier
circuit the transistors compressed 0.99 dB at 18 dBm at ff_hot
(doc/power_curve.md, b2aca96).

The rows marked own in the README are the project's, in signoff/ottis.toml;
the others are the specification's. A stretch row is printed and gates
nothing. The 16 dBm lines run at ff_hot only in CI, where compression is
largest; doc/model_run.md gives the 14 and 16 dBm points at every corner.

## Plots

doc/plots.py writes every plot below, and each plot names its run. The
small-signal plots and the switching plot come from the run folder of CI
ba203d1 (`python3 doc/plots.py build/signoff/ottis --run "CI ba203d1"
--keep-compression`): the rx, tx and model_small benches at the four corners
and the switching bench at tt, on the extracted top cell. The
compression and harmonics plots are those of `make plots` at commit ac25d95, on
the earlier circuit (diode VGH rail, open-loop make delays, no ground pins),
since make model_curve was not run again. The small-signal plots show the
extracted top cell and the model at tt and at the corner that is worst at
2.4 GHz.

![Insertion loss](plot_insertion_loss.png)

![Isolation](plot_isolation.png)

![Return loss](plot_return_loss.png)

![Noise figure](plot_noise_figure.png)

The switching plot shows both edges at tt with small carriers: the gain of the
path that turns on (and of TX to RX after the switch to TX), and the four gate
lines with VGH, whose dip and recovery after each edge it shows. The dotted
line marks the bench's own switching time.

![Switching](plot_switching.png)

The compression plot shows the model's curve at each corner from 0 dBm to past
its 1 dB point, with the transistor points of the extracted macro at 12, 14
and 16 dBm. The model predicts less compression than the transistors
everywhere, by 0.26 dB at most (16 dBm, ss_hot); doc/model_run.md gives each
point and the reason.

![Compression](plot_compression.png)

![Harmonics at 12 dBm](plot_harmonics.png)

To make the plots again, run `make plots`. It runs the benches into
build/plots/ and build/model_curve/ and passes the folders to the script. With
`--without-model` the script leaves out the model's curves and the compression
and harmonics plots. It stops with a message on any missing or unreadable
input.

## Ratings

You may drive TX with up to 12 dBm of available power from 50 ohm in every
state that the table lists. In each state a bench holds the peak |Vgs|, |Vgd|
and |Vds| of every transistor, drivers included, to 1.6 V (sg13_lv) and 3.0 V
(sg13_hv), the limits of the kit's model cards, at every corner on the extracted
top cell. Each rating bench also prints the largest junction forward bias and
the range of each isolated well's deep n-well. Figures are the worst over the
corners in CI 28871ff, except the states line, which is make states at 4916bf8
(the same circuit).

| Port | State | Rating | lv peak | hv peak | Bench and rows |
|---|---|---|---|---|---|
| TX | settled TX mode, 50 ohm at ANT | 12 dBm | 1.47 V (ff_hot) | 2.72 V (ss_cold); 2.54 V at ff_hot's settings at -40 C; 2.59 V at tt, -10 C, VDDH 3.63 V | power: stress_lv, stress_hv, stress_hv_ff_cold, stress_hv_tt_cold |
| TX | through the TX to RX and RX to TX edges | 12 dBm | 1.50 V (ff_hot) | 2.86 V (ss_cold) | hot_edges: hot_stress_lv, hot_stress_hv, hot_order |
| TX | requests reversed part way through a sequence, and runts | 12 dBm | 1.54 V (ff_hot) | 2.89 V (ss_cold) | the four reversal benches: reversal_*_lv, reversal_*_hv |
| TX | settled RX mode, then isolate | 12 dBm | 1.48 V (ff_hot) | 2.89 V (ss_cold) | wrong_mode: wrong_mode_lv, wrong_mode_hv |
| TX | TX mode into a 3:1 antenna at ANT | 12 dBm | 1.53 V (ff_hot) | 2.75 V (ss_cold) | antenna at phases 0 and 45 at ss_cold and ff_hot: antenna_lv, antenna_hv; every phase and corner in make antenna (doc/antenna.md) |
| ANT | TX mode | a load of 50 ohm to 3:1 | as TX above | | tx, power, antenna |
| ANT | RX mode | small signal | | | rx; no bench applies power |
| RX | RX mode | small signal | | | rx; no bench applies power |
| all | power-up from 0 V in either supply order, one supply alone; VDDH switched off and on again is not rated | no RF | 1.44 V (ff_hot) | 2.92 V (ff_hot) | function: powerup_lv, powerup_hv, single_supply_lv, single_supply_hv |
| all | power-up, then each control state, at every crossing of tt, ss and ff with -40 to 105 C, VDD 1.08 and 1.32 V and VDDH 2.97 and 3.63 V | no RF | 1.52 V (ss, 105 C, VDD 1.32 V, VDDH 3.63 V) | 2.94 V (the same) | make states, outside CI (doc/states.md) |

The same rating benches (power, hot_edges, the reversal benches, wrong_mode,
antenna at phases 0 and 45, function) at ff_hot's settings at -40 C and at tt,
-10 C, VDDH 3.63 V, where the four corners leave out fast and typical PMOS at
cold with the highest VDDH, give at most 1.48 V lv and 2.87 V hv on the extracted top cell (power in CI
28871ff, the others `signoff sim` at e4c5c29; doc/design_notes.md, VGH rail).

With 12 dBm on TX the RX port receives, in CI 627bedb:

| State | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| settled RX mode (dBm) | -14.0 | -18.4 | -10.4 | -7.0 |
| isolate (dBm) | -43.2 | -48.4 | -37.7 | -35.2 |
| peak through the TX to RX edge, over settled RX mode (dB) | +1.37 | +0.34 | +1.25 | +1.24 |
| 50 ns after the TX to RX edge, over settled RX mode (dB) | +0.73 | +0.34 | +0.84 | +0.56 |

The burst row hot_burst holds the RX port's peak one-period power within 50 ns
of each edge at most 1 dB over the larger of the settled levels on either side
of that edge, and it is missed at tt, ss_hot and ff_hot (signoff/pending).
Against the TX-mode level after the RX to TX edge alone the peak is 14 dB over
at ff_hot, because the RX port starts that edge at the RX-mode level. The LNA
must take the RX-mode leakage of the table plus 1.4 dB, or you mute the power
amplifier across the TX to RX edge. Into a 3:1 antenna in TX mode the RX port
receives up to 8.9 dB more than into 50 ohm (ff_hot, phase 0), where TX to ANT
also compresses 0.68 dB at 12 dBm (make antenna at 627bedb, doc/antenna.md).

The power bench prints a junction forward bias of 0.56 to 0.59 V at 12 dBm
(M_STX1's body against TX on the negative peaks) and a deep n-well at least
0.29 V above the substrate. Above 12 dBm no row holds the device voltages.
make power_curve (doc/power_curve.md) runs TX mode into 50 ohm from 12 dBm up.
Its record is of commit b2aca96, the earlier circuit with the diode VGH rail
and open-loop make delays; a run on this circuit was started and stopped at
13 dBm for lack of time, so it is not recorded. There the ratings held to
18 dBm at ff_hot, where compression reached 0.99 dB, and the runs stopped where
a deep n-well falls under the substrate, which injects into it in silicon and
which the kit's isolbox model cannot simulate.

### Absolute maximum ratings

Stay within these in every state, power-up included. No bench goes beyond them,
so no figure outside them is given. The ratings hold for power-up from 0 V. A
VDDH that falls slowly and returns takes VGH and the level shifters' hv devices
over 3.0 V (seen failing at tt and ss_cold, with VDD on), so switching VDDH off
and on again is not rated.

| Quantity | Minimum | Maximum | Basis |
|---|---|---|---|
| VDD | 0 V | 1.32 V | the specification's range, at every corner |
| VDDH | 0 V | 3.63 V | the same |
| TXEN, RXEN | 0 V | VDD | driven rail to rail in every bench |
| TX available power from 50 ohm, any state | | 12 dBm | the states of the ratings table |
| ANT, RX | | small signal | no bench applies power there |
| Junction temperature | -40 C | 105 C | the corners |
| VDDH ramp | 100 ns | | the function bench's ramps; no slower or faster ramp was run on this rail |

### VGH rail

VGH is regulated by ottis_vgh: an hv PMOS pass device from VDDH whose gate a
current comparator on the rail sets, a Miller capacitor that couples that gate
to VGH so that a dip turns the pass device on at once, a capacitor that holds
the gate toward VDDH at power-up, and a 40:1 shunt that takes an overshoot
down. It draws on VDDH alone, so it starts and holds the shunts on (isolate)
with VDD absent. Its gate stays within 2.7 V of VDDH (two-diode clamp).

| Figure | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|
| VGH settled, hot_edges operating point (V) | 2.49 | 2.67 | 2.47 | 2.15 | hot_edges log |
| VGH at the end of the TX state, 1.1 us after power-up (V) | 2.49 | 2.64 | 2.33 | 2.78 | function.vgh_v (row vgh_max) |
| Peak VGH through power-up (V) | 2.48 | 2.60 | 2.27 | 2.92 | function.powerup_vgh_peak_v |
| VGH 700 ns after VDD first, off settled (%) | -0.8 | -1.9 | -3.3 | +8.0 | function.vdd_first_up_vgh_error_pct |
| VGH 50 ns after an edge, off settled (%) | 4.1 | 3.0 | 6.9 | 5.6 | hot_edges.vgh_after_pct (row vgh_after_edge) |
| Loop phase margin, worst load (deg) | 88.3 | 88.2 | 89.8 | 89.9 | vgh_loop.pm_worst_deg, schematic (row vgh_phase_margin) |

The figures come from CI 28871ff, on the extracted top cell except the loop
bench, which breaks the loop at the rail's sense port in its schematic. The
loop bench loads the rail with its 3 uA bleed alone and with 80 uA of gate
charge (1.6 pC over about 20 ns), each with the 0.7 pF of shunt gates behind
3 kohm.

The rail misses three of its own targets (signoff/pending). Its set point
spreads from 2.15 V at ff_hot to 2.67 V at ss_cold instead of sitting near
2.4 V, it comes down from its power-up peak at ff_hot over more than 700 ns
instead of 200 ns, and 50 ns after an edge it is still 6.9% (ss_hot) and 5.6%
(ff_hot) off settled. While the overshoot shunt is idle, a cascode and a
follower on the sense stack's middle node share the pass gate's voltage with
the shunt's PMOS. That PMOS holds 2.54 V at ff_hot's settings at -40 C, the
hv peak of row stress_hv_ff_cold in CI 28871ff; no other rating run of that CI
and none of the 60 crossings of make states finds its hv peak in the rail. No minimum VDDH ramp is given: the function
bench ramps VDDH in 100 ns, and no other ramp was run on this rail.

## Supply current

The macro draws from VDDH almost all of its quiescent current, for the VGH
rail's reference, bleed and overshoot shunt, and from VDD only leakage. The
table gives the current in each control state from the idle bench, which ramps
both supplies up together in 100 ns and holds each state for 2 us, taken over
the last part of each state (`signoff sim signoff/ottis.toml idle --corner
tt,ss_cold,ss_hot,ff_hot` on the extracted top cell of 4916bf8, the circuit of
CI 28871ff). The specification's limit of 10 uA holds
at tt (row iq); no limit applies at the other corners.

| State | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| isolate, both low (VDD / VDDH, uA) | 0.017 / 7.99 | 0.011 / 10.00 | 0.021 / 4.94 | 0.477 / 22.78 |
| TX (uA) | 0.033 / 8.02 | 0.013 / 10.43 | 0.022 / 5.17 | 0.557 / 16.13 |
| RX (uA) | 0.047 / 8.07 | 0.015 / 10.60 | 0.024 / 5.44 | 0.700 / 12.85 |
| isolate, both high (uA) | 0.016 / 7.95 | 0.011 / 10.41 | 0.021 / 5.47 | 0.490 / 10.87 |

At ff_hot the VDDH current falls from state to state because VGH is still
coming down from its power-up peak through the overshoot shunt (see VGH rail),
so those figures are not settled. The benches' 10 Gohm solver shunt on every
node adds up to about 0.1 nA per node.

## Control inputs

TXEN and RXEN drive static CMOS gates on VDD with no pull resistor, so you must
drive both at every time that VDD is on. The table gives, for each input, the
level at which the series gate line it selects (GTX or GRX) crosses VDD/2 on a
4 us ramp up and down with the other input low, the input current held low and
held high, and the input capacitance at 10 MHz with both inputs low. The
levels sit between 0.49 and 0.52 of VDD at every corner, so a low below 0.3 VDD
and a high above 0.7 VDD leave at least 0.18 VDD of margin.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| TXEN switching level, rising / falling (V) | 0.621 / 0.613 | 0.555 / 0.536 | 0.560 / 0.549 | 0.686 / 0.679 |
| RXEN switching level, rising / falling (V) | 0.621 / 0.617 | 0.555 / 0.542 | 0.560 / 0.554 | 0.686 / 0.683 |
| TXEN, RXEN input current, largest (nA) | 0.63 | 0.55 | 0.53 | 0.94 |
| TXEN input capacitance (fF) | 36.2 | 36.1 | 36.1 | 36.0 |
| RXEN input capacitance (fF) | 25.2 | 25.1 | 25.0 | 25.0 |

The figures come from `make pins` (`signoff sim sweeps/sweeps.toml pins` at
the four corners) at commit 73d1eec, on the extracted top cell. The benches put
10 Gohm from every node to ground to help the operating point converge, which
draws 0.12 nA at 1.2 V on the pin itself, so the input current is an upper
bound: a run of the same bench on the earlier decode, without the shunt, gave
20 pA at tt. No DC path from the pins exists in the netlist.

### Reversed requests and runts

You may change TXEN and RXEN at any time, also while a mode change is under
way. The decode then turns back from wherever its sequence is, with the same
waits: the RX arm makes only once M_TX's gate and both TX shunt gates are read
as settled, each replica is charged at once by its gate's drive and read as
off only after its RC has run down, and each shunt sense is reset at once by an
off command or a falling line. A runt on either input (a pulse of 0.3 ns or of
2 ns in the benches) starts the sequence and turns it back, and a runt on a
gate line itself is still read as a gate that is on. The macro always ends in
the mode that the settled inputs select. The reversal benches
(reversal_to_rx_early, reversal_to_rx_late, reversal_to_tx_early and
reversal_to_tx_late) reverse each request 2 to 22 ns after its edge with
12 dBm on TX and end each event with the gate lines within 0.1 V of the
requested mode's rails; the results table gives their ratings and RX bursts.
The RX port's power after a reversal that returns to RX rises up to about
2 dB over settled RX-mode leakage for some tens of ns while VGH recovers, as
after a complete edge (signoff/pending).

## ESD

OTTIS holds no ESD protection. The chip's pad ring must give it, at ANT in
particular, where the antenna meets the outside world. TX and RX connect to the
power amplifier and the low-noise amplifier on the same chip. A protection
device at ANT adds capacitance there, which costs receive noise figure and ANT
match. The table gives both with 100 and 200 fF from ANT to ground in RX mode;
the figures without it are in the results table.

| Figure | ESD capacitance | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ANT to RX noise figure (dB) | 100 fF | 0.66 | 0.50 | 1.15 | 1.01 |
| ANT to RX noise figure (dB) | 200 fF | 0.67 | 0.51 | 1.17 | 1.03 |
| ANT return loss in RX mode (dB) | 100 fF | 17.4 | 17.3 | 17.1 | 17.5 |
| ANT return loss in RX mode (dB) | 200 fF | 15.3 | 15.2 | 15.1 | 15.4 |
| RX return loss in RX mode (dB) | 100 fF | 18.2 | 18.2 | 18.2 | 18.5 |
| RX return loss in RX mode (dB) | 200 fF | 16.3 | 16.3 | 16.5 | 16.5 |

The figures come from `make esd` (`signoff sim sweeps/sweeps.toml rx_esd`, the
rx bench with the capacitance at ANT on its S-parameter and noise copies) at
commit 73d1eec, on the extracted top cell.

## Model coverage

The Python model of the switch predicts loss, noise, isolation and return loss
against frequency, the compression curve and the second and third harmonics
at ANT. It takes its inputs from block simulations at the same corner: the
arms' on-resistance against gate voltage, their off-capacitance against drain
voltage, and the core's S-parameters. It is checked against the transistors on
compression at 12 dBm at every corner (model_agreement) and at 16 dBm at ff_hot
(model_agreement_16), and its TX loss is held to the specification's limit
(model_il_tx). The model_small bench puts its small-signal figures beside the
core's S-parameters, and the model bench puts its harmonics at 12 dBm beside
the transistors'. No limit holds the harmonics.

The model predicts less compression than the transistors at every corner and
power. It is worst at 16 dBm at ss_hot, by 0.26 dB: there the off RX arm
pumps its gate line GRX 67 mV off its rail through the weak driver, and the
model holds every gate line at its level (doc/model_run.md). At 12 dBm it is
within 0.07 dB everywhere.

The model does not cover mode changes, power-up, the VDD-absent state, device
voltages, mismatch or large signals at ANT. Those figures come from the
transistor benches only.

## Logic

OTTIS contains no clocked logic. The decode and its sequencing are static CMOS
gates on VDD in ottis_ctrl, with the sense inverters of ottis_sense and the
rhigh and MIM replicas of the series gates, all simulated as transistors in
every bench. Each step waits on an analog level (a shunt gate line reaching the
sense threshold, a replica crossing VDD/2), which a standard-cell flow cannot
represent, and the only state is held in the level shifters' latches. No RTL,
logic bench, reset test or OpenROAD flow exists for this reason.

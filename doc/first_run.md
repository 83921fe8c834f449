# First full sign-off run

This page records what the first whole `signoff run signoff/ottis.toml` showed,
on the schematic netlists of every block, with 8 cores and one thread per
ngspice run. No block was drawn or extracted. The run took 363 s of wall time
for the spec check and 4 s for the planted fault.

## Figures per corner

Every binding row held at every corner. The only failed item was
model_agreement, whose bench does not exist yet.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| nf_rx | rx.nf_db | at most 1.6 dB | 0.555 | 0.430 | 0.990 | 0.851 |
| il_tx | tx.il_db | at most 1.5 dB | 0.418 | 0.410 | 0.594 | 0.510 |
| iso_tx_rx | tx.iso_db | at least 20 dB | 39.2 | 40.7 | 36.6 | 38.9 |
| comp_12dbm | power.comp12_db | at most 1 dB | 0.022 | 0.009 | 0.052 | 0.166 |
| stress_lv | power.vpeak_lv_v | at most 1.6 V | 1.303 | 1.169 | 1.275 | 1.441 |
| stress_hv | power.vpeak_hv_v | at most 3.0 V | 2.414 | 2.579 | 2.238 | 2.826 |
| t_to_tx | switching.t_to_tx_ns | at most 50 ns | 11.7 | 19.2 | 10.3 | 7.8 |
| t_to_rx | switching.t_to_rx_ns | at most 50 ns | 9.7 | 15.9 | 8.6 | 6.5 |
| t_to_rx_mismatch | switching.t_to_rx_ns, 10 samples | at most 50 ns | | 15.5 to 16.7 | | |
| iq | idle.iq_ua | at most 10 uA | 1.57 | | | |
| comp_14dbm (stretch) | power14.comp14_db | at most 1 dB | 0.101 | 0.021 | 0.171 | 0.353 |
| rl_ant_rx (stretch) | rx.rl_ant_db | at least 10 dB | 21.8 | 21.4 | 21.3 | 22.2 |
| function_tt, function | function.modes_ok | at least 2 | 2 | 2 | 2 | 2 |
| switching_final (own) | switching.final_error_db | at most 0.5 dB | 0.0002 | 0.0001 | 0.0004 | 0.0002 |
| switching_gates (own) | switching.shunt_gate_error_v | at most 0.1 V | 0.0005 | 0.0004 | 0.0008 | 0.0005 |
| vgh_max (own) | function.vgh_v | at most 2.9 V | 2.33 | 2.53 | 2.04 | 2.70 |

The planted fault of that run, a width slip on M_RX2, failed nf_rx, as it must. It was later replaced by a gate line slip, once the benches ran on the extracted macro (doc/design_notes.md).

The iq row is judged at tt alone. The idle bench was also run at the other
corners with `signoff sim signoff/ottis.toml idle --corner CORNER`: 2.12 uA at
ss_cold, 1.11 uA at ss_hot and 2.47 uA at ff_hot.

## Time per bench

Wall time of each ngspice run with its post script, one thread each, taken
from the run folders. The load was at most 8 runs at once, so this is close to
the CPU time.

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| rx | 3 s | 3 s | 2 s | 2 s |
| tx | 1 s | 1 s | 1 s | 1 s |
| power | 102 s | 105 s | 102 s | 104 s |
| power14 | 114 s | 114 s | 115 s | 116 s |
| switching | 113 s | 115 s | 119 s | 122 s |
| switching, 10 mismatch samples | | 126 to 140 s each | | |
| idle | 8 s | | | |
| function | 24 s | 26 s | 27 s | 25 s |

The four corners and the mismatch samples add up to about 48 CPU minutes.

# OTTIS

OTTIS is an inductor-less single-pole double-throw transmit/receive switch hard
macro for the 2.4 GHz front end of a low-power transceiver on IHP SG13G2. The
antenna port ANT connects either to TX, which a power amplifier drives at up to
12 dBm, or to RX, the input of the low-noise amplifier. Its main figure is the
ANT-to-RX noise figure.

The switch is a hybrid-shunt SPDT. The series switches are thin-oxide sg13_lv
NMOS (one on the TX arm, a stack of two on the RX arm), and the shunts are
thick-oxide sg13_hv NMOS (a stack of two on TX, one on RX), which hold off more
voltage and stay linear when on. Every gate, body and deep n-well is tied
through its own rhigh resistor so that it follows the channel at 2.4 GHz. A
1.2 V decode with make-after-break delays drives the series gates, and two
1.2-to-3.3 V level shifters on a VGH rail below VDDH drive the shunt gates.

```
            VDD 1.2 V             VDDH 3.3 V
               |                      |
TXEN --+   +------------+  commands  +----------+  VGH  +-----------+
RXEN --+-->| ottis_ctrl |----------->| ottis_ls |<------| ottis_vgh |
           +------------+            | (x2)     |       +-----------+
             | GTX  GRX              +----------+
             |                         | GSTX  GSRX
             v                         v
   TX ---[M_TX lv]---+---[M_RX1 lv]---[M_RX2 lv]---+--- RX
         |           |                              |
   [M_STX1 hv]      ANT                         [M_SRX hv]
   [M_STX2 hv]                                      |
         |                                         VSS
        VSS
```

## Results at typical

Every figure below comes from the schematic netlists of all blocks, simulated by
`make typical` (`signoff sim` of each bench at tt: 1.2 V, 3.3 V, 27 C). No block
is drawn yet, so no figure comes from an extracted layout or from a model.

| Figure | Bench | Limit | tt |
|---|---|---|---|
| ANT to RX noise figure at 2.4 GHz | rx.nf_db | at most 1.6 dB | 0.55 dB |
| ANT to RX insertion loss | rx.il_db | | 0.54 dB |
| ANT return loss in RX mode (stretch) | rx.rl_ant_db | at least 10 dB | 21.8 dB |
| TX to ANT insertion loss | tx.il_db | at most 1.5 dB | 0.42 dB |
| TX to RX isolation in TX mode | tx.iso_db | at least 20 dB | 39.2 dB |
| Compression at 12 dBm | power.comp12_db | at most 1 dB | 0.02 dB |
| Compression at 14 dBm (stretch) | power14.comp14_db | at most 1 dB | 0.10 dB |
| Peak lv device voltage at 12 dBm | power.vpeak_lv_v | at most 1.6 V | 1.30 V |
| Peak hv device voltage at 12 dBm | power.vpeak_hv_v | at most 3.0 V | 2.41 V |
| Off RX stack share at 12 dBm | power.stack_share | | 0.50 |
| RX to TX switching time | switching.t_to_tx_ns | at most 50 ns | 11.7 ns |
| TX to RX switching time | switching.t_to_rx_ns | at most 50 ns | 9.7 ns |
| Peak at RX through both edges, 12 dBm on TX | switching.rx_peak_v | | 27 mV |
| Quiescent current, worst control state | idle.iq_ua | at most 10 uA | 1.57 uA |
| Working modes (TX, RX) | function.modes_ok | at least 2 | 2 |
| VGH in TX mode | function.vgh_v | at most 2.9 V | 2.33 V |

The first full run at every corner is recorded in doc/first_run.md.

## Quick start

Set up the Python packages, then run every bench at the typical corner and
print the table above:

```
python3 -m pip install -r requirements.txt
make typical
```

Run the measurement tests:

```
make test
```

`make signoff` runs the whole sign-off at every corner, as CI does (`.ci/run`).
Only a run whose last line is `SIGNOFF PASS` is signed off. Items that are not
met yet are listed, with their reasons, in `signoff/pending`.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| ANT | inout | RF, 0 V DC | antenna, 50 ohm |
| TX | input | RF, 0 V DC | from the power amplifier, 50 ohm |
| RX | output | RF, 0 V DC | to the low-noise amplifier, 50 ohm |
| TXEN | input | 1.2 V CMOS | high selects TX |
| RXEN | input | 1.2 V CMOS | high selects RX |
| VDD | supply | 1.2 V +-10% | control, deep n-well bias |
| VDDH | supply | 3.3 V +-10% | shunt gate drive |
| VSS | ground | | RF and circuit ground |

The RF ports sit at 0 V DC and need no blocking capacitor. Every RF node has a
DC path to VSS through rhigh.

## Modes

| TXEN | RXEN | Mode | M_TX | M_RX1, M_RX2 | M_STX1, M_STX2 | M_SRX |
|---|---|---|---|---|---|---|
| 1 | 0 | TX | on | off | off | on |
| 0 | 1 | RX | off | on | on | off |
| 0 | 0 | isolate | off | off | on | on |
| 1 | 1 | isolate | off | off | on | on |
| VDD absent | | isolate | off | off | on | on |

Every mode change passes through isolate: the arm that turns off is released at
once, and the arm that turns on waits for an rhigh and MIM delay (make after
break). Drive TX at power only in settled TX mode, that is from 50 ns after
TXEN rises until TXEN falls. With 12 dBm on TX in RX or isolate mode, an
estimate from the on-resistance of the TX shunts and the source voltage puts
about 3.2 V across the gates of the on TX shunts at ff_hot, over their 3.0 V
rating. That case is not simulated.

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block: ottis_core, ottis_ctrl, ottis_ls, ottis_vgh, ottis_drv and the top level ottis |
| benches/ | ngspice decks and their post scripts: rx, tx, power, power14, switching, idle, function |
| measure/ | the Python measurement code used by the post scripts |
| tests/ | pytest tests of the measurement code and netlist rules, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, and the record of the first full run with each bench's run time |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench |
| IHP SG13G2 kit 0.3.0 in $PDK_ROOT | device models |
| signoff | sign-off: corners, limits and faults; only SIGNOFF PASS is signed off |
| Python 3 with scikit-rf, NumPy, matplotlib and pytest | post-processing and tests |
| GNU make, patch | build and planted faults |

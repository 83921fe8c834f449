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
1.2 V decode drives the series gates, and two 1.2-to-3.3 V level shifters on a
regulated rail VGH below VDDH drive the shunt gates. Each step of a mode change
waits for the gate that it depends on: two sense blocks read the shunt gate
lines, and rhigh-MIM replicas stand for each series gate behind its Rg, so the
power amplifier may stay on through an edge.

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

![OTTIS top cell](doc/layout_ottis.png)

The picture shows the top cell as drawn: the gate drivers (ottis_drv) on the
left and the switch core (ottis_core) on the right, with ANT, TX and RX leaving
the core's right edge on TopMetal2 between VSS ground pins. The top cell is
322.1 um by 269.5 um, an area of 86,790 um2 (the cell's bounding box after make
layout at 28871ff, the commit of the results below; 69,157 um2 before the
reversal-safe decode). layout/top.py makes the picture.

## Results

Every figure below is the worst over the four corners of the specification,
from the CI run (`.ci/run`, which runs `signoff run signoff/ottis.toml`) of
commit 28871ff, on the own extracted netlist of the drawn top cell, joining
straps and the shunts' ground returns included. The model rows of the same run
take the Python model, built from the arm tables and core S-parameters of each
corner, against those transistors, and the VGH loop row takes the rail's
schematic. The schematic figures of the earlier circuit are not repeated for
this one. The datasheet gives every corner, and doc/ci_run.md each bench's run
time.

| Corner | Process | VDD | VDDH | Temperature | rhigh and MIM |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 3.3 V | 27 C | typical |
| ss_cold | ss | 1.08 V | 3.63 V | -40 C | wcs |
| ss_hot | ss | 1.08 V | 2.97 V | 105 C | rhigh bcs, MIM wcs |
| ff_hot | ff | 1.32 V | 3.63 V | 105 C | bcs |

| Figure | Row | Limit | Worst |
|---|---|---|---|
| ANT to RX noise figure at 2.4 GHz | nf_rx | at most 1.6 dB | 1.20 dB (ss_hot) |
| TX to ANT insertion loss | il_tx | at most 1.5 dB | 0.72 dB (ss_hot) |
| TX to RX isolation in TX mode | iso_tx_rx | at least 20 dB | 33.5 dB (ss_hot) |
| Compression at 12 dBm | comp_12dbm | at most 1 dB | 0.176 dB (ff_hot) |
| Peak lv device voltage at 12 dBm | stress_lv | at most 1.6 V | 1.47 V (ff_hot) |
| Peak hv device voltage at 12 dBm | stress_hv | at most 3.0 V | 2.72 V (ss_cold) |
| The same at ff_hot's process, supplies and passives at -40 C | stress_hv_ff_cold (own) | at most 3.0 V | 2.54 V |
| The same at tt, -10 C, VDDH 3.63 V | stress_hv_tt_cold (own) | at most 3.0 V | 2.59 V |
| RX to TX switching time | t_to_tx | at most 50 ns | 19.1 ns (ss_hot) |
| TX to RX switching time | t_to_rx | at most 50 ns | 22.8 ns (ss_cold) |
| TX to RX time, 10 mismatch samples at ss_cold | t_to_rx_mismatch | at most 50 ns | 22.6 to 23.6 ns |
| TX to RX time, 10 mismatch samples at ss_hot | t_to_rx_mismatch_hot (own) | at most 50 ns | 21.9 to 23.2 ns |
| RX to TX time, 10 mismatch samples at ss_cold | t_to_tx_mismatch (own) | at most 50 ns | 17.8 to 18.2 ns |
| RX to TX time, 10 mismatch samples at ss_hot | t_to_tx_mismatch_hot (own) | at most 50 ns | 19.0 to 19.5 ns |
| LNA step ordering margin, 10 mismatch samples at ff_hot | order_mismatch (own) | at least 1 ns | 1.41 to 1.97 ns |
| Quiescent current, worst control state | iq | at most 10 uA at tt | 8.12 uA (tt) |
| Working modes (TX, RX) | function | at least 2 | 2 (every corner) |
| Compression at 14 dBm (stretch) | comp_14dbm | at most 1 dB | 0.370 dB (ff_hot) |
| ANT return loss in RX mode (stretch) | rl_ant_rx | at least 10 dB | 19.8 dB (ss_hot) |
| Isolation 50 ns after a switch to TX, against settled | iso_after_tx_edge (own) | at least -3 dB | -0.24 dB (ss_hot) |
| Final envelope against power-up level | switching_final (own) | at most 0.5 dB | 0.0003 dB (ff_hot) |
| Shunt gates against their rails | switching_gates (own) | at most 0.1 V | 0.0013 V (ss_hot) |
| VGH in TX mode | vgh_max (own) | at most 2.9 V | 2.78 V (ff_hot) |
| VGH loop phase margin, worst load (schematic) | vgh_phase_margin (own) | at least 45 deg | 88.2 deg (ss_cold) |
| Power-up, both orders: peak lv / hv device voltage | powerup_lv, powerup_hv (own) | 1.6 V / 3.0 V | 1.44 V / 2.92 V (ff_hot) |
| One supply alone: peak lv / hv device voltage | single_supply_lv, single_supply_hv (own) | 1.6 V / 3.0 V | 1.33 V / 2.92 V (ff_hot) |
| 12 dBm through both edges: peak lv / hv device voltage | hot_stress_lv, hot_stress_hv (own) | 1.6 V / 3.0 V | 1.50 V (ff_hot) / 2.86 V (ss_cold) |
| 12 dBm through both edges: LNA step ordering margin | hot_order (own) | at least 0 ns | 1.85 ns (ff_hot) |
| 12 dBm through both edges: RX burst over settled leakage | hot_burst (own) | at most 1 dB | 1.73 dB (tt), missed, pending |
| VGH 50 ns after an edge, off settled | vgh_after_edge (own) | at most 5% | 6.89% (ss_hot), missed, pending |
| RX-mode leakage 50 ns after the TX to RX edge, over settled | leakage_after_edge (own) | at most 1 dB | 0.75 dB (ss_hot) |
| 12 dBm, requests reversed and runts, four benches: peak lv / hv device voltage | reversal_*_lv, reversal_*_hv (own) | 1.6 V / 3.0 V | 1.54 V (ff_hot) / 2.89 V (ss_cold) |
| 12 dBm, requests reversed and runts: gate lines off their rails at the end | reversal_*_mode (own) | at most 0.1 V | 0.034 V (ss_hot) |
| 12 dBm, requests reversed and runts: RX burst over settled RX leakage | reversal_*_burst (own) | at most 1 dB | 1.84 to 2.50 dB (tt), missed, pending |
| VDD removed in 10 and 100 ns in TX mode, 12 dBm: ratings, shunts before M_TX opens | vdd_lost_lv, vdd_lost_hv, vdd_lost_order (own) | 1.6 V, 3.0 V, at least 0 ns | not measured: ngspice stops at every corner, pending |
| 12 dBm in RX mode and isolate: peak lv / hv device voltage | wrong_mode_lv, wrong_mode_hv (own) | 1.6 V / 3.0 V | 1.48 V (ff_hot) / 2.89 V (ss_cold) |
| 12 dBm into 3:1 at phases 0 and 45: peak lv / hv device voltage | antenna_lv, antenna_hv (own), ss_cold and ff_hot | 1.6 V / 3.0 V | 1.53 V (ff_hot) / 2.75 V (ss_cold) |
| Model TX to ANT insertion loss | model_il_tx (own) | at most 1.5 dB | 0.75 dB (ss_hot) |
| Model minus transistors, compression at 12 dBm | model_agreement | at most 0.3 dB | 0.067 dB (ff_hot) |
| Model minus transistors, compression at 16 dBm, ff_hot only | model_agreement_16 (own) | at most 0.3 dB | 0.165 dB (ff_hot) |

The rows marked own are the project's, in signoff/ottis.toml. The drawn cells
add one row each: the core's TX loss alone (core_il_tx), the delay from TXEN to
the RX shunt gate with the core's schematic as load (drivers_gsrx), and the
top cell's TX loss (top_il_tx).

## Quick start

On a fresh machine with the tools below, two commands do all the set-up. The
first installs the Python packages of requirements.txt, draws and extracts the
macro, runs every bench of its list (BENCHES in the Makefile) at the typical
corner on the extracted top cell, side by side with one thread per core,
reports each run as its simulation ends, and prints the whole table, each
missed row marked missed; it exits non-zero after the table if a row missed
(today the pending row hot_burst). The second installs the same packages and
runs the tests.

```
make typical
make test
```

| Target | What it does |
|---|---|
| make layout | draws ottis_core, ottis_drv and the top cell ottis into build/gds/, writes doc/layout_ottis.png and the own extracted netlists into build/extracted/ |
| make rules | measures LU.b and the wide-line spacing rules on the three GDS files |
| make signoff | the whole sign-off of signoff/ottis.toml at every corner; CI also runs the three layout configurations |
| make crossings | the shortest benches at the crossings of process, supply, temperature and passives, outside CI, recorded in doc/crossings.md |
| make settling | compression after 5 and 10 time constants and the 1% settling of the bias nodes at ss_cold, outside CI, recorded in doc/crossings.md |
| make ground | TX loss and isolation with 0, 0.1 and 0.3 nH of common ground inductance at tt and ss_hot on the extracted macro, outside CI, recorded in doc/ground.md |
| make antenna | 12 dBm into a 3:1 antenna at eight phases at every corner, outside CI, recorded in doc/antenna.md |
| make power_curve | the power bench from 12 dBm up in 1 dB steps to each corner's 1 dB point or first limit, outside CI, recorded in doc/power_curve.md |
| make states | the macro through power-up and each control state with no RF, at every crossing of tt, ss and ff with -40 to 105 C, VDD 1.08 and 1.32 V and VDDH 2.97 and 3.63 V, outside CI, recorded in doc/states.md |
| make esd | the rx bench with 100 and 200 fF at ANT at every corner, outside CI, for the datasheet |
| make pins | the control inputs' switching levels, current and capacitance at every corner, outside CI, for the datasheet |
| make model_curve | the model bench with transistor points at 12, 14 and 16 dBm at every corner, outside CI, recorded in doc/model_run.md |
| make plots | runs the benches that the datasheet's plots show and writes the plots into doc/ with doc/plots.py |

Only a run whose last line is `SIGNOFF PASS` is signed off. Items that are not
met or not built yet are listed, with their reasons, in `signoff/pending`.

You place the macro from its datasheet, [doc/datasheet.md](doc/datasheet.md):
ports, modes, operating conditions and limits, and every figure at each corner
with its source and run.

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
| VSS | ground | | RF and circuit ground: four TopMetal2 pins beside the RF ports, and the drivers' Metal4 strap |

The RF ports sit at 0 V DC and need no blocking capacitor. Every RF node has a
DC path to VSS through rhigh.

## Modes

| TXEN | RXEN | Mode | M_TX | M_RX1, M_RX2 | M_STX1, M_STX2 | M_SRX |
|---|---|---|---|---|---|---|
| 1 | 0 | TX | on | off | off | on |
| 0 | 1 | RX | off | on | on | off |
| 0 | 0 | isolate | off | off | on | on |
| 1 | 1 | isolate | off | off | on | on |
| VDD absent, VDDH on | | isolate | off | off | on | on |
| VDDH absent, VDD on, TXEN and RXEN low | | all off | off | off | off | off |

Every mode change passes through a state with both series arms off. The RX
arm conducts only while M_TX is off and the TX shunts are on, and each step
that guards this waits for the real state of the gate that it depends on:

| Edge | Steps |
|---|---|
| TX to RX | the TX shunts turn on; M_TX opens once their line is up, while their gates rise behind it; the RX arm makes and M_SRX turns off once M_TX's gate is off and the TX shunt gates are on |
| RX to TX | the RX arm opens and M_SRX turns on; M_TX makes and the TX shunts are released together once both are done, and the level shifter's delay keeps M_TX ahead |

A request may reverse at any point of its sequence, and a control may carry a
runt: the decode turns back from where it is, with the same waits, and the
macro ends in the mode that the settled inputs select.

The power amplifier may stay on at 12 dBm through both edges, in RX mode and
in isolate: the hot_edges and wrong_mode benches hold every device within its
rating there at every corner. The RX port's burst through an edge and VGH 50 ns
after an edge still miss at some corners (signoff/pending). With VDDH absent
and TXEN and RXEN both low, the shunts have no gate drive and every switch is
off, so the RF ports are joined only through the off devices; the datasheet
gives the figures of each supply state. With TXEN or RXEN held high, the arm
that was made can stay made while VDDH is absent (seen failing at ss_cold), so
drive both inputs low before you remove VDDH.

## Layout

One Python script for each cell draws it with klayout.db and the kit's PCells,
taking device sizes and rails from the netlists in ip/. layout/kit.py holds the
few drawing helpers that they share.

| Cell | Script | Size | Sign-off configuration |
|---|---|---|---|
| ottis_core | layout/core.py | 113.2 um x 78.5 um | signoff/ottis_core_layout.toml |
| ottis_drv | layout/drivers.py | 204.9 um x 269.5 um | signoff/ottis_drv_layout.toml |
| ottis | layout/top.py | 322.1 um x 269.5 um | signoff/ottis_layout.toml, and every bench of signoff/ottis.toml |

In the core the six switches sit in one column, each in its own isolbox and
ring, with the RF buses between them, so each device lies in line along its
path: M_SRX, M_RX2, M_RX1, M_TX, M_STX1 and M_STX2 from the top. Each bus runs
from Metal2 to TopMetal2 with via arrays. The balance capacitors sit beside
their devices, and the gate, body and well resistors lie on the left, where the
rails VSS, VDD, GTX, GRX, GSTX and GSRX run on Metal3. The drivers place their
devices in rows by kind, with the level shifters' pairs drawn mirrored. The top
cell joins the drivers' right-edge spines to the core's rails with Metal4
straps and labels every port on metal.

### Port plan

The RF ports leave the core's right edge on TopMetal2, each between two ground
pins (ground, signal, ground), 6 um wide with 5 um spaces, so that TM2.bR (5 um
beside lines over 5 um wide on runs over 50 um) holds at any run. TX jogs down
10 um at the fan to make room for the ground pin between it and ANT. The outer
grounds are the VSS buses that the shunts' sources rise into, M_STX2's below
the column and M_SRX's above it, run straight out on TopMetal2; the two inner
grounds join them through a 4 um TopMetal1 spine under the pins. The VSS rail on
the left still joins the drivers.

| Pin (top cell) | Net | x (um) | y from (um) | y to (um) |
|---|---|---|---|---|
| ground | VSS | 314.51 | 78.10 | 84.10 |
| RX | RX | 314.51 | 66.10 | 72.10 |
| ground | VSS | 314.51 | 53.10 | 61.10 |
| ANT | ANT | 314.51 | 42.10 | 48.10 |
| ground | VSS | 314.51 | 31.10 | 37.10 |
| TX | TX | 314.51 | 20.10 | 26.10 |
| ground | VSS | 314.51 | 5.60 | 12.10 |

The x is the core's right edge, where each pin ends; every pin is labelled on
TopMetal2 4 um inside it. layout/top.py prints this table's spans as it draws.

The shunts' returns are sized for 30 mA peak (12 dBm on TX with the TX shunts
on) at the DC average current densities of the kit's technology LEF
(libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef), the only current density figures
that the kit gives in a file that can be read here:

| Layer | Kit figure | Drawn on the returns | Carries |
|---|---|---|---|
| TopMetal2 | 16 mA/um | 6 to 6.5 um | 96 mA |
| TopMetal1 (spine) | 15 mA/um | 4 um | 60 mA |
| TopVia2 | 10 mA a cut | 6 or more under each ground pin, 20 or more in a bus | 60 mA |
| TopVia1 | 1.4 mA a cut | over 100 in a bus | over 140 mA |
| Via2 to Via4, Metal2 to Metal5 | 0.4 mA a cut, 2 mA/um | bus arrays of over 300 cuts, buses 20 um long | over 120 mA |

The shunts' finger strips, 0.25 um of Metal2 each, are the device's own and are
not sized by this table: 30 mA over the 11 source strips of M_SRX is 11 mA/um
against the 2 mA/um DC figure. The current is RF with no DC part, and the kit
gives no RMS or peak figure here, so it stands as an open item.

### Own extraction

signoff cannot extract a cell that holds an isolbox, so `make layout` builds the
own extracted netlists of ottis_core and ottis with layout/extract.py:

| Step | From |
|---|---|
| devices, nets and sizes | the kit's KLayout LVS deck |
| gates of each transistor | the deck, which makes one device of each gate and merges parallel ones; each transistor is written once, with ng the gates counted |
| each isolated well's ring | the drawn NWell that overlaps the isolbox's nBuLay; the net that its contacts reach, through the deck's Metal1, is joined to the isolbox's floating nBuLay terminal |
| wiring capacitance | Magic |
| series resistance of the RF path | the drawn finger metal, contacts, via stacks and TopMetal2 straps of each RF net (`--rf`), as resistors at the device terminals |
| resistance of the shunts' returns | the same, from each shunt's source on VSS (`--ground VSS`) to the nearest ground pin on its TopMetal2 |

The script stops unless the layout matches the schematic in device kinds,
wiring, sizes within 1% and gate counts, and unless every isolbox's ring reaches
exactly one net. tests/test_extract.py draws a small cell with tests/cases/well_cell.py
and shows that one finger missing, and a well contact off its ring, each stop the
match. `make layout` prints each terminal's resistance by part and each net's
total; at 3da6819 the returns are 0.665 ohm (M_SRX) and 0.556 ohm (M_STX2), where
the earlier layout's Metal3 strap and rail gave about 8.1 and 1.5 ohm.

Sheet and via resistance at the corner. The kit gives its typical sheet and via
resistances (parasitics/itf/sg13g2_typ.itf) with no temperature coefficient;
Magic's extraction file adds high and low BEOL variants (hrhc, lrhc), which no
corner of signoff can select, since a corner reaches a deck only through the
kit's .lib sections, its temperature and its supplies; and the model library's
Rparasitic (resistors_mod.lib), the kit's model for extracted aluminium
parasitics, gives 3530 ppm/K from 27 C and a process factor res_rpara that each
resistor section of cornerRES.lib sets (1.0 in every section of this kit). Each
resistor is therefore written at the typical value with `tc1=3.53e-3
scale={res_rpara}`: 1.275 times typical at 105 C and 0.763 at -40 C. The sheet
values stay typical at every process corner, because no corner key selects a
BEOL corner; the same coefficient is taken for the tungsten cuts, for which the
kit gives none of their own.

signoff's LVS cannot read the isolbox in a schematic, so the LVS of ottis_core
and ottis stands in signoff/pending with the reason, and the match in
layout/extract.py stands in for it. ottis_drv holds no isolbox and passes
signoff's LVS. DRC is clean in the kit's KLayout deck for all three cells.

## Model

model/ holds a Python model of the switch that reads like its equations. Each
arm is a channel current from its on-resistance against gate-source voltage, an
off charge from its off-capacitance against drain-source voltage, its gate
capacitance behind the gate resistor and, where the tables hold it, its body
behind the body resistor and the isolbox. The balance capacitors, the bias
resistors and the extracted wiring capacitance join them. model/solve.py finds
the periodic steady state at 2.4 GHz by shooting, and the same circuit gives
the small-signal S-parameters from 0.1 to 6 GHz.

Every input comes from ngspice runs at the same corner in the same bench
(model/characterise.py): Ron against Vgs, Coff against Vds and the gate
capacitance of each arm as drawn and extracted, the kit's rhigh and MIM values,
the gate-line levels from the macro's operating point, and the extracted core's
S-parameters. Nothing is fitted to the transistor compression that the model is
compared with.

| Bench | What it runs | Figures | Rows |
|---|---|---|---|
| model_small | characterisation, then the model in TX and RX mode | il_tx_db, il_rx_db, iso_db, nf_db, rl_ant_tx_db, rl_ant_rx_db, and the same from the core's S-parameters (core_*) | model_il_tx (own) |
| model | characterisation, the model's compression curve from 0 dBm to past its 1 dB point, and the extracted macro's compression at 12 dBm (and 16 dBm at ff_hot) | comp12_db, p1db_dbm, h2_dbc, h3_dbc, comp12_transistor_db, comp12_error_db, and the 16 dBm figures at ff_hot | model_agreement, model_agreement_16 (own) |

`make model_curve` runs the model bench with transistor points at 12, 14 and
16 dBm at every corner; doc/model_run.md records it with each bench's CPU time.

## Logic

OTTIS has no logic block. The decode of TXEN and RXEN is transistor-level in
ottis_ctrl: inverters, NOR and NAND gates and output drivers, with make delays
built from the kit's rhigh and MIM so that they track the core's gate RC over
the corners. It has no clock and no state besides the level shifters' latches,
and a standard-cell flow cannot hold its analog delays. So there is no RTL, no
OpenROAD flow and no logic bench; every bench simulates the decode as
transistors.

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block: ottis_core, ottis_ctrl, ottis_ls, ottis_sense, ottis_vgh, ottis_drv and the top level ottis |
| layout/ | the layout scripts, the own extraction and the kit rule measurements |
| benches/ | ngspice decks and their post scripts: rx, tx, power, power14, switching, hot_edges, wrong_mode, antenna, idle, function, vgh_loop, the drawn cells' core_tx and drivers; power_long and settling for make settling, power_curve, rx_esd and control for the sweeps; the model benches model_small.py and model.py |
| measure/ | the Python measurement code used by the post scripts |
| model/ | the Python model of the switch, its characterisation runs and the transistor runs that it is compared with |
| crossings/ | the crossing corners and the script behind make crossings and make settling |
| tests/ | pytest tests of the measurement, layout and extraction code, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits, the corners of the drawn cells and the pending list |
| sweeps/ | the antenna and power sweeps (sweeps.py) and the configuration of the runs outside CI (sweeps.toml) |
| doc/ | the datasheet and its plots with their generators (plots.py, results.py, run_times.py), design review, design notes, the crossings, ground, antenna and power curve records, the records of the first, the extracted, the model and the latest CI runs, and the layout picture |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench |
| IHP SG13G2 kit 0.3.0 in $PDK_ROOT | device models, PCells, the KLayout DRC and LVS decks |
| KLayout with its Python module | drawing, DRC, the own extraction and the kit rule measurements |
| Magic and Netgen | wiring capacitance and signoff's LVS |
| signoff | sign-off: corners, limits, DRC, LVS and faults; only SIGNOFF PASS is signed off |
| Python 3 with scikit-rf, NumPy, SciPy, klayout and pytest | post-processing and tests |
| GNU make, patch | build and planted faults |

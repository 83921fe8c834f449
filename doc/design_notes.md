# OTTIS design notes

Each design failure met while sizing OTTIS, with its cause and fix. Figures come
from block-level ngspice runs of the schematic unless a note says otherwise.

## Core

**TX shunt stack would not balance with one capacitor.** With 50 fF or less
across M_STX1 alone, the off hv stack shared the 12 dBm swing 0.57 to 0.66
whatever the value. The division changes with the polarity of the swing:
M_STX1's TX-side junction is forward-biased by about 0.58 V on negative peaks,
and the stack rectifies, so its mid node fell to -137 mV at ff_hot behind a
20 kohm bias resistor. The fix is 5 kohm on the mid node (about -53 mV at
ff_hot) with 136 fF across M_STX1 and 100 fF across M_STX2. The share is then
0.531 at tt and 0.546 at ff_hot, for under 0.01 dB of TX loss.

**RX stack over-balanced at 51 fF.** M_RX2 held 0.637 V against 0.591 V on
M_RX1. 40 fF across M_RX1 gives a share of 0.523 at tt and 0.536 at ff_hot.

**TX shunt gates too slow at 10 kohm.** The on-gate time constant reached 5.5 ns
at ss_cold (rhigh 1.45 times typical), close to the 6 ns budget. 7.5 kohm gives
4.1 ns.

## Drivers

**Level shifter would not flip reliably at ss_cold with VGH at 2.9 V.** A 4 um
input NMOS against 2 um pull-ups gave 97 uA against 77 uA at VGH/2, and 3.5 um
failed. The input NMOS is now 8 um, and each pull-up has a series PMOS gated by
its own side's input, which leaves the pull-up being fought only VGH - VDD of
drive. A half-width input device still flips with mismatch, so the margin is at
least twice.

**Make after break failed RX to TX at ff_hot.** The new series gate rose 0.19 ns
before the released arm was off (0.35 ns with rhigh at wcs). The RX gate RC is
twice the TX one, and at ff_hot the logic threshold and cap_bcs shrink the
control delay more than rhigh shrinks. The TX make resistor is now 1.4 times the
RX one, which gives +0.86 ns and +1.36 ns of margin and makes the TX make 14.1 ns
at ss_cold.

**Make delay 12.6 ns at ss_cold.** rhigh of l = 20 um was longer than needed.
l = 10 um on the RX delay gives 10.8 ns.

**VGH sagged 25% when the TX shunt gates turned on.** The diode-connected rail
supplies only microamps, so the 0.7 pF shunt gate charge came from 1.9 pF of
decoupling. 3.5 pF leaves a 17% sag (2.36 V to 1.96 V at tt), which recovers in
about 1 us.

**Shifter output slow on the shunt-on edge.** Node A rose through 1 um pull-ups.
2 um pull-ups and a 2/1 um first output inverter take the edge from 2.1 ns to
1.85 ns at ss_hot.

**Series gates float after VDD is lost.** With VDD gone nothing in ottis_ctrl
pulls GTX and GRX down, and they sit at 0.20 to 0.22 V at ss_cold (0.01 V at
ff_hot). At 0.22 V M_TX measures about 10 Mohm, so the series arms stay off and
the function bench's isolate check holds. No fix is taken.

**Switching bench measured an unsettled VGH.** The first edge came 300 ns after
the supply ramp, where VGH was 88% of its settled value, so the shunts ran weak
and isolation just after a switch to TX was not measured. The switching runs
now start from the operating point with the supplies on, and stop if VGH moves
by more than 2 mV in the 20 ns before the edge. The row iso_after_tx_edge holds
the isolation 50 ns after the RX-to-TX edge against the settled isolation of
the same deck. The diode-connected rail still sags (2.36 V to 2.18 V at tt), but
the isolation 50 ns after the edge is within 0.5 dB of settled at every corner
on the schematic, so the rail was not replaced. An hv NMOS source follower was
considered and not built, because at ff_hot it loses about 0.9 V to body effect
and its gate would sit near 3.6 V, over the 3.0 V gate rating. The TX-to-RX edge
draws the TX shunts' gate charge from the same rail, and VGH sags from 2.74 V
to 2.04 V at ff_hot there; no row holds the isolation of RX mode just after
that edge.

**Level shifters over the hv rating at the edges.** With the rail settled, the
switching bench showed 3.14 V at ss_cold (XMD, gate to drain) and 3.22 V at
ff_hot (XMI1P, gate to drain). A 100 ps falling command injects channel charge
that pulls the latch nodes A and B to -0.49 V, and the large gate of XMX2 pulls
the floating node X to -0.4 V. The fix is half-size shorted dummies on A and B,
a 24 fF MIM on X and weak 0.15/1.5 um pull-downs on the shift commands, which
keep the peaks at 2.83 V or less. The shunts now turn on about 3 ns later.

**A dead VGH could pass the function bench.** A shunt gate at 0 V read as being
at its rail, and the other throw was still 28 dB down. A mode now counts only
while VGH is at least half of VDDH. With the rail's diode removed on a copy,
modes_ok reads 0.

**Function bench stopped on an isolbox diode.** At some crossings the transient
stopped with "timestep too small" on the TX isolbox while VDD was removed in TX
mode. The step control, not the circuit, was at fault: the same deck passed at
-39 C. The bench now steps at 0.2 ns at most.

### Decode on real gate states

The decode of ip/ottis_ctrl.spice, ip/ottis_sense.spice and ip/ottis_drv.spice
protects the LNA with one ordering: the RX arm conducts only while M_TX is off
and the TX shunts are on, and it stops before M_TX conducts or the TX shunts
release. The other steps only keep the TX node from being left open, and now
overlap.

| Signal | Logic | Wait it stands for |
|---|---|---|
| GTX | (tx or not STXHIGH) and RXOFFS and SRXON | M_TX opens once the TX shunt line is up; it makes once the RX gates are off and M_SRX is on |
| STXOFF | tx and RXOFFS and SRXON | the TX shunts release with M_TX's make; the level shifter's delay keeps M_TX ahead |
| GRX, SRXOFF | rx and TXOFFS and STXON | the RX arm makes once M_TX is off and the TX shunt gates are on |

| Reading | How it reads both directions |
|---|---|
| TXOFFS, RXOFFS | rhigh into an lv NMOS gate, charged at once by the gate driver's input and discharged through the RC: a gate that has begun to rise is never read as off |
| STXON, SRXON | rhigh from the line's hv inverter into an hv PMOS gate; reset at once by an off command (STXRESETB, SRXRESETB) or a low line: a shunt whose line or command has fallen is never read as on |
| STXHIGH | lv inverter on the line's hv inverter |

**Each mode change ran three waits in series.** TX to RX waited for the TX
shunts, then M_TX, then the RX arm; RX to TX for the RX arm and M_SRX, then
M_TX, then the TX shunts. On the extracted macro at ss_cold t_to_tx was 47.8 ns
and t_to_rx 46.6 ns. M_TX now opens once the TX shunt line has risen, the RX
make waits on the TX-gate replica and the TX shunt sense in parallel, and the
TX shunts release with M_TX's make. The shunts' Rg went from 7.5 and 10 kohm to
3 and 3.5 kohm (still ten times their gate reactance at 2.4 GHz) and the RX
arm's from 4 to 2.8 kohm; M_TX keeps 5 kohm.

**Replicas read a reversed gate as settled.** A replica that rose and fell
through one RC read a gate that had begun to rise as off at once, and the shunt
sense read M_SRX as on for several ns after its line fell. See the reading
table above for the fix.

**A MIM replica spread more than the gate it stands for.** rhigh moves 2.35
times between ff_hot and ss_cold in both the gate and its replica, but the MIM
adds its own 10% each way while the gate's tail below threshold is quicker at
ss_cold. The series replicas now load an lv NMOS gate and the shunt replicas
an hv PMOS gate. On the schematic this took the TX replica's ss_cold to
ff_hot delay ratio from 3.0 to 1.9, against 1.8 for M_TX's own fall to 10%.

**Detectors near VDD/2 switched late at ss_cold.** With the drawn wiring (about
20 to 55 fF on each detector output) a 1 um PMOS switched only once a replica
was down to a quarter of VDD. Each detector's first stage is now a 1/4 um
inverter that switches near Vtn, which is high where the real gate's tail is
quick. Two inverters then drive the wiring.

**An hv inverter on VDD took 9 ns to say the line was up.** At ss_cold (VDD
1.08 V, hv thresholds near 0.9 V), the hv inverter reading LB was slow into
38 fF of wiring. STXHIGH comes from an lv inverter now. The kick of the line's
edge on LB is tens of mV with the drawn wiring on LB, and the lv peak through
the hot edges is 1.49 V at ff_hot.

**The shift commands took 2 ns to fall into their wiring.** The 0.3/0.5 um
pull-downs drive about 0.1 pF of drawn wiring on each command. They are now
1/0.13 um, and OFF and OFFB come from one node, so each shifter input's dummy
takes back the other's charge at the same moment. The hv peak through the hot
edges is 2.79 V at ff_hot. The level shifter itself still takes about 4 ns on
the drawn macro (its node A carries 70 fF of wiring), against about 1 ns on the
schematic.

**A replica's charging switch was left on a floating net.** A first cut gated
the RX replica's PMOS from a net that the decode no longer drove, and the TX-mode
operating point came out with both shunts on. The gate now comes from
SRXRESETB.

**A runt on GTX was read as off.** In reversal_to_tx at tt (`signoff sim
signoff/ottis.toml reversal_to_tx --corner tt` at dfa9720), a request reversed
back to RX 9 ns after the RX-to-TX edge met the sequence as it completed: the
decode's race gave GTX a 0.6 ns runt to 0.93 V, M_TX's gate rose to 0.22 V,
and the 2 um charging switch took the TX replica only to 0.53 V, under its
detector's threshold. The RX arm made at once and overlapped M_TX's gate above
10% of VDD for 1.04 ns (printed as exposed_ns; the RX peak of that event came
14 ns later). Both replicas' charging switches are 6 um now, and the same run
shows no overlap at any event.

**A fast command edge lifted the forced-on path's middle node over VGH.** In
reversal_to_tx_late at ss_cold and reversal_to_rx_late at ss_hot (`signoff sim
signoff/ottis.toml` with the four reversal benches at every corner, 5a445d6),
the RX shifter's XMX2 held 3.07 to 3.10 V drain to source, over the 3.0 V
rating. PX, between XMX1 and XMX2, floats while A is high, and the OFF
command's rise, fast since the 1/0.13 um command drivers, couples into it
through XMX2's 20 um long gate and lifts it to 3.0 V with VGH at 2.5 V. A
larger capacitor on X made it worse (3.11 V). 54 fF from PX to VGH (XCPX)
holds it: the worst hv figure of the four reversal benches at ss_cold and
ss_hot is then 2.919 V, the rail's XMXT, and ottis_drv still passes DRC and
LVS.

**A drivers row closed with two taps side by side.** A row whose last device
got a tap then got a second one, and nBuLay's notch between them failed NBL.b
in ottis_drv. layout/drivers.py now closes a row with a tap only where the last
device has none.

Results at 1452793 (switching ss_cold) and eaf9d0b (the rest; the same netlists,
before the tap fix), on the extracted macro after `make layout`:

| Bench and command | Corner | Figures |
|---|---|---|
| `signoff sim signoff/ottis.toml switching --corner ss_cold --samples 0` | ss_cold | t_to_tx 17.10 ns, t_to_rx 22.15 ns (47.8 and 46.6 ns before) |
| `signoff sim signoff/ottis.toml switching --corner ss_cold,ff_hot --samples 0 -j 2` | ff_hot | t_to_tx 14.35 ns, t_to_rx 15.91 ns, switching_final, switching_gates and iso_after_tx_edge met |
| `signoff sim signoff/ottis.toml hot_edges --corner tt,ff_hot --samples 0 -j 2` | tt | M_TX off before the RX arm makes +2.50 ns, RX arm off and M_SRX on before M_TX makes +2.00 ns; TX shunts on before M_TX opens -1.40 ns, M_TX on before the TX shunts turn off -1.79 ns; lv 1.370 V, hv 2.707 V, burst +1.75 dB, VGH after 4.29%, leakage after +0.59 dB |
| the same | ff_hot | +1.73 ns, +3.06 ns; -0.14 ns, -0.62 ns; lv 1.490 V, hv 2.791 V, burst +1.34 dB, VGH after 5.17%, leakage after +0.49 dB |
| `signoff sim signoff/ottis.toml idle --corner tt --samples 0` | tt | iq 8.11 uA |
| `signoff sim signoff/ottis.toml function --corner tt --samples 0` | tt | modes 2, isolate 1, powerup lv 1.314 V, hv 2.500 V |
| `signoff sim signoff/ottis_drv_layout.toml drivers --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2` | all four | t_gsrx 6.36, 7.04, 9.41, 7.07 ns |

The two negative steps are the TX-node overlaps that this decode takes on
purpose, so hot_order, which holds all four steps at 0 ns, is missed. Mismatch
samples were not run.

Reversal checks ran on copies of the hot-edge deck in the run folder (12 dBm on
TX, the request turned back 2, 5, 8, 12, 16, 22 and 30 ns after the first edge,
both directions, tt). In these copies the RX gates inside the core (one-period
means) never rose above 10% of VDD while M_TX's gate was above 10% of VDD or a
TX shunt gate was below 90% of VGH. The highest RX gate in those states was
0.046 V. The fault of the old decode gave +0.3 dBm at RX. In these runs the RX
port peaked at -11.4 dBm, against settled RX-mode leakage of -13.4 dBm.

On the schematic of the drivers with the core, TX mode solved without .nodeset
or rshunt at tt and ss_cold once the floating replica gate was fixed; a later
cut at ss_cold and the extracted macro starting in RX mode at ss_cold stopped in
ngspice's transient operating point. The operating-point note under Whole macro
gives the cause and the aids that the decks keep.

### VDD lost in TX mode

When VDD falls in TX mode with 12 dBm on TX, M_TX's gate follows it and M_TX
opens, while the level shifter's forced-on path (XMX1, XMX2 and XMD in
ottis_ls) turns the TX shunts on only 100 to 200 ns later. The vdd_lost bench
shows it, but ngspice stops in every run at every corner before its post can
read a figure: the core's deep n-wells take their bias from VDD through rhigh
(XRW_* in ottis_core), so with VDD gone the carrier pulls the deep n-wells of
M_TX and M_STX1 0.23 and 0.26 V under the substrate and M_TX's body to -1.0 V,
and the run stops at TX whether the shunts are on or not. A well bias that
outlives VDD is a change to the core and is not built. The margins below come
from the bench's partial raw files, read with its own one-period gate means
and thresholds (M_TX open under 0.52 V, TX shunts on over 90% of VGH).

| Attempt | 10 ns fall | 100 ns fall | Why it is not in the macro |
|---|---|---|---|
| the level shifter's forced-on path (the macro as built), 0 dBm copy of the deck, tt | shunts not on within the run | -202 ns | too slow |
| a VDD-gated hv NMOS level detector against a pull-up of tens of nA | not simulated: it charges its node in tens of ns, against the 7.9 ns from the fall's start to M_TX opening at tt | | too slow by analysis |
| a MIM from VDD coupling the fall into a 20:1 hv PMOS mirror biased 5 nA under threshold, its output into the latch node A | A flipped only once VDD was under 0.65 V, after M_TX opened | | XMN1, gated by the falling OFF, held A |
| the same detector forcing both level shifters' C and B | TX-mode operating point failed Newton, gmin and source stepping at tt | | no operating point |
| the same detector forcing the TX shifter's C and B only | -1.46 (ss_cold) to -3.33 ns (ss_hot), -1.86 ns at tt | +23.1 to +31.2 ns | 10 ns fall still short; about 1 uA more in the idle bench's first state after power-up (9.10 uA at tt, the detector's bias settles over microseconds); the drivers grow from 198.2 x 219.3 um to 227.7 x 266.2 um; its operating point failed for several sizings and was not run at the other corners of the other benches |

The last attempt's figures come from `signoff sim signoff/ottis.toml vdd_lost
--corner tt,ss_cold,ss_hot,ff_hot --samples 0` on a branch of commit dfa9720
with the detector drawn and extracted; its TX node peaked at 1.36 V (10 ns
fall) and 1.30 V (100 ns fall) at tt against 1.86 V without it. The vdd_lost
rows stay pending.

## VGH rail

The rail of ip/ottis_vgh.spice is an hv PMOS pass device from VDDH, held where
a stack of two diode-connected hv NMOS draws as much current as a long hv NMOS
with its gate on the rail. Figures in these notes without a bench name come from
transients of the schematics of ottis_drv and ottis_core together (VDDH ramped in
100 ns, then RX, TX and RX at 1, 2 and 3 us), a working deck that is not kept.

**An NMOS follower cannot reach 2.4 V.** At ss, 105 C its gate would need about
3.3 V from VDDH at 2.97 V. The pass device is a PMOS with its source on VDDH.

**The set point spreads over the corners.** Both currents come from Vth-based
devices on the rail, so no resistor or VDD is needed, but their crossing moves
with process and temperature: 2.48 V at tt, 2.66 V at ss_cold, 2.49 V at ss_hot
and 2.13 V at ff_hot. A constant current through the stack would hold ff_hot at
2.45 V but take ss_hot to 2.74 V, into dropout with 0.23 V of headroom. The
spread is left; it is lowest where the hv stress is worst (ff_hot).

**The pass device was too narrow for the edge.** At 20 um it supplied 57 uA at
1.0 V gate to source, and VGH was still 5% low 50 ns after the TX shunts turned
on at tt. A coupling capacitor from its gate to VGH makes it answer at once;
60 um took the tt figure to 3.3%, but at ff_hot the gate sits only 0.25 V from
VDDH in regulation and the dip stays 7 to 8%. Open: the 5% target is met at tt
(5.0%) and ss_cold (3.6%) but not at ss_hot (7.7%) or ff_hot (7.7%).

**The rail overshot at power-up.** The capacitor that couples the pass gate to
VGH also makes the pass device a diode while VDDH ramps, so VGH follows VDDH
less one threshold: 3.05 V at ff_hot with the 60 um device, over the hv rating
of the level shifters, and the stack alone then takes about 1 us to pull it
down. A capacitor from the gate to VDDH held the peak to 2.63 V but halved the
gate's coupling, and the ff_hot dip 50 ns after an edge grew to 9 to 12%; it was
removed. The fix taken is a 20 um pass device (its gate moves faster) and a
shunt: once the gate reaches VDDH, the mirror's excess current flows through
XMXT into a 10:1 NMOS mirror on VGH. The ff_hot peak is 2.87 V and VGH is 2.29 V
1 us after the ramp (2.13 V settled). On the extracted macro the function bench
at 8cd78b2 gives a power-up peak of 2.98 V at ff_hot and 2.89 V at ss_cold, with
hv terminal peaks of 2.98 V at both, under 3.0 V with almost no margin. Open:
settling within 200 ns after power-up is met only at ss_hot; at tt VGH is still
3 to 6% high 400 to 600 ns after VDDH is up, at ff_hot 14 to 21%. A 500 ns ramp
did not help the earlier cut (peak 2.85 V against 2.88 V), so no minimum ramp
time is given.

**The loop bench found the rail off.** With an ideal 80 uA load the operating
point solved with VGH at -0.71 V and the pass device off, a state that the
transient start-up never reaches. The deck sets a nodeset of 2.4 V on VGH and
SENSE.

**Hot edges on the diode rail and open-loop make delays.** With 12 dBm kept on
TX through both edges (`make layout`, then `signoff sim signoff/ottis.toml
hot_edges --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/hot_before` at
d7b4448, extracted macro), M_TX opens 0.4 to 0.9 ns after the TX-to-RX edge
while the TX shunt gates reach 90% of VGH only 14 to 24 ns after it, and on the
way back M_TX makes 4 to 15 ns before M_SRX is on. The ratings hold; the burst,
after-edge rail and after-edge leakage rows fail at every corner:

| Corner | lv peak, V | hv peak, V | Worst order margin, ns | Burst TX to RX / RX to TX, dB | VGH 50 ns after, % | Leakage 50 ns after, dB |
|---|---|---|---|---|---|---|
| tt | 1.417 | 2.448 | -17.8 | +11.9 / +2.9 | 22.0 | +3.05 |
| ss_cold | 1.477 | 2.644 | -22.7 | +6.0 / +1.9 | 19.0 | +1.95 |
| ss_hot | 1.466 | 2.300 | -23.4 | +7.9 / +2.0 | 23.4 | +2.02 |
| ff_hot | 1.509 | 2.856 | -13.9 | +9.9 / +2.1 | 26.0 | +2.33 |

Most of the shunt path's delay is the shift command's fall: the weak 0.15/1.5 um
pull-down takes STXOFF from 1.2 V to 0.4 V in about 10 ns at tt before the
level shifter flips. The burst of the RX-to-TX edge is the leakage of RX mode
before the edge, raised by the sagged rail; it is held against the larger of
the settled levels either side, since RX mode leaks about 10 dB more than TX
mode. The rail and leakage rows are the diode rail's (its 3.5 pF reservoir
gives the shunt gates' charge and recovers in about 1 us), so sequencing alone
cannot meet them.

**Open-loop make delays could not order the hot edges.** The shunt path
(command, level shifter, VGH, shunt gate RC) is slowest at ss_hot, where the
rhigh-MIM make delays are shortest. Each step now waits for the gate that it
depends on (ip/ottis_ctrl.spice): ottis_sense reads GSTX and GSRX with an hv
inverter on VDD, and rhigh-MIM replicas of each gate's Rg and gate capacitance
(behind the sensed line for the shunts, on GTX and GRX for the series arms)
stand for the gate behind its Rg. GTX = (tx or not STXON) and RX gates off and
SRXON; STXOFF = tx and TX gate on; GRX = SRXOFF = rx and TX gate off and STXON.
No shunt sensed on (VGH absent) keeps both series gates low.

**The shift command's fall held up every shunt.** The 0.15/1.5 um pull-downs on
STXOFF and SRXOFF took 10 ns at tt to bring the command to 0.4 V, most of the
shunt path. 0.3/0.5 um pull-downs take about 1.5 ns. The TX shunt gates now
reach 90% of VGH 14.0 ns after the TX-to-RX edge at ss_hot, inside the 15 ns
budget, and the hv peak through both hot edges is 2.82 V at ff_hot.

**An lv gate on the sense node reached 1.53 V.** The line's 2.4 V edge kicks the
hv inverter's output past VDD through the overlap capacitance. Only hv drains and
the replica's rhigh now see that node, and the lv detector reads the replica.

**The sequenced macro's TX-mode operating point failed.** On the extracted macro
at ss_cold, and in one mismatch sample at each of ss_cold and ss_hot, gmin
stepping, source stepping and the transient operating point all failed. The
solver options carry rshunt=1e10 (0.1 nA at 1 V), and the switching and
hot-edge decks set the four gate lines to the starting mode with .nodeset, which
converged the failing sample. The drivers bench of ottis_drv_layout found no
operating point at tt and ss_cold for the same reason and takes the same two
aids. The cause inside the sequencing loops was not isolated; a deck that
starts the macro from an operating point without them may not converge.

**Detection at ss_cold is 3 to 5 ns late per step.** At ss, -40 C and VDD 1.08 V,
Vtn + |Vtp| is above VDD, so each replica's detector switches about 15% away
from VDD/2. With 18 um sense and 12 um TX-gate replicas the ordering margins
were 6.3 to 13.7 ns at ss_cold against at least 1.7 ns at ff_hot, and t_to_tx reached
50.3 ns at ss_cold. The replicas are now the shortest that keep ff_hot in order
(sense 14 um, TX gate 9.5 um, RX gate 11 um of rhigh on 11.5 um MIMs).

**The burst and after-edge rows are the rail's.** With the steps in order, the
RX port's largest one-period power within 50 ns of either edge is 1.7 to 2.9 dB
over the larger settled level, about the RX-mode leakage 50 ns after the
TX-to-RX edge (1.7 to 2.7 dB over settled), because the diode rail sags 18 to
22% on each edge and the TX shunts stay weak for about 1 us. hot_burst,
vgh_after_edge and leakage_after_edge stay pending on the regulated rail.

**Sequenced figures.** From `make layout`, then `signoff sim signoff/ottis.toml
hot_edges --corner tt,ss_cold,ss_hot,ff_hot -j 2` and `signoff sim
signoff/ottis.toml switching --corner ss_cold,ss_hot -j 2` (10 mismatch samples
each) at 003cca5, on the extracted macro:

| Corner | lv peak, V | hv peak, V | Least order margin, ns | Burst, dB | VGH 50 ns after, % | Leakage 50 ns after, dB | t_to_tx, t_to_rx, ns |
|---|---|---|---|---|---|---|---|
| tt | 1.394 | 2.473 | +2.78 | +2.90 | 20.3 | +2.68 | 26.7, 27.0 |
| ss_cold | 1.296 | 2.679 | +5.66 | +1.70 | 18.4 | +1.70 | 43.2, 44.0 |
| ss_hot | 1.279 | 2.217 | +3.24 | +1.89 | 21.4 | +1.81 | 28.6, 29.5 |
| ff_hot | 1.513 | 2.823 | +0.90 | +2.24 | 22.3 | +1.92 | 18.2, 18.4 |

t_to_rx over the mismatch samples is 43.8 to 45.2 ns at ss_cold and 29.4 to
29.9 ns at ss_hot. The hot_edges deck takes about 70 s of CPU per corner on the
extracted macro (4 min 44 s of user time for the four corners). The tt and ff_hot switching times come from `signoff sim
signoff/ottis.toml switching tx rx --corner tt,ss_cold,ss_hot,ff_hot --samples
0 -j 2` at the same commit.

**Attempts on the rail's edge rows.** Each attempt changed
ip/ottis_vgh.spice (bare copies under build/explore), ran `make layout`, then
`signoff sim signoff/ottis.toml hot_edges --corner tt --samples 0 --out build/NAME`
on the extracted macro; the power-up figures come from `signoff sim
signoff/ottis.toml function --corner ff_hot --samples 0`. The start is 20 um pass
device, 12 um Miller MIM (XCC), 48 um reservoir (XCR). The bleed is an hv NMOS
diode of 0.3/18 um from VGH to VSS, about 3 uA.

| Run | Change from the start | VGH 50 ns after, % | Leakage after, dB | Burst, dB | ff_hot powerup_hv / single_supply_hv / vgh_v, V |
|---|---|---|---|---|---|
| a0 | none | 8.26 | 1.25 | 2.01 | 2.98 (brief) |
| a1 | 40 um pass, bleed | 6.21 | 0.94 | 1.67 | 3.150 / 3.076 / 2.351 |
| f7 | 40 um, XCC 17 um, bleed | not run | | | 3.122 / 3.089 / 2.526 |
| b8 | 80 um, XCC 17 um, bleed | 4.22 | 0.64 | 1.33 | not run |
| bC | b8 with XCR 68 um | 5.11 | 0.75 | 1.17 | not run |
| bD | 80 um, XCC 24 um, bleed | 3.42 | 0.52 | 1.17 | 3.110 / 3.127 / 2.846 |
| bE | 80 um, XCC 34 um, bleed | 3.00 | 0.46 | 1.09 | 3.126 / 3.156 / 2.966 |
| bF | bE with XCR 68 um | 3.91 | 0.57 | 1.04 | not run |
| bG | 120 um, XCC 34 um, bleed | 2.70 | 0.41 | 1.00 | 3.146 / 3.181 / 3.057 |
| bI | bG with a 4 um XMI1P in ottis_ls | 2.70 | 0.41 | 1.01 | not run |
| bH | 120 um, XCC 44 um, bleed | 2.55 | 0.39 | 0.97 | not run |
| bEV | bE with a 20 um MIM from the pass gate to VDDH | 4.76 | 0.71 | 1.42 | 2.991 / 3.003 / 2.860 |
| bEV2 | bE with a 26 um MIM to VDDH | 5.86 | 0.87 | 1.57 | 2.893 / 2.904 / 2.779 |
| bX1 | bH with a 31 um MIM to VDDH | 4.88 | 0.73 | 1.35 | 2.928 / 2.976 / 2.883 |
| bX2 | bX1 with a 40:1 overshoot shunt (XMZ 40 um) | 4.88 | 0.73 | 1.37 | 2.921 / 2.932 / 2.787 |

A wider pass device, a larger XCC and the bleed each speed the recovery: the
gate follows the dip more closely, and the pass device leaves subthreshold
sooner. A larger reservoir made the dip shallower but the recovery slower, so
VGH 50 ns after the edge got worse. The burst peaks 29 to 30 ns after the
TX-to-RX edge, where a second, smaller dip (the RX shifter turning off) meets
the first one's recovery; it tracks the rail there.

Every cut wider than 20 um put the ff_hot power-up over the 3.0 V rating: XCC
makes the pass device a diode while VDDH ramps. A MIM from the pass gate to VDDH
holds the gate up in the ramp but takes back the same share of the dip coupling,
so power-up and the 5% row met together only in bX1. bX1 was not kept:

- At ff_hot the hot-edge deck's operating point sat at VGH 3.51 V (hv peak
  3.72 V). The rail has a second DC state there. An operating point of the
  rail alone without load gave VGH 3.51 V with the pass gate at 3.07 V, 0.92 V
  above MIRROR and 0.56 V below VDDH, so XMXT seems to hold the gate down while
  120 um at that drive sources more than the 10:1 overshoot shunt sinks.
  `vgh_loop` at ff_hot gave no figure (loop gain -0.39 at 0.01 Hz), also with
  either of two nodesets on the pass gate; tt, ss_cold and ss_hot gave 88 to 89
  degrees.
- At ss_hot it gave 7.63% after the edge, 0.85 dB and a 1.25 dB burst.

A 40:1 overshoot shunt (XMZ 40 um, off in regulation) removed the second state:
the same no-load operating point gave VGH 2.16 V with the gate at 3.23 V, and
bX2 is the cut kept. It meets vgh_after_edge and leakage_after_edge at tt, not
at ff_hot or ss_hot (figures under "Rail cut bX2" below), and hot_burst nowhere.
The next step is a power-up guard that does not load the gate in a dip, in
place of XCV. Screening the schematic without a carrier understated the dip
(4.85% against 8.26% at tt), so every figure above is the extracted bench's.

**Rail cut bX2.** From `make layout`, then `signoff sim signoff/ottis.toml
BENCH --corner CORNERS --samples 0` for each bench below, on the extracted macro
(vgh_loop on the rail's schematic):

| Bench | Corner | Figures |
|---|---|---|
| hot_edges | tt | VGH after 4.88%, leakage after +0.73 dB, burst +1.37 dB, hv 2.667 V, lv 1.395 V, order +2.87 ns |
| hot_edges | ff_hot | VGH after 5.79%, leakage after +0.56 dB, burst +1.24 dB, hv 2.790 V, lv 1.514 V, order +1.05 ns |
| hot_edges | ss_hot | VGH after 7.57%, leakage after +0.84 dB, burst +1.25 dB, hv 2.639 V, lv 1.279 V, order +3.34 ns |
| function | ff_hot | powerup_hv 2.921 V, single_supply_hv 2.932 V, powerup_lv 1.386 V, single_supply_lv 1.326 V, vgh_v 2.787 V, modes 2, isolate 1 |
| function | ss_cold | powerup_hv 2.669 V, single_supply_hv 2.612 V, powerup_lv 1.121 V, vgh_v 2.645 V, modes 2, isolate 1 |
| vgh_loop | tt, ss_cold, ss_hot, ff_hot | worst phase margin 88.3, 88.2, 89.9, 89.9 degrees |
| switching | ss_cold | t_to_tx 47.8 ns, t_to_rx 46.6 ns |
| idle | tt | 8.13 uA |

hot_burst stays missed at every corner run, vgh_after_edge at ff_hot and
ss_hot. t_to_tx at ss_cold rose from 44 ns to 47.8 ns; the cause was not run down.

**The overshoot shunt's PMOS took the whole pass-gate voltage at cold.** While
the shunt is idle its branch carries no current, and XMZC and XMZD held XMXT's
drain near 0 V, so XMXT held VDDH less the pass device's |Vgs|, which is
smallest with fast or typical PMOS at cold. At 389c80d, `signoff sim
signoff/ottis.toml power --corner ff_hot --at temp=-40` gave 3.042 V and the
same at tt with `--at temp=-10 --at vddh=3.63` 3.008 V, both in XMXT, against
3.0 V. The four corners pair VDDH 3.63 V with ss at -40 C and ff at 105 C only,
so no row saw it; rows stress_hv_ff_cold and stress_hv_tt_cold now hold those
two crossings. Attempts, screened by the DC operating point of the ottis_vgh
schematic alone at 45 crossings (tt, ss and ff; -40, -20, 0, 27 and 105 C; VDDH
2.97, 3.3 and 3.63 V), a working script that is not kept:

1. A PMOS cascode under XMXT with its gate at VSS: XMXT still 3.019 V at ff,
   -40 C, VDDH 3.63 V. The node between the two has no current, and the
   solver's 10 Gohm shunt on every node pulls it to ground.
2. The same cascode with its gate on FEED, the middle of the sense stack: the
   same 3.019 V, for the same reason.
3. Kept: the cascode on FEED (XMXC) and an NMOS follower on the same gate
   (XMXK, drain on VGH) that holds the node between them at FEED less a
   threshold, 0.51 to 0.62 V at -40 to 0 C, where the cascode is off. XMXT
   falls to 2.53 V at ff, -40 C, VDDH 3.63 V, and the rail's largest figure is
   2.68 V (XMB's |Vgs|, which is VGH, at ss). The pass gate is unchanged, and
   with 0 to 40 uA pushed into VGH the rail sits within 9 mV of the old one at
   five corners, so the overshoot shunt acts as before.

On the extracted macro at 4916bf8 (`make layout`, then `signoff sim
signoff/ottis.toml BENCH --samples 0` for each bench below):

| Bench | Corner | Figures |
|---|---|---|
| power | ff_hot at -40 C; tt at -10 C, VDDH 3.63 V | hv 2.535 V; hv 2.592 V |
| power | tt, ss_cold, ss_hot, ff_hot | hv 2.576, 2.723, 2.630, 2.301 V |
| function | tt, ss_cold, ss_hot, ff_hot | powerup_hv 2.484, 2.607, 2.276, 2.920 V; modes 2 at each |
| hot_edges | tt | burst 1.73 dB (1.71 dB in CI ba203d1), VGH after 4.11%, hv 2.708 V |
| hot_edges | ss_hot | VGH after 6.89% (6.95% in CI ba203d1), burst 1.39 dB, hv 2.662 V |
| reversal benches | tt | bursts 2.01, 1.84, 1.97 and 2.50 dB (2.00, 1.86, 1.96 and 2.41 dB in CI ba203d1); in reversal_to_tx_late the RX arm conducts for 0.05 ns with the TX path open after the 11 ns reversal (0 in CI ba203d1), the same in CI 28871ff; its cause was not run down |
| vgh_loop, idle | every corner, tt | worst phase margin 88.2 deg; 8.12 uA |

make states at 4916bf8 (doc/states.md) runs the macro through power-up and each
control state at 60 crossings of process, supplies and temperature: every hv
peak is at most 2.935 V, in a level shifter, and every lv peak at most 1.518 V.
The drivers grew from 201.2 by 267.1 um to 204.9 by 269.5 um.

With RF, the rating benches also ran at the two cold crossings of the new rows
(`signoff sim signoff/ottis.toml wrong_mode hot_edges antenna function
reversal_to_rx_early reversal_to_rx_late reversal_to_tx_early
reversal_to_tx_late --samples 0`, with `--corner ff_hot --at temp=-40` and with
`--corner tt --at temp=-10 --at vddh=3.63`, at e4c5c29): every rating row
holds at both, the largest peaks being 2.867 V hv (reversal_to_tx_late) and
1.475 V lv at ff_hot's settings at -40 C, and 2.811 V hv (wrong_mode) and
1.370 V lv at tt, -10 C, VDDH 3.63 V. The RX burst rows miss there as at the
corners: hot_burst 2.04 dB and the reversal bursts 2.27 to 2.79 dB at ff_hot's
settings at -40 C, over the 1.73 dB and 2.50 dB of the four corners.

## Layout

**No room for a body tap in the lv isolboxes.** The schematic's isolbox sizes
leave too little room at the device ends for the 1.24 um deep-well enclosure.
Each lv device sits 1.64 um above its box edge, with the tap strip above the
fingers. The schematic sizes stand.

**Missing well-ring contacts.** Each isolated well's ring needs a contact within
6 um of every point (LU.d). Contact pairs now sit at most 9 um apart along the
top and bottom of each ring.

**Capacitor straps too close.** A TopMetal1 notch came within 0.6 um of a MIM
edge, and two neighbouring straps were 1.6 um apart against 1.64 um. TopMetal1
now covers each MIM with 0.65 um to spare, and the straps are 1.8 um.

**Finger wiring coupled across the off stacks.** Metal2 over every finger put
110 fF across each RX device, and isolation at ss_hot fell from 36.6 dB to
30.0 dB. Each finger now goes up to Metal2 only at the end that faces its bus,
which leaves 53 fF and 32.8 dB, with NF unchanged.

**Driver wiring overstressed an lv device.** The first floor plan of ottis_drv
gave 1.26 pF of wiring, with 29 fF between the latch nodes A and B and 4.8 fF
from TN1 to TXB, which took XMTDP2 to 1.61 V at ff_hot. Nets that serve one
block now run on spines beside it and single-channel nets stay short: 0.75 pF,
and an lv peak of 1.49 V.

**The kit's LVS deck left the isolated wells floating.** It extracts each
isolbox with its nBuLay terminal unconnected, because ring contacts under the
diode marker do not count as well taps, and its own comparison reads the
schematic as empty. layout/extract.py joins each well to the net on its ring
contact and matches the layout to the schematic itself. The first version took
the ring contact from a file that the layout script wrote and the finger counts
from the schematic, so a drawing slip in either passed; both now come from the
drawn geometry (see Ground and ports).

**Taps and joined rails in the top cell.** The kit's deck extracts ptap1 and
ntap1 as two-terminal devices, which the schematic does not draw, and the top
cell's first straps took the core's VSS rail together with the VSS bus that it
joins, which put Via3 arrays over the core's own vias (V3.a, M4.c1). The
extraction now takes taps as wires, as signoff's LVS does, and the top cell
finds each rail's width across its label and its length along it.

**Drawing errors passed silently.** Under klayout -zz a SystemExit that carries
text exits with status 0 and prints nothing, so a layout script that stopped
left the previous GDS in place and make layout went on. The layout scripts now
stop through one helper that prints the message and exits with status 1.

**The planted stack width fault stopped reaching the benches.** Once every bench
ran on the extracted macro, a schematic slip no longer changed what was
simulated, and signoff refused the extraction as not matching the faulted
schematic. The fault now rebuilds the layout, and it was changed from a width
slip, which the core's drawing cannot realize at its isolbox size, to a gate
resistor of M_RX2 tied to GTX, which the drawing follows.

## Ground and ports

**No room for a ground pin between TX and ANT.** The ports left the core as 6 um
strips with 6 um gaps, where a ground pin fits only at 2 um width and space and
a run of at most 50 um (TM2.bR). The pins are now placed from the top down with
5 um spaces and a 6 um ground between each pair, and TX jogs down 10 um at the
fan; the core grows from 93.2 um to 113.2 um wide.

**The shunts returned through the drivers' side.** M_SRX and M_STX2 reached VSS
through a 3 um Metal3 strap and the 1 um rail on the left, about 8.1 and 1.5 ohm.
Their VSS buses already run from Metal2 to TopMetal2, so they now run straight
out as the outer ground pins: 0.665 and 0.556 ohm from the source to the pin,
finger metal included.

**The ring search found the buses over the rings.** Probing every layer of the
deck at each ring contact also found the VSS and mid_stx buses that cross the
rings on Metal2 to TopMetal2, three nets for one ring. The search now probes only
the deck's Metal1, where the contacts' pads lie.

**The deck drops a pad that no device uses.** A ring pad that only a label
reaches holds no net in the deck's netlist, so the small test cell's well net
vanished before it could be joined. The test cell now ties its well to the
substrate through an rhigh, as the core does through Rw.

**The match lost its schematic.** Returning the cross reference from the match
function let Python free the schematic's netlist, and KLayout stopped on
"xref->netlist_b () != 0". The match now keeps the netlist beside it.

**A jogged strap read its bounding box.** The TX strap's width was taken as the
narrower side of its bounding box, 16 um once TX jogged, which gave 0.043 ohm
where 0.114 ohm is drawn. The width is now the strap's cross-section through the
port label.

## Whole macro

**M_STX1's body junction is forward-biased at power.** In the power bench its
body-to-TX junction reaches 0.60 V at 12 dBm and 0.73 V at 14 dBm at tt
(0.68 V at 14 dBm, ff_hot). The floating body of the off TX shunt cannot follow
the full negative swing of the TX node. Compression stays at 0.17 dB or less at
12 dBm, so no fix is taken yet. The power bench prints the peak forward bias as
power.junction_forward_v.

**hv stress is set by VGH in the level shifters.** The largest hv figure is
VGH across a level-shifter device: 2.85 V at ss_cold (xlstx.xmd, gate to drain)
and 2.87 V at ff_hot (xlstx.xmi1p) through the switching edges. VGH stays at
2.70 V or less in steady TX mode, and the row vgh_max holds it at 2.9 V.

**rhigh prints vmax warnings while the operating point is found.** The kit's
r3_cmc model warns "voltage is greater than specified by vmax" once for many
rhigh instances, during the first operating-point iterations. xrd_ant, which
holds 0 V at DC, warns as well, so the warnings come from the solver's trial
voltages and not from the circuit. They are left as they are.

**The shunts move several nanoseconds after the series gates.** In the
switching run at tt on the extracted macro (`signoff sim signoff/ottis.toml
switching --corner tt` at 082d10a), on the switch to RX, GTX falls at 0.39 ns
and GRX rises at 7.5 ns, but GSTX reaches 1.0 V only at 11.7 ns, so the TX node
is unshunted for about 4 ns while the RX arm conducts. On the switch to TX, GTX
rises at 9.6 ns and GSTX falls at 11.3 ns. The likely cause is the level
shifters' delay behind the weak 0.15/1.5 um command pull-downs; it was not
isolated. No fix is taken: the power amplifier must be muted before TXEN
falls, and the datasheet says so.

**Power transients above 18 dBm stopped with "timestep too small" at TX.** At
19 dBm at tt the power bench stopped 0.29 ns into its large run, and with the
source ramped over 40 ns it stopped at 39.9 ns, just short of full amplitude,
so the cause is the level and not the start. A 1 ps step, cshunt, a lower gmin
and maxord 2 did not help. Copies of the run with the isolbox replaced by its
capacitance alone, by its p-well to deep n-well diodes alone and by its deep
n-well to substrate diodes alone showed the cause: the first two ran through,
the third stopped at 35.7 ns. The deep n-well of M_TX floats behind its 85
kohm well resistor and follows its body through the p-well junction
capacitance, so at 19 dBm it swings more than its 1.2 V of bias and dips under
the substrate. The kit's isolbox model is made for reverse bias (a
high-injection knee of about 1 nA) and ngspice cannot converge once that
junction conducts; in silicon it would inject into the substrate. The power
and antenna sweeps therefore stop where a deep n-well sits 0.5 V below the
substrate (well_forward_v), and every rating bench prints that figure. A
higher deep n-well bias would move the limit up; the core has no rail above
VDD today.

**The other benches lost their operating point once the blocks were joined.**
With the sensed decode, the regulated rail and the new ground together, rx at
ss_hot and the model's gate-level deck at ff_hot stopped with "Transient op
failed, timestep too small" and "gmin stepping failed" (`signoff sim
signoff/ottis.toml rx tx power switching idle model_small` at the four corners,
7185971). The decode holds loops through the sensed gate lines, and only the
switching, hot-edge and drivers decks guided their operating point. Every deck
that starts the whole macro from an operating point now sets .nodeset on the
four gate lines at the starting mode's rails (rx, tx, power, wrong_mode,
antenna, control, and the model's levels and transistor decks through
model.characterise.mode_nodeset), and each configuration that simulates the
whole macro carries the solver's 10 Gohm shunt. rx at ss_hot and model_small at
ff_hot then ran (1.133 dB and 0.70 dB).

**The solver shunt reads as input current.** The control pin bench measured
20 pA held at tt on the earlier decode without the 10 Gohm shunt, and 0.63 nA
on the sequenced macro with it (make pins at 73d1eec). The shunt on the pin itself draws 0.12 nA at 1.2 V; where the rest
comes from (the shunt on nodes inside the device models, for one) was not
separated. The datasheet gives the figure as an upper bound.

**The copied shunt command no longer reaches the model's TX loss.** In CI
2bf7979 the planted fault stx_command_copy gave model_il_tx no value at any
corner: "levels.sp failed (gmin stepping failed)", and at ff_hot only after
about 11 minutes of ngspice's transient operating point. With the sensed
sequencing the copied command closes an inverting loop (SRXOFF, the TX shunt's
level shifter, GSTX, its sense STXON, back into SRXOFF), so the faulted decode
oscillates and has no operating point. The fault stays in as a listed miss, and
a second drivers' slip, stx_command_swap (the same level shifter with its two
command lines swapped), leaves a stable state with the TX shunts on in TX mode
and fails model_il_tx at every corner (4.0 to 6.0 dB in `signoff sim
signoff/ottis.toml model_small` on a patched copy).

### Reversal, VDD-lost and ordering benches

These benches drive the macro through what a radio may do to it between
settled modes, with the power amplifier on at 12 dBm: a request reversed
before its sequence ends, a runt on a control line, and VDD lost in TX mode.
You run each one as any other bench:

```
signoff sim signoff/ottis.toml BENCH --corner tt --samples 0
```

| Bench | Runs | Own rows |
|---|---|---|
| reversal_to_rx_early, reversal_to_rx_late | one run from settled TX, and a short settled RX run for the reference | reversal_to_rx_lv, _hv, _burst, _mode; reversal_to_rx_late_lv, _hv, _burst, _mode |
| reversal_to_tx_early, reversal_to_tx_late | one run from settled RX, whose start is the reference | reversal_to_tx_lv, _hv, _burst, _mode; reversal_to_tx_late_lv, _hv, _burst, _mode |
| vdd_lost | VDD falls to 0 in 10 ns (fast) and 100 ns (slow) in TX mode, 200 ns run on after | vdd_lost_lv, _hv, _order |
| switching | to_tx and to_rx, 70 ns after each edge, the core's gates saved | order_mismatch, t_to_tx_mismatch, t_to_tx_mismatch_hot |

Each reversal run settles for 40 ns and carries four events, each 35 ns after
the one before ends. Each deck sets its own points and runt, and
benches/reversal.inc holds the text that the four share.

| Bench | Request reversed after its first edge | Runt |
|---|---|---|
| reversal_to_rx_early | 2, 9 and 18 ns | 0.3 ns on TXEN |
| reversal_to_rx_late | 5, 14 and 22 ns | 2 ns on RXEN |
| reversal_to_tx_early | 2, 9 and 14 ns | 0.3 ns on TXEN |
| reversal_to_tx_late | 5, 11 and 19 ns | 2 ns on RXEN |

From TX a TXEN runt asks for isolate with both controls low and an RXEN runt
with both high; from RX it is the other way round. The reversal post prints,
for each event, the RX port's peak one-period power over settled RX mode, the
time for which the RX arm conducts (an RX gate's one-period mean over 10% of
VDD) while M_TX conducts (over 10% of VDD) or a TX shunt is released (under 90%
of VGH), printed as exposed_ns, and how far each gate line sits from its rail
just before the next event.

The LNA-protecting step of an edge is the one that the figure order_lna_ns
holds: TX to RX, M_TX off and both TX shunts on before the RX arm makes; RX to
TX, the RX arm off before M_TX makes or a TX shunt releases. The TX shunts
against M_TX protect only the TX node; the switching post prints them as
order_tx_node_ns and no row holds them.

The rating decks (hot_edges, the four reversal benches, vdd_lost, power, power14, wrong_mode, antenna, function) save
only transistor and isolation-box terminals, the gate lines, VGH and the ports.
Their control section runs benches/save_terminals.py, which reads the run's
own netlist and writes terminals.cir; the deck sources it and saves
$terminals. Sourcing a file loads it as a circuit, so the file drops that
circuit with remcirc at once. A missing list stops ngspice, and each post fails
if the raw file holds a vector beyond the list.

Results on the decode before the reversal-safe waits (the two reversal benches of that commit, 60 ns settle and 60 ns after each event), extracted macro, commit 74bbea8:

| Row | Corner | Figure | Limit |
|---|---|---|---|
| reversal_to_rx_lv | ff_hot | 1.53 V | at most 1.6 V |
| reversal_to_rx_hv | ss_hot | 3.03 V, missed | at most 3.0 V |
| reversal_to_rx_burst | tt | 13.4 dB, missed (ff_hot 9.5 dB) | at most 1 dB |
| reversal_to_rx_mode | ss_hot | 0.024 V | at most 0.1 V |
| reversal_to_tx_lv | ff_hot | 1.52 V | at most 1.6 V |
| reversal_to_tx_hv | ss_hot | 3.02 V, missed (tt 3.02 V, ss_cold 3.01 V) | at most 3.0 V |
| reversal_to_tx_burst | ff_hot | 6.7 dB, missed (tt 6.6 dB, ss_hot 4.8 dB) | at most 1 dB |
| reversal_to_tx_mode | ss_hot | 0.006 V | at most 0.1 V |
| vdd_lost_lv, _hv, _order | every corner | not measured: ngspice stops, see below | 1.6 V, 3.0 V, at least 0 ns |
| order_mismatch | ff_hot, 10 samples | 0.61 to 1.23 ns, 6 under 1 ns, missed (1.07 ns nominal) | at least 1 ns |
| t_to_tx_mismatch | ss_cold, 10 samples | 47.4 to 49.4 ns | at most 50 ns |
| t_to_tx_mismatch_hot | ss_hot, 10 samples | 32.1 to 33.0 ns | at most 50 ns |

The reversal and VDD-lost figures come from `signoff sim signoff/ottis.toml
BENCH --corner tt --samples 0` and `... --corner ss_cold,ss_hot,ff_hot
--samples 0`, the switching rows from `signoff sim signoff/ottis.toml switching
--samples 10 -j 2`. The switching post prints order_lna_ns nominal at every
corner: 3.02 ns at tt, 7.73 ns at ss_cold, 3.43 ns at ss_hot and 1.07 ns at
ff_hot; order_tx_node_ns is 0.15 to 1.01 ns in the ff_hot samples.

CPU time of one run at tt, on one core in one sitting (user time of `signoff
sim`, post included):

| Bench | Before (01fc73b) | Now (74bbea8) |
|---|---|---|
| switching | 61.3 s, 250 ns window | 31.2 s, 100 ns window |
| hot_edges | 120.6 s, every node saved | 103.0 s, terminals saved |
| reversal_to_rx | | 173.8 s |
| reversal_to_tx | | 192.3 s |
| vdd_lost | | 61.4 s, stopped by ngspice |

**A reversed request lets M_TX make while the RX arm conducts.** In
reversal_to_rx at tt, the request to RX reversed 28 ns after TXEN fell, just as
the RX arm had made, let M_TX's gate rise 0.5 ns later while both RX gates
were still at 1.0 V, and M_SRX's gate went on falling for 6 ns more: the RX arm
conducted 3.6 ns with the TX path open and the RX port peaked at +0.1 dBm, 13.4
dB over settled RX mode. The request to TX reversed 20 or 28 ns after its edge
does the same the other way (exposed 3.4 and 8.9 ns, 6.6 dB at tt). At ss_cold
the 28 ns point still falls before the RX arm makes, so reversal_to_rx shows no
exposure there; reversal_to_tx shows it at every corner, at ss_cold for 4.1 ns
with a burst of 0.64 dB, under the row's 1 dB, so the printed exposed_ns is the
stricter figure. No fix is taken here: the decode is being redesigned, and
these rows are its check. The reversal-safe decode under Drivers is the fix.

**A level shifter's forced-on device passes the hv rating after an early
reversal.** XMX2 of xlstx (reversal_to_rx) and of xlsrx (reversal_to_tx)
reaches 3.00 to 3.03 V drain to source at tt, ss_cold and ss_hot; hot_edges,
with the same carrier through complete edges, stays at 2.92 V or less. In the
three runs looked at, the peak came 0.8 to 1.4 ns after the edge that reversed
a request 5 or 9 ns old. On the faster decode the same device reached 3.07 to 3.10 V; the capacitor XCPX under Drivers is the fix.

**VDD lost: ngspice stops once the TX node opens.** In both vdd_lost runs, at
every corner, M_TX's gate falls under 0.52 V (6.4 to 9.0 ns after VDD starts
to fall in 10 ns, 43 to 52 ns in 100 ns) while both TX shunt gates stay at
0 V, and the TX node's peak rises from about 1.27 V to 1.65 to 1.81 V. The run
then stops with "timestep too small" at TX (12 to 29 ns after the fall starts
in the fast run, 58 to 85 ns in the slow one) with M_STX1's body junction
forward-biased by 0.69 to 0.75 V and M_TX's deep n-well 0.15 to 0.34 V under
the substrate, as at 19 dBm in the power bench. A check that cannot run
fails, so the three vdd_lost rows fail on the present decode. On a scratch
copy of the deck with 0 dBm on TX (`signoff sim signoff/ottis.toml vdd_lost
--corner tt --samples 0`) the runs go through: M_TX opens 9.0 and 58.9 ns after
the fall starts; in the slow run the TX shunt gates reach 90% of VGH 261 ns
after the fall starts, 202 ns after M_TX opens (shunts_margin_ns -202 ns), and
in the fast run they are not there by the run's end, 209 ns after the fall.
The figures come from the partial runs above and that copy, not from the
bench's rows.

**Ordering margin under mismatch at ff_hot.** The LNA-protecting step has 1.07
ns at ff_hot nominal and 0.61 to 1.23 ns in the 10 samples, so order_mismatch
misses. The TX to RX edge sets it: M_TX's gate under 10% of VDD against the RX
arm's first rise.

**The switching window.** Each switching run ended 100 ns after its edge
instead of 250 ns, and now 70 ns, 35 ns after a settle of 35 ns. At tt and ss_cold the times, the isolation 50 ns after the
edge are the same with both windows (t_to_tx 29.872 and 47.785 ns, t_to_rx
28.868 and 46.552 ns), the final levels agree within 0.0002 dB, and the
ss_cold samples give t_to_tx 47.4 to 49.4 ns as before.

**The copied shunt command now fails at once.** The model's decks turn
ngspice's transient operating point off (`optran 1 1 1 0 0 0` in the
.spiceinit that model/characterise.py writes, commit c615124), so the faulted
gate-level deck stops after Newton, gmin and source stepping, each limited by
iteration counts. `signoff sim signoff/ottis.toml model_small --corner ff_hot
--samples 0` on a patched copy took 357.5 CPU s and 10 min 9 s before (the deck
ran into the runner's 600 s time-out, on cores shared with other runs) and
15.6 CPU s and 25 s after ("levels.sp failed (gmin stepping failed)"); tt,
ss_cold and ss_hot fail the same way, 29.3 CPU s for the three. Unfaulted,
every deck of model and model_small at tt and ff_hot and of model_small at
ss_cold and ss_hot converged in gmin stepping (at 857b8e8), so their figures
do not move.

### Operating point without guides

Every deck that starts the whole macro from its operating point carries two
aids today: rshunt=1e10 in signoff/ottis.toml and a .nodeset on the four gate
lines. On the extracted macro at dfa9720 (after `make layout`), each mode
(TX, RX, isolate with both controls low and with both high) was solved at the
four corners with each aid, both and neither, with ngspice's limits given as
counts (itl1 100, dynamic gmin and source stepping, a 1 us transient operating
point at 10 ns steps). The stage that found each point (gmin: dynamic gmin
stepping; source: source stepping; transient: the transient operating point;
fails: every stage failed):

| Aids | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| .nodeset and rshunt (today) | gmin, all modes | gmin; isolate 11 fails | gmin, all modes | gmin, all modes |
| .nodeset alone | gmin, all modes | fails, all modes | gmin, all modes | gmin, all modes |
| rshunt alone | gmin, all modes | TX transient (VGH 3.146 V); RX gmin; isolate source | TX, RX, isolate 11 transient (VGH 2.90 V); isolate 00 source | gmin, all modes |
| neither | TX, isolate 11 gmin; RX, isolate 00 fail | TX, RX, isolate 11 fail; isolate 00 transient | gmin; RX source | gmin, all modes |
| neither, noopiter | gmin, all modes | transient, all modes (VGH 2.62 V) | gmin, all modes | gmin, all modes |
| .nodeset, noopiter | gmin, all modes | transient, all modes (VGH 2.62 V) | gmin, all modes | gmin, all modes |
| rshunt, noopiter | gmin, all modes | gmin, all modes | gmin, all modes | gmin, all modes |

The settled VGH from gmin stepping is 2.485 V at tt, 2.664 V at ss_cold, 2.474 V
at ss_hot and 2.156 V at ff_hot.

**The first Newton iteration returns NaN and spoils every later stage.** In
each run that failed outright, ngspice's plain Newton iteration from zero put
NaN on every node after its first iteration (itl1=1 shows it), and dynamic gmin
stepping, true gmin stepping, source stepping and the transient operating
point then all failed from that state. The same decks with the first iteration
skipped (`noopiter`) never fail this way. The .nodeset and rshunt only
steer the first iteration away from the NaN, which is why each of them helped
some corners and not others. Give noopiter as an option: with it only in an
`optran` command, the operating point after a `reset` (power at ss_hot) failed
in gmin and source stepping, and with `.option noopiter` it converged.

**At -40 C gmin stepping needs rshunt.** With the first iteration skipped and
no rshunt, gmin and source stepping fail in every mode at ss_cold, with or
without the .nodeset, and only the transient operating point finds a state.
That state is not settled: VGH is 2.62 V there against 2.664 V. rshunt=1e10
gives every node 0.1 nS, and with it gmin stepping converges at every corner
and mode without guides. So rshunt stays; the .nodeset lines can go.

**Each mode has one operating point.** Guided by .nodeset to each wrong mode,
every mode at every corner lands on its commanded mode (48 of 48 with rshunt
and noopiter, all in gmin stepping). Held in each wrong mode by .ic on the gate
lines, both level shifters' latch nodes, both shunt senses and the series
replicas, and released into a 300 ns transient, every mode reaches its
commanded gate lines at every corner (32 of 32 runs). The forced start loads
VGH heavily, so 300 ns after release VGH still reads 2.80 to 2.90 V at tt,
3.10 to 3.25 V at ss_cold and 2.78 to 2.88 V at ss_hot (2.33 V at ff_hot): the
slow rail of the next note, over the 3.0 V hv rating at ss_cold, from a start
that no bench makes.

**VGH has one operating point, and a start from zero leaves it high for
microseconds.** The ottis_vgh schematic with its loop broken at SENSE crosses
VGH = SENSE once at each corner (2.486, 2.665, 2.478 and 2.168 V at tt,
ss_cold, ss_hot and ff_hot). On the extracted macro at ss_hot, a .nodeset on
VGH at 0.5 to 2.95 V lands on 2.473 to 2.475 V in every mode. A transient from
a rail that was held low is slow instead: with the pass device driven fully on,
its gate slews up at the mirror's current, and VGH held at 2.0 V through the
operating point reads 2.969 V for 5 us after release and 2.750 V at 9.9 us
(ss_hot, TX). A deck whose operating point falls to ngspice's transient
operating point starts the same way, with VDDH stepped on, and so reads VGH
2.90 V at ss_hot and 3.146 V at ss_cold after 1 us. That is what a reading of
2.87 V at ss_hot is: a transient-op start, not a second state. It comes down by
about 40 mV/us, under 1 mV in 20 ns, so the switching post's 2 mV drift check
would pass it. No deck of CI reached the transient operating point in these
runs: all 33 switching runs at ff_hot, ss_cold and ss_hot (nominal and 10
samples each) converged in gmin stepping with today's aids.

**The decks keep rshunt and drop .nodeset.** signoff/ottis.toml keeps rshunt,
adds noopiter, and turns the transient operating point off, so that a deck with
no DC solution fails at once instead of starting on a high rail:

```
options = "method=gear reltol=1e-4 rshunt=1e10 noopiter"
init = ["set num_threads=1", "optran 0 1 1 0 0 0"]
```

The .nodeset lines of benches/switching.sp, hot_edges.sp, reversal.inc, rx.inc,
tx.sp, power.inc, wrong_mode.sp, antenna.sp, control.sp and vdd_lost.sp are
gone. With these changes on run-folder copies:

| Check | Corners | Result |
|---|---|---|
| every operating point of rx, tx, power, power14, switching, hot_edges, wrong_mode, antenna, idle, function, reversal_to_rx, reversal_to_tx, vdd_lost and control (each analysis made an op) | all four | 128 of 128 in gmin stepping, each instance in its commanded mode; idle and function start with the supplies off |
| both operating points of the 30 switching mismatch samples and the 3 nominal runs of the runs below | ff_hot, ss_cold, ss_hot | 66 of 66 in gmin stepping, VGH as with the .nodeset |
| the whole switching bench, post included | all four | t_to_tx, t_to_rx and order_lna_ns within 1 ps of today's decks, final levels within 0.0001 dB |

Not run with the changes: the model decks (model/characterise.py keeps its own
mode_nodeset and optran), the drivers bench of ottis_drv_layout, vgh_loop
(whose .nodeset picks the powered state of the rail alone with an ideal load),
the sweeps and crossings configurations, and the full transients of every
bench but switching.

**The top cell's own configuration lost its operating point.** CI ba203d1
exited 1: signoff/ottis_layout.toml's top_il_tx found no operating point at
ss_cold ("Transient op failed"), since the tx deck no longer carries its
.nodeset and that configuration kept the old solver options. It, sweeps.toml
and crossings.toml now take noopiter and the transient operating point off as
signoff/ottis.toml does; `signoff sim signoff/ottis_layout.toml tx` then meets
top_il_tx at every corner (0.717 dB worst, ss_hot).

### Switching mismatch on the present decode

The switching bench's 10 mismatch samples at ff_hot, ss_cold and ss_hot at
dfa9720, `signoff sim signoff/ottis.toml switching --corner CORNER --samples 10 -j 2`:

| Corner | t_to_tx | t_to_rx | order_lna_ns | order_tx_node_ns | Rows |
|---|---|---|---|---|---|
| ff_hot, nominal | 14.21 ns | 15.87 ns | 1.70 ns | -0.66 ns | |
| ff_hot, 10 samples | 13.61 to 14.90 ns | 15.54 to 16.65 ns | 1.30 to 1.86 ns | -1.40 to -0.53 ns | order_mismatch met |
| ss_cold, nominal | 17.10 ns | 22.15 ns | 2.49 ns | -2.44 ns | |
| ss_cold, 10 samples | 16.96 to 17.55 ns | 21.91 to 23.01 ns | 1.62 to 2.78 ns | -3.69 to -2.34 ns | t_to_tx_mismatch, t_to_rx_mismatch met |
| ss_hot, nominal | 18.60 ns | 21.89 ns | 2.65 ns | 1.14 ns | |
| ss_hot, 10 samples | 18.42 to 19.03 ns | 21.51 to 22.37 ns | 2.28 to 2.80 ns | 0.65 to 1.04 ns | t_to_tx_mismatch_hot, t_to_rx_mismatch_hot met |

Every sample meets the 25 ns target for both times; the worst is t_to_rx
23.01 ns (ss_cold, sample 6). No sample has an LNA margin under 1 ns. At ff_hot
the TX to RX edge sets it (M_TX's gate under 10% of VDD against the first RX
gate's rise), at ss_cold the RX to TX edge (M_SRX's gate on against M_TX's
make), and at ss_hot the TX to RX edge again. The TX-node steps overlap by
design at ff_hot and ss_cold; no row holds them.

## Model

**The model's characterisation refused a drivers' slip that it must show.** Its
operating-point step first failed whenever a gate line was off its commanded
rail. That hid from the model a copied level-shifter command, which puts GSTX
at VGH in TX mode. The step now fails only on a line between rails (a
metastable shifter), and records a line on the wrong rail, so the model sees
the TX shunts on and its TX loss reads 4.9 dB at tt.

**Three slips in the first characterisation script.** A channel terminal on
VSS was merged into ground, so the on-resistance of stx2 and srx came out
empty; the device line now keeps its own source node. A resistor with VSS as
an end and as its bulk was shorted when copied; its terminals are now renamed
by position. `set appendwrite=false` still turns appending on in ngspice;
`unset appendwrite` is used.

**The 16 dBm transistor run at ss_hot stopped on its own mode check.** The
check held every gate line within 50 mV of its TX rail on the mean over each
power run, and at 16 dBm at ss_hot the mean of GRX sat 67 mV above 0 V. The
off RX series arm conducts on the negative peaks at that power and pumps its
gate line through the rhigh gate resistor; this is part of the compression
being measured, not a lost mode. The 50 mV check now applies to the -10 dBm
reference run, and each power run records its largest gate-line shift in
transistors.json and fails only when a gate line sits nearer another rail than
its own.

## Build

**A planted fault's layout build failed at random.** In a CI run, the rebuild
of tests/faults/rx2_gate_line.patch stopped in layout/drivers.py with "PCell
ptap1 of SG13_dev could not be made", and the kit's traceback named a module
file that exists. The kit's PCell library writes each preprocessed module to
the temporary folder under a fixed name, loads it and deletes it, and
signoff rebuilds the two planted faults of signoff/ottis.toml at once, so one
build deleted the other's file. make layout now gives the layout scripts and
the extraction a temporary folder of their own, build/tmp.

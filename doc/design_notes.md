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

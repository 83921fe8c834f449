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

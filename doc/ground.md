# Common ground inductance

The macro's VSS reaches the bench ground through an inductance `lground` in
benches/tx.sp, which every port source, supply and control source returns to.
It stands for the integrator's ground: bond wires, bumps or vias under the
ground pins. The figures are from the extracted top cell in TX mode at 2.4 GHz;
a negative change in isolation is isolation lost.

| Corner | Ground inductance | il_tx | Change | iso_tx_rx | Change |
|---|---|---|---|---|---|
| tt | 0.0 nH | 0.492 dB | +0.000 dB | 35.031 dB | +0.000 dB |
| tt | 0.1 nH | 0.494 dB | +0.002 dB | 34.513 dB | -0.518 dB |
| tt | 0.3 nH | 0.498 dB | +0.006 dB | 32.736 dB | -2.295 dB |
| ss_hot | 0.0 nH | 0.687 dB | +0.000 dB | 32.652 dB | +0.000 dB |
| ss_hot | 0.1 nH | 0.689 dB | +0.002 dB | 32.278 dB | -0.374 dB |
| ss_hot | 0.3 nH | 0.695 dB | +0.008 dB | 31.146 dB | -1.506 dB |

Run: `make ground (signoff sim signoff/ottis.toml tx --corner tt,ss_hot --samples 0 --at lground=0,1e-10,3e-10 --out build/ground -j 2)` at 8aa98c3, written by doc/ground.py.

* OTTIS receive path: S-parameters and noise figure
.include $ROOT/benches/rx.inc

.control
set num_threads=1

* check the gates at the operating point
op
write op.raw

sp lin 60 0.1e9 6e9
write sp.raw

* keep per-element contributions for the setup check
noise v(noise_rx) vsource lin 60 0.1e9 6e9 1
setplot noise1
write noise.raw
.endc
.end

OTTIS design review
===================

The plan was reviewed before design work began, by reviewers who had no part in
it. They worked concrete cases through the plan on paper, by calculation from
the kit's model cards and process specification, without simulation. This table keeps each fault that they
could show, the fix that the design carries, and the test or run that covers it.
"Exists" says whether that test or run is in the project now.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - TX mode at 12 dBm (ff_hot, tt). A deep n-well tied straight to VDD holds
       each body near AC ground through the well junction, so the off RX stack
       splits about 0.90 V against 0.36 V, M_RX1 conducts at the peaks and its
       ANT-side junction is forward-biased by about 0.8 V.
     - blocker
     - The kit's isolbox is in the core netlist and every deep n-well is tied to
       VDD through its own rhigh of 85 kohm, so the well floats at 2.4 GHz.
       Balance capacitors across the ANT-side and TX-side devices of the off
       stacks even the split.
     - power bench (stack_share, peak terminal voltages); rows comp_12dbm,
       comp_14dbm
     - yes
   * - 2
     - Every corner with a shunt on. hv devices at L = 0.45 um have no gate
       rating, and a VGH of 3.15 to 3.2 V at ff, 105 C, VDDH 3.63 V exceeds the
       3.0 V of the kit's model cards.
     - major
     - Every sg13_hv NMOS at L of 0.6 um or more and every sg13_hv PMOS at
       0.5 um or more. ottis_vgh drops VGH below VDDH by a diode-connected hv
       PMOS, so VGH stays at or below 2.9 V.
     - rows stress_lv and stress_hv; tests/test_device_lengths.py fails on a
       short hv device in ip/; VGH printed by the function bench
     - yes
   * - 3
     - ss, -40 C, VDD 1.08 V with VDDH 3.63 V. VGH is near its top, so the
       cross-coupled PMOS of a level shifter has about twice the current that
       the input NMOS must overpower, and mismatch eats the rest of the margin.
     - major
     - The ss_cold corner runs at this crossing. ottis_ls is sized there with
       twice the needed pull-down current, and an input-gated series PMOS
       weakens the pull-up being fought.
     - switching and function benches at ss_cold; row t_to_rx_mismatch (ten
       fixed-seed samples)
     - yes
   * - 4
     - Mode changes. A fixed 1 ns break-before-make does not order the devices:
       TX to RX at ss_cold leaves the TX node unshunted for about 3.5 ns, and
       when VDD is lost in TX mode both level-shifter inputs fall low and the
       latches keep the shunts off while the PA drives.
     - major
     - Every mode change passes through isolate. The make edges wait on an
       rhigh and MIM delay that tracks the gate RC. Each level shifter comes up,
       and falls back, with its shunt on whenever both inputs are low.
     - switching bench at every corner (peak terminal voltages through both
       edges, rx_peak_v); function bench removes VDD in TX mode
     - yes
   * - 5
     - NF at ss_hot. The usual shortcuts misread a 1.0 dB path: the noisy 50 ohm
       load gives 4.0 dB, a source at the corner temperature 1.00 or 2.15 dB.
       The true figure is 1.26 dB.
     - major
     - The RX load is noiseless, the ANT source resistor is at 290 K, every other
       element is at the corner temperature, and NF = 10 log10(inoise^2 /
       (4 k 290 K 50 ohm)).
     - tests/test_noise_figure.py: a matched 1 dB pad reads 1.00 dB at 16.85 C and
       1.26 dB at 105 C, and the measurement fails with the load's noise on or
       the noise output missing
     - yes
   * - 6
     - CI time. Faults rerun their rows at every corner and the extracted netlist
       runs about 2.6 times slower, which gives about 45 minutes on 8 cores.
     - major
     - power and power14 are separate decks, the power bench holds the bias for
       5 time constants from the operating point, the mismatch row runs one
       switching deck at one corner, and circuit faults aim at the rx and tx rows.
     - CPU time of each bench, recorded in doc/first_run.md from the first full run
     - yes
   * - 7
     - Switching and settling at ss_cold. rhigh at wcs and -40 C is 1.45 times
       typical, so the RX gate RC reaches 6.2 ns, the RX mid node 27 ns and the
       bodies 13 ns.
     - minor
     - Gate, body and bias resistors as budgeted. Each bench's settling window
       is 5 time constants at its corner.
     - switching bench at ss_cold; comp12_db after 5 and after 10 time
       constants
     - partly: the 5-against-10 time constant comparison is not built yet
   * - 8
     - Isolation. M_SRX at 50/0.45 um is 26 to 50 ohm, and the worst corner is
       ss_hot, where VGH is lowest.
     - minor
     - M_SRX is 100/0.6 um.
     - tx bench at ss_hot
     - yes
   * - 9
     - Corners against rows. Loading through the rhigh resistors is worst at bcs
       and 105 C, the highest VGH comes at ff with rhigh at wcs when rhigh sets
       the bleed, fast and hot at low supply was not run, and a mismatch row on
       compression cannot fail.
     - minor
     - ss_hot uses rhigh at bcs. The bleed of ottis_vgh is a long hv NMOS with
       no resistor. The crossings run once outside CI. The mismatch row is on
       the level shifters. The power bench prints stack_share.
     - crossing runs in doc/design_notes.md; stack_share at ff_hot
     - partly: the crossing runs are not done yet
   * - 10
     - A reverse gate bias for the off RX arm behind 10 pF blocks settles through
       50 kohm in about 500 ns, ten times the switching limit.
     - rejected
     - Not taken. It stays a fallback if comp_12dbm misses at ff_hot.
     - comp_12dbm at ff_hot
     - yes

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 26 6

   * - #
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - 1
     - Extraction with capacitance only leaves out the metal, contact and via
       resistance of the RF path. At ss_hot about 3.5 ohm of it is enough to
       take NF from 1.26 dB past 1.6 dB, and the extracted benches would not
       see it.
     - The extracted netlist of the RF path gets the series resistance of its
       fingers, contacts, via stacks and metal, computed from the drawn
       geometry at each corner.
     - rx, tx and power benches on the extracted core
     - no: the layout is not drawn yet (signoff/pending)
   * - 2
     - Only the two leaf layouts get DRC, LVS and extraction. A top cell that
       swaps gstx and gsrx, or misses a strap, passes every bench because the
       benches join the leaves through the correct schematic.
     - DRC and LVS on the top cell ottis as well, and its extracted netlist,
       joining wires included, in the whole-macro benches.
     - signoff drc and lvs on ottis
     - no: the layout is not drawn yet (signoff/pending)
   * - 3
     - A level shifter that never flips passes the switching rows, because the
       time is taken to within 0.5 dB of the run's own final value. A stuck
       M_SRX leaves the RX envelope about 6 dB low and still settles in 25 ns.
     - The switching bench compares each final envelope with the through-path
       level of the same mode reached from power-up, and checks that both
       shunt gates reach their commanded rails after each edge.
     - switching bench: final_error_db and shunt_gate_error_v, rows
       switching_final and switching_gates of signoff/ottis.toml
     - yes
   * - 4
     - 12 dBm left on TX in RX mode overstresses the on TX shunts at ff_hot
       (about 3.17 V across a gate) and leaks through the off M_TX, so t_to_rx
       would time transmitter leakage.
     - The port table allows power on TX only in settled TX mode. The
       switching bench mutes TX while it times t_to_rx and times t_to_tx with
       a small carrier; its 12 dBm part mutes the PA from the TX-to-RX edge.
     - switching bench
     - yes

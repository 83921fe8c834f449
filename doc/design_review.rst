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
     - CPU time of each bench, recorded in doc/first_run.md (schematic) and
       doc/extracted_run.md (extracted macro)
     - yes
   * - 7
     - Switching and settling at ss_cold. rhigh at wcs and -40 C is 1.45 times
       typical, so the RX gate RC reaches 6.2 ns, the RX mid node 27 ns and the
       bodies 13 ns.
     - minor
     - Gate, body and bias resistors as budgeted. Each bench's settling window
       is 5 time constants at its corner.
     - switching bench at ss_cold; comp12_db after 5 and after 10 time
       constants and the 1% settling of the mid node, bodies and wells at
       ss_cold, from `make settling`, recorded in doc/crossings.md
     - yes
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
     - crossing runs from `make crossings`, recorded in doc/crossings.md;
       stack_share at ff_hot
     - yes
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
     - make layout prints the resistance of each RF terminal; rx, tx and power
       benches on the extracted macro (doc/extracted_run.md)
     - yes
   * - 2
     - Only the two leaf layouts get DRC, LVS and extraction. A top cell that
       swaps gstx and gsrx, or misses a strap, passes every bench because the
       benches join the leaves through the correct schematic.
     - DRC and LVS on the top cell ottis as well, and its extracted netlist,
       joining wires included, in the whole-macro benches.
     - signoff drc on ottis (signoff/ottis_layout.toml); the layout-against-
       schematic match of make layout, which stands in for signoff's LVS
       (signoff/pending), and the planted fault tests/faults/top_gate_swap.patch
     - yes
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

Review of the first circuit, and of the layout and model plan
--------------------------------------------------------------

The first circuit was read netlist by netlist and its switching, function and
idle waveforms at tt were read. The layout and model plan was then worked
through with short ngspice runs on copies. Cases 15 to 17 bear on the model.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 11
     - VGH is a microamp rail. At tt it sags from 2.36 V to 1.98 V when the TX
       shunt gates switch on and needs about 1 us to recover, and the switching
       bench made its first edge where VGH was 88% of settled, so isolation
       just after a switch to TX was not measured.
     - major
     - The switching runs start from the operating point and stop if VGH
       drifts before the edge. The isolation 50 ns after the RX-to-TX edge is
       held within 3 dB of the settled isolation of the same deck. The
       diode-connected rail meets it (0.5 dB at most on the schematic), so no
       active rail was built.
     - switching bench, row iso_after_tx_edge, every corner; -0.85 dB at
       worst on the extracted macro (doc/extracted_run.md)
     - yes
   * - 12
     - The review table said the reviewers worked cases "by hand", and the
       README rested a limit on "a hand estimate".
     - minor
     - Both now say what was done: cases worked through the plan on paper, and
       an estimate from the on-resistance and the source voltage.
     - reading of this page and the README
     - yes
   * - 13
     - A fresh machine needed three commands (pip install, make typical, make
       test).
     - minor
     - make typical and make test install the packages of requirements.txt
       first.
     - .ci/run in a fresh clone with an empty HOME
     - yes
   * - 14
     - signoff refuses to extract a cell that holds an isolbox, so no bench
       could run on an extracted core or top cell, and about 6 ohm of RF path
       resistance would take NF past 1.6 dB at ss_hot.
     - blocker
     - layout/extract.py builds the own extracted netlists of ottis_core and
       ottis: devices from the kit's KLayout LVS deck with fingers merged, the
       isolated wells from the layout script, wiring capacitance from Magic,
       and the RF path's series resistance from the drawn geometry at the
       device terminals.
     - pex of signoff/ottis_core_layout.toml and signoff/ottis_layout.toml;
       every bench of signoff/ottis.toml on the extracted top cell
     - yes
   * - 15
     - A netlist with one device per finger runs transients 4.3 times slower,
       which with the model bench's 12, 14 and 16 dBm points would take CI
       to about 36 minutes before DRC, LVS and faults.
     - major
     - The own extracted netlist writes each device once with its fingers
       merged. CI runs the model bench's transistor points at 12 dBm at every
       corner and at 16 dBm at ff_hot only; the 14 and 16 dBm points at every
       corner run outside CI in make model_curve.
     - CPU time per bench on the extracted macro, doc/extracted_run.md and
       doc/model_run.md (CI run of commit 35ce94d: 695 s of wall time in all)
     - yes
   * - 16
     - Compression at 12 dBm is 0.02 to 0.17 dB, so a model that predicts none
       meets model_agreement everywhere.
     - major
     - An own row holds model against transistors at 16 dBm at ff_hot.
     - model bench at ff_hot, row model_agreement_16 of signoff/ottis.toml
       (CI run of commit 35ce94d); every corner at 16 dBm in make model_curve
       (doc/model_run.md)
     - yes
   * - 17
     - A fault aimed at model_agreement cannot fail, since the model takes its
       tables from the same faulted circuit.
     - major
     - A short model bench prints the model's small-signal figures, and the
       second circuit fault aims at an own row there.
     - tests/faults/stx_command_copy.patch against row model_il_tx, in the
       fault stage of signoff run (CI run of commit 35ce94d); with the
       sequenced decode it gives no value and is a listed miss, and
       tests/faults/stx_command_swap.patch stands beside it
     - yes

Review of the drawn macro, and of the ratings and diversity plan
----------------------------------------------------------------

The drawn macro was read as a designer would and run on its extracted top cell
in states that no row held: a 3:1 antenna at eight phases, the power amplifier
on through both edges and in the wrong mode, and 16 to 20 dBm, at tt, ff_hot
and ss_cold. The plan for the ratings, the ground and the diversity throw was
then worked through with short ngspice runs on copies. "Exists" says whether
the test or run is in the project now; CI 627bedb is the CI run of the
project's commit 627bedb.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 18
     - The shunts return to VSS through a 3 um Metal3 strap and the 1 um rail
       (about 8.1 ohm for M_SRX, 1.5 ohm for the TX stack), the extraction puts
       no resistance on VSS, and the ports leave on the right while VSS is
       reached only on the left.
     - major
     - ANT, TX and RX leave the core's right edge on TopMetal2, each between
       two VSS ground pins, and the shunts return to those pins on TopMetal2
       buses and via stacks (0.67 ohm for M_SRX, 0.56 ohm for M_STX2). The
       extraction writes each shunt's return as resistors, with the kit's
       temperature coefficient of its parasitic resistors.
     - tx and rx on the extracted top cell at every corner (CI 627bedb); make
       ground, doc/ground.md
     - yes
   * - 19
     - The extraction takes finger counts from the schematic and each well's
       ring from a file of the layout script, so a drawing slip in either
       passes.
     - major
     - Gates are counted from the GDS and each isolated well's ring is found
       from the NWell over its nBuLay.
     - tests/test_extract.py: a cell with one finger missing and one with its
       ring off the well each fail the match
     - yes
   * - 20
     - Hot TX to RX edge: M_TX opens before the TX shunts are on, the TX node
       peaks at 1.8 to 2.0 V, and the RX arm makes before the TX shunts.
     - blocker
     - Sensed sequencing in ottis_ctrl and ottis_sense: the TX shunts are on
       before M_TX opens, the RX arm makes only after M_TX is off, and the
       reverse on the edge to TX.
     - hot_edges at every corner: rows hot_stress_lv, hot_stress_hv,
       hot_order and hot_burst (CI 627bedb); tests/faults/tx_make_without_rx_shunt.patch
     - yes
   * - 21
     - Open-loop rhigh and MIM make delays cannot order the edges at every
       corner.
     - blocker
     - Each step waits on the sensed shunt gate line (ottis_sense, shifted
       down to VDD) or on a copy of the series gate's RC.
     - hot_order at every corner; t_to_rx_mismatch and t_to_rx_mismatch_hot,
       10 samples at ss_cold and ss_hot (CI 627bedb)
     - yes
   * - 22
     - With 12 dBm on TX in RX mode or isolate, the on TX shunts reach 2.98 V
       and 3.004 V gate to source at ff_hot.
     - major
     - VGH is regulated by ottis_vgh instead of following VDDH less one drop.
     - wrong_mode at every corner, rows wrong_mode_lv and wrong_mode_hv
       (CI 627bedb)
     - yes
   * - 23
     - A regulator adds devices that can exceed 3.0 V at power-up, and its
       loop must be shown stable.
     - major
     - hv PMOS pass device with its gate clamped within 2.7 V of VDDH; a
       reference drawn from VDDH alone; loop gain and phase margin shown.
     - function: rows powerup_hv, powerup_lv, single_supply_hv,
       single_supply_lv; vgh_loop: row vgh_phase_margin (CI 627bedb)
     - yes
   * - 24
     - A row on receive loss after the edge cannot fail; the VGH sag moves the
       RX-mode leakage instead.
     - major
     - Two rows: VGH within 5% of settled 50 ns after each edge, and that
       leakage within 1 dB of settled. Both failed on the diode rail
       (doc/design_notes.md, hot-edge record).
     - hot_edges at every corner: rows vgh_after_edge and leakage_after_edge
       (CI 627bedb)
     - yes
   * - 25
     - CI time: the ratings and the diversity macro would take CI past 30
       minutes on 8 cores.
     - major
     - RX mode and isolate with the power amplifier on in one deck, the hot
       edges in one short bench, the 3:1 antenna at two phases and two
       corners in CI, the full sweep in make antenna.
     - bench times per corner, doc/ci_run.md (CI 627bedb)
     - yes
   * - 26
     - A ground pin fits between the TX and ANT strips only at 2 um width and
       space and a run of at most 50 um.
     - minor
     - The ports fan out along the core's edge, 6 um wide with 5 um spaces.
     - DRC of the three layout configurations and make rules (CI 627bedb)
     - yes
   * - 27
     - Above 18 dBm the power transient stops with "timestep too small" at
       TX.
     - major
     - The cause is the deep n-well to substrate diode of the isolbox: a
       floating deep n-well swings under the substrate, where the kit's
       model, made for reverse bias, does not converge. Every rating bench
       prints the deep n-well forward bias, and make power_curve stops there.
       A higher deep n-well bias is not built.
     - make power_curve, doc/power_curve.md
     - yes
   * - 28
     - The datasheet lacks what an integrator places from.
     - minor
     - Ratings per state, absolute maximum, control pins, supply current per
       state and corner, ESD statement with NF and return loss at 100 and
       200 fF, the RX port's return loss. LEF and Touchstone files are not
       built yet.
     - reading; make pins, make esd, the idle bench at every corner
     - partly

Review of the rated macro, and of the gate-drive plan
-----------------------------------------------------

The rated macro was read netlist by netlist, its CI was run on a clean clone
with an empty HOME, and whole-macro runs on the extracted top cell were made in
states that no row held: requests reversed part way through a sequence, slow
control edges, a 10 us supply ramp and the power amplifier on in the wrong
mode. The plan for the gate drive was then worked through by one reviewer with
the requirements, the netlists and the design notes. CI ba203d1 is the CI run of
the project's commit ba203d1.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 29
     - A request reversed shortly after a make: the RX-gate replica rose and
       fell through one RC, and the shunt sense read M_SRX as on for a few ns
       after its line fell, so M_TX made while the RX gates were near 0.9 V
       (+0.3 dBm at RX, 14 dB over settled RX-mode leakage, tt).
     - major
     - Each series replica charges at once through a switch on its driver's
       input and discharges through its RC; each shunt sense resets at once
       on an off command or a low line. A 0.6 ns runt on GTX from a reversal
       that meets a completing sequence was read as off with a 2 um charging
       switch; the switches are 6 um.
     - reversal_to_rx and reversal_to_tx at every corner: rows
       reversal_*_lv, _hv, _burst and _mode, and exposed_ns printed (CI
       ba203d1); tests/faults/rx_replica_slow_charge.patch
     - yes
   * - 30
     - A lower Rg on M_TX, or a bypass across it, overstresses or clamps its
       gate at 12 dBm and into 3:1.
     - major
     - Rg of M_TX stays 5 kohm. The RX arm's Rg went from 4 to 2.8 kohm and
       the shunts' from 7.5 and 10 kohm to 3 and 3.5 kohm. No bypass is
       built.
     - power, antenna and hot_edges at every corner (CI ba203d1)
     - yes
   * - 31
     - VDD lost in TX mode with 12 dBm on TX: M_TX opens once VDD is under
       about 0.45 V, but the TX shunts come on only through the level
       shifter's forced-on path, 100 to 200 ns later.
     - major
     - Not built. The bench shows the fault, but ngspice stops in every run
       once VDD is gone: the core's deep n-wells take their bias from VDD,
       and the carrier pulls them under the substrate. Five attempts on the
       shunts' forcing are recorded in doc/design_notes.md; the best, a
       detector on VDD's fall, missed the 10 ns fall by 1.5 to 3.3 ns and is
       not in the macro.
     - vdd_lost at every corner: rows vdd_lost_lv, vdd_lost_hv and
       vdd_lost_order (CI ba203d1)
     - bench yes, fix no
   * - 32
     - A shunt line held by a source follower with no other load never
       settles.
     - major
     - Not built yet: the shunt drive still runs from the regulated VGH rail.
     - hot_edges: rows hot_burst and vgh_after_edge (pending)
     - no
   * - 33
     - CI of the rated SPDT took 55 minutes and 294 CPU minutes on one machine
       of this kind; the listed-miss fault spent about 13 minutes in an
       operating point that never converged.
     - major
     - Rating decks save only transistor terminals, the switching window is
       100 ns, the power benches' small-signal run starts 30 ns after the
       operating point, the function bench reads its power-up ratings from
       its full runs, and the model's decks turn the transient operating
       point off, so the faulted model_small fails in seconds.
     - doc/ci_run.md: CI of 01fc73b and CI ba203d1 on the same machine
     - yes
   * - 34
     - The listed-miss fault's patch said that the TX loss must fail; the
       faulted macro oscillates instead.
     - minor
     - The patch says what the faulted macro does.
     - reading
     - yes
   * - 35
     - The rail settles slowly after power-up (2 to 8 us at ff_hot).
     - minor
     - Not built yet: the rail is unchanged.
     - function bench at every corner (rail:targets pending)
     - no
   * - 36
     - The step ordering under mismatch: 0.25 to 0.87 ns in 10 samples at
       ff_hot against 1.05 ns nominal.
     - major
     - The decode's RX make waits on the TX-gate replica and the TX-shunt
       sense in parallel, M_TX opens once the TX shunt line is up, and the TX
       shunts release with M_TX's make; only the LNA-protecting steps are
       ordered, and the rating rows hold the TX node.
     - switching, 10 mismatch samples at ff_hot: row order_mismatch; hot_order
       at every corner (CI ba203d1)
     - yes
   * - 37
     - t_to_tx under mismatch (47.4 to 49.4 ns at ss_cold) is held by no row.
     - major
     - The shorter chain above; own rows t_to_tx_mismatch (ss_cold) and
       t_to_tx_mismatch_hot (ss_hot).
     - switching, 10 mismatch samples at ss_cold and ss_hot (CI ba203d1)
     - yes
   * - 38
     - ff, -40 C and tt, -10 C, VDDH 3.63 V: the idle overshoot-shunt PMOS
       XMXT held up to 3.04 V drain to source.
     - major
     - A cascode and follower on FEED split that voltage.
     - rows stress_hv_ff_cold, stress_hv_tt_cold; make states
     - yes

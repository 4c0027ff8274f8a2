Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it, working from the specification and the plan alone. Their findings and the fixes taken into the plan are listed first. Two more cases came from a second reading of the plan, and the changes made while building the first cut were reviewed again by a reviewer who had not built them. Every figure below is from a simulation in ngspice 45 with the SKY130 models, run with ``signoff sim`` or ``signoff run`` on the project's configurations; the run is named beside it. Figures up to finding 17 are from the schematic. From finding 18 on, the modulator's benches simulate the extracted first integrator with every other block from its schematic, and the stability bench stays schematic.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 1
     - The summing nodes followed the input common mode (0.5 V minus it). At a 0.1 V input common mode and -40 C, OTA1's PMOS pair needed its common source above the supply, so the tail went into triode.
     - serious
     - Cs1's right plates are shorted to each other in phase 1, common-mode capacitors return the summing nodes to vcm, and the input pair sits in its own n-well tied to its common source.
     - ``convert`` at ss_cold with a 0.1 V input common mode and at ff_hot with 0.45 V (``make review``).
     - Met: -0.006% of span at ss_cold with a 0.1 V input common mode and -0.061% at ff_hot with 0.45 V (``make review`` at commit 465e5bd).
   * - 2
     - OTA1's flicker and sink noise came to about 56% of the kT/C power with 1 pF sampling capacitors, which left the SNDR at 77.1 dB at ff_hot.
     - serious
     - Cs1 = 1.5 pF and Ci1 = 7.5 pF per side, large weak-inversion input devices, OTA1 noise under 60% of kT/C.
     - The model's ``sndr`` row at ff_hot and ss_hot, with OTA1's ``.noise`` in its active-phase connection.
     - Not run: the model is not built yet, so the row is open in ``signoff/pending``.
   * - 3
     - Switching OTA1's header and footer made its current sources re-form their channels from the bias lines at every turn-on, so OTA1 restarted at a fraction of its current and settling reached 140 to 160 ns at ss_hot.
     - serious
     - OTA1 has its own bias lines, each decoupled by about 10 pF of MOS capacitance. The first cut also adds gate-charge dummy devices, because the lines still moved by 30 mV (vbp1) and 14 mV (vbn1) at each edge.
     - ``settle`` at ss_hot and ss_cold from the real bias block, then ``startup``.
     - Largest step settles to 0.1% in 120.7 ns at ss_hot and 93.2 ns at ss_cold (sign-off run of commit d7af269). ``startup`` is met at every corner (13 cycles at ss_cold).
   * - 4
     - The lowest OTA1 output (0.36 V at ss_hot) left no room for the footer, sink and cascode when the sinks were biased for low noise.
     - serious
     - a1 lowered to 1/5, so the outputs stay within 0.377 to 0.623 V, and the sinks run at a gm/ID of 10 or more.
     - ``stability`` at ss_hot with OTA1's outputs held at 0.623 and 0.377 V (``ota1_swing`` of plus and minus 0.123 V), and ``convert`` at ss_hot.
     - OTA1's DC gain is 50.4 dB at both extremes against 52.1 dB at the centre (``make review`` at commit bfe5aa4), so the cascodes stay in saturation. This misses the plan's 60 dB budget, which no locked row holds. ``convert`` at ss_hot is met (-0.018% of span, sign-off run of commit d7af269).
   * - 5
     - A PMOS-input StrongARM at a 0.5 V input common mode had too little gate drive at ss_cold, so small decisions took longer than the gap and DAC1 could close on the old bit.
     - serious
     - A switched-capacitor level shift puts the comparator inputs near 0.25 V, and DAC1's switches close only once the latch reports a decision.
     - ``decision`` at ss_cold with 10 uV and 1 mV inputs, then ``convert`` at ss_cold.
     - Decisions take 4.17 ns (10 uV) and 2.57 ns (1 mV) (``make review`` at commit 465e5bd), 3.85 ns and 5.45 ns before p2d rises, with no wrong bit. ``convert`` at ss_cold is met (-0.012% of span, sign-off run of commit d7af269).
   * - 6
     - A minimum MIM unit is 2.64 to 2.76 fF, so a trim procedure coding from the nominal LSB over-corrects by about 30%.
     - serious
     - Offset units of 1.0 by 1.2 um, LSBs taken from block simulations, and the procedure reads again with the codes applied and steps each code once.
     - The model's ``offset_trimmed`` and ``gain_trimmed`` rows over 20 samples, and a pytest case whose LSB differs from nominal.
     - Not run: the model and the trim procedure are not built yet. The signed offset LSB measured on transistors is in case 11 below.
   * - 7
     - Nine 400-cycle transistor runs per sign-off run came to 27 to 36 minutes against the 30-minute aim.
     - serious against the aim
     - Power is read from the ``convert`` run at tt, and the model bench keeps its block simulations short.
     - A timed whole sign-off run, with the logs under ``build/signoff``.
     - The whole sign-off run, with four 400-cycle conversions and twenty short runs on 8 cores, took 928 s of wall time in CI (commit d7af269). Its 400-cycle runs took 862 to 913 s of ngspice analysis time each (ff_hot the longest), and 1000 to 1056 s with seven or more runs sharing the cores (``make review`` and ``make trim``). The model and agreement benches are not built yet, so their share of the time is not known.
   * - 8
     - The comparator fired at the falling clock edge, before phase 1's switches had opened, so at ff_hot the new bit could reach Cd2 while it was still connected.
     - minor
     - The comparator is triggered by the falling edge of the delayed phase 1.
     - ``edges`` at ff_hot, timing the bit against p1d and the DAC2 gates.
     - The bit changes 0.80 ns after p1d falls and 0.84 ns after d2p and d2n fall, and the non-overlap gaps are 4.30 ns (``make review`` at commit 465e5bd).
   * - 9
     - A gain-trim LSB made of two capacitors in series left a middle node with no DC path, which stops ngspice at a singular operating point.
     - minor
     - The middle node is reset to vcm in phase 1.
     - Any typical transient that includes trim_gain.
     - ``convert`` at tt includes trim_gain and its operating point converges: -0.031% of span (sign-off run of commit d7af269).

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 10
     - A single-sided offset trim put up to 25 fC a cycle on one summing node, shifting OTA1's input common mode by about 52 mV, so the trim steps shrank with code and the range fell to about 13 mV.
     - serious
     - The offset trim injects opposite charges on both summing nodes: one side's units go from vcm to vrefn, the other's from vcm to vrefp. The LSB is a series pair of units with its middle node reset in phase 1.
     - ``make trim``: ``convert`` at tt with zero input at codes 0, +16, -16, +31 and -31.
     - On the whole modulator at tt with zero input (``make trim`` at commit 465e5bd), the decoded offset is -0.12 mV at code 0, +16.11 mV at +31 and -16.11 mV at -31, and the mean step at the end codes (0.52 mV) equals the step at plus and minus 16. The ``trim`` block bench holds both summing nodes at vcm and adds rows of the project's own configuration, met at every corner in the sign-off run of commit d7af269: the mean step at +31 is 1.04 to 1.08 times the step at +1, the common-mode charge at +31 is within 0.2 fC, and the range is 13.8 mV (ff_hot, low capacitance) to 18.3 mV (ss corners, high capacitance), because the small trim units follow the capacitor corner more than Cs1 does.
   * - 11
     - The polarity of both trim codes was undefined, so a procedure and a netlist that disagreed would double an offset instead of removing it.
     - serious
     - Sign bit 1 raises the decoded offset (ofs5) and the gain (gain4), and 0 lowers them, as the port table states.
     - ``make trim`` gives the signed offset LSB from transistor runs at +16 and -16. The gain LSB on transistors and its use in the model are not run yet.
     - Offset: +8.12 mV at code +16 and -8.36 mV at -16 (0.515 mV a step either way, from -0.12 mV at code 0), so sign bit 1 raises the reading as specified. Gain: the ``trim`` block bench gives +1.55% at code +15 and -1.55% at -15 at tt, so sign bit 1 raises the gain. On the whole modulator at tt with +0.25 of full scale, code +8 decodes 0.25183 and code -8 decodes 0.24780 (the gain codes of ``make trim``, run at commit 73e7b47 as a target of their own), so sign bit 1 raises the reading and the step is 0.101% between the two. Each decoded value carries about 0.05% of resolution, too coarse to tell the two signs' steps apart.

Review of the first cut
-----------------------

Changes made while building the first cut were reviewed three more times, each time by a reviewer who had not built them, by reading the netlists and by hand arithmetic. The first review covered the larger common-mode capacitors, OTA1's common-mode feedback, the comparator's gate capacitors, the clock-to-OTA1 delay and the trim polarity. The second covered the gate-charge dummy devices. The third covered the four-unit references and the widths of both common-mode pairs; it found the references' copies of OTA1's header, footer, cascode density and sink VDS, the lines' 35 to 50 ns recovery, OTA2's common-mode loop and the power at tt sound. The comparator gate capacitors, the 9.4 ns (about 14 ns at ss_hot) from the clk edge to p2d and both trims' polarities and common-mode charge were found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 12
     - The summing nodes have no DC path, so only the common-mode capacitors return their common mode to vcm. With Cs1/8 that is 2% a cycle, and after power-up the summing nodes start near 0.5 V, where OTA1's pair has no headroom at ss_cold. The first transient also showed them at -0.49 V, which turned on switches whose gates were at 0 V. The review found Cs1/4 still too slow by hand: about 33 cycles for the summing nodes at ss_cold, against 20 for the start-up row.
     - serious
     - The common-mode capacitors are Cs1/4 (one 375 fF unit a side). Their sampled noise is about 31% of Cs1's kT/C power with the trim branches, which moves the SNDR budget at ff_hot from 79.5 to about 79.2 dB. A start-up reset of the summing nodes, which the review proposed, is not built.
     - ``startup`` at every corner.
     - Met: the output common modes are within 25 mV after 13 cycles at ss_cold and 4 or fewer elsewhere (sign-off run of commit d7af269). As the review found, the summing nodes themselves take about 40 cycles to reach vcm at ss_cold, which the row does not see.
   * - 13
     - OTA1's common-mode pair was sized to balance at equal currents, but the folding nodes need only part of its current, so it ran unbalanced and held the output common mode about 50 mV high. The second review added that single-unit references set all of OTA1's sink current, so their mismatch alone (3.5 to 6%) would move the output common mode by 40 to 70 mV at one sigma.
     - serious
     - The references for vbp1 and vbn1 are four units each (20 uA), the PMOS feed of the sink reference is cascoded so that its drain sits where the reference's does, the sinks are 12 units and the common-mode tail 8. The vcm-side devices are 14 um against 10 um, because the tail runs 6% above its unit at its larger VSD. OTA2's pair had the same fault (output 20 mV high) and its vcm side now has seven units against five.
     - ``startup`` at every corner. Mismatch is not simulated yet.
     - The output common modes end within 9 mV of vcmo at every corner (OTA1 0.491 to 0.502 V, OTA2 0.495 to 0.501 V).
   * - 14
     - Each turn-on of OTA1 moved vbp1 by about 30 mV and vbn1 by 14 mV, so OTA1's output common mode drifted through every active phase. The review of the fix found that the PMOS dummy cancels mostly with accumulation charge, which follows the supply, so about 3 to 5 mV is left at 1.62 and 1.98 V, and more at 125 C. It also found the dummy on the sense node harmless but of no use in steady state.
     - serious
     - Gate-charge dummy devices in OTA1 turn on as it turns off and hand the lines the charge that the sources take back. The four-unit references of finding 13 let the lines recover with a time constant of about 45 ns instead of 150 to 200 ns, as the review proposed.
     - ``settle`` and ``startup`` at every corner.
     - Largest step settles in 83.2 to 120.7 ns at the four corners, and ``startup`` is met (sign-off run of commit d7af269). The dummy on the sense node is kept, because it was tuned together with the pair. A supply sweep at each temperature is not run.
   * - 15
     - The four-unit references only halve OTA1's common-mode mismatch: about 1.2 uA per folding node at one sigma against a common-mode pair that steers 57 to 69 uS per node, so the output common mode moves by about 18 mV (one sigma). At ss_hot with a 0.7 full-scale input, the lowest output could fall to 0.25 to 0.31 V at three sigma, and the NMOS cascode's gain would drop from 38 to between 6 and 20.
     - serious
     - Proposed and not built: mirror the vcm side's current into the folding nodes in place of about 2.4 sink units a side, which doubles the steering at no extra current.
     - A fixed-seed mismatch run at ss_hot with a 0.7 full-scale input, which is not built yet and is listed in ``signoff/pending``.
     - Not run. No bench simulates mismatch yet.
   * - 16
     - The fixed width ratio of OTA1's common-mode pair corrects a tail-current excess that depends on headroom. By hand, at ss_cold the input and common-mode tails keep 0.23 and 0.18 V, the excess is gone and the output common mode would sit about 30 mV low.
     - minor
     - None yet. The start-up bench reads the first integrator's common mode 2 ns before the end of phase 2, after the pull-downs have released.
     - ``startup`` at every corner; the same reading at 1.98 V on the slow corners is not run.
     - The simulation does not bear out the hand estimate: the output common mode ends 9 mV low at ss_cold (0.491 V).
   * - 17
     - The decoupling of OTA1's bias lines was below the planned 10 pF. At the lines' own gate voltages the MOS capacitors give 0.72 to 0.82 of their full gate capacitance, so five units made 6.5 to 7.6 pF.
     - minor
     - Seven units a line, about 10 pF at the lines' gate voltages.
     - ``settle`` and ``startup`` at every corner.
     - In the sign-off run of commit d7af269 the largest step settles in 83.2 to 120.7 ns (the 120 ns stretch row is missed at ss_hot by 0.7 ns) and start-up takes at most 13 cycles (ss_cold).

Review of the converting modulator
----------------------------------

The first whole modulator was read as netlists and waveforms and its CI was run on a clean clone with an empty HOME on a second machine of the same kind, which was about 3.9 times slower than the one that built it. A reviewer who had no part in the plan then checked the proposed changes against the budgets by reading. Both reviews' findings and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 18
     - CI depended on the machine. On the second machine the four 400-cycle conversions had not finished within the bench's 40 minutes (SIGNOFF FAIL after 2414 s), against 928 s for the whole CI on the first. The reviewer's budget showed that the solver and step changes alone would leave the whole CI at 184 to 240 CPU-minutes on the slower machine once the model and the layout were added.
     - serious
     - KLU in the transient decks only and a 5 ns step for the conversion, OTA1's line decoupling as one device a line, the settling bench started from held states for its one largest-step phase, the offset bench fitted over one cycle pair, the trim bench over three cycles, and the block benches without rows moved out of the sign-off configuration. Each change was checked against a run at half the step or without it.
     - ``.ci/run`` on a clean clone, with its CPU time printed at the end, and ``make accuracy``.
     - The CI run of commit 6a69239, on a machine that ran the calibration deck in 315.4 s against the slower machine's 316 s, took 7402 s of CPU (123.4 minutes), inside the 150-minute budget. One 400-cycle run at ff_hot took 13.1 minutes of CPU with the machine otherwise idle, and 21 to 22 minutes each with eight runs sharing the cores. OTA2 and the bias block were written with multi-finger devices (8% off a conversion cycle) and the offset bench shortened to three cycles, and no solver setting was found that cut more without moving the states (design notes, Cost of the conversion run). The CI run of commit bfbfaef, on a faster machine, had taken 3372 s. At half the step the conversion at tt kept the first integrator's end-of-phase values within 0.023 mV over the 10 phases before the bit streams parted and decoded 0.049% of span apart (``make accuracy`` at commit 36ef179).
   * - 19
     - OTA1 was enabled by the edge that closes the DAC plates, so at ss_hot the largest-step phase jumped to -353 mV differential within 2 ns and then slewed to +211 mV, with one output at 0.352 V, below the 0.377 V that the cascodes were sized for.
     - serious against the settling margin
     - OTA1 now runs while p1d is low, so it is on about 7 ns before the plates switch. The kick stayed, because the DAC delivers its charge in about 1 ns and OTA1 must slew it across. Narrower DAC switches cut the kick and slowed the settling, so they were not taken.
     - ``settle`` at every corner, which prints the first excursion and the output range of the largest-step phase.
     - On the extracted first integrator the largest step (220 mV) settles in 98.4, 105.3, 133.9 and 95.9 ns at tt, ss_cold, ss_hot and ff_hot, with a first excursion of -278 to -285 mV and outputs between 0.372 and 0.740 V (CI run of commit bfbfaef). The 150 ns row is met and the 120 ns stretch row is missed at ss_hot.
   * - 20
     - After power-up at ss_cold the summing nodes' common mode was 0.368 V twelve cycles in and 0.281 V forty cycles in, while the start-up row counted only the output common modes. The reviewer found that counting the summing nodes in that row would void it.
     - serious
     - The locked row keeps its definition, and a row of the project's own counts the summing nodes. A start-up aid switches six more common-mode units a side onto the summing nodes for a window after the supply ramp.
     - ``startup`` at every corner, rows ``startup`` and ``startup_summing``.
     - The output common modes are ready in 4, 7, 4 and 3 cycles and the summing nodes in 4, 7, 4 and 1 cycles at tt, ss_cold, ss_hot and ff_hot, first integrator extracted (CI run of commit bfbfaef). Without the aid the summing nodes took 43 cycles at ss_cold.
   * - 21
     - OTA1's loop DC gain was 50.1 dB at ff_hot and its loop unity-gain frequency 14.4 MHz at ss_hot, against 60 dB and 19 MHz planned.
     - minor (no row)
     - None in the circuit. The stability bench prints both, and the real-number model is to take them from block simulations.
     - ``stability`` at every corner and at the crossings.
     - OTA1's loop DC gain is 54.1, 56.4, 52.1 and 50.1 dB and its unity-gain frequency 19.4, 20.7, 14.0 and 17.9 MHz at tt, ss_cold, ss_hot and ff_hot (CI run of commit bfbfaef), and the gain is 49.4 dB at ff, 1.62 V and 125 C (crossing run). The model is not built yet.
   * - 22
     - A CPU budget that names no machine is 2.7 times looser on a faster one.
     - serious
     - The 150 CPU-minutes hold on the slower machine, scaled by the 40-cycle calibration run of the first conversion deck (316 s there).
     - The calibration run of the same deck on this machine, with eight runs at once.
     - 80 to 84 s of analysis here, so the budget is 150 x 82 / 316 = 39 CPU-minutes on this machine.
   * - 23
     - KLU set for every simulation breaks the ``.noise`` that the model will run, and a failed simulation inside ``convert`` would void its met rows.
     - minor
     - KLU is set in the transient decks only (``convert``, ``settle``, ``startup``, ``offset``, ``trim``), never in ``[spice]``.
     - Reading of ``signoff/fluxsd.toml`` and the decks.
     - No deck with ``.noise`` exists yet.

Review of the enable change, the gap delay, the decoupling and the layout
-------------------------------------------------------------------------

A reviewer who had no part in them worked cases through OTA1's new enable, the longer gap delay, the single decoupling device a line and the drawn first integrator, by reading, hand arithmetic and short simulations. It found the second integrator's sampling edge, the pull-downs against OTA1's turn-on, OTA1's on-time (202.5 ns a period at tt, about 8.7 uW more) and the decoupling device sound, and the gate-charge dummies' residue at the new edges larger than the design notes said (vbp1 3.6 mV and vbn1 3.7 mV at tt, 40 ns after turn-on) but harmless to the settling.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 24
     - The drawn first integrator turned input common mode into offset: on the extracted block at tt the untrimmed offset was -0.98 mV at an input common mode of 0.1 V and +1.04 mV at 0.4 V, against +0.01 and -0.01 mV on the schematic. Cs1's N-side columns sat beside the common-mode units' vcm lanes and the P side's did not (rn 16.3 fF to vcm against 0.8 fF for rp).
     - serious
     - The capacitor array is mirrored with P and N swapped and drawn mirrored, and its channel tracks read the same from both ends, so every P plate sees the nets of its N twin within 0.48 fF. A row of the project's own holds the offset at input common modes of 0.1 and 0.4 V within 0.2 mV.
     - ``offset`` at tt with input common modes of 0.1, 0.25 and 0.4 V on the extracted block.
     - -0.021, +0.024 and -0.016 mV at 0.1, 0.25 and 0.4 V (``offset`` at tt on the extraction of commit 370bfd1), and the row ``offset_input_cm`` is met with -0.021 and -0.016 mV (``signoff sim signoff/fluxsd.toml offset --corner tt --samples 0`` at commit 9306c05).
   * - 25
     - The edges and decision benches still loaded p2d and p2db with OTA1's footer and header, so the gap rows were not measured at the clock generator's real load.
     - minor
     - Both benches now load p1d with the header and its dummies and p1db with the footer, its dummy and 100 fF.
     - ``edges`` at ff_hot (rows ``gap_p1_p2``, ``gap_p2_p1``) and at ff_cold in the crossing configuration.
     - 4.32 and 4.29 ns at ff_cold, 5.65 and 5.60 ns at ff_hot (``signoff sim benches/crossings.toml edges`` at commit dbc3d73).
   * - 26
     - Once the wire estimates left OTA1's and the common-mode sense's schematics for the drawn block, the stability bench ran OTA1 with no wire load on its inner nodes.
     - minor
     - The stability bench carries OTA1's extracted wiring (43 fF on each folding node, 68 fF on the tail, 120 fF on the switched source, 22 fF on each load and 95 fF more on each output).
     - ``stability`` at every corner.
     - OTA1's margin goes from 91.1 to 90.6 deg at ss_hot and from 89.0 to 88.5 deg at ff_hot, its unity-gain frequency down by about 4%.
   * - 27
     - OTA1's PMOS loads are not common-centroid in their row (the two sides' centroids 2.84 um apart), so a linear gradient along the row becomes load mismatch.
     - minor
     - The load row's drain order puts the two sides' centroids 0.2 finger apart and the tail 0.4 finger off centre.
     - Reading of ``layout/integrator1.py``.
     - Read from the drain order in ``layout/integrator1.py`` at commit 370bfd1; not simulated, because no bench applies a gradient.

Review of the start-up aid
--------------------------

A second reviewer who had no part in it worked cases through the start-up aid. It found the window's close, the stopped clock, short brown-outs, the loads on p1b and p2b and the closed state on the summing nodes sound, and OTA1's loop with the window open stable (105 deg at 9.4 MHz at ss_hot), at a feedback factor of about 0.60 instead of 0.73.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 28
     - The window opens only from the supply ramp's coupling onto its timer, so it stays shut when the supply starts at 0.6 of its final value or comes back from a brown-out above about 0.55 V. After a 30 us dip to 1.2 V at ss_cold the summing nodes were 172 mV from vcm and 26 mV off 50 cycles later.
     - serious
     - Proposed and not built: start the window from a supply level, by a detector that trips near 1.5 V with hysteresis or by the chip's power-on reset.
     - A start at 0.6 of the supply and a 30 us dip to 1.2 V in ``startup``, which are not benches of the project yet.
     - Open. A start from 0 V is covered.
   * - 29
     - The design notes said the window is counted in clock cycles, but it shortens with the ramp (37 cycles after a 2 us ramp at tt, 5 after 40 us, none after 60 us).
     - minor
     - The design notes give the ramp dependence. Slow ramps still start cleanly, because the common-mode capacitors return the summing nodes during the ramp.
     - ``startup`` with 45 and 60 us ramps at ss_cold (the reviewer's copies of the deck).
     - Both start-up figures were 0 cycles.

Review of the model, the trim procedure and their benches
---------------------------------------------------------

A reviewer who had no part in them worked cases through the real-number model, the trim procedure's second pass, the model bench's parameters and noise estimate and the agreement comparison, by hand arithmetic, short model runs, three band-limited noise runs and two offset-bench runs with a source in series with OTA1's input. It found the offset bench's parameter arithmetic (signs, the steps over 31 and 15 codes, the DAC level), the single count of the finite-gain leak, the trim procedure inside its range, the drift samples and the agreement comparison sound. Over 147 starting states the model's decoded value at +0.25 of full scale spread by 0.024% of span.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 30
     - The noise estimate took OTA1's input-referred noise to the modulator's input with a factor of 1. Every capacitor that phase 1 resets picks up the summing-node voltage in phase 2, so the factor is the reset capacitance over Cs1: 1.303 from a 1 mV source in series with OTA1's input in the offset bench (0.0236 to 1.3267 mV of offset), 1.298 from the units. The white floor was also read at 1 to 3 MHz, where the sinks' flicker still lifts it (24.6 to 28.9 against 22.3 nV/rtHz at 10 to 20 MHz), and the trims were counted as 48 units a side instead of 23.
     - major
     - The OTA's noise power is multiplied by the square of the reset capacitance over Cs1, the floor is read at 10 to 20 MHz, and the trims count 23 units a side.
     - ``tests/test_blocks.py`` (flat and flicker spectra with known answers) and the model bench at every corner.
     - At tt OTA1's in-band noise is 33.8 uVrms against kT/C's 10.6 uVrms, and the SNDR 73.7 dB (model bench at tt on the working copy of commit d25b97c).
   * - 31
     - The SNDR misses 78 dB at every corner because of OTA1's noise. The NMOS folding sinks give 89% of OTA1's noise power in band (the per-device noise summary at tt), against a budget for the whole OTA of 60% of the kT/C power.
     - serious, a binding row
     - Three attempts are recorded in the design notes, section Noise of OTA1. Longer and wider sinks cut the flicker, but the sinks' thermal noise (840 uS of gm against the input devices' 400 uS, with no room for a lower gm/ID under the lowest output) leaves the row unmet without a new split of OTA1's currents and a new drawing of the first integrator.
     - The model bench's ``sndr_db`` at every corner.
     - Open, in ``signoff/pending`` with its best figure.
   * - 32
     - The trim procedure stops with an error when the second pass asks for a code one beyond the range, even where the end code would meet the limit (an offset of +15.75 mV with nominal steps asks for 32, where 31 would leave 0.25 mV).
     - moderate
     - None. The specification makes a code that would leave the range an error, never a clamped or wrapped code. The range is 31 steps of 0.49 mV at tt, about 4.6 sigma of the untrimmed offset, so such a part is a rare yield loss, and the error names it.
     - ``tests/test_trim.py`` (the out-of-range cases raise).
     - As specified.
   * - 33
     - The settling model timed OTA1's active time from the first 2% of the step, before the DAC kick throws the output to -285 mV, so it reached 0.1% at 72 to 78 ns against the transistors' 98.4 ns at tt. It also carries the whole end-of-phase error forward in x1, where charge conservation carries about a fifth of it.
     - minor
     - The active time now counts from the first 2% after the kick. The carried error is left whole, which overstates it. At every sign-off corner the error left at the end of the phase is below 1e-7 of the step, so neither moves a figure.
     - ``tests/test_blocks.py`` (a step with a kick before it).
     - The active time at tt is 166.5 ns.
   * - 34
     - The first integrator's leak took 1 - a1/A, which misses the same reset capacitance over Cs1 (5.1e-4 a cycle at tt instead of 3.9e-4).
     - minor
     - The leak is 1 - 1.298 a1/A.
     - ``tests/test_blocks.py`` and the agreement row.
     - 0.012% of gain at tt.

Review of the quiet first integrator
------------------------------------

The review of the landing at commit b133cc0 read the converting modulator as a designer would, on a clean clone with an empty HOME, and found the two cases below (rows 35 and 36). The plan's reviewers then listed what a quieter OTA1 must respect (rows 37 to 42, rows 21 to 26 of the plan's review). A reviewer who had no part in the redesign read commits c12919f and c64ccf6, ran three short stability and noise runs and found rows 43 to 52, and found the replica bias, the cascode headroom, the resistors' matching and the noise referral sound. Rows 53 and 54 were met while answering them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 35
     - The SNDR measurement is right, so the circuit had to change. An ideal second-order loop with the same coefficients reads 87.0 dB with the project's SNDR code, and 78.4 and 73.0 dB with 20 and 40 uVrms of white input noise. The first OTA1 gave 37.4 uVrms in band at ff_hot against a budget of 12.5, and its white floor alone was about 12 uVrms at tt.
     - serious, a binding row
     - OTA1 redrawn with source-degenerated NMOS sinks (8/2 um over 10.7 kohm a unit, 15 a side), a tail of 80 uA against sinks of 76 uA a side, a 360/0.5 um input pair, a stronger common-mode pair and 0.65 pF between its outputs. The candidates were compared by ``.noise`` on copies first (design notes, Noise of OTA1).
     - The model bench's ``sndr`` row at every corner in CI, and ``make spectra`` (2^20 cycles).
     - Met: 80.0, 80.7, 79.2 and 78.7 dB at tt, ss_cold, ss_hot and ff_hot (CI run of commit 5210152, model, noise estimated). The 79 dB aimed at is missed by 0.3 dB at ff_hot. The 2^20-cycle spectra give 79.7, 80.9, 79.2 and 78.4 dB (``make spectra`` at commit 5210152).
   * - 36
     - The false operating point of OTA2 was the stability bench's: its DC paths held both outputs at the supply with OTA2's input pair off, in 6 of 20 samples at ss_cold. Started from that state, the second integrator escapes it on its own, slowly.
     - serious (a third of the samples gave no trim)
     - A comparator of kit devices, joined at DC only through 1e13 H chokes, pulls OTA2's outputs down once the sense node passes 0.4 V, so that state is no solution. A recovery bench of the project's own counts the cycles from that state.
     - ``make trim-samples`` at every corner, and the rows ``int2_recovery`` (every corner) and ``int2_recovery_mismatch`` (20 samples at ss_cold).
     - 20 of 20 samples give trimmed figures at every corner (``make trim-samples`` at commit 5210152). The recovery takes 10, 12, 9 and 6 cycles at tt, ss_cold, ss_hot and ff_hot, and 12 to 13 over 20 samples at ss_cold (CI run of commit 5210152).
   * - 37
     - A chopper toggled in phase 1 would swap the input gates between the two floating summing nodes and leak about 3% of the state a cycle.
     - serious if chopped
     - No chopper was built. The flicker is cut by device area and by the sinks' degeneration.
     - Reading of ``spice/ota1.spice`` and ``spice/integrator1.spice``.
     - Does not apply.
   * - 38
     - An input chopper's gate charge counts like reset capacitance, and at a fixed load and feedback factor the input pair's own sampled noise does not fall as its gm rises.
     - serious
     - No chopper, so the reset capacitance over Cs1 stays 1.30 (the pair's gate charge is not reset). The white floor was taken down by the sinks' and loads' share (degeneration, current split) and a larger load, not by the pair's gm.
     - The per-device noise split at tt and ff_hot in the design notes, and the model bench's ``noise_ota_white_uv`` and ``noise_ota_flicker_uv`` at every corner.
     - OTA1 gives 6.9 uVrms white and 7.4 uVrms flicker in band at tt, and 8.7 and 8.6 uVrms at ff_hot, against kT/C's 10.6 and 13.0 uVrms (CI run of commit 5210152, model bench).
   * - 39
     - The offset bench's fit cannot part a chopped offset from the DAC step.
     - serious if chopped
     - No chopper was built, so the fit is unchanged.
     - Reading of ``benches/offset.sp``.
     - Does not apply.
   * - 40
     - Smaller common-mode capacitors would rely on the start-up aid, whose window opens only on a fast supply ramp.
     - serious
     - The common-mode capacitors stay at Cs1/4.
     - ``startup`` at every corner.
     - The output common modes are ready in 6, 6, 6 and 5 cycles and the summing nodes in 16, 14, 16 and 14 at tt, ss_cold, ss_hot and ff_hot (CI run of commit 5210152). The slow-ramp and dip cases of row 28 are still not benches of the project.
   * - 41
     - New rows, a wider pair and more extracted devices bring CI toward its 150 CPU-minutes.
     - serious against the budget
     - The recovery bench stops at the cycle it measures (at most 20). One 40-cycle calibration run alone is recorded beside the eight-at-once figure, and the whole CI is timed.
     - ``.ci/run`` on a clean clone under ``/usr/bin/time``.
     - 67.0 CPU-minutes for the CI run of commit 5210152 on a machine that ran the eight-at-once calibration in 315.4 s against the slower machine's 316 s; one calibration run alone took 82.3 s of analysis.
   * - 42
     - Taking current from OTA2 would slow the second integrator's step, and the plan's supply row was stale.
     - minor
     - OTA2 and its bias lines are unchanged. OTA1 draws about 20 uA more while on.
     - The ``power`` row at tt in CI, and ``int2_block`` at every corner.
     - 344.9 uW at tt against 350 uW (CI run of commit 5210152). The second integrator's slower step takes 79.4, 77.3, 100.7 and 73.5 ns at tt, ss_cold, ss_hot and ff_hot (``int2_block`` at commit 5210152).
   * - 43
     - The reviewer found the taken OTA1 over the plan's noise budget by its own schematic figures (10.3 and 13.0 uVrms at tt and ff_hot) with no SNDR shown for it, and the kit's high-resistance poly carries no flicker model, so ``.noise`` counts only its thermal noise (13.3 nV/rtHz for one unit, checked).
     - serious
     - The cascode-bias diode at L = 2 um (candidate n9 in the design notes) took OTA1 to about 10.1 and 12.2 uVrms. The resistors' flicker is not bounded: no coefficient for this poly is at hand, and the datasheet says so.
     - The model bench at every corner in CI and ``make spectra``.
     - OTA1 gives 6.9 uVrms white and 7.4 uVrms flicker in band at tt, and 8.7 and 8.6 uVrms at ff_hot, against kT/C's 10.6 and 13.0 uVrms (CI run of commit 5210152, model bench). The resistors' flicker stays unestimated.
   * - 44
     - With the whole tail steered to one side, that side's sinks take about 78 uA against 95 uA from the pair and the common-mode pair, so the receiving cascode still cuts off during the DAC kick (g4's failure at about 40% of its strength).
     - moderate
     - None in the circuit: 18 sink units or a 70 uA tail would cost noise or power, and the largest step settles well inside 150 ns. The folding node rises to 0.87 V at ss_hot and 1.09 V at ff_hot in the largest step and is back at 0.20 V by the phase's end.
     - ``settle`` at every corner on the extracted block, and a copy of the settling deck at ss_hot and ff_hot that saved the folding nodes (commit acfce0b's netlist).
     - The largest step settles in 92.5, 105.5, 122.0 and 64.6 ns at tt, ss_cold, ss_hot and ff_hot, with steps of 222.0 to 224.8 mV (CI run of commit 5210152).
   * - 45
     - The stability bench's pull-down comparator holds OTA2's output common mode near 0.65 V, inside the 0.3 to 0.7 V that the guard accepts, so an OTA2 whose common mode really ran high would be held there and pass.
     - moderate
     - The bench writes the current that the pull-down takes at the operating point, and the stability post and the model bench refuse more than 1 nA.
     - ``tests/test_post.py`` (a held and a missing column must fail) and ``stability`` at every corner.
     - 1.3 pA at tt, 1.0 pA at ss_cold, 85 pA at ss_hot and 139 pA at ff_hot, junction leakage of the off switches (``signoff sim`` of ``stability`` at commit acfce0b's working copy).
   * - 46
     - The sink line's decoupling (36 pF) was 6.8 times the gate capacitance that switches on it (5.3 pF of sinks and dummy), below the plan's ten times, and the reference recovers with a time constant near 260 ns.
     - moderate
     - The decoupling is 54 pF.
     - A copy of the settling deck at ss_hot and ff_hot that saved vbn1.
     - vbn1 stays within -4.7 and +5.5 mV of its operating point through the active phase at ss_hot, and -3.7 and +4.4 mV at ff_hot (extracted first integrator, commit acfce0b's netlist).
   * - 47
     - OTA1's output common mode sits 14 to 19 mV above vcmo, because its common-mode pair is skewed for cascode headroom, which leaves less of the start-up row's 25 mV for mismatch.
     - moderate
     - None. The skew buys the cascode margin under mismatch at ss_hot (design notes, Cascode margin under mismatch).
     - ``startup`` at every corner.
     - The output common modes are ready in 6, 6, 6 and 5 cycles and the summing nodes in 16, 14, 16 and 14 at tt, ss_cold, ss_hot and ff_hot (CI run of commit 5210152). Mismatch samples of the start-up bench were not run.
   * - 48
     - Power was not re-measured after OTA1 drew about 20 uA more while on.
     - moderate
     - Measured again.
     - The ``power`` row at tt.
     - 344.9 uW at tt against 350 uW (CI run of commit 5210152). The second integrator's slower step takes 79.4, 77.3, 100.7 and 73.5 ns at tt, ss_cold, ss_hot and ff_hot (``int2_block`` at commit 5210152).
   * - 49
     - The recovery row's 25 mV window on OTA2's output common mode has almost no margin under mismatch (one sample settles at 25.8 mV and is counted on its way there).
     - moderate
     - None. The window is the work order's definition, and OTA2's common-mode accuracy is recorded in the design notes.
     - ``int2_recovery_mismatch``.
     - The recovery takes 10, 12, 9 and 6 cycles at tt, ss_cold, ss_hot and ff_hot, and 12 to 13 over 20 samples at ss_cold (CI run of commit 5210152).
   * - 50
     - The recovery bench biases OTA2 from bench diodes and alternates its feedback bits, so it does not show recovery with the bias block and the loop.
     - minor
     - The row's description says so.
     - Reading of ``benches/recovery.sp`` and ``signoff/fluxsd.toml``.
     - As described.
   * - 51
     - The sink resistors were described as 12 kohm at 413 ohm/sq; one unit is 10.7 kohm, so the drop is about 53 mV and the noise division about 3.2.
     - minor
     - The comments and the design notes were corrected.
     - Reading of ``spice/ota1.spice``.
     - Corrected.
   * - 52
     - The plan still gives OTA1 130 uA while on and 60 dB of DC gain; the loop DC gain is about 53 dB at ss_hot and ff_hot.
     - minor
     - None in the project: the plan is not the project's to edit. The model takes both OTAs' DC gains from the stability bench.
     - ``stability`` at every corner.
     - OTA1's loop DC gain is 56.3, 57.8, 53.1 and 53.0 dB and its unity-gain frequency 17.2, 18.6, 13.0 and 16.1 MHz at tt, ss_cold, ss_hot and ff_hot (CI run of commit 5210152).
   * - 53
     - The settling bench's first decision at ff_hot went the other way, so its measured phase took a 26 mV step and the row was met without testing the largest step.
     - moderate
     - The bench starts x2 at -0.2 V, and a row of the project's own holds the measured step above 200 mV.
     - ``settle`` at every corner, rows ``settle`` and ``settle_step``.
     - The largest step settles in 92.5, 105.5, 122.0 and 64.6 ns at tt, ss_cold, ss_hot and ff_hot, with steps of 222.0 to 224.8 mV (CI run of commit 5210152).
   * - 54
     - Run at the other corners with 20 mismatch samples each, the recovery bench finds no recovery within 20 cycles in 1 sample at tt, 7 at ss_hot and 3 at ff_hot. In every one of them the summing nodes are back at vcm and OTA2's output common mode has settled 25 to 35 mV below vcmo, so the circuit has left the false state but OTA2's common-mode accuracy under mismatch is wider than the row's 25 mV window.
     - moderate
     - None here. The row is held at ss_cold, where the false state was met, and OTA2's common-mode accuracy belongs to the second integrator, which the next work draws.
     - ``signoff sim signoff/fluxsd.toml recovery --corner tt,ss_cold,ss_hot,ff_hot`` with the rows' 20 samples (working copy of commit 11f812c).
     - Open. At ss_cold all 20 samples recover in 12 to 13 cycles.

Review of the held bit and the loop's dynamics
----------------------------------------------

The landing at commit e0b51fb was read as a designer reads a transient: its 400-cycle records cycle by cycle, the quantizer's nodes through whole periods and the bit pin against its port table. That reading found rows 55 and 56 and asked for the three repairs of rows 57 to 59. A reviewer who had no part in the work order then read it against the budgets and found rows 60 to 63.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 55
     - The quantizer's bit changed early in phase 1, 6 to 12 ns after the rising clock edge, in 178, 15, 18 and 167 of 398 cycles at tt, ss_cold, ss_hot and ff_hot. Cd2 takes the bit in phase 1, so the second integrator's step missed its equation by 100 mV in exactly those cycles, and the loop ran in long patterns of equal bits that the DC rows averaged away. The flip comes from the conversion's solver settings (trapezoidal rule, 10 ns largest step): in the step that carries p1 up, the still-latched StrongARM lands in its other state and the SR latch follows. At 0.1, 0.02 and 1 ns the same quantizer holds its bit.
     - critical
     - Set and reset reach the SR latch only while clk is low, a window that opens before lat falls and shuts at least 4 ns before p1 and lat rise. ``ready`` keeps the ungated decision, so DAC1's plates still open after p2.
     - ``quantizer_hold`` and ``quantizer_hold_conversion`` at every corner and over 20 samples at tt, ``bit_window`` and ``loop_x2`` in the conversion run, and the planted fault ``quantizer_latch_enable_tied_low``.
     - No bit edge outside the window and no equation missed at any corner, in the hold bench and in the 400-cycle runs (``signoff sim`` on the working copy of commit 71c37bb, and the CI run of commit 6e6f7e8). The decision margin for 10 uV is 5.09 to 8.34 ns.
   * - 56
     - No row looked at the loop's dynamics. The conversion and agreement rows are averages over 256 bits and the SNDR row is the model's, so the fault of row 55 passed three landings.
     - serious
     - The conversion run saves both integrators and counts, cycle by cycle, the bit edges outside the window and the steps that miss the model's difference equations with the bench's own a1, c, d, leaks, offset and gain error (25 mV for x2, 20 mV for x1).
     - Rows ``bit_window``, ``loop_x1`` and ``loop_x2`` at every corner, and ``tests/test_loop.py`` with one wrong bit placed in a synthetic record.
     - On the records of commit e0b51fb the window count is 187, 16, 18 and 175 and the x2 count 178, 15, 18 and 167 at tt, ss_cold, ss_hot and ff_hot, x1 0. On commit 71c37bb every count is 0, with residuals of at most 0.54 mV.
   * - 57
     - The crossings dated from the first drawing of OTA1 and were not run again after its redesign.
     - minor
     - ``make crossings`` on the current design, with the hold bench added.
     - The design notes' crossing tables.
     - Every row held at every crossing on commit e0b51fb and on the mended quantizer. One 10 uV decision of two stays wrong at the ff crossings, as before, and at the conversion's step one 10 uV decision came 11.6 ns after the falling edge at ss_hot_lowrc, which is listed in the design notes (the solver's, not the circuit's).
   * - 58
     - The kit gives the high-resistance poly under OTA1's sinks no flicker noise.
     - minor
     - A sensitivity run with ngspice's resistor kf and af over the range of Hooge's parameter that the literature gives for polysilicon (``make poly-flicker``).
     - The design notes, section Flicker noise of the degeneration poly.
     - At the top of the range the poly adds 0.66 uVrms in band at ff_hot, at most 0.006 dB of SNDR (model, noise estimated). The bound reaches 0.3 dB only at about 52 times the top of the range, so the resistors keep their area.
   * - 59
     - Three decks and the sizing script named the kit's install folder instead of ``$PDK_ROOT``.
     - minor
     - ``$PDK_ROOT`` in every deck and script.
     - ``tests/test_kit_paths.py``, which looks for the folder that ``$PDK_ROOT`` names in every source.
     - The test passes, and fails on the tree of commit e0b51fb.
   * - 60
     - A transistor sine record short enough to run cannot be read by the project's SNDR code, and one long enough to compare within 3 dB needs about 2^15 cycles, some 10 CPU-hours a corner.
     - serious
     - No sine record. The loop's difference equations are checked in the existing 400-cycle run instead (row 56).
     - As row 56.
     - As row 56.
   * - 61
     - A statistic of the bit pattern or of the excursions can fail a correct loop and pass a wrong one, because a correct loop takes different patterns from different start states.
     - serious
     - The rows count cycles against the equations, 0 allowed, and use no statistic of the pattern.
     - As row 56.
     - As row 56.
   * - 62
     - A hold bench whose input moves after lat has risen need not meet the modulator's case, in which the track switches close about 1 ns before lat rises. A latch enable on p2 would hold the old bit until about 10 ns after the falling edge at ss_cold.
     - serious
     - The hold bench drives the quantizer from the real clock generator at its real loads, moves the input early in phase 1 and holds both states toward both signs at 0.2 V and 10 uV. The enable is the clock itself, which opens before lat falls.
     - The hold bench at every corner, first on commit e0b51fb's quantizer.
     - On commit e0b51fb's quantizer it counts 11, 6, 0 and 1 upsets at tt, ss_cold, ss_hot and ff_hot at the conversion's settings and none at 0.1 or 0.02 ns, which is how the solver was found to be the trigger. The mended quantizer counts none at either step.
   * - 63
     - At the decision bench's 0.02 ns step a hold bench of about 16 decisions costs 5 to 6 minutes a run, and its mismatch samples and faults would add over 200 CPU-minutes to CI.
     - serious against the budget
     - A 0.1 ns step, shown to count the same upsets as 0.02 ns at tt and ff_hot, nine decisions, and only the four 0.2 V transitions in the mismatch samples.
     - ``/usr/bin/time`` on one run at tt.
     - 33 s of CPU a run with both steps (the machine otherwise loaded with four simulations).

Review of the mended quantizer
------------------------------

A reviewer who had no part in the quantizer's change read commit 71c37bb and ran the decision, hold and start-up benches, probe decks with the quantizer's inner nodes at 0.1 ns, and the hold bench on the first quantizer and on the planted fault. It found the gate's timing sound at every corner and crossing (the gate shuts 4.77 ns before p1 rises at ff_cold and opens 0.9 to 1.6 ns before lat falls, and still 4.73 ns ahead of p1 with 20 ns clock edges), the gate's cost to the decision margin about 0.1 ns (5.87 against 6.00 ns for 10 uV at ss_cold), DAC1's plates opening after p2 and before Cd2's gate rises, start-up at ss_cold unchanged (6 and 14 cycles), a clock stopped high recovering at the next falling edge, and the residual definition true to the phase table.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 64
     - Neither mismatch row of the hold bench could run. The deck's stop time used ``hold_cycles`` in an expression with spaces, which signoff reads only up to the first space, so it refused the ``at`` parameter, and a bench that prints only counts gives 20 equal samples, which signoff refuses as showing no mismatch.
     - serious
     - The expression is written without spaces, and the bench prints the latest decision after a falling edge at each step as an analog figure beside the counts.
     - ``quantizer_hold_mismatch`` and ``quantizer_hold_conversion_mismatch``.
     - Met over two samples at tt (0 changes, latest decision 2.18 to 2.22 ns) with ``signoff sim ... hold --samples 2``; the 20 samples run in CI.
   * - 65
     - The documents did not yet cover the gate, the hold bench, the loop rows or the evidence that the first quantizer's flip is the solver's.
     - minor
     - The design notes (sections Latch upsets in the conversion run, Quantizer hold bench, Loop equations in the conversion run), the README and rows 55 to 63 above.
     - Reading.
     - Written.
   * - 66
     - At the conversion's step the 10 uV decisions land 8.9 to 9.3 ns after the falling edge, so under 1 ns of extra delay, such as the quantizer's planned extraction, would count as upsets although the bit holds.
     - minor
     - The conversion-step row counts only changes of the held bit, between a rising clock edge and the next falling edge. The 10 ns window stays on the 0.1 ns row and on the conversion's own ``bit_window`` row, and the late decisions are printed apart.
     - ``quantizer_hold_conversion`` and ``tests/test_post.py``, where a 12 ns decision counts in the window but not as a change of the held bit.
     - 0 changes at every corner and crossing; at ss_hot_lowrc one late decision (11.6 ns) is printed and listed.
   * - 67
     - The bench's first decision was no change from the initial low bit at ss_cold and ff_hot, because the latch is open while clk is low and took the operating point's +0.2 V decision before the first edge.
     - minor
     - The input starts at -0.2 V and moves to +0.2 V in the first phase 1.
     - The hold bench.
     - Every run's first bit edge is the first decision.

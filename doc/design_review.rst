Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it, working from the specification and the plan alone. Their findings and the fixes taken into the plan are listed first. Two more cases came from a second reading of the plan, and the changes made while building the first cut were reviewed again by a reviewer who had not built them. Every figure below is from a schematic simulation (ngspice 45, SKY130 models), run with ``signoff sim`` on the project's configuration; the run is named beside it. Nothing here is from an extracted layout, and the model rows are not built yet.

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

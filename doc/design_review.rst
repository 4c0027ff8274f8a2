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
     - REVIEW_CM_RESULT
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
     - Largest step settles to 0.1% in 122.4 ns at ss_hot and 91.6 ns at ss_cold (``make settle`` at each corner). ``startup`` is met at every corner (16 cycles at ss_cold).
   * - 4
     - The lowest OTA1 output (0.36 V at ss_hot) left no room for the footer, sink and cascode when the sinks were biased for low noise.
     - serious
     - a1 lowered to 1/5, so the outputs stay within 0.377 to 0.623 V, and the sinks run at a gm/ID of 10 or more.
     - ``stability`` at ss_hot with OTA1's outputs held at 0.623 and 0.377 V (``ota1_swing`` of plus and minus 0.123 V), and ``convert`` at ss_hot.
     - OTA1's DC gain is 53.9 dB at both extremes against 54.7 dB at the centre, so the cascodes stay in saturation. This misses the plan's 60 dB budget, which no locked row holds. ``convert`` at ss_hot is met (-0.012% of span).
   * - 5
     - A PMOS-input StrongARM at a 0.5 V input common mode had too little gate drive at ss_cold, so small decisions took longer than the gap and DAC1 could close on the old bit.
     - serious
     - A switched-capacitor level shift puts the comparator inputs near 0.25 V, and DAC1's switches close only once the latch reports a decision.
     - ``decision`` at ss_cold with 10 uV and 1 mV inputs, then ``convert`` at ss_cold.
     - Decisions take 4.17 ns (10 uV) and 2.57 ns (1 mV), 3.85 ns and 5.45 ns before p2d rises, with no wrong bit. ``convert`` at ss_cold is met (-0.012% of span).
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
     - CI_TIME_RESULT
   * - 8
     - The comparator fired at the falling clock edge, before phase 1's switches had opened, so at ff_hot the new bit could reach Cd2 while it was still connected.
     - minor
     - The comparator is triggered by the falling edge of the delayed phase 1.
     - ``edges`` at ff_hot, timing the bit against p1d and the DAC2 gates.
     - The bit changes 0.80 ns after p1d falls and 0.84 ns after d2p and d2n fall. The non-overlap gaps are 4.30 ns.
   * - 9
     - A gain-trim LSB made of two capacitors in series left a middle node with no DC path, which stops ngspice at a singular operating point.
     - minor
     - The middle node is reset to vcm in phase 1.
     - Any typical transient that includes trim_gain.
     - ``convert`` at tt includes trim_gain and its operating point converges: -0.006% of span.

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
     - TRIM_RESULT
   * - 11
     - The polarity of both trim codes was undefined, so a procedure and a netlist that disagreed would double an offset instead of removing it.
     - serious
     - Sign bit 1 raises the decoded offset (ofs5) and the gain (gain4), and 0 lowers them, as the port table states.
     - ``make trim`` gives the signed offset LSB from transistor runs at +16 and -16. The gain LSB on transistors and its use in the model are not run yet.
     - TRIM_SIGN_RESULT

Review of the first cut
-----------------------

The changes made while building were reviewed by a reviewer who had not built them, by reading the netlists and by hand arithmetic.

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
     - With Cs1/8 common-mode capacitors the summing-node common mode recovered by only 2% a cycle after power-up, and the first transient showed the summing nodes at -0.49 V, which turned on switches whose gates were at 0 V.
     - serious
     - The common-mode capacitors are Cs1/4 (one 375 fF unit a side). Their sampled noise rises from 12% to about 31% of Cs1's kT/C power with the trim branches counted, which moves the SNDR budget at ff_hot from 79.5 to about 79.2 dB.
     - ``startup`` at every corner.
     - Met: 2 cycles at tt and ss_hot, 1 at ff_hot, 16 at ss_cold. The summing nodes still take about 40 cycles to reach vcm at ss_cold, which the row does not see.
   * - 13
     - OTA1's common-mode pair was sized to balance at equal currents, but the folding nodes need only 5 uA each from it, so it ran unbalanced and held the output common mode about 50 mV high.
     - serious
     - The vcm-side devices are 13 um wide against 10 um on the vsense side, tuned in the start-up bench at every corner.
     - ``startup`` at every corner.
     - The output common mode ends 22 mV low at ss_cold and 22 mV high at ff_hot, within the 25 mV of the row.
   * - 14
     - Each turn-on of OTA1 moved vbp1 by about 30 mV and vbn1 by 14 mV, so OTA1's output common mode drifted through every active phase.
     - serious
     - Gate-charge dummy devices in OTA1 turn on as it turns off and hand the lines the charge that the sources take back.
     - ``settle`` and ``startup`` at every corner.
     - DUMMY_RESULT

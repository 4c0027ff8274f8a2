# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are from schematic runs at tt unless a corner is named.

## Inline comments after device parameters

The sign-off command refused `bias` ("no .subckt header") because device lines carried comments introduced by ` * `, which SPICE does not treat as a comment. ngspice happened to ignore them. Inline comments now use ` $ `.

## Folding sinks stronger than their bias unit

OTA1's output common mode sat at 0.10 V in a static operating point with the common-mode pair at the end of its range. The sinks were drawn as one multi-finger device (w=60, nf=12) against a single-finger 5/1 reference, and the kit's width-dependent threshold shift made each finger carry 5% more than the reference (the PMOS loads 5% less). Every current-source device of OTA1 is now a repeated single-finger 5/1 unit, as in the bias block.

## Header drop in the PMOS references

OTA1's PMOS sources hang below a 60/0.15 header that drops about 6 mV, which at a gm/ID of 10 is a 6% current error against references tied to vdd. Each PMOS unit in the bias block now sits below its own replica header sized for the same drop at 5 uA.

## Common-mode correction range of OTA1

With a 20 uA common-mode tail, the pair could move each folding node by only 5 uA, less than the systematic sink and load error at some corners. The tail is now 30 uA (six units) and the loads five units, keeping OTA1 at 130 uA.

## Summing-node common mode after power-up

The summing nodes have no DC path. Cs1's right plates are shorted to each other in phase 1, so only the common-mode capacitors return the summing-node common mode to vcm. With Cs1/8 they correct about 2% of the error per cycle, a time constant of about 50 cycles. After power-up, Ci1 is uncharged, so the summing nodes start near vcmo (0.5 V), where OTA1's PMOS pair has no headroom at ss_cold. In the first transient the operating point put the summing nodes at -0.49 V: the phase-2 switches on those nodes then conducted with their gates at 0 V, and the integrator gained 0.05 V a cycle instead of 0.125 V. The common-mode capacitors are now Cs1/4 (one 375 fF unit per side), which corrects about 4% a cycle. Their sampled noise rises from 12% to 25% of Cs1's kT/C power. This is a change to the architecture and is entered in the design review table.

## Quantizer kickback and latch set by the common-mode rise

Both plates of the level-shift capacitors float once phase 1 ends, so the comparator gates had only a few fF to ground and kickback moved them by about 0.25 V, which flipped decisions on a 1 mV input. A 100 fF MIM capacitor now holds each gate (the signal is halved). The StrongARM outputs rise together to about 0.8 V before they regenerate, which could set the SR latch. The first buffers use an L=1 NMOS so they switch well above that.

## Gap delay across corners

Delay lines made of short devices loaded by MIM capacitors spread by a factor of 2.9 between ss_cold and ff_hot. Long-channel inverters spread by 1.7, so the non-overlap delay uses them. Holding 4 ns of gap at ff_hot puts the clk pin to p2d delay at 9.4 ns at ss_cold, which the first integrator's settling budget must absorb.

## Second integrator bench operating point

The loop-gain bench for OTA2 latched with both outputs at vdd at ss_cold, because its DC paths also admit that state. The bench seeds the operating point with `.nodeset`. Its combining step also depended on ngspice's default plot names, which shift when decks are merged, so each AC plot is now captured by name.

## Bench bug that wrote into the project

In an ngspice `.control` block `>` redirects output, so `let got = level > half` wrote an empty file named `half` into `benches/`. The decks use `gt`.

## Switched gate charge on OTA1's bias lines

With the lines decoupled by about 10 pF each, every turn-on of OTA1 still moved vbp1 by about 30 mV and vbn1 by 14 mV, because the current sources' channels collapse with the header and footer and re-form from the lines. OTA1's output common mode then drifted through each active phase and ended 34 mV above vcmo. Gate-charge dummy devices in OTA1 (a PMOS on vbp1 and on the sense node, an NMOS on vbn1, each with its source and drain on the enable line of the opposite sense) turn on as OTA1 turns off and return the charge. Sized at tt, they hold vbp1 within 1 mV and vbn1 within 2.5 mV of their levels.

## Unbalanced common-mode pairs

OTA1's common-mode pair must give each folding node only part of its current at balance, so with equal devices it balanced at unequal currents and held the output common mode off vcmo. The vcm-side devices were widened, first to 20 um (output 26 mV low at tt), then to 15 um (start-up took 28 cycles at ss_cold), then to 13 um. Once the references were made four units wide (see below), the balance was set again at 14 um against 10 um, where the output common mode ends within 9 mV of vcmo at every corner. OTA2's pair has the same structure and left its output about 20 mV high. Doubling OTA2's fixed first-stage loads, so that its pair balances at equal currents, let the second integrator latch at power-up with its outputs near vdd and the common-mode pair off, so that change was withdrawn. Removing one vcm-side unit of OTA2's pair moved the output to 33 mV high, and adding two (seven against five) put it within 5 mV of vcmo.

## Settling of small steps

The settling bench first reported the slowest of all active phases. The slowest were phases with steps of 6 to 20 mV, where 0.1% of the step is 6 to 20 uV and the last microvolts of charge injection set the time. The bench is defined on the largest step into the real load, so the measurement now times the phase with the largest step, and it still reports the slowest phase for information. In the sign-off run of commit d7af269 the largest steps settle in 83 to 121 ns, and the slowest small-step phases (7 to 25 mV) take up to 158 ns to reach 0.1% of their own step.

## Loop-gain operating point at 125 C

The stability bench holds its operating point through 1 GOhm paths. At ss_hot and ff_hot, junction leakage through them put OTA1's outputs at 0.63 V instead of 0.5 V, so the loops and the output-extreme check were read at the wrong point. OTA1's paths are now 10 MOhm, whose poles stay below 50 kHz. OTA2's paths stay at 1 GOhm, because with 10 MOhm its operating point latched with an output at vdd. Its outputs sit 30 mV high at 125 C in that bench.

## Single-unit references

The second review of the first cut showed that one 5/1 reference unit set all of OTA1's sink current, so its threshold mismatch alone would move the output common mode by tens of millivolts, and that each line needed 150 to 200 ns to recover from a switching edge. The references for vbp1 and vbn1 are now four units, which adds about 54 uW (the supply power at tt went from 252 to 314 uW).

## Trim range across capacitor corners

The trim units are 1.0 by 1.2 um, small enough that the MIM model's edge term changes their value more than Cs1's across corners. The offset range is 16.0 mV at tt, 13.8 mV at ff_hot (low capacitance) and 18.3 mV at the slow corners (high capacitance), and the gain range 1.34% to 1.76%. Both still cover the untrimmed budgets of 10 mV and 1%.

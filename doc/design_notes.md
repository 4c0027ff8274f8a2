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

## Wrong-way kick of the DAC charge

OTA1 was switched on by the same delayed phase 2 that closes the DAC plate switches, so the review of the first cut took the wrong-way jump of its output at the start of the largest-step phase (-353 mV differential at ss_hot, then a slew to +211 mV) for a turn-on race. OTA1 now runs while p1d is low (en from p1db, enb from p1d), so it is on and holding its restored output about 7 ns before the right-plate and DAC switches close. The kick stayed: -337 mV at ss_hot with the held-state settling bench, against about -350 mV with the old enable (schematic runs on working copies of commit 772eac9). Its cause is the DAC charge itself. Cs1 delivers about 0.6 pC a side through switches with a 1 ns time constant, far faster than OTA1 can follow with its 50 uA tail, so the summing nodes jump by about 0.4 V differential and the outputs follow them through Ci1 until OTA1 has slewed the charge across. DAC switches a quarter as wide (w=1) cut the kick to -242 mV but stretched the settling from 120 to 131 ns at ss_hot, so the switches stay 4 um wide. On the extracted first integrator the largest step settles in 133.9 ns at ss_hot (CI run of commit bfbfaef), within the 150 ns limit and 13.9 ns outside the 120 ns stretch row; extraction adds 10 to 14 ns and the longer gap delay about 2 ns. The new enable also moved the order of OTA1's switches: the PMOS header now turns on one inverter delay before the NMOS footer, so at turn-on both outputs rise together, to 1.0 V at ff_hot. Driving the footer from p1b, ahead of the header, held that rise to 0.77 V but let the outputs dip to 0.28 V one nanosecond earlier, with the same settling time, so the simpler wiring was kept.

## Settling bench from held states

The settling bench ran 40 cycles at a 0.2 ns step to reach one large step in cycle 35. It now starts in phase 1 with `.ic` states on the summing nodes (x1 = 0.05 V held in Ci1), the second integrator (-0.1 V) and the comparator gates, so that the first active phase takes the loop's largest step at 0.7 of full scale (about 220 mV differential against a feedback of -1). An operating point leaves every switched capacitor at an arbitrary charge, and three of them had to be set for the first phase to be a normal one: Cs1's shorted right plates (otherwise a common-mode charge of about 0.5 pC reached the summing nodes with the DAC charge), the common-mode sense nodes of both OTAs (otherwise OTA1's output common mode sat at 0.64 V for several cycles), and the comparator gates (otherwise the first decision was arbitrary). At ss_hot the 40-cycle run of the old deck on the same circuit gives 118.9 ns for a 195 mV step and the held-state bench 120.0 ns for 220 mV, and at half the step (0.1 ns) the held-state bench gives 119.99 ns. The bench now stops once that first phase is over (0.25 us), which gives the same figure.

## Cost of the conversion run

The 400-cycle conversion took about 820 s of ngspice analysis at tt on an earlier, faster machine of this kind (82 s for 40 cycles with eight runs sharing the cores). Device evaluation is three quarters of it, and four to five Newton iterations at each of about 200 time points a cycle, most of them at the clock edges. With KLU, 40 cycles took 48 s at a 2 ns step and 40 s at 5 ns, against 82 s with the default solver at 1 ns, and a 10 ns step saved nothing more. The 28 decoupling units of OTA1's bias lines became four 28-finger devices with the same 10 um fingers, which gave the same end-of-phase values to 0.02 uV and saved 5%. Device bypass saved another 25% but moved the floating summing nodes by several millivolts at random steps, so it is not used, and neither is a looser truncation tolerance (trtol=10, 10% faster), which parted the bit streams within three cycles. Leaving out both trim blocks would have saved 22%, which is why the trims' cost is noted here. Each 40-cycle comparison starts from the same held states as the conversion bench, with the comparator latch and the second integrator set, because an operating point left the latch metastable and the first bit then depended on the step.

A second round at tt, on 40 cycles against a run at a 2.5 ns step, found no solver setting that cuts the cost without moving the states. A 20 ns largest step saved 15% of the Newton iterations but left one end-of-phase value 0.31 mV off. A looser truncation tolerance (trtol 10) on top saved 13% more and held the states within 0.05 mV in one circuit, but changed the third bit in the next. Larger trtol, chgtol of 1e-13 or 1e-12, reltol of 2e-3, and device bypass with reltol 1e-4 each changed the first bits or moved a state by more than 1 mV, and Gear integration took 60% more iterations. Raising the Newton limit per time point changed nothing, so the rejected time points are all truncation-error ones. A clock with smooth edges and no breakpoints cut the time points by two thirds but let the solver step over the clock edges, which moved every bit. A 10 ns largest step with the 5 ns print step, the one setting left that held, saved 9% of the iterations, and over the full 400 cycles at tt it kept the end-of-phase values within 0.039 mV of the 5 ns run over the 19 phases before the streams parted and decoded 0.024% of span apart (0.24878 against 0.24927, the 5 ns run being the CI run of commit 6a69239), so the conversion now runs with it. The rest of the cost was cut in the circuit.

The trim bench integrates the trim branches' charge into held summing nodes, so its largest step sets its accuracy. At 0.2 ns instead of 0.1 ns, the figures at tt moved by 0.6% (offset at code +31, 15.95 against 16.04 mV), 1.0% (gain at code +15, 1.530 against 1.546%), 0.2% (end-step ratio) and 0.01 fC (common-mode charge), far inside their rows, and the bench took half the time, so it runs at 0.2 ns. At 2 ns the Cs1 reference charge alone moved by 1.4%, which is why the step is not larger. CI also runs four simulations at a time instead of eight, because 40 cycles of the conversion took 49% more CPU with four runs sharing the cores than alone, and the 400-cycle runs of CI took 61% more with eight.

## Multi-finger devices in OTA2 and the bias block

OTA2 and the bias block had each parallel group of equal units written as separate instances (for example ten 5 um units for each of OTA2's input devices). Each group is now one instance with nf fingers of the unit's width, the drains on nf/2 shared stripes. The kit's mismatch term scales with one over the square root of the whole device's W L, so one draw for an nf-finger device has the spread of the nf units' mean. This took the modulator from 537 to 483 transistors and a conversion cycle's cost down by about 8% (40 cycles at tt, 39,136 Newton iterations at 2.11 ms against 38,814 at 2.30 ms with four runs sharing the cores). OTA2's phase margin is 81.5 deg at tt (stability bench, `signoff sim` at tt), because its drains lost half of their junction area. The first integrator keeps its separate units, because it is drawn and extracted finger by finger. On this machine, which ran the first conversion deck's 40 cycles in 315 s (the calibration run of the Cost of CI section of the README), the 400-cycle conversion at ff_hot then took 788 s of CPU, 13.1 minutes, with the machine otherwise idle.

## Drawing the first integrator

The first integrator is drawn by `layout/integrator1.py`. The first drawing was 264.70 by 190.97 um (50,548 um2); the drawing around the quieter OTA1 is 264.70 by 204.06 um (54,016 um2). These faults were met on the way to a clean Magic and KLayout DRC and an LVS match:
- The load row's end dummies had their source and drain shorted but their gates on vddo, so LVS kept them as devices (16 against 14 PMOS). Each dummy gate is now tied to its own diffusion.
- Neighbouring 0.15 um fingers had poly pads of one net 0.17 um apart (poly.2). They are one poly bar now.
- The via3 grid of the small MIM units sat 50 nm from the metal 4 edge (m4.3, met4.3). It is inset by 0.5 um.
- A spine's via3 landed on its own stub's via3 and made an oversized cut (via3.1_b). Spines avoid every metal 4 shape now.
- The inner dummy capacitors had no metal 3 plate under them (capm.11). Every dummy has its plate.
- Top plates wider than 3 um need 0.4 um to a strip that crosses them, not 0.3 um (m4.5ab, met4.5b). The plates are 0.1 um narrower.
- A single band of capacitors made 447 um buses with 45 fF between the summing nodes and 60 fF between the outputs. Folding the array to 4 rows of 13 with the columns paired (P P N N) brought the output coupling to 19 fF.
- That array turned input common mode into offset. Cs1's N-side columns sat beside the common-mode units' vcm lanes and the P side's did not, so rn had 16.3 fF to vcm against 0.8 fF for rp, and the untrimmed offset on the extracted block at tt went from -1.08 mV at an input common mode of 0.1 V to +1.04 mV at 0.4 V (0.01 mV on the schematic). The array is now 4 rows of 14, its right half the mirror of the left with P and N swapped and drawn mirrored, with channel tracks in an order that reads the same from both ends (x1n sump cmn rn ln vss lp rp cmp sumn x1p). A full mirror needs an even column count, because a centre column maps onto itself. Every P plate now sees the nets of its N twin within 0.48 fF, and the offset is -0.021, +0.024 and -0.016 mV at input common modes of 0.1, 0.25 and 0.4 V (offset bench, extracted, tt). The mirror costs 6.7% more area and raises the coupling between the outputs from 19 to 31 fF.
- OTA1's PMOS load fingers had their P and N centroids 2.84 um apart in their row. The new drain order puts them 0.2 finger apart, and the tail 0.4 finger off centre.

The second drawing met two faults of its own. The sinks' new source nets (degn and degp) were not in the channel's track order, so they took tracks above foldp and a dummy's gate wire crossed a foldp wire; they are now listed below the folding nodes. The NMOS row nearly doubled in width, which moved the common-mode sense capacitor's x1n plate wire onto the array's plate wires, so that row is now offset by 2.5 um from the array's centre. With 15 sink units a side the sinks cannot be common-centroid: they sit in islands of 8, 8, 7 and 7 around their resistors, with the two sides' centroids 3.8 um apart, and the 30 resistors repeat A B B A with their centroids 0.06 um apart.

Extraction adds 10 to 14 ns to the settling of the largest step. Zeroing one group of extracted capacitors at a time at tt gave about 6 ns for Ci1's bottom plates to the substrate (about 130 fF an output, fixed by the MIM orientation), about 3 ns for the MIM fringe that Magic adds (5% on Ci1 and on Cs1, so their ratio holds to 0.5%), and about 2.6 ns for the summing-node wiring (about 100 fF a node). The clock lines couple at most 0.2 fF onto a summing node. The first drawing carried 46 shorted dummy transistors; the second carries 12 and two dummy resistors on vss, which LVS drops and the extracted netlist keeps.

## Corner crossings

Each block's shortest bench was run once at five crossings of the specification's ranges beyond the sign-off corners: ss_cold_hv (ss, 1.98 V, -40 C, high R and C), ff_hot_lv (ff, 1.62 V, 125 C, low R and C), ff_cold (ff, 1.98 V, -40 C, low R and C), ss_hot_lowrc (ss, 1.62 V, 125 C, low R and C) and ff_hot_highrc (ff, 1.98 V, 125 C, high R and C). `benches/crossings.toml` adds these corners to the project's benches and runs outside CI (`make crossings`). The figures below are from the schematic of commit a2a183c, made by `signoff sim benches/crossings.toml BENCH --corner NAME`, except where a row names a later run.

The non-overlap gap missed its 4 ns at ff_cold (3.33 ns), because the long-channel gap inverters are faster cold than hot at 1.98 V and had been trimmed at ff_hot. With L = 1.85 um instead of 1.6 um the gap is 4.30 ns at ff_cold and 5.62 ns at ff_hot (`signoff sim benches/crossings.toml edges --corner ff_cold,ff_hot` at commit e092384), and p2d comes 1.0 to 2.3 ns later, which the first integrator's settling carries. The gap is now a row at ff_hot in the sign-off configuration and at ff_cold in the crossing configuration. The quantizer bench gave wrong 1 mV decisions at ff_hot and ff_hot_highrc with its 0.1 ns step; at 0.02 ns they are right at every corner, so the bench now runs at 0.02 ns. One 10 uV decision in two stays wrong at every ff corner even at 0.01 ns, which points to about 10 uV of comparator offset or hysteresis. That is not traced further, because the two integrators ahead of the quantizer shape it like quantization error.

| Bench | Figure | ss_cold_hv | ff_hot_lv | ff_cold | ss_hot_lowrc | ff_hot_highrc | Limit | Result |
|---|---|---|---|---|---|---|---|---|
| stability | OTA1 phase margin (deg) | 89.7 | 89.5 | 88.2 | 90.1 | 89.8 | at least 55 | met |
| stability | OTA2 phase margin (deg) | 84.9 | 77.1 | 80.3 | 76.0 | 82.6 | at least 55 | met |
| stability | OTA1 common-mode loop phase margin (deg) | 90.3 | 90.8 | 90.1 | 90.7 | 90.6 | at least 55 | met |
| stability | OTA2 common-mode loop phase margin (deg) | 87.1 | 84.2 | 85.2 | 83.6 | 86.5 | at least 55 | met |
| stability | OTA1 loop gain at 1 Hz (dB) | 55.7 | 49.4 | 54.8 | 52.1 | 50.1 | 60 planned, no row | below plan |
| decision | ready before p2d, 10 uV (ns) | 3.04 | 5.52 | 2.51 | 6.03 | 3.38 | above 0 | met |
| decision | ready before p2d, 1 mV (ns) | 3.24 | 5.32 | 2.86 | 6.37 | 3.57 | above 0 | met |
| decision | wrong bits of 2, 1 mV, 0.02 ns step | 0 | 0 | 0 | 0 | 0 | 0 | met |
| decision | wrong bits of 2, 10 uV, 0.02 ns step | 0 | 1 | 1 | 0 | 1 | 0 | missed at ff corners |
| edges | gap, p1 and p1d low to p2 high (ns) | 4.10 | 6.04 | 3.33 | 7.59 | 4.31 | at least 4 | missed at ff_cold, mended |
| edges | gap, p2 and p2d low to p1 high (ns) | 4.10 | 6.05 | 3.33 | 7.58 | 4.31 | at least 4 | missed at ff_cold, mended |
| edges | bit change after p1d falls (ns) | 0.99 | 1.15 | 0.72 | 1.57 | 0.83 | above 0 | met |
| int2_block | c, d | 0.4998, 0.1000 | 0.4996, 0.1001 | 0.4998, 0.1000 | 0.4995, 0.1001 | 0.4996, 0.1000 | 1/2, 1/10 | as planned |
| int2_block | settling to 1%, rising step (ns) | 73.5 | 74.1 | 54.9 | 72.4 | 99.7 | 150 planned | met |
| trim | mean step at +31 over the step at +1 | 1.044 | 1.070 | 1.074 | 1.083 | 1.046 | 0.9 to 1.1 | met |
| trim | common-mode charge at +31 (fC) | 0.05 | 0.04 | 0.22 | -0.02 | 0.18 | -2 to 2 | met |
| trim | offset at code +31 (mV) | 18.34 | 13.86 | 13.88 | 13.83 | 18.29 | 12 to 20 | met |
| trim | gain at code +15 (%) | 1.77 | 1.34 | 1.35 | 1.33 | 1.77 | 1.2 to 2.0 | met |

The first integrator's settling and the start-up bench were not run at the crossings.

### Crossings of the current design

`make crossings` was run again after OTA1's redesign, once on commit e0b51fb and once on the mended quantizer (working copy of commit 71c37bb, with the hold bench added), every block bench at every crossing, the first integrator extracted in the settle and start-up benches. Both runs agree in every figure that the quantizer does not touch. The table gives the second run.

| Bench | Figure | ss_cold_hv | ff_hot_lv | ff_cold | ss_hot_lowrc | ff_hot_highrc | Limit | Result |
|---|---|---|---|---|---|---|---|---|
| stability | OTA1, OTA2 phase margin (deg) | 80.3, 85.2 | 80.8, 77.4 | 78.5, 74.0 | 80.9, 76.4 | 82.1, 82.8 | at least 55 | met |
| stability | common-mode loop phase margins (deg) | 91.6, 87.3 | 92.7, 84.3 | 91.7, 83.1 | 92.4, 83.9 | 92.8, 86.6 | at least 55 | met |
| stability | OTA1 loop DC gain (dB) | 57.3 | 52.3 | 57.6 | 55.3 | 50.5 | no row | |
| decision | ready before p2d, 10 uV and 1 mV (ns) | 4.04, 4.32 | 7.13, 7.10 | 3.73, 3.67 | 8.34, 8.61 | 5.05, 4.99 | above 0 | met |
| decision | wrong bits of 2, 10 uV, 0.02 ns step | 0 | 1 | 1 | 0 | 1 | 0 | missed at ff corners, as before |
| edges | gap, both ways (ns) | 5.30, 5.26 | 7.95, 7.89 | 4.32, 4.30 | 9.97, 9.87 | 5.65, 5.60 | at least 4 | met |
| hold | bit edges outside the window, 0.1 ns | 0 | 0 | 0 | 0 | 0 | 0 | met |
| hold | bit edges outside the window, conversion's settings | 0 | 0 | 0 | 1 | 0 | no row | a late 10 uV decision at ss_hot_lowrc, listed |
| hold | changes of the held bit, conversion's settings | 0 | 0 | 0 | 0 | 0 | 0 | met |
| int2_block | c, d | 0.4997, 0.1000 | 0.4996, 0.1001 | 0.4998, 0.1000 | 0.4995, 0.1001 | 0.4996, 0.0999 | 1/2, 1/10 | as planned |
| int2_block | settling to 1%, slower step (ns) | 73.7 | 75.3 | 55.8 | 73.3 | 101.1 | 130 | met |
| trim | offset at +31 (mV), gain at +15 (%) | 18.22, 1.74 | 13.81, 1.33 | 13.81, 1.39 | 13.81, 1.31 | 18.22, 1.79 | 12 to 20, 1.2 to 2.0 | met |
| trim | step ratio at +31, common-mode charge (fC) | 1.048, 0.07 | 1.070, 0.04 | 1.068, 0.04 | 1.086, 0.04 | 1.041, 0.08 | 0.9 to 1.1, within 2 | met |
| settle | largest step to 0.1% (ns) | 99.8 | 90.1 | 59.8 | 97.9 | 104.6 | 150 (120 stretch) | met |
| startup | output, summing-node common modes ready (cycles) | 8, 16 | 5, 15 | 6, 15 | 5, 14 | 11, 15 | 20 | met |

At ss_hot_lowrc a 10 uV decision of the hold bench resolved 11.6 ns after the falling edge at the conversion's 10 ns step. The first form of the bench counted it as a miss of the hold row, which led to that row counting only changes of the held bit (section Quantizer hold bench, rerun with the bench as it stands: 0 changes, 1 late decision). At the 0.1 ns step the same decision comes 3.8 ns after the edge and the decision bench gives 2.3 ns for 10 uV, so the late bit is the solver's hold on the StrongARM's balance point, as in the section on latch upsets, and no circuit change follows from it. It is listed here because the conversion's own bit-window row would count such a decision. An input that close to the threshold did not occur in the 400-cycle runs at the four sign-off corners.

## Untrimmed offset and OTA1's swing under mismatch

The offset bench runs the first integrator open loop, with its real neighbours and a driven bit, and fits the steps of x1 over two cycles against the bit. The run lasts three cycles and fits cycles 1 and 2, because the first active phase after the operating point is not a normal one (its fit was 2.5 mV off on two mismatch samples at tt), while cycles 1 and 2 gave the offsets of cycles 2 and 3 within 0.026 mV. Fitting four cycles instead moved the offset of each of three mismatch samples at tt by at most 0.1 mV and the cascode margin at ss_hot by 0.2 mV. Starting x1 at +50 mV, so that the alternating bit swings it about zero, makes the leak of Ci1 through OTA1's finite gain average out. A first version of the fit took the DAC level as half of vrefp - vrefn and reported a factor of 2, which a +5 mV input caught. With 20 mismatch samples on the schematic the offset spread with a sigma of 3.0 to 3.3 mV and a worst sample of -6.1 mV (ss_hot), so three sigma sits at the plan's 10 mV budget. The corners move each sample by well under 1 mV. OTA1's output common mode spreads by plus or minus 32 mV under mismatch, so at ss_hot with 0.7 of full scale the lowest settled output came to 0.378 V in the worst sample, against the 0.377 V that the plan sized the cascodes for, and the cascodes kept at least 87 mV above their saturation voltage. During the few nanoseconds of the DAC kick one output falls to 0.25 to 0.29 V and its cascode loses saturation, which the bench reports as `ota1_transient_low_v` and does not hold to a row. These figures come from the schematic, on a copy of the spice files of commit a2a183c and a first version of the deck that fitted eight cycles; the sign-off run holds the same rows on the extracted first integrator.

A temperature cannot be a parameter that alterparam changes in these decks. The run's `.temp` wins over `.option temp`, and a `.if` in a deck stops ngspice on the kit's undefined parameters. A bench that sweeps temperature inside one session must use `option temp` after each `reset`.

## Phase margin past a half turn

A planted fault that left out one of OTA2's Miller capacitors gave an OTA2 phase margin of 350.9 deg at tt, which met the 55 deg row. The loop's phase had climbed past 0 deg at the crossing instead of falling past -180 deg, and the measurement added 180 deg without folding. Margins are now folded into -180 to +180 deg, so that loop reads -9.1 deg.

## Start-up aid for the summing nodes

The common-mode capacitors return the summing nodes to vcm at only 3 to 4% a cycle, so after power-up they took 43 cycles at ss_cold to come within 25 mV of vcm (start-up bench at commit a2a183c). The start-up aid (`spice/startup_cm.spice`) switches six more 375 fF units a side onto the summing nodes, connected as the common-mode capacitors are, for a window of 36 to 44 cycles after a 2 us supply ramp (19 to 31 after a 20 us ramp), which corrects about 20% of the error a cycle. The window is counted in clock cycles: a 460 fF timer capacitor from vdd is lifted by the supply ramp, every phase 1 shares it with a 14 fF capacitor that phase 2 empties, and a Schmitt trigger closes the window at 0.28 to 0.31 of vdd. Its length depends on a capacitor ratio and a fraction of vdd rather than on a device current, but it also shortens with the ramp, because the pump already runs while the supply rises: at tt the window stays open 37, 31, 22, 13 and 5 cycles after ramps of 2, 10, 20, 30 and 40 us, and it has closed by the end of a 60 us ramp. Slow ramps still start cleanly, because the common-mode capacitors return the summing nodes during the ramp itself (both start-up figures are 0 cycles after 45 and 60 us ramps at ss_cold). The window opens only from the ramp's coupling onto the timer, so a supply that starts at 0.6 of its final value, or a brown-out that stays above about 0.55 V, leaves it shut. After a 30 us dip to 1.2 V at ss_cold the summing nodes were 172 mV from vcm and still 26 mV off 50 cycles later, returning at the common-mode capacitors' 3 to 4% a cycle, as without the aid. A start from a supply level (a detector that trips near 1.5 V with hysteresis, or a reset from the chip's power-on reset) is not built. With the window closed the plates stay at vcm, and the only new load on each summing node is one minimum switch, whose junction leaks about 7 pA to the substrate at 125 C, the same on both sides as every existing switch on these nodes. The summing nodes are now ready in 4, 7, 4 and 1 cycles at tt, ss_cold, ss_hot and ff_hot, and the output common modes in 4, 7, 4 and 3 (start-up bench, first integrator extracted, CI run of commit bfbfaef). Two earlier versions failed after a 1 us supply drop. A strong hold on the timer beat the ramp's coupling current, and a weak hold still lost a 20 us re-ramp because the Schmitt's rising threshold was out of reach. The hold was removed, so the timer now settles through its n+ diffusions alone, and the Schmitt has no NMOS-side feedback.

## Trim procedure's second pass

The plan's procedure reads the part at +-0.25 of full scale, sets both codes from the signed steps of the block simulation, reads again and moves each code one step toward the smaller residual. With a drawn step 30% off the simulated one, a 9 mV offset leaves the first code about five steps out, so one step cannot reach half a step. The second pass therefore scales each step by how far the first code really moved the reading and recomputes that code once. A code of zero measured no step, so it tries its neighbour instead. For each code the setting with the smaller residual is kept, with one more reading if that pair of codes was never read together. A trim takes four to eight readings, and the tests hold every case of a step 30% above or below nominal, of both signs, within half a step.

## Noise of OTA1

The model bench's `.noise` run of OTA1 in its active-phase connection gave an input-referred noise of 360 nV/rtHz at 1 kHz and 138 nV/rtHz at 10 kHz, falling to about 22 nV/rtHz at 10 to 20 MHz (tt, schematic OTA1 with the extracted wiring loads). The noise reaches the modulator's input multiplied by the capacitance that phase 1 resets over Cs1 (1.30, design review row 30), so in the 176 Hz to 10 kHz band that the SNDR counts the first drawing of OTA1 gave 33.8 uVrms against 10.6 uVrms of kT/C, and the model 73.7 dB of SNDR at tt (attempt 1, model bench at tt on the working copy of commit d25b97c). Attempts 2 and 3, on copies of the schematic, took the sinks to 20 by 4 um units and then also doubled the input pair. OTA1's in-band noise fell to 19.0 and 17.9 uVrms, which still limited the SNR to 78.2 and 78.6 dB before the quantization noise, and only the noise figures of those copies stand, because their drawn integrator kept the old sinks.

### Where the noise came from

The per-device noise summary of the `.noise` run (`noise ... 1`, every device's output noise at each frequency, referred to the input through the bench's own gain and multiplied by 1.30) splits OTA1's in-band noise into a white part, the 10 to 20 MHz floor over the loop's noise bandwidth (pi/2 times its unity-gain frequency), and a flicker part, the excess over that floor inside the band. The table gives the first drawing (scratch runs on copies of the schematic at commit 0614077).

| Device group | White, tt (uVrms) | Flicker, tt (uVrms) | White, ff_hot | Flicker, ff_hot |
|---|---|---|---|---|
| NMOS folding sinks | 12.1 | 28.9 | 14.7 | 30.8 |
| Input pair | 5.0 | 6.6 | 6.0 | 7.3 |
| PMOS loads | 4.6 | 5.1 | 6.0 | 6.4 |
| Common-mode pair | 2.9 | 5.0 | 3.6 | 5.9 |
| NMOS cascodes | 1.0 | 3.3 | 1.8 | 5.2 |
| Whole OTA1 and bias block | 14.2 | 30.7 | 17.5 | 33.3 |

The sinks' white noise per unit of transconductance was 2.3 times the input pair's, because they ran at 0.13 V of drain-source voltage, close to the edge of saturation. At a fixed load and feedback factor the input pair's own sampled white noise does not depend on its gm, so the white floor falls only by taking the sinks' and loads' share down against the pair's, and by a larger load.

### Candidates compared by `.noise`

Each candidate was written as a copy of `ota1.spice` and `bias.spice` and run through the noise and stability benches at tt and ff_hot (scratch runs on the working copy of commit 0614077, schematic). The noise figures below are the model's own estimate from each run's input-referred spectrum.

| Candidate | Change from the first drawing | OTA1 in band, tt (uVrms) | ff_hot | Outcome |
|---|---|---|---|---|
| c2 | tail 100 uA, pair 240 um, sinks 14 units of 8 by 4 um a side, loads 15 uA | 11.7 | | sinks at 0.15 V in triode, output common mode off by 17 mV |
| f4 | sinks of 9 by 6 um at a higher folding-node voltage, sink reference cascoded at the cascodes' density, 1.2 pF between the outputs | 8.4 | 9.5 (ss_hot) | tail (107 uA) above the sinks (71 uA) |
| g4 | sinks of 6 by 2 um over 10.7 kohm of poly each | 8.0 | 9.6 | tail above the sinks, see below |
| k1 | tail 75 uA, loads 31 uA, sinks 15 units | 11.6 | 14.6 | cascodes' current put the sinks in triode |
| m5 | tail 80 uA, loads 25 uA, 15 degenerated sinks of 8 by 2 um a side, 0.65 pF between the outputs | 10.1 | 12.6 | cascode margin missed under mismatch, see below |
| m12 | m5 with a stronger common-mode pair (6 units, 24/0.5 and 18/0.5 um, later 24/0.5 on both sides) and the folding nodes 13 mV lower | 10.3 | 13.0 | cascodes' noise at ff_hot, where the sinks leave saturation |
| n9 | m12 with its cascode-bias diode at L = 2 um, which tracks the cascodes from ss to ff: the folding nodes sit 7 mV lower at ss_hot and 18 mV higher at ff_hot | 10.1 | 12.3 | taken |
| m13 | m12 with 1.15 pF between the outputs | 9.8 | 12.4 | largest step at ss_hot in 123.2 ns on the schematic, too close to 150 ns once extracted |

### Cascodes cut off while slewing (g4)

The quietest candidate (g4, tail 107 uA against 71 uA a sink) settled the largest step at ss_hot in 133.1 ns on the schematic against 118.5 ns for the first drawing. The DAC kick puts about 0.3 V across the summing nodes, the input pair then hands one folding node the whole tail, and with the tail above the sink current that node charged to 1.1 V and cut its cascode off for about 90 ns, while the other output rose on 10 uA of load current alone. The taken design still lets the receiving cascode cut off in that kick, because one side's sinks (about 78 uA) are below the whole tail plus the common-mode share (about 95 uA). The excess is 17 uA instead of 36 uA, and loads of 26 uA instead of 10 uA pull the other output, so the folding node rises to 0.87 V at ss_hot and 1.09 V at ff_hot and is back at 0.20 V within the phase, and the largest step settles in 121 ns at ss_hot on the extracted block. Sinks of 18 units a side would keep the cascode on, at 15 uA more of supply and more sink noise (not simulated), so they were not taken.

### Cascode margin under mismatch (m5)

With m5 the cascode-swing row failed at ss_hot on the schematic, by as much as 42.7 mV in 12 of 20 samples. The new common-mode pair (5 units at L = 1 um, about 75 uS) was too weak for the spread of the folding currents, so OTA1's output common mode in the offset bench scattered from 0.40 to 0.47 V across samples, and the folding nodes sat at 0.22 V. A pair of 6 units at L = 0.5 um (about 110 uS) with its sense side wider, which centred the output common mode near 0.51 V, and a cascode bias that put the folding nodes at 0.21 V at ss_hot brought the least margin to 22.5 mV over the 20 samples (schematic, scratch copy of the working tree at commit 0614077). The lower folding nodes cost 0.4 uVrms of OTA1's noise at ff_hot. At ff_hot they also put the sinks' devices further out of saturation, so the folding nodes' impedance falls and the NMOS cascodes' flicker reaches the output (5.6 uVrms of the 9.6). The cascode-bias diode was a 0.5/0.5 um device in strong inversion, whose voltage fell from ss to ff faster than the weak-inversion cascodes'. At L = 2 um (1.2/2 um) it tracks them, the folding nodes sit at 0.20 V at ss_hot and 0.19 V at ff_hot, OTA1's noise at ff_hot falls from 13.0 to 12.3 uVrms and the least cascode margin over 20 samples at ss_hot rises from 27.9 to 30.9 mV (offset bench at ss_hot, extracted first integrator, commits c12919f and c64ccf6).

### Output common mode off vcmo

The skewed common-mode pair held OTA1's output common mode 14 to 25 mV above vcmo, and the CI run of commit 83fa5a1 failed the start-up rows at tt and ff_hot: the output common mode never came within 25 mV of vcmo for four cycles running (24.9 and 35.5 mV at the end of 50 cycles). The pair's two sides are now equal (24/0.5 um each), which puts the common mode within about 7 mV of vcmo at the operating point, and the cascode margin rests on the lower folding nodes alone. Start-up takes 6, 6, 6 and 5 cycles for the output common modes and 16, 14, 16 and 14 for the summing nodes at tt, ss_cold, ss_hot and ff_hot, and the least cascode margin over 20 samples at ss_hot is 11.9 mV (`startup` and `offset` on the extracted block, working copy of commit 83fa5a1).

### The design taken (attempt 4)

Each NMOS sink unit is an 8 by 2 um device over 10.7 kohm of high-resistance poly (about 53 mV at 5 uA). The resistor divides the device's channel and flicker noise by about 3.2 and adds less than it takes away, and the unit's gate is a fifth of a 20 by 4 um unit's, so the switched gate charge stays small. The bias reference uses four of the same units, and its cascode runs at the density of OTA1's cascodes, so its drain sits at the folding nodes' voltage and the sinks copy it even where their device leaves saturation (ss_hot and ff_hot). The tail is 16 units (80 uA), the input pair 360/0.5 um (about 740 uS at tt), the loads 5 units a side, the common-mode pair 6 units of 24/0.5 um on each side, and a 0.65 pF MIM capacitor between the outputs holds the loop's unity-gain frequency near the first drawing's (17.2 MHz at tt, 13.0 MHz at ss_hot). The sink line is decoupled by 54 pF.

On the extracted first integrator OTA1 gives 10.1 uVrms in band at tt (white 6.9, flicker 7.4) and 12.2 uVrms at ff_hot (white 8.7, flicker 8.6), against kT/C's 10.6 and 13.0 uVrms, and the model's SNDR is 80.0, 80.7, 79.2 and 78.7 dB at tt, ss_cold, ss_hot and ff_hot (CI run of commit 5210152). The 2^20-cycle spectra, which count flicker from 22 Hz, give 79.7, 80.9, 79.2 and 78.4 dB (`make spectra` at commit 5210152). The power is 344.9 uW at tt. The same model parameters give about 85.3 dB with the noise off, so the loop's own quantization noise is about 10 uVrms, and one 2^16-point spectrum moves by about 0.7 dB with its noise seed (two seeds of the m5 parameters at tt gave 79.5 and 80.2 dB). At ff_hot the three parts are close in power, so a further dB needs less kT/C as well as a quieter OTA1. The kit models no flicker noise for the high-resistance poly, so the resistors count with their thermal noise only.

## Flicker noise of the degeneration poly

The kit gives `sky130_fd_pr__res_high_po` no flicker noise, so OTA1's noise above counts only the thermal noise of its 30 degeneration units (0.35 by 10 um, about 10.7 kohm and 5 uA each). ngspice's resistor adds a flicker current noise of kf I^af / (W L f^ef) when its model card sets kf, and because the kit sets `scale=1u` the body's W and L enter in metres, so kf is in m2. A `.noise` deck with 5 uA through one unit gave exactly that term (7.5e-20 A2/Hz at 1 Hz for kf = 1e-20 m2), ten times the power at ten times kf and four times the power at twice the current.

The range of the Hooge parameter was taken from these papers:

| Hooge parameter | Source |
|---|---|
| 1.26e-6 | S. L. Jang, "A model of 1/f noise in polysilicon resistors", Solid-State Electronics, 1990, fitted to phosphorus-doped poly |
| 1e-4 | "1/f noise sources", IEEE Transactions on Electron Devices, vol. 41, 1994, the mobility noise of homogeneous semiconductors, which damage to the crystal can raise by orders of magnitude |
| 1.45e-3 | "An analytical model for 1/f noise in polycrystalline silicon thin films", 1990, low to moderately doped poly |

Two more papers give no number but bear on the choice. "Low frequency noise in heavily doped polysilicon thin film resistors" (1998) found p-type poly almost an order of magnitude noisier than n-type, and its noise independent of temperature. "A physically based model for low-frequency noise of poly-silicon resistors" (R. Brederlow, W. Weber, C. Dahl, D. Schmitt-Landsiedel and R. Thewes, IEDM 1998) found such resistors much noisier than circuit simulators predicted. No value for SKY130's high-resistance poly was found, and none was measured.

Hooge's relation gives S_I/I^2 = alpha / (N f), where N = W L / (q mu R_s) is the number of holes in the body, so kf = alpha q mu R_s with af = 2. The conversion uses the kit's nominal 325 ohm/sq and a hole mobility of 65 cm2/Vs, which is an assumption taken from crystalline silicon at the body's resistivity (5.9 mohm cm over the kit's 0.18 um poly) and not from a source. Grain boundaries lower the mobility, which means more holes at the same sheet resistance and less noise, so kf errs high. It also errs high at ff_hot, where the sheet resistance is 277 ohm/sq. The same kf is used at both corners, because the p-type noise did not depend on temperature, although that paper measured only from -60 to 50 C and 125 C lies beyond it. The three Hooge parameters give kf = 4.3e-25, 3.4e-23 and 4.9e-22 m2.

You can repeat the runs with `make poly-flicker`. It writes a copy of OTA1's schematic under `build/poly_flicker` in which the 30 degeneration units use a copy of the kit's cell with kf on the body (the heads keep the kit's model), and runs the model bench at tt and ff_hot through a copy of the sign-off configuration that takes this schematic for OTA1. It also runs the copy without flicker as the reference and once at 100 times the top of the range. The noise bench simulates OTA1's schematic with the extracted wiring loads, as in the sections above, and the high-resistance poly of the bias block (four reference units) and of OTA2 (two units) keeps the kit's model. The table gives the model's figures with the noise estimated from `.noise` (`make poly-flicker` on the worktree of commit e0b51fb). OTA1's white noise stays at 6.86 uVrms at tt and 8.67 uVrms at ff_hot in every case.

| Case | kf (m2) | Flicker, tt (uVrms) | In band, tt | SNDR, tt (dB) | Flicker, ff_hot | In band, ff_hot | SNDR, ff_hot | Loss at ff_hot (dB) |
|---|---|---|---|---|---|---|---|---|
| no flicker | 0 | 7.383 | 14.611 | 79.99 | 8.580 | 17.807 | 78.70 | 0 |
| low | 4.3e-25 | 7.383 | 14.611 | 79.99 | 8.580 | 17.807 | 78.69 | 0.000 |
| middle | 3.4e-23 | 7.385 | 14.612 | 79.81 | 8.582 | 17.808 | 78.82 | 0.000 |
| high | 4.9e-22 | 7.409 | 14.625 | 79.26 | 8.605 | 17.819 | 78.68 | 0.006 |
| 100 times high | 4.9e-20 | 9.637 | 15.875 | 79.37 | 10.809 | 18.986 | 77.86 | 0.557 |

The loss is 10 log10 of the model's in-band noise power (kT/C, OTA1's white floor and its flicker) over that of the run without flicker. It leaves the loop's quantization noise out of the budget, so it is an upper bound. At the top of the range the poly adds 0.66 uVrms in band at ff_hot and 0.62 uVrms at tt, a loss of at most 0.006 and 0.008 dB. The bound reaches 0.3 dB only at about 52 times the top of the range at ff_hot (kf = 2.6e-20 m2) and 40 times at tt, so the degeneration poly needs no more area. Note that the model's SNDR moved by as much as 0.73 dB between runs whose noise differed by 0.01 uVrms, because a slightly different noise level gives a different realization of the same seed. That is the scatter of one spectrum given above, and the noise figures, not the SNDR, carry the comparison.

## Planted fault of the gain trim

A first planted fault moved one weight-8 unit of the gain trim's sump side onto the sumn side's right plate. It lowered the model's gain step from 0.101% to 0.087% a code at tt, which is inside the 0.08% to 0.134% that code 15 needs for the 1.2% to 2.0% range, so the trim would still have worked and no row failed. A slip that matters is the sign-select pair of the sump side's bit-1 branch with its gates swapped. It halves both signed steps (0.050% and -0.049% a code at tt), below the range that the trim needs, and the model bench's step rows catch it.

## Block simulations inside the command benches

The model and conversion benches build their ngspice decks from the project's own benches on the sign-off header and netlist. Three faults were found while doing so. The second integrator's block bench carried its own `.lib` call of the kit, which a command bench must drop, as signoff drops it from a deck bench. The settling deck needs the quantizer and the kit's standard buffer of the top level, so both benches list every cell and include the kit's standard-cell netlist. The offset bench probes OTA1's folding nodes by their schematic names (`xint1.xota.foldn`), which the extracted first integrator has as flat names (`xint1.xota_foldn`), so the probes are rewritten to the extracted names.

## False operating point of OTA2 under mismatch

The stability bench closes both OTAs' loops at DC through large resistors for its operating point, and those paths hold each of OTA2's summing nodes at its output less 0.25 V. High outputs therefore carried the summing nodes past about 0.52 V, where OTA2's input pair is off, which left a second DC solution with both outputs at the supply. In 6 of the 20 mismatch samples at ss_cold of `make trim-samples` (commit a8512bc) gmin stepping landed there, OTA2's loop gain read about -240 dB and the trim procedure stopped. The model and conversion benches check that both OTAs' outputs sit between 0.3 and 0.7 V at that operating point and stop with an error otherwise, so such a sample fails by name. A `.nodeset` cannot help, because every run falls back to gmin stepping, and a passive DC path to vcm on the summing nodes moved OTA2's DC gain by about 0.5 dB at ss_hot and ff_hot. The bench now has a small comparator of kit devices that pulls OTA2's outputs to ground once the sense node's DC level passes 0.4 V, joined through 1e13 H chokes so that it acts at DC only. Every stability figure at the four corners is unchanged, and 40 of 40 samples at ss_cold (two seeds) land in the true state (scratch runs on the working copy of commit 0614077).

The circuit itself leaves that state. The recovery bench starts the second integrator with its summing nodes at 1.5 V and its outputs at 1.6 V, the first integrator's outputs held at vcmo, and counts the cycles until both common modes are within 25 mV of vcmo and vcm at the end of phase 1: 10, 12, 9 and 6 cycles at tt, ss_cold, ss_hot and ff_hot, and at most 13 over 20 mismatch samples at ss_cold. OTA2's settled output common mode spreads from 0.476 to 0.526 V over those samples, so one sample (7) is counted only because it passes 24.8 mV on its way to 25.8 mV. A sample with a little more common-mode offset would never count as recovered although it has recovered, so the 25 mV window on OTA2's output common mode has almost no margin under mismatch. At tt, ss_hot and ff_hot, which the row does not sample, 11 of 60 mismatch samples settle 25 to 35 mV below vcmo and are never counted (recovery bench with 20 samples a corner, working copy of commit 11f812c).

## Latch upsets in the conversion run

The 400-cycle conversion records of commit e0b51fb, read cycle by cycle, showed the quantizer's bit changing early in phase 1, about 6 to 12 ns after the rising clock edge, in 178 of 398 checked cycles at tt, 15 at ss_cold, 18 at ss_hot and 167 at ff_hot. Each such change gave the second integrator's DAC (Cd2, which takes the bit in phase 1) the wrong sign, so x2 missed its difference equation by 100 mV in exactly those cycles, while the first integrator followed its own equation in every cycle (next section). The loop then ran in long patterns of equal bits, and the DC rows still passed because a sinc2 over 256 bits averages them away.

A 15-cycle copy of the conversion deck at tt with the quantizer's nodes saved showed where it happened. In the solver step that carried p1 from 0 to 1.59 V (6.2 to 7.0 ns after the clock edge), the StrongARM, still evaluating and latched, jumped to its other state (the low output at 1.48 V with lat still low), and the SR latch took it through its set and reset inputs. lat then rose about 1 ns later with the lat node and the outputs ringing by about 0.1 V from step to step, the trapezoidal rule's mark of a step much longer than the nodes' own time constants. The same quantizer does not flip when the solver is made to resolve those edges:

| Run of commit e0b51fb's quantizer, tt | Largest step | Bit edges outside the window |
|---|---|---|
| 15-cycle conversion, trapezoidal rule | 10 ns | 12 |
| the same at 1 ns | 1 ns | 0 (one at the start from the initial condition) |
| the same with Gear's rule | 10 ns | 1 |
| hold bench, 9 decisions | 0.1 ns and 0.02 ns | 0 at every corner |
| hold bench at the conversion's settings | 10 ns | 11 (tt), 6 (ss_cold), 0 (ss_hot), 1 (ff_hot) |

So the flip is the solver's, not the circuit's: a step of several ns across the p1 and lat edges lets Newton's method settle the latched StrongARM in its other stable state. But the rows judge the conversion run, so its loop was not the model's loop. Three remedies were compared. A 1 ns largest step took 1.8 times the analysis time of the 15-cycle run (both runs sharing the machine), which would add about 25 CPU-minutes to every CI run and still leave the held bit at the mercy of the next solver setting. Gear's rule at 10 ns took 1.6 times as long and still left one flip in 15 cycles. The taken fix is in the circuit: set and reset reach the SR latch only while clk is low. The window opens at the falling clock edge, before lat falls, and shuts at the rising edge, at least 4 ns before p1 closes the track switches and lat resets the StrongARM, so nothing that the comparator does in phase 1 reaches the held bit, whether the solver or a real reset spike makes it. Two NOR gates with the clock pin take the place of the inverters in front of the latch, with their pull-up sized as the inverters', and `ready` keeps the ungated decision, which lasts until lat rises, so that DAC1's plates still open after p2 at the end of phase 2. The decision bench's margin before p2d rises is 5.41, 5.87, 8.34 and 5.09 ns for a 10 uV input at tt, ss_cold, ss_hot and ff_hot (schematic, `signoff sim benches/blocks.toml decision` on the working copy of commit 71c37bb). The quantizer's supply current in the edges bench is 0.48 uA at tt and 2.49 uA at ff_hot.

A 15-cycle copy of the conversion deck at tt with the mended quantizer's nodes saved shows the gate's outputs falling within 0.34 ns of the rising clock edge and staying below 5 mV through phase 1, while the StrongARM holds its decision until lat rises and then resets, the latch's output steady through every phase 1 and Cd2's gates following it (working copy of commit 38c1a25). With the fix, the 400-cycle runs count no bit edge outside the window and no miss of either equation at tt, ss_cold, ss_hot and ff_hot. The worst residuals are 0.54 mV (x1) and 0.22 mV (x2), and the model minus transistors on the decoded value fell from 0.140% to 0.018% of span at tt (convert bench on the working copy of commit 71c37bb, transistors, first integrator extracted). At the conversion's settings a 10 uV decision is not reliable: the trapezoidal rule holds the StrongARM near its balance point through phase 2, and three of the hold bench's four 10 uV decisions come out wrong at every corner. Such an input is within microvolts of the quantizer's threshold, and the loop equations take the bit that the latch actually held, so the check stays valid.

## Quantizer hold bench

`benches/hold.sp` drives the quantizer from the real clock generator, loaded as in the modulator (`benches/clock_load.spice`, which the edges and decision benches share), through 1 kohm and 1 pF from the second integrator's output. The input moves early in phase 1, as OTA2 integrates, and takes nine decisions: +0.2 V, -0.2 V, -0.2 V, +0.2 V, +0.2 V, -10 uV, -10 uV, +10 uV and +10 uV. Every held bit then meets the reset with the next input of either sign at either size. The input starts at -0.2 V, so that the first decision is a real change from the low bit of the initial condition (the latch is open while clk is low and takes the operating point's decision before the first edge). The deck runs twice, at a 0.1 ns largest step and at the conversion's own settings (KLU, 10 ns), and `python3 -m fluxsd.post hold` counts the bit edges and the wrong decisions. At the 0.1 ns step every bit edge must come within the 10 ns after a falling clock edge. At the conversion's step a 10 uV decision comes 9 ns or more after the falling edge, because the trapezoidal rule holds the StrongARM near its balance point, so that row counts only edges between a rising clock edge and the next falling edge, the changes of the held bit, and the late decisions are printed apart (`window_misses_conversion`). The bench also prints the latest decision after a falling edge (`decision_ns`), which gives the mismatch samples an analog figure beside the counts. The 0.1 ns step counts the same upsets as the decision bench's 0.02 ns on both quantizers (0 at tt and ff_hot for the mended one, 0 at tt for the first one); the 0.02 ns step does get one more 10 uV decision wrong at ff_hot, the known offset of about 10 uV. The mismatch rows run the first five decisions only, the four 0.2 V transitions, because they make the largest step at the comparator's gates when the track switches close 1 ns before the reset.

| Hold bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| commit e0b51fb's quantizer, 0.1 ns | 0 | 0 | 0 | 0 |
| commit e0b51fb's quantizer, conversion's settings | 11 | 6 | 0 | 1 |
| mended quantizer, 0.1 ns | 0 | 0 | 0 | 0 |
| mended quantizer, conversion's settings | 0 | 0 | 0 | 0 |

These are the rows' counts (schematic, `signoff sim signoff/fluxsd.toml hold --samples 0` with the bench as it stands, on the quantizers of commits e0b51fb and 71c37bb). The latest decision at the 0.1 ns step is 2.58, 5.53, 3.76 and 2.35 ns after the falling edge at tt, ss_cold, ss_hot and ff_hot, and 2.18 to 2.22 ns over two mismatch samples of the five-decision run at tt. A run of both steps takes 33 to 36 s of CPU, a five-decision mismatch sample about 17 s. The planted fault ties the latch's enable to vss, so the latch listens through phase 1 as before, and the conversion-step row catches it.

## Loop equations in the conversion run

The convert bench checks the transistor run against the model's loop, cycle by cycle. Every crossing of half the supply by `bit` must come within 10 ns after a falling edge of `clk`. Crossings before the first clock edge are left out, because they belong to the initial condition. In each whole cycle the bit is sampled at the rising edge, x1 2 ns before that edge and x2 2 ns before the next falling edge. The residuals r1 and r2 are taken against the model's update, with the bench's own block parameters and input. A cycle misses when |r1| exceeds 20 mV, a tenth of the 200 mV step of a wrong DAC1 bit, or when |r2| exceeds 25 mV, a quarter of the 100 mV step of a wrong bit at Cd2. The first rising edge ends the phase 2 that began with the record, and the next one only starts the recursion. The last rising edge has no falling edge in the record, so 398 of the 401 cycles are checked. You can read the counts as `bit_window_misses`, `loop_x1_misses` and `loop_x2_misses` in the bench's output. A correct loop counts 0 in each.

The table gives the counts for the convert bench on commit e0b51fb's design with x2 saved (transistors, first integrator extracted).

| Corner | Window misses | x1 misses | x2 misses | Worst r1 (mV) | Worst r2 (mV) | r2 rms of the other cycles (mV) |
|---|---|---|---|---|---|---|
| tt | 187 | 0 | 178 | 1.8 | 100.1 | 0.42 |
| ss_cold | 16 | 0 | 15 | 0.3 | 100.2 | 0.10 |
| ss_hot | 18 | 0 | 18 | 0.3 | 100.1 | 0.12 |
| ff_hot | 175 | 0 | 167 | 1.7 | 100.1 | 0.29 |

Every x2 miss is a cycle in which the quantizer's latch flips early in phase 1, so that `bit` reads the opposite of the held bit at the end of phase 1, and no other cycle shows this. The window count is higher for two reasons. It also counts crossings in the cycles that are not checked. It also counts short pulses that return to the held bit before the falling edge (four at tt and two at ff_hot), in which Cd2 still takes the right bit. In 154 of the 178 misses at tt the next decision equals the held bit, so the flip is undone 2 ns after the falling edge and counts once. At ss_hot the first integrator swings to -106 mV before the first clock edge, while the circuit leaves its initial condition, which is why the check starts at the first rising edge after a falling one.

# fluxsd

fluxsd is the housekeeping ADC of a power-management chip: a second-order, 1-bit, fully differential delta-sigma modulator hard macro on SKY130. It reads divided rail voltages and sense-amplifier outputs over a 10 kHz band at 128 times oversampling from a 2.56 MHz clock, on 1.62 to 1.98 V and -40 to 125 C. The first integrator is a switched opamp: its OTA is powered only from the end of phase 1 through its integrating phase, and its outputs drive the second integrator's sampling capacitors directly, so no floating series switch is left to fail in slow, cold silicon at 1.62 V. Both OTAs have PMOS inputs at a 0.25 V common mode, so every switch is an NMOS between 0 and 0.5 V or a PMOS at the supply.

```
            +---------------- trim_offset, trim_gain (static ofs[5:0], gain[4:0])
            |
 inp,inn -->+ integrator1 --x1--> integrator2 --x2--> quantizer --+--> bit
            | (ota1, cmfb,        (ota2, cmfb,        (level shift, |
            |  switched opamp)     Cd2 DAC)             StrongARM,   |
            ^  startup_cm (summing nodes to vcm after power-up)        |
            |  DAC1 (Cs1 to vrefp/vrefn by the bit)                   |
            +------------------------- clockgen <-- clk --------------+
                                           bias <-- ibias (5 uA)
```

## Loop

With phase 1 while clk is high and phase 2 while it is low, the modulator computes x1[n] = x1[n-1] + a1 (u[n] - v[n]), x2[n] = x2[n-1] + c x1[n] - d v[n] and v[n+1] = sign(x2[n]), with a1 = 1/5, c = 1/2 and d = a1 c = 1/10, so the noise transfer function is (1 - z^-1)^2. Full scale is +-0.5 V differential.

## Ports

| Pin | Kind | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| inp, inn | analog input | 0 to 0.5 V each | full scale +-0.5 V differential |
| vrefp, vrefn | reference | 0.5 V, 0 V | DAC levels |
| vcm | reference | 0.25 V | OTA input common mode |
| vcmo | reference | 0.5 V | OTA output common mode |
| ibias | bias | 5 uA into the pin | bench bias current |
| clk | digital input | 2.56 MHz, 50% duty | phase 1 while high |
| ofs5 to ofs0 | static digital | 100000 is zero | offset trim, sign and magnitude; ofs5 = 1 raises the reading |
| gain4 to gain0 | static digital | 10000 is zero | gain trim, sign and magnitude; gain4 = 1 raises the gain |
| bit | digital output | valid from within 10 ns after the falling clk edge to the next | 1 means the input is above the feedback level |

## Results

The first integrator is drawn (`layout/integrator1.py`, 264.70 by 204.06 um, 54,016 um2) and every transistor bench of the modulator simulates its Magic extraction, with every other block from its schematic. The figures below come from the CI run of commit 6e6f7e8 on a clean clone with an empty HOME (`.ci/run`, ngspice 45, SKY130 models), which ended in SIGNOFF PASS for both `signoff/fluxsd.toml` and `signoff/integrator1.toml`, with `signoff/pending` empty. The limits are the specification's, and the corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 125 C, high R and C) and ff_hot (1.98 V, 125 C, low R and C). The datasheet (`doc/datasheet.md`) has the same results with the model's parameters and the longer records.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| DC error of the 400-cycle run at +0.25 of full scale, sinc2 over 256 bits (% of span) | within 1 | extracted first integrator | -0.018 | -0.024 | -0.037 | -0.024 |
| Model minus transistors on that decoded value (% of span) | within 0.5 | model and extracted first integrator | 0.018 | 0.024 | 0.037 | 0.031 |
| Bit-pin edges of that run outside the 10 ns after each falling clock edge | 0, own row | extracted first integrator | 0 | 0 | 0 | 0 |
| Cycles of that run missing the loop equations, x1 by 20 mV and x2 by 25 mV, of 398 | 0, own rows | extracted first integrator and block figures | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Worst residual of x1 and x2 in those cycles (mV) | | extracted first integrator and block figures | 0.33, 0.13 | 0.19, 0.21 | 0.18, 0.22 | 0.54, 0.14 |
| Quantizer hold bench, bit edges outside the window at 0.1 ns and changes of the held bit at the conversion's step | 0, own rows | schematic | 0, 0 (also over 20 samples) | 0, 0 | 0, 0 | 0, 0 |
| Quantizer hold bench, latest decision after the falling clock edge at 0.1 ns (ns) | | schematic | 2.58 (2.17 to 2.22 over 20 samples) | 5.53 | 3.76 | 2.35 |
| First integrator settling of the largest step to 0.1% (ns) | 150 (120 stretch) | extracted first integrator | 92.5 | 105.6 | 122.4 | 64.4 |
| Step of that phase (mV) | 200, own row | extracted first integrator | 223.3 | 223.3 | 222.0 | 224.8 |
| OTA1 loop phase margin (deg) | 55 | schematic | 80.9 | 81.1 | 82.6 | 80.3 |
| OTA2 loop phase margin (deg) | 55 | schematic | 81.5 | 84.5 | 81.0 | 77.7 |
| OTA1 common-mode loop phase margin (deg) | 55 | schematic | 91.9 | 91.8 | 92.5 | 92.5 |
| OTA2 common-mode loop phase margin (deg) | 55 | schematic | 85.9 | 87.0 | 85.8 | 84.5 |
| Start-up, cycles from the end of a 2 us supply ramp with the clock running until both output common modes are within 25 mV of vcmo | 20 | extracted first integrator | 6 | 6 | 7 | 5 |
| Start-up, cycles from the end of a 2 us supply ramp with the clock running until the summing nodes are within 25 mV of vcm | 20, own row | extracted first integrator | 15 | 14 | 16 | 14 |
| Second integrator's recovery from both outputs at the supply, cycles | 20, own row | transistors | 10 | 12 (13 over 20 samples) | 9 | 6 |
| Modulator power (uW) | 350 at tt | extracted first integrator | 344.8 | | | |
| SNDR, -6 dBFS 1 kHz tone, 10 kHz band (dB) | 78 (84 stretch) | model, noise estimated | 80.0 | 80.7 | 79.4 | 78.7 |
| OTA1 in-band noise, white and flicker (uVrms) | | estimate from `.noise` | 6.9, 7.4 | 5.4, 6.2 | 7.7, 8.3 | 8.7, 8.6 |
| kT/C in-band noise (uVrms) | | estimate | 10.6 | 8.8 | 11.5 | 13.0 |
| Figure of merit, SNDR + 10 log10(10 kHz / power at tt) (dB) | | model and extracted first integrator | 154.6 | 155.3 | 154.0 | 153.3 |
| Offset before trim, 20 mismatch samples, least and greatest (mV) | reported; within 10, own row | model; extracted first integrator | -2.91, 2.56 | -2.93 to 2.67 over ss_cold, ss_hot and ff_hot (offset bench) | | |
| Offset after trim, 20 samples (mV) | within 0.4 at tt | model | -0.213, 0.246 | | | |
| Offset drift across 1.62 to 1.98 V and -40 to 125 C with the 27 C codes, 20 samples (mV) | within 1.5 at tt | model | -0.290, 0.217 | | | |
| Gain error after trim, 20 samples (%) | within 0.2 at tt | model | -0.047, 0.028 | | | |
| OTA1 cascode margin at 0.7 of full scale, 20 samples, least (mV) | above 0, own row | extracted first integrator | | | 11.9 | |
| Offset trim at code +31 (mV) | 12 to 20, own row | schematic | 15.9 | 18.2 | 18.2 | 13.8 |
| Gain trim at code +15 (%) | 1.2 to 2.0, own row | schematic | 1.53 | 1.72 | 1.74 | 1.38 |
| Non-overlap gap (ns) | 4, own row | schematic | | | | 5.60 |
| Decimator bench failures, reset test unknown outputs | 0, 0 | logic | 0, 0 | | | |
| Decimator flow: route violations, setup and hold slack at ss_100C_1v60 and ff_n40C_1v95 with 5% derate (ns) | 0, above 0 | logic, routed | 0; 176.8, 0.78; 182.6, 0.21 | | | |

Every row of the specification is met at every corner. The SNDR's margin over 78 dB is 0.7 dB at ff_hot, where kT/C (13.0 uVrms), OTA1 (12.2 uVrms) and the loop's own quantization noise (about 10 uVrms, from the model with its noise off) add up, so the 79 dB aimed at is reached at tt, ss_cold and ss_hot and missed by 0.3 dB at ff_hot. The 2^20-cycle spectra of `make spectra` (commit 5210152), which count flicker from 22 Hz, give 79.7, 80.9, 79.2 and 78.4 dB, a margin of 0.4 dB at ff_hot. The noise is an estimate from `.noise` and kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient. The kit models no flicker noise for the high-resistance poly under OTA1's sinks; a sensitivity run with ngspice's resistor flicker terms over the range of Hooge's parameter that the literature gives for polysilicon (`make poly-flicker`) adds at most 0.66 uVrms in band at ff_hot, 0.006 dB of SNDR (model, noise estimated; design notes, section Flicker noise of the degeneration poly). OTA1's NMOS folding sinks are degenerated by that poly, which is what took OTA1 from 33.8 to 10.1 uVrms at tt (design notes, section Noise of OTA1). The settling stretch row (120 ns) is missed at ss_hot by 2.4 ns; it gates nothing. OTA1's loop DC gain is 53.0 dB at ff_hot and its unity-gain frequency 13.0 MHz at ss_hot, against the plan's 60 dB and 19 MHz; the model carries both. Six planted faults are caught in CI: a missing Miller capacitor in OTA2, a gain-trim sign pair with swapped gates (it halves the model's gain steps), a decimator integrator one bit too narrow, a missing sink unit in OTA1's schematic, an unconnected Ci1 unit in the layout, and the quantizer's latch enable tied low, which lets the latch listen through phase 1.

The model's SNDR stands for the circuit only while the transistor loop is the model's loop, so the 400-cycle run is also checked cycle by cycle: the bit pin must change only within the 10 ns after a falling clock edge, and each integrator's step must follow the model's difference equation with the bench's own block figures (x2 within 25 mV, where a wrong bit misses by 100 mV, and x1 within 20 mV). The quantizer's SR latch takes set and reset only while clk is low, so the bit is held from one decision to the next through the comparator's reset. Before that gate, the conversion's solver (trapezoidal rule, 10 ns largest step) flipped the latched comparator as p1 rose in 178 and 167 of 398 cycles at tt and ff_hot, which gave the second integrator's DAC the wrong bit; at 0.1 ns the same quantizer held its bit, so the flip was the solver's, and the gate makes the held bit independent of it (design notes, section Latch upsets in the conversion run). The hold bench replays the modulator's order of clk, p1 and lat on the quantizer and clock generator at both steps.

The block benches were also run once, outside CI, at five crossings of the specification's ranges (`make crossings`), first on the first drawing of OTA1, where the non-overlap gap missed 4 ns at ff, 1.98 V and -40 C and was mended, and again on the current design with the hold bench (commit 71c37bb and its working copy), where every row held. At the conversion's step one 10 uV decision of the hold bench came 11.6 ns after the falling edge at ss, 1.62 V, 125 C with low R and C, which is the solver's and is listed. The design notes give both tables. The second integrator's slower step (`int2_block`) takes 79.4, 77.3, 100.7 and 73.5 ns at tt, ss_cold, ss_hot and ff_hot (`signoff sim benches/blocks.toml int2_block` at commit 5210152), under the 130 ns that its settling needs.

## Cost of CI

A machine of this kind was measured at 316 s of analysis for the first 40 cycles of the first conversion deck (default solver, 1 ns step, eight runs at once). The same deck, from commit 872ac2b, took 297.9 to 338.0 s here with eight runs at once, 315.4 s on average, so this machine is as slow as that one, and the budget of 150 CPU-minutes applies here as it stands. One such run alone, with the machine otherwise idle, took 82.3 s of analysis (84.8 s of wall time and 85.0 s of user CPU); a later machine can be scaled by that figure as well, because the eight-at-once figure depends on how many real cores a machine has.

The CI run of commit 6e6f7e8 took 1299 s of wall time and 4794 s of CPU (4692 s user and 102 s system, from `/usr/bin/time` around `.ci/run`), 79.9 CPU-minutes. The 40-cycle calibration run alone took 85.5 s of analysis on the same machine that day (88.3 s of user CPU), against 82.3 s on the machine that matched the 316 s, so that run would take about 77 CPU-minutes on a machine as slow as the slower one, inside the budget. The CI run of commit 5e4282a, after the bit-edge timing was shared between the loop check and the hold bench, printed the same figures in 1240 s of wall time and 4557 s of CPU (76.0 CPU-minutes), and so did that of commit 38c1a25, after the hold bench's post took its decisions from the shared bit sampler, in 1282 s and 4720 s (78.7 CPU-minutes). The earlier runs of commits 5210152 and a1d743e took 67.0 and 63.6 CPU-minutes; the new hold bench with its 20 mismatch samples and its planted fault accounts for most of the difference. signoff runs four simulations at a time, because the runs slow each other down and the budget is CPU. The times below are ngspice's analysis times from the run folders of the CI run of commit 6e6f7e8.

| Bench | Runs | Time (s) | Mean a run (s) |
|---|---|---|---|
| convert (400 cycles, then the model's block simulations) | 4 | 1728 | 432, of which the 400 cycles 404 to 430 |
| hold (both steps, then 20 mismatch samples of five decisions at tt) | 24 | 484 | 29.5 nominal, 18.3 a sample |
| offset and OTA1 swing (20 mismatch samples each) | 82 | 326 | 4.0 |
| startup (51 cycles) | 4 | 318 | 79 |
| model (20 samples at tt and the four corners) | 24 | 198 | 8.3 |
| trim | 4 | 71 | 18 |
| recovery (at most 20 cycles, 20 samples at ss_cold and the four corners) | 24 | 56 | 2.3 |
| settle, modulator configuration | 4 | 38 | 9.5 |
| edges | 1 | 15 | 15 |
| stability | 4 | 11 | 2.8 |

The rest of the CPU is the flow (OpenROAD on sky130hd), the decimator's cocotb bench, the faults' reruns (126 s of wall time for the four of the modulator's configuration), signoff's own work (netlists, extraction, DRC and LVS), the first integrator's configuration and the tests (43 s).

## Using it

You need the sign-off command `signoff`, which the project uses to judge every figure. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list in `signoff/pending`. ngspice 45, Magic, netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` and Python 3.11 with numpy, pytest, gdstk and cocotb are needed as well; `make setup` installs the packages.

On a fresh machine two commands do everything:

```
make convert CORNER=tt    # draws the first integrator, then the 400-cycle conversion at the typical corner
make test                 # the measurement and sizing tests
```

Other benches run the same way (`make settle CORNER=ss_hot`, `make stability`, `make startup`, `make recovery`, `make offset`, `make trim`, `make edges`, `make hold`, `make model`, `make decimator`, `make flow`, and `make decision` and `make int2_block` from the block configuration `benches/blocks.toml`). `make spectra` runs the model bench at every corner with spectra of 2^20 cycles, `make trim-samples` runs the trim procedure over 20 mismatch samples at every corner, and `make plots` draws the datasheet's plots from the spectra's runs. `make signoff` runs both sign-off configurations, `make crossings` runs the block benches at the crossing corners of `benches/crossings.toml`, `make accuracy` compares the conversion with a run at half its step, `make review` repeats the runs of the design review, `make trim-codes` converts at several trim codes, `make poly-flicker` bounds the poly's flicker noise, `make picture` redraws `doc/integrator1_layout.png` and `make tables` rebuilds the gm/ID and delay tables in `sizing/tables/`. Runs are written under `build/signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top level `fluxsd.spice` |
| layout/ | the gdstk script of the first integrator and the script that draws its picture |
| benches/ | ngspice testbenches, the fixture around the macro, the block and crossing configurations, and the decimator's cocotb bench and reset test |
| fluxsd/ | measurement code that the benches call (decoding, settling, phase margin, power, start-up, step accuracy, SNDR, sinc3 reference), the block simulations of the model and conversion benches, the model runner and the trim procedure |
| model/ | the real-number model and its Verilator testbench |
| rtl/ | the sinc3 decimator |
| flow/ | the decimator's OpenROAD flow script and its settings |
| scripts/ | the set-up script and the generator of the datasheet's plots |
| sizing/ | the gm/ID and delay tables and their generator |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the datasheet, design notes, the design review table and the plots |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |

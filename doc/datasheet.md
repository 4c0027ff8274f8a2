# fluxsd datasheet

fluxsd is a second-order, 1-bit, fully differential delta-sigma modulator hard macro on SKY130, the housekeeping ADC of a power-management chip. It converts a ±0.5 V differential input over a 10 kHz band at 128 times oversampling from a 2.56 MHz clock, on 1.62 to 1.98 V and -40 to 125 C. The first integrator is a switched opamp: its OTA is powered only while it integrates and its outputs are pulled to vcmo in the other phase, so every switch is an NMOS between 0 and 0.5 V or a PMOS at the supply, and no floating series switch is left to fail in slow, cold silicon. A sinc3 decimator by 128 turns the bit stream into 22-bit words at 20 kHz, and two static trim words set the offset and the gain in production.

The loop computes, once a clock period,

    x1[n] = x1[n-1] + a1 (u[n] - v[n])
    x2[n] = x2[n-1] + c x1[n] - d v[n]
    v[n+1] = sign(x2[n])

with a1 = 1/5, c = 1/2 and d = 1/10, so the noise transfer function is (1 - z^-1)^2. Full scale is ±0.5 V differential.

## Ports

| Pin | Kind | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| inp, inn | analog input | 0 to 0.5 V each | full scale ±0.5 V differential, from up to 500 ohm |
| vrefp, vrefn | reference | 0.5 V, 0 V | DAC levels, from a buffer of 50 ohm or less |
| vcm | reference | 0.25 V | OTA input common mode and switch level |
| vcmo | reference | 0.5 V | OTA output common mode |
| ibias | bias | 5 uA into the pin | bias current |
| clk | digital input | 2.56 MHz, 50% duty | phase 1 while high |
| ofs5 to ofs0 | static digital | 100000 is zero | offset trim, ofs5 the sign (1 raises the reading), ofs4 to ofs0 the magnitude |
| gain4 to gain0 | static digital | 10000 is zero | gain trim, gain4 the sign (1 raises the gain), gain3 to gain0 the magnitude |
| bit | digital output | valid from 10 ns after the falling clk edge to the next | 1 means the input is above the feedback level |

The decimator (`rtl/decimator.sv`) takes the bit on the modulator clock.

| Port | Direction | Width | Use |
|---|---|---|---|
| clk | input | 1 | modulator clock, one bit a rising edge |
| rst_n | input | 1 | asynchronous active-low reset, clears every register |
| bit_in | input | 1 | modulator bit, 1 for +full scale |
| data | output | 22 | unsigned word: 0 is -full scale, 2^20 zero input, 2^21 +full scale |
| valid | output | 1 | high for one clock cycle when data holds a new word, once every 128 cycles |

A word decodes as 2 data / 2^21 - 1 in fractions of full scale. The word at edge k is the weighted sum of the bits at edges k-384 to k-3, so the group delay is 193.5 clock cycles (75.6 us). The first three words after reset still hold the cleared state, and after a step at the input the words settle within four words.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Clock | 2.56 MHz, 50% duty, 1 ns edges |
| Input common mode | 0.1 to 0.4 V tested (0 to 0.5 V allowed) |
| Sign-off corners | tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 125 C, high R and C), ff_hot (1.98 V, 125 C, low R and C) |

## Results

Every figure below comes from the CI run of commit 6e6f7e8 (`.ci/run` on a clean clone), unless its row names another run. Transistor figures simulate the drawn first integrator's Magic extraction with every other block from its schematic, and model figures come from the real-number model with parameters from block simulations at the same corner and sample.

| Figure | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| DC error of the 400-cycle run at +0.25 of full scale, sinc2 over 256 bits (% of span) | within 1 | transistors, extracted | -0.018 | -0.024 | -0.037 | -0.024 |
| Model minus transistors on that decoded value (% of span) | within 0.5 | model and transistors | 0.018 | 0.024 | 0.037 | 0.031 |
| Bit-pin edges of that run outside the 10 ns after each falling clock edge | 0 | transistors, extracted | 0 | 0 | 0 | 0 |
| Cycles of that run whose x1 or x2 step misses the model's equation (by 20 or 25 mV), of 398 | 0 | transistors, extracted, with block figures | 0 | 0 | 0 | 0 |
| Worst residual of x1 and x2 against the model's equations (mV) | | transistors, extracted, with block figures | 0.33, 0.13 | 0.19, 0.21 | 0.18, 0.22 | 0.54, 0.14 |
| Quantizer: bit held through the comparator's reset, upsets in nine decisions (0.1 ns step; conversion's step) | 0 | schematic | 0; 0 (and 0 over 20 samples) | 0; 0 | 0; 0 | 0; 0 |
| Settling of the largest step (about 223 mV) to 0.1% (ns) | 150 (120 stretch) | transistors, extracted | 92.5 | 105.6 | 122.4 | 64.4 |
| OTA1, OTA2 loop phase margin (deg) | 55 | schematic | 80.9, 81.5 | 81.1, 84.5 | 82.6, 81.0 | 80.3, 77.7 |
| Common-mode loop phase margins (deg) | 55 | schematic | 91.9, 85.9 | 91.8, 87.0 | 92.5, 85.8 | 92.5, 84.5 |
| Start-up, output common modes ready, from the end of a 2 us supply ramp with the clock running (cycles) | 20 | transistors, extracted | 6 | 6 | 7 | 5 |
| Power (uW) | 350 at tt | transistors, extracted | 344.8 | | | |
| SNDR, -6 dBFS 1 kHz tone, 10 kHz band (dB) | 78 (84 stretch) | model, noise estimated | 80.0 | 80.7 | 79.4 | 78.7 |
| Figure of merit, SNDR + 10 log10(10 kHz / power at tt) (dB) | | model and transistors | 154.6 | 155.3 | 154.0 | 153.3 |
| In-band noise, input-referred: kT/C; OTA1 white, flicker (uVrms) | | estimate | 10.6; 6.9, 7.4 | 8.8; 5.4, 6.2 | 11.5; 7.7, 8.3 | 13.0; 8.7, 8.6 |
| Offset before trim, 20 samples (mV) | reported | model | -2.91 to 2.56 | | | |
| Offset after trim, 20 samples (mV) | within 0.4 | model | -0.213 to 0.246 | | | |
| Offset drift with the 27 C codes, 1.62 to 1.98 V and -40 to 125 C, 20 samples (mV) | within 1.5 | model | -0.290 to 0.217 | | | |
| Gain error after trim, 20 samples (%) | within 0.2 | model | -0.047 to 0.028 | | | |
| Offset step a code, sign 1 and sign 0 (mV) | | transistors, extracted | 0.491, -0.491 | 0.565, -0.566 | 0.565, -0.565 | 0.422, -0.422 |
| Gain step a code, sign 1 and sign 0 (%) | | transistors, extracted | 0.100, -0.097 | 0.115, -0.111 | 0.115, -0.111 | 0.086, -0.084 |
| OTA1 loop DC gain (dB), unity-gain frequency (MHz) | | schematic | 56.3, 17.2 | 57.8, 18.6 | 53.1, 13.0 | 53.0, 16.1 |
| Second integrator's recovery from both outputs at the supply (cycles) | 20, own row | transistors | 10 | 12 (12 to 13 over 20 samples) | 9 | 6 |
| Decimator bench failures, reset test unknown outputs | 0, 0 | logic | 0, 0 | | | |
| Decimator flow: route violations; setup, hold slack at ss_100C_1v60; at ff_n40C_1v95, 5% derate (ns) | 0; above 0 | logic, routed | 0; 176.8, 0.78; 182.6, 0.21 | | | |

Every row of the specification is met at every corner. The SNDR's least margin is 0.7 dB, at ff_hot, where kT/C and OTA1 give nearly equal noise, so the 79 dB aimed at is reached at three corners and missed by 0.3 dB at ff_hot. The settling stretch row is missed at ss_hot by 2.4 ns. The power is measured at tt only, so the figure of merit uses the tt power at every corner.

The model's SNDR speaks for the circuit because the 400-cycle transistor run follows the model's difference equations in every cycle, with the bench's own block figures, and its bit pin changes only within 10 ns after the falling clock edge, as the port table gives. The quantizer's SR latch takes a decision only while clk is low, so the bit that the second integrator's DAC takes in phase 1 is the one that DAC1 used in phase 2.

The untrimmed offset spreads from -2.93 to 2.67 mV over 20 samples at each of ss_cold, ss_hot and ff_hot (offset bench, extracted first integrator), and the trim range of 31 steps (0.42 to 0.57 mV a step) covers it with ample margin at every corner.

### Records outside CI

`make spectra` ran the model bench at every corner with spectra of 2^20 cycles, and `make trim-samples` ran the trim procedure over 20 mismatch samples at each corner, both on commit 5210152 with the extracted first integrator. The longer spectra count noise down to 22 Hz instead of 176 Hz, so they carry more of OTA1's flicker.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| SNDR, 2^20 cycles (dB) | 78 | 79.7 | 80.9 | 79.2 | 78.4 |
| OTA1 in-band noise from 22 Hz, white and flicker (uVrms) | | 6.9, 8.7 | 5.4, 7.3 | 7.7, 9.8 | 8.7, 10.1 |
| Samples with trimmed figures | 20 | 20 | 20 | 20 | 20 |
| Offset after trim, 20 samples (mV) | within 0.4 | -0.213 to 0.246 | -0.255 to 0.262 | -0.243 to 0.262 | -0.201 to 0.196 |
| Offset drift with the 27 C codes, 20 samples (mV) | within 1.5 | -0.290 to 0.217 | -0.288 to 0.406 | -0.383 to 0.422 | -0.420 to 0.297 |
| Gain error after trim, 20 samples (%) | within 0.2 | -0.047 to 0.028 | -0.042 to 0.033 | -0.054 to 0.057 | -0.021 to 0.031 |

Every sample at every corner gave trimmed figures. The stability bench's operating point no longer admits the false state in which both of OTA2's outputs sat at the supply (design notes, False operating point of OTA2 under mismatch), which had cost six of the 20 samples at ss_cold on commit a8512bc.

## Trimming a part

You trim each part once, at 27 C, with the procedure of `fluxsd/trim.py`:

1. Set both codes to zero (ofs = 100000, gain = 10000).
2. Apply +0.25 and -0.25 of full scale (+125 and -125 mV differential) and read the decimated output, averaging the words after the first four.
3. Take the gain error as the slope between the two readings minus one and the input-referred offset as their mean over that slope.
4. Set the offset code to the nearest whole number of steps that cancels the offset, with the step of the sign that the correction needs, and the gain code likewise.
5. Read both inputs again. Scale each step by how far its code really moved the reading, recompute that code once, and keep, for each code, whichever setting left the smaller residual.

A correction beyond 31 offset steps or 15 gain steps is an error, and no code is ever wrapped. The steps come from the block simulations at the part's corner (about 0.49 mV and 0.1% a code at tt). `python3 -m fluxsd.trim --params FILE --workdir DIR` runs the procedure on the real-number model.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of this clocked circuit is an estimate, made at each corner by the model bench and carried into the model as white Gaussian noise from a fixed seed:

- kT/C: 4kT/Cs1 a sample, for both sides and both phases, raised by the common-mode capacitors and the trim branches that switch onto the summing nodes (Cs1 is four measured 375 fF units at the corner).
- OTA1: its input-referred noise from `.noise` in its active-phase connection (Ci1 in feedback, Cs1 on the references, the common-mode capacitors and the second integrator's sampling load), with the bench's DC-path resistors made noiseless. Its white floor (the median from 10 to 20 MHz) is counted over the closed loop's noise bandwidth, pi/2 times the loop's unity-gain frequency, and its flicker excess is integrated over the band that the SNDR counts. Both reach the input multiplied by the capacitance that phase 1 resets over Cs1 (1.30), because every such capacitor picks up the summing-node voltage in phase 2.

The model bench prints OTA1's white part (`noise_ota_white_uv`) and flicker part (`noise_ota_flicker_uv`) apart, both as in-band input-referred figures. The parts are added as powers and given to the model as one white noise of the same in-band power. OTA1 is not chopped, so nothing else is counted. The kit models no flicker noise for its high-resistance poly, so the degeneration resistors under OTA1's sinks count with their thermal noise only. Their flicker noise is bounded by a sensitivity run with ngspice's resistor terms kf and af over the range of Hooge's parameter published for polysilicon (1.3e-6 to 1.5e-3): at the top of the range it adds 0.62 uVrms in band at tt and 0.66 uVrms at ff_hot, at most 0.008 dB of SNDR (`make poly-flicker` on commit e0b51fb's design, model with the noise estimated).

## Real-number model

The model (`model/fluxsd_model.sv`, run in Verilator with the decimator, and in Icarus by the decimator's bench) takes one sample a clock:

    s1[n]  = a1 (u[n] + offset + ofs_trim - v[n] vref / (1 + gain_error + gain_trim)) + a1 noise e[n]
    x1[n]  = settle(pole1 x1[n-1] + s1[n])
    x2[n]  = pole2 x2[n-1] + c x1[n] - d v[n] vref
    v[n+1] = sign(x2[n] + comp_offset)

settle() is OTA1's response within its active time, because its outputs start each active phase at vcmo: slewing at slew1 until slew1 tau1 remains, then exponential with tau1. ofs_trim and gain_trim are the code's magnitude times the step of its sign.

| Parameter | Source at each corner and sample |
|---|---|
| a1, offset, gain_error | open-loop offset bench, trims at zero, without and with +0.25 of full scale |
| ofs_step_pos, ofs_step_neg, gain_step_pos, gain_step_neg | open-loop offset bench at codes +31/+15 and -31/-15 |
| pole1, pole2 | 1 - Cr/(A Ci) from the OTAs' DC gains in the stability bench, Cr being the capacitance that phase 1 resets |
| c, d | second integrator's block bench (planned values in mismatch samples) |
| tau1, slew1, active1 | fastest rise, settling tail and active time of the settle bench's largest step (ideal in mismatch samples) |
| noise | the estimate above (none in mismatch samples) |
| comp_offset | 0, not simulated |

## Plots

The plots are drawn by `scripts/plots.py` (`make plots`) from the runs of `make spectra`.

![Output spectrum at the corner with the lowest SNDR, model](spectrum.png)

![Largest step of the first integrator at every corner, extracted](settling.png)

![Offset and gain error of the model at tt against each trim code](trim.png)

![The drawn first integrator](integrator1_layout.png)

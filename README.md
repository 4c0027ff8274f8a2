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

The first integrator is drawn (`layout/integrator1.py`, 264.70 by 190.97 um, 50,548 um2) and every bench of the modulator simulates its Magic extraction, with every other block from its schematic. The figures below come from the CI run of commit 6a69239 on a clean clone with an empty HOME (`.ci/run`, ngspice 45, SKY130 models), which ended in SIGNOFF OPEN for `signoff/fluxsd.toml` and SIGNOFF PASS for `signoff/integrator1.toml`. The limits are the specification's, and the corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 125 C, high R and C) and ff_hot (1.98 V, 125 C, low R and C).

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| DC error of the 400-cycle run at +0.25 of full scale, sinc2 over 256 bits (% of span) | within 1 | extracted first integrator | -0.037 | -0.012 | 0.092 | -0.043 |
| First integrator settling of the largest step to 0.1% (ns) | 150 (120 stretch) | extracted first integrator | 98.4 | 104.5 | 132.4 | 97.0 |
| First integrator settling, drawn block alone in its configuration (ns) | 150 | extracted | 98.4 | 104.5 | 132.4 | 97.0 |
| OTA1 loop phase margin (deg) | 55 | schematic | 89.1 | 90.1 | 90.7 | 88.5 |
| OTA2 loop phase margin (deg) | 55 | schematic | 81.5 | 84.5 | 81.0 | 77.7 |
| OTA1 common-mode loop phase margin (deg) | 55 | schematic | 90.8 | 91.2 | 91.2 | 91.2 |
| OTA2 common-mode loop phase margin (deg) | 55 | schematic | 85.9 | 87.0 | 85.8 | 84.5 |
| Start-up, cycles until both output common modes are within 25 mV of vcmo | 20 | extracted first integrator | 4 | 6 | 4 | 3 |
| Start-up, cycles until the summing nodes are within 25 mV of vcm | 20, own row | extracted first integrator | 4 | 7 | 4 | 0 |
| Modulator power (uW) | 350 at tt | extracted first integrator | 324.5 | | | |
| Untrimmed offset, 20 mismatch samples, least and greatest (mV) | within 10, own row | extracted first integrator | -3.86, 8.04 | -3.89, 7.44 | -3.94, 8.12 | -4.05, 8.19 |
| OTA1 cascode margin at 0.7 of full scale, 20 samples, least (mV) | above 0, own row | extracted first integrator | | | 80.7 | |
| Offset trim at code +31 (mV) | 12 to 20, own row | schematic | 16.0 | 18.3 | 18.3 | 13.8 |
| Gain trim at code +15 (%) | 1.2 to 2.0, own row | schematic | 1.55 | 1.76 | 1.76 | 1.34 |
| Non-overlap gap (ns) | 4, own row | schematic | | | | 5.60 |

The settling stretch row (120 ns) is missed at ss_hot by 12.4 ns; it gates nothing. Power is a row at tt only. The untrimmed offset has a sigma of 2.85 to 3.16 mV over the 20 samples at each corner. The largest-step phase still kicks the wrong way, by about 285 mV differential, before OTA1 has slewed the DAC charge across (the design notes, section "Wrong-way kick of the DAC charge", explain why). OTA1's loop DC gain is 50.1 dB at ff_hot and its unity-gain frequency 14.0 MHz at ss_hot, against the plan's 60 dB and 19 MHz, which no row holds. The offset, gain, drift and SNDR rows come from the real-number model, and the agreement, decimator and flow rows from the model and the decimator and its flow. None of these is in this run, so they are open in `signoff/pending`, as are the datasheet and the two planted faults that belong to the model and the decimator. The three planted faults that exist (a missing Miller capacitor in OTA2, a missing sink unit in OTA1's schematic, an unconnected Ci1 unit in the layout) are caught in CI.

The block benches were also run once, outside CI, at five crossings of the specification's ranges (`make crossings`). The non-overlap gap missed 4 ns at ff, 1.98 V and -40 C and was mended; every other row held. The design notes give the table.

## Cost of CI

A machine of this kind was measured at 316 s of analysis for the first 40 cycles of the first conversion deck (default solver, 1 ns step, eight runs at once). The same deck, from commit 872ac2b, took 297.9 to 338.0 s here with eight runs at once, 315.4 s on average, so this machine is as slow as that one, and the budget of 150 CPU-minutes applies here as it stands.

The CI run of commit 6a69239 took 1395 s of wall time on 8 cores and 7402 s of CPU (7340 s user and 62 s system, from `/usr/bin/time` around `.ci/run`), 123.4 CPU-minutes, inside the budget. Other jobs shared the machine for part of that run, so the figure is if anything high. On a 2-core machine as slow as this one it would take about 62 minutes of wall time. One 400-cycle conversion at ff_hot took 788 s of CPU (13.1 minutes) with the machine otherwise idle, inside the 15 minutes allowed and above the 10 aimed at. With eight runs sharing the cores each conversion took 1261 to 1332 s, because the runs slow each other down.

| Bench | Runs | Analysis time (s) | Mean a run (s) |
|---|---|---|---|
| convert (400 cycles) | 4 | 5154 | 1289 (1261 at ss_hot to 1332 at ss_cold) |
| offset and OTA1 swing (20 mismatch samples each) | 102 | 1298 | 12.7 |
| startup (51 cycles) | 4 | 1045 | 261 |
| trim | 4 | 376 | 94 |
| settle, modulator configuration | 4 | 97 | 24 |
| settle, first integrator configuration | 4 | 46 | 12 |
| stability, with the OTA2 fault's runs | 4 | 23 | 5.8 |
| edges | 1 | 42 | 42 |

Analysis time is ngspice's own clock, which counts time spent waiting for a core, so its sum (8081 s) exceeds the run's CPU. The rest of the CPU is signoff's own work (netlists, extraction, DRC and LVS) and the tests.

## Using it

You need the sign-off command `signoff`, which the project uses to judge every figure. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list in `signoff/pending`. ngspice 45, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT` and Python 3.11 with numpy, pytest and gdstk are needed as well; `make setup` installs the packages.

On a fresh machine two commands do everything:

```
make convert CORNER=tt    # draws the first integrator, then the 400-cycle conversion at the typical corner
make test                 # the measurement and sizing tests
```

Other benches run the same way (`make settle CORNER=ss_hot`, `make stability`, `make startup`, `make offset`, `make trim`, `make edges`, and `make decision` and `make int2_block` from the block configuration `benches/blocks.toml`). `make signoff` runs both sign-off configurations, `make crossings` runs the block benches at the crossing corners of `benches/crossings.toml`, `make accuracy` compares the conversion with a run at half its step, `make review` repeats the runs of the design review, `make trim-codes` converts at several trim codes, `make picture` redraws `doc/integrator1_layout.png` and `make tables` rebuilds the gm/ID and delay tables in `sizing/tables/`. Runs are written under `build/signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top level `fluxsd.spice` |
| layout/ | the gdstk script of the first integrator and the script that draws its picture |
| benches/ | ngspice testbenches, the fixture around the macro, and the block and crossing configurations |
| fluxsd/ | measurement code that the benches call (decoding, settling, phase margin, power, start-up, step accuracy) |
| sizing/ | the gm/ID and delay tables and their generator |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design notes, the design review table and the layout picture |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |

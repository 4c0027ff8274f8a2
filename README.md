# fluxsd

fluxsd is the housekeeping ADC of a power-management chip: a second-order, 1-bit, fully differential delta-sigma modulator hard macro on SKY130. It reads divided rail voltages and sense-amplifier outputs over a 10 kHz band at 128 times oversampling from a 2.56 MHz clock, on 1.62 to 1.98 V and -40 to 125 C. The first integrator is a switched opamp: its OTA is powered only while it integrates, and its outputs drive the second integrator's sampling capacitors directly, so no floating series switch is left to fail in slow, cold silicon at 1.62 V. Both OTAs have PMOS inputs at a 0.25 V common mode, so every switch is an NMOS between 0 and 0.5 V or a PMOS at the supply.

```
            +---------------- trim_offset, trim_gain (static ofs[5:0], gain[4:0])
            |
 inp,inn -->+ integrator1 --x1--> integrator2 --x2--> quantizer --+--> bit
            | (ota1, cmfb,        (ota2, cmfb,        (level shift, |
            |  switched opamp)     Cd2 DAC)             StrongARM,   |
            ^                          ^                SR latch)    |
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

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice 45 with the SKY130 models by the sign-off run that CI made on commit d7af269 (`signoff run signoff/fluxsd.toml`, 928 s of wall time on 8 cores). The limits are the specification's, and the corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 125 C, high R and C) and ff_hot (1.98 V, 125 C, low R and C).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DC error of the 400-cycle run at +0.25 of full scale, sinc2 over 256 bits (% of span) | within 1 | -0.031 | -0.012 | -0.018 | 0.037 |
| First integrator settling of the largest step to 0.1% (ns) | 150 (120 stretch) | 86.5 | 93.2 | 120.7 | 83.2 |
| OTA1 loop phase margin (deg) | 55 | 89.4 | 90.5 | 91.0 | 88.8 |
| OTA2 loop phase margin (deg) | 55 | 81.2 | 84.2 | 80.7 | 77.4 |
| OTA1 common-mode loop phase margin (deg) | 55 | 90.4 | 90.8 | 90.8 | 90.7 |
| OTA2 common-mode loop phase margin (deg) | 55 | 85.8 | 86.8 | 85.7 | 84.5 |
| Start-up, cycles until both output common modes are within 25 mV of vcmo | 20 | 4 | 13 | 4 | 3 |
| Modulator power (uW) | 350 at tt | 314.2 | 263.6 | 276.8 | 383.3 |
| Offset trim at code +31 (mV) | 12 to 20, own row | 16.0 | 18.3 | 18.3 | 13.8 |
| Gain trim at code +15 (%) | 1.2 to 2.0, own row | 1.55 | 1.76 | 1.76 | 1.34 |

The settling stretch row (120 ns) is missed at ss_hot by 0.7 ns; it gates nothing. Power is a row at tt only; the other corners are given for information. The offset, gain, drift and SNDR rows come from the real-number model, and the agreement, decimator and flow rows from the decimator and its flow. None of these is built yet, so they are open in `signoff/pending`, as are the layout, the datasheet and the planted faults.

## Using it

You need the sign-off command `signoff`, which the project uses to judge every figure. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list in `signoff/pending`. ngspice 45, the SKY130 PDK under `$PDK_ROOT` and Python 3.11 with numpy and pytest are needed as well; `make setup` installs the packages.

On a fresh machine two commands do everything:

```
make convert CORNER=tt    # the 400-cycle conversion at the typical corner
make test                 # the measurement and sizing tests
```

Other benches run the same way (`make settle CORNER=ss_hot`, `make stability`, `make startup`, `make decision`, `make edges`), `make review` repeats the runs of the design review, `make signoff` runs the whole sign-off and `make tables` rebuilds the gm/ID and delay tables in `sizing/tables/`. Runs are written under `build/signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top level `fluxsd.spice` |
| benches/ | ngspice testbenches and the fixture around the macro |
| fluxsd/ | measurement code that the benches call (decoding, settling, phase margin, power, start-up) |
| sizing/ | the gm/ID and delay tables and their generator |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design notes and the design review table |
| tests/ | pytest tests, with their inputs in tests/cases/ |

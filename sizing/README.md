# Sizing tables

The tables in `tables/` hold ngspice sweeps of the PDK's sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at the four sign-off corners. You size a device from them by choosing gm/ID, L and |VDS|, then reading the current density and the other figures at that point.

| Corner | Models | Supply | Temperature |
|---|---|---|---|
| tt | tt | 1.8 V | 27 C |
| ss_cold | ss | 1.62 V | -40 C |
| ss_hot | ss | 1.62 V | 125 C |
| ff_hot | ff | 1.98 V | 125 C |

## gm/ID tables

Each `{nfet,pfet}_01v8_{corner}.csv` is swept on a single-finger device with W = 5 um, the bulk tied to the source and the junction areas given. L takes the values 0.15, 0.25, 0.5, 1, 2 and 4 um, |VDS| the values 0.1, 0.2, 0.4 and 0.9 V, and |VGS| runs from 0.2 to 1.8 V in 25 mV steps. PMOS values are magnitudes.

| Column | Unit | Meaning |
|---|---|---|
| l_um | um | drawn length |
| vds, vgs | V | terminal voltages |
| id_per_um | A/um | drain current per um of width |
| gm_id | 1/V | gm/ID |
| gm_gds | | intrinsic gain |
| ft_hz | Hz | gm / (2 pi Cgg) |
| cgg_per_um | F/um | total gate capacitance per um of width |
| vth | V | threshold voltage reported by the model |

Note that the gate sweep starts at 0.2 V, so the deepest weak inversion is not covered. Current density does not scale exactly with width for narrow devices, so check a device under about 1 um in its own simulation.

## Delay tables

Each `delay_{corner}.csv` gives the on-resistance of a W = 1 um, L = 0.15 um switch with 10 mV across it, and the FO4 delay of sky130_fd_sc_hd__inv_1 at the corner's supply. The NMOS switch has its gate at the supply and its bulk at 0 V, with the source at 0, 0.25 or 0.5 V (column level_v). The PMOS switch has its source and bulk at the supply and its gate at 0 V. The FO4 delay is the mean of the falling and rising delays, taken between 50% points. Note that the PDK's netlist of the cell gives no junction areas, so the delay is slightly optimistic.

## Looking up a point

`sizing.lookup` interpolates a table linearly between grid values of L and |VDS|, and along the curve in gm/ID or VGS. Note that the pfet_01v8 model has a small bump of gm/ID near threshold (up to about 0.7 /V at ss_cold), so a gm/ID inside the bump can be reached at up to three values of VGS. The lookup returns the one at the highest VGS. At ff_hot the gm/ID of the minimum-length PMOS rises up to VGS = 0.35 V, because leakage sets its current below that.

    python3 -m sizing.lookup pfet_01v8_ss_hot --l 1 --vds 0.4 --gm-id 18

From Python, `sizing.lookup.table("pfet_01v8", "ss_hot").at_gm_id(18, 1, 0.4)` returns the same point as a dictionary of columns. A point outside the table raises `TableError`.

## Rebuilding

The tables are generated, so you must not edit them by hand. Rebuild them with

    python3 -m sizing.build --work /tmp/sizing

which runs one ngspice process per device and corner, two at a time, and takes under a minute. Use `--corner` to rebuild one corner.

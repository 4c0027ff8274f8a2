* Quantizer bit held through the comparator reset

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/clockgen.spice
.include ../spice/quantizer.spice
.include clock_load.spice
.param vdd=1.8 period=390.625n
.param hold_cycles=9 sim_max=0.1n conversion_max=10n
* signoff reads a parameter's use up to the first space, so hold_stop is written without spaces
.csparam hold_stop={10n+hold_cycles*period+60n} sim_max={sim_max} conversion_max={conversion_max}

* KLU, as in the conversion
.options klu

* supply and references
vdd vdd 0 {vdd}
vcm vcmsrc 0 0.25
rcm vcmsrc vcm 200
vcmo vcmosrc 0 0.5
rcmo vcmosrc vcmo 200

* clock, 1 ns edges through the pad resistance
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rclk clksrc clk 1k

* Second integrator output for each decision, moving early in phase 1 as OTA2 integrates:
* +0.2 V, -0.2 V, -0.2 V, +0.2 V, +0.2 V, -10 uV, -10 uV, +10 uV, +10 uV. Each bit is then
* held through a reset toward either sign at either size, the large steps first, because
* the mismatch samples run only those. The input starts at -0.2 V, so the first decision is a
* change from the initial low bit.
vx2p x2psrc 0 pwl(0 0.4 15n 0.4 35n 0.6 405.625n 0.6 425.625n 0.4 796.25n 0.4
+ 816.25n 0.4 1186.875n 0.4 1206.875n 0.6 1577.5n 0.6
+ 1597.5n 0.6 1968.125n 0.6 1988.125n 0.499995 2358.75n 0.499995
+ 2378.75n 0.499995 2749.375n 0.499995 2769.375n 0.500005 3140n 0.500005
+ 3160n 0.500005)
vx2n x2nsrc 0 pwl(0 0.6 15n 0.6 35n 0.4 405.625n 0.4 425.625n 0.6 796.25n 0.6
+ 816.25n 0.6 1186.875n 0.6 1206.875n 0.4 1577.5n 0.4
+ 1597.5n 0.4 1968.125n 0.4 1988.125n 0.500005 2358.75n 0.500005
+ 2378.75n 0.500005 2749.375n 0.500005 2769.375n 0.499995 3140n 0.499995
+ 3160n 0.499995)
rx2p x2psrc x2p 1k
rx2n x2nsrc x2n 1k
cx2p x2p 0 1p
cx2n x2n 0 1p

xclock vdd 0 clk bit bitb ready p1 p1b p1d p1db p2 p2b p2d p2db lat fbp fbn d2p d2n clockgen
xquant vdd 0 x2p x2n vcmo vcm clk p1 p1b p1d p1db p2 p2b p2d p2db lat bit bitb ready quantizer
xload vdd 0 vcm vcmo p1 p1d p1db p2 p2d p2db fbp fbn d2p d2n bit clock_load

* Start with the bit low and the comparator showing the same, because the latch is open while
* clk is low and would otherwise take the operating point's decision before the first edge.
.ic v(xquant.q)=0 v(xquant.qb)={vdd} v(xquant.outa)={vdd} v(xquant.outb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(bit)

* replay at a step fine enough for the comparator's reset
echo "hold: 0.1 ns largest step"
tran 0.01n $&hold_stop 0 $&sim_max
wrdata hold_fine.txt v(clk) v(vdd) v(bit)

* replay at the conversion's largest step, the case that its 400 cycles rest on
echo "hold: conversion's largest step"
tran 0.01n $&hold_stop 0 $&conversion_max
wrdata hold_conversion.txt v(clk) v(vdd) v(bit)
rusage time
.endc

.end

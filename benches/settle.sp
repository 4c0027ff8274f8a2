fluxsd first integrator settling
.include ../spice/fluxsd.spice
.include fixture.spice

* input at 0.7 of full scale, where the first integrator takes its largest steps
.param vdd=1.8 period=390.625n clock_start=1
.param vin_cm=0.25 vin_diff=0.35 supply_start=1 ramp=1n

* Start in phase 1 from held states. Ci1 holds x1_start through the summing nodes while
* the outputs sit at vcmo, and the second integrator's state gives a feedback of -1, so
* the first active phase is the loop's largest step at this input (about 0.22 V
* differential). Cs1's shorted right plates, the common-mode sense nodes and the
* comparator gates start where phase 1 leaves them, because an operating point leaves
* switched capacitors at any charge. At x2 = -0.1 V the first decision at ff_hot went the
* other way and the phase took a 26 mV step, so x2 starts at -0.2 V.
.param x1_start=0.05 x2_start=-0.2
.ic v(xdut.sump)={0.25+x1_start/2} v(xdut.sumn)={0.25-x1_start/2} v(xdut.xint1.rp)=0.25 v(xdut.xint1.rn)=0.25
.ic v(xdut.x2p)={0.5+x2_start/2} v(xdut.x2n)={0.5-x2_start/2} v(xdut.xint2.sump)=0.25 v(xdut.xint2.sumn)=0.25
.ic v(xdut.xint1.vsense)=0.25 v(xdut.xint2.vsense)=0.25
.ic v(xdut.xquant.gp)={0.25+x2_start/4} v(xdut.xquant.gn)={0.25-x2_start/4}

* KLU only: device bypass moves the 0.1% settling time by 2 ns
.options klu

.control
save v(clk) v(xdut.x1p) v(xdut.x1n)
tran 0.2n 0.25u
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(clk) v(xdut.x1p) v(xdut.x1n)
rusage time
.endc
.end

fluxsd start-up from a supply ramp
.include ../spice/fluxsd.spice
.include fixture.spice

* supply ramps from 0 in 2 us with the clock already running
.param vdd=1.8 period=390.625n clock_start=0
.param vin_cm=0.25 vin_diff=0.125 supply_start=0 ramp=2u
.options klu

* run 51 cycles past the ramp, past the close of the start-up aid's window (36 to 44 cycles)
.control
save v(clk) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcmo) v(vcm) v(xdut.sump) v(xdut.sumn)
tran 5n 22u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcmo) v(vcm) v(xdut.sump) v(xdut.sumn)
rusage time
.endc
.end

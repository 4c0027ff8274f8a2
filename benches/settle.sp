fluxsd first integrator settling
.include ../spice/fluxsd.spice
.include fixture.spice

* input at 0.7 of full scale, where the first integrator takes its largest steps
.param vdd=1.8 period=390.625n
.param vin_cm=0.25 vin_diff=0.35 supply_start=1 ramp=1n

.control
save v(clk) v(xdut.x1p) v(xdut.x1n)
tran 0.2n 15.63u
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(clk) v(xdut.x1p) v(xdut.x1n)
.endc
.end

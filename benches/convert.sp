fluxsd conversion of a DC input
.include ../spice/fluxsd.spice
.include fixture.spice

.param vdd=1.8 period=390.625n
.param vin_cm=0.25 vin_diff=0.125 supply_start=1 ramp=1n

.control
save v(clk) v(vdd) v(bit) i(vdd)
tran 1n 156.27u
set wr_singlescale
set wr_vecnames
wrdata convert.txt v(clk) v(vdd) v(bit) i(vdd)
rusage time
.endc
.end

fluxsd conversion of a DC input
.include ../spice/fluxsd.spice
.include fixture.spice

.param vdd=1.8 period=390.625n clock_start=0
.param vin_cm=0.25 vin_diff=0.125 supply_start=1 ramp=1n
.param sim_step=5n sim_max=10n sim_stop=156.27u
.csparam sim_step={sim_step} sim_max={sim_max} sim_stop={sim_stop}

* Start from reset states, with the bit low and the second integrator 0.1 V below
* zero, so that the first decision, after the low bit's feedback, is no tie. Switched
* capacitors have no DC path, so an operating point alone leaves their charge, and with
* it the first bits, to the solver.
.ic v(xdut.xquant.q)=0 v(xdut.xquant.qb)={vdd} v(xdut.x1p)=0.5 v(xdut.x1n)=0.5 v(xdut.sump)=0.25 v(xdut.sumn)=0.25
.ic v(xdut.x2p)=0.45 v(xdut.x2n)=0.55 v(xdut.xint2.sump)=0.25 v(xdut.xint2.sumn)=0.25
.ic v(xdut.xint1.vsense)=0.25 v(xdut.xint2.vsense)=0.25

* KLU and a largest step of 10 ns, checked against a run at half of it
.options klu

.control
save v(clk) v(vdd) v(bit) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran $&sim_step $&sim_stop 0 $&sim_max
set wr_singlescale
set wr_vecnames
wrdata convert.txt v(clk) v(vdd) v(bit) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
rusage time
.endc
.end

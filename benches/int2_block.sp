Second integrator block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/cmfb.spice
.include ../spice/ota2.spice
.include ../spice/integrator2.spice
.param vdd=1.8

* feedback bits 1 0 1 0 0 1 1, gated by the delayed phase 1
vd2p d2psrc 0 pwl(0 0 3.5n 0 4.5n {vdd} 194.8125n {vdd} 195.8125n 0 784.75n 0
+ 785.75n {vdd} 976.0625n {vdd} 977.0625n 0 1956.625n 0 1957.625n {vdd} 2147.938n {vdd}
+ 2148.938n 0 2347.25n 0 2348.25n {vdd} 2538.562n {vdd} 2539.562n 0)
vd2n d2nsrc 0 pwl(0 0 394.125n 0 395.125n {vdd} 585.4375n {vdd} 586.4375n 0 1175.375n 0
+ 1176.375n {vdd} 1366.688n {vdd} 1367.688n 0 1566n 0 1567n {vdd} 1757.312n {vdd}
+ 1758.312n 0)
rd2p d2psrc d2p 100
rd2n d2nsrc d2n 100

* first integrator output, +0.24 V then -0.24 V in phase 2
vx1p x1psrc 0 pwl(0 0.5 1370.688n 0.5 1371.688n 0.62 1566n 0.62 1567n 0.5 1761.312n 0.5
+ 1762.312n 0.38 1956.625n 0.38 1957.625n 0.5)
vx1n x1nsrc 0 pwl(0 0.5 1370.688n 0.5 1371.688n 0.38 1566n 0.38 1567n 0.5 1761.312n 0.5
+ 1762.312n 0.62 1956.625n 0.62 1957.625n 0.5)
rx1p x1psrc x1p 1k
rx1n x1nsrc x1n 1k

* supplies, bias, clock phases, the block and its quantizer load
.include int2_fixture.spice

* Start with the integrator empty because its summing nodes have no DC path.
.ic v(xint.sump)=0.25 v(xint.sumn)=0.25 v(x2p)=0.5 v(x2n)=0.5 v(xint.vsense)=0.25

.control
set num_threads=1
save v(x2p) v(x2n) i(vsupply)
echo "int2_block: transient over seven cycles"
tran 0.1n 2545n
let x2 = v(x2p) - v(x2n)
let x2cm = (v(x2p) + v(x2n)) / 2

* sample x2 at the end of each phase 1
meas tran x2end1 find x2 at=580.625n
meas tran x2end2 find x2 at=971.25n
meas tran x2end3 find x2 at=1361.875n
meas tran x2end4 find x2 at=1752.5n
meas tran x2end5 find x2 at=2143.125n
meas tran x2cmend find x2cm at=2143.125n
let stepdac1 = x2end2 - x2end1
let stepdac0 = x2end3 - x2end2
let stepup = x2end4 - x2end3
let stepdown = x2end5 - x2end4
let int2_d = stepdac0 - stepdac1
let int2_c = (stepup - stepdown - int2_d) / 0.48
let int2_dac_step_mv = 1000 * stepdac1
let int2_cm_out_v = x2cmend
print int2_c int2_d int2_dac_step_mv int2_cm_out_v

* settling of the largest steps, from the 50% point of p1
let errup = abs(x2 - x2end4) / abs(stepup)
let errdown = abs(x2 - x2end5) / abs(stepdown)
meas tran tup when errup=0.01 cross=last from=1564.5n to=1752.5n
meas tran tdown when errdown=0.01 cross=last from=1955.125n to=2143.125n
let int2_settle_up_ns = (tup - 1564.5n) * 1e9
let int2_settle_down_ns = (tdown - 1955.125n) * 1e9
print int2_settle_up_ns int2_settle_down_ns

* supply current over one whole cycle
meas tran isupply avg i(vsupply) from=1953.125n to=2343.75n
let int2_supply_ua = -isupply * 1e6
print int2_supply_ua
rusage time
.endc

.end

fluxsd first integrator noise in its active phase
.include ../spice/bias.spice
.include ../spice/ota1.spice
.include ../spice/cmfb.spice

.param vdd=1.8 ota1_swing=0

* supply, bench bias current and references
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
ibias vbias ibias 5u
rbias vbias ibias 10meg noisy=0
vone one 0 {vdd}
vrefp0 vrefp_src 0 0.5
rrefp vrefp_src vrefp 50
vrefn0 vrefn_src 0 0
rrefn vrefn_src vrefn 50
vcm0 vcm_src 0 0.25
rvcm vcm_src vcm 50
vcmo0 vcmo_src 0 0.5
rvcmo vcmo_src vcmo 50
xbias vdd 0 ibias vbp1 vbpc1 vbnc1 vbn1 vbn2 vbp2 bias

* first integrator in phase 2, loop closed
* noise source in series with the positive input, for input-referred noise
vnoise s1p s1pn dc 0 ac 1
xota1 vdd 0 s1pn s1n o1p o1n s1c vcm one 0 vbp1 vbpc1 vbnc1 vbn1 ota1

* OTA1's wiring inside the drawn first integrator
.include ota1_wiring.spice
vs1prbp x1p o1p 0
vs1prbn x1n o1n 0
xs1cmfb x1p x1n s1c vcmo vcm one 0 0 cmfb

* Ci1, Cs1 on the references and the common-mode capacitors, switches closed
xci1p0 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p1 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p2 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p3 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p4 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p5 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p6 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p7 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p8 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p9 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p10 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p11 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p12 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p13 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p14 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p15 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p16 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p17 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p18 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p19 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n0 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n1 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n2 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n3 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n4 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n5 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n6 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n7 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n8 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n9 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n10 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n11 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n12 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n13 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n14 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n15 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n16 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n17 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n18 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n19 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1p0 c1p vrefn sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1p1 c1p vrefn sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1p2 c1p vrefn sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1p3 c1p vrefn sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1n0 c1n vrefp sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1n1 c1n vrefp sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1n2 c1n vrefp sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1n3 c1n vrefp sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xs1swp c1p one s1n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1swn c1n one s1p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc1p m1p vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcc1n m1n vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xs1swcp m1p one s1n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1swcn m1n one s1p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cs1wp s1p 0 30f
cs1wn s1n 0 30f

* Cs2 sampling against vcm, the second integrator's load
xcs2p0 x1p l2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2p1 x1p l2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2p2 x1p l2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2p3 x1p l2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2p4 x1p l2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2n0 x1n l2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2n1 x1n l2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2n2 x1n l2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2n3 x1n l2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2n4 x1n l2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xs1swlp l2p one vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1swln l2n one vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cs1xp x1p 0 40f
cs1xn x1n 0 40f

* DC paths for the operating point only, with poles under 50 kHz. They hold the summing nodes at
* the outputs less 0.25 V (less ota1_swing for an output extreme) and the sense node at the output
* mean less 0.25 V. At 1 GOhm, junction leakage at 125 C moved the operating point by 0.13 V.
vs1dcp x1p d1p {0.25+ota1_swing}
rs1dcp d1p s1n 10meg noisy=0
vs1dcn x1n d1n {0.25-ota1_swing}
rs1dcn d1n s1p 10meg noisy=0
rs1avp x1p a1 20meg noisy=0
rs1avn x1n a1 20meg noisy=0
vs1avg a1 a1s 0.25
rs1avs a1s s1c 10meg noisy=0


* one unit of Cs1 and one trim unit, for the capacitance at this corner
vcunit cunit 0 dc 0 ac 1
xcunit cunit 0 sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
vctrim ctrim 0 dc 0 ac 1
xctrim ctrim 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2

.control
echo "noise: operating point"
op
print v(x1p) v(x1n) v(s1p) v(s1n)

* capacitance of one unit at 1 MHz
ac lin 1 1meg 1meg
let cs1_unit_ff = 1e15 * mag(i(vcunit)) / (2 * pi * 1meg)
let trim_unit_ff = 1e15 * mag(i(vctrim)) / (2 * pi * 1meg)
print cs1_unit_ff trim_unit_ff

* noise at the outputs, referred to OTA1's input
echo "noise: spectrum"
noise v(x1p, x1n) vnoise dec 20 1 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
rusage time
.endc
.end

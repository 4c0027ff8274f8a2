fluxsd trim branches, charge per cycle into held summing nodes
.include ../spice/trim_offset.spice
.include ../spice/trim_gain.spice

.param vdd=1.8 period=390.625n

* supply and references through their source resistance
vdd vdd 0 {vdd}
vrefp0 vrefp_src 0 0.5
rrefp vrefp_src vrefp 50
vrefn0 vrefn_src 0 0
rrefn vrefn_src vrefn 50
vcm0 vcm_src 0 0.25
rvcm vcm_src vcm 50

* summing nodes held at vcm, as OTA1 holds them, so the sources take the trim charge
vsump sump 0 0.25
vsumn sumn 0 0.25

* phases as the clock generator makes them, with 1 ns edges through 100 ohm
vp1 p1_src 0 pulse(0 {vdd} 5n 1n 1n {period/2-6n} {period})
rp1 p1_src p1 100
vp1d p1d_src 0 pulse(0 {vdd} 5.5n 1n 1n {period/2-6n} {period})
rp1d p1d_src p1d 100
vp2 p2_src 0 pulse(0 {vdd} {period/2+5n} 1n 1n {period/2-6n} {period})
rp2 p2_src p2 100
vp2d p2d_src 0 pulse(0 {vdd} {period/2+5.5n} 1n 1n {period/2-6n} {period})
rp2d p2d_src p2d 100

* DAC gating for a held bit of 1: fbp follows p2d a little later, fbn stays low
vfbp fbp_src 0 pulse(0 {vdd} {period/2+7n} 1n 1n {period/2-8n} {period})
rfbp fbp_src fbp 100
vfbn fbn_src 0 0
rfbn fbn_src fbn 100

* static codes through 1 kohm, set by the control block
vofs5 o5 0 0
rofs5 o5 ofs5 1k
vofs4 o4 0 0
rofs4 o4 ofs4 1k
vofs3 o3 0 0
rofs3 o3 ofs3 1k
vofs2 o2 0 0
rofs2 o2 ofs2 1k
vofs1 o1 0 0
rofs1 o1 ofs1 1k
vofs0 o0 0 0
rofs0 o0 ofs0 1k
vgain4 g4 0 0
rgain4 g4 gain4 1k
vgain3 g3 0 0
rgain3 g3 gain3 1k
vgain2 g2 0 0
rgain2 g2 gain2 1k
vgain1 g1 0 0
rgain1 g1 gain1 1k
vgain0 g0 0 0
rgain0 g0 gain0 1k

xofs vdd 0 sump sumn vcm vrefp vrefn p1 p1d p2 p2d ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 trim_offset
xgain vdd 0 sump sumn vcm vrefp vrefn p1 p1d p2 fbp fbn gain4 gain3 gain2 gain1 gain0 trim_gain

* Cs1's four units, left plate stepped from vcm to vrefp in phase 2, for the charge scale
vref0 cref_left 0 pulse(0.25 0.5 {period/2+5.5n} 1n 1n {period/2-6n} {period})
xcref1 cref_right cref_left sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcref2 cref_right cref_left sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcref3 cref_right cref_left sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcref4 cref_right cref_left sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
vcref cref_right 0 0.25

.options klu

.control
echo "trim: charge of Cs1 for a 0.25 V step, then each code"

* measure the third cycle's phase 2
tran 0.1n 1.2u 0 0.2n
meas tran qref integ i(vcref) from=9.7656e-07 to=1.1719e-06
set qref_kept = $&qref
meas tran qp0 integ i(vsump) from=9.7656e-07 to=1.1719e-06
set qp0_kept = $&qp0
meas tran qn0 integ i(vsumn) from=9.7656e-07 to=1.1719e-06
set qn0_kept = $&qn0

* offset code +1 and +31 (sign 1), -31 (sign 0)
alter vofs5 dc = 1.8
alter vofs0 dc = 1.8
tran 0.1n 1.2u 0 0.2n
meas tran qp1 integ i(vsump) from=9.7656e-07 to=1.1719e-06
set qp1_kept = $&qp1
meas tran qn1 integ i(vsumn) from=9.7656e-07 to=1.1719e-06
set qn1_kept = $&qn1
alter vofs4 dc = 1.8
alter vofs3 dc = 1.8
alter vofs2 dc = 1.8
alter vofs1 dc = 1.8
tran 0.1n 1.2u 0 0.2n
meas tran qp31 integ i(vsump) from=9.7656e-07 to=1.1719e-06
set qp31_kept = $&qp31
meas tran qn31 integ i(vsumn) from=9.7656e-07 to=1.1719e-06
set qn31_kept = $&qn31
alter vofs5 dc = 0
tran 0.1n 1.2u 0 0.2n
meas tran qpm31 integ i(vsump) from=9.7656e-07 to=1.1719e-06
set qpm31_kept = $&qpm31
meas tran qnm31 integ i(vsumn) from=9.7656e-07 to=1.1719e-06
set qnm31_kept = $&qnm31

* gain code +15 (sign 1) and -15 (sign 0), offset back at zero
alter vofs4 dc = 0
alter vofs3 dc = 0
alter vofs2 dc = 0
alter vofs1 dc = 0
alter vofs0 dc = 0
alter vofs5 dc = 1.8
alter vgain4 dc = 1.8
alter vgain3 dc = 1.8
alter vgain2 dc = 1.8
alter vgain1 dc = 1.8
alter vgain0 dc = 1.8
tran 0.1n 1.2u 0 0.2n
meas tran qgp15 integ i(vsump) from=9.7656e-07 to=1.1719e-06
set qgp15_kept = $&qgp15
meas tran qgn15 integ i(vsumn) from=9.7656e-07 to=1.1719e-06
set qgn15_kept = $&qgn15
alter vgain4 dc = 0
tran 0.1n 1.2u 0 0.2n
meas tran qgpm15 integ i(vsump) from=9.7656e-07 to=1.1719e-06
set qgpm15_kept = $&qgpm15
meas tran qgnm15 integ i(vsumn) from=9.7656e-07 to=1.1719e-06
set qgnm15_kept = $&qgnm15

* bring the kept charges back, since each analysis starts a plot of its own
let qref = $qref_kept
let qp0 = $qp0_kept
let qn0 = $qn0_kept
let qp1 = $qp1_kept
let qn1 = $qn1_kept
let qp31 = $qp31_kept
let qn31 = $qn31_kept
let qpm31 = $qpm31_kept
let qnm31 = $qnm31_kept
let qgp15 = $qgp15_kept
let qgn15 = $qgn15_kept
let qgpm15 = $qgpm15_kept
let qgnm15 = $qgnm15_kept

* equivalent input offset is (qp - qn) / Cs1; the DAC charge for a held 1 is 0.5 V times Cs1
let cs1_pf = abs(qref) / 0.25 * 1e12
let offset_zero_mv = 250 * (qp0 - qn0) / abs(qref)
let offset_lsb_mv = 250 * ((qp1 - qn1) - (qp0 - qn0)) / abs(qref)
let offset_plus31_mv = 250 * ((qp31 - qn31) - (qp0 - qn0)) / abs(qref)
let offset_minus31_mv = 250 * ((qpm31 - qnm31) - (qp0 - qn0)) / abs(qref)
let offset_end_step_ratio = offset_plus31_mv / 31 / offset_lsb_mv
let trim_cm_charge_fc = 1e15 * ((qp31 + qn31) - (qp0 + qn0))
let gain_plus15_pct = 100 * ((qgp15 - qgn15) - (qp0 - qn0)) / (2 * abs(qref))
let gain_minus15_pct = 100 * ((qgpm15 - qgnm15) - (qp0 - qn0)) / (2 * abs(qref))
print cs1_pf offset_zero_mv offset_lsb_mv offset_plus31_mv offset_minus31_mv offset_end_step_ratio trim_cm_charge_fc gain_plus15_pct gain_minus15_pct
rusage time
.endc
.end

* Bench sources around the fluxsd macro

* supply through its bond wire and pad
vdd vdd_pin 0 pwl(0 {vdd*supply_start} {ramp} {vdd})
rvdd vdd_pin vdd 0.5

* bench bias current, apart from the measured supply
vbias vbias 0 {vdd}
ibias vbias ibias 5u
rbias vbias ibias 10meg

* references from low-impedance buffers, decoupled off chip
vrefp0 vrefp_src 0 0.5
rrefp vrefp_src vrefp 50
crefp vrefp 0 100p
vrefn0 vrefn_src 0 0
rrefn vrefn_src vrefn 50
crefn vrefn 0 100p
vcm0 vcm_src 0 0.25
rvcm vcm_src vcm 50
cvcm vcm 0 100p
vcmo0 vcmo_src 0 0.5
rvcmo vcmo_src vcmo 50
cvcmo vcmo 0 100p

* clock with 1 ns edges through 50 ohm; first edge at 10 ns, falling when the clock starts high
vclk clk_src 0 pulse({vdd*clock_start} {vdd*(1-clock_start)} 10n 1n 1n {period/2-1n} {period})
rclk clk_src clk 50

* input from a 500 ohm source on each side
vinp inp_src 0 {vin_cm+vin_diff/2}
rinp inp_src inp 500
vinn inn_src 0 {vin_cm-vin_diff/2}
rinn inn_src inn 500

* trim pins through 1 kohm, codes as bits, mid-scale unless a run sets them
.param ofs_5=1 ofs_4=0 ofs_3=0 ofs_2=0 ofs_1=0 ofs_0=0
.param gain_4=1 gain_3=0 gain_2=0 gain_1=0 gain_0=0
vofs5 ofs5_src 0 {vdd*ofs_5}
rofs5 ofs5_src ofs5 1k
vofs4 ofs4_src 0 {vdd*ofs_4}
rofs4 ofs4_src ofs4 1k
vofs3 ofs3_src 0 {vdd*ofs_3}
rofs3 ofs3_src ofs3 1k
vofs2 ofs2_src 0 {vdd*ofs_2}
rofs2 ofs2_src ofs2 1k
vofs1 ofs1_src 0 {vdd*ofs_1}
rofs1 ofs1_src ofs1 1k
vofs0 ofs0_src 0 {vdd*ofs_0}
rofs0 ofs0_src ofs0 1k
vgain4 gain4_src 0 {vdd*gain_4}
rgain4 gain4_src gain4 1k
vgain3 gain3_src 0 {vdd*gain_3}
rgain3 gain3_src gain3 1k
vgain2 gain2_src 0 {vdd*gain_2}
rgain2 gain2_src gain2 1k
vgain1 gain1_src 0 {vdd*gain_1}
rgain1 gain1_src gain1 1k
vgain0 gain0_src 0 {vdd*gain_0}
rgain0 gain0_src gain0 1k

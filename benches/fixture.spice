* Bench fixture around the fluxsd macro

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

* clock with 1 ns edges through 50 ohm; first rising edge at 10 ns
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rclk clk_src clk 50

* input from a 500 ohm source on each side
vinp inp_src 0 {vin_cm+vin_diff/2}
rinp inp_src inp 500
vinn inn_src 0 {vin_cm-vin_diff/2}
rinn inn_src inn 500

* trim pins at mid-scale codes through 1 kohm
vone one 0 {vdd}
rofs5 one ofs5 1k
rofs4 0 ofs4 1k
rofs3 0 ofs3 1k
rofs2 0 ofs2 1k
rofs1 0 ofs1 1k
rofs0 0 ofs0 1k
rgain4 one gain4 1k
rgain3 0 gain3 1k
rgain2 0 gain2 1k
rgain1 0 gain1 1k
rgain0 0 gain0 1k

* bit pin into the decimator's input and its wire
cbit bit 0 20f

xdut vdd 0 inp inn vrefp vrefn vcm vcmo ibias clk ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 bit fluxsd

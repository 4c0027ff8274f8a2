* fluxsd modulator top level

.subckt fluxsd vdd vss inp inn vrefp vrefn vcm vcmo ibias clk ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 bit

* bias lines
xbias vdd vss ibias vbp1 vbpc1 vbnc1 vbn1 vbn2 vbp2 bias

* phases and DAC gating
xclock vdd vss clk q qb ready p1 p1b p1d p1db p2 p2b p2d p2db lat fbp fbn d2p d2n clockgen

* first integrator and its trims
* OTA1 runs while p1d is low, so it is on through the gap before phase 2,
* ahead of the right-plate and DAC plate switches
xint1 vdd vss inp inn x1p x1n sump sumn vrefp vrefn vcm vcmo p1 p1d p2 p1db p1d fbp fbn vbp1 vbpc1 vbnc1 vbn1 integrator1
xofs vdd vss sump sumn vcm vrefp vrefn p1 p1d p2 p2d ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 trim_offset
xgain vdd vss sump sumn vcm vrefp vrefn p1 p1d p2 fbp fbn gain4 gain3 gain2 gain1 gain0 trim_gain

* common-mode return of the summing nodes for the first cycles after power-up
xstartup vdd vss sump sumn vcm p1 p1b p2 p2b startup_cm

* second integrator
xint2 vdd vss x1p x1n x2p x2n vrefp vrefn vcm vcmo p1 p1d p2 p2d d2p d2n vbn2 vbp2 integrator2

* quantizer
xquant vdd vss x2p x2n vcmo vcm clk p1 p1b p1d p1db p2 p2b p2d p2db lat q qb ready quantizer

* bit pin driver
xbuf q vss vss vdd vdd bit sky130_fd_sc_hd__buf_2

* wire estimates, the clock strap to the quantizer included
cw1 x1p vss 20f
cw2 x1n vss 20f
cw3 x2p vss 15f
cw4 x2n vss 15f
cw5 sump vss 10f
cw6 sumn vss 10f
cw7 clk vss 10f

.ends fluxsd

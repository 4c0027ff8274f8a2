* Gain trim, units switched with the DAC bit

.subckt trim_gain vdd vss sump sumn vcm vrefp vrefn p1 p1d p2 fbp fbn gain4 gain3 gain2 gain1 gain0

* bit complements
xgain0inv gain0 vss vss vdd vdd gain0b sky130_fd_sc_hd__inv_1
xgain1inv gain1 vss vss vdd vdd gain1b sky130_fd_sc_hd__inv_1
xgain2inv gain2 vss vss vdd vdd gain2b sky130_fd_sc_hd__inv_1
xgain3inv gain3 vss vss vdd vdd gain3b sky130_fd_sc_hd__inv_1
xgain4inv gain4 vss vss vdd vdd gain4b sky130_fd_sc_hd__inv_1

* sump side weight 1, a series pair whose middle node is reset in phase 1
xcp0a rp mp0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp0b mp0 lp0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xmp0 mp0 p1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp0 lp0 gain0 lp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzp0 lp0 gain0b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sump side weight 2
xcp1_1 rp lp1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xsp1 lp1 gain1 lp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzp1 lp1 gain1b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sump side weight 4
xcp2_1 rp lp2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp2_2 rp lp2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xsp2 lp2 gain2 lp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzp2 lp2 gain2b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sump side weight 8
xcp3_1 rp lp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp3_2 rp lp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp3_3 rp lp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp3_4 rp lp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xsp3 lp3 gain3 lp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzp3 lp3 gain3b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sumn side weight 1, a series pair whose middle node is reset in phase 1
xcn0a rn mn0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn0b mn0 ln0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xmn0 mn0 p1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn0 ln0 gain0 ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzn0 ln0 gain0b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sumn side weight 2
xcn1_1 rn ln1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xsn1 ln1 gain1 ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzn1 ln1 gain1b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sumn side weight 4
xcn2_1 rn ln2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn2_2 rn ln2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xsn2 ln2 gain2 ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzn2 ln2 gain2b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sumn side weight 8
xcn3_1 rn ln3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn3_2 rn ln3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn3_3 rn ln3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn3_4 rn ln3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xsn3 ln3 gain3 ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzn3 ln3 gain3b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* shared right-plate switches, as Cs1's
xrp1 rp p1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 7.9 kohm at 0.5 V from 3.3 kohm um, nfet switch at ss_hot, 0.4 ns with 50 fF
xrp2 rp p2 sump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn1 rn p1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn2 rn p2 sumn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* shared left-plate reset
xlp1 lp p1d vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xln1 ln p1d vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sign 1 works against Cs1's DAC charge on the same node, which raises the gain
xlp2 lp fbp ap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xap1 ap gain4 vrefp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xap2 ap gain4b vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp3 lp fbn bp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp1 bp gain4 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp2 bp gain4b vrefp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xln2 ln fbp an vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xan1 an gain4 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xan2 an gain4b vrefp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xln3 ln fbn bn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn1 bn gain4 vrefp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn2 bn gain4b vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
cw1 rp vss 5f
cw2 rn vss 5f
cw3 lp vss 5f
cw4 ln vss 5f

.ends trim_gain

* Offset trim, opposite charges on both summing nodes

.subckt trim_offset vdd vss sump sumn vcm vrefp vrefn p1 p1d p2 p2d ofs5 ofs4 ofs3 ofs2 ofs1 ofs0

* bit complements
xofs0inv ofs0 vss vss vdd vdd ofs0b sky130_fd_sc_hd__inv_1
xofs1inv ofs1 vss vss vdd vdd ofs1b sky130_fd_sc_hd__inv_1
xofs2inv ofs2 vss vss vdd vdd ofs2b sky130_fd_sc_hd__inv_1
xofs3inv ofs3 vss vss vdd vdd ofs3b sky130_fd_sc_hd__inv_1
xofs4inv ofs4 vss vss vdd vdd ofs4b sky130_fd_sc_hd__inv_1
xofs5inv ofs5 vss vss vdd vdd ofs5b sky130_fd_sc_hd__inv_1

* sump side weight 1, a series pair whose middle node is reset in phase 1
xcp0a rp mp0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp0b mp0 lp0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xmp0 mp0 p1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp0 lp0 ofs0 lp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzp0 lp0 ofs0b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sump side weight 2
xcp1_1 rp lp1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xsp1 lp1 ofs1 lp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzp1 lp1 ofs1b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sump side weight 4
xcp2_1 rp lp2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp2_2 rp lp2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xsp2 lp2 ofs2 lp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzp2 lp2 ofs2b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sump side weight 8
xcp3_1 rp lp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp3_2 rp lp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp3_3 rp lp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp3_4 rp lp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xsp3 lp3 ofs3 lp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzp3 lp3 ofs3b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sump side weight 16
xcp4_1 rp lp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp4_2 rp lp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp4_3 rp lp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp4_4 rp lp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp4_5 rp lp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp4_6 rp lp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp4_7 rp lp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcp4_8 rp lp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xsp4 lp4 ofs4 lp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzp4 lp4 ofs4b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sumn side weight 1, a series pair whose middle node is reset in phase 1
xcn0a rn mn0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn0b mn0 ln0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xmn0 mn0 p1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn0 ln0 ofs0 ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzn0 ln0 ofs0b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sumn side weight 2
xcn1_1 rn ln1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xsn1 ln1 ofs1 ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzn1 ln1 ofs1b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sumn side weight 4
xcn2_1 rn ln2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn2_2 rn ln2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xsn2 ln2 ofs2 ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzn2 ln2 ofs2b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sumn side weight 8
xcn3_1 rn ln3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn3_2 rn ln3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn3_3 rn ln3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn3_4 rn ln3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xsn3 ln3 ofs3 ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzn3 ln3 ofs3b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sumn side weight 16
xcn4_1 rn ln4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn4_2 rn ln4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn4_3 rn ln4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn4_4 rn ln4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn4_5 rn ln4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn4_6 rn ln4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn4_7 rn ln4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xcn4_8 rn ln4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2
xsn4 ln4 ofs4 ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzn4 ln4 ofs4b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* shared right-plate switches, as Cs1's
xrp1 rp p1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 7.9 kohm at 0.5 V from 3.3 kohm um, nfet switch at ss_hot, 0.4 ns with 50 fF
xrp2 rp p2 sump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn1 rn p1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn2 rn p2 sumn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* shared left-plate reset
xlp1 lp p1d vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xln1 ln p1d vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sign 1 takes sumn's side to vrefn and sump's to vrefp, which raises the reading
xlp2 lp p2d cp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp1 cp ofs5 vrefp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp2 cp ofs5b vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xln2 ln p2d cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn1 cn ofs5 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn2 cn ofs5b vrefp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
cw1 rp vss 5f
cw2 rn vss 5f
cw3 lp vss 5f
cw4 ln vss 5f

.ends trim_offset

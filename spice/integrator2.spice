* Second integrator

.subckt integrator2 vdd vss x1p x1n x2p x2n vrefp vrefn vcm vcmo p1 p1d p2 p2d d2p d2n vbn2 vbp2

* sample the first integrator
xcsp1 csp x1p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsp2 csp x1p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsp3 csp x1p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsp4 csp x1p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsp5 csp x1p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsn1 csn x1n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsn2 csn x1n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsn3 csn x1n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsn4 csn x1n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsn5 csn x1n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* hold the integral
xcip1 sump x2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcip2 sump x2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcip3 sump x2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcip4 sump x2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcip5 sump x2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcip6 sump x2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcip7 sump x2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcip8 sump x2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcip9 sump x2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcip10 sump x2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcin1 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcin2 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcin3 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcin4 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcin5 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcin6 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcin7 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcin8 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcin9 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcin10 sumn x2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* feed back the bit
xcdp cdrp cdlp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcdn cdrn cdln sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* switch the sampling plates
xmssp csp p2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.2 kohm at 0.25 V, ss_cold delay table
xmssn csn p2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdp csp p1 sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.2 kohm at 0.25 V, ss_cold delay table
xmsdn csn p1 sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steer the feedback left plates
xmdcp cdlp p2d vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.2 kohm at 0.25 V, ss_cold delay table
xmdcn cdln p2d vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdhp cdlp d2p vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.6 kohm at 0.5 V, ss_cold delay table
xmdhn cdln d2p vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.84 kohm at 0 V, ss_cold delay table
xmdlp cdlp d2n vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdln cdln d2n vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch the feedback right plates
xmdrp cdrp p2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.2 kohm at 0.25 V, ss_cold delay table
xmdrn cdrn p2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdsp cdrp p1 sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.2 kohm at 0.25 V, ss_cold delay table
xmdsn cdrn p1 sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The sump side goes to the inverting input (inn), so x2p rises with x1p.
* p1d is unused because the clock generator gates it into d2p and d2n.
xota vdd vss sumn sump x2p x2n vsense vcm vbn2 vbp2 ota2

* Refresh in phase 1 and share in phase 2, which keeps the refresh capacitors off
* the outputs while OTA2 settles.
xcmfb x2p x2n vsense vcmo vcm p2 p1 vss cmfb

* wire estimates
cw1 sump vss 8f
cw2 sumn vss 8f
cw3 csp vss 4f
cw4 csn vss 4f
cw5 cdrp vss 2f
cw6 cdrn vss 2f
cw7 cdlp vss 2f
cw8 cdln vss 2f
cw9 x2p vss 6f
cw10 x2n vss 6f

* wire estimates of the cmfb instance; its inner nodes are reached by their hierarchical names
cw11 vsense vss 5f
cw12 xcmfb.tp vss 2f
cw13 xcmfb.tn vss 2f

.ends integrator2

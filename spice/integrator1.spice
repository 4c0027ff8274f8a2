* Switched-opamp first integrator

.subckt integrator1 vdd vss inp inn x1p x1n sump sumn vrefp vrefn vcm vcmo p1 p1d p2 en enb fbp fbn vbp1 vbpc1 vbnc1 vbn1

* OTA and common-mode sense
xota vdd vss sump sumn x1p x1n vsense vcm en enb vbp1 vbpc1 vbnc1 vbn1 ota1
xcmfb x1p x1n vsense vcmo vcm p2 p1 vss cmfb

* Cs1, 4 units of 375 fF per side; the P side feeds sumn, whose Ci1 drives x1p
xcsp1 rp lp sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcsp2 rp lp sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcsp3 rp lp sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcsp4 rp lp sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcsn1 rn ln sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcsn2 rn ln sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcsn3 rn ln sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcsn4 rn ln sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55

* Ci1, 20 units per side
xcip1 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip2 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip3 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip4 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip5 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip6 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip7 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip8 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip9 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip10 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip11 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip12 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip13 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip14 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip15 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip16 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip17 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip18 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip19 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcip20 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin1 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin2 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin3 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin4 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin5 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin6 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin7 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin8 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin9 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin10 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin11 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin12 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin13 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin14 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin15 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin16 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin17 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin18 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin19 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcin20 sump x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55

* common-mode capacitors, Cs1/4 per side, so the summing nodes find vcm within about 25 cycles of power-up
xccp cmp vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xccn cmn vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55

* input sampling on the delayed phase 1
xsip lp p1d inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.83 kohm at 0.5 V from 3.3 kohm um, nfet switch at ss_hot
xsin ln p1d inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DAC plates on the gated delayed phase 2
xdpp lp fbp vrefp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.83 kohm at 0.5 V from 3.3 kohm um, nfet switch at ss_hot
xdpn ln fbp vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnp lp fbn vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnn ln fbn vrefp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* right plates shorted in phase 1, so the input common mode is rejected
xshort rp p1 rn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.47 kohm at 0.25 V from 1.9 kohm um, nfet switch at ss_hot

* right plates onto the summing nodes in phase 2
xrsp rp p2 sumn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.47 kohm at 0.25 V from 1.9 kohm um, nfet switch at ss_hot
xrsn rn p2 sump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode capacitors to vcm in phase 1, to the summing nodes in phase 2
xcm1 cmp p1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.9 kohm at 0.25 V, nfet switch at ss_hot, 0.7 ns with 375 fF
xcm2 cmn p1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm3 cmp p2 sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm4 cmn p2 sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output pull-downs to vcmo while OTA1 is off
xpdp x1p p1d vcmo vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.83 kohm at 0.5 V, nfet switch at ss_hot, 2 ns with the 2.6 pF load
xpdn x1n p1d vcmo vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends integrator1

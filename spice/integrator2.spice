* Second integrator

.subckt integrator2 vdd vss x1p x1n x2p x2n vrefp vrefn vcm vcmo p1 p1d p2 p2d d2p d2n vbn2 vbp2

* sampling capacitors, left plates on the first integrator outputs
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

* integrating capacitors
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

* feedback capacitors
xcdp cdrp cdlp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcdn cdrn cdln sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* sampling plate switches
xmssp csp p2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens on the plain phase for bottom-plate sampling
xmssn csn p2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdp csp p1 sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdn csn p1 sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback left plates
xmdcp cdlp p2d vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdcn cdln p2d vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdhp cdlp d2p vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdhn cdln d2p vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdlp cdlp d2n vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdln cdln d2n vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback right plates
xmdrp cdrp p2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdrn cdrn p2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdsp cdrp p1 sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdsn cdrn p1 sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier, inverting input on sump
xota vdd vss sumn sump x2p x2n vsense vcm vbn2 vbp2 ota2

* common-mode sense, shared in phase 2 and refreshed in phase 1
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

.ends integrator2

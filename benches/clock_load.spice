* Phase and DAC-gating loads of the clock generator

.subckt clock_load vdd vss vcm vcmo p1 p1d p1db p2 p2d p2db fbp fbn d2p d2n bit

* switch gates
xl1 vcm p1 vcm vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xl2 vcm p1d vcm vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xl3 vcm p2 vcm vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xl4 vcm p2d vcm vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xl7 vcm fbp vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xl8 vcm fbn vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xl9 vcm d2p vcm vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl10 vcm d2n vcm vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* OTA1's header and footer, and their gate-charge dummies with the lines' bias taken
* as vss (PMOS) and vcmo (NMOS), on the delayed phase 1 and its complement
xl5 vdd p1d vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=10.2 pd=72 ps=84
xl6 vss p1db vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=48 ps=60
xl11 p1d vss p1d p1d sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.4 as=5.8 pd=38 ps=48
xl12 p1d vss p1d p1d sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl13 p1db vcmo p1db vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* wire estimates
cw1 p1 vss 100f
cw2 p1d vss 100f
cw3 p2 vss 100f
cw4 p2d vss 100f
cw5 p1db vss 100f
cw7 p2db vss 20f
cw6 bit vss 20f

.ends clock_load

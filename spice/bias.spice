* Bias lines for OTA1 and OTA2

.subckt bias vdd vss ibias vbp1 vbpc1 vbnc1 vbn1 vbn2 vbp2

* master diode for the 5 uA bench current
xmaster ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ gm/ID 14 at 1 uA/um, L=1, nfet tt

* PMOS unit line, four units wide so the line recovers within about 45 ns of each edge and
* its mismatch is averaged; wide-swing, so its drains sit where OTA1's loads sit
xna vbp1 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 4 fingers of 5 um; gm/ID 14 at 1 uA/um, L=1, nfet tt
xpa pa vbp1 vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 4 fingers of 5 um; gm/ID 9 at 1 uA/um, L=1, pfet tt; the same unit as OTA1's sources
xhead vddr vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=10 ps=20 $ same drop as OTA1's header at 20 uA
xpac vbp1 vbpc1 pa vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.4 pd=26 ps=36 $ gm/ID 13 at 1 uA/um, L=0.5, pfet tt, as OTA1's cascodes

* PMOS cascode line
xnb vbpc1 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpb vbpc1 vbpc1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ VSG 1.38 V at 5 uA/um, L=1, pfet tt: the cascode's 1.07 V plus 0.3 V

* NMOS sink line, four degenerated units, wide-swing, with a replica footer; the PMOS feed is
* cascoded so that its drain sits where the reference's does. The reference's cascode runs at
* the density of OTA1's, so its drain sits at the folding nodes' voltage and the sinks copy it
* even where their device leaves saturation.
xpc pc vbp1 vddc vddc sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 4 fingers of 5 um; gm/ID 9 at 1 uA/um, L=1, pfet tt
xheadc vddc vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=10 ps=20
xpcc vbn1 vbpc1 pc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.4 pd=26 ps=36 $ gm/ID 13 at 1 uA/um, L=0.5, pfet tt
xncc vbn1 vbnc1 nd vss sky130_fd_pr__nfet_01v8 w=23 l=0.5 nf=4 ad=3.334 as=5.001 pd=24.16 ps=36.24 $ 0.87 uA/um, as OTA1's cascodes at 26 uA in 30 um
xnd nd vbn1 ndeg vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 4 fingers of 8 um; the same unit as OTA1's sinks
xnfoot nfoot vdd vss vss sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.9 as=1.9 pd=14 ps=14 $ same drop as OTA1's footer at 20 uA
xrdeg_1 ndeg nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10 $ one resistor a finger, as OTA1's sink units
xrdeg_2 ndeg nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg_3 ndeg nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg_4 ndeg nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10

* NMOS cascode line
xpd vbnc1 vbp1 vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ gm/ID 9 at 1 uA/um, L=1, pfet tt
xheadd vddd vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xne vbnc1 vbnc1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about 0.2 V over the cascode's VGS; L=2 so that it tracks the cascode from ss to ff, and the folding nodes sit at 0.17 V (tt) to 0.20 V (ss_hot), which leaves the cascodes room under the lowest output

* OTA2 lines
xpf vbn2 vbp1 vddf vddf sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ gm/ID 9 at 1 uA/um, L=1, pfet tt
xheadf vddf vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnf vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 fingers of 2 um
xng vbp2 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ gm/ID 14 at 1 uA/um, L=1, nfet tt
xpg vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 2 fingers of 5 um

* OTA1 line decoupling, about 10 pF of MOS capacitance on each line at its own gate voltage
* and 54 pF on the sink line
xdp vdd vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=6 nf=28 ad=40.6 as=43.5 pd=322 ps=290 $ 10 um fingers, 0.72 to 0.82 of the full gate capacitance at the line's VGS
xdpc vdd vbpc1 vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=6 nf=28 ad=40.6 as=43.5 pd=322 ps=290
xdn vss vbn1 vss vss sky130_fd_pr__nfet_01v8 w=1500 l=6 nf=150 ad=217.5 as=220.4 pd=1543.5 ps=1564.08 $ 54 pF, ten times the gate capacitance that switches on this line (sinks, their dummy)
xdnc vss vbnc1 vss vss sky130_fd_pr__nfet_01v8 w=280 l=6 nf=28 ad=40.6 as=43.5 pd=322 ps=290

* wire estimates
cw1 vbp1 vss 50f
cw2 vbpc1 vss 50f
cw3 vbnc1 vss 50f
cw4 vbn1 vss 50f
cw5 vbn2 vss 50f
cw6 vbp2 vss 50f

.ends bias

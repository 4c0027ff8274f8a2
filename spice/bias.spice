* Bias lines for OTA1 and OTA2

.subckt bias vdd vss ibias vbp1 vbpc1 vbnc1 vbn1 vbn2 vbp2

* master diode for the 5 uA bench current
xmaster ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* PMOS unit line, wide-swing so its drain sits where OTA1's loads sit
xna vbp1 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpa pa vbp1 vddr vddr sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xhead vddr vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ same drop as OTA1's header
xpac vbp1 vbpc1 pa vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6

* PMOS cascode line
xnb vbpc1 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpb vbpc1 vbpc1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ VSG of the cascode plus 0.25 V

* NMOS sink line, wide-swing, with a replica footer
xpc vbn1 vbp1 vddc vddc sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xheadc vddc vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xncc vbn1 vbnc1 nd vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xnd nd vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xnfoot nfoot vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.9 ps=3.9 $ same drop as OTA1's footer

* NMOS cascode line
xpd vbnc1 vbp1 vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xheadd vddd vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xne vbnc1 vbnc1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ VGS of the cascode plus 0.2 V

* OTA2 lines
xpf vbn2 vbp1 vddf vddf sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xheadf vddf vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnf1 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnf2 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xng vbp2 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpg1 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpg2 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* OTA1 line decoupling, about 10 pF each of MOS capacitance
xdp1 vdd vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdp2 vdd vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdp3 vdd vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdp4 vdd vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdp5 vdd vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdpc1 vdd vbpc1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdpc2 vdd vbpc1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdpc3 vdd vbpc1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdpc4 vdd vbpc1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdpc5 vdd vbpc1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdn1 vss vbn1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdn2 vss vbn1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdn3 vss vbn1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdn4 vss vbn1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdn5 vss vbn1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdnc1 vss vbnc1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdnc2 vss vbnc1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdnc3 vss vbnc1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdnc4 vss vbnc1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58
xdnc5 vss vbnc1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=46 ps=58

* wire estimates
cw1 vbp1 vss 50f
cw2 vbpc1 vss 50f
cw3 vbnc1 vss 50f
cw4 vbn1 vss 50f
cw5 vbn2 vss 50f
cw6 vbp2 vss 50f

.ends bias

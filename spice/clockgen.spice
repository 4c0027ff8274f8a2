* Two-phase clock generator

.subckt clockgen_inv in out vdd vss wn=0.42 wp=0.84 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_inv

.subckt clockgen_nor2 a b out vdd vss wn=0.42 wp=1.68
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_nor2

.subckt clockgen_nand3 a b c out vdd vss wn=1.26 wp=0.84
xna out a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_nand3

* Set the non-overlap gap with long-channel stages, which cost little
* switching charge. L lies between the table rows (12 uA/um at L=1 and
* 7.4 uA/um at L=2, nfet tt) and was trimmed for 4.3 ns at ff, 1.98 V and
* -40 C, where these stages are fastest (5.6 ns at ff_hot).
.subckt clockgen_gap in out vdd vss
x1 in d1 vdd vss clockgen_inv wn=0.42 wp=0.84 l=1.85
x2 d1 d2 vdd vss clockgen_inv wn=0.42 wp=0.84 l=1.85
x3 d2 d3 vdd vss clockgen_inv wn=0.42 wp=0.84 l=1.85
x4 d3 out vdd vss clockgen_inv wn=0.42 wp=0.84 l=1.85
.ends clockgen_gap

.subckt clockgen vdd vss clk bit bitb ready p1 p1b p1d p1db p2 p2b p2d p2db lat fbp fbn d2p d2n

* input buffer
xin1 clk clkb vdd vss clockgen_inv wn=0.42 wp=0.84
xin2 clkb clki vdd vss clockgen_inv wn=0.84 wp=1.68

* non-overlap latch
xnor1 clkb hold2 go1 vdd vss clockgen_nor2 wn=0.84 wp=3.36
xnor2 clki hold1 go2 vdd vss clockgen_nor2 wn=0.84 wp=3.36

* phase 1 drivers
xa1 go1 n1 vdd vss clockgen_inv wn=1 wp=2
xp1 n1 p1 vdd vss clockgen_inv wn=4 wp=8 $ fanout 15 into 30 um and 100 fF, FO4 0.13 ns at ss_cold
xp1b p1 p1b vdd vss clockgen_inv wn=0.42 wp=0.84
xd1a n1 m1 vdd vss clockgen_inv wn=0.42 wp=0.84 l=1 $ 12 uA/um at L=1, nfet tt, for 0.3 ns of lag
xd1b m1 k1 vdd vss clockgen_inv wn=1 wp=2
xp1d k1 p1d vdd vss clockgen_inv wn=4 wp=8 $ fanout 15 into 30 um and 100 fF, FO4 0.13 ns at ss_cold
xp1db p1d p1db vdd vss clockgen_inv wn=3 wp=6 $ 40 um NMOS footer, its dummy and 100 fF

* phase 2 drivers
xa2 go2 n2 vdd vss clockgen_inv wn=1 wp=2
xp2 n2 p2 vdd vss clockgen_inv wn=4 wp=8 $ fanout 15 into 30 um and 100 fF, FO4 0.13 ns at ss_cold
xp2b p2 p2b vdd vss clockgen_inv wn=0.42 wp=0.84
xd2a n2 m2 vdd vss clockgen_inv wn=0.42 wp=0.84 l=1 $ 12 uA/um at L=1, nfet tt, for 0.3 ns of lag
xd2b m2 k2 vdd vss clockgen_inv wn=1.5 wp=3
xp2d k2 p2d vdd vss clockgen_inv wn=6 wp=12 $ fanout 15 into 70 um and 100 fF, FO4 0.13 ns at ss_cold
xp2db p2d p2db vdd vss clockgen_inv wn=3 wp=6 $ 40 um PMOS header and 100 fF

* gap delays
xg1 p1d hold1 vdd vss clockgen_gap
xg2 p2d hold2 vdd vss clockgen_gap

* comparator trigger, low while it evaluates
xl1 p1d l1 vdd vss clockgen_inv wn=0.42 wp=0.84
xl2 l1 lat vdd vss clockgen_inv wn=0.84 wp=1.68

* DAC1 gating
xf1 p2d ready bit fbpb vdd vss clockgen_nand3
xf2 fbpb fbp vdd vss clockgen_inv wn=2 wp=4 $ fanout 10 into 20 um
xf3 p2d ready bitb fbnb vdd vss clockgen_nand3
xf4 fbnb fbn vdd vss clockgen_inv wn=2 wp=4 $ fanout 10 into 20 um

* DAC2 gating
xe1 k1 bitb d2p vdd vss clockgen_nor2 wn=0.84 wp=3.36 $ 5 um of switch gate
xe2 k1 bit d2n vdd vss clockgen_nor2 wn=0.84 wp=3.36 $ 5 um of switch gate

* wire estimates
cw1 go1 vss 2f
cw2 go2 vss 2f
cw3 hold1 vss 2f
cw4 hold2 vss 2f

.ends clockgen

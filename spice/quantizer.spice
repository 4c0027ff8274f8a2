* One-bit quantizer

.subckt quantizer_inv in out vdd vss wn=0.42 wp=0.84 nlength=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={nlength} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends quantizer_inv

.subckt quantizer_nor2 a b out vdd vss wn=0.42 wp=1.26
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends quantizer_nor2

.subckt quantizer_nand2 a b out vdd vss wn=0.84 wp=0.84
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends quantizer_nand2

.subckt quantizer vdd vss x2p x2n vcmo vcm clk p1 p1b p1d p1db p2 p2b p2d p2db lat bit bitb ready

* level-shift capacitors, 100 fF, comparator side on the top plate
xcp gp tp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcn gn tn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* Hold the comparator gates against ground because both plates of the
* level-shift capacitors float during the decision, and the kickback
* otherwise outweighs a small input.
xhp gp vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ halves the input, 100 fF
xhn gn vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ halves the input, 100 fF

* track switches
xtp x2p p1 tp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 3.1 kohm at 0.5 V, ss_cold delay table
xtn x2n p1 tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 3.1 kohm at 0.5 V, ss_cold delay table

* reset switches, closed once the bit is held
xrp tp rst vcmo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 3.1 kohm at 0.5 V, ss_cold delay table
xrn tn rst vcmo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 3.1 kohm at 0.5 V, ss_cold delay table
xrgp gp rst vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 1.4 kohm at 0.25 V, ss_cold delay table
xrgn gn rst vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 1.4 kohm at 0.25 V, ss_cold delay table

* StrongARM, evaluates while lat is low
xtail tail lat vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 34 uA/um at 0.2 V of VSD, pfet tt, starves the pair
xinp sa gp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 6 at VSG 1.25 V, pfet ss_cold
xinn sb gn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 6 at VSG 1.25 V, pfet ss_cold
xcpa outa outb sa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 8 at VSG 0.9 V, pfet tt
xcpb outb outa sb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 8 at VSG 0.9 V, pfet tt
xcna outa outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 46 uA/um at VGS 0.9 V, nfet tt
xcnb outb outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 46 uA/um at VGS 0.9 V, nfet tt
xzsa sa lat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzsb sb lat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzoa outa lat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzob outb lat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Give the first buffer a high threshold so that the common-mode rise of
* both outputs, or a metastable pair, does not set or reset the latch.
xba outa resetb vdd vss quantizer_inv wn=0.42 wp=1 nlength=1 $ high threshold, 12 uA/um at VGS 0.9 V, nfet L=1 tt
xbb outb setb vdd vss quantizer_inv wn=0.42 wp=1 nlength=1 $ high threshold, 12 uA/um at VGS 0.9 V, nfet L=1 tt
xbc resetb reset vdd vss quantizer_inv
xbd setb set vdd vss quantizer_inv

* Pass set and reset to the SR latch only while clk is low. The window opens before lat
* falls and shuts at the rising clock edge, at least 4 ns before p1 closes the track switches
* and lat resets the StrongARM, so neither edge can reach the held bit. A solver step of
* several ns across those edges otherwise flipped the StrongARM and the latch with it.
xga clk resetb resetg vdd vss quantizer_nor2 wp=1.68 $ late input next to the output, pull-up of the 0.84 um inverter
xgb clk setb setg vdd vss quantizer_nor2 wp=1.68 $ late input next to the output, pull-up of the 0.84 um inverter

* SR latch, both outputs low while set and reset are both high
xla resetg qb q vdd vss quantizer_nor2
xlb setg q qb vdd vss quantizer_nor2

* output buffers
xoa q qi vdd vss quantizer_inv
xob qi bit vdd vss quantizer_inv wn=1 wp=2 $ 0.13 ns FO4 at ss_cold, 30 fF load
xoc qb qbi vdd vss quantizer_inv
xod qbi bitb vdd vss quantizer_inv wn=1 wp=2 $ 0.13 ns FO4 at ss_cold, 30 fF load

* Report ready only once the held bit agrees with the decision, so the DAC
* never sees the old bit together with ready. Ready takes the ungated decision,
* which lasts until lat rises, so DAC1's plates still open after p2.
xra set bit setok vdd vss quantizer_nand2
xrb reset bitb resetok vdd vss quantizer_nand2
xrc setok resetok ready vdd vss quantizer_nand2

* level-shift reset, phase 2 after the decision
xsa p2 ready rstb vdd vss quantizer_nand2
xsb rstb rst vdd vss quantizer_inv

* wire estimates
cw1 gp vss 2f
cw2 gn vss 2f
cw3 tp vss 3f
cw4 tn vss 3f
cw5 bit vss 5f
cw6 bitb vss 5f

.ends quantizer

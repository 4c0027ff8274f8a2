* Switched-capacitor common-mode sense

.subckt cmfb outp outn vsense vcmo vcm ps pr vss

* sense capacitors, 100 fF each
xcsp vsense outp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsn vsense outn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* refresh capacitors, charged to vcmo - vcm in pr
xcrp tp bp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcrn tn bn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* refresh switches at 0.5 V and 0.25 V, NMOS only
xm1 tp pr vcmo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 3.9 kohm at 0.5 V from 3.3 kohm um, nfet switch at ss_hot, 0.4 ns with 100 fF
xm2 tn pr vcmo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm3 bp pr vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2.2 kohm at 0.25 V from 1.9 kohm um, nfet switch at ss_hot
xm4 bn pr vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* share switches onto the outputs and the sense node
xm5 tp ps outp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm6 tn ps outn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm7 bp ps vsense vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm8 bn ps vsense vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends cmfb

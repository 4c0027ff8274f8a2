* Summing-node start-up aid

.subckt startup_cm vdd vss sump sumn vcm p1 p1b p2 p2b

* count the window in clock cycles
* Ct hangs from vdd, so a supply ramp couples the timer up and opens the window. Every
* phase 1 then shares the timer with Cp, which phase 2 empties. Only n+ diffusions touch
* the timer, so with the clock stopped, or in an operating point at full supply, it
* leaks to vss and the window is closed.
xct timer vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 460 fF
xcp pump vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF, so 3.1% of the timer a cycle
xempty pump p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpass timer p1 pump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes only up to about vdd - 0.7 V, so the first steps are linear

* read the timer
* The Schmitt trigger falls at 0.28 to 0.31 of vdd and rises at 0.37 to 0.40. It has no
* NMOS-side feedback, because after a short supply drop the timer restarts up to 0.7 V
* below vdd, and a higher rising threshold would then keep the window shut.
xreadp1 readp timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long for little crowbar current
xreadp2 done timer readp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreadn1 done timer readn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreadn2 readn timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfeed readp done vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets the falling threshold

* invert the window
xactn active done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xactp active done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* gate the share switches with phase 2 and the window
xsgp1 sharemid p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsgp2 share done sharemid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsgn1 share p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsgn2 share done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate the reset switches with phase 1 or the closed window
* The share gate falls one stage earlier than this gate rises, so a window that closes
* inside phase 2 still breaks before it makes.
xrgn1 resetmid p1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrgn2 reset active resetmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrgp1 reset p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrgp2 reset active vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* add common-mode capacitance, six units a side with bottom plates at vcm
xcup1 platep vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcup2 platep vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcup3 platep vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcup4 platep vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcup5 platep vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcup6 platep vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcun1 platen vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcun2 platen vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcun3 platen vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcun4 platen vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcun5 platen vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcun6 platen vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55

* share the plates with the summing nodes in phase 2 of the window
* Once the window closes the plates stay at vcm, so these switches never see more than
* the integrator's swing, and a minimum device keeps the diffusion on each node small.
xsharep platep share sump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 4.5 kohm at 0.25 V at ss_hot, 10 ns with 2.25 pF
xsharen platen share sumn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset the plates to vcm in phase 1, and for good once the window closes
xresetp platep reset vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 4.5 kohm, 10 ns with 2.25 pF
xresetn platen reset vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends startup_cm

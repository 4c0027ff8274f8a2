* extracted cell with flat net names
.subckt integrator1 vdd vss a b
X0 xota_foldn a vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
C0 xota_foldn vss 1f
.ends integrator1

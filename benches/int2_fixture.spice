* Second integrator block fixture

* supplies and references
vsupply vdd 0 {vdd}
vbiassupply vddbias 0 {vdd}
vcmsrc vcmsrc 0 0.25
rcm vcmsrc vcm 50
vcmosrc vcmosrc 0 0.5
rcmo vcmosrc vcmo 50
vrefpsrc vrefpsrc 0 0.5
rrefp vrefpsrc vrefp 50
vrefnsrc vrefnsrc 0 0
rrefn vrefnsrc vrefn 50

* bias diodes from a 5 uA bench current
ibiasp vbp2 0 5u
rbiasp vbp2 0 10meg
xbiasp1 vbp2 vbp2 vddbias vddbias sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbiasp2 vbp2 vbp2 vddbias vddbias sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibiasn vddbias vbn2 5u
rbiasn vddbias vbn2 10meg
xbiasn1 vbn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasn2 vbn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock phases, 4 ns apart, delayed phases 2 ns later
vp1 p1src 0 pulse(0 {vdd} 1.5n 1n 1n 190.3125n 390.625n)
vp1d p1dsrc 0 pulse(0 {vdd} 3.5n 1n 1n 190.3125n 390.625n)
vp2 p2src 0 pulse(0 {vdd} 196.8125n 1n 1n 190.3125n 390.625n)
vp2d p2dsrc 0 pulse(0 {vdd} 198.8125n 1n 1n 190.3125n 390.625n)
rp1 p1src p1 100
rp1d p1dsrc p1d 100
rp2 p2src p2 100
rp2d p2dsrc p2d 100

* block under test
xint vdd 0 x1p x1n x2p x2n vrefp vrefn vcm vcmo p1 p1d p2 p2d d2p d2n vbn2 vbp2 integrator2

* quantizer level-shift load
xlsp x2p lsp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xlsn x2n lsn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xlsresetp lsp p2 vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsresetn lsn p2 vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cgatep lsp 0 10f
cgaten lsn 0 10f
cloadp x2p 0 20f
cloadn x2n 0 20f

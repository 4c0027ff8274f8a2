fluxsd loop stability in the active phases
.include ../spice/bias.spice
.include ../spice/ota1.spice
.include ../spice/cmfb.spice
.include ../spice/ota2.spice

.param vdd=1.8 ota1_swing=0

* supply, bench bias current and references
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
ibias vbias ibias 5u
rbias vbias ibias 10meg
vone one 0 {vdd}
vrefp0 vrefp_src 0 0.5
rrefp vrefp_src vrefp 50
vrefn0 vrefn_src 0 0
rrefn vrefn_src vrefn 50
vcm0 vcm_src 0 0.25
rvcm vcm_src vcm 50
vcmo0 vcmo_src 0 0.5
rvcmo vcmo_src vcmo 50

xbias vdd 0 ibias vbp1 vbpc1 vbnc1 vbn1 vbn2 vbp2 bias

* first integrator in phase 2, loop broken at OTA1's outputs
xota1 vdd 0 s1p s1n o1p o1n s1c vcm one 0 vbp1 vbpc1 vbnc1 vbn1 ota1

* OTA1's wiring inside the drawn first integrator
.include ota1_wiring.spice
vs1prbp x1p o1p dc 0 ac 0
vs1prbn x1n o1n dc 0 ac 0
is1prbp 0 o1p dc 0 ac 0
is1prbn 0 o1n dc 0 ac 0
xs1cmfb x1p x1n s1c vcmo vcm one 0 0 cmfb

* Ci1, Cs1 on the references and the common-mode capacitors, switches closed
xci1p0 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p1 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p2 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p3 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p4 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p5 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p6 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p7 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p8 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p9 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p10 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p11 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p12 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p13 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p14 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p15 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p16 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p17 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p18 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1p19 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n0 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n1 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n2 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n3 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n4 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n5 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n6 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n7 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n8 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n9 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n10 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n11 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n12 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n13 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n14 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n15 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n16 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n17 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n18 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xci1n19 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1p0 c1p vrefn sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1p1 c1p vrefn sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1p2 c1p vrefn sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1p3 c1p vrefn sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1n0 c1n vrefp sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1n1 c1n vrefp sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1n2 c1n vrefp sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcs1n3 c1n vrefp sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xs1swp c1p one s1n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1swn c1n one s1p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc1p m1p vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xcc1n m1n vcm sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xs1swcp m1p one s1n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1swcn m1n one s1p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cs1wp s1p 0 30f
cs1wn s1n 0 30f

* Cs2 sampling against vcm, the second integrator's load
xcs2p0 x1p l2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2p1 x1p l2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2p2 x1p l2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2p3 x1p l2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2p4 x1p l2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2n0 x1n l2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2n1 x1n l2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2n2 x1n l2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2n3 x1n l2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs2n4 x1n l2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xs1swlp l2p one vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1swln l2n one vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cs1xp x1p 0 40f
cs1xn x1n 0 40f

* DC paths for the operating point only, with poles under 50 kHz. They hold the summing nodes at
* the outputs less 0.25 V (less ota1_swing for an output extreme) and the sense node at the output
* mean less 0.25 V. At 1 GOhm, junction leakage at 125 C moved the operating point by 0.13 V.
vs1dcp x1p d1p {0.25+ota1_swing}
rs1dcp d1p s1n 10meg
vs1dcn x1n d1n {0.25-ota1_swing}
rs1dcn d1n s1p 10meg
rs1avp x1p a1 20meg
rs1avn x1n a1 20meg
vs1avg a1 a1s 0.25
rs1avs a1s s1c 10meg

* second integrator in phase 1, loop broken at OTA2's outputs
xs2ota vdd 0 s2_sumn s2_sump s2_outp s2_outn s2_vsense vcm vbn2 vbp2 ota2
vs2prbp s2_x2p s2_outp dc 0 ac 0
vs2prbn s2_x2n s2_outn dc 0 ac 0
is2prbp 0 s2_outp dc 0 ac 0
is2prbn 0 s2_outn dc 0 ac 0

* integrating-phase network, switches held closed
xs2cip s2_x2p s2_sump sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xs2cin s2_x2n s2_sumn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rs2x1p vcmo s2_x1p 1k
rs2x1n vcmo s2_x1n 1k
xs2csp s2_x1p s2_csp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xs2csn s2_x1n s2_csn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xs2swsp s2_csp vdd s2_sump 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2swsn s2_csn vdd s2_sumn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2cdp s2_cdlp s2_cdp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xs2cdn s2_cdln s2_cdn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xs2swdlp s2_cdlp vdd vrefp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2swdln s2_cdln vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2swdp s2_cdp vdd s2_sump 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2swdn s2_cdn vdd s2_sumn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode sense, refreshing in phase 1
xs2cmfb s2_x2p s2_x2n s2_vsense vcmo vcm 0 vdd 0 cmfb

* quantizer level-shift load, its far plate open in phase 1
xs2lsp s2_x2p s2_lsp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xs2lsn s2_x2n s2_lsn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xs2swlp s2_lsp 0 vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2swln s2_lsn 0 vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cs2gp s2_lsp 0 10f
cs2gn s2_lsn 0 10f
cs2wp s2_x2p 0 20f
cs2wn s2_x2n 0 20f

* DC paths for the operating point only, shifted by vcmo - vcm. Their poles are
* under 1 kHz, and at 1 Hz they close both loops with unity feedback, so the
* loop gain there is the DC gain.
vs2dcp s2_dcp s2_x2p dc -0.25
vs2dcn s2_dcn s2_x2n dc -0.25
rs2dcp s2_dcp s2_sump 1g
rs2dcn s2_dcn s2_sumn 1g
rs2avp s2_x2p s2_avg 2g
rs2avn s2_x2n s2_avg 2g
vs2avg s2_avg s2_vsense dc 0.25

* pull the outputs down whenever they run high
* The paths above also admit a state with both outputs at vdd and the summing nodes following
* them up until OTA2's input pair is off (past about 0.52 V at ss_cold, where 6 of 20 samples
* landed there). A comparator closes two switches from the outputs to ground once the sense
* node's DC level passes 0.4 V, so that state is no solution. In the true state the switches are
* off and their leakage goes into the outputs, not the summing nodes. The 1e13 H chokes join
* these devices at DC only and are over 60 Tohm away from 1 Hz up, so the loop gains are
* unchanged. Keep them last, so that every earlier device keeps its mismatch draw.
ls2hg s2_vsense s2_hg 1e13
ls2hp s2_x2p s2_hp 1e13
ls2hn s2_x2n s2_hn 1e13
vs2href s2_hrefsrc 0 0.4
rs2href s2_hrefsrc s2_href 50
xs2htail s2_htail 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2hsense s2_hd s2_hg s2_htail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs2hlevel s2_hu s2_href s2_htail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs2hdiode s2_hd s2_hd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2hmirror s2_hu s2_hd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2holdp s2_hp s2_hu 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2holdn s2_hn s2_hu 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* seed the operating point
.nodeset v(s2_x2p)=0.5 v(s2_x2n)=0.5 v(s2_outp)=0.5 v(s2_outn)=0.5 v(s2_sump)=0.25 v(s2_sumn)=0.25 v(s2_vsense)=0.25 v(xs2ota.firstp)=0.7 v(xs2ota.firstn)=0.7 v(xs2ota.tail)=1.3 v(xs2ota.cmtail)=1.3 v(xs2ota.cmgate)=0.7

.control
* run four loop-gain pairs, then combine the injections
echo "stability: operating point"
op
print v(x1p) v(x1n) v(s1p) v(s1n) v(s2_x2p) v(s2_x2n)
set opplot = $curplot

echo "stability: OTA2 injections"

* OTA2 differential, voltage then current injection
alter @vs2prbp[acmag] = 0.5
alter @vs2prbn[acmag] = 0.5
alter @vs2prbn[acphase] = 180
ac dec 20 1 1g
set s2plot1 = $curplot
alter @vs2prbp[acmag] = 0
alter @vs2prbn[acmag] = 0
alter @is2prbp[acmag] = 1
alter @is2prbn[acmag] = 1
alter @is2prbn[acphase] = 180
ac dec 20 1 1g
set s2plot2 = $curplot

* OTA2 common mode, voltage then current injection
alter @is2prbp[acmag] = 0
alter @is2prbn[acmag] = 0
alter @vs2prbp[acmag] = 0.5
alter @vs2prbn[acmag] = 0.5
alter @vs2prbn[acphase] = 0
ac dec 20 1 1g
set s2plot3 = $curplot
alter @vs2prbp[acmag] = 0
alter @vs2prbn[acmag] = 0
alter @is2prbp[acmag] = 1
alter @is2prbn[acmag] = 1
alter @is2prbn[acphase] = 0
ac dec 20 1 1g
set s2plot4 = $curplot

* combine the injections
let s2tvd = -({$s2plot1}.v(s2_outp) - {$s2plot1}.v(s2_outn)) / ({$s2plot1}.v(s2_x2p) - {$s2plot1}.v(s2_x2n))
let s2ibd = -({$s2plot2}.i(vs2prbp) - {$s2plot2}.i(vs2prbn))
let s2tid = (2 - s2ibd) / s2ibd
let s2td = (s2tvd * s2tid - 1) / (s2tvd + s2tid + 2)
let s2tvc = -({$s2plot3}.v(s2_outp) + {$s2plot3}.v(s2_outn)) / ({$s2plot3}.v(s2_x2p) + {$s2plot3}.v(s2_x2n))
let s2ibc = -({$s2plot4}.i(vs2prbp) + {$s2plot4}.i(vs2prbn))
let s2tic = (2 - s2ibc) / s2ibc
let s2tc = (s2tvc * s2tic - 1) / (s2tvc + s2tic + 2)
alter @is2prbp[acmag] = 0
alter @is2prbn[acmag] = 0

echo "stability: OTA1 injections"

* OTA1 differential, voltage then current injection
alter @vs1prbp[acmag] = 0.5
alter @vs1prbn[acmag] = 0.5
alter @vs1prbn[acphase] = 180
ac dec 20 1 1g
set s1plot1 = $curplot
alter @vs1prbp[acmag] = 0
alter @vs1prbn[acmag] = 0
alter @is1prbp[acmag] = 1
alter @is1prbn[acmag] = 1
alter @is1prbn[acphase] = 180
ac dec 20 1 1g
set s1plot2 = $curplot

* OTA1 common mode, voltage then current injection
alter @is1prbp[acmag] = 0
alter @is1prbn[acmag] = 0
alter @vs1prbp[acmag] = 0.5
alter @vs1prbn[acmag] = 0.5
alter @vs1prbn[acphase] = 0
ac dec 20 1 1g
set s1plot3 = $curplot
alter @vs1prbp[acmag] = 0
alter @vs1prbn[acmag] = 0
alter @is1prbp[acmag] = 1
alter @is1prbn[acmag] = 1
alter @is1prbn[acphase] = 0
ac dec 20 1 1g
set s1plot4 = $curplot

* combine the injections
let s1tvd = -({$s1plot1}.v(o1p) - {$s1plot1}.v(o1n)) / ({$s1plot1}.v(x1p) - {$s1plot1}.v(x1n))
let s1ibd = -({$s1plot2}.i(vs1prbp) - {$s1plot2}.i(vs1prbn))
let s1tid = (2 - s1ibd) / s1ibd
let s1td = (s1tvd * s1tid - 1) / (s1tvd + s1tid + 2)
let s1tvc = -({$s1plot3}.v(o1p) + {$s1plot3}.v(o1n)) / ({$s1plot3}.v(x1p) + {$s1plot3}.v(x1n))
let s1ibc = -({$s1plot4}.i(vs1prbp) + {$s1plot4}.i(vs1prbn))
let s1tic = (2 - s1ibc) / s1ibc
let s1tc = (s1tvc * s1tic - 1) / (s1tvc + s1tic + 2)

* write the four loop gains on one frequency scale
let re_ota1 = real(s1td)
let im_ota1 = imag(s1td)
let re_cmfb1 = real(s1tc)
let im_cmfb1 = imag(s1tc)
let re_ota2 = real({$s2plot4}.s2td)
let im_ota2 = imag({$s2plot4}.s2td)
let re_cmfb2 = real({$s2plot4}.s2tc)
let im_cmfb2 = imag({$s2plot4}.s2tc)
* current that the pull-down comparator takes from OTA2's outputs at the operating point,
* which must be nil in the true state
let s2_hold = re_ota1 * 0 + abs({$opplot}.ls2hp#branch) + abs({$opplot}.ls2hn#branch)
set wr_singlescale
set wr_vecnames
wrdata stability.txt re_ota1 im_ota1 re_ota2 im_ota2 re_cmfb1 im_cmfb1 re_cmfb2 im_cmfb2 s2_hold
rusage time
.endc
.end

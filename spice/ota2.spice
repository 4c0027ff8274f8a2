* OTA2 two-stage Miller amplifier

.subckt ota2 vdd vss inp inn outp outn vsense vcm vbn2 vbp2

* feed the input pair
xmtail1 tail vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 13 at L=1, pfet tt, 0.29 V of VSD at ss_cold
xmtail2 tail vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtail3 tail vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtail4 tail vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Tie the pair's well to its common source, because the tail has only about 0.3 V left at ss_cold.
xminp1 firstp inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 17 at L=0.5, pfet tt
xminp2 firstp inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminp3 firstp inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminp4 firstp inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminp5 firstp inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminp6 firstp inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminp7 firstp inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminp8 firstp inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminp9 firstp inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminp10 firstp inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminn1 firstn inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 17 at L=0.5, pfet tt
xminn2 firstn inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminn3 firstn inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminn4 firstn inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminn5 firstn inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminn6 firstn inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminn7 firstn inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminn8 firstn inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminn9 firstn inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminn10 firstn inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sink the fixed half
xmloadp firstp vbn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 16 at L=1, nfet tt
xmloadn firstn vbn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 16 at L=1, nfet tt

* sink the steered half
xmsteerp firstp cmgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 16 at L=1, nfet tt
xmsteern firstn cmgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 16 at L=1, nfet tt

* feed the sense pair
xmcmtail1 cmtail vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 13 at L=1, pfet tt
xmcmtail2 cmtail vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* compare vsense with vcm; the vcm side has seven units against five because the pair
* balances at unequal currents, and seven put the output common mode on vcmo
xmcms1 cmgate vsense cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 17 at L=0.5, pfet tt
xmcms2 cmgate vsense cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcms3 cmgate vsense cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcms4 cmgate vsense cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcms5 cmgate vsense cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcmr1 cmref vcm cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 17 at L=0.5, pfet tt
xmcmr2 cmref vcm cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcmr3 cmref vcm cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcmr4 cmref vcm cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcmr5 cmref vcm cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcmr6 cmref vcm cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcmr7 cmref vcm cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* mirror the sense current
xmcmdiode cmgate cmgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 16 at L=1, nfet tt
xmcmdummy cmref cmref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the drain voltage of the sense side

* drive the outputs
xmdrivep1 outp firstp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ gm/ID 18 at L=0.5, nfet tt
xmdrivep2 outp firstp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmsourcep1 outp vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 13 at L=1, pfet tt
xmsourcep2 outp vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsourcep3 outp vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsourcep4 outp vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdriven1 outn firstn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ gm/ID 18 at L=0.5, nfet tt
xmdriven2 outn firstn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmsourcen1 outn vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 13 at L=1, pfet tt
xmsourcen2 outn vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsourcen3 outn vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsourcen4 outn vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* compensate the second stage
xrzp firstp zp vss sky130_fd_pr__res_high_po w=0.35 l=5 $ 5.9 kohm, about 1/gm of the second stage
xrzn firstn zn vss sky130_fd_pr__res_high_po w=0.35 l=5 $ 5.9 kohm, about 1/gm of the second stage
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF for 8 MHz of loop bandwidth
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF for 8 MHz of loop bandwidth

* wire estimates
cw1 firstp vss 5f
cw2 firstn vss 5f
cw3 tail vss 5f
cw4 cmgate vss 5f
cw5 outp vss 5f
cw6 outn vss 5f

.ends ota2

* OTA2 two-stage Miller amplifier

.subckt ota2 vdd vss inp inn outp outn vsense vcm vbn2 vbp2

* feed the input pair
xmtail tail vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 4 fingers of 5 um; gm/ID 13 at L=1, pfet tt, 0.29 V of VSD at ss_cold

* Tie the pair's well to its common source, because the tail has only about 0.3 V left at ss_cold.
xminp firstp inp tail tail sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 10 fingers of 5 um; gm/ID 17 at L=0.5, pfet tt
xminn firstn inn tail tail sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 10 fingers of 5 um; gm/ID 17 at L=0.5, pfet tt

* sink the fixed half
xmloadp firstp vbn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 16 at L=1, nfet tt
xmloadn firstn vbn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 16 at L=1, nfet tt

* sink the steered half
xmsteerp firstp cmgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 16 at L=1, nfet tt
xmsteern firstn cmgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 16 at L=1, nfet tt

* feed the sense pair
xmcmtail cmtail vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 2 fingers of 5 um; gm/ID 13 at L=1, pfet tt

* compare vsense with vcm; the vcm side has seven units against five because the pair
* balances at unequal currents, and seven put the output common mode on vcmo
xmcms cmgate vsense cmtail cmtail sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 5 fingers of 5 um; gm/ID 17 at L=0.5, pfet tt
xmcmr cmref vcm cmtail cmtail sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 7 fingers of 5 um; gm/ID 17 at L=0.5, pfet tt

* mirror the sense current
xmcmdiode cmgate cmgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 16 at L=1, nfet tt
xmcmdummy cmref cmref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the drain voltage of the sense side

* drive the outputs
xmdrivep outp firstp vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ 2 fingers of 3.5 um; gm/ID 18 at L=0.5, nfet tt
xmsourcep outp vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 4 fingers of 5 um; gm/ID 13 at L=1, pfet tt
xmdriven outn firstn vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ 2 fingers of 3.5 um; gm/ID 18 at L=0.5, nfet tt
xmsourcen outn vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 4 fingers of 5 um; gm/ID 13 at L=1, pfet tt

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

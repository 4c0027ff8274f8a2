* Switched folded-cascode OTA for the first integrator

.subckt ota1 vdd vss inp inn outp outn vsense vcm en enb vbp1 vbpc1 vbnc1 vbn1

* header and footer switches, on while en is high
xhead vddo enb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=10.2 pd=72 ps=84 $ 79 ohm from 4.8 kohm um, pfet switch at ss_cold; 10 mV at 130 uA
xfoot nfoot en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=48 ps=60 $ 35 ohm from 1.4 kohm um, nfet switch at 0 V, ss_hot; 4 mV at 120 uA

* tail, 10 bias units of 5 uA
xtail_1 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ gm/ID 9 at 1 uA/um, L=1, pfet tt; 5 uA a unit
xtail_2 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtail_3 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtail_4 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtail_5 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtail_6 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtail_7 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtail_8 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtail_9 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtail_10 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* input pair in its own well, tied to the common source
xin1 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=13.1 pd=96 ps=108 $ gm/ID 16 at 0.33 uA/um, L=0.5, pfet tt (20 at ss_cold)
xin2 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=13.1 pd=96 ps=108

* NMOS folding sinks, 12 bias units each
xsink1_1 foldn vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ gm/ID 14 at 1 uA/um, L=1, nfet tt; 5 uA a unit
xsink1_2 foldn vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink1_3 foldn vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink1_4 foldn vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink1_5 foldn vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink1_6 foldn vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink1_7 foldn vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink1_8 foldn vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink1_9 foldn vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink1_10 foldn vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink1_11 foldn vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink1_12 foldn vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink2_1 foldp vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink2_2 foldp vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink2_3 foldp vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink2_4 foldp vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink2_5 foldp vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink2_6 foldp vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink2_7 foldp vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink2_8 foldp vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink2_9 foldp vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink2_10 foldp vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink2_11 foldp vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink2_12 foldp vbn1 nfoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* NMOS cascodes
xcn1 outn vbnc1 foldn vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=4.4 pd=46 ps=36 $ gm/ID 19 at 1 uA/um, L=0.5, nfet tt
xcn2 outp vbnc1 foldp vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=4.4 pd=46 ps=36

* PMOS loads, 5 bias units each, and cascodes
xtop1_1 topn vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ gm/ID 9 at 1 uA/um, L=1, pfet tt; 5 uA a unit
xtop1_2 topn vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtop1_3 topn vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtop1_4 topn vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtop1_5 topn vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtop2_1 topp vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtop2_2 topp vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtop2_3 topp vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtop2_4 topp vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtop2_5 topp vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xcp1 outn vbpc1 topn vddo sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=3 ad=4.8 as=3.6 pd=40 ps=30 $ gm/ID 13 at 1 uA/um, L=0.5, pfet tt
xcp2 outp vbpc1 topp vddo sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=3 ad=4.8 as=3.6 pd=40 ps=30

* common-mode pair, 8 bias units; the vcm side is wider because the tail runs 6% above its unit
* at its larger VSD, which leaves about 9 uA for each folding node at balance
xcmt_1 cmtail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ gm/ID 9 at 1 uA/um, L=1, pfet tt; 5 uA a unit
xcmt_2 cmtail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xcmt_3 cmtail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xcmt_4 cmtail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xcmt_5 cmtail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xcmt_6 cmtail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xcmt_7 cmtail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xcmt_8 cmtail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xcm1 foldn vsense cmtail cmtail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ gm/ID 14 at 0.9 uA/um, L=0.5, pfet tt
xcm2 foldp vsense cmtail cmtail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcm3 vss vcm cmtail cmtail sky130_fd_pr__pfet_01v8 w=14 l=0.5 ad=4.1 as=4.1 pd=28.6 ps=28.6 $ gm/ID 14 at 0.86 uA/um, L=0.5, pfet tt
xcm4 vss vcm cmtail cmtail sky130_fd_pr__pfet_01v8 w=14 l=0.5 ad=4.1 as=4.1 pd=28.6 ps=28.6

* Gate-charge dummies. Each turns on as OTA1 turns off and hands the bias line the
* channel charge that the current sources take back, so the lines barely move at the edges.
xdump1 enb vbp1 enb enb sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.4 as=5.8 pd=38 ps=48 $ sized by simulation against the switched gate charge at tt
xdums1 enb vsense enb enb sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ sized by simulation with the common-mode pair at tt
xdumn1 en vbn1 en vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=6 ad=5.2 as=6.1 pd=43 ps=50 $ sized by simulation against the switched gate charge at tt

.ends ota1

* Switched folded-cascode OTA for the first integrator

.subckt ota1 vdd vss inp inn outp outn vsense vcm en enb vbp1 vbpc1 vbnc1 vbn1

* header and footer switches, on while en is high
xhead vddo enb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 79 ohm from 4.8 kohm um, pfet switch at ss_cold; 10 mV at 160 uA
xfoot nfoot en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 35 ohm from 1.4 kohm um, nfet switch at 0 V, ss_hot; 5 mV at 150 uA

* tail, 16 bias units of 5 uA
xtail_1 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 9 at 1 uA/um, L=1, pfet tt; 5 uA a unit
xtail_2 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_3 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_4 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_5 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_6 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_7 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_8 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_9 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_10 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_11 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_12 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_13 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_14 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_15 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_16 tail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair in its own well, tied to the common source
* 43 uA a side at gm/ID 17 (tt) to 14.5 (ss_hot); its area keeps its flicker under the sinks'
xin1 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02 $ 740 uS at tt, 180 um2 of gate
xin2 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02

* NMOS folding sinks, 15 degenerated units a side
* Each unit is an 8/2 nfet over 10.7 kohm of high-resistance poly, about 53 mV at 5 uA. The
* resistor divides the device's channel and flicker noise by (1 + gm R)^2, about 3.2, and adds
* less than it takes away, so the sinks can carry 1.8 times the input pair's current.
xsink1_1 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 15 at tt, 11.6 at ff_hot; the bias block's reference is four of these units
xsink1_2 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink1_3 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink1_4 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink1_5 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink1_6 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink1_7 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink1_8 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink1_9 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink1_10 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink1_11 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink1_12 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink1_13 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink1_14 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink1_15 foldn vbn1 degn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdeg1_1 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10.7 kohm, 317 ohm/sq and the heads
xrdeg1_2 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg1_3 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg1_4 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg1_5 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg1_6 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg1_7 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg1_8 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg1_9 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg1_10 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg1_11 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg1_12 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg1_13 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg1_14 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg1_15 degn nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xsink2_1 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_2 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_3 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_4 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_5 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_6 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_7 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_8 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_9 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_10 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_11 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_12 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_13 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_14 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink2_15 foldp vbn1 degp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdeg2_1 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg2_2 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg2_3 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg2_4 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg2_5 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg2_6 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg2_7 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg2_8 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg2_9 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg2_10 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg2_11 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg2_12 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg2_13 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg2_14 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdeg2_15 degp nfoot vss sky130_fd_pr__res_high_po w=0.35 l=10

* NMOS cascodes
xcn1 outn vbnc1 foldn vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ gm/ID 16 at 0.83 uA/um, L=0.5, nfet ss_hot; 0.13 V saturation voltage
xcn2 outp vbnc1 foldp vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* PMOS loads, 5 bias units each, and cascodes
xtop1_1 topn vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 9 at 1 uA/um, L=1, pfet tt; 5 uA a unit
xtop1_2 topn vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtop1_3 topn vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtop1_4 topn vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtop1_5 topn vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtop2_1 topp vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtop2_2 topp vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtop2_3 topp vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtop2_4 topp vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtop2_5 topp vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcp1 outn vbpc1 topn vddo sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=3 ad=4.834 as=4.834 pd=34.49 ps=34.49 $ gm/ID 13 at 1 uA/um, L=0.5, pfet tt
xcp2 outp vbpc1 topp vddo sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=3 ad=4.834 as=4.834 pd=34.49 ps=34.49

* common-mode pair, 6 bias units, about 110 uS a device, which holds OTA1's output common
* mode within about 20 mV of vcmo under mismatch
xcmt_1 cmtail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 9 at 1 uA/um, L=1, pfet tt; 5 uA a unit
xcmt_2 cmtail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcmt_3 cmtail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcmt_4 cmtail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcmt_5 cmtail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcmt_6 cmtail vbp1 vddo vddo sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcm1 foldn vsense cmtail cmtail sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ gm/ID 16 at 0.33 uA/um, L=0.5, pfet tt
xcm2 foldp vsense cmtail cmtail sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xcm3 vss vcm cmtail cmtail sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xcm4 vss vcm cmtail cmtail sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* differential load, which holds the loop's unity-gain frequency near what settling needs
* and so lowers the sampled white noise
xcd outp outn sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF between the outputs

* Gate-charge dummies. Each turns on as OTA1 turns off and hands the bias line the
* channel charge that the current sources take back, so the lines barely move at the edges.
xdump1 enb vbp1 enb enb sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ sized by simulation against the switched gate charge at tt
xdums1 enb vsense enb enb sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ the common-mode pair's sense device
xdumn1 en vbn1 en vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ a third of the sinks' gate area, the first drawing's ratio

.ends ota1

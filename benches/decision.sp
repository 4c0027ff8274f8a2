* Quantizer decision time

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/clockgen.spice
.include ../spice/quantizer.spice
.param vdd=1.8
.param period=390.625n

* supply and references
vdd vdd 0 {vdd}
vcm vcmsrc 0 0.25
rcm vcmsrc vcm 200
vcmo vcmosrc 0 0.5
rcmo vcmosrc vcmo 200

* clock, 1 ns edges through the pad resistance
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rclk1 clksrc clk1 1k
rclk2 clksrc clk2 1k

* Flip the input sign each cycle, early in phase 1, so that every decision
* follows one of the opposite sign.
vx1p x1psrc 0 pulse(0.500005 0.499995 40n 1n 1n {period-1n} {2*period})
vx1n x1nsrc 0 pulse(0.499995 0.500005 40n 1n 1n {period-1n} {2*period})
rx1p x1psrc x2p1 1k
rx1n x1nsrc x2n1 1k
vx2p x2psrc 0 pulse(0.5005 0.4995 40n 1n 1n {period-1n} {2*period})
vx2n x2nsrc 0 pulse(0.4995 0.5005 40n 1n 1n {period-1n} {2*period})
rx2p x2psrc x2p2 1k
rx2n x2nsrc x2n2 1k

* 10 uV quantizer and its clock generator
xcg1 vdd 0 clk1 bit1 bitb1 ready1 p1a p1ba p1da p1dba p2a p2ba p2da p2dba lat1 fbp1 fbn1 d2p1 d2n1 clockgen
xq1 vdd 0 x2p1 x2n1 vcmo vcm p1a p1ba p1da p1dba p2a p2ba p2da p2dba lat1 bit1 bitb1 ready1 quantizer

* 1 mV quantizer and its clock generator
xcg2 vdd 0 clk2 bit2 bitb2 ready2 p1b p1bb p1db p1dbb p2b p2bb p2db p2dbb lat2 fbp2 fbn2 d2p2 d2n2 clockgen
xq2 vdd 0 x2p2 x2n2 vcmo vcm p1b p1bb p1db p1dbb p2b p2bb p2db p2dbb lat2 bit2 bitb2 ready2 quantizer

* phase loads, switch gates
xl1a vcm p1a vcm 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xl2a vcm p1da vcm 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xl3a vcm p2a vcm 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xl4a vcm p2da vcm 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xl7a vcm fbp1 vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xl8a vcm fbn1 vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xl9a vcm d2p1 vcm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl10a vcm d2n1 vcm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* OTA1's header and footer, and their gate-charge dummies with the lines' bias taken
* as vss (PMOS) and vcmo (NMOS), on the delayed phase 1 and its complement
xl5a vdd p1da vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=10.2 pd=72 ps=84
xl6a 0 p1dba 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=48 ps=60
xl11a p1da 0 p1da p1da sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.4 as=5.8 pd=38 ps=48
xl12a p1da 0 p1da p1da sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl13a p1dba vcmo p1dba 0 sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xl1b vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xl2b vcm p1db vcm 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xl3b vcm p2b vcm 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xl4b vcm p2db vcm 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xl7b vcm fbp2 vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xl8b vcm fbn2 vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xl9b vcm d2p2 vcm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl10b vcm d2n2 vcm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* OTA1's header and footer, and their gate-charge dummies with the lines' bias taken
* as vss (PMOS) and vcmo (NMOS), on the delayed phase 1 and its complement
xl5b vdd p1db vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=10.2 pd=72 ps=84
xl6b 0 p1dbb 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=48 ps=60
xl11b p1db 0 p1db p1db sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.4 as=5.8 pd=38 ps=48
xl12b p1db 0 p1db p1db sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl13b p1dbb vcmo p1dbb 0 sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* second integrator seen by the quantizer inputs
cx1p x2p1 0 1p
cx1n x2n1 0 1p
cx2p x2p2 0 1p
cx2n x2n2 0 1p

* wire estimates
cw1a p1a 0 100f
cw2a p1da 0 100f
cw3a p2a 0 100f
cw4a p2da 0 100f
cw5a p1dba 0 100f
cw7a p2dba 0 20f
cw6a bit1 0 20f
cw1b p1b 0 100f
cw2b p1db 0 100f
cw3b p2b 0 100f
cw4b p2db 0 100f
cw5b p1dbb 0 100f
cw7b p2dbb 0 20f
cw6b bit2 0 20f

.control
set num_threads=1
save v(vdd) v(lat1) v(ready1) v(p2da) v(bit1) v(lat2) v(ready2) v(p2db) v(bit2)
tran 0.02n 1650n
let half = v(vdd)[0]/2
let failed = 0

* time two cycles of each input, one of each sign
foreach unit 1 2
  let worst = 0
  let margin = 1
  let wrong = 0
  foreach cycle 2 3
    let lat = -1
    let ready = -1
    let phase2 = -1
    let start = ($cycle + 0.45) * 390.625e-9
    meas tran lat when v(lat$unit)=$&half fall=1 td=$&start
    meas tran ready when v(ready$unit)=$&half rise=1 td=$&start
    if $unit = 1
      meas tran phase2 when v(p2da)=$&half rise=1 td=$&start
    else
      meas tran phase2 when v(p2db)=$&half rise=1 td=$&start
    end
    if lat < 0 or ready < 0 or phase2 < 0
      let failed = failed + 1
    end
    let decision = ready - lat
    let worst = (worst + decision + abs(worst - decision)) / 2
    let slack = phase2 - ready
    let margin = (margin + slack - abs(margin - slack)) / 2

    * check the held bit against the input sign
    let probe = ($cycle + 0.9) * 390.625e-9
    meas tran level find v(bit$unit) at=$&probe
    let expected = $cycle % 2
    let got = level gt half
    if got ne expected
      let wrong = wrong + 1
    end
  end
  if $unit = 1
    let decision_10uv_ns = worst * 1e9
    let margin_10uv_ns = margin * 1e9
    let wrong_10uv = wrong
  else
    let decision_1mv_ns = worst * 1e9
    let margin_1mv_ns = margin * 1e9
    let wrong_1mv = wrong
  end
end

if failed > 0
  echo "measure failed: $&failed"
else
  print decision_10uv_ns margin_10uv_ns wrong_10uv decision_1mv_ns margin_1mv_ns wrong_1mv
end
rusage time
.endc

.end

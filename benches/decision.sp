* Quantizer decision time

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/clockgen.spice
.include ../spice/quantizer.spice
.include clock_load.spice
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
xq1 vdd 0 x2p1 x2n1 vcmo vcm clk1 p1a p1ba p1da p1dba p2a p2ba p2da p2dba lat1 bit1 bitb1 ready1 quantizer

* 1 mV quantizer and its clock generator
xcg2 vdd 0 clk2 bit2 bitb2 ready2 p1b p1bb p1db p1dbb p2b p2bb p2db p2dbb lat2 fbp2 fbn2 d2p2 d2n2 clockgen
xq2 vdd 0 x2p2 x2n2 vcmo vcm clk2 p1b p1bb p1db p1dbb p2b p2bb p2db p2dbb lat2 bit2 bitb2 ready2 quantizer

* phase loads
xloada vdd 0 vcm vcmo p1a p1da p1dba p2a p2da p2dba fbp1 fbn1 d2p1 d2n1 bit1 clock_load
xloadb vdd 0 vcm vcmo p1b p1db p1dbb p2b p2db p2dbb fbp2 fbn2 d2p2 d2n2 bit2 clock_load

* second integrator seen by the quantizer inputs
cx1p x2p1 0 1p
cx1n x2n1 0 1p
cx2p x2p2 0 1p
cx2n x2n2 0 1p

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

fluxsd first integrator offset and swing
.include ../spice/bias.spice
.include ../spice/clockgen.spice
.include ../spice/ota1.spice
.include ../spice/cmfb.spice
.include ../spice/integrator1.spice
.include ../spice/trim_offset.spice
.include ../spice/trim_gain.spice
.include ../spice/startup_cm.spice
.include ../spice/ota2.spice
.include ../spice/integrator2.spice
.options klu

* Settings for alterparam. Temperature is the run's .temp, which no .param can move,
* so set it with 'option temp' after each reset.
.param vdd=1.8 period=390.625n clock_start=0 supply_start=1 ramp=1n
.param vin_cm=0.25 vin_diff=0
.param bit0=1 bit1=0 bit2=1 bit3=0
.param x1_start=0.05 x2_start=0

.include sources.spice

* Drive the bit as the quantizer would, 3 ns after each falling clock edge, with ready
* low from 5 ns after each rising edge until 1 ns after the bit. bitK is the bit of cycle K.
vbit bit_src 0 pwl(0 {vdd*(1-bit0)}
+ {period/2+13n} {vdd*(1-bit0)} {period/2+14n} {vdd*bit0}
+ {period/2+13n+1*period} {vdd*bit0} {period/2+14n+1*period} {vdd*bit1}
+ {period/2+13n+2*period} {vdd*bit1} {period/2+14n+2*period} {vdd*bit2}
+ {period/2+13n+3*period} {vdd*bit2} {period/2+14n+3*period} {vdd*bit3})
rbit bit_src bit 1k
vbitb bitb_src 0 pwl(0 {vdd*bit0}
+ {period/2+13n} {vdd*bit0} {period/2+14n} {vdd*(1-bit0)}
+ {period/2+13n+1*period} {vdd*(1-bit0)} {period/2+14n+1*period} {vdd*(1-bit1)}
+ {period/2+13n+2*period} {vdd*(1-bit1)} {period/2+14n+2*period} {vdd*(1-bit2)}
+ {period/2+13n+3*period} {vdd*(1-bit2)} {period/2+14n+3*period} {vdd*(1-bit3)})
rbitb bitb_src bitb 1k
vready ready_src 0 pulse({vdd} 0 15n 1n 1n {period/2-2n} {period})
rready ready_src ready 1k

* modulator blocks as the top level wires them, with the bit from the bench and no quantizer
xbias vdd 0 ibias vbp1 vbpc1 vbnc1 vbn1 vbn2 vbp2 bias
xclock vdd 0 clk bit bitb ready p1 p1b p1d p1db p2 p2b p2d p2db lat fbp fbn d2p d2n clockgen
xint1 vdd 0 inp inn x1p x1n sump sumn vrefp vrefn vcm vcmo p1 p1d p2 p1db p1d fbp fbn vbp1 vbpc1 vbnc1 vbn1 integrator1
xofs vdd 0 sump sumn vcm vrefp vrefn p1 p1d p2 p2d ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 trim_offset
xgain vdd 0 sump sumn vcm vrefp vrefn p1 p1d p2 fbp fbn gain4 gain3 gain2 gain1 gain0 trim_gain
xstartup vdd 0 sump sumn vcm p1 p1b p2 p2b startup_cm
xint2 vdd 0 x1p x1n x2p x2n vrefp vrefn vcm vcmo p1 p1d p2 p2d d2p d2n vbn2 vbp2 integrator2

* top-level wire estimates
cw1 x1p 0 20f
cw2 x1n 0 20f
cw3 x2p 0 15f
cw4 x2n 0 15f
cw5 sump 0 10f
cw6 sumn 0 10f

* Start from a known state: summing nodes at vcm, x1 at x1_start and x2 at x2_start.
* With the alternating pattern, x1_start = 50 mV swings x1 about zero.
.ic v(sump)=0.25 v(sumn)=0.25 v(x1p)={0.5+x1_start/2} v(x1n)={0.5-x1_start/2} v(xint1.vsense)=0.25
.ic v(xint2.sump)=0.25 v(xint2.sumn)=0.25 v(x2p)={0.5+x2_start/2} v(x2n)={0.5-x2_start/2} v(xint2.vsense)=0.25

.control
save v(x1p) v(x1n) v(bit) v(xint1.xota.foldn) v(xint1.xota.foldp)
tran 5n 1.19u

* clock period, as .param period
let period = 390.625n

* differential output, lower output, common mode and cascode margin
* The cascode saturation voltage is 0.13 V, 2/(gm/ID) at gm/ID 15.8 for 0.83 uA/um
* (25 uA in 30 um), L=0.5, from the nfet_01v8 ss_hot table.
let x1 = v(x1p) - v(x1n)
let low = (v(x1p) + v(x1n) - abs(x1)) / 2
let cm = (v(x1p) + v(x1n)) / 2
let vdsn = v(x1n) - v(xint1.xota.foldn)
let vdsp = v(x1p) - v(xint1.xota.foldp)
let margin = (vdsn + vdsp - abs(vdsn - vdsp)) / 2 - 0.13

* Fit the steps of x1 as s = g u - g b (vrefp - vrefn) over cycles 1 and 2, b = +1 or -1
* for the bit. The run starts from a known state that puts x1 about zero, so Ci1's leak
* through OTA1's finite gain, which moves each step by a fraction of x1, averages out.
let when = 10.5n + period - 1n
meas tran x1_end find x1 at=$&when
let previous = x1_end
let count = 0
let sum_b = 0
let sum_s = 0
let sum_bs = 0
let sum_bb = 0

* Read the swing only from 150 ns after each falling edge. Before that, the DAC kick
* takes one output 0.1 to 0.25 V low for a few ns while OTA1 slews, which ota1_transient_low_v
* reports.
let lowest = 1
let dip = 1
let least = 1
let cm_sum = 0

* read each cycle
let cycle = 1
while cycle < 3
  let fall = 10.5n + (cycle + 0.5) * period
  let when = 10.5n + (cycle + 1) * period - 1n
  let settled = fall + 150n
  let middle = fall + period / 4
  meas tran x1_end find x1 at=$&when
  meas tran bit_level find v(bit) at=$&middle
  let b = 2 * (bit_level gt 0.8) - 1
  let s = x1_end - previous
  let previous = x1_end
  let count = count + 1
  let sum_b = sum_b + b
  let sum_s = sum_s + s
  let sum_bs = sum_bs + b * s
  let sum_bb = sum_bb + b * b
  meas tran low_phase min low from=$&settled to=$&when
  meas tran dip_phase min low from=$&fall to=$&when
  meas tran least_phase min margin from=$&settled to=$&when
  meas tran cm_phase avg cm from=$&settled to=$&when
  if low_phase lt lowest
    let lowest = low_phase
  end
  if dip_phase lt dip
    let dip = dip_phase
  end
  if least_phase lt least
    let least = least_phase
  end
  let cm_sum = cm_sum + cm_phase
  let cycle = cycle + 1
end

* figures
let slope = (count * sum_bs - sum_b * sum_s) / (count * sum_bb - sum_b * sum_b)
let intercept = (sum_s - slope * sum_b) / count
let int1_a1 = -slope / 0.5
let offset_mv = 1000 * intercept / int1_a1
let ota1_cm_v = cm_sum / count
let ota1_settled_low_v = lowest
let ota1_transient_low_v = dip
let cascode_margin_mv = 1000 * least
print offset_mv int1_a1 ota1_cm_v ota1_settled_low_v ota1_transient_low_v cascode_margin_mv
rusage time
.endc
.end

* Clock and bit edge order

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/clockgen.spice
.include ../spice/quantizer.spice
.include clock_load.spice
.param vdd=1.8
.param period=390.625n

* supplies, split to read each block's current
vdd vdd 0 {vdd}
vclock vddclock 0 {vdd}
vquant vddquant 0 {vdd}

* references
vcm vcmsrc 0 0.25
rcm vcmsrc vcm 200
vcmo vcmosrc 0 0.5
rcmo vcmosrc vcmo 200

* clock, 1 ns edges through the pad resistance
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rclk clksrc clk 1k

* second integrator output, 20 mV of alternating sign
vx2p x2psrc 0 pulse(0.51 0.49 40n 1n 1n {period-1n} {2*period})
vx2n x2nsrc 0 pulse(0.49 0.51 40n 1n 1n {period-1n} {2*period})
rx2p x2psrc x2p 1k
rx2n x2nsrc x2n 1k
cx2p x2p 0 1p
cx2n x2n 0 1p

xclock vddclock 0 clk bit bitb ready p1 p1b p1d p1db p2 p2b p2d p2db lat fbp fbn d2p d2n clockgen
xquant vddquant 0 x2p x2n vcmo vcm clk p1 p1b p1d p1db p2 p2b p2d p2db lat bit bitb ready quantizer

* phase loads
xload vdd 0 vcm vcmo p1 p1d p1db p2 p2d p2db fbp fbn d2p d2n bit clock_load

.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1d) v(p2) v(p2d) v(d2p) v(d2n) v(bit) i(vclock) i(vquant)
tran 0.1n 1650n
let half = v(vdd)[0]/2
let failed = 0
let from_p1d = 1
let from_d2 = 1
let gap12 = 1
let gap21 = 1
let delay = 0

* check two cycles, one of each new bit
foreach cycle 2 3
  let start = ($cycle + 0.4) * 390.625e-9
  let clkfall = -1
  let p1fall = -1
  let p1dfall = -1
  let p2rise = -1
  let p2drise = -1
  let bitedge = -1
  let d2fall = -1
  meas tran clkfall when v(clk)=$&half fall=1 td=$&start
  meas tran p1fall when v(p1)=$&half fall=1 td=$&start
  meas tran p1dfall when v(p1d)=$&half fall=1 td=$&start
  meas tran p2rise when v(p2)=$&half rise=1 td=$&start
  meas tran p2drise when v(p2d)=$&half rise=1 td=$&start
  meas tran bitedge when v(bit)=$&half cross=1 td=$&start
  if $cycle % 2 = 0
    meas tran d2fall when v(d2p)=$&half fall=1 td=$&start
  else
    meas tran d2fall when v(d2n)=$&half fall=1 td=$&start
  end
  if clkfall < 0 or p1fall < 0 or p1dfall < 0 or p2rise < 0 or p2drise < 0 or bitedge < 0 or d2fall < 0
    let failed = failed + 1
  end
  let value = bitedge - p1dfall
  let from_p1d = (from_p1d + value - abs(from_p1d - value)) / 2
  let value = bitedge - d2fall
  let from_d2 = (from_d2 + value - abs(from_d2 - value)) / 2
  let later = (p1fall + p1dfall + abs(p1fall - p1dfall)) / 2
  let value = p2rise - later
  let gap12 = (gap12 + value - abs(gap12 - value)) / 2
  let value = p2drise - clkfall
  let delay = (delay + value + abs(delay - value)) / 2

  * other gap, at the end of this phase 2
  let start = ($cycle + 0.9) * 390.625e-9
  let p2fall = -1
  let p2dfall = -1
  let p1rise = -1
  meas tran p2fall when v(p2)=$&half fall=1 td=$&start
  meas tran p2dfall when v(p2d)=$&half fall=1 td=$&start
  meas tran p1rise when v(p1)=$&half rise=1 td=$&start
  if p2fall < 0 or p2dfall < 0 or p1rise < 0
    let failed = failed + 1
  end
  let later = (p2fall + p2dfall + abs(p2fall - p2dfall)) / 2
  let value = p1rise - later
  let gap21 = (gap21 + value - abs(gap21 - value)) / 2
end

* average supply current over two whole cycles
let first = 2 * 390.625e-9 + 10e-9
let last = 4 * 390.625e-9 + 10e-9
meas tran iclock avg i(vclock) from=$&first to=$&last
meas tran iquant avg i(vquant) from=$&first to=$&last

if failed > 0
  echo "measure failed: $&failed"
else
  let bit_after_p1d_ns = from_p1d * 1e9
  let bit_after_d2_ns = from_d2 * 1e9
  let gap_p1_p2_ns = gap12 * 1e9
  let gap_p2_p1_ns = gap21 * 1e9
  let clk_to_p2d_ns = delay * 1e9
  let clockgen_ua = -iclock * 1e6
  let quantizer_ua = -iquant * 1e6
  print bit_after_p1d_ns bit_after_d2_ns gap_p1_p2_ns gap_p2_p1_ns clk_to_p2d_ns clockgen_ua quantizer_ua
end
rusage time
.endc

.end

Second integrator recovery from the false state
.include ../spice/cmfb.spice
.include ../spice/ota2.spice
.include ../spice/integrator2.spice
.param vdd=1.8
.options klu

* feedback bits alternating from 1, gated by the delayed phase 1
vd2p d2psrc 0 pulse(0 {vdd} 3.5n 1n 1n 190.3125n 781.25n)
vd2n d2nsrc 0 pulse(0 {vdd} 394.125n 1n 1n 190.3125n 781.25n)
rd2p d2psrc d2p 100
rd2n d2nsrc d2n 100

* first integrator outputs held at vcmo
rx1p vcmo x1p 1k
rx1n vcmo x1n 1k

* supplies, bias, clock phases, the block and its quantizer load
.include int2_fixture.spice

* Start in the false state, the summing nodes high enough to turn OTA2's input pair off
* and the sense node at the output common mode less vcmo - vcm.
.ic v(xint.sump)=1.5 v(xint.sumn)=1.5 v(x2p)=1.6 v(x2n)=1.6 v(xint.vsense)=1.35

.control
save v(x2p) v(x2n) v(xint.sump) v(xint.sumn) v(vcm) v(vcmo)
echo "recovery: transient from the false state, at most 20 cycles"

* check each cycle at the end of phase 1, 2.8 ns before p1 falls, as int2_block samples
let period = 390.625n
let check = 190n
let cycle = 1
let ready = 0

* Pause the transient at each check and resume it only while a common mode is out, because
* batch ngspice ignores "stop at". A 0.5 ns step came within 2 mV of a 0.2 ns one at each check.
stop when time > $&check
tran 0.5n 7.8125u
while cycle <= 20

  * refuse a transient that ended before the check
  let last = length(time) - 1
  let now = time[last]
  if now < check
    echo "recovery: the transient ended at $&now s, before the check of cycle $&cycle"
    break
  end
  if now > check + 1n
    echo "recovery: no point within 1 ns after the check of cycle $&cycle"
    break
  end

  * compare both common modes with their references
  let outputcm = (v(x2p)[last] + v(x2n)[last]) / 2
  let summingcm = (v(xint.sump)[last] + v(xint.sumn)[last]) / 2
  let outputerror = outputcm - v(vcmo)[last]
  let summingerror = summingcm - v(vcm)[last]
  echo "recovery: cycle $&cycle, output common mode $&outputcm V, summing nodes $&summingcm V"
  if abs(outputerror) <= 25m
    if abs(summingerror) <= 25m
      let ready = 1
      break
    end
  end

  * run on to the next check
  let cycle = cycle + 1
  let check = check + period
  if cycle <= 20
    delete all
    stop when time > $&check
    resume
  end
end

* print the count only for a recovery that was seen
if ready
  let recovery_cycles = cycle
  print recovery_cycles
else
  echo "recovery: both common modes were not back within 25 mV in 20 cycles"
end
rusage time
.endc

.end

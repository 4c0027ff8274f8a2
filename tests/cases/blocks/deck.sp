test deck with cell, top-level, bench and model includes
.include ../../../spice/ota1.spice
.include ../../../spice/fluxsd.spice
.include ../../../benches/sources.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
r1 a 0 1k
.control
tran 5n 1u
print v(a)
.endc
.end

* Bench fixture around the fluxsd macro

.include sources.spice

* bit pin into the decimator's input and its wire
cbit bit 0 20f

xdut vdd 0 inp inn vrefp vrefn vcm vcmo ibias clk ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 bit fluxsd

* ------------------------------------------------------------------------------
* int1.spice: stand-in integrator with a known supply current
* ------------------------------------------------------------------------------

* From vdd it draws vdd/4 kOhm and 1 mA while p1 is high, 0.48 of a cycle
* counted to the 50 % points. The bias current leaves through ibias, and
* the nodes that the bench sets at the start are held by resistors.
.subckt int1 vinp vinn outp outn refp refn d db vcmi vcmo ibias p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
rsupply vdd vss 4k
bclock  vdd vss i = 1m*v(p1)/v(vdd)
rbias   ibias vss 65k
rvcmfb  vcmfb vss 1meg
rsump   sump vss 1meg
rsumn   sumn vss 1meg
routp   outp vcmo 10k
routn   outn vcmo 10k
.ends int1

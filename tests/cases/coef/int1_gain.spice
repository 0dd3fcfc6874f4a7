* ------------------------------------------------------------------------------
* int1_gain.spice: int1 stand-in of ideal elements with a set gain
* ------------------------------------------------------------------------------

* Same ports as int1. The amplifier is a pair of VCVS of differential gain
* standin_gain with its output common mode at vcmo, and each summing node
* carries standin_cin to vcmi. Switches are ideal, so no charge is
* injected. Cs and Ci are standin_cs and standin_ci, which the test takes
* from the sizes file.

.subckt int1 vinp vinn outp outn refp refn d db vcmi vcmo ibias p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
* sampling, side p
s1p vinp bpp p1 vss ideal
s2p tpp vcmi p1e vss ideal
csp tpp bpp {standin_cs}
* DAC and integration, side p
s3p bpp dacp p2 vss ideal
s3dp dacp refp d vss ideal
s3bp dacp refn db vss ideal
s4p tpp sump p2e vss ideal
cip sump outp {standin_ci}
cinp sump vcmi {standin_cin}

* sampling, side n
s1n vinn bpn p1 vss ideal
s2n tpn vcmi p1e vss ideal
csn tpn bpn {standin_cs}
* DAC and integration, side n
s3n bpn dacn p2 vss ideal
s3dn dacn refn d vss ideal
s3bn dacn refp db vss ideal
s4n tpn sumn p2e vss ideal
cin sumn outn {standin_ci}
cinn sumn vcmi {standin_cin}

* amplifier, with a load that takes the bias current
eoutp outp vcmo sumn sump {standin_gain/2}
eoutn outn vcmo sump sumn {standin_gain/2}
rbias ibias vss 60k

* Roff gives the floating top plates and summing nodes a path for the
* operating point, with a time constant of seconds.
.model ideal sw vt={vdd/2} vh=0 ron=10 roff=1e12
.ends int1

* ------------------------------------------------------------------------------
* ideal.spice: int1 and OTA of ideal elements, same ports and inner nets
* ------------------------------------------------------------------------------

* Transconductor with a noisy load per output, so its output noise is
* 4kT/rload per side, and a common-mode sink driven from vcmfb. Its unity
* gain lies far above the switch loops, so the summing node stays a
* virtual ground for their noise.
.subckt ota inp inn outp outn vcmfb ibias vdd vss
.param gm = 1 rload = 1k gcm = 1m
gdiffp vss outp inp inn {gm/2}
gdiffn vss outn inn inp {gm/2}
vmid mid vss 0.6
rloadp outp mid {rload}
rloadn outn mid {rload}
vcmref cmref vss 0.67
gcmp outp vss vcmfb cmref {gcm}
gcmn outn vss vcmfb cmref {gcm}
rbias ibias vss 10k noisy=0
.ends ota

* Bottom-plate integrator with switches of known resistance, and a
* common-mode loop in place of the switched-capacitor one. Each switch is
* a resistor that its gate turns on smoothly; ngspice's own switch stays
* open in an ac analysis.
.subckt int1 vinp vinn outp outn refp refn d db vcmi vcmo ibias p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
.param cs = 750.0015f ci = 3000.006f sampling = 1667 integrating = 1111
r1p vinp bpp r={1/(1/(sampling*(1+exp(-(v(p1,vss)-0.6)/0.02)))+1e-12)}
r2p tpp vcmi r={1/(1/(sampling*(1+exp(-(v(p1e,vss)-0.6)/0.02)))+1e-12)}
r3p bpp dacp r={1/(1/(integrating*(1+exp(-(v(p2,vss)-0.6)/0.02)))+1e-12)}
r3dp dacp refp r={1/(1/(integrating*(1+exp(-(v(d,vss)-0.6)/0.02)))+1e-12)}
r3bp dacp refn r={1/(1/(integrating*(1+exp(-(v(db,vss)-0.6)/0.02)))+1e-12)}
r4p tpp sump r={1/(1/(integrating*(1+exp(-(v(p2e,vss)-0.6)/0.02)))+1e-12)}
csp tpp bpp {cs}
cip sump outp {ci}
r1n vinn bpn r={1/(1/(sampling*(1+exp(-(v(p1,vss)-0.6)/0.02)))+1e-12)}
r2n tpn vcmi r={1/(1/(sampling*(1+exp(-(v(p1e,vss)-0.6)/0.02)))+1e-12)}
r3n bpn dacn r={1/(1/(integrating*(1+exp(-(v(p2,vss)-0.6)/0.02)))+1e-12)}
r3dn dacn refn r={1/(1/(integrating*(1+exp(-(v(d,vss)-0.6)/0.02)))+1e-12)}
r3bn dacn refp r={1/(1/(integrating*(1+exp(-(v(db,vss)-0.6)/0.02)))+1e-12)}
r4n tpn sumn r={1/(1/(integrating*(1+exp(-(v(p2e,vss)-0.6)/0.02)))+1e-12)}
csn tpn bpn {cs}
cin sumn outn {ci}
ecommon common vss vol='0.67+20*((v(outp)+v(outn))/2-v(vcmo))'
rcommon common vcmfb 1k noisy=0
ccommon vcmfb vss 1p
xota sumn sump outp outn vcmfb ibias vdd vss ota
.ends int1

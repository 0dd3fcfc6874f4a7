* ------------------------------------------------------------------------------
* ideal_loop.spice: ideal int1 with a slow OTA loop
* ------------------------------------------------------------------------------

* Transconductor of 0.5 mS with a noiseless 1 MOhm load per output. Each
* output takes the noise current of a 1 kOhm resistor through a current
* mirror, so its output noise is 4kT/1k per side without the resistor's
* load. gm is low enough that the trnoise grid of the short clocked deck
* resolves the p2 loop, as it does the real OTA's. The common-mode loop is
* kept slow to stay stable behind the 1 ns filter of vcmfb.
.subckt ota inp inn outp outn vcmfb ibias vdd vss
.param gm = 0.5m rload = 1meg gcm = 1u
gdiffp vss outp inp inn {gm/2}
gdiffn vss outn inn inp {gm/2}
vmid mid vss 0.6
rloadp outp mid {rload} noisy=0
rloadn outn mid {rload} noisy=0
rnoisep noisep vss 1k
vnoisep noisep vss 0
fnoisep vss outp vnoisep 1
rnoisen noisen vss 1k
vnoisen noisen vss 0
fnoisen vss outn vnoisen 1
vcmref cmref vss 0.67
gcmp outp vss vcmfb cmref {gcm}
gcmn outn vss vcmfb cmref {gcm}
rbias ibias vss 10k noisy=0
.ends ota

* Bottom-plate integrator with switches of known resistance, and a
* common-mode loop in place of the switched-capacitor one. Each switch is
* a resistor that its gate turns on smoothly; ngspice's own switch stays
* open in an ac analysis. The gates act over 50 mV, not the 20 mV of
* ideal.spice, because the steeper switches stop the clocked run with a
* timestep too small at the p2 edges.
.subckt int1 vinp vinn outp outn refp refn d db vcmi vcmo ibias p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
.param cs = 600.0012f ci = 2400.0048f sampling = 1667 integrating = 1111
r1p vinp bpp r={1/(1/(sampling*(1+exp(-(v(p1,vss)-0.6)/0.05)))+1e-12)}
r2p tpp vcmi r={1/(1/(sampling*(1+exp(-(v(p1e,vss)-0.6)/0.05)))+1e-12)}
r3p bpp dacp r={1/(1/(integrating*(1+exp(-(v(p2,vss)-0.6)/0.05)))+1e-12)}
r3dp dacp refp r={1/(1/(integrating*(1+exp(-(v(d,vss)-0.6)/0.05)))+1e-12)}
r3bp dacp refn r={1/(1/(integrating*(1+exp(-(v(db,vss)-0.6)/0.05)))+1e-12)}
r4p tpp sump r={1/(1/(integrating*(1+exp(-(v(p2e,vss)-0.6)/0.05)))+1e-12)}
csp tpp bpp {cs}
cip sump outp {ci}
r1n vinn bpn r={1/(1/(sampling*(1+exp(-(v(p1,vss)-0.6)/0.05)))+1e-12)}
r2n tpn vcmi r={1/(1/(sampling*(1+exp(-(v(p1e,vss)-0.6)/0.05)))+1e-12)}
r3n bpn dacn r={1/(1/(integrating*(1+exp(-(v(p2,vss)-0.6)/0.05)))+1e-12)}
r3dn dacn refn r={1/(1/(integrating*(1+exp(-(v(d,vss)-0.6)/0.05)))+1e-12)}
r3bn dacn refp r={1/(1/(integrating*(1+exp(-(v(db,vss)-0.6)/0.05)))+1e-12)}
r4n tpn sumn r={1/(1/(integrating*(1+exp(-(v(p2e,vss)-0.6)/0.05)))+1e-12)}
csn tpn bpn {cs}
cin sumn outn {ci}
ecommon common vss vol='0.67+20*((v(outp)+v(outn))/2-v(vcmo))'
rcommon common vcmfb 1k noisy=0
ccommon vcmfb vss 1p
xota sumn sump outp outn vcmfb ibias vdd vss ota
.ends int1

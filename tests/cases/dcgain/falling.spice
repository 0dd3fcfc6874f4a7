* ------------------------------------------------------------------------------
* falling.spice: stand-in OTA, gain that falls with the output level
* ------------------------------------------------------------------------------

* The differential current is -1 uA (exp(-1000 vid') - 1) into 500 kOhm a
* side, so the gain is 500 (1 - vod/0.5 V). vid' follows vid with a
* time constant of 1 ns, and vcmfb above ibias pulls both outputs down from
* the deck's vcmo share of vdd. Each input has 300 fF to ground.
.subckt ota inp inn outp outn vcmfb ibias vdd vss
rbias  ibias vss 50k
cinp   inp vss 300f
cinn   inn vss 300f
emid   mid vss vdd vss {vcmo}
bin    in vss v = v(inp) - v(inn)
rpole  in lag 1k
cpole  lag vss 1p
bdiff  vss diff i = -1u*(exp(-1000*v(lag)) - 1)
rdiff  diff vss 1
gp     mid outp diff vss 0.5
gn     outn mid diff vss 0.5
gcmp   outp mid vcmfb ibias 100u
gcmn   outn mid vcmfb ibias 100u
rp     outp mid 500k
rn     outn mid 500k

* Inner nets of the OTA at about its levels at tt, each a divider of
* 1.2 MOhm from vdd, for the operating point file
rtail   vdd   tail  580k
rtail0  tail  vss   620k
rvbp    vdd   vbp   600k
rvbp0   vbp   vss   600k
rvbpt   vdd   vbpt  650k
rvbpt0  vbpt  vss   550k
rfoldp  vdd   foldp 1000k
rfoldp0 foldp vss   200k
rfoldn  vdd   foldn 1000k
rfoldn0 foldn vss   200k
rvbnc   vdd   vbnc  430k
rvbnc0  vbnc  vss   770k
rvbpc   vdd   vbpc  770k
rvbpc0  vbpc  vss   430k
rloadp  vdd   loadp 190k
rloadp0 loadp vss   1010k
rloadn  vdd   loadn 190k
rloadn0 loadn vss   1010k
.ends ota

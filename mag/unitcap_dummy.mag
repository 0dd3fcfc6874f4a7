magic
tech sky130A
magscale 1 2
timestamp 1798172059
<< metal3 >>
rect 120 188 1146 1218
rect 120 124 188 188
rect 1078 124 1146 188
rect 120 120 1146 124
<< via3 >>
rect 188 124 1078 188
<< mimcap >>
rect 148 1150 1118 1190
rect 148 260 188 1150
rect 1078 260 1118 1150
rect 148 220 1118 260
<< mimcapcontact >>
rect 188 260 1078 1150
<< metal4 >>
rect 187 1150 1079 1151
rect 187 260 188 1150
rect 1078 260 1079 1150
rect 187 188 1079 260
rect 187 124 188 188
rect 1078 124 1079 188
rect 187 122 1079 124
<< labels >>
rlabel metal4 187 259 1079 1151 0 dummy
port 1 nsew
<< properties >>
string generator gopsat leaf, mag/unitcap.tcl
<< end >>

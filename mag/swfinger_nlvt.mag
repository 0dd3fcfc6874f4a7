magic
tech sky130A
magscale 1 2
timestamp 1798171147
<< pwell >>
rect -231 -379 231 379
<< nmoslvt >>
rect -35 -231 35 169
<< ndiff >>
rect -93 157 -35 169
rect -93 -219 -81 157
rect -47 -219 -35 157
rect -93 -231 -35 -219
rect 35 157 93 169
rect 35 -219 47 157
rect 81 -219 93 157
rect 35 -231 93 -219
<< ndiffc >>
rect -81 -219 -47 157
rect 47 -219 81 157
<< psubdiff >>
rect -195 309 -99 343
rect 99 309 195 343
rect -195 247 -161 309
rect 161 247 195 309
rect -195 -309 -161 -247
rect 161 -309 195 -247
rect -195 -343 -99 -309
rect 99 -343 195 -309
<< psubdiffcont >>
rect -99 309 99 343
rect -195 -247 -161 247
rect 161 -247 195 247
rect -99 -343 99 -309
<< poly >>
rect -35 241 35 257
rect -35 207 -19 241
rect 19 207 35 241
rect -35 169 35 207
rect -35 -257 35 -231
<< polycont >>
rect -19 207 19 241
<< locali >>
rect -195 309 -99 343
rect 99 309 195 343
rect -195 247 -161 309
rect 161 247 195 309
rect -35 207 -19 241
rect 19 207 35 241
rect -81 157 -47 173
rect -81 -235 -47 -219
rect 47 157 81 173
rect 47 -235 81 -219
rect -195 -309 -161 -247
rect 161 -309 195 -247
rect -195 -343 -158 -309
rect 158 -343 195 -309
<< viali >>
rect -19 207 19 241
rect -81 -219 -47 157
rect 47 -219 81 157
rect -158 -343 -99 -309
rect -99 -343 99 -309
rect 99 -343 158 -309
<< metal1 >>
rect -81 241 81 247
rect -81 207 -19 241
rect 19 207 81 241
rect -81 201 81 207
rect -87 157 -41 169
rect -87 -219 -81 157
rect -47 -219 -41 157
rect -87 -231 -41 -219
rect 41 157 87 169
rect 41 -219 47 157
rect 81 -219 87 157
rect 41 -231 87 -219
rect -195 -309 195 -303
rect -195 -343 -158 -309
rect 158 -343 195 -309
rect -195 -349 195 -343
<< labels >>
rlabel metal1 47 -219 81 157 0 d
port 1 nsew
rlabel metal1 -19 207 19 241 0 g
port 2 nsew
rlabel metal1 -81 -219 -47 157 0 s
port 3 nsew
rlabel metal1 -178 -343 178 -309 0 b
port 4 nsew
<< properties >>
string FIXED_BBOX -178 -326 178 326
string generator gopsat leaf, mag/swfinger.tcl
<< end >>

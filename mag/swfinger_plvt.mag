magic
tech sky130A
magscale 1 2
timestamp 1798171147
<< nwell >>
rect -231 -384 231 384
<< pmoslvt >>
rect -35 -236 35 164
<< pdiff >>
rect -93 152 -35 164
rect -93 -224 -81 152
rect -47 -224 -35 152
rect -93 -236 -35 -224
rect 35 152 93 164
rect 35 -224 47 152
rect 81 -224 93 152
rect 35 -236 93 -224
<< pdiffc >>
rect -81 -224 -47 152
rect 47 -224 81 152
<< nsubdiff >>
rect -195 314 -99 348
rect 99 314 195 348
rect -195 251 -161 314
rect 161 251 195 314
rect -195 -314 -161 -251
rect 161 -314 195 -251
rect -195 -348 -99 -314
rect 99 -348 195 -314
<< nsubdiffcont >>
rect -99 314 99 348
rect -195 -251 -161 251
rect 161 -251 195 251
rect -99 -348 99 -314
<< poly >>
rect -35 245 35 261
rect -35 211 -19 245
rect 19 211 35 245
rect -35 164 35 211
rect -35 -262 35 -236
<< polycont >>
rect -19 211 19 245
<< locali >>
rect -195 314 -99 348
rect 99 314 195 348
rect -195 251 -161 314
rect 161 251 195 314
rect -35 211 -19 245
rect 19 211 35 245
rect -81 152 -47 168
rect -81 -240 -47 -224
rect 47 152 81 168
rect 47 -240 81 -224
rect -195 -314 -161 -251
rect 161 -314 195 -251
rect -195 -348 -158 -314
rect 158 -348 195 -314
<< viali >>
rect -19 211 19 245
rect -81 -224 -47 152
rect 47 -224 81 152
rect -158 -348 -99 -314
rect -99 -348 99 -314
rect 99 -348 158 -314
<< metal1 >>
rect -81 245 81 251
rect -81 211 -19 245
rect 19 211 81 245
rect -81 205 81 211
rect -87 152 -41 164
rect -87 -224 -81 152
rect -47 -224 -41 152
rect -87 -236 -41 -224
rect 41 152 87 164
rect 41 -224 47 152
rect 81 -224 87 152
rect 41 -236 87 -224
rect -195 -314 195 -308
rect -195 -348 -158 -314
rect 158 -348 195 -314
rect -195 -354 195 -348
<< labels >>
rlabel metal1 47 -224 81 152 0 d
port 1 nsew
rlabel metal1 -19 211 19 245 0 g
port 2 nsew
rlabel metal1 -81 -224 -47 152 0 s
port 3 nsew
rlabel metal1 -178 -348 178 -314 0 b
port 4 nsew
<< properties >>
string FIXED_BBOX -178 -331 178 331
string generator gopsat leaf, mag/swfinger.tcl
<< end >>

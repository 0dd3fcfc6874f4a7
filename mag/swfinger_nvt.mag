magic
tech sky130A
magscale 1 2
timestamp 1798171147
<< pwell >>
rect -345 -427 345 427
<< nnmos >>
rect -50 -231 50 169
<< mvndiff >>
rect -108 157 -50 169
rect -108 -219 -96 157
rect -62 -219 -50 157
rect -108 -231 -50 -219
rect 50 157 108 169
rect 50 -219 62 157
rect 96 -219 108 157
rect 50 -231 108 -219
<< mvndiffc >>
rect -96 -219 -62 157
rect 62 -219 96 157
<< mvpsubdiff >>
rect -309 379 309 391
rect -309 345 -201 379
rect 201 345 309 379
rect -309 333 309 345
rect -309 283 -251 333
rect -309 -283 -297 283
rect -263 -283 -251 283
rect 251 283 309 333
rect -309 -333 -251 -283
rect 251 -283 263 283
rect 297 -283 309 283
rect 251 -333 309 -283
rect -309 -345 309 -333
rect -309 -379 -201 -345
rect 201 -379 309 -345
rect -309 -391 309 -379
<< mvpsubdiffcont >>
rect -201 345 201 379
rect -297 -283 -263 283
rect 263 -283 297 283
rect -201 -379 201 -345
<< poly >>
rect -50 241 50 257
rect -50 207 -34 241
rect 34 207 50 241
rect -50 169 50 207
rect -50 -257 50 -231
<< polycont >>
rect -34 207 34 241
<< locali >>
rect -297 345 -201 379
rect 201 345 297 379
rect -297 283 -263 345
rect 263 283 297 345
rect -50 207 -34 241
rect 34 207 50 241
rect -96 157 -62 173
rect -96 -235 -62 -219
rect 62 157 96 173
rect 62 -235 96 -219
rect -297 -345 -263 -283
rect 263 -345 297 -283
rect -297 -379 -260 -345
rect 260 -379 297 -345
<< viali >>
rect -34 207 34 241
rect -96 -219 -62 157
rect 62 -219 96 157
rect -260 -379 -201 -345
rect -201 -379 201 -345
rect 201 -379 260 -345
<< metal1 >>
rect -96 241 96 247
rect -96 207 -34 241
rect 34 207 96 241
rect -96 201 96 207
rect -102 157 -56 169
rect -102 -219 -96 157
rect -62 -219 -56 157
rect -102 -231 -56 -219
rect 56 157 102 169
rect 56 -219 62 157
rect 96 -219 102 157
rect 56 -231 102 -219
rect -297 -345 297 -339
rect -297 -379 -260 -345
rect 260 -379 297 -345
rect -297 -385 297 -379
<< labels >>
rlabel metal1 62 -219 96 157 0 d
port 1 nsew
rlabel metal1 -34 207 34 241 0 g
port 2 nsew
rlabel metal1 -96 -219 -62 157 0 s
port 3 nsew
rlabel metal1 -280 -379 280 -345 0 b
port 4 nsew
<< properties >>
string FIXED_BBOX -280 -362 280 362
string generator gopsat leaf, mag/swfinger.tcl
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1798171147
<< nwell >>
rect -475 -1087 475 1087
<< pmoslvt >>
rect -287 60 -187 860
rect -129 60 -29 860
rect 29 60 129 860
rect 187 60 287 860
rect -287 -860 -187 -60
rect -129 -860 -29 -60
rect 29 -860 129 -60
rect 187 -860 287 -60
<< pdiff >>
rect -345 848 -287 860
rect -345 72 -333 848
rect -299 72 -287 848
rect -345 60 -287 72
rect -187 848 -129 860
rect -187 72 -175 848
rect -141 72 -129 848
rect -187 60 -129 72
rect -29 848 29 860
rect -29 72 -17 848
rect 17 72 29 848
rect -29 60 29 72
rect 129 848 187 860
rect 129 72 141 848
rect 175 72 187 848
rect 129 60 187 72
rect 287 848 345 860
rect 287 72 299 848
rect 333 72 345 848
rect 287 60 345 72
rect -345 -72 -287 -60
rect -345 -848 -333 -72
rect -299 -848 -287 -72
rect -345 -860 -287 -848
rect -187 -72 -129 -60
rect -187 -848 -175 -72
rect -141 -848 -129 -72
rect -187 -860 -129 -848
rect -29 -72 29 -60
rect -29 -848 -17 -72
rect 17 -848 29 -72
rect -29 -860 29 -848
rect 129 -72 187 -60
rect 129 -848 141 -72
rect 175 -848 187 -72
rect 129 -860 187 -848
rect 287 -72 345 -60
rect 287 -848 299 -72
rect 333 -848 345 -72
rect 287 -860 345 -848
<< pdiffc >>
rect -333 72 -299 848
rect -175 72 -141 848
rect -17 72 17 848
rect 141 72 175 848
rect 299 72 333 848
rect -333 -848 -299 -72
rect -175 -848 -141 -72
rect -17 -848 17 -72
rect 141 -848 175 -72
rect 299 -848 333 -72
<< nsubdiff >>
rect -439 1017 -343 1051
rect 343 1017 439 1051
rect -439 955 -405 1017
rect 405 955 439 1017
rect -439 -1017 -405 -955
rect 405 -1017 439 -955
rect -439 -1051 -343 -1017
rect 343 -1051 439 -1017
<< nsubdiffcont >>
rect -343 1017 343 1051
rect -439 -955 -405 955
rect 405 -955 439 955
rect -343 -1051 343 -1017
<< poly >>
rect -287 941 -187 957
rect -287 907 -271 941
rect -203 907 -187 941
rect -287 860 -187 907
rect -129 941 -29 957
rect -129 907 -113 941
rect -45 907 -29 941
rect -129 860 -29 907
rect 29 941 129 957
rect 29 907 45 941
rect 113 907 129 941
rect 29 860 129 907
rect 187 941 287 957
rect 187 907 203 941
rect 271 907 287 941
rect 187 860 287 907
rect -287 34 -187 60
rect -129 34 -29 60
rect 29 34 129 60
rect 187 34 287 60
rect -287 -60 -187 -34
rect -129 -60 -29 -34
rect 29 -60 129 -34
rect 187 -60 287 -34
rect -287 -907 -187 -860
rect -287 -941 -271 -907
rect -203 -941 -187 -907
rect -287 -957 -187 -941
rect -129 -907 -29 -860
rect -129 -941 -113 -907
rect -45 -941 -29 -907
rect -129 -957 -29 -941
rect 29 -907 129 -860
rect 29 -941 45 -907
rect 113 -941 129 -907
rect 29 -957 129 -941
rect 187 -907 287 -860
rect 187 -941 203 -907
rect 271 -941 287 -907
rect 187 -957 287 -941
<< polycont >>
rect -271 907 -203 941
rect -113 907 -45 941
rect 45 907 113 941
rect 203 907 271 941
rect -271 -941 -203 -907
rect -113 -941 -45 -907
rect 45 -941 113 -907
rect 203 -941 271 -907
<< locali >>
rect -439 1017 -343 1051
rect 343 1017 439 1051
rect -287 907 -271 941
rect -203 907 -187 941
rect -129 907 -113 941
rect -45 907 -29 941
rect 29 907 45 941
rect 113 907 129 941
rect 187 907 203 941
rect 271 907 287 941
rect -333 848 -299 864
rect -333 56 -299 72
rect -175 848 -141 864
rect -175 56 -141 72
rect -17 848 17 864
rect -17 56 17 72
rect 141 848 175 864
rect 141 56 175 72
rect 299 848 333 864
rect 299 56 333 72
rect -333 -72 -299 -56
rect -333 -864 -299 -848
rect -175 -72 -141 -56
rect -175 -864 -141 -848
rect -17 -72 17 -56
rect -17 -864 17 -848
rect 141 -72 175 -56
rect 141 -864 175 -848
rect 299 -72 333 -56
rect 299 -864 333 -848
rect -287 -941 -271 -907
rect -203 -941 -187 -907
rect -129 -941 -113 -907
rect -45 -941 -29 -907
rect 29 -941 45 -907
rect 113 -941 129 -907
rect 187 -941 203 -907
rect 271 -941 287 -907
rect -439 -1051 -343 -1017
rect 343 -1051 439 -1017
<< viali >>
rect -439 955 -405 1017
rect -439 -955 -405 955
rect 405 955 439 1017
rect -271 907 -203 941
rect -113 907 -45 941
rect 45 907 113 941
rect 203 907 271 941
rect -333 72 -299 848
rect -175 72 -141 848
rect -17 72 17 848
rect 141 72 175 848
rect 299 72 333 848
rect -333 -848 -299 -72
rect -175 -848 -141 -72
rect -17 -848 17 -72
rect 141 -848 175 -72
rect 299 -848 333 -72
rect -271 -941 -203 -907
rect -113 -941 -45 -907
rect 45 -941 113 -907
rect 203 -941 271 -907
rect -439 -1017 -405 -955
rect 405 -955 439 955
rect 405 -1017 439 -955
<< metal1 >>
rect -269 1050 -205 1056
rect -445 1017 -399 1029
rect -445 -1017 -439 1017
rect -405 -1017 -399 1017
rect -269 998 -263 1050
rect -211 998 -205 1050
rect -269 947 -205 998
rect 205 1050 269 1056
rect 205 998 211 1050
rect 263 998 269 1050
rect -111 950 -47 956
rect -111 947 -105 950
rect -283 941 -191 947
rect -283 907 -271 941
rect -203 907 -191 941
rect -283 901 -191 907
rect -125 941 -105 947
rect -53 947 -47 950
rect 47 950 111 956
rect 47 947 53 950
rect -53 941 -33 947
rect -125 907 -113 941
rect -45 907 -33 941
rect -125 901 -105 907
rect -111 898 -105 901
rect -53 901 -33 907
rect 33 941 53 947
rect 105 947 111 950
rect 205 947 269 998
rect 399 1017 445 1029
rect 105 941 125 947
rect 33 907 45 941
rect 113 907 125 941
rect 33 901 53 907
rect -53 898 -47 901
rect -111 892 -47 898
rect 47 898 53 901
rect 105 901 125 907
rect 191 941 283 947
rect 191 907 203 941
rect 271 907 283 941
rect 191 901 283 907
rect 105 898 111 901
rect 47 892 111 898
rect -339 848 -293 860
rect -339 625 -333 848
rect -348 619 -333 625
rect -299 625 -293 848
rect -181 848 -135 860
rect -299 619 -284 625
rect -348 567 -342 619
rect -290 567 -284 619
rect -348 561 -333 567
rect -339 72 -333 561
rect -299 561 -284 567
rect -299 72 -293 561
rect -339 60 -293 72
rect -181 72 -175 848
rect -141 72 -135 848
rect -23 848 23 860
rect -23 358 -17 848
rect -32 352 -17 358
rect 17 358 23 848
rect 135 848 181 860
rect 17 352 32 358
rect -32 300 -26 352
rect 26 300 32 352
rect -32 294 -17 300
rect -181 30 -135 72
rect -23 72 -17 294
rect 17 294 32 300
rect 17 72 23 294
rect -23 60 23 72
rect 135 72 141 848
rect 175 72 181 848
rect 293 848 339 860
rect 293 625 299 848
rect 284 619 299 625
rect 333 625 339 848
rect 333 619 348 625
rect 284 567 290 619
rect 342 567 348 619
rect 284 561 299 567
rect 135 30 181 72
rect 293 72 299 561
rect 333 561 348 567
rect 333 72 339 561
rect 293 60 339 72
rect -181 -30 181 30
rect -339 -72 -293 -60
rect -339 -561 -333 -72
rect -348 -567 -333 -561
rect -299 -561 -293 -72
rect -181 -72 -135 -30
rect -299 -567 -284 -561
rect -348 -619 -342 -567
rect -290 -619 -284 -567
rect -348 -625 -333 -619
rect -339 -848 -333 -625
rect -299 -625 -284 -619
rect -299 -848 -293 -625
rect -339 -860 -293 -848
rect -181 -848 -175 -72
rect -141 -848 -135 -72
rect -23 -72 23 -60
rect -23 -294 -17 -72
rect -32 -300 -17 -294
rect 17 -294 23 -72
rect 135 -72 181 -30
rect 17 -300 32 -294
rect -32 -352 -26 -300
rect 26 -352 32 -300
rect -32 -358 -17 -352
rect -181 -860 -135 -848
rect -23 -848 -17 -358
rect 17 -358 32 -352
rect 17 -848 23 -358
rect -23 -860 23 -848
rect 135 -848 141 -72
rect 175 -848 181 -72
rect 293 -72 339 -60
rect 293 -561 299 -72
rect 284 -567 299 -561
rect 333 -561 339 -72
rect 333 -567 348 -561
rect 284 -619 290 -567
rect 342 -619 348 -567
rect 284 -625 299 -619
rect 135 -860 181 -848
rect 293 -848 299 -625
rect 333 -625 348 -619
rect 333 -848 339 -625
rect 293 -860 339 -848
rect -111 -898 -47 -892
rect -111 -901 -105 -898
rect -283 -907 -191 -901
rect -283 -941 -271 -907
rect -203 -941 -191 -907
rect -283 -947 -191 -941
rect -125 -907 -105 -901
rect -53 -901 -47 -898
rect 47 -898 111 -892
rect 47 -901 53 -898
rect -53 -907 -33 -901
rect -125 -941 -113 -907
rect -45 -941 -33 -907
rect -125 -947 -105 -941
rect -445 -1029 -399 -1017
rect -269 -998 -205 -947
rect -111 -950 -105 -947
rect -53 -947 -33 -941
rect 33 -907 53 -901
rect 105 -901 111 -898
rect 105 -907 125 -901
rect 33 -941 45 -907
rect 113 -941 125 -907
rect 33 -947 53 -941
rect -53 -950 -47 -947
rect -111 -956 -47 -950
rect 47 -950 53 -947
rect 105 -947 125 -941
rect 191 -907 283 -901
rect 191 -941 203 -907
rect 271 -941 283 -907
rect 191 -947 283 -941
rect 105 -950 111 -947
rect 47 -956 111 -950
rect -269 -1050 -263 -998
rect -211 -1050 -205 -998
rect -269 -1056 -205 -1050
rect 205 -998 269 -947
rect 205 -1050 211 -998
rect 263 -1050 269 -998
rect 399 -1017 405 1017
rect 439 -1017 445 1017
rect 399 -1029 445 -1017
rect 205 -1056 269 -1050
<< via1 >>
rect -263 998 -211 1050
rect 211 998 263 1050
rect -105 941 -53 950
rect -105 907 -53 941
rect -105 898 -53 907
rect 53 941 105 950
rect 53 907 105 941
rect 53 898 105 907
rect -342 567 -333 619
rect -333 567 -299 619
rect -299 567 -290 619
rect -26 300 -17 352
rect -17 300 17 352
rect 17 300 26 352
rect 290 567 299 619
rect 299 567 333 619
rect 333 567 342 619
rect -342 -619 -333 -567
rect -333 -619 -299 -567
rect -299 -619 -290 -567
rect -26 -352 -17 -300
rect -17 -352 17 -300
rect 17 -352 26 -300
rect 290 -619 299 -567
rect 299 -619 333 -567
rect 333 -619 342 -567
rect -105 -907 -53 -898
rect -105 -941 -53 -907
rect -105 -950 -53 -941
rect 53 -907 105 -898
rect 53 -941 105 -907
rect 53 -950 105 -941
rect -263 -1050 -211 -998
rect 211 -1050 263 -998
<< metal2 >>
rect -654 1050 269 1056
rect -654 998 -263 1050
rect -211 998 211 1050
rect 263 998 269 1050
rect -654 992 269 998
rect -654 -892 -590 992
rect -111 950 654 956
rect -111 898 -105 950
rect -53 898 53 950
rect 105 898 654 950
rect -111 892 654 898
rect -554 619 348 625
rect -554 567 -342 619
rect -290 567 290 619
rect 342 567 348 619
rect -554 561 348 567
rect -554 -294 -490 561
rect -32 352 554 358
rect -32 300 -26 352
rect 26 300 554 352
rect -32 294 554 300
rect -554 -300 32 -294
rect -554 -352 -26 -300
rect 26 -352 32 -300
rect -554 -358 32 -352
rect 490 -561 554 294
rect -348 -567 554 -561
rect -348 -619 -342 -567
rect -290 -619 290 -567
rect 342 -619 554 -567
rect -348 -625 554 -619
rect -654 -898 111 -892
rect -654 -950 -105 -898
rect -53 -950 53 -898
rect 105 -950 111 -898
rect -654 -956 111 -950
rect 590 -992 654 892
rect -269 -998 654 -992
rect -269 -1050 -263 -998
rect -211 -1050 211 -998
rect 263 -1050 654 -998
rect -269 -1056 654 -1050
<< labels >>
rlabel metal1 -333 309 -299 343 0 da
port 1 nsew
rlabel metal1 299 -343 333 -309 0 db
port 2 nsew
rlabel metal1 -254 957 -220 991 0 ga
port 3 nsew
rlabel metal1 -254 -991 -220 -957 0 gb
port 4 nsew
rlabel metal1 -17 -17 17 17 0 s
port 5 nsew
rlabel metal1 -439 -17 -405 17 0 nw
port 6 nsew
<< properties >>
string generator gopsat leaf, mag/quad.tcl
<< end >>

magic
tech sky130A
timestamp 1798172059
<< psubdiff >>
rect 0 88 100 100
rect 0 12 12 88
rect 88 12 100 88
rect 0 0 100 12
<< psubdiffcont >>
rect 12 12 88 88
<< locali >>
rect 0 88 100 100
rect 0 12 12 88
rect 88 12 100 88
rect 0 0 100 12
<< viali >>
rect 12 12 88 88
<< metal1 >>
rect 0 88 100 100
rect 0 12 12 88
rect 88 12 100 88
rect 0 0 100 12
<< labels >>
rlabel metal1 0 0 100 100 0 vss
port 1 nsew
<< properties >>
string generator gopsat leaf, mag/guard.tcl
<< end >>

# ------------------------------------------------------------------------------
# equations.test: sizing equations against hand calculations
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set tt    [gopsat::tables::read tt]
set nlvt  sky130_fd_pr__nfet_01v8_lvt
set plvt  sky130_fd_pr__pfet_01v8_lvt
set nvt   sky130_fd_pr__nfet_03v3_nvt

# 1 when value is within a relative tolerance of expected, else both numbers
proc agrees {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return 1
    }
    return "$value, expected $expected"
}

proc table_value {device l quantity args} {
    gopsat::tables::value $::tt $device $l $quantity {*}$args
}

# threshold from the table's body-effect rows
proc hand_vth {device l vsb} {
    set vth0  [table_value $device $l vth0]
    set gamma [table_value $device $l gamma]
    set phi   [table_value $device $l 2phif]
    expr {$vth0 + $gamma * (sqrt($phi + $vsb) - sqrt($phi))}
}

# One call written as a list of words. A word such as $tt names a variable
# of this file.
proc call {words} {
    set values [lmap word $words {
        if {[string index $word 0] eq "\$"} {
            set ::[string range $word 1 end]
        } else {
            set word
        }
    }]
    gopsat::eq::[lindex $values 0] {*}[lrange $values 1 end]
}

proc synthetic {name rows} {
    set folder [scratch]
    set text "# synthetic table for tests/equations.test\n"
    append text "device\tl_um\tquantity\tvgs\tvds\tvsb\tvalue\tunit\n"
    foreach row $rows {
        append text [join $row \t]\n
    }
    gopsat::ngspice::write_file [file join $folder $name.tsv] $text
    gopsat::tables::read $name $folder
}

# Native off current at L = 0.5 and 0.8 um, set per um by first and second at
# VGS = -0.66 V and VDS = 0.05 V. Each is ten times higher at VGS = 0 and three
# times higher at VDS = 1.32 V.
proc leak_table {name first second} {
    set rows {}
    foreach l {0.5 0.8} leak [list $first $second] {
        foreach vgs {-0.66 0.00} gate {1 10} {
            foreach vds {0.05 1.32} drain {1 3} {
                lappend rows [list $::nvt $l ioff $vgs $vds 0 [expr {$leak * $gate * $drain}] A/um]
            }
        }
    }
    synthetic $name $rows
}

# ------------------------------------------------------------------------------
# Settling and feedback
# ------------------------------------------------------------------------------

# ln(1000) = 6.9078
test settle-1 {t_settle of 1 ns to 0.1 %} -body {
    agrees [gopsat::eq::t_settle 1e-9 1e-3] 6.9078e-9 1e-4
} -result 1

# (500 + 1/1m) 0.5p = 0.75 ns
test samp-1 {tau_samp through the OTA input} -body {
    agrees [gopsat::eq::tau_samp 500 1e-3 0.5e-12] 0.75e-9
} -result 1

# (400 + 600) 1p = 1 ns
test samp-2 {tau_samp_bottom through two switches} -body {
    agrees [gopsat::eq::tau_samp_bottom 400 600 1e-12] 1e-9
} -result 1

test samp-3 {an open switch gives an endless settling time} -body {
    gopsat::eq::t_settle [gopsat::eq::tau_samp Inf 1e-3 0.5e-12] 1e-3
} -result Inf

# 1p/(1p + 0.1p + 0.9p)
test beta-1 {beta of a divider with Cin near C2} -body {
    agrees [gopsat::eq::beta 1e-12 0.1e-12 0.9e-12] 0.5
} -result 1

# The long form of the amplification-mode time constant, with C1 added to Cin.
test amp-1 {tau_amp equals the long form} -body {
    lassign {1e-12 0.5e-12 0.25e-12 0.3e-12 1e-3} cl c2 c1 cin gm
    set input [expr {$cin + $c1}]
    set long [expr {($cl * $input + $input * $c2 + $c2 * $cl) / ($gm * $c2)}]
    list [agrees [gopsat::eq::tau_amp $cl $c2 $c1 $cin $gm] $long] [agrees $long 2.65e-9]
} -result {1 1}

# 1/(0.5 x 100)
test gain-1 {gain error at beta = 0.5 and Av = 100} -body {
    agrees [gopsat::eq::gain_error 100 1e-12 0.1e-12 0.9e-12] 0.02
} -result 1

# 0.5 V x 2p/100u = 10 ns, either direction
test slew-1 {slew time of a 0.5 V step} -body {
    list [agrees [gopsat::eq::slew_time 0.5 2e-12 100e-6] 10e-9] \
        [agrees [gopsat::eq::slew_time -0.5 2e-12 100e-6] 10e-9]
} -result {1 1}

# Two phases and two halves: sqrt(4 kT/(Cs OSR)) = 32.18 uV
test ktc-1 {kT/C at the input for Cs = 0.5 pF, 300 K and OSR 32} -body {
    agrees [gopsat::eq::ktc_in 300 0.5e-12 32] 32.179e-6 1e-4
} -result 1

# 1.2 V x 3.57f/(3.57f + 500f) = 8.507 mV
test feed-1 {clock feedthrough of a 10 um switch on 0.5 pF} -body {
    agrees [gopsat::eq::feedthrough 1.2 10 0.357e-15 0.5e-12] 8.5072e-3 1e-4
} -result 1

# ------------------------------------------------------------------------------
# Switches at tt
# ------------------------------------------------------------------------------

test vth-1 {NMOS threshold from the body-effect rows} -body {
    set vth [gopsat::eq::vth $tt $nlvt 0.5 0.6]
    list [agrees $vth [hand_vth $nlvt 0.5 0.6]] \
        [expr {abs($vth - [table_value $nlvt 0.5 vth vsb 0.6]) < 0.01}]
} -result {1 1}

# The PMOS 2phiF sits at its fit bound, and the line still holds within 10 mV.
test vth-2 {PMOS threshold magnitude against its tabulated VTH} -body {
    set vth [gopsat::eq::vth $tt $plvt 0.5 0.6]
    list [agrees $vth [hand_vth $plvt 0.5 0.6]] \
        [expr {abs($vth - [table_value $plvt 0.5 vth vsb 0.6]) < 0.01}]
} -result {1 1}

test ron-1 {NMOS Ron at Vin = 0.3 V} -body {
    set overdrive [expr {1.2 - 0.3 - [hand_vth $nlvt 0.5 0.3]}]
    set hand [expr {1.0 / ([table_value $nlvt 0.5 mucox] * 10 / 0.5 * $overdrive)}]
    agrees [gopsat::eq::ron_n $tt $nlvt 10 0.5 1.2 0.3] $hand
} -result 1

test ron-2 {native Ron at Vin = 0} -body {
    set overdrive [expr {1.2 - [hand_vth $nvt 0.5 0]}]
    set hand [expr {1.0 / ([table_value $nvt 0.5 mucox] * 10 / 0.5 * $overdrive)}]
    agrees [gopsat::eq::ron_n $tt $nvt 10 0.5 1.2 0] $hand
} -result 1

# Body at 1.2 V, source at 0.9 V, so VSB = 0.3 V.
test ron-3 {PMOS Ron at Vin = 0.9 V} -body {
    set overdrive [expr {0.9 - 0 - [hand_vth $plvt 0.5 0.3]}]
    set hand [expr {1.0 / ([table_value $plvt 0.5 mucox] * 20 / 0.5 * $overdrive)}]
    agrees [gopsat::eq::ron_p $tt $plvt 20 0.5 0 0.9 1.2] $hand
} -result 1

# At 1.8 V and Vin = 0.9 V both devices conduct.
test ron-4 {a transmission gate is the parallel of its NMOS and PMOS} -body {
    set n [expr {1.0 / ([table_value $nlvt 0.5 mucox] * 10 / 0.5 * (0.9 - [hand_vth $nlvt 0.5 0.9]))}]
    set p [expr {1.0 / ([table_value $plvt 0.35 mucox] * 20 / 0.35 * (0.9 - [hand_vth $plvt 0.35 0.9]))}]
    agrees [gopsat::eq::ron_tg $tt 10 0.5 20 0.35 1.8 0.9] [expr {$n * $p / ($n + $p)}]
} -result 1

test ron-5 {a transmission gate with one side off is the other side} -body {
    list [agrees [gopsat::eq::ron_tg $tt 10 0.5 20 0.5 1.2 0] [gopsat::eq::ron_n $tt $nlvt 10 0.5 1.2 0]] \
        [agrees [gopsat::eq::ron_tg $tt 10 0.5 20 0.5 1.2 1.2] [gopsat::eq::ron_p $tt $plvt 20 0.5 0 1.2 1.2]]
} -result {1 1}

test ron-off {an off switch has an infinite Ron} -body {
    list [gopsat::eq::ron_n $tt $nlvt 10 0.5 0 0.3] [gopsat::eq::ron_p $tt $plvt 20 0.5 0.9 0.9 1.2] \
        [gopsat::eq::ron_tg $tt 10 0.5 20 0.5 0.5 0.25]
} -result {Inf Inf Inf}

# ------------------------------------------------------------------------------
# Switch conduction model
# ------------------------------------------------------------------------------

set phit [gopsat::eq::thermal_voltage 27]

proc step_parameters {device l vsb} {
    lmap quantity {theta slope_factor vth_shift} {table_value $device $l $quantity vsb $vsb}
}

# EKV overdrive and Ron written out, for the body-effect rows of the tt table
proc hand_overdrive {x n} {
    set scale [expr {2 * $n * $::phit}]
    set e [expr {exp($x / $scale)}]
    expr {$scale * log(1 + $e) * $e / (1 + $e)}
}

proc hand_switch {device w l vgs vsb parameters} {
    lassign $parameters theta n shift
    set veff [hand_overdrive [expr {$vgs - [hand_vth $device $l $vsb] - $shift}] $n]
    expr {(1 + $theta * $veff) * $l / ([table_value $device $l mucox] * $w * $veff)}
}

# One lvt NMOS at L = 0.5 um with VTH0 = 0.5 V, gamma = 0.3 V0.5, 2phiF = 0.7 V,
# muCox = 250 uA/V2 and n = 1.5, with theta given at VSB = 0 and 0.6 V
proc switch_table {name first second} {
    set rows [list \
        [list $::nlvt 0.5 vth0  - 0.05 - 0.5    V] \
        [list $::nlvt 0.5 gamma - 0.05 - 0.3    V0.5] \
        [list $::nlvt 0.5 2phif - 0.05 - 0.7    V] \
        [list $::nlvt 0.5 mucox - 0.05 0 2.5e-4 A/V2]]
    foreach vsb {0 0.6} theta [list $first $second] {
        lappend rows [list $::nlvt 0.5 theta        - 0.05 $vsb $theta 1/V] \
            [list $::nlvt 0.5 slope_factor - 0.05 $vsb 1.5 1] \
            [list $::nlvt 0.5 vth_shift    - 0.05 $vsb 0 V]
    }
    synthetic $name $rows
}

# VSB = 0.3 V lies halfway between the steps at 0.2 and 0.4 V.
test switch-1 {NMOS switch at Vin = 0.3 V, between two VSB steps} -body {
    set parameters [lmap a [step_parameters $nlvt 0.35 0.2] b [step_parameters $nlvt 0.35 0.4] {
        expr {($a + $b) / 2}
    }]
    agrees [gopsat::eq::ron_switch $tt $nlvt 10 0.35 1.2 0.3] [hand_switch $nlvt 10 0.35 0.9 0.3 $parameters]
} -result 1

test switch-2 {PMOS switch at mid-rail, body at 1.2 V} -body {
    agrees [gopsat::eq::ron_switch $tt $plvt 10 0.35 0 0.6 1.2] \
        [hand_switch $plvt 10 0.35 0.6 0.6 [step_parameters $plvt 0.35 0.6]]
} -result 1

test switch-3 {native switch with its body at 0.1 V} -body {
    agrees [gopsat::eq::ron_switch $tt $nvt 10 0.5 1.2 0.5 0.1] \
        [hand_switch $nvt 10 0.5 0.7 0.4 [step_parameters $nvt 0.5 0.4]]
} -result 1

test switch-hold {past the last VSB step its parameters are held} -body {
    agrees [gopsat::eq::ron_switch $tt $nlvt 10 0.35 1.8 1.3] \
        [hand_switch $nlvt 10 0.35 0.5 1.3 [step_parameters $nlvt 0.35 1.2]]
} -result 1

test switch-tg {ron_switch_tg is the parallel of its NMOS and PMOS} -body {
    set n [hand_switch $nlvt 10 0.35 0.6 0.6 [step_parameters $nlvt 0.35 0.6]]
    set p [hand_switch $plvt 20 0.5 0.6 0.6 [step_parameters $plvt 0.5 0.6]]
    agrees [gopsat::eq::ron_switch_tg $tt 10 0.35 20 0.5 1.2 0.6] [expr {$n * $p / ($n + $p)}]
} -result 1

# 0.7 V of overdrive at theta = 0 gives the square law within 0.02 %, 286 Ohm.
test switch-strong {strong inversion at theta = 0 is the square law of ron_n} -body {
    set table [switch_table strong 0 0]
    set square [gopsat::eq::ron_n $table $nlvt 10 0.5 1.2 0]
    list [agrees [gopsat::eq::ron_switch $table $nlvt 10 0.5 1.2 0] $square 2e-4] \
        [agrees $square [expr {0.5 / (2.5e-4 * 10 * 0.7)}]]
} -result {1 1}

test switch-theta {theta raises Ron by 1 + theta Veff} -body {
    set ratio [expr {[gopsat::eq::ron_switch [switch_table degraded 0.5 0.5] $nlvt 10 0.5 1.2 0]
        / [gopsat::eq::ron_switch [switch_table strong 0 0] $nlvt 10 0.5 1.2 0]}]
    agrees $ratio [expr {1 + 0.5 * [hand_overdrive 0.7 1.5]}]
} -result 1

# VSB = 0.15 V is a quarter of the way from the step at 0 to the one at 0.6 V.
foreach {name first second theta} {
    rising   0.1  0.4  0.175
    falling  0.4  0.1  0.325
} {
    test switch-$name "theta between VSB steps, $name with VSB" -body {
        set vth [expr {0.5 + 0.3 * (sqrt(0.85) - sqrt(0.7))}]
        set veff [hand_overdrive [expr {1.05 - $vth}] 1.5]
        agrees [gopsat::eq::ron_switch [switch_table $name $first $second] $nlvt 10 0.5 1.2 0.15] \
            [expr {(1 + $theta * $veff) * 0.5 / (2.5e-4 * 10 * $veff)}]
    } -result 1
}

# Gate steps of 10 mV, from off to the full swing
test switch-monotonic {Ron falls at every step of the gate drive} -body {
    set rising {}
    foreach {device l vin vbody low high sign} [list \
        $nlvt 0.35 0.6 0    0    1.8  1 \
        $plvt 0.35 0.6 1.2  1.2  -0.6 -1 \
        $nvt  0.5  0.3 0    -1.0 1.8  1] {
        set previous Inf
        set count [expr {round(abs($high - $low) / 0.01)}]
        for {set i 0} {$i <= $count} {incr i} {
            set vg [expr {$low + $sign * $i * 0.01}]
            set ron [gopsat::eq::ron_switch $tt $device 10 $l $vg $vin $vbody]
            if {!($ron < $previous)} {
                lappend rising "$device at vg = $vg V: $ron after $previous Ohm"
            }
            set previous $ron
        }
    }
    set rising
} -result {}

# The gate 100 V past off holds the exponent at its floor.
test switch-weak {a switch far below threshold has a large finite Ron} -body {
    set near [gopsat::eq::ron_switch $tt $nlvt 10 0.35 0 0.6]
    set far [gopsat::eq::ron_switch $tt $nlvt 10 0.35 -100 0.6]
    set off [gopsat::eq::ron_switch $tt $plvt 10 0.35 1.2 0.6 1.2]
    set beyond [gopsat::eq::ron_switch $tt $plvt 10 0.35 100 0.6 1.2]
    set gate [gopsat::eq::ron_switch_tg $tt 10 0.35 10 0.35 0.2 0.1]
    list [expr {$near > 1e9 && $near < Inf}] [expr {$far > $near && $far < Inf}] \
        [expr {$off > 1e8 && $beyond > $off && $beyond < Inf}] [expr {$gate > 0 && $gate < Inf}]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Charge injection at tt
# ------------------------------------------------------------------------------

# Half the channel of a 10/0.5 NMOS at Vin = 0.3 V onto 0.5 pF, about -11.8 mV
test inject-1 {NMOS injection step} -body {
    set overdrive [expr {1.2 - 0.3 - [hand_vth $nlvt 0.5 0.3]}]
    set hand [expr {-0.5 * 10 * 0.5 * [table_value $nlvt - cox] * $overdrive / 0.5e-12}]
    list [agrees [gopsat::eq::injection $tt $nlvt 10 0.5 1.2 0.3 0.5e-12 0.5] $hand] \
        [expr {$hand < -10e-3 && $hand > -14e-3}]
} -result {1 1}

test inject-2 {PMOS injection is positive} -body {
    set overdrive [expr {0.9 - [hand_vth $plvt 0.5 0.3]}]
    set hand [expr {0.5 * 20 * 0.5 * [table_value $plvt - cox] * $overdrive / 0.5e-12}]
    agrees [gopsat::eq::injection $tt $plvt 20 0.5 0 0.9 0.5e-12 0.5 1.2] $hand
} -result 1

test inject-whole {a share of 1 puts the whole channel on the capacitor} -body {
    agrees [gopsat::eq::injection $tt $nlvt 10 0.5 1.2 0.3 0.5e-12 1] \
        [expr {2 * [gopsat::eq::injection $tt $nlvt 10 0.5 1.2 0.3 0.5e-12 0.5]}]
} -result 1

test inject-off {an off switch injects nothing} -body {
    gopsat::eq::injection $tt $nlvt 10 0.5 0 0.3 0.5e-12 0.5
} -result 0.0

# ------------------------------------------------------------------------------
# Off current
# ------------------------------------------------------------------------------

test leak-1 {native off current is W times the worst L of the table} -body {
    set worst 0.0
    foreach l {0.5 0.6 0.8} {
        set worst [expr {max($worst, [table_value $nvt $l ioff vgs -0.66 vds 1.32])}]
    }
    agrees [gopsat::eq::off_leak $tt $nvt 10 -0.66 1.32] [expr {10 * $worst}]
} -result 1

# Midway in VGS and in VDS. The current is interpolated log-linearly in VGS,
# sqrt(10) times the row at -0.66 V, and linearly in VDS, (1 + 3)/2 times the
# row at 50 mV, so 2 sqrt(10) times the larger leak per um, 2 pA, times
# W = 6 um.
foreach {name first second} {
    first-leaks-more   2e-12 1e-12
    second-leaks-more  1e-12 2e-12
} {
    test leak-$name "the L that leaks more is taken ($name)" -body {
        agrees [gopsat::eq::off_leak [leak_table $name $first $second] $nvt 6 -0.33 0.685] \
            [expr {6 * 2e-12 * 2 * sqrt(10)}]
    } -result 1
}

test leak-low {under the lowest VDS the lowest row bounds the current} -body {
    agrees [gopsat::eq::off_leak [leak_table low 2e-12 1e-12] $nvt 6 0 0.01] 1.2e-10
} -result 1

test leak-edge {a VDS 10 mV past the table top is refused} -body {
    gopsat::eq::off_leak [leak_table edge 2e-12 1e-12] $nvt 6 0 1.33
} -returnCodes error -result {off_leak: vds = 1.33 V is above the off-current table of sky130_fd_pr__nfet_03v3_nvt (up to 1.32 V)}

test leak-top {a VDS at the table top is read from its row} -body {
    agrees [gopsat::eq::off_leak [leak_table top 2e-12 1e-12] $nvt 6 0 1.32] 3.6e-10
} -result 1

test leak-high {a VDS past the table is refused} -body {
    gopsat::eq::off_leak [leak_table high 2e-12 1e-12] $nvt 6 0 1.5
} -returnCodes error -result {off_leak: vds = 1.5 V is above the off-current table of sky130_fd_pr__nfet_03v3_nvt (up to 1.32 V)}

# ------------------------------------------------------------------------------
# Off current with body bias
# ------------------------------------------------------------------------------

# native off current per um at one L from the tt rows, ioff at VSB = 0 and
# ioff_body above it
proc leak_row {l vgs vds vsb} {
    if {$vsb == 0} {
        return [table_value $::nvt $l ioff vgs $vgs vds $vds]
    }
    table_value $::nvt $l ioff_body vgs $vgs vds $vds vsb $vsb
}

# log interpolation between two VSB levels, at the L that leaks most, for a
# 10 um device
proc hand_body_leak {vgs vds vsb low high} {
    set worst 0.0
    foreach l {0.5 0.6 0.8} {
        set first [leak_row $l $vgs $vds $low]
        set second [leak_row $l $vgs $vds $high]
        set leak [expr {$first * pow($second / $first, ($vsb - $low) / ($high - $low))}]
        set worst [expr {max($worst, $leak)}]
    }
    expr {10 * $worst}
}

# leak_table with ioff_body rows, a quarter of the ioff rows at VSB = 0.33 V
# and a sixteenth at 0.66 V
proc body_table {name first second} {
    set rows {}
    foreach l {0.5 0.8} leak [list $first $second] {
        foreach vgs {-0.66 0.00} gate {1 10} {
            foreach vds {0.05 1.32} drain {1 3} {
                foreach vsb {0 0.33 0.66} body {1 4 16} {
                    set quantity [expr {$vsb == 0 ? "ioff" : "ioff_body"}]
                    lappend rows [list $::nvt $l $quantity $vgs $vds $vsb [expr {$leak * $gate * $drain / $body}] A/um]
                }
            }
        }
    }
    synthetic $name $rows
}

test leak-body-zero {VSB = 0 gives exactly the value without body bias} -body {
    set plain [gopsat::eq::off_leak $tt $nvt 10 -0.66 1.32]
    list [expr {[gopsat::eq::off_leak $tt $nvt 10 -0.66 1.32 0] == $plain}] \
        [agrees $plain [hand_body_leak -0.66 1.32 0 0 0.33]]
} -result {1 1}

# 10 mV inside each end of both intervals, and one point well inside each.
# The current falls with VSB here, so each lies strictly between its levels.
foreach {name vsb low high} {
    first-low    0.01  0     0.33
    first-mid    0.2   0     0.33
    first-high   0.32  0     0.33
    second-low   0.34  0.33  0.66
    second-mid   0.5   0.33  0.66
    second-high  0.65  0.33  0.66
} {
    test leak-body-$name "VSB = $vsb V is interpolated in log between $low and $high V" -body {
        set leak [gopsat::eq::off_leak $tt $nvt 10 -0.66 1.32 $vsb]
        set below [gopsat::eq::off_leak $tt $nvt 10 -0.66 1.32 $low]
        set above [gopsat::eq::off_leak $tt $nvt 10 -0.66 1.32 $high]
        list [agrees $leak [hand_body_leak -0.66 1.32 $vsb $low $high]] [expr {$leak < $below && $leak > $above}]
    } -result {1 1}
}

test leak-body-top {past the top VSB level its rows are used} -body {
    set top [gopsat::eq::off_leak $tt $nvt 10 -0.66 1.32 0.66]
    list [agrees $top [hand_body_leak -0.66 1.32 0.66 0.33 0.66]] \
        [expr {[gopsat::eq::off_leak $tt $nvt 10 -0.66 1.32 0.67] == $top}] \
        [expr {[gopsat::eq::off_leak $tt $nvt 10 -0.66 1.32 1.2] == $top}]
} -result {1 1 1}

# Midway in VGS and VDS as in the leak cases above, so 2 sqrt(10) times the
# row, and halfway in log between the VSB levels, so a half of it at 0.165 V
# and an eighth at 0.495 V.
foreach {name first second} {
    first-leaks-more   2e-12 1e-12
    second-leaks-more  1e-12 2e-12
} {
    test leak-body-$name "the L that leaks more is taken under body bias ($name)" -body {
        set table [body_table $name $first $second]
        list [agrees [gopsat::eq::off_leak $table $nvt 6 -0.33 0.685 0.165] [expr {6 * 2e-12 * 2 * sqrt(10) / 2}]] \
            [agrees [gopsat::eq::off_leak $table $nvt 6 -0.33 0.685 0.495] [expr {6 * 2e-12 * 2 * sqrt(10) / 8}]]
    } -result {1 1}
}

# A table written before the body-biased sweeps still serves VSB = 0.
test leak-body-rows {a table without ioff_body rows is named} -body {
    set table [leak_table old 2e-12 1e-12]
    list [agrees [gopsat::eq::off_leak $table $nvt 6 0 1.32 0] 3.6e-10] \
        [catch {gopsat::eq::off_leak $table $nvt 6 0 1.32 0.33} message] $message
} -match glob -result {1 1 {off_leak: */old.tsv: no ioff_body for sky130_fd_pr__nfet_03v3_nvt at L = 0.5}}

# ------------------------------------------------------------------------------
# Refused arguments
# ------------------------------------------------------------------------------

test settle-zero {a zero tau is refused} -body {
    gopsat::eq::t_settle 0 1e-3
} -returnCodes error -result {t_settle: tau = '0' must be positive (Inf for a path that never settles)}

test settle-negative {a negative tau is refused} -body {
    gopsat::eq::t_settle -1e-9 1e-3
} -returnCodes error -result {t_settle: tau = '-1e-9' must be positive (Inf for a path that never settles)}

# The body is run with ln(eps) in place of ln(1/eps), which gives a negative
# time for every valid eps.
test settle-inverted {a negative settling time raises} -setup {
    set body [info body gopsat::eq::t_settle]
    set inverted [string map {{log(1.0 / $eps)} {log($eps)}} $body]
} -body {
    proc gopsat::eq::t_settle {tau eps} $inverted
    list [expr {$inverted ne $body}] [catch {gopsat::eq::t_settle 1e-9 1e-3} message] $message
} -cleanup {
    proc gopsat::eq::t_settle {tau eps} $body
} -match glob -result {1 1 {t_settle: settling time -6.9* s (tau = 1e-9 s, eps = 1e-3) is not positive}}

foreach {name eps} {zero 0 one 1 above 1.5 negative -0.1 text high} {
    test settle-eps-$name "eps = $eps is refused" -body {
        gopsat::eq::t_settle 1e-9 $eps
    } -returnCodes error -result "t_settle: eps = '$eps' must be between 0 and 1, both excluded"
}

foreach {name call message} {
    beta-c2      {beta 0 0.1e-12 0.9e-12}                         {beta: c2 = '0' must be a positive finite number}
    beta-cin     {beta 1e-12 0.1e-12 -0.9e-12}                    {beta: cin = '-0.9e-12' must be a positive finite number}
    amp-cl       {tau_amp 0 0.5e-12 0.25e-12 0.3e-12 1e-3}        {tau_amp: cl = '0' must be a positive finite number}
    amp-c1       {tau_amp 1e-12 0.5e-12 -0.25e-12 0.3e-12 1e-3}   {tau_amp: c1 = '-0.25e-12' must be a positive finite number}
    gain-av      {gain_error 0 1e-12 0.1e-12 0.9e-12}             {gain_error: av = '0' must be a positive finite number}
    samp-cs      {tau_samp 500 1e-3 0}                            {tau_samp: cs = '0' must be a positive finite number}
    samp-ron     {tau_samp -500 1e-3 0.5e-12}                     {tau_samp: ron = '-500' must be zero or positive (Inf for an open switch)}
    bottom-cs    {tau_samp_bottom 400 600 -1e-12}                 {tau_samp_bottom: cs = '-1e-12' must be a positive finite number}
    slew-i       {slew_time 0.5 2e-12 0}                          {slew_time: i = '0' must be a positive finite number}
    feed-c       {feedthrough 1.2 10 0.357e-15 0}                 {feedthrough: c = '0' must be a positive finite number}
    ktc-cs       {ktc_in 300 0 32}                                {ktc_in: cs = '0' must be a positive finite number}
    ktc-nan      {ktc_in NaN 0.5e-12 32}                          {ktc_in: temperature = 'NaN' must be a positive finite number}
    ktc-osr      {ktc_in 300 0.5e-12 -32}                         {ktc_in: osr = '-32' must be a positive finite number}
} {
    test refuse-$name "[lindex $call 0] refuses a bad argument" -body {
        call $call
    } -returnCodes error -result $message
}

foreach {name call pattern} {
    vth-device     {vth $tt nokit 0.5 0}                         {vth: */tables/tt.tsv: no vth0 for nokit at L = 0.5}
    vth-forward    {vth $tt $nlvt 0.5 -1.0}                      {vth: vsb = -1.0 V forward-biases sky130_fd_pr__nfet_01v8_lvt past 2phiF = * V}
    ron-device     {ron_n $tt nokit 10 0.5 1.2 0.3}              {ron_n: */tables/tt.tsv: no vth0 for nokit at L = 0.5}
    ron-length     {ron_n $tt $nlvt 10 0.45 1.2 0.3}             {ron_n: */tables/tt.tsv: no vth0 for sky130_fd_pr__nfet_01v8_lvt at L = 0.45}
    ron-width      {ron_n $tt $nlvt abc 0.5 1.2 0.3}             {ron_n: w = 'abc' must be a positive finite number}
    ron-pmos       {ron_n $tt $plvt 10 0.5 1.2 0.3}              {ron_n: sky130_fd_pr__pfet_01v8_lvt is a PMOS (ron_p takes it)}
    ronp-nmos      {ron_p $tt $nlvt 20 0.5 0 0.9 1.2}            {ron_p: sky130_fd_pr__nfet_01v8_lvt is an NMOS (ron_n takes it)}
    ronp-vbody     {ron_p $tt $plvt 20 0.5 0 0.9 Inf}            {ron_p: vbody = 'Inf' must be a finite number}
    tg-length      {ron_tg $tt 10 0.45 20 0.5 1.2 0.3}           {ron_tg: ron_n: */tables/tt.tsv: no vth0 for sky130_fd_pr__nfet_01v8_lvt at L = 0.45}
    tg-vdd         {ron_tg $tt 10 0.5 20 0.5 0 0.3}              {ron_tg: vdd = '0' must be a positive finite number}
    inject-device  {injection $tt nokit 10 0.5 1.2 0.3 0.5e-12 0.5}         {injection: */tables/tt.tsv: no cox for nokit at L = -}
    inject-c       {injection $tt $nlvt 10 0.5 1.2 0.3 0 0.5}               {injection: c = '0' must be a positive finite number}
    inject-share   {injection $tt $nlvt 10 0.5 1.2 0.3 0.5e-12 1.5}         {injection: share = '1.5' must be from 0 to 1}
    inject-edge    {injection $tt $nlvt 10 0.5 1.2 0.3 0.5e-12 1.01}        {injection: share = '1.01' must be from 0 to 1}
    inject-below   {injection $tt $nlvt 10 0.5 1.2 0.3 0.5e-12 -0.01}       {injection: share = '-0.01' must be from 0 to 1}
    inject-vbody   {injection $tt $plvt 20 0.5 0 0.9 0.5e-12 0.5}           {injection: sky130_fd_pr__pfet_01v8_lvt is a PMOS, so vbody must be given}
    leak-device    {off_leak $tt nokit 10 -0.66 1.32}            {off_leak: */tables/tt.tsv: no ioff for nokit at any L}
    leak-vgs       {off_leak $tt $nvt 10 0.2 1.32}               {off_leak: */tables/tt.tsv: vgs = 0.2 V is outside the ioff table *}
    leak-vds       {off_leak $tt $nvt 10 -0.66 -0.1}             {off_leak: vds = '-0.1' must be zero or a positive finite number}
    leak-finger    {off_leak $tt $nvt 5 -0.66 1.32}              {off_leak: w = 5 um is not a whole number of 2 um fingers}
    leak-narrow    {off_leak $tt $nvt 1 -0.66 1.32}              {off_leak: w = 1 um is not a whole number of 2 um fingers}
    leak-vsb       {off_leak $tt $nvt 10 -0.66 1.32 -0.1}        {off_leak: vsb = '-0.1' must be zero or a positive finite number}
    leak-vsb-edge  {off_leak $tt $nvt 10 -0.66 1.32 -0.001}      {off_leak: vsb = '-0.001' must be zero or a positive finite number}
    leak-vsb-text  {off_leak $tt $nvt 10 -0.66 1.32 high}        {off_leak: vsb = 'high' must be zero or a positive finite number}
    leak-vsb-inf   {off_leak $tt $nvt 10 -0.66 1.32 Inf}         {off_leak: vsb = 'Inf' must be zero or a positive finite number}
    switch-pmos    {ron_switch $tt $plvt 10 0.35 0 0.6}          {ron_switch: sky130_fd_pr__pfet_01v8_lvt is a PMOS, so vbody must be given}
    switch-width   {ron_switch $tt $nlvt 0 0.35 1.2 0.3}         {ron_switch: w = '0' must be a positive finite number}
    switch-length  {ron_switch $tt $nlvt 10 abc 1.2 0.3}         {ron_switch: l = 'abc' must be a positive finite number}
    switch-gate    {ron_switch $tt $nlvt 10 0.35 NaN 0.3}        {ron_switch: vg = 'NaN' must be a finite number}
    switch-input   {ron_switch $tt $nlvt 10 0.35 1.2 Inf}        {ron_switch: vin = 'Inf' must be a finite number}
    switch-body    {ron_switch $tt $plvt 10 0.35 0 0.6 high}     {ron_switch: vbody = 'high' must be a finite number}
    switch-device  {ron_switch $tt nokit 10 0.5 1.2 0.3}         {ron_switch: */tables/tt.tsv: no vth0 for nokit at L = 0.5}
    switch-bin     {ron_switch $tt $nlvt 10 0.45 1.2 0.3}        {ron_switch: */tables/tt.tsv: no vth0 for sky130_fd_pr__nfet_01v8_lvt at L = 0.45}
    switch-forward {ron_switch $tt $nlvt 10 0.35 1.2 -1.0}       {ron_switch: vsb = -1.0 V forward-biases sky130_fd_pr__nfet_01v8_lvt past 2phiF = * V}
    switchtg-wn    {ron_switch_tg $tt 0 0.35 10 0.35 1.2 0.6}    {ron_switch_tg: wn = '0' must be a positive finite number}
    switchtg-vdd   {ron_switch_tg $tt 10 0.35 10 0.35 -1.2 0.6}  {ron_switch_tg: vdd = '-1.2' must be a positive finite number}
    switchtg-vin   {ron_switch_tg $tt 10 0.35 10 0.35 1.2 mid}   {ron_switch_tg: vin = 'mid' must be a finite number}
    switchtg-lp    {ron_switch_tg $tt 10 0.35 10 0.45 1.2 0.6}   {ron_switch_tg: ron_switch: */tables/tt.tsv: no vth0 for sky130_fd_pr__pfet_01v8_lvt at L = 0.45}
} {
    test refuse-$name "[lindex $call 0] refuses $name" -body {
        call $call
    } -returnCodes error -match glob -result $pattern
}

# A table written before the conduction fit has the body-effect rows only.
test refuse-switch-rows {a table without the conduction rows is named} -body {
    set rows [list \
        [list $nlvt 0.5 vth0  - 0.05 - 0.5    V] \
        [list $nlvt 0.5 gamma - 0.05 - 0.3    V0.5] \
        [list $nlvt 0.5 2phif - 0.05 - 0.7    V] \
        [list $nlvt 0.5 mucox - 0.05 0 2.5e-4 A/V2]]
    gopsat::eq::ron_switch [synthetic old $rows] $nlvt 10 0.5 1.2 0.3
} -returnCodes error -match glob -result {ron_switch: */old.tsv: no theta for sky130_fd_pr__nfet_01v8_lvt at L = 0.5}

# ------------------------------------------------------------------------------
# Amplifier noise
# ------------------------------------------------------------------------------

# C2 = 1.1 pF, C1 = 0.55 pF, Cin = 0.2 pF, CL = 0.3 pF, gm = 1.5 mS:
# beta = 1.1/1.85 = 0.5946, tau_amp = (0.3 + 0.4054 x 1.1) pF/(0.5946 x
# 1.5 mS) = 0.8364 ns. With r = 1 kOhm, r C1 C1/(C1 + Cin) = 0.4033 ns, so
# tau_noise = 1.2397 ns, and 1e-16 V2/Hz gives 1e-16/(4 x 1.2397 ns) x
# (0.75/0.55)^2 = 3.750e-8 V2.
test amp-noise-hand {amp_noise agrees with the hand calculation} -body {
    list [format %.4e [gopsat::eq::tau_noise 0.3e-12 1.1e-12 0.55e-12 0.2e-12 1.5e-3 1000]] \
        [format %.4e [gopsat::eq::amp_noise 1e-16 0.3e-12 1.1e-12 0.55e-12 0.2e-12 1.5e-3 1000]]
} -result {1.2397e-09 3.7499e-08}

test amp-noise-no-switch {with no switch resistance the noise time constant is tau_amp} -body {
    expr {[gopsat::eq::tau_noise 0.3e-12 1.1e-12 0.55e-12 0.2e-12 1.5e-3 0]
        == [gopsat::eq::tau_amp 0.3e-12 1.1e-12 0.55e-12 0.2e-12 1.5e-3]}
} -result 1

test amp-noise-density {a density of zero is refused} -body {
    gopsat::eq::amp_noise 0 0.3e-12 1.1e-12 0.55e-12 0.2e-12 1.5e-3 1000
} -returnCodes error -result {amp_noise: density = '0' must be a positive finite number}

test amp-noise-resistance {a negative switch resistance is refused} -body {
    gopsat::eq::tau_noise 0.3e-12 1.1e-12 0.55e-12 0.2e-12 1.5e-3 -1
} -returnCodes error -result {tau_noise: r = '-1' must be zero or positive (Inf for an open switch)}

# ------------------------------------------------------------------------------
# Junctions
# ------------------------------------------------------------------------------

# Area and perimeter rows at 0, 0.6 and 1.32 V, with a row left out by name
# (cj_area@0.6) or the whole quantity (cj_perim)
proc junction_table {name {without ""}} {
    set rows {}
    foreach {vr area perimeter} {0 1.2e-15 4e-17 0.6 0.9e-15 3e-17 1.32 0.8e-15 2.5e-17} {
        foreach quantity {cj_area cj_perim} value [list $area $perimeter] unit {F/um2 F/um} {
            if {$without in [list $quantity $quantity@$vr]} {
                continue
            }
            lappend rows [list $::nlvt - $quantity - $vr 0 $value $unit]
        }
    }
    synthetic $name $rows
}

# W = 2 um: ad = 0.58 um2 and pd - W = 2.58 um. At 0.6 V, 0.58 x 0.9 fF +
# 2.58 x 0.03 fF = 0.5994 fF, and at 0 V 0.6960 + 0.1032 = 0.7992 fF.
test cj-hand {the junction of a 2 um finger agrees with the hand calculation} -body {
    set table [junction_table hand]
    list [agrees [gopsat::eq::junction $table $nlvt 2 0.6] 5.994e-16] \
        [agrees [gopsat::eq::junction $table $nlvt 2 0] 7.992e-16]
} -result {1 1}

# W = 0.5 um: ad = 0.145 um2 and pd - W = 1.08 um, so 0.174 + 0.0432 fF at 0 V.
test cj-width {the junction of a 0.5 um finger agrees with the hand calculation} -body {
    agrees [gopsat::eq::junction [junction_table width] $nlvt 0.5 0] 2.172e-16
} -result 1

# Halfway from 0 to 0.6 V, and a quarter of the way from 0.6 to 1.32 V,
# where 0.58 x 0.8 fF + 2.58 x 0.025 fF = 0.5285 fF at the top.
test cj-between {a reverse bias between rows is interpolated linearly} -body {
    set table [junction_table between]
    list [agrees [gopsat::eq::junction $table $nlvt 2 0.3] 6.993e-16] \
        [agrees [gopsat::eq::junction $table $nlvt 2 0.78] [expr {5.994e-16 + 0.25 * (5.285e-16 - 5.994e-16)}]]
} -result {1 1}

test cj-top {the highest tabulated bias is taken} -body {
    agrees [gopsat::eq::junction [junction_table top] $nlvt 2 1.32] 5.285e-16
} -result 1

test cj-past-top {a reverse bias just past the table is refused with the file} -body {
    gopsat::eq::junction [junction_table past] $nlvt 2 1.321
} -returnCodes error -match glob -result {junction: *past.tsv: vr = 1.321 V is outside the junction rows of sky130_fd_pr__nfet_01v8_lvt (0.0 to 1.32 V)}

test cj-forward {a forward bias is refused} -body {
    gopsat::eq::junction [junction_table forward] $nlvt 2 -0.001
} -returnCodes error -result {junction: vr = '-0.001' must be zero or a positive finite number}

test cj-no-perimeter {a table without the perimeter rows is named} -body {
    gopsat::eq::junction [junction_table no_perimeter cj_perim] $nlvt 2 0.6
} -returnCodes error -match glob -result {junction: *no_perimeter.tsv: no cj_perim for sky130_fd_pr__nfet_01v8_lvt at L = -}

# The perimeter row at 0.6 V alone would otherwise be interpolated from its
# neighbours without a word.
test cj-missing-row {an area row missing at one bias is named with the file} -body {
    gopsat::eq::junction [junction_table missing_row cj_area@0.6] $nlvt 2 0.3
} -returnCodes error -match glob -result {junction: *missing_row.tsv: cj_area of sky130_fd_pr__nfet_01v8_lvt is tabulated at 0.0, 1.32 V and cj_perim at 0.0, 0.6, 1.32 V}

test cj-device {a device without junction rows is named} -body {
    gopsat::eq::junction $tt $nvt 2 0.6
} -returnCodes error -match glob -result {junction: *tt.tsv: no cj_area for sky130_fd_pr__nfet_03v3_nvt at L = -}

test cj-width-zero {a finger of no width is refused} -body {
    gopsat::eq::junction $tt $nlvt 0 0.6
} -returnCodes error -result {junction: w = '0' must be a positive finite number}

cleanupTests
file delete -force $tmp

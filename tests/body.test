# ------------------------------------------------------------------------------
# body.test: gate voltage under body bias from the device tables
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set tt    [gopsat::tables::read tt]
set nlvt  sky130_fd_pr__nfet_01v8_lvt
set plvt  sky130_fd_pr__pfet_01v8_lvt

# 1 when value is within a relative tolerance of expected, else both numbers
proc agrees {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return 1
    }
    return "$value, expected $expected"
}

proc synthetic {name rows} {
    set folder [scratch]
    set text "# synthetic table for tests/body.test\n"
    append text "device\tl_um\tquantity\tvgs\tvds\tvsb\tvalue\tunit\n"
    foreach row $rows {
        append text [join $row \t]\n
    }
    gopsat::ngspice::write_file [file join $folder $name.tsv] $text
    gopsat::tables::read $name $folder
}

# One NMOS at L = 0.5 um whose current rises a decade every 100 mV from
# 0.1 uA/um at VGS = 0.4 V, and whose VTH is 0.5, 0.6 and 0.68 V at VSB = 0,
# 0.5 and 1 V. order reverses the rows when it is "falling".
proc decade_table {name {order rising} {vth yes}} {
    set rows {}
    foreach vgs {0.4 0.5 0.6} current {1e-7 1e-6 1e-5} {
        lappend rows [list $::nlvt 0.5 id_w $vgs 0.6 0 $current A/um]
    }
    if {$vth eq "yes"} {
        foreach vsb {0 0.5 1.0} value {0.5 0.6 0.68} {
            lappend rows [list $::nlvt 0.5 vth - 0.05 $vsb $value V]
        }
    }
    if {$order eq "falling"} {
        set rows [lreverse $rows]
    }
    synthetic $name $rows
}

# ------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------

# 3.162 uA/um is half a decade above the VGS = 0.5 V row, so 0.55 V at VSB = 0,
# and VSB = 0.25 V is halfway to the 0.5 V row, so VTH rises 50 mV.
foreach order {rising falling} {
    test body-decade-$order "a synthetic table gives the hand figure ($order rows)" -body {
        set table [decade_table decade_$order $order]
        list [agrees [gopsat::eq::vgs_body $table $nlvt 0.5 [expr {pow(10, -5.5)}] 0] 0.55] \
            [agrees [gopsat::eq::vgs_body $table $nlvt 0.5 [expr {pow(10, -5.5)}] 0.25] 0.60] \
            [agrees [gopsat::eq::vgs_body $table $nlvt 0.5 [expr {pow(10, -5.5)}] 0.75] 0.69]
    } -result {1 1 1}
}

# tt, NMOS, L = 0.5 um, 0.75 uA/um: between 0.373 uA/um at 0.50 V and
# 1.050 uA/um at 0.55 V, so 0.50 + 0.05 ln(0.75/0.372994)/ln(1.0501/0.372994)
# = 0.533742 V at VSB = 0. VTH is 0.535137 V at VSB = 0 and 0.567590 V at
# 0.2 V, so 0.566195 V at VSB = 0.2 V.
test body-hand-nmos {NMOS cascode finger at VSB = 0.2 V against the tt rows} -body {
    set fraction [expr {log(0.75e-6 / 3.72994e-7) / log(1.0501e-6 / 3.72994e-7)}]
    set plain [expr {0.50 + 0.05 * $fraction}]
    list [agrees [gopsat::eq::vgs_body $tt $nlvt 0.5 0.75e-6 0.2] [expr {$plain + 0.56759 - 0.535137}]] \
        [format %.6f [gopsat::eq::vgs_body $tt $nlvt 0.5 0.75e-6 0.2]]
} -result {1 0.566195}

# tt, PMOS, L = 2 um, 0.2 uA/um: between 0.111 uA/um at 0.50 V and 0.206 uA/um
# at 0.55 V, so 0.547573 V at VSB = 0. VTH is 0.666808 V at VSB = 0 and
# 0.682573 V at 0.2 V, so 0.563338 V at VSB = 0.2 V.
test body-hand-pmos {PMOS cascode finger at VSB = 0.2 V against the tt rows} -body {
    set fraction [expr {log(2e-7 / 1.11058e-7) / log(2.06092e-7 / 1.11058e-7)}]
    set plain [expr {0.50 + 0.05 * $fraction}]
    list [agrees [gopsat::eq::vgs_body $tt $plvt 2 2e-7 0.2] [expr {$plain + 0.682573 - 0.666808}]] \
        [format %.6f [gopsat::eq::vgs_body $tt $plvt 2 2e-7 0.2]]
} -result {1 0.563338}

# ------------------------------------------------------------------------------
# Zero body bias
# ------------------------------------------------------------------------------

foreach {name device l density} {
    nmos-cascode  sky130_fd_pr__nfet_01v8_lvt  0.5  7.5e-7
    nmos-diode    sky130_fd_pr__nfet_01v8_lvt  1    1e-5
    pmos-cascode  sky130_fd_pr__pfet_01v8_lvt  2    2e-7
} {
    test body-zero-$name "VSB = 0 gives the sizing's own VGS ($name)" -body {
        set vgs [gopsat::eq::vgs_body $tt $device $l $density 0]
        list [expr {$vgs == [gopsat::size::vgs_for [dict create table $tt] $device $l id_w $density]}] \
            [agrees [gopsat::tables::value $tt $device $l id_w vgs $vgs] $density]
    } -result {1 1}
}

# ------------------------------------------------------------------------------
# Body bias between the rows
# ------------------------------------------------------------------------------

proc vth_row {device l vsb} {
    gopsat::tables::value $::tt $device $l vth vsb $vsb
}

# 10 mV inside each end of the interval from 0.2 to 0.4 V, and its middle
foreach {name vsb} {low 0.21 middle 0.3 high 0.39} {
    test body-between-$name "VSB = $vsb V is linear between the rows at 0.2 and 0.4 V" -body {
        set plain [gopsat::eq::vgs_body $tt $nlvt 0.5 7.5e-7 0]
        set first [vth_row $nlvt 0.5 0.2]
        set second [vth_row $nlvt 0.5 0.4]
        set rise [expr {$first + ($second - $first) * ($vsb - 0.2) / 0.2 - [vth_row $nlvt 0.5 0]}]
        set vgs [gopsat::eq::vgs_body $tt $nlvt 0.5 7.5e-7 $vsb]
        list [agrees $vgs [expr {$plain + $rise}]] \
            [expr {$vgs > [gopsat::eq::vgs_body $tt $nlvt 0.5 7.5e-7 0.2]
                && $vgs < [gopsat::eq::vgs_body $tt $nlvt 0.5 7.5e-7 0.4]}]
    } -result {1 1}
}

test body-top {VSB at the top row is read from it} -body {
    agrees [gopsat::eq::vgs_body $tt $nlvt 0.5 7.5e-7 1.2] \
        [expr {[gopsat::eq::vgs_body $tt $nlvt 0.5 7.5e-7 0] + [vth_row $nlvt 0.5 1.2] - [vth_row $nlvt 0.5 0]}]
} -result 1

# ------------------------------------------------------------------------------
# Density at a gate voltage
# ------------------------------------------------------------------------------

test body-inverse {density_body undoes vgs_body between the rows} -body {
    set vgs [gopsat::eq::vgs_body $tt $nlvt 0.5 7.5e-7 0.3]
    list [agrees [gopsat::eq::density_body $tt $nlvt 0.5 $vgs 0.3] 7.5e-7] \
        [agrees [gopsat::eq::density_body $tt $nlvt 0.5 0.55 0] [gopsat::tables::value $tt $nlvt 0.5 id_w vgs 0.55]]
} -result {1 1}

# Half a decade above the 0.5 V row once the 50 mV rise at VSB = 0.25 V is
# taken off
test body-inverse-decade {density_body on the synthetic table} -body {
    agrees [gopsat::eq::density_body [decade_table inverse] $nlvt 0.5 0.60 0.25] [expr {pow(10, -5.5)}]
} -result 1

# ------------------------------------------------------------------------------
# Table edges
# ------------------------------------------------------------------------------

# The NMOS rows at L = 0.5 um run from 10.8095 pA/um at 0.10 V to
# 116.688 uA/um at 1.30 V.
test body-edge-top {the top id_w row gives its own VGS} -body {
    agrees [gopsat::eq::vgs_body $tt $nlvt 0.5 1.16688e-4 0] 1.30
} -result 1

test body-edge-bottom {the bottom id_w row gives its own VGS} -body {
    agrees [gopsat::eq::vgs_body $tt $nlvt 0.5 1.08095e-11 0] 0.10
} -result 1

foreach {name density} {above 1.17855e-4 below 1.07e-11 far 1e-3} {
    test body-outside-$name "a density $name the id_w rows is refused, naming the table" -body {
        gopsat::eq::vgs_body $tt $nlvt 0.5 $density 0.2
    } -returnCodes error -match glob \
        -result "vgs_body: */tables/tt.tsv: density = $density A/um is outside the id_w table of sky130_fd_pr__nfet_01v8_lvt at L = 0.5 (1.081e-11 to 0.0001167 A/um between VGS = 0.1 and 1.3 V)"
}

test body-vsb-past {a VSB 10 mV past the vth rows is refused} -body {
    gopsat::eq::vgs_body $tt $nlvt 0.5 7.5e-7 1.21
} -returnCodes error -match glob \
    -result {vgs_body: */tables/tt.tsv: vsb = 1.21 V is outside the vth table of sky130_fd_pr__nfet_01v8_lvt at L = 0.5 (0 to 1.2 V)}

test body-inverse-outside {a VGS that leaves the id_w rows is refused, naming the table} -body {
    gopsat::eq::density_body $tt $nlvt 0.5 1.35 0.2
} -returnCodes error -match glob \
    -result {density_body: */tables/tt.tsv: vgs = 1.35 V at vsb = 0.2 V is 1.318 V at VSB = 0, outside the id_w table of sky130_fd_pr__nfet_01v8_lvt at L = 0.5 (0.1 to 1.3 V)}

# ------------------------------------------------------------------------------
# Missing rows
# ------------------------------------------------------------------------------

test body-no-vth {a table without vth rows is named} -body {
    gopsat::eq::vgs_body [decade_table novth rising no] $nlvt 0.5 1e-6 0.2
} -returnCodes error -match glob -result {vgs_body: */novth.tsv: no vth for sky130_fd_pr__nfet_01v8_lvt at L = 0.5}

test body-no-vth-inverse {density_body names a table without vth rows} -body {
    gopsat::eq::density_body [decade_table novth_inverse rising no] $nlvt 0.5 0.5 0.2
} -returnCodes error -match glob -result {density_body: */novth_inverse.tsv: no vth for sky130_fd_pr__nfet_01v8_lvt at L = 0.5}

# Without its VSB = 0 row the rise has no reference.
test body-no-zero {vth rows that start above VSB = 0 are refused} -body {
    set rows [list \
        [list $nlvt 0.5 id_w 0.4 0.6 0 1e-7 A/um] \
        [list $nlvt 0.5 id_w 0.6 0.6 0 1e-5 A/um] \
        [list $nlvt 0.5 vth - 0.05 0.5 0.6 V] \
        [list $nlvt 0.5 vth - 0.05 1.0 0.68 V]]
    gopsat::eq::vgs_body [synthetic nozero $rows] $nlvt 0.5 1e-6 0.6
} -returnCodes error -match glob \
    -result {vgs_body: */nozero.tsv: the vth rows of sky130_fd_pr__nfet_01v8_lvt at L = 0.5 start at VSB = 0.5 V, not 0}

test body-no-length {a length without rows is named} -body {
    gopsat::eq::vgs_body $tt $nlvt 0.45 7.5e-7 0.2
} -returnCodes error -match glob -result {vgs_body: */tables/tt.tsv: no id_w for sky130_fd_pr__nfet_01v8_lvt at L = 0.45}

# ------------------------------------------------------------------------------
# Refused arguments
# ------------------------------------------------------------------------------

foreach {name call message} {
    density-zero   {vgs_body 0.5 0 0.2}        {vgs_body: density = '0' must be a positive finite number}
    density-sign   {vgs_body 0.5 -7.5e-7 0.2}  {vgs_body: density = '-7.5e-7' must be a positive finite number}
    length         {vgs_body abc 7.5e-7 0.2}   {vgs_body: l = 'abc' must be a positive finite number}
    vsb-negative   {vgs_body 0.5 7.5e-7 -0.01} {vgs_body: vsb = '-0.01' must be zero or a positive finite number}
    vsb-text       {vgs_body 0.5 7.5e-7 high}  {vgs_body: vsb = 'high' must be zero or a positive finite number}
    inverse-vgs    {density_body 0.5 NaN 0.2}  {density_body: vgs = 'NaN' must be a finite number}
    inverse-vsb    {density_body 0.5 0.6 -0.2} {density_body: vsb = '-0.2' must be zero or a positive finite number}
} {
    test body-refuse-$name "[lindex $call 0] refuses $name" -body {
        gopsat::eq::[lindex $call 0] $tt $nlvt {*}[lrange $call 1 end]
    } -returnCodes error -result $message
}

cleanupTests
file delete -force $tmp

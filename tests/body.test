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
# 0.1 uA/um at VGS = 0.4 V. The source at 0.2 and 0.4 V above the body moves
# the curve up by 40 and 70 mV. order reverses the rows when it is "falling",
# and levels lists the VSB levels given by id_w_body rows.
proc decade_rows {{levels {0.2 0.4}}} {
    set rows {}
    foreach vgs {0.4 0.5 0.6 0.7} {
        lappend rows [list $::nlvt 0.5 id_w $vgs 0.6 0 [expr {pow(10, 10 * $vgs - 11)}] A/um]
    }
    foreach vsb $levels {
        set shift [dict get {0.2 0.04 0.4 0.07} $vsb]
        foreach vgs {0.4 0.5 0.6 0.7} {
            lappend rows [list $::nlvt 0.5 id_w_body $vgs 0.6 $vsb \
                [format %.6g [expr {pow(10, 10 * ($vgs - $shift) - 11)}]] A/um]
        }
    }
    return $rows
}

proc decade_table {name {order rising}} {
    set rows [decade_rows]
    if {$order eq "falling"} {
        set rows [lreverse $rows]
    }
    synthetic $name $rows
}

# VGS of a tt row level for a density, read by hand between the two rows
# that bracket it
proc by_hand {vgs below above density} {
    expr {$vgs + 0.05 * log($density / $below) / log($above / $below)}
}

# ------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------

# 3.162 uA/um is half a decade above the VGS = 0.5 V row, so 0.55 V at VSB = 0,
# 0.59 V at 0.2 V and 0.62 V at 0.4 V. VSB = 0.1 V lies halfway between the
# first two levels and VSB = 0.3 V halfway between the last two.
foreach order {rising falling} {
    test body-decade-$order "a synthetic table gives the hand figure ($order rows)" -body {
        set table [decade_table decade_$order $order]
        set density [expr {pow(10, -5.5)}]
        lmap {vsb expected} {0 0.55 0.1 0.57 0.2 0.59 0.3 0.605 0.4 0.62} {
            agrees [gopsat::eq::vgs_body $table $nlvt 0.5 $density $vsb] $expected 1e-6
        }
    } -result {1 1 1 1 1}
}

# tt, NMOS, L = 0.5 um, 0.75 uA/um at VSB = 0.2 V: between 0.532487 uA/um at
# 0.55 V and 1.44774 uA/um at 0.60 V of the id_w_body rows, so 0.567122 V.
# VSB = 0 gives 0.533742 V from the id_w rows.
test body-hand-nmos {NMOS cascode finger at VSB = 0.2 V against the tt rows} -body {
    list [agrees [gopsat::eq::vgs_body $tt $nlvt 0.5 0.75e-6 0.2] [by_hand 0.55 5.32487e-7 1.44774e-6 0.75e-6]] \
        [format %.6f [gopsat::eq::vgs_body $tt $nlvt 0.5 0.75e-6 0.2]] \
        [format %.6f [gopsat::eq::vgs_body $tt $nlvt 0.5 0.75e-6 0]]
} -result {1 0.567122 0.533742}

# tt, PMOS, L = 2 um, 0.2 uA/um at VSB = 0.2 V: between 0.112699 uA/um at
# 0.55 V and 0.213342 uA/um at 0.60 V, so 0.594940 V. The id_w rows give
# 0.547573 V at VSB = 0, so the body effect is 47.4 mV, where the vth rows
# give 15.8 mV.
test body-hand-pmos {PMOS cascode finger at VSB = 0.2 V against the tt rows} -body {
    list [agrees [gopsat::eq::vgs_body $tt $plvt 2 2e-7 0.2] [by_hand 0.55 1.12699e-7 2.13342e-7 2e-7]] \
        [format %.6f [gopsat::eq::vgs_body $tt $plvt 2 2e-7 0.2]] \
        [format %.6f [gopsat::eq::vgs_body $tt $plvt 2 2e-7 0]]
} -result {1 0.594940 0.547573}

# ------------------------------------------------------------------------------
# Zero body bias
# ------------------------------------------------------------------------------

foreach {name device l density} {
    nmos-cascode  sky130_fd_pr__nfet_01v8_lvt  0.5   7.5e-7
    nmos-diode    sky130_fd_pr__nfet_01v8_lvt  1     1e-5
    pmos-cascode  sky130_fd_pr__pfet_01v8_lvt  2     2e-7
    nmos-short    sky130_fd_pr__nfet_01v8_lvt  0.35  1e-6
} {
    test body-zero-$name "VSB = 0 gives the sizing's own VGS ($name)" -body {
        set vgs [gopsat::eq::vgs_body $tt $device $l $density 0]
        list [expr {$vgs == [gopsat::size::vgs_for [dict create table $tt] $device $l id_w $density]}] \
            [agrees [gopsat::tables::value $tt $device $l id_w vgs $vgs] $density]
    } -result {1 1}
}

# VSB = 0 reads the id_w rows alone, so a table without id_w_body rows serves.
test body-zero-alone {VSB = 0 needs no id_w_body rows} -body {
    set table [synthetic zero_alone [decade_rows {}]]
    agrees [gopsat::eq::vgs_body $table $nlvt 0.5 [expr {pow(10, -5.5)}] 0] 0.55 1e-6
} -result 1

# ------------------------------------------------------------------------------
# Body bias between the rows
# ------------------------------------------------------------------------------

# 10 mV inside each end of the interval from 0.2 to 0.3 V, and its middle
foreach {name vsb} {low 0.21 middle 0.25 high 0.29} {
    test body-between-$name "VSB = $vsb V is linear between the levels at 0.2 and 0.3 V" -body {
        set first [gopsat::eq::vgs_body $tt $plvt 2 2e-7 0.2]
        set second [gopsat::eq::vgs_body $tt $plvt 2 2e-7 0.3]
        set vgs [gopsat::eq::vgs_body $tt $plvt 2 2e-7 $vsb]
        list [agrees $vgs [expr {$first + ($second - $first) * ($vsb - 0.2) / 0.1}]] \
            [expr {$vgs > $first && $vgs < $second}]
    } -result {1 1}
}

# Under the first level the id_w rows are the lower end.
test body-between-first {VSB = 0.05 V is halfway between the id_w rows and the 0.1 V level} -body {
    set first [gopsat::eq::vgs_body $tt $nlvt 0.5 7.5e-7 0]
    set second [gopsat::eq::vgs_body $tt $nlvt 0.5 7.5e-7 0.1]
    agrees [gopsat::eq::vgs_body $tt $nlvt 0.5 7.5e-7 0.05] [expr {($first + $second) / 2}]
} -result 1

# tt, PMOS, L = 2 um, 0.2 uA/um at VSB = 0.4 V: between 0.1225 uA/um at 0.60 V
# and 0.233411 uA/um at 0.65 V
test body-top {VSB at the top level is read from its rows} -body {
    agrees [gopsat::eq::vgs_body $tt $plvt 2 2e-7 0.4] [by_hand 0.60 1.225e-7 2.33411e-7 2e-7]
} -result 1

# ------------------------------------------------------------------------------
# Density at a gate voltage
# ------------------------------------------------------------------------------

foreach {name device l density vsb} {
    nmos-between  sky130_fd_pr__nfet_01v8_lvt  0.5  7.5e-7  0.25
    pmos-between  sky130_fd_pr__pfet_01v8_lvt  2    2e-7    0.33
    nmos-level    sky130_fd_pr__nfet_01v8_lvt  1    1e-5    0.2
    pmos-zero     sky130_fd_pr__pfet_01v8_lvt  0.5  3e-6    0
} {
    test body-inverse-$name "density_body undoes vgs_body ($name)" -body {
        set vgs [gopsat::eq::vgs_body $tt $device $l $density $vsb]
        agrees [gopsat::eq::density_body $tt $device $l $vgs $vsb] $density
    } -result 1
}

test body-inverse-rows {density_body on a tabulated VGS gives its row} -body {
    list [agrees [gopsat::eq::density_body $tt $nlvt 0.5 0.55 0] [gopsat::tables::value $tt $nlvt 0.5 id_w vgs 0.55]] \
        [agrees [gopsat::eq::density_body $tt $nlvt 0.5 0.55 0.2] 5.32487e-7]
} -result {1 1}

# 3.162 uA/um is at 0.57 V for VSB = 0.1 V and at 0.605 V for 0.3 V, each
# halfway between the levels either side.
test body-inverse-decade {density_body on the synthetic table} -body {
    set table [decade_table inverse]
    list [agrees [gopsat::eq::density_body $table $nlvt 0.5 0.57 0.1] [expr {pow(10, -5.5)}] 1e-6] \
        [agrees [gopsat::eq::density_body $table $nlvt 0.5 0.605 0.3] [expr {pow(10, -5.5)}] 1e-6]
} -result {1 1}

# ------------------------------------------------------------------------------
# Table edges
# ------------------------------------------------------------------------------

# The NMOS rows at L = 0.5 um run from 10.8095 pA/um at 0.10 V to
# 116.688 uA/um at 1.30 V at VSB = 0, and from 1.00017 pA/um to
# 102.783 uA/um at VSB = 0.4 V.
test body-edge-top {the top id_w row gives its own VGS} -body {
    agrees [gopsat::eq::vgs_body $tt $nlvt 0.5 1.16688e-4 0] 1.30
} -result 1

test body-edge-bottom {the bottom id_w row gives its own VGS} -body {
    agrees [gopsat::eq::vgs_body $tt $nlvt 0.5 1.08095e-11 0] 0.10
} -result 1

test body-edge-level {the ends of the id_w_body rows at 0.4 V give their own VGS} -body {
    list [agrees [gopsat::eq::vgs_body $tt $nlvt 0.5 1.02783e-4 0.4] 1.30] \
        [agrees [gopsat::eq::vgs_body $tt $nlvt 0.5 1.00017e-12 0.4] 0.10]
} -result {1 1}

foreach {name density} {above 1.03e-4 below 9.9e-13 far 1e-3} {
    test body-outside-$name "a density $name the id_w_body rows is refused, naming the table" -body {
        gopsat::eq::vgs_body $tt $nlvt 0.5 $density 0.4
    } -returnCodes error -match glob \
        -result "vgs_body: */tables/tt.tsv: density = $density A/um is outside the id_w_body table of sky130_fd_pr__nfet_01v8_lvt at L = 0.5 at VSB = 0.4 V (1e-12 to 0.0001028 A/um between VGS = 0.1 and 1.3 V)"
}

test body-outside-zero {a density past the id_w rows is refused at VSB = 0} -body {
    gopsat::eq::vgs_body $tt $nlvt 0.5 1.17855e-4 0
} -returnCodes error -match glob \
    -result {vgs_body: */tables/tt.tsv: density = 1.17855e-4 A/um is outside the id_w table of sky130_fd_pr__nfet_01v8_lvt at L = 0.5 (1.081e-11 to 0.0001167 A/um between VGS = 0.1 and 1.3 V)}

# The top id_w row lies inside the id_w rows but above every id_w_body row,
# so a VSB between the two levels is refused by the upper one.
test body-outside-upper {a density inside one level and past the other is refused} -body {
    gopsat::eq::vgs_body $tt $nlvt 0.5 1.16688e-4 0.05
} -returnCodes error -match glob \
    -result {vgs_body: */tables/tt.tsv: density = 1.16688e-4 A/um is outside the id_w_body table of sky130_fd_pr__nfet_01v8_lvt at L = 0.5 at VSB = 0.1 V (5.679e-12 to 0.0001129 A/um between VGS = 0.1 and 1.3 V)}

test body-vsb-past {a VSB 10 mV past the top level is refused} -body {
    gopsat::eq::vgs_body $tt $nlvt 0.5 7.5e-7 0.41
} -returnCodes error -match glob \
    -result {vgs_body: */tables/tt.tsv: vsb = 0.41 V is outside the id_w_body table of sky130_fd_pr__nfet_01v8_lvt at L = 0.5 (0 to 0.4 V)}

test body-vsb-past-inverse {density_body refuses a VSB past the top level} -body {
    gopsat::eq::density_body $tt $plvt 2 0.6 0.41
} -returnCodes error -match glob \
    -result {density_body: */tables/tt.tsv: vsb = 0.41 V is outside the id_w_body table of sky130_fd_pr__pfet_01v8_lvt at L = 2 (0 to 0.4 V)}

# Both ends lie inside the levels at 0.2 and 0.3 V, at the density that both
# hold, so they are 10 and 7 mV inside the rows' 0.1 and 1.3 V.
foreach {name vgs pattern} {
    above  1.35  {density_body: */tables/tt.tsv: vgs = 1.35 V at vsb = 0.25 V is outside the rows of sky130_fd_pr__nfet_01v8_lvt at L = 0.5, which give 0.11 to 1.293 V there}
    below  0.09  {density_body: */tables/tt.tsv: vgs = 0.09 V at vsb = 0.25 V is outside the rows of sky130_fd_pr__nfet_01v8_lvt at L = 0.5, which give 0.11 to 1.293 V there}
} {
    test body-inverse-outside-$name "a VGS $name the rows is refused, naming the table" -body {
        gopsat::eq::density_body $tt $nlvt 0.5 $vgs 0.25
    } -returnCodes error -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Missing rows
# ------------------------------------------------------------------------------

test body-no-rows {a table without id_w_body rows is named} -body {
    gopsat::eq::vgs_body [synthetic nobody [decade_rows {}]] $nlvt 0.5 1e-6 0.2
} -returnCodes error -match glob -result {vgs_body: */nobody.tsv: no id_w_body for sky130_fd_pr__nfet_01v8_lvt at L = 0.5}

test body-no-rows-inverse {density_body names a table without id_w_body rows} -body {
    gopsat::eq::density_body [synthetic nobody_inverse [decade_rows {}]] $nlvt 0.5 0.5 0.2
} -returnCodes error -match glob -result {density_body: */nobody_inverse.tsv: no id_w_body for sky130_fd_pr__nfet_01v8_lvt at L = 0.5}

test body-no-id-w {a table without id_w rows is named} -body {
    set rows [lmap row [decade_rows] {if {[lindex $row 2] eq "id_w"} continue; set row}]
    gopsat::eq::vgs_body [synthetic noplain $rows] $nlvt 0.5 1e-6 0.2
} -returnCodes error -match glob -result {vgs_body: */noplain.tsv: no id_w for sky130_fd_pr__nfet_01v8_lvt at L = 0.5}

# A lost middle row would widen the step across it without a word.
test body-lost-row {a level without one of the id_w VGS points is refused} -body {
    set rows [lmap row [decade_rows] {
        if {[lindex $row 2] eq "id_w_body" && [lindex $row 3] == 0.5 && [lindex $row 5] == 0.4} continue
        set row
    }]
    gopsat::eq::vgs_body [synthetic lost $rows] $nlvt 0.5 1e-6 0.3
} -returnCodes error -match glob \
    -result {vgs_body: */lost.tsv: the id_w_body rows of sky130_fd_pr__nfet_01v8_lvt at L = 0.5 at VSB = 0.4 V hold VGS = 0.4, 0.6, 0.7 V, not the 4 points of the id_w rows}

test body-two-drains {id_w_body rows at two VDS are refused} -body {
    set rows [decade_rows]
    lappend rows [list $nlvt 0.5 id_w_body 0.5 0.3 0.2 1e-7 A/um]
    gopsat::eq::vgs_body [synthetic drains $rows] $nlvt 0.5 1e-6 0.2
} -returnCodes error -match glob \
    -result {vgs_body: */drains.tsv: the id_w_body rows of sky130_fd_pr__nfet_01v8_lvt at L = 0.5 are not at one VDS (0.3, 0.6 V)}

test body-one-row {id_w rows of a single VGS are refused} -body {
    set rows [list [list $nlvt 0.5 id_w 0.5 0.6 0 1e-6 A/um]]
    gopsat::eq::vgs_body [synthetic single $rows] $nlvt 0.5 1e-6 0
} -returnCodes error -match glob \
    -result {vgs_body: */single.tsv: the id_w rows of sky130_fd_pr__nfet_01v8_lvt at L = 0.5 at VSB = 0 V hold fewer than two VGS points}

test body-no-length {a length without rows is named} -body {
    gopsat::eq::vgs_body $tt $nlvt 0.45 7.5e-7 0.2
} -returnCodes error -match glob -result {vgs_body: */tables/tt.tsv: no id_w_body for sky130_fd_pr__nfet_01v8_lvt at L = 0.45}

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

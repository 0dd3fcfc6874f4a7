# ------------------------------------------------------------------------------
# tables.test: device table reader and lookup
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set cases [file join $gopsat::root tests cases tables]
set nlvt  sky130_fd_pr__nfet_01v8_lvt
set nvt   sky130_fd_pr__nfet_03v3_nvt

# 1 when value is within a relative tolerance of expected, else both numbers
proc agrees {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return 1
    }
    return "$value, expected $expected"
}

# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

test lookup-1 {a value without bias} -body {
    gopsat::tables::value [gopsat::tables::read good $cases] $nlvt 0.50 vth0
} -result 0.535

test lookup-2 {VGS is interpolated linearly} -body {
    gopsat::tables::value [gopsat::tables::read good $cases] $nlvt 0.5 gm_id vgs 0.575
} -result 17.0

test lookup-3 {a tabulated VGS returns its row} -body {
    gopsat::tables::value [gopsat::tables::read good $cases] $nlvt 0.5 gm_id vgs 0.6
} -result 16.0

test lookup-4 {VDS selects a row} -body {
    gopsat::tables::value [gopsat::tables::read good $cases] $nlvt 0.5 ioff vgs 0 vds 1.32
} -result 8e-13

test lookup-5 {VSB selects a row} -body {
    gopsat::tables::value [gopsat::tables::read good $cases] $nlvt 0.5 vth vsb 0.4
} -result 0.597

test lookup-6 {a capacitor has no L} -body {
    gopsat::tables::value [gopsat::tables::read good $cases] sky130_fd_pr__cap_mim_m3_1 - c_area
} -result 2e-15

foreach {name arguments pattern} {
    vgs-range   {0.5 gm_id vgs 0.7}          {*good.tsv: vgs = 0.7 V is outside the gm_id table * (0.5 to 0.6 V)}
    vgs-needed  {0.5 gm_id}                  {*good.tsv: gm_id of * at L = 0.5 needs vgs}
    vds-needed  {0.5 ioff vgs 0}             {*good.tsv: ioff of * at L = 0.5 needs vds (one of 0.05, 1.32)}
    vds-absent  {0.5 ioff vgs 0 vds 0.6}     {*good.tsv: ioff of * at L = 0.5 is not tabulated at vds = 0.6 V*}
    vgs-unused  {0.5 vth0 vgs 0.6}           {*good.tsv: vth0 of * at L = 0.5 does not depend on vgs}
    length      {0.6 vth0}                   {*good.tsv: no vth0 for * at L = 0.6}
    bias-name   {0.5 gm_id vbs 0}            {*good.tsv: unknown bias vbs (takes vgs, vds, vsb)}
    bias-value  {0.5 gm_id vgs high}         {*good.tsv: bias vgs = 'high' is not a number}
} {
    test lookup-$name "lookup refuses $arguments" -body {
        gopsat::tables::value [gopsat::tables::read good $cases] $nlvt {*}$arguments
    } -returnCodes error -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Currents in log
# ------------------------------------------------------------------------------

# ID/W rises two decades over 0.1 V, so the midpoint is one decade up and a
# quarter of the way is half a decade up. A straight line gives 5.05e-8 at
# the midpoint.
test log-1 {ID/W is interpolated in log} -body {
    set table [gopsat::tables::read weak $cases]
    list [agrees [gopsat::tables::value $table $nlvt 0.5 id_w vgs 0.25] 1e-8] \
        [agrees [gopsat::tables::value $table $nlvt 0.5 id_w vgs 0.225] [expr {1e-9 * sqrt(10)}]] \
        [agrees [gopsat::tables::value $table $nlvt 0.5 id_w vgs 0.3] 1e-7]
} -result {1 1 1}

test log-2 {Ioff is interpolated in log} -body {
    agrees [gopsat::tables::value [gopsat::tables::read weak $cases] $nlvt 0.5 ioff vgs -0.165 vds 1.32] 1e-11
} -result 1

# On the same grid, log interpolation would give 23.66 for gm/ID and 2e9 for fT.
test log-3 {gm/ID and fT stay linear} -body {
    set table [gopsat::tables::read weak $cases]
    list [agrees [gopsat::tables::value $table $nlvt 0.5 gm_id vgs 0.25] 24.0] \
        [agrees [gopsat::tables::value $table $nlvt 0.5 ft vgs 0.25] 2.5e9]
} -result {1 1}

foreach {name arguments pattern} {
    upper  {1 id_w vgs 0.25}           {*weak.tsv: id_w of * at L = 1 is 0.0 at vgs = 0.3 V, so vgs = 0.25 V cannot be interpolated in log}
    lower  {1 ioff vgs -0.1 vds 1.32}  {*weak.tsv: ioff of * at L = 1 is -1e-12 at vgs = -0.33 V, so vgs = -0.1 V cannot be interpolated in log}
} {
    test log-$name "a current that is not positive is refused ($name neighbour)" -body {
        gopsat::tables::value [gopsat::tables::read weak $cases] $nlvt {*}$arguments
    } -returnCodes error -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Drain and body levels
# ------------------------------------------------------------------------------

# Each level of VSB has its own two decades over 0.33 V of VGS, so the
# midpoint is one decade up. A straight line gives 5.05e-12 at 0.33 V.
test biased-log {ioff_body is interpolated in log at each VSB} -body {
    set table [gopsat::tables::read biased $cases]
    list [agrees [gopsat::tables::value $table $nlvt 0.5 ioff_body vgs -0.165 vds 1.32 vsb 0.33] 1e-12] \
        [agrees [gopsat::tables::value $table $nlvt 0.5 ioff_body vgs -0.165 vds 1.32 vsb 0.66] 1e-13]
} -result {1 1}

test biased-gds {gm/gds is read at its own VDS} -body {
    set table [gopsat::tables::read biased $cases]
    list [agrees [gopsat::tables::value $table $nlvt 0.5 gm_gds vgs 0.55 vds 0.15] 3.0] \
        [agrees [gopsat::tables::value $table $nlvt 0.5 gm_gds vgs 0.55 vds 0.6] 50.0]
} -result {1 1}

foreach {name arguments pattern} {
    vds-needed  {gm_gds vgs 0.55}                         {*biased.tsv: gm_gds of * at L = 0.5 needs vds (one of 0.15, 0.6)}
    vsb-needed  {ioff_body vgs 0 vds 1.32}                {*biased.tsv: ioff_body of * at L = 0.5 needs vsb (one of 0.33, 0.66)}
    vsb-absent  {ioff_body vgs 0 vds 1.32 vsb 0.5}        {*biased.tsv: ioff_body of * at L = 0.5 is not tabulated at vsb = 0.5 V (only at 0.33, 0.66)}
    vsb-zero    {ioff_body vgs 0 vds 1.32 vsb 0}          {*biased.tsv: ioff_body of * at L = 0.5 is not tabulated at vsb = 0 V (only at 0.33, 0.66)}
} {
    test biased-$name "lookup refuses $arguments" -body {
        gopsat::tables::value [gopsat::tables::read biased $cases] $nlvt 0.5 {*}$arguments
    } -returnCodes error -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Weak inversion against ngspice
# ------------------------------------------------------------------------------

# The native device at L = 0.5 um, between the VGS points of the tt table. The
# deck uses the W, temperature and gmin of the extraction.
proc weak_inversion {} {
    if {![info exists ::weak_values]} {
        set w $gopsat::devices::sweep_w
        set folder [scratch]
        set deck "* native device between table points\n"
        append deck ".lib \"[gopsat::ngspice::library]\" tt\n.temp 27\n.option gmin=1e-15\n"
        foreach {index vgs vds} {1 -0.32 0.6 2 -0.5 1.32 3 -0.77 0.05} {
            append deck "x$index d$index g$index 0 0 $::nvt w=$w l=0.5\n"
            append deck "vd$index d$index 0 $vds\nvg$index g$index 0 $vgs\n"
        }
        append deck ".control\nop\n"
        append deck "let id_w = -i(vd1) / $w\nlet ioff = -i(vd2) / $w\nlet floor = -i(vd3) / $w\n"
        append deck "print id_w ioff floor\n"
        append deck "echo GOPSAT DONE\n.endc\n.end\n"
        set log [gopsat::ngspice::run $folder weak $deck]
        set ::weak_values [gopsat::ngspice::read_values $log [file join $folder weak.log]]
    }
    return $::weak_values
}

# A straight line between -0.35 and -0.30 V reads 6.23e-8 A/um, 16 % above
# the simulated 5.38e-8 A/um.
test weak-1 {ID/W at VGS = -0.32 V against ngspice} -body {
    agrees [gopsat::tables::value [gopsat::tables::read tt] $nvt 0.5 id_w vgs -0.32 vds 0.6] \
        [dict get [weak_inversion] id_w] 0.05
} -result 1

# A straight line between -0.55 and -0.44 V reads 3.34e-9 A/um, 2.2 times
# the simulated 1.51e-9 A/um. Between the 0.33 V steps the tables had before,
# it read 5.03e-8 A/um, 33 times high.
test weak-2 {Ioff at VGS = -0.5 V and VDS = 1.32 V against ngspice} -body {
    agrees [gopsat::tables::value [gopsat::tables::read tt] $nvt 0.5 ioff vgs -0.5 vds 1.32] \
        [dict get [weak_inversion] ioff] 0.1
} -result 1

# A tabulated point near the floor. With ngspice's default abstol of 1e-12 A
# the extraction's DC sweep stopped short of it and read 2.30e-14 A/um,
# against 8.76e-14 A/um from a single operating point.
test weak-3 {Ioff at VGS = -0.77 V and VDS = 50 mV against ngspice} -body {
    agrees [gopsat::tables::value [gopsat::tables::read tt] $nvt 0.5 ioff vgs -0.77 vds 0.05] \
        [dict get [weak_inversion] floor] 0.1
} -result 1

test lengths-1 {the lengths of a quantity, sorted} -body {
    gopsat::tables::lengths [gopsat::tables::read tt] sky130_fd_pr__nfet_03v3_nvt ioff
} -result {0.5 0.6 0.8}

test lengths-2 {a device without the quantity is named} -body {
    gopsat::tables::lengths [gopsat::tables::read good $cases] nokit ioff
} -returnCodes error -match glob -result {*good.tsv: no ioff for nokit at any L}

test levels-1 {the tabulated levels of one bias} -body {
    set table [gopsat::tables::read good $cases]
    list [gopsat::tables::levels $table $nlvt 0.5 ioff vds] [gopsat::tables::levels $table $nlvt 0.5 vth vsb] \
        [gopsat::tables::levels $table $nlvt 0.5 vth0 vgs]
} -result {{0.05 1.32} {0.0 0.4} {}}

test levels-2 {an unknown bias is named} -body {
    gopsat::tables::levels [gopsat::tables::read good $cases] $nlvt 0.5 ioff vbs
} -returnCodes error -match glob -result {*good.tsv: unknown bias vbs (takes vgs, vds, vsb)}

# Cox is fitted across L, so it has no L of its own.
test cox-corners {Cox per device in every corner} -body {
    set outside {}
    foreach corner $gopsat::extract::corners {
        set table [gopsat::tables::read $corner]
        foreach {device low high} {
            sky130_fd_pr__nfet_01v8_lvt  6e-15    9e-15
            sky130_fd_pr__pfet_01v8_lvt  6e-15    9e-15
            sky130_fd_pr__nfet_03v3_nvt  2.3e-15  3.4e-15
        } {
            set cox [gopsat::tables::value $table $device - cox]
            if {!($cox > $low && $cox < $high) || [gopsat::tables::unit $table $device - cox] ne "F/um2"} {
                lappend outside "$corner $device $cox"
            }
        }
    }
    set outside
} -result {}

# ------------------------------------------------------------------------------
# Refused tables
# ------------------------------------------------------------------------------

foreach {name pattern} {
    nokit        {*nokit.tsv: no table for corner nokit (gopsat extract --corner nokit writes it)}
    garbled      {*garbled.tsv:3: expected 8 tab-separated fields, found 7}
    no_column    {*no_column.tsv:2: header must be device, l_um, quantity, vgs, vds, vsb, value, unit (tab separated)}
    nan          {*nan.tsv:5: value is 'nan', not a number}
    bad_bias     {*bad_bias.tsv:3: vds is '0.o5', neither a number nor -}
    twice        {*twice.tsv:5: * gm_id at L = 0.5 is listed twice at the same bias}
    header_only  {*header_only.tsv: no data rows}
    no_header    {*no_header.tsv:2: header must be *}
} {
    test read-$name "refuses $name" -body {
        gopsat::tables::read $name $cases
    } -returnCodes error -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Committed tables
# ------------------------------------------------------------------------------

test committed-1 {every corner has a table that names its model file and corner} -body {
    set found {}
    foreach corner $gopsat::extract::corners {
        set path [gopsat::tables::path $corner]
        set first [lindex [split [gopsat::ngspice::read_file $path] \n] 0]
        gopsat::tables::read $corner
        lappend found [string equal $first "# generated by gopsat extract from\
            sky130A/libs.tech/combined/sky130.lib.spice, corner $corner"]
    }
    set found
} -result {1 1 1 1 1}

test committed-2 {every corner holds the same rows} -body {
    set reference [lsort [dict keys [dict get [gopsat::tables::read tt] rows]]]
    set differ {}
    foreach corner $gopsat::extract::corners {
        if {[lsort [dict keys [dict get [gopsat::tables::read $corner] rows]]] ne $reference} {
            lappend differ $corner
        }
    }
    list [llength $reference] $differ
} -result {221 {}}

test committed-3 {every device and L of the sweep is tabulated} -body {
    set table [gopsat::tables::read tt]
    set missing {}
    dict for {device lengths} $gopsat::devices::sweep_l {
        foreach l $lengths {
            foreach quantity {vth0 gamma 2phif mucox} {
                if {[catch {gopsat::tables::value $table $device $l $quantity}]} {
                    lappend missing "$device $l $quantity"
                }
            }
            foreach quantity {gm_id id_w gm_gds ft} {
                if {[catch {gopsat::tables::value $table $device $l $quantity vgs 0.8 vds 0.6}]} {
                    lappend missing "$device $l $quantity"
                }
            }
            if {[catch {gopsat::tables::value $table $device $l ioff vgs 0 vds 1.32}]} {
                lappend missing "$device $l ioff"
            }
        }
        if {[catch {gopsat::tables::value $table $device - cox}]} {
            lappend missing "$device cox"
        }
    }
    set missing
} -result {}

# theta at or above 0, n at or above 1 and a VTH shift under 0.2 V, at every
# VSB step of the triode sweeps
test committed-switch {the conduction rows of every device, L and VSB step in every corner} -body {
    set missing {}
    foreach corner $gopsat::extract::corners {
        set table [gopsat::tables::read $corner]
        dict for {device lengths} $gopsat::devices::sweep_l {
            foreach l $lengths {
                foreach vsb $gopsat::extract::vsb_steps {
                    foreach {quantity unit low high} {
                        theta         1/V  0     10
                        slope_factor  1    1     10
                        vth_shift     V    -0.2  0.2
                    } {
                        if {[catch {gopsat::tables::value $table $device $l $quantity vsb $vsb} value]
                            || !($value >= $low && $value <= $high)
                            || [gopsat::tables::unit $table $device $l $quantity] ne $unit} {
                            lappend missing "$corner $device $l $quantity at VSB = $vsb: $value"
                        }
                    }
                }
                if {[gopsat::tables::levels $table $device $l theta vsb] ne [lmap vsb $gopsat::extract::vsb_steps {expr {double($vsb)}}]} {
                    lappend missing "$corner $device $l theta at other VSB steps"
                }
            }
        }
    }
    set missing
} -result {}

# At VGS = 0 the lvt Cdg still holds channel charge, so only the accumulated
# row is kept.
test committed-4 {Cov has one row per device and L, at VGS = -1.0 V} -body {
    set levels {}
    foreach corner $gopsat::extract::corners {
        set table [gopsat::tables::read $corner]
        dict for {device lengths} $gopsat::devices::sweep_l {
            foreach l $lengths {
                lappend levels [gopsat::tables::levels $table $device $l cov vgs]
            }
        }
    }
    lsort -unique $levels
} -result {-1.0}

# rows of one quantity at one VDS and VSB, as VGS and value pairs in VGS order
proc committed_points {table device l quantity vds vsb} {
    set points {}
    foreach row [dict get $table rows [list $device [gopsat::tables::length $l] $quantity]] {
        lassign $row vgs row_vds row_vsb value
        if {$row_vds == $vds && $row_vsb == $vsb} {
            lappend points [list $vgs $value]
        }
    }
    lsort -real -index 0 $points
}

# The noise factor is 2/3 for a long channel in saturation and rises with
# short-channel and triode operation. The tables hold 0.50 to 4.84, and the
# bounds of 0.3 and 10 catch a slip in units or in the 4kT.
test committed-gamma {the noise factor of every device and L at three VGS in every corner} -body {
    set missing {}
    foreach corner $gopsat::extract::corners {
        set table [gopsat::tables::read $corner]
        dict for {device lengths} $gopsat::devices::sweep_l {
            foreach l $lengths {
                if {[catch {
                    set levels [list [gopsat::tables::levels $table $device $l thermal_gamma vds] \
                        [gopsat::tables::levels $table $device $l thermal_gamma vsb] \
                        [gopsat::tables::unit $table $device $l thermal_gamma]]
                    set points [committed_points $table $device $l thermal_gamma 0.6 0]
                } message]} {
                    lappend missing "$corner $device $l: $message"
                    continue
                }
                if {$levels ne {0.6 0.0 1} || [lmap point $points {lindex $point 0}] ne {0.6 0.8 1.0}} {
                    lappend missing "$corner $device $l thermal_gamma at $levels, VGS [lmap point $points {lindex $point 0}]"
                }
                foreach point $points {
                    lassign $point vgs value
                    if {!($value >= 0.3 && $value <= 10)} {
                        lappend missing "$corner $device $l thermal_gamma at VGS = $vgs: $value"
                    }
                }
            }
        }
    }
    set missing
} -result {}

test committed-gds {gm/gds of every device and L at four VDS over the whole VGS grid in every corner} -body {
    set missing {}
    foreach corner $gopsat::extract::corners {
        set table [gopsat::tables::read $corner]
        dict for {device lengths} $gopsat::devices::sweep_l {
            set grid [lmap vgs [gopsat::extract::grid $device] {expr {double($vgs)}}]
            foreach l $lengths {
                set levels [gopsat::tables::levels $table $device $l gm_gds vds]
                if {$levels ne {0.15 0.25 0.4 0.6}} {
                    lappend missing "$corner $device $l gm_gds at VDS = $levels"
                }
                foreach vds {0.15 0.25 0.4 0.6} {
                    set points [committed_points $table $device $l gm_gds $vds 0]
                    if {[lmap point $points {lindex $point 0}] ne $grid} {
                        lappend missing "$corner $device $l gm_gds at VDS = $vds: [llength $points] of [llength $grid] VGS points"
                    }
                    foreach point $points {
                        if {!([lindex $point 1] > 0)} {
                            lappend missing "$corner $device $l gm_gds at VDS = $vds: $point"
                        }
                    }
                }
            }
        }
    }
    set missing
} -result {}

# Each VSB level has the VGS and VDS grid of the ioff rows.
test committed-body {the body-biased off current of every device and L at two VSB in every corner} -body {
    set missing {}
    foreach corner $gopsat::extract::corners {
        set table [gopsat::tables::read $corner]
        dict for {device lengths} $gopsat::devices::sweep_l {
            foreach l $lengths {
                if {[catch {
                    set levels [list [gopsat::tables::levels $table $device $l ioff_body vsb] \
                        [gopsat::tables::levels $table $device $l ioff_body vds] \
                        [gopsat::tables::unit $table $device $l ioff_body]]
                } message]} {
                    lappend missing "$corner $device $l: $message"
                    continue
                }
                if {$levels ne {{0.33 0.66} {0.05 0.66 1.32} A/um}} {
                    lappend missing "$corner $device $l ioff_body at $levels"
                }
                foreach vsb {0.33 0.66} {
                    foreach vds $gopsat::extract::leak_vds {
                        set grid [lmap point [committed_points $table $device $l ioff $vds 0] {lindex $point 0}]
                        set points [committed_points $table $device $l ioff_body $vds $vsb]
                        if {[lmap point $points {lindex $point 0}] ne $grid} {
                            lappend missing "$corner $device $l ioff_body at VSB = $vsb and VDS = $vds:\
                                [llength $points] of [llength $grid] VGS points"
                        }
                        foreach point $points {
                            if {!([lindex $point 1] > 0)} {
                                lappend missing "$corner $device $l ioff_body at VSB = $vsb and VDS = $vds: $point"
                            }
                        }
                    }
                }
            }
        }
    }
    set missing
} -result {}

# Each VSB level has the VGS grid of the id_w rows at their VDS, and at every
# VGS the current falls as the source rises above the body.
test committed-body-sat {the body-biased drain current of both lvt devices at every L at four VSB in every corner} -body {
    set missing {}
    foreach corner $gopsat::extract::corners {
        set table [gopsat::tables::read $corner]
        foreach device $gopsat::extract::body_devices {
            foreach l [dict get $gopsat::devices::sweep_l $device] {
                if {[catch {
                    set levels [list [gopsat::tables::levels $table $device $l id_w_body vsb] \
                        [gopsat::tables::levels $table $device $l id_w_body vds] \
                        [gopsat::tables::unit $table $device $l id_w_body]]
                } message]} {
                    lappend missing "$corner $device $l: $message"
                    continue
                }
                if {$levels ne {{0.1 0.2 0.3 0.4} 0.6 A/um}} {
                    lappend missing "$corner $device $l id_w_body at $levels"
                }
                set below [committed_points $table $device $l id_w 0.6 0]
                foreach vsb {0.1 0.2 0.3 0.4} {
                    set points [committed_points $table $device $l id_w_body 0.6 $vsb]
                    if {[lmap point $points {lindex $point 0}] ne [lmap point $below {lindex $point 0}]} {
                        lappend missing "$corner $device $l id_w_body at VSB = $vsb:\
                            [llength $points] of [llength $below] VGS points"
                        continue
                    }
                    foreach point $points under $below {
                        if {!([lindex $point 1] > 0 && [lindex $point 1] < [lindex $under 1])} {
                            lappend missing "$corner $device $l id_w_body at VSB = $vsb: $point against $under"
                        }
                    }
                    set below $points
                }
            }
        }
    }
    set missing
} -result {}

# ------------------------------------------------------------------------------
# Junction rows
# ------------------------------------------------------------------------------

# The NMOS sidewall hardly moves with bias (its grading coefficient is 0.001),
# so the rows need only not rise. The bounds hold every corner with margin and
# catch a slip of the F/um2 and F/um units or of omega.
test committed-junction {both lvt devices have area and perimeter rows at five reverse biases in every corner} -body {
    set missing {}
    foreach corner $gopsat::extract::corners {
        set table [gopsat::tables::read $corner]
        foreach device {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt} {
            foreach {quantity unit low high} {
                cj_area   F/um2  3e-16  3e-15
                cj_perim  F/um   1e-17  3e-16
            } {
                if {[catch {
                    set levels [gopsat::tables::levels $table $device - $quantity vds]
                    set found [gopsat::tables::unit $table $device - $quantity]
                } message]} {
                    lappend missing "$corner $device: $message"
                    continue
                }
                if {$levels ne {0.0 0.3 0.6 1.0 1.32} || $found ne $unit} {
                    lappend missing "$corner $device $quantity at VDS = $levels in $found"
                }
                set previous Inf
                foreach vds $levels {
                    set value [gopsat::tables::value $table $device - $quantity vds $vds]
                    if {!($value > $low && $value < $high) || $value > $previous} {
                        lappend missing "$corner $device $quantity at VDS = $vds: $value"
                    }
                    set previous $value
                }
            }
        }
    }
    set missing
} -result {}

# copy of the committed tt table with the lines that match pattern changed by
# body (with line set), or left out when body is empty
proc table_with {name pattern body} {
    set lines {}
    set found 0
    foreach line [split [gopsat::ngspice::read_file [gopsat::tables::path tt]] \n] {
        if {[regexp $pattern $line]} {
            incr found
            if {$body eq ""} {
                continue
            }
            set line [apply [list line $body] $line]
        }
        lappend lines $line
    }
    if {!$found} {
        error "table_with: no line matches $pattern"
    }
    set folder [scratch]
    gopsat::ngspice::write_file [file join $folder $name.tsv] [join $lines \n]
    return $folder
}

test table-junction-garbled {a garbled junction row is refused with its file and line} -body {
    set folder [table_with garbled_junction {^sky130_fd_pr__pfet_01v8_lvt\t-\tcj_perim\t-\t0.6\t} {
        join [lreplace [split $line \t] 6 6 3.5e-l7] \t
    }]
    gopsat::tables::read garbled_junction $folder
} -returnCodes error -match glob -result {*garbled_junction.tsv:*: value is '3.5e-l7', not a number}

test table-junction-short {a junction row of seven fields is refused with its file and line} -body {
    set folder [table_with short_junction {^sky130_fd_pr__nfet_01v8_lvt\t-\tcj_area\t-\t1.0\t} {
        join [lrange [split $line \t] 0 end-1] \t
    }]
    gopsat::tables::read short_junction $folder
} -returnCodes error -match glob -result {*short_junction.tsv:*: expected 8 tab-separated fields, found 7}

test table-junction-missing {a missing junction row is named with its file at lookup} -body {
    set folder [table_with missing_junction {^sky130_fd_pr__nfet_01v8_lvt\t-\tcj_area\t-\t0.3\t} ""]
    gopsat::tables::value [gopsat::tables::read missing_junction $folder] $nlvt - cj_area vds 0.3
} -returnCodes error -match glob -result {*missing_junction.tsv: cj_area of sky130_fd_pr__nfet_01v8_lvt at L = - is not tabulated at vds = 0.3 V (only at 0.0, 0.6, 1.0, 1.32)}

test table-junction-absent {a table without junction rows is named at lookup} -body {
    set folder [table_with old_junction {\tcj_(area|perim)\t} ""]
    gopsat::tables::value [gopsat::tables::read old_junction $folder] $nlvt - cj_perim vds 0.6
} -returnCodes error -match glob -result {*old_junction.tsv: no cj_perim for sky130_fd_pr__nfet_01v8_lvt at L = -}

# ------------------------------------------------------------------------------
# Body-biased drain current rows
# ------------------------------------------------------------------------------

test table-body-garbled {a garbled id_w_body row is refused with its file and line} -body {
    set folder [table_with garbled_body {^sky130_fd_pr__pfet_01v8_lvt\t2\tid_w_body\t0.60\t0.6\t0.2\t} {
        join [lreplace [split $line \t] 6 6 2.13342e-O7] \t
    }]
    gopsat::tables::read garbled_body $folder
} -returnCodes error -match glob -result {*garbled_body.tsv:*: value is '2.13342e-O7', not a number}

test table-body-vsb {an id_w_body row with a garbled VSB is refused with its file and line} -body {
    set folder [table_with vsb_body {^sky130_fd_pr__nfet_01v8_lvt\t0.5\tid_w_body\t0.55\t0.6\t0.3\t} {
        join [lreplace [split $line \t] 5 5 0,3] \t
    }]
    gopsat::tables::read vsb_body $folder
} -returnCodes error -match glob -result {*vsb_body.tsv:*: vsb is '0,3', neither a number nor -}

test table-body-short {an id_w_body row of seven fields is refused with its file and line} -body {
    set folder [table_with short_body {^sky130_fd_pr__nfet_01v8_lvt\t1\tid_w_body\t0.80\t0.6\t0.1\t} {
        join [lrange [split $line \t] 0 end-1] \t
    }]
    gopsat::tables::read short_body $folder
} -returnCodes error -match glob -result {*short_body.tsv:*: expected 8 tab-separated fields, found 7}

test table-body-level {a missing VSB level is named with its file at lookup} -body {
    set folder [table_with level_body {^sky130_fd_pr__nfet_01v8_lvt\t0.5\tid_w_body\t[0-9.]+\t0.6\t0.3\t} ""]
    gopsat::tables::value [gopsat::tables::read level_body $folder] $nlvt 0.5 id_w_body vgs 0.6 vsb 0.3
} -returnCodes error -match glob -result {*level_body.tsv: id_w_body of sky130_fd_pr__nfet_01v8_lvt at L = 0.5 is not tabulated at vsb = 0.3 V (only at 0.1, 0.2, 0.4)}

test table-body-row {a missing id_w_body row is named with its file by vgs_body} -body {
    set folder [table_with row_body {^sky130_fd_pr__nfet_01v8_lvt\t0.5\tid_w_body\t0.55\t0.6\t0.2\t} ""]
    gopsat::eq::vgs_body [gopsat::tables::read row_body $folder] $nlvt 0.5 7.5e-7 0.2
} -returnCodes error -match glob -result {vgs_body: *row_body.tsv: the id_w_body rows of sky130_fd_pr__nfet_01v8_lvt at L = 0.5 at VSB = 0.2 V hold VGS = *, not the 25 points of the id_w rows}

test table-body-absent {a table without id_w_body rows is named at lookup} -body {
    set folder [table_with old_body {\tid_w_body\t} ""]
    gopsat::tables::value [gopsat::tables::read old_body $folder] $nlvt 0.5 id_w_body vgs 0.6 vsb 0.2
} -returnCodes error -match glob -result {*old_body.tsv: no id_w_body for sky130_fd_pr__nfet_01v8_lvt at L = 0.5}

cleanupTests
file delete -force $tmp

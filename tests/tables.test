# ------------------------------------------------------------------------------
# tables.test: device table reader and lookup
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set cases [file join $gopsat::root tests cases tables]
set nlvt  sky130_fd_pr__nfet_01v8_lvt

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
test cox-1 {Cox per device in every corner} -body {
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
} -result {154 {}}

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
                if {[catch {gopsat::tables::value $table $device $l $quantity vgs 0.8}]} {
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

cleanupTests
file delete -force $tmp

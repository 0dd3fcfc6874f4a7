# ------------------------------------------------------------------------------
# netlist.tcl: ota and int1 netlists from the sizes file
# ------------------------------------------------------------------------------

namespace eval gopsat::netlist {
    variable sizes   [file join $gopsat::root design int1.sizes.tsv]
    variable outdir  [file join $gopsat::root netlist]

    variable ota_ports  {inp inn outp outn vcmfb ibias vdd vss}
    variable int1_ports {
        vinp vinn outp outn refp refn d db vcmi vcmo ibias
        p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
    }

    # switch types and their leaf cells
    variable fingers {
        nlvt swfinger_nlvt
        plvt swfinger_plvt
        nvt  swfinger_nvt
    }

    # drain and source length of the kit's xschem symbols, in um
    variable diffusion 0.29
}

# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

# {block item quantity} -> value. Every line must hold six fields, and a
# key given twice is an error, so a garbled file never gives a netlist.
proc gopsat::netlist::read_sizes {path} {
    set values [dict create]
    foreach row [gopsat::ngspice::read_rows $path {block item quantity value unit reason} "sizes file"] {
        lassign $row number fields
        if {[llength $fields] != 6} {
            error "$path:$number: expected six tab-separated fields, found [llength $fields]"
        }
        lassign $fields block item quantity value
        set key [list $block $item $quantity]
        if {[dict exists $values $key]} {
            error "$path:$number: $block $item $quantity is given twice"
        }
        dict set values $key $value
    }
    return $values
}

# one value, which must be there; kind count or number checks it
proc gopsat::netlist::size {sizes path block item quantity {kind text}} {
    set key [list $block $item $quantity]
    if {![dict exists $sizes $key]} {
        error "$path: no $block $item $quantity"
    }
    set value [dict get $sizes $key]
    switch -- $kind {
        count {
            if {![string is integer -strict $value] || $value < 1} {
                error "$path: $block $item $quantity is $value, not a count of one or more"
            }
        }
        number {
            if {![string is double -strict $value] || !($value > 0)} {
                error "$path: $block $item $quantity is $value, not a positive number"
            }
        }
    }
    return $value
}

proc gopsat::netlist::number {value} {
    format %.6g $value
}

# ------------------------------------------------------------------------------
# Cards
# ------------------------------------------------------------------------------

# ad, as, pd and ps of one finger (nf = 1) of width w in um, as the kit's
# symbols give them
proc gopsat::netlist::junctions {w} {
    variable diffusion
    set area [expr {$w * $diffusion}]
    set perimeter [expr {2.0 * ($w + $diffusion)}]
    dict create ad $area as $area pd $perimeter ps $perimeter
}

# Kit transistor, whose parallel fingers m counts. The junctions go on a
# continuation line, as the kit's symbols write them, so the first line keeps
# the W, L, nf and m that the headroom post reads.
proc gopsat::netlist::mos {name nodes device w l count} {
    set card "X$name [join $nodes] $device W=[number $w] L=[number $l] nf=1"
    if {$count > 1} {
        append card " m=$count"
    }
    set words {}
    dict for {key value} [junctions $w] {
        lappend words $key=[number $value]
    }
    append card "\n+ [join $words]"
    return $card
}

# one OTA device from the sizes rows of item, all fingers on one gate
proc gopsat::netlist::device {sizes path block item name nodes {fingers ""}} {
    set device [size $sizes $path $block $item device]
    set w [size $sizes $path $block $item finger_w number]
    set l [size $sizes $path $block $item l number]
    if {$fingers eq ""} {
        set fingers [size $sizes $path $block $item fingers count]
    }
    mos $name $nodes $device $w $l $fingers
}

# Own cells get no m: each finger or unit is its own instance.
proc gopsat::netlist::repeat {prefix count nodes cell} {
    set cards {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend cards "x$prefix$i [join $nodes] $cell"
    }
    return $cards
}

# switch of a position, from drain to source under a gate, body at vss
proc gopsat::netlist::switch_cards {sizes path position prefix drain gate source} {
    variable fingers
    set type [size $sizes $path switch $position type]
    if {![dict exists $fingers $type]} {
        error "$path: switch $position is of type $type, which has no finger cell"
    }
    set count [size $sizes $path switch $position fingers count]
    repeat $prefix $count [list $drain $gate $source vss] [dict get $fingers $type]
}

# dummy of a position, drain and source on one node
proc gopsat::netlist::dummy_cards {sizes path position prefix node gate} {
    variable fingers
    set type [size $sizes $path switch $position type]
    set count [size $sizes $path switch $position dummy count]
    repeat $prefix $count [list $node $gate $node vss] [dict get $fingers $type]
}

proc gopsat::netlist::banner {name text} {
    set rule "* [string repeat - 78]"
    list $rule "* $name: $text" $rule
}

proc gopsat::netlist::generated {path} {
    return "* generated by gopsat netlist from [gopsat::size::relative $path]"
}

# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

# Folded cascode. inp drives the n-side fold node, so outp - outn follows
# inp - inn. The input pair's well is its source, as the sizing assumes.
proc gopsat::netlist::ota {sizes path} {
    variable ota_ports
    set lines [list [generated $path]]
    lappend lines {*}[banner ota.spice "folded-cascode OTA, input quads and bias branch"] ""
    lappend lines ".subckt ota [join $ota_ports]"

    lappend lines "* input pair"
    set quads [size $sizes $path ota M1 quads count]
    lappend lines {*}[repeat q $quads {foldn foldp inp inn tail tail} quad]

    lappend lines "* tail"
    lappend lines [device $sizes $path ota M0 M0 {tail vbpt vdd vdd}]

    lappend lines "* folding sinks"
    set sink [size $sizes $path ota M2 fingers count]
    set cmfb [size $sizes $path ota M2 cmfb_fingers count]
    if {$cmfb > $sink || $cmfb < 1} {
        error "$path: ota M2 has $sink fingers, and $cmfb on vcmfb is not between 1 and $sink"
    }
    foreach side {p n} {
        set up [string toupper $side]
        if {$cmfb < $sink} {
            lappend lines [device $sizes $path ota M2 M2$up [list fold$side ibias vss vss] [expr {$sink - $cmfb}]]
        }
        lappend lines [device $sizes $path ota M2 M2C$up [list fold$side vcmfb vss vss] $cmfb]
    }

    lappend lines "* cascodes and loads"
    foreach side {p n} {
        set up [string toupper $side]
        lappend lines [device $sizes $path ota M3 M3$up [list out$side vbnc fold$side vss]]
        lappend lines [device $sizes $path ota M4 M4$up [list out$side vbpc load$side vdd]]
        lappend lines [device $sizes $path ota M5 M5$up [list load$side vbp vdd vdd]]
    }

    lappend lines "* bias"
    lappend lines [device $sizes $path bias MB1 MB1 {vbnd ibias vss vss}]
    lappend lines [device $sizes $path bias MB1C MB1C {ibias vbnc vbnd vss}]
    lappend lines [device $sizes $path bias MB2 MB2 {vbp ibias vss vss}]
    lappend lines [device $sizes $path bias MB2T MB2T {vbpt ibias vss vss}]
    lappend lines [device $sizes $path bias MB3 MB3 {vbpd vbp vdd vdd}]
    lappend lines [device $sizes $path bias MB3C MB3C {vbp vbpc vbpd vdd}]
    lappend lines [device $sizes $path bias MB3T MB3T {vbptd vbpt vdd vdd}]
    lappend lines [device $sizes $path bias MBTR MBTR {vbpt vss vbptd vbptd}]
    lappend lines [device $sizes $path bias MB4 MB4 {vbpc ibias vss vss}]
    lappend lines [device $sizes $path bias MB5 MB5 {vbpc vbpc vdd vdd}]
    lappend lines [device $sizes $path bias MB6 MB6 {vbnc vbp vdd vdd}]
    lappend lines [device $sizes $path bias MB7 MB7 {vbnc vbnc vss vss}]
    lappend lines ".ends ota"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# int1
# ------------------------------------------------------------------------------

# Bottom-plate sampler of each side, the switched-capacitor CMFB and the
# OTA. Cs has its bottom plate on S1 and S3 and its top plate on S2 and S4;
# Ci has its top plate on the summing node and its bottom plate on the
# output. The summing node of the p side is the OTA's inn, so Ci closes a
# negative loop from outp.
proc gopsat::netlist::int1 {sizes path} {
    variable int1_ports
    set cs [size $sizes $path cap cs units count]
    set ci [size $sizes $path cap ci units count]
    set sense [size $sizes $path cap cmfb_sense units count]
    set refresh [size $sizes $path cap cmfb_refresh units count]

    set lines [list [generated $path]]
    lappend lines {*}[banner int1.spice "first integrator, bottom-plate sampling and SC CMFB"] ""
    lappend lines ".subckt int1 [join $int1_ports]"

    foreach side {p n} other {n p} {
        lappend lines "* sampling, side $side"
        lappend lines {*}[switch_cards $sizes $path S1 s1$side vin$side p1 bp$side]
        lappend lines {*}[switch_cards $sizes $path S2 s2$side tp$side p1e vcmi]
        lappend lines {*}[repeat cs$side $cs [list tp$side bp$side] unitcap]

        # S3 is a p2 switch in series with a decision switch to each
        # reference. d puts refp on the p side.
        lappend lines "* DAC and integration, side $side"
        lappend lines {*}[switch_cards $sizes $path S3 s3$side bp$side p2 dac$side]
        lappend lines {*}[switch_cards $sizes $path S3 s3d$side dac$side d ref$side]
        lappend lines {*}[switch_cards $sizes $path S3 s3b$side dac$side db ref$other]
        lappend lines {*}[switch_cards $sizes $path S4 s4$side tp$side p2e sum$side]
        lappend lines {*}[repeat ci$side $ci [list sum$side out$side] unitcap]

        # Half-size dummies take back the channel charge that S3 leaves on
        # the floating bottom plate and S4 on the summing node.
        lappend lines {*}[dummy_cards $sizes $path S3 s3x$side bp$side p2b]
        lappend lines {*}[dummy_cards $sizes $path S4 s4x$side sum$side p2eb]

        # The refresh capacitors join the output in p1 and are charged
        # between vcmo and the sink bias in p2.
        lappend lines "* common-mode feedback, side $side"
        lappend lines {*}[repeat cc$side $sense [list vcmfb out$side] unitcap]
        lappend lines {*}[repeat cr$side $refresh [list rt$side rb$side] unitcap]
        lappend lines {*}[switch_cards $sizes $path CMFB sco$side out$side p1 rb$side]
        lappend lines {*}[switch_cards $sizes $path CMFB scf$side rt$side p1 vcmfb]
        lappend lines {*}[switch_cards $sizes $path CMFB sro$side vcmo p2 rb$side]
        lappend lines {*}[switch_cards $sizes $path CMFB srb$side rt$side p2 ibias]
    }

    lappend lines "* common-mode feedback dummy"
    lappend lines {*}[dummy_cards $sizes $path CMFB scx vcmfb p1b]
    lappend lines "* amplifier"
    lappend lines "xota sumn sump outp outn vcmfb ibias vdd vss ota"
    lappend lines ".ends int1"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

# Both netlists are built before either is written.
proc gopsat::netlist::run {args} {
    variable sizes
    variable outdir
    set options [dict merge [dict create -sizes $sizes -out $outdir] $args]
    set path [dict get $options -sizes]
    set values [read_sizes $path]
    set files [list ota.spice [ota $values $path] int1.spice [int1 $values $path]]

    gopsat::ngspice::write_files [dict get $options -out] $files
}

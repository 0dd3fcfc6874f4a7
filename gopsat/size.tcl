# ------------------------------------------------------------------------------
# size.tcl: int1 sizing and predicted rows
# ------------------------------------------------------------------------------

namespace eval gopsat::size {
    variable k        1.380649e-23
    variable q        1.602176634e-19
    variable targets  [file join $gopsat::root design int1.tcl]
    variable outdir   [file join $gopsat::root design]

    # Target names and the kind of value each takes
    variable kinds {
        fs                positive
        osr               positive
        tone_dbfs         negative
        loop_samples      count
        loop_cycles       count
        sndr_cycles       numbers
        a1_choices        ratios
        a2                fraction
        full_scale_least  positive
        swing_corner      corner
        noise_share       fraction
        cs2_ratio         fraction
        int2_wiring       magnitude
        int2_switch       position
        gain_least        positive
        settle_most       positive
        coef_most         fraction
        noise_most        positive
        current_most      positive
        phase_margin_least positive
        clock_edge        positive
        nonoverlap        positive
        early_lead        positive
        switch_share      fraction
        ibias             positive
        gm_id_inputs      numbers
        gm_id_sink        positive
        gm_id_ncascode    positive
        gm_id_load        positive
        gm_id_pcascode    positive
        vds_margin        magnitude
        branch_ratio      fraction
        cmfb_share        fraction
        cm_window         magnitude
        bias_share        fraction
        routing_factor    atleastone
    }

    # Switch positions, in the order they are sized
    variable positions {S2 S4 S1 S3 CMFB}
    variable types     {nlvt plvt tg nvt}
    variable devices {
        nlvt  sky130_fd_pr__nfet_01v8_lvt
        plvt  sky130_fd_pr__pfet_01v8_lvt
        nvt   sky130_fd_pr__nfet_03v3_nvt
    }

    # Search bounds
    variable max_fingers   64
    variable max_steps     2000
    variable level_count   9
    variable amplitude_top 1.2
    variable amplitude_step 0.05
    variable lengths       {0.35 0.5 1 2}
    variable max_passes    4
    variable max_sense     32

    # Share of the cm_error row's window that the mirrors' static error may
    # take at every corner
    variable cm_static_share 0.7

    # A stable loop keeps its second state within a few a1 of the
    # reference. Past overload it grows without bound, so 10 a1 splits the
    # two with a wide margin.
    variable stable_bound 10

    # Settling band of the settle row, and the errors left to the sampling
    # path and to a switch that is off
    variable band         1e-3
    variable sample_error 1e-4
    variable leak_error   2e-4


    # Kit mismatch of VTH, from the model file
    variable global_file sky130A/libs.tech/combined/continuous/models_global.spice

    # Input quad: per side, four units of W x L
    variable quad_units 4
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Targets file, read in a safe interpreter that knows only limits, kit and
# target. Returns a dict of limits, kit and targets (name -> value).
proc gopsat::size::read_targets {path} {
    variable kinds
    if {![file readable $path]} {
        error "$path: no targets file"
    }
    variable found [dict create]
    set interp [interp create -safe]
    foreach command {limits kit calibration target} {
        interp alias $interp $command {} gopsat::size::record $path $command
    }
    set failed [catch {interp eval $interp [gopsat::ngspice::read_file $path]} message]
    interp delete $interp
    if {$failed} {
        if {![string match "$path*" $message]} {
            set message "$path: $message"
        }
        error $message
    }

    foreach key {limits kit calibration} {
        if {![dict exists $found $key]} {
            error "$path: no $key line"
        }
    }
    set targets [dict create]
    dict for {name kind} $kinds {
        if {![dict exists $found target $name]} {
            error "$path: target $name is missing"
        }
        dict set targets $name [dict get $found target $name]
    }
    dict create limits [dict get $found limits] kit [dict get $found kit] \
        calibration [dict get $found calibration] targets $targets
}

proc gopsat::size::record {path command args} {
    variable kinds
    variable found
    switch -- $command {
        limits - kit - calibration {
            if {[llength $args] != 1} {
                error "$path: $command takes one value"
            }
            if {[dict exists $found $command]} {
                error "$path: $command is given twice"
            }
            dict set found $command [lindex $args 0]
        }
        target {
            if {[llength $args] != 3} {
                error "$path: target takes a name, a value and a unit, got '$args'"
            }
            lassign $args name value unit
            if {![dict exists $kinds $name]} {
                error "$path: unknown target $name"
            }
            if {[dict exists $found target $name]} {
                error "$path: target $name is given twice"
            }
            dict set found target $name [target_value $path $name [dict get $kinds $name] $value]
        }
    }
    return
}

proc gopsat::size::target_value {path name kind value} {
    set number [gopsat::ngspice::number $value]
    switch -- $kind {
        positive   { set good [expr {$number && $value > 0}];  set rule "a positive number" }
        negative   { set good [expr {$number && $value < 0}];  set rule "a negative number" }
        magnitude  { set good [expr {$number && $value >= 0}]; set rule "zero or a positive number" }
        fraction   { set good [expr {$number && $value > 0 && $value <= 1}]; set rule "above 0 and at most 1" }
        atleastone { set good [expr {$number && $value >= 1}]; set rule "1 or more" }
        count {
            set good [expr {[string is integer -strict $value] && $value > 0}]
            set rule "a positive whole number"
        }
        numbers {
            set good [expr {[llength $value] > 0}]
            foreach number $value {
                if {![gopsat::ngspice::number $number] || $number <= 0} {
                    set good 0
                }
            }
            set rule "a list of positive numbers"
        }
        ratios {
            set good [expr {[llength $value] > 0}]
            foreach ratio $value {
                if {![regexp {^([1-9][0-9]*)/([1-9][0-9]*)$} $ratio -> top bottom] || $top > $bottom} {
                    set good 0
                }
            }
            set rule "a list of ratios p/q of whole numbers, each at most 1"
        }
        corner - position {
            set good [regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]
            set rule "a name"
        }
    }
    if {!$good} {
        error "$path: target $name = '$value' must be $rule"
    }
    if {$kind in {positive negative magnitude fraction atleastone}} {
        return [expr {double($value)}]
    }
    return $value
}

# kit and spec rows of the limits file; the corners come from the check's reader
proc gopsat::size::read_limits {path} {
    if {![file readable $path]} {
        error "$path: no limits file"
    }
    set kit ""
    set specs [dict create]
    set block ""
    set number 0
    foreach line [split [gopsat::ngspice::read_file $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([^\]\s]+)\s*\]\]} $text -> table]} {
            set specs [finish_spec $path $specs $block]
            set block [expr {$table eq "spec" ? [dict create line $number] : "skip"}]
            continue
        }
        if {[string index $text 0] eq "\["} {
            set specs [finish_spec $path $specs $block]
            set block "skip"
            continue
        }
        if {$block eq "skip"} {
            continue
        }
        if {[regexp {^([A-Za-z0-9_-]+)\s*=\s*"([^"\\]*)"\s*(#.*)?$} $text -> key value]} {
        } elseif {[regexp {^([A-Za-z0-9_-]+)\s*=\s*([-+0-9.eE]+|true|false)\s*(#.*)?$} $text -> key value]} {
        } else {
            error "$path:$number: cannot read '$text'"
        }
        if {$block eq ""} {
            if {$key eq "kit"} {
                set kit $value
            }
            continue
        }
        dict set block $key $value
    }
    set specs [finish_spec $path $specs $block]
    if {$kit eq ""} {
        error "$path: no kit"
    }
    dict create kit $kit specs $specs corners [gopsat::check::read_corners $path]
}

proc gopsat::size::finish_spec {path specs block} {
    if {$block eq "" || $block eq "skip"} {
        return $specs
    }
    foreach key {name figure} {
        if {![dict exists $block $key]} {
            error "$path:[dict get $block line]: \[\[spec\]\] has no $key"
        }
    }
    foreach key {min max} {
        if {[dict exists $block $key] && ![gopsat::ngspice::number [dict get $block $key]]} {
            error "$path:[dict get $block line]: $key of [dict get $block name] is not a number"
        }
    }
    dict set specs [dict get $block name] $block
    return $specs
}

# Targets, limits and tables together. Nothing is written here, so a bad
# input stops the sizing before any file is touched.
proc gopsat::size::load {targets_path {limits_path ""} {tables ""}} {
    variable devices
    variable lookups [dict create]
    set design [read_targets $targets_path]
    if {$limits_path eq ""} {
        set limits_path [file join $gopsat::root [dict get $design limits]]
    }
    set limits [read_limits $limits_path]
    set kit [dict get $design kit]
    if {[dict get $limits kit] ne $kit} {
        error "$limits_path: kit [dict get $limits kit] differs from kit $kit of $targets_path"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) ${kit}A]]} {
        error "$targets_path: kit $kit is not installed (no ${kit}A in $::env(PDK_ROOT))"
    }

    foreach row {ota_gain settle coef noise sndr current area offset} {
        if {![dict exists $limits specs $row]} {
            error "$limits_path: no \[\[spec\]\] row $row"
        }
    }
    set corners [dict create]
    foreach corner [dict get $limits corners] {
        set name [dict get $corner name]
        dict set corner table [gopsat::tables::read [dict get $corner process] $tables]
        dict set corners $name $corner
    }
    set swing [dict get $design targets swing_corner]
    if {![dict exists $corners $swing]} {
        error "$targets_path: swing_corner $swing is not a corner of $limits_path\
            (has [join [dict keys $corners] {, }])"
    }
    set position [dict get $design targets int2_switch]
    if {$position ni {S1 S2 S3 S4}} {
        error "$targets_path: int2_switch $position must be one of S1, S2, S3, S4"
    }

    # settle bench against prediction, per corner
    set calibration_path [file join $gopsat::root [dict get $design calibration]]
    set entries [gopsat::calibration::read $calibration_path]
    set factors [dict create]
    foreach name [dict keys $corners] {
        if {![dict exists $entries $name settle.ts_ns]} {
            error "$calibration_path: no settle.ts_ns entry at $name"
        }
        dict set factors $name [dict get $entries $name settle.ts_ns factor]
    }
    dict create targets [dict get $design targets] limits $limits corners $corners \
        targets_file $targets_path limits_file $limits_path \
        calibration $factors calibration_file $calibration_path
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# worst corner of a dict corner -> value, the greatest or the least
proc gopsat::size::worst {values {sense max}} {
    set best ""
    dict for {corner value} $values {
        if {$best eq "" || ($sense eq "max" ? $value > $bestvalue : $value < $bestvalue)} {
            set best $corner
            set bestvalue $value
        }
    }
    if {$best eq ""} {
        error "worst: no values"
    }
    list $best $bestvalue
}

# largest of a list of steps, with its index
proc gopsat::size::largest {steps} {
    set index -1
    set value ""
    set i 0
    foreach step $steps {
        if {$value eq "" || abs($step) > abs($value)} {
            set value $step
            set index $i
        }
        incr i
    }
    if {$index < 0} {
        error "largest: no steps"
    }
    list $index $value
}

# A target that cannot be met stops the sizing with the row, the corner and
# the best value found.
proc gopsat::size::unmet {row corner best needed} {
    error "size: $row cannot be met at $corner, best $best against $needed"
}

proc gopsat::size::phit {corner} {
    variable k
    variable q
    expr {$k * ([dict get $corner temp] + 273.15) / $q}
}

proc gopsat::size::kelvin {corner} {
    expr {[dict get $corner temp] + 273.15}
}

proc gopsat::size::ratio_value {ratio} {
    lassign [split $ratio /] top bottom
    expr {double($top) / $bottom}
}

proc gopsat::size::tabulated {corner device l quantity bias} {
    variable lookups
    set table [dict get $corner table]
    set key [list [dict get $table file] $device $l $quantity levels $bias]
    if {![info exists lookups] || ![dict exists $lookups $key]} {
        dict set lookups $key [gopsat::tables::levels $table $device $l $quantity $bias]
    }
    dict get $lookups $key
}

# Table lookups repeat many times in the searches, so they are kept per
# table file.
proc gopsat::size::value {corner device l quantity args} {
    variable lookups
    set table [dict get $corner table]
    set key [list [dict get $table file] $device $l $quantity $args]
    if {![info exists lookups] || ![dict exists $lookups $key]} {
        dict set lookups $key [gopsat::tables::value $table $device $l $quantity {*}$args]
    }
    dict get $lookups $key
}

# VGS at which a tabulated quantity reaches a value. id_w rises and gm_id
# falls with VGS, so the first crossing is taken.
proc gopsat::size::vgs_for {corner device l quantity target} {
    set table [dict get $corner table]
    set levels [tabulated $corner $device $l $quantity vgs]
    set previous ""
    foreach level $levels {
        set here [value $corner $device $l $quantity vgs $level]
        if {$previous ne ""} {
            lassign $previous low below
            if {($below - $target) * ($here - $target) <= 0 && $below != $here} {
                if {$quantity eq "id_w"} {
                    set fraction [expr {log($target / $below) / log($here / $below)}]
                } else {
                    set fraction [expr {($target - $below) / ($here - $below)}]
                }
                return [expr {$low + $fraction * ($level - $low)}]
            }
        }
        set previous [list $level $here]
    }
    error "[dict get $table file]: $quantity of $device at L = $l never reaches $target\
        between VGS = [lindex $levels 0] and [lindex $levels end] V"
}

# Operating point of a device at a current density (A/um), at the drain
# bias of the gm/ID tables. A density under the lowest tabulated VGS is deep
# in weak inversion, where gm/ID and gm/gds no longer change, so the lowest
# row stands for it.
proc gopsat::size::operating {corner device l density} {
    set levels [tabulated $corner $device $l id_w vgs]
    set floor [value $corner $device $l id_w vgs [lindex $levels 0]]
    if {$density < $floor} {
        set vgs [lindex $levels 0]
    } else {
        set vgs [vgs_for $corner $device $l id_w $density]
    }
    dict create vgs $vgs device $device l $l \
        gm_id  [value $corner $device $l gm_id vgs $vgs] \
        gm_gds [intrinsic $corner $device $l $vgs 0.6] \
        ft     [value $corner $device $l ft vgs $vgs]
}

# gm/gds at a drain bias, linear between the tabulated ones. Under the
# lowest the lowest row is held, and above the highest the highest.
proc gopsat::size::intrinsic {corner device l vgs vds} {
    lassign [gopsat::eq::bracket [tabulated $corner $device $l gm_gds vds] $vds] low high
    set first [value $corner $device $l gm_gds vgs $vgs vds $low]
    if {$high == $low || $vds <= $low} {
        return $first
    }
    set second [value $corner $device $l gm_gds vgs $vgs vds $high]
    expr {$first + ($second - $first) * (min($vds, $high) - $low) / ($high - $low)}
}

# Current at a drain bias against the current at another, at one VGS:
# d ln(ID)/dVDS = (gm/ID)/(gm/gds), integrated between the two. A mirror
# whose diode sits at VGS and whose output sits at VDS carries this much
# of the diode's current density.
proc gopsat::size::mirror_ratio {corner device l vgs vds reference} {
    set gm_id [value $corner $device $l gm_id vgs $vgs]
    set steps 40
    set sum 0.0
    set width [expr {($vds - $reference) / $steps}]
    for {set k 0} {$k <= $steps} {incr k} {
        set here [expr {$reference + $k * $width}]
        set weight [expr {($k == 0 || $k == $steps) ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight / [intrinsic $corner $device $l $vgs $here]}]
    }
    expr {exp($gm_id * $sum * $width)}
}

# saturation voltage from gm/ID, never under four thermal voltages
proc gopsat::size::vdsat {corner gm_id} {
    expr {max(2.0 / $gm_id, 4 * [phit $corner])}
}

# MIM unit at a corner, and its bottom plate to substrate
proc gopsat::size::unit_cap {corner w l} {
    set suffix [dict get {nominal "" high _high low _low} [dict get $corner cap]]
    set device sky130_fd_pr__cap_mim_m3_1
    expr {[value $corner $device - c_area$suffix] * $w * $l
        + [value $corner $device - c_perim$suffix] * 2 * ($w + $l)}
}

proc gopsat::size::bottom_cap {corner w l} {
    set device sky130_fd_pr__cap_mim_m3_1
    expr {[value $corner $device - cbot_area] * $w * $l
        + [value $corner $device - cbot_perim] * 2 * ($w + $l)}
}

# flicker power referred to the gate, from fl to fh, for W x L in um
proc gopsat::size::flicker {corner device l w vgs fl fh} {
    set table [dict get $corner table]
    set levels [tabulated $corner $device $l flicker_k vgs]
    set vgs [expr {min(max($vgs, [lindex $levels 0]), [lindex $levels end])}]
    set coefficient [value $corner $device $l flicker_k vgs $vgs]
    set exponent [value $corner $device $l flicker_af vgs $vgs]
    if {abs($exponent - 1) < 1e-6} {
        set integral [expr {log($fh / $fl)}]
    } else {
        set integral [expr {(pow($fh, 1 - $exponent) - pow($fl, 1 - $exponent)) / (1 - $exponent)}]
    }
    expr {$coefficient / ($w * $l) * $integral}
}

# Channel thermal noise factor, the white drain current density over 4kT gm
proc gopsat::size::gamma {corner device l vgs} {
    set table [dict get $corner table]
    set levels [tabulated $corner $device $l thermal_gamma vgs]
    set vgs [expr {min(max($vgs, [lindex $levels 0]), [lindex $levels end])}]
    value $corner $device $l thermal_gamma vgs $vgs
}

# Pelgrom coefficient of VTH in V um, read from the kit's global parameters
proc gopsat::size::mismatch {device} {
    variable global_file
    set path [file join $::env(PDK_ROOT) $global_file]
    if {![file readable $path]} {
        error "cannot read $path for the mismatch of $device"
    }
    set text [gopsat::ngspice::read_file $path]
    if {![regexp "sw_mm_vth0_${device}\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]} {
        error "$path: no sw_mm_vth0_$device"
    }
    return $value
}

# area of a finger cell drawn at another L, taking the gate along the
# shorter side of the box
proc gopsat::size::finger_area {cell l} {
    lassign [cell_box $cell] width height
    set drawn [dict get [leaf_params $cell] l]
    expr {(min($width, $height) + $l - $drawn) * max($width, $height)}
}

proc gopsat::size::cell_area {cell} {
    lassign [cell_box $cell] width height
    expr {$width * $height}
}

# bounding box of a leaf cell in um, from its layout
proc gopsat::size::cell_box {cell} {
    set path [file join $gopsat::root mag $cell.mag]
    set text [gopsat::ngspice::read_file $path]
    set scale 1.0
    if {[regexp {magscale\s+(\d+)\s+(\d+)} $text -> top bottom]} {
        set scale [expr {double($top) / $bottom}]
    }
    if {[regexp {FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $text -> x1 y1 x2 y2]} {
    } else {
        set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
        foreach {- a b c d} [regexp -all -inline {\nrect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text] {
            set x1 [expr {min($x1, $a)}]
            set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]
            set y2 [expr {max($y2, $d)}]
        }
        if {$x1 == Inf} {
            error "$path: no geometry"
        }
    }
    # Magic's sky130A grid is 0.01 um, halved by magscale 1 2
    set grid [expr {0.01 * $scale}]
    list [expr {($x2 - $x1) * $grid}] [expr {($y2 - $y1) * $grid}]
}

# parameters of a leaf cell from mag/cells.tsv
proc gopsat::size::leaf_params {cell} {
    set rows [gopsat::leaf::read_table [file join $gopsat::root mag cells.tsv]]
    if {![dict exists $rows $cell]} {
        error "mag/cells.tsv has no cell $cell"
    }
    dict get $rows $cell params
}

# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

# Ideal second-order 1-bit loop, states in units of the reference. int2 takes
# a2 v1 and feeds back 2 a1 a2, which gives the NTF (1 - z^-1)^2. Returns the
# peaks of |v1| and |v2|.
proc gopsat::size::loop {a1 a2 amplitude samples cycles} {
    set feedback [expr {2.0 * $a1 * $a2}]
    set step [expr {2.0 * acos(-1) * $cycles / $samples}]
    set v1 0.0
    set v2 0.0
    set peak1 0.0
    set peak2 0.0
    for {set n 0} {$n < $samples} {incr n} {
        set y [expr {$v2 >= 0 ? 1.0 : -1.0}]
        set u [expr {$amplitude * sin($step * $n)}]
        set next [expr {$v1 + $a1 * ($u - $y)}]
        set v2 [expr {$v2 + $a2 * $v1 - $feedback * $y}]
        set v1 $next
        set peak1 [expr {max($peak1, abs($v1))}]
        set peak2 [expr {max($peak2, abs($v2))}]
    }
    list $peak1 $peak2
}

# Peak state at the tone and at the largest stable amplitude, which is the
# last amplitude before the first one whose second state leaves the bound.
proc gopsat::size::loop_scan {a1 targets} {
    variable stable_bound
    variable amplitude_top
    variable amplitude_step
    set a2 [dict get $targets a2]
    set samples [dict get $targets loop_samples]
    set cycles [dict get $targets loop_cycles]
    set tone [expr {pow(10, [dict get $targets tone_dbfs] / 20.0)}]

    lassign [loop $a1 $a2 $tone $samples $cycles] tone_peak tone_second
    if {$tone_second > $stable_bound * $a1} {
        error "size: the ideal loop with a1 = $a1 is unstable at [dict get $targets tone_dbfs] dBFS"
    }
    set stable ""
    set count [expr {int(round($amplitude_top / $amplitude_step))}]
    for {set i 1} {$i <= $count} {incr i} {
        set amplitude [expr {$i * $amplitude_step}]
        lassign [loop $a1 $a2 $amplitude $samples $cycles] peak second
        if {$second > $stable_bound * $a1} {
            break
        }
        set stable [list $amplitude $peak]
    }
    if {$stable eq ""} {
        error "size: the ideal loop with a1 = $a1 is unstable at every amplitude"
    }
    dict create a1 $a1 tone $tone tone_peak $tone_peak \
        stable [lindex $stable 0] stable_peak [lindex $stable 1]
}

# SNDR of the ideal loop at the tone level, the power average over the tone
# frequencies, each a coherent sine of whole cycles with a Hann window. The
# signal takes the bin of the tone and two either side, and the rest of the
# band up to fs/(2 OSR) is noise and distortion.
proc gopsat::size::loop_sndr {a1 targets} {
    package require math::fourier
    set a2 [dict get $targets a2]
    set feedback [expr {2.0 * $a1 * $a2}]
    set samples [dict get $targets loop_samples]
    set band [expr {int($samples / (2 * [dict get $targets osr]))}]
    set amplitude [expr {pow(10, [dict get $targets tone_dbfs] / 20.0)}]
    set pi [expr {acos(-1)}]
    set ratios {}
    foreach cycles [dict get $targets sndr_cycles] {
        if {$cycles < 3 || $cycles > $band - 3 || $cycles != int($cycles)} {
            error "size: sndr tone of $cycles cycles is not a whole number inside the band (3 to [expr {$band - 3}])"
        }
        set v1 0.0
        set v2 0.0
        set windowed {}
        for {set n 0} {$n < $samples} {incr n} {
            set y [expr {$v2 >= 0 ? 1.0 : -1.0}]
            set u [expr {$amplitude * sin(2 * $pi * $cycles * $n / $samples)}]
            set next [expr {$v1 + $a1 * ($u - $y)}]
            set v2 [expr {$v2 + $a2 * $v1 - $feedback * $y}]
            set v1 $next
            lappend windowed [expr {$y * 0.5 * (1 - cos(2 * $pi * $n / $samples))}]
        }
        set spectrum [::math::fourier::dft $windowed]
        set signal 0.0
        set noise 0.0
        for {set k 1} {$k <= $band} {incr k} {
            lassign [lindex $spectrum $k] real imaginary
            set power [expr {$real * $real + $imaginary * $imaginary}]
            if {abs($k - $cycles) <= 2} {
                set signal [expr {$signal + $power}]
            } else {
                set noise [expr {$noise + $power}]
            }
        }
        lappend ratios [expr {$noise / $signal}]
    }
    set mean [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}]
    set figures [lmap ratio $ratios {expr {-10 * log10($ratio)}}]
    dict create sndr [expr {-10 * log10($mean)}] \
        low [tcl::mathfunc::min {*}$figures] high [tcl::mathfunc::max {*}$figures] ratio $mean
}

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

# 1. Cs from the kT/C share of the noise row, at the corner with the least
# unit capacitance for its temperature.
proc gopsat::size::sampling_cap {design unit} {
    variable k
    set targets [dict get $design targets]
    set share [expr {[dict get $targets noise_share] * pow([dict get $targets noise_most], 2)}]
    set osr [dict get $targets osr]
    set needs [dict create]
    dict for {name corner} [dict get $design corners] {
        set capacitance [unit_cap $corner {*}$unit]
        dict set needs $name [expr {4 * $k * [kelvin $corner] / ($osr * $share * $capacitance)}]
    }
    lassign [worst $needs max] corner units
    dict create units [expr {int(ceil($units - 1e-9))}] corner $corner exact $units
}

# 2. Output swing of the folded cascode at a corner. The sink and the NMOS
# cascode stand under the output and the PMOS cascode and load over it,
# each at its saturation voltage plus the margin.
proc gopsat::size::swing {corner targets} {
    set margin [dict get $targets vds_margin]
    set drops {}
    foreach name {sink ncascode pcascode load} {
        lappend drops [expr {[vdsat $corner [dict get $targets gm_id_$name]] + $margin}]
    }
    lassign $drops sink ncascode pcascode load
    set low [expr {$sink + $ncascode}]
    set high [expr {[dict get $corner vdd] - $pcascode - $load}]
    dict create low $low high $high span [expr {$high - $low}] \
        sink $sink ncascode $ncascode pcascode $pcascode load $load
}

# a1 and full scale: the largest a1 whose full scale still reaches the least
# that the targets allow, because a larger a1 keeps Ci, the OTA's load and
# the area small. vcmo is a fixed share of VDD, set to the centre of the
# stack's range at the swing corner, and the range gives up the common-mode
# window at both ends.
proc gopsat::size::scale {design} {
    set targets [dict get $design targets]
    set name [dict get $targets swing_corner]
    set corner [dict get $design corners $name]
    set swing [swing $corner $targets]
    set least [dict get $targets full_scale_least]
    set tried {}
    set ratios [lsort -command {apply {{x y} {
        expr {[gopsat::size::ratio_value $x] < [gopsat::size::ratio_value $y] ? 1 : -1}
    }}} [dict get $targets a1_choices]]
    set usable [expr {[dict get $swing span] - 2 * [dict get $targets cm_window]}]
    set vcmo [expr {round(1000 * ([dict get $swing low] + [dict get $swing high]) / (2 * [dict get $corner vdd])) / 1000.0}]
    foreach ratio $ratios {
        set scan [loop_scan [ratio_value $ratio] $targets]
        set full [expr {floor(1000 * $usable / [dict get $scan tone_peak]) / 1000.0}]
        lappend tried [list $ratio $full]
        if {$full >= $least - 1e-12} {
            return [dict merge $scan [dict create ratio $ratio full_scale $full swing $swing \
                vcmo $vcmo usable $usable tried $tried]]
        }
    }
    lassign [lindex $tried end] ratio full
    unmet "full scale (a1 = $ratio)" $name "$full V" "$least V"
}

# Unit counts. A ratio p/q needs Cs in multiples of p units.
proc gopsat::size::capacitors {design cs_units ratio unit} {
    lassign [split $ratio /] top bottom
    set cs [expr {int(ceil(double($cs_units) / $top)) * $top}]
    set ci [expr {$cs * $bottom / $top}]
    set targets [dict get $design targets]
    set cs2 [dict get $targets cs2_ratio]
    set values [dict create]
    dict for {name corner} [dict get $design corners] {
        set unit_c [unit_cap $corner {*}$unit]
        dict set values $name [dict create unit $unit_c cs [expr {$cs * $unit_c}] \
            ci [expr {$ci * $unit_c}] cs2 [expr {$cs2 * $cs * $unit_c}] \
            bottom [expr {[bottom_cap $corner {*}$unit]}]]
    }
    dict create cs_units $cs ci_units $ci values $values
}

# 3. Phases in one period, p1 rising at 0. Times are of the 50 % points.
proc gopsat::size::timing {targets} {
    set period [expr {1.0 / [dict get $targets fs]}]
    set half [expr {$period / 2}]
    set gap [dict get $targets nonoverlap]
    set lead [dict get $targets early_lead]
    set edge [dict get $targets clock_edge]
    set phases [dict create \
        p1  [list 0.0 [expr {$half - $gap}]] \
        p1e [list 0.0 [expr {$half - $gap - $lead}]] \
        p2  [list $half [expr {$period - $gap}]] \
        p2e [list $half [expr {$period - $gap - $lead}]]]
    set window [expr {$half - $gap - $lead - $edge}]
    if {$window <= 0} {
        error "size: the phases leave no window (half period [format %.3g $half] s, gap $gap s, lead $lead s)"
    }
    if {[dict get $targets settle_most] > $window} {
        unmet "settle window" all "[format %.3g $window] s" "[dict get $targets settle_most] s"
    }
    dict create period $period phases $phases edge $edge \
        sample $window integrate $window recover $window
}

# Voltages at a corner. Input and references are centred on VDD/2 and the
# output swings about vcmo, given as a share of VDD, over the range the loop
# uses, inside the common-mode window.
proc gopsat::size::levels {corner full_scale span vcmo} {
    variable level_count
    set vdd [dict get $corner vdd]
    set middle [expr {$vdd / 2}]
    set low [expr {$middle - $full_scale / 2}]
    set high [expr {$middle + $full_scale / 2}]
    set inputs {}
    for {set i 0} {$i < $level_count} {incr i} {
        lappend inputs [expr {$low + ($high - $low) * $i / ($level_count - 1)}]
    }
    set outputs {}
    for {set i 0} {$i < $level_count} {incr i} {
        lappend outputs [expr {$vcmo * $vdd - $span / 2 + $span * $i / ($level_count - 1)}]
    }
    dict create vdd $vdd middle $middle vcmo [expr {$vcmo * $vdd}] refn $low refp $high inputs $inputs \
        outputs $outputs
}

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

# finger W and L of a switch type
proc gopsat::size::finger {type} {
    variable devices
    if {$type eq "tg"} {
        set type nlvt
    }
    set params [leaf_params swfinger_$type]
    list [dict get $params w] [dict get $params l]
}

proc gopsat::size::ron {corner type fingers vin} {
    variable devices
    set table [dict get $corner table]
    set vdd [dict get $corner vdd]
    lassign [finger $type] w l
    set width [expr {$w * $fingers}]
    switch -- $type {
        nlvt - nvt { gopsat::eq::ron_switch $table [dict get $devices $type] $width $l $vdd $vin 0 }
        plvt       { gopsat::eq::ron_switch $table [dict get $devices $type] $width $l 0 $vin $vdd }
        tg {
            lassign [finger plvt] wp lp
            gopsat::eq::ron_switch_tg $table $width $l [expr {$wp * $fingers}] $lp $vdd $vin
        }
    }
}

# off current between two terminals, gate at the rail that holds it off and
# body at the other rail
proc gopsat::size::leak {corner type fingers a b} {
    variable devices
    set table [dict get $corner table]
    set vdd [dict get $corner vdd]
    set vds [expr {max(abs($a - $b), 0.05)}]
    set total 0.0
    foreach part [expr {$type eq "tg" ? {nlvt plvt} : [list $type]}] {
        lassign [finger $part] w l
        set width [expr {$w * $fingers}]
        if {$part eq "plvt"} {
            set vgs [expr {max($a, $b) - $vdd}]
            set vsb [expr {$vdd - max($a, $b)}]
        } else {
            set vgs [expr {-min($a, $b)}]
            set vsb [expr {min($a, $b)}]
        }
        set total [expr {$total + [gopsat::eq::off_leak $table [dict get $devices $part] $width $vgs $vds $vsb]}]
    }
    return $total
}

# charge step on c when the switch opens at vin
proc gopsat::size::charge_step {corner type fingers vin c} {
    variable devices
    set table [dict get $corner table]
    set vdd [dict get $corner vdd]
    set step 0.0
    foreach part [expr {$type eq "tg" ? {nlvt plvt} : [list $type]}] {
        lassign [finger $part] w l
        set width [expr {$w * $fingers}]
        if {$part eq "plvt"} {
            set step [expr {$step + [gopsat::eq::injection $table [dict get $devices $part] $width $l 0 $vin $c 0.5 $vdd]}]
        } else {
            set step [expr {$step + [gopsat::eq::injection $table [dict get $devices $part] $width $l $vdd $vin $c 0.5]}]
        }
    }
    return $step
}

proc gopsat::size::gate_area {type fingers} {
    set area 0.0
    foreach part [expr {$type eq "tg" ? {nlvt plvt} : [list $type]}] {
        lassign [finger $part] w l
        set area [expr {$area + $fingers * $w * $l}]
    }
    return $area
}

# One position. spec holds, per corner, the largest Ron, the levels it must
# conduct at, the off pairs with their largest current, and the charge
# limit with its capacitance. Every type is tried with the fewest fingers
# that meet Ron, then against its off current and its charge. The type of
# least gate area is kept.
proc gopsat::size::pick_switch {design position spec} {
    variable types
    variable max_fingers
    set corners [dict get $design corners]
    set chosen ""
    set rejected {}
    set misses {}
    foreach type $types {
        set fingers ""
        set best ""
        for {set count 1} {$count <= $max_fingers} {incr count} {
            set worst_ratio 0.0
            set worst_point ""
            dict for {name corner} $corners {
                set limit [dict get $spec $name ron]
                foreach vin [dict get $spec $name on] {
                    set r [ron $corner $type $count $vin]
                    if {$r / $limit > $worst_ratio} {
                        set worst_ratio [expr {$r / $limit}]
                        set worst_point [list $name $vin $r $limit]
                    }
                }
            }
            set best $worst_point
            if {$worst_ratio <= 1.0} {
                set fingers $count
                break
            }
        }
        if {$fingers eq ""} {
            lassign $best name vin r limit
            lappend rejected $type [format "Ron %s Ohm at %.3f V at %s with %d fingers, against %s Ohm" \
                [format %.4g $r] $vin $name $max_fingers [format %.4g $limit]]
            lappend misses [list [expr {$r / $limit}] $name "[format %.4g $r] Ohm" "[format %.4g $limit] Ohm"]
            continue
        }

        # off current
        set reason ""
        dict for {name corner} $corners {
            foreach {a b most} [dict get $spec $name off] {
                set current [leak $corner $type $fingers $a $b]
                if {$current > $most} {
                    set reason [format "off current %.3g A between %.3f and %.3f V at %s, against %.3g A" \
                        $current $a $b $name $most]
                    break
                }
            }
            if {$reason ne ""} break
        }

        # channel charge
        if {$reason eq "" && [dict exists $spec charge]} {
            lassign [dict get $spec charge] most c
            dict for {name corner} $corners {
                foreach vin [dict get $spec $name on] {
                    set step [charge_step $corner $type $fingers $vin [dict get $c $name]]
                    if {abs($step) > $most} {
                        set reason [format "channel charge step %.3g V at %.3f V at %s, against %.3g V" \
                            $step $vin $name $most]
                        break
                    }
                }
                if {$reason ne ""} break
            }
        }
        if {$reason ne ""} {
            lappend rejected $type $reason
            continue
        }

        set area [gate_area $type $fingers]
        set candidate [dict create type $type fingers $fingers area $area]
        if {$chosen eq ""} {
            set chosen $candidate
        } elseif {$area < [dict get $chosen area]} {
            lappend rejected [dict get $chosen type] [format "gate area %.3g um2 against %.3g um2 of %s" \
                [dict get $chosen area] $area $type]
            set chosen $candidate
        } else {
            lappend rejected $type [format "gate area %.3g um2 against %.3g um2 of %s" \
                $area [dict get $chosen area] [dict get $chosen type]]
        }
    }
    # With no type left, the type nearest its Ron names the settle row,
    # because the Ron limits come from the settle target.
    if {$chosen eq ""} {
        set reasons [join [lmap {type reason} $rejected {string cat "$type: $reason"}] "; "]
        if {[llength $misses]} {
            lassign [lindex [lsort -real -index 0 $misses] 0] ratio name best needed
            error "size: settle cannot be met at $name, best $best against $needed for switch $position ($reasons)"
        }
        error "size: switch $position cannot be met by any type ($reasons)"
    }
    dict set chosen rejected $rejected
    return $chosen
}

# 4. S1 to S4. The sampling path (S1, S2) must settle to the sample error
# within the settle target, and each switch takes half of it. The switches
# of the integrating path (S3 twice in series, S4) take the switch share of
# the settle target. S4 gets half of it and each S3 a quarter, because S4
# is held back by its channel charge and S3 is not.
proc gopsat::size::switches {design caps full_scale vcmi span vcmo timing} {
    variable sample_error
    variable band
    variable leak_error
    set targets [dict get $design targets]
    set half [expr {[dict get $timing period] / 2}]
    set specs [dict create]
    dict for {name corner} [dict get $design corners] {
        set settle [expr {[settle_target $design] / [dict get $design calibration $name]}]
        set values [dict get $caps values $name]
        set cs [dict get $values cs]
        set sampled [expr {$cs + [dict get $caps cs_units] * [dict get $values bottom]}]
        set sample_r [expr {$settle / (log(1.0 / $sample_error) * $sampled) / 2}]
        set integrate_r [expr {[dict get $targets switch_share] * $settle / (log(1.0 / $band) * $cs)}]
        set level [levels $corner $full_scale $span $vcmo]
        set inputs [dict get $level inputs]
        set refs [list [dict get $level refn] [dict get $level refp]]
        set stored [expr {$leak_error * $cs * $full_scale / $half}]

        set pairs1 {}
        foreach vin $inputs {
            foreach ref $refs {
                if {abs($vin - $ref) >= 0.05} {
                    lappend pairs1 $vin $ref [expr {$leak_error * $full_scale / (0.5 * $integrate_r)}]
                }
            }
        }
        set pairs3 {}
        foreach ref $refs {
            foreach vin $inputs {
                if {abs($vin - $ref) >= 0.05} {
                    lappend pairs3 $ref $vin $vin
                }
            }
        }
        dict set specs S1 $name [dict create ron $sample_r on $inputs off $pairs1]
        dict set specs S2 $name [dict create ron $sample_r on [list $vcmi] off [list $vcmi $vcmi $stored]]
        dict set specs S3 $name [dict create ron [expr {$integrate_r / 4}] on $refs off $pairs3]
        dict set specs S4 $name [dict create ron [expr {$integrate_r / 2}] on [list $vcmi] off [list $vcmi $vcmi $stored]]
        dict set charge $name $cs
    }
    # The top-plate switches inject a fixed charge, which reaches the output
    # through Ci as a common-mode step. The CMFB takes it out within the
    # cycle, and until then the output stack is held in saturation by its
    # margin, so the step at the output is kept within that margin.
    set most [expr {[dict get $targets vds_margin] / [dict get $design a1]}]
    foreach position {S2 S4} {
        dict set specs $position charge [list $most $charge]
    }
    # S3 is off in p1 while S1 drives the bottom plate, so its off current
    # is held against the Ron of the S1 that was chosen, at each input
    set chosen [dict create]
    foreach position {S2 S4 S1 S3} {
        if {$position eq "S3"} {
            set s1 [dict get $chosen S1]
            dict for {name corner} [dict get $design corners] {
                set pairs {}
                foreach {ref vin -} [dict get $specs S3 $name off] {
                    set r1 [ron $corner [dict get $s1 type] [dict get $s1 fingers] $vin]
                    lappend pairs $ref $vin [expr {$leak_error * $full_scale / $r1}]
                }
                dict set specs S3 $name off $pairs
            }
        }
        dict set chosen $position [pick_switch $design $position [dict get $specs $position]]
        dict set chosen $position limits [dict get $specs $position]
    }

    # S3 and S4 each get a dummy of half their fingers, so both are even
    foreach position {S3 S4} {
        set fingers [dict get $chosen $position fingers]
        if {$fingers % 2} {
            dict set chosen $position fingers [incr fingers]
            dict set chosen $position area [gate_area [dict get $chosen $position type] $fingers]
        }
    }
    return $chosen
}

# Input common mode. The tail must keep its saturation voltage and the
# margin under VDD at the swing corner, which bounds vcmi from above. Where
# S4 closes, the bottom plate steps by up to the full scale and the top
# plate and summing node share the step with Cin and with Ci in series with
# the output load, so the summing node falls by FS Cs/(Cs + Cin + Ci CL/(Ci
# + CL)) and must stay above ground by the margin. Where S4 opens, its
# half-size dummy takes back the channel charge that S4 leaves on the
# summing node. Without an OTA yet, the output is taken as held. The lowest
# vcmi is taken, rounded up to 10 mV, because the NMOS top-plate switches
# then have the most overdrive.
proc gopsat::size::input_common_mode {design gm_id full_scale ratio {loads {}}} {
    set targets [dict get $design targets]
    set corner [dict get $design corners [dict get $targets swing_corner]]
    set device sky130_fd_pr__pfet_01v8_lvt
    set l [dict get [leaf_params quad] l]
    set vgs [vgs_for $corner $device $l gm_id $gm_id]
    set tail [expr {[vdsat $corner [dict get $targets gm_id_load]] + [dict get $targets vds_margin]}]
    set high [expr {[dict get $corner vdd] - $tail - $vgs}]
    set a1 [ratio_value $ratio]
    set drop [expr {$full_scale * $a1 / ($a1 + 1)}]
    set where held
    dict for {name load} $loads {
        dict with load {
            set here [expr {$full_scale * $cs / ($cs + $cin + $ci * $cl / ($ci + $cl))}]
        }
        if {$where eq "held" || $here > $drop} {
            set drop $here
            set where $name
        }
    }
    set vcmi [expr {ceil(100 * ($drop + [dict get $targets vds_margin]) - 1e-6) / 100.0}]
    if {$vcmi > $high} {
        unmet "input common mode" [dict get $targets swing_corner] "[format %.3f $high] V" \
            "at least [format %.2f $vcmi] V"
    }
    dict create vcmi $vcmi high $high vsg $vgs tail $tail drop $drop where $where
}

# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

# Current density of a device at a gm/ID, at the design corner
proc gopsat::size::density {corner device l gm_id} {
    value $corner $device $l id_w vgs [vgs_for $corner $device $l gm_id $gm_id]
}

# Figures of one OTA candidate at one corner. ota holds the currents and
# widths, context the capacitors, switches and levels of that corner.
proc gopsat::size::ota_corner {corner ota context} {
    variable k
    variable band
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8_lvt
    dict with ota {}
    dict with context {}
    set pi [expr {acos(-1)}]

    # operating points
    set op1 [operating $corner $pfet $l_input [expr {$i1 / $w1}]]
    set op2 [operating $corner $nfet $l_source [expr {($i1 + $i2) / $w2}]]
    set op3 [operating $corner $nfet $l_cascode [expr {$i2 / $w3}]]
    set op4 [operating $corner $pfet $l_pcascode [expr {$i2 / $w4}]]
    set op5 [operating $corner $pfet $l_source [expr {$i2 / $w5}]]
    set gm1 [expr {[dict get $op1 gm_id] * $i1}]
    set gm2 [expr {[dict get $op2 gm_id] * ($i1 + $i2)}]
    set gm3 [expr {[dict get $op3 gm_id] * $i2}]
    set gm4 [expr {[dict get $op4 gm_id] * $i2}]
    set gm5 [expr {[dict get $op5 gm_id] * $i2}]

    # Gain at every output level the loop uses. The sink and the load sit
    # at their drops, and the cascodes take the rest of the way to the
    # output, so the gain falls towards both ends of the swing.
    set vdd [dict get $corner vdd]
    set gds1 [expr {$gm1 / [intrinsic $corner $pfet $l_input [dict get $op1 vgs] \
        [expr {$vcmi + [dict get $op1 vgs] - $sink_drop}]]}]
    set gds2 [expr {$gm2 / [intrinsic $corner $nfet $l_source [dict get $op2 vgs] $sink_drop]}]
    set gds5 [expr {$gm5 / [intrinsic $corner $pfet $l_source [dict get $op5 vgs] $load_drop]}]
    set gains {}
    foreach vout $outputs {
        set casc_n [intrinsic $corner $nfet $l_cascode [dict get $op3 vgs] [expr {$vout - $sink_drop}]]
        set casc_p [intrinsic $corner $pfet $l_pcascode [dict get $op4 vgs] [expr {$vdd - $load_drop - $vout}]]
        set down [expr {$casc_n / ($gds1 + $gds2)}]
        set up [expr {$casc_p / $gds5}]
        lappend gains $vout [expr {$gm1 * $down * $up / ($down + $up)}]
    }
    lassign [worst $gains min] gain_level av

    # capacitances per side
    set cov_p [value $corner $pfet $l_input cov vgs -1.0]
    set cgg1 [expr {$gm1 / (2 * $pi * [dict get $op1 ft])}]
    set cin [expr {$cgg1 + $cov_p * $w1 + $top_plate}]
    set cov_n3 [value $corner $nfet $l_cascode cov vgs -1.0]
    set cov_p4 [value $corner $pfet $l_pcascode cov vgs -1.0]
    set self [expr {2 * ($cov_n3 * $w3 + $cov_p4 * $w4)}]
    set cgate2 [expr {$gm2 / (2 * $pi * [dict get $op2 ft])}]

    # Drain junctions of the fingers on the output and the fold node, at
    # the reverse bias of the output's centre and of the planned sink drop.
    # The input pair's well is the tail.
    set table [dict get $corner table]
    set finger [expr {$w3 / $n3}]
    set vout [dict get $context vcmo]
    set junction_out [expr {$n3 * [gopsat::eq::junction $table $nfet $finger $vout]
        + $n4 * [gopsat::eq::junction $table $pfet $finger [expr {$vdd - $vout}]]}]
    set tail [expr {$vcmi + [dict get $op1 vgs]}]
    set units [expr {4 * $quads}]
    set junction_fold [expr {($n2 + $n3) * [gopsat::eq::junction $table $nfet $finger $sink_drop]
        + $units * [gopsat::eq::junction $table $pfet [expr {$w1 / $units}] [expr {$tail - $sink_drop}]]}]
    set cl [expr {$cmfb + $wiring + $self + $ci_bottom + $int2_off + $junction_out}]

    # integration in p2, from the largest step
    set feedback [gopsat::eq::beta $ci $cs $cin]
    set tau2 [expr {[gopsat::eq::tau_amp $cl $ci $cs $cin $gm1] + $r_integrate * $cs}]
    set linear [expr {1.0 / [dict get $op1 gm_id]}]
    set slew_current [expr {min($i1, $i2)}]
    set step [expr {$a1 * abs([lindex [largest $bottom_steps] 1])}]
    set absolute [expr {$band * $step}]
    lassign [settling $step $linear $feedback $tau2 [expr {$cl + (1 - $feedback) * $ci}] \
        $slew_current $absolute] ts_p2 slew_p2

    # recovery in p1 from int2's kick
    set kick [expr {$cs2 * ($peak_side + $full_scale / 2)}]
    set load1 [expr {$cl + $cs2 + $refresh}]
    set feedback1 [gopsat::eq::beta $ci $sum_node $cin]
    set tau1 [expr {[gopsat::eq::tau_amp $load1 $ci $sum_node $cin $gm1] + $r_int2 * $cs2}]
    set jump [expr {$kick / ($load1 + $ci * ($cin + $sum_node) / ($ci + $cin + $sum_node))}]
    lassign [settling $jump $linear $feedback1 $tau1 [expr {$load1 + (1 - $feedback1) * $ci}] \
        $slew_current $absolute] ts_p1 slew_p1

    # Phase margin at the loop's unity-gain frequency, the higher of p1 and
    # p2, with the fold node's pole. The load node carries no differential
    # signal, because the loads' gates are fixed, so it takes no pole.
    set cov_n2 [value $corner $nfet $l_source cov vgs -1.0]
    set fold [expr {$gm3 / (2 * $pi * ($gm3 / (2 * $pi * [dict get $op3 ft]) + $cov_n2 * $w2 + $cov_p * $w1
        + $junction_fold))}]
    set unities [list [expr {$feedback * $gm1 / (2 * $pi * ($cl + (1 - $feedback) * $ci))}] \
        [expr {$feedback1 * $gm1 / (2 * $pi * ($load1 + (1 - $feedback1) * $ci))}]]
    lassign [phase_margin $unities $av $fold] unity margin

    # noise
    set kelvin [kelvin $corner]
    set ktc [gopsat::eq::ktc_in $kelvin $cs $osr]
    set factor [expr {[gamma $corner $pfet $l_input [dict get $op1 vgs]]
        + [gamma $corner $nfet $l_source [dict get $op2 vgs]] * $gm2 / $gm1
        + [gamma $corner $pfet $l_source [dict get $op5 vgs]] * $gm5 / $gm1}]
    set density [expr {2 * 4 * $k * $kelvin * $factor / $gm1}]
    set white [expr {sqrt([gopsat::eq::amp_noise $density $cl $ci $cs $cin $gm1 $r_integrate] / $osr)}]
    set flicker [expr {sqrt(2 * [flicker $corner $pfet $l_input $w1 [dict get $op1 vgs] $f_low $f_high]
        + 2 * pow($gm2 / $gm1, 2) * [flicker $corner $nfet $l_source $w2 [dict get $op2 vgs] $f_low $f_high]
        + 2 * pow($gm5 / $gm1, 2) * [flicker $corner $pfet $l_source $w5 [dict get $op5 vgs] $f_low $f_high])}]
    set noise [expr {sqrt($ktc * $ktc + $white * $white + $flicker * $flicker)}]

    # coefficient, from the finite gain
    set coef [expr {-[gopsat::eq::gain_error $av $ci $cs $cin]}]

    dict create gm1 $gm1 gm2 $gm2 gm5 $gm5 factor $factor av $av gain_db [expr {20 * log10($av)}] \
        gain_level $gain_level \
        cin $cin cl $cl cgate2 $cgate2 junction_out $junction_out junction_fold $junction_fold beta $feedback beta_p1 $feedback1 tau_p2 $tau2 tau_p1 $tau1 \
        ts_p2 $ts_p2 ts_p1 $ts_p1 slew_p2 $slew_p2 slew_p1 $slew_p1 kick $kick jump $jump \
        ktc $ktc white $white flicker $flicker noise $noise coef $coef \
        fold_pole $fold unity $unity phase_margin $margin \
        vgs1 [dict get $op1 vgs] vgs2 [dict get $op2 vgs] vgs3 [dict get $op3 vgs] \
        vgs4 [dict get $op4 vgs] vgs5 [dict get $op5 vgs] \
        gm_id1 [dict get $op1 gm_id] gm_id2 [dict get $op2 gm_id] gm_id5 [dict get $op5 gm_id]
}

# Static common-mode error of the output. The vbn and vbp diodes are
# cascoded, so the vbn diode sits at the fold node's VDS as the sinks do
# and the vbp diode at the loads' VSD. The tail has a diode of its own,
# vbpt, over a replica of the input pair, so it sits near the tail's VSD.
# What is left is the replica's error and the mirrors into the vbp and
# vbpt branches, whose drains sit at vbp. The vcmfb fingers take up the
# difference, and the SC CMFB moves the output common mode by as much as it
# moves vcmfb. Returns the error with every sink finger on vcmfb, which the
# share divides.
proc gopsat::size::common_mode {corner ota plan replica vcmi sink_drop load_drop} {
    variable lookups
    set key [list common_mode [dict get $corner table file] [dict get $corner vdd] $plan $replica $vcmi $sink_drop $load_drop]
    if {![dict exists $lookups $key]} {
        set nfet sky130_fd_pr__nfet_01v8_lvt
        set pfet sky130_fd_pr__pfet_01v8_lvt
        dict with plan {}
        set vdd [dict get $corner vdd]
        set vgs1 [dict get [operating $corner $pfet $l_input $density_in] vgs]
        set op2 [operating $corner $nfet $l_source [expr {$finger_n / $width}]]
        set vgs5 [dict get [operating $corner $pfet $l_source [expr {$finger_p / $width}]] vgs]
        set vgs_replica [vgs_for $corner $pfet $l_input id_w $replica]
        dict set lookups $key [list \
            [mirror_ratio $corner $pfet $l_source $vgs5 [expr {$vdd - $vcmi - $vgs1}] [expr {$vdd - $vgs_replica}]] \
            [mirror_ratio $corner $nfet $l_source [dict get $op2 vgs] [expr {$vdd - $vgs5}] $sink_drop] \
            [dict get $op2 gm_id]]
    }
    lassign [dict get $lookups $key] source branch gm_id
    set i1 [dict get $ota i1]
    set i2 [dict get $ota i2]
    expr {($branch * ($i1 * $source + $i2) - ($i1 + $i2)) / ($gm_id * ($i1 + $i2))}
}

# Current density of the tail's replica, a PMOS of the input pair's length
# with its gate at ground, whose VSG at the swing corner is the input
# pair's plus vcmi, so that the tail's diode sits at the tail's VSD.
proc gopsat::size::replica_density {design plan vcmi} {
    set corner [dict get $design corners [dict get $plan design_corner]]
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set l [dict get $plan l_input]
    set vgs [expr {[dict get [operating $corner $pfet $l [dict get $plan density_in]] vgs] + $vcmi}]
    value $corner $pfet $l id_w vgs $vgs
}

# Phase margin of the worse of the loops, each with a dominant pole whose
# unity-gain frequency alone is given, and one more pole. The margin is
# taken at that frequency, because the fold node's pole turns the phase
# well before it lowers the magnitude. Returns the frequency and margin.
proc gopsat::size::phase_margin {unities gain pole} {
    set unity [tcl::mathfunc::max {*}$unities]
    set degrees [expr {180.0 / acos(-1)}]
    list $unity [expr {180.0 - $degrees * (atan($gain) + atan($unity / $pole))}]
}

# Slewing until the input of the OTA is back within ID/gm, then linear
# settling into the band. Returns the time and the slewing part.
proc gopsat::size::settling {step linear feedback tau load current band} {
    set edge [expr {$linear / (2 * $feedback)}]
    set slew 0.0
    set start $step
    if {$step > $edge} {
        set slew [gopsat::eq::slew_time [expr {$step - $edge}] $load $current]
        set start $edge
    }
    if {$band >= $start} {
        return [list $slew $slew]
    }
    list [expr {$slew + [gopsat::eq::t_settle $tau [expr {$band / $start}]]}] $slew
}

# Capacitances, resistances and levels that the OTA sees at each corner
# The refresh capacitors of the CMFB join the output in p1, so the
# integration in p2 sees the sense capacitors alone.
proc gopsat::size::contexts {design caps scale switches sense refresh} {
    variable devices
    set targets [dict get $design targets]
    set full [dict get $scale full_scale]
    set span [dict get $scale usable]
    set int2 [dict get $switches [dict get $targets int2_switch]]
    set result [dict create]
    dict for {name corner} [dict get $design corners] {
        set values [dict get $caps values $name]
        set table [dict get $corner table]
        set level [levels $corner $full $span [dict get $scale vcmo]]

        # parasitics of the switches on the top plate and the output
        set overlap {}
        foreach position {S2 S4} {
            set type [dict get $switches $position type]
            set part [expr {$type eq "tg" ? "nlvt" : $type}]
            lassign [finger $part] w l
            set width [expr {$w * [dict get $switches $position fingers] * ($type eq "tg" ? 2 : 1)}]
            lappend overlap [expr {$width * [value $corner [dict get $devices $part] $l cov vgs -1.0]}]
        }
        lassign $overlap top2 top4
        set type [dict get $int2 type]
        set part [expr {$type eq "tg" ? "nlvt" : $type}]
        lassign [finger $part] w l
        set int2_off [expr {$w * [dict get $int2 fingers] * ($type eq "tg" ? 2 : 1)
            * [value $corner [dict get $devices $part] $l cov vgs -1.0]}]

        # switch resistances at their worst level
        set vcmi [dict get $switches vcmi]
        set r3 0.0
        foreach ref [list [dict get $level refn] [dict get $level refp]] {
            set r3 [expr {max($r3, [ron $corner [dict get $switches S3 type] [dict get $switches S3 fingers] $ref])}]
        }
        set r4 [ron $corner [dict get $switches S4 type] [dict get $switches S4 fingers] $vcmi]
        set r_int2 0.0
        foreach vout [dict get $level outputs] {
            set r_int2 [expr {max($r_int2, [ron $corner [dict get $int2 type] [dict get $int2 fingers] $vout])}]
        }

        # The largest step of the bottom plate in p2, from the input it
        # sampled to the DAC level
        set steps {}
        foreach vin [dict get $level inputs] {
            foreach vdac [list [dict get $level refn] [dict get $level refp]] {
                lappend steps [expr {$vdac - $vin}]
            }
        }

        set swing [dict get $scale swing]
        dict set result $name [dict create bottom_steps $steps \
            outputs [dict get $level outputs] vcmo [dict get $level vcmo] vcmi [dict get $switches vcmi] \
            sink_drop [dict get $swing sink] load_drop [dict get $swing load] \
            cs [dict get $values cs] ci [dict get $values ci] cs2 [dict get $values cs2] \
            ci_bottom [expr {[dict get $caps ci_units] * [dict get $values bottom]}] \
            cmfb [expr {$sense * [dict get $values unit]}] \
            refresh [expr {$refresh * [dict get $values unit]}] \
            wiring [dict get $targets int2_wiring] int2_off $int2_off \
            top_plate [expr {$top2 + $top4}] sum_node $top4 \
            r_integrate [expr {2 * $r3 + $r4}] r_int2 $r_int2 \
            a1 [dict get $scale a1] full_scale $full \
            peak_side [expr {[dict get $scale tone_peak] * $full / 2}] \
            osr [dict get $targets osr] \
            f_low [expr {[dict get $targets fs] / [dict get $targets loop_samples]}] \
            f_high [expr {[dict get $targets fs] / (2 * [dict get $targets osr])}]]
    }
    return $result
}

# One OTA candidate at a tail finger count, with its figures per corner
proc gopsat::size::candidate {design caps scale switches plan count} {
    variable quad_units
    variable max_sense
    set targets [dict get $design targets]
    dict with plan {}
    set i1 [expr {$count * $finger_p / 2}]
    set n5 [expr {max(1, int(round([dict get $targets branch_ratio] * $i1 / $finger_p)))}]
    set i2 [expr {$n5 * $finger_p}]
    set n2 [expr {max(1, int(round(($i1 + $i2) / $finger_n)))}]
    set n3 [expr {max(1, int(ceil($i2 / ($density_nc * $width) - 1e-9)))}]
    set n4 [expr {max(1, int(ceil($i2 / ($density_pc * $width) - 1e-9)))}]
    set quads [expr {max(1, int(ceil($i1 / ($density_in * $quad_width) - 1e-9)))}]
    set ota [dict create i1 $i1 i2 $i2 n0 $count n2 $n2 n3 $n3 n4 $n4 n5 $n5 quads $quads \
        w1 [expr {$quads * $quad_width}] w2 [expr {$n2 * $width}] w3 [expr {$n3 * $width}] \
        w4 [expr {$n4 * $width}] w5 [expr {$n5 * $width}] \
        l_input $l_input l_source $l_source l_cascode $l_cascode l_pcascode $l_pcascode]

    # The sink fingers on vcmfb take up what the mirrors leave over, so the
    # least share whose static common-mode error stays within the static
    # share of the window at every corner is kept, from the share of the
    # targets up.
    set nfet sky130_fd_pr__nfet_01v8_lvt
    variable cm_static_share
    set window [expr {$cm_static_share * [dict get $targets cm_window]}]
    set controlled [expr {max(1, int(round([dict get $targets cmfb_share] * $n2)))}]
    set replica [replica_density $design $plan [dict get $switches vcmi]]
    dict set ota replica $replica
    set full [dict create]
    dict for {name corner} [dict get $design corners] {
        dict set full $name [common_mode $corner $ota $plan $replica [dict get $switches vcmi] \
            [dict get $scale swing sink] [dict get $scale swing load]]
        set needed [expr {int(ceil($n2 * abs([dict get $full $name]) / $window - 1e-9))}]
        set controlled [expr {min($n2, max($controlled, $needed))}]
    }
    dict set ota n2_cmfb $controlled
    dict set ota cm_full $full
    set errors [dict map {name error} $full {expr {$error * $n2 / $controlled}}]
    dict set ota cm_static $errors

    # The CMFB switches' charge that the dummy leaves over moves the common
    # mode by about 8 mV at ff_hv on one sense unit and half of that on two
    # (supply bench, variant runs of 2026-12-25). Three units hold it under
    # 3 mV, beside the static error's share of the window.
    set sense_least 3

    # Sense capacitors from the speed of the common-mode loop at the design
    # corner. vcmfb carries the gate load of the vcmfb fingers of both
    # sides, so the sense capacitors pass 2 Cc/(2 Cc + Cg) of the output's
    # common mode to the gates, and the loop's time constant is the output's
    # common-mode load over that share of the vcmfb fingers' gm. The refresh
    # sets the level once a cycle, so the loop needs only one time constant
    # in the integration window, and larger sense capacitors would load the
    # output for nothing. The refresh capacitors are half the sense
    # capacitors and two units at least, so that the charge of one CMFB
    # switch finger stays inside the margin.
    set corner [dict get $design corners $design_corner]
    set values [dict get $caps values $design_corner]
    set unit [dict get $values unit]
    set op2 [operating $corner $nfet $l_source [expr {($i1 + $i2) / ($n2 * $width)}]]
    set share [expr {double($controlled) / $n2}]
    set gm [expr {$share * [dict get $op2 gm_id] * ($i1 + $i2)}]
    set cgate [expr {2 * $gm / (2 * acos(-1) * [dict get $op2 ft])}]
    set ci [dict get $values ci]
    set cs [dict get $values cs]
    set window [dict get $design window]
    for {set sense $sense_least} {$sense < 64} {incr sense} {
        set cc [expr {$sense * $unit}]
        set load [expr {$cc + [dict get $values cs2] + $ci * $cs / ($ci + $cs)}]
        set tau [expr {$load * (2 * $cc + $cgate) / (2 * $cc * $gm)}]
        if {$tau <= $window} {
            break
        }
    }
    dict set ota tau_cm $tau

    # The OTA's white noise falls as its load grows, so where the least
    # sense capacitors leave the noise over its target, more are tried:
    # doubling, then halving back to the least count that meets it.
    set least $sense
    set figures [load_figures $design $caps $scale $switches $ota $sense]
    if {[noise_short $design $figures]} {
        set low $sense
        set high ""
        for {set trial [expr {2 * $sense}]} {$trial <= $max_sense} {set trial [expr {2 * $trial}]} {
            set here [load_figures $design $caps $scale $switches $ota $trial]
            if {![noise_short $design $here]} {
                set high $trial
                set figures $here
                break
            }
            set low $trial
        }
        if {$high ne ""} {
            while {$high - $low > 1} {
                set middle [expr {($low + $high) / 2}]
                set here [load_figures $design $caps $scale $switches $ota $middle]
                if {[noise_short $design $here]} {
                    set low $middle
                } else {
                    set high $middle
                    set figures $here
                }
            }
            set sense $high
        }
    }
    dict set ota sense $sense
    dict set ota sense_least $least
    dict set ota refresh [refresh_units $sense]
    dict set ota figures $figures
    dict set ota current [expr {2 * $i1 + 2 * $i2 + [dict get $targets ibias] + 4 * $branch}]
    dict set ota gate_area [expr {2 * [dict get $ota w1] * $l_input + 2 * $count * $width * $l_source / 2
        + 2 * ([dict get $ota w2] + [dict get $ota w5]) * $l_source
        + 2 * [dict get $ota w3] * $l_cascode + 2 * [dict get $ota w4] * $l_pcascode}]
    return $ota
}

# Figures of an OTA at every corner with a given count of sense units
proc gopsat::size::load_figures {design caps scale switches ota sense} {
    variable lookups
    set refresh [refresh_units $sense]
    set key [list contexts $switches $sense $refresh]
    if {![dict exists $lookups $key]} {
        dict set lookups $key [contexts $design $caps $scale $switches $sense $refresh]
    }
    set contexts [dict get $lookups $key]
    set figures [dict create]
    dict for {name corner} [dict get $design corners] {
        dict set figures $name [ota_corner $corner $ota [dict get $contexts $name]]
    }
    return $figures
}

proc gopsat::size::refresh_units {sense} {
    expr {max(2, int(ceil($sense / 2.0 - 1e-9)))}
}

proc gopsat::size::noise_short {design figures} {
    set most [dict get $design targets noise_most]
    dict for {name here} $figures {
        if {[dict get $here noise] > $most} {
            return 1
        }
    }
    return 0
}

# Settle, noise and phase margin at every corner, the settle times as the
# calibration table scales them to the settle bench. Returns the worst
# shortfall as row, corner, value, target and how far short it is, or
# nothing when all are met.
proc gopsat::size::shortfall {design ota} {
    variable cm_static_share
    set targets [dict get $design targets]
    set worst ""
    set ratio 1.0
    dict for {name figures} [dict get $ota figures] {
        set factor [dict get $design calibration $name]
        set settle [settle_target $design]
        foreach {row key scale target} [list \
                settle_p2 ts_p2 1e9 $settle \
                settle_p1 ts_p1 1e9 $settle \
                noise noise 1e6 [dict get $targets noise_most]] {
            set value [dict get $figures $key]
            if {[string match settle_* $row]} {
                set value [expr {$value * $factor}]
            }
            if {$value / $target > $ratio} {
                set ratio [expr {$value / $target}]
                set worst [list $row $name [expr {$scale * $value}] [expr {$scale * $target}] $ratio]
            }
        }

        # The static common-mode error with every sink finger on vcmfb
        # takes up to the static share of the window, and the CMFB
        # switches' charge and the output's level the rest.
        set error [expr {abs([dict get $ota cm_full $name])}]
        set half [expr {$cm_static_share * [dict get $targets cm_window]}]
        if {$error / $half > $ratio} {
            set ratio [expr {$error / $half}]
            set worst [list cm_error $name [expr {1e3 * $error}] [expr {1e3 * $half}] $ratio]
        }

        # A margin under zero counts as far short.
        set margin [dict get $figures phase_margin]
        set least [dict get $targets phase_margin_least]
        set short [expr {$margin > 0 ? $least / $margin : 1e3}]
        if {$short > $ratio} {
            set ratio $short
            set worst [list phase_margin $name $margin $least $ratio]
        }
    }
    return $worst
}

# The calibration check passes a bench figure up to its tolerance off the
# table, so the calibrated settle time is held that much under the target.
proc gopsat::size::settle_target {design} {
    expr {[dict get $design targets settle_most] / (1 + $gopsat::calibration::tolerance)}
}

proc gopsat::size::meets {design ota} {
    expr {[shortfall $design $ota] eq ""}
}

# Current densities and bias fingers of one choice of input gm/ID and
# lengths, at the swing corner. ibias feeds the vbn diode, and the three
# branches it mirrors into run at the bias share of it.
proc gopsat::size::plan {design gm_id l_source l_cascode l_pcascode} {
    variable quad_units
    set targets [dict get $design targets]
    set design_corner [dict get $targets swing_corner]
    set corner [dict get $design corners $design_corner]
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set quad [leaf_params quad]
    set l_input [dict get $quad l]
    set width [lindex [finger nlvt] 0]
    set ibias [dict get $targets ibias]
    set density_n [density $corner $nfet $l_source [dict get $targets gm_id_sink]]
    set density_p [density $corner $pfet $l_source [dict get $targets gm_id_load]]
    set bias_n [expr {max(1, int(round($ibias / ($density_n * $width))))}]
    set mirror_n [expr {max(1, int(round([dict get $targets bias_share] * $bias_n)))}]
    set branch [expr {$ibias * $mirror_n / $bias_n}]
    set bias_p [expr {max(1, int(round($branch / ($density_p * $width))))}]
    set density_nc [density $corner $nfet $l_cascode [dict get $targets gm_id_ncascode]]
    set density_pc [density $corner $pfet $l_pcascode [dict get $targets gm_id_pcascode]]
    dict create design_corner $design_corner l_input $l_input \
        l_source $l_source l_cascode $l_cascode l_pcascode $l_pcascode \
        width $width quad_width [expr {$quad_units * [dict get $quad w]}] \
        density_in [density $corner $pfet $l_input $gm_id] \
        density_nc $density_nc density_pc $density_pc \
        bias_nc [expr {max(1, int(round($ibias / ($density_nc * $width))))}] \
        bias_pc [expr {max(1, int(round($branch / ($density_pc * $width))))}] \
        bias_n $bias_n mirror_n $mirror_n bias_p $bias_p branch $branch \
        finger_n [expr {$ibias / $bias_n}] finger_p [expr {$branch / $bias_p}]
}

# 5. The folded cascode for one input gm/ID. Every pair of source and
# cascode lengths is tried, the tail current is searched by bisection
# for the least that meets settle, noise and the phase margin, and the
# pair of least gate area that meets gain and current is kept.
proc gopsat::size::amplifier {design caps scale switches gm_id} {
    variable lengths
    variable max_steps
    set targets [dict get $design targets]

    set best ""
    set tried {}
    set misses {}
    set combos {}
    foreach l_source $lengths {
        foreach l_cascode $lengths {
            foreach l_pcascode $lengths {
                lappend combos [list $l_source $l_cascode $l_pcascode]
            }
        }
    }
    foreach combo $combos {
        lassign $combo l_source l_cascode l_pcascode
        set plan [plan $design $gm_id $l_source $l_cascode $l_pcascode]

        # Tail finger counts in steps of about 15 %, then bisection
        # between the last that fails and the first that meets. Noise
        # is not monotonic in the current, because the input pair and
        # its capacitance grow with it, so the scan comes first.
        set low 0
        set top ""
        set nearest ""
        set previous 0
        for {set k 0} {$k < $max_steps} {incr k} {
            set step [expr {max($previous + 1, int(round(pow(1.15, $k))))}]
            if {$step > $max_steps} {
                break
            }
            set previous $step
            set trial [candidate $design $caps $scale $switches $plan [expr {2 * $step}]]
            set short [shortfall $design $trial]
            if {$short eq ""} {
                set top $step
                set high $trial
                break
            }
            lassign $short row name value target ratio
            if {$nearest eq "" || $ratio < [lindex $nearest 0]} {
                set nearest [list $ratio $row $name $value $target [dict get $trial current]]
            }
            set low $step

            # The mirrors' common-mode error hardly moves with the current,
            # so a plan that misses it misses at every count.
            if {$row eq "cm_error"} {
                break
            }
        }
        if {$top eq ""} {
            lassign $nearest ratio row name value target current
            lappend tried [list $l_source $l_cascode $l_pcascode [format "%s %.4g against %.4g at %s, nearest at %.0f uA" \
                $row $value $target $name [expr {1e6 * $current}]]]
            lappend misses [lrange $nearest 0 4]
            continue
        }
        while {$top - $low > 1} {
            set middle [expr {($low + $top) / 2}]
            set trial [candidate $design $caps $scale $switches $plan [expr {2 * $middle}]]
            if {[meets $design $trial]} {
                set top $middle
                set high $trial
            } else {
                set low $middle
            }
        }
        set ota $high
        dict set ota plan $plan

        lassign [worst [dict map {name figures} [dict get $ota figures] {dict get $figures gain_db}] min] \
            gain_corner gain
        set current [dict get $ota current]
        lappend tried [list $l_source $l_cascode $l_pcascode [format "%.0f uA, %.1f dB" [expr {1e6 * $current}] $gain]]
        if {$gain < [dict get $targets gain_least]} {
            lappend misses [list [expr {[dict get $targets gain_least] / $gain}] ota_gain $gain_corner $gain \
                [dict get $targets gain_least]]
            continue
        }
        if {[better $ota $best [dict get $targets current_most]]} {
            set best $ota
        }
    }
    list $best $tried $misses
}

# Of two OTAs the one of least gate area is kept among those within the
# current target, because the area row is the one the long devices cost,
# and otherwise the one of least current.
proc gopsat::size::better {ota best most} {
    if {$best eq ""} {
        return 1
    }
    set inside [expr {[dict get $ota current] <= $most}]
    set best_inside [expr {[dict get $best current] <= $most}]
    if {$inside != $best_inside} {
        return $inside
    }
    if {$inside} {
        return [expr {[dict get $ota gate_area] < [dict get $best gate_area] - 1e-9}]
    }
    expr {[dict get $ota current] < [dict get $best current] - 1e-12}
}

# ------------------------------------------------------------------------------
# CMFB switches and bias branch
# ------------------------------------------------------------------------------

# The refresh capacitors move between the output and vcmfb in one phase and
# between vcmo and the bias level in the other. They must settle within the
# window, and their charge step is held like that of the top-plate switches.
proc gopsat::size::cmfb_switch {design caps scale timing refresh} {
    variable band
    variable leak_error
    set full [dict get $scale full_scale]
    set half [expr {[dict get $timing period] / 2}]
    set spec [dict create]
    dict for {name corner} [dict get $design corners] {
        set values [dict get $caps values $name]
        set cr [expr {$refresh * [dict get $values unit]}]
        set level [levels $corner $full [dict get $scale usable] [dict get $scale vcmo]]
        set stored [expr {$leak_error * [dict get $values cs] * $full / $half}]
        set off {}
        foreach vout [dict get $level outputs] {
            lappend off $vout [dict get $level middle] $stored
        }
        dict set spec $name [dict create ron [expr {[dict get $timing sample] / (log(1.0 / $band) * $cr)}] \
            on [dict get $level outputs] off $off]
        dict set charge $name $cr
    }
    dict set spec charge [list [dict get $design targets vds_margin] $charge]
    set chosen [pick_switch $design CMFB $spec]
    dict set chosen limits $spec
    return $chosen
}

# Cascode bias diode: of the lengths and of one to eight fingers, each
# under the plan's finger width and at least 0.42 um wide on a 10 nm grid,
# the one that comes nearest the wanted VGS at the branch current on the
# given side, the shortest on a tie. The vbnc
# diode errs low, which moves the fold node towards the sink and leaves the
# NMOS cascode its margin, and the vbpc diode errs high, which gives the
# loads their drop. A diode that misses by more than the margin would take
# the margin of the device under the cascode, so it stops the sizing.
proc gopsat::size::bias_diode {corner device vgs current width margin side} {
    variable lengths
    set best ""
    foreach l $lengths {
        set density [value $corner $device $l id_w vgs $vgs]
        for {set fingers 1} {$fingers <= 8} {incr fingers} {
            set exact [expr {$current / ($density * $fingers)}]
            if {$exact < 0.42} {
                break
            }

            # A wider finger lowers VGS, so the rounding goes with the side.
            set finger [expr {$side eq "below" ? ceil(100 * $exact - 1e-6) / 100.0 : floor(100 * $exact + 1e-6) / 100.0}]
            set finger [expr {max(0.42, min($width, $finger))}]
            set actual [vgs_for $corner $device $l id_w [expr {$current / ($fingers * $finger)}]]
            set error [expr {$side eq "below" ? $vgs - $actual : $actual - $vgs}]
            if {$error < -1e-6} {
                continue
            }
            if {$best eq "" || $error < [dict get $best error] - 1e-6} {
                set best [dict create l $l w $finger fingers $fingers vgs $actual wanted $vgs error $error]
            }
        }
    }
    if {$best eq "" || [dict get $best error] > $margin} {
        error "size: no length gives a $device diode within $margin V $side VGS = [format %.3f $vgs] V\
            at [format %.3g $current] A"
    }
    return $best
}

# The cascodes' sources sit a sink drop above ground and a load drop under
# VDD, so their VTH carries the body effect at that VSB.
proc gopsat::size::bias_branch {design ota} {
    set targets [dict get $design targets]
    set name [dict get $targets swing_corner]
    set corner [dict get $design corners $name]
    set figures [dict get $ota figures $name]
    set plan [dict get $ota plan]
    set margin [dict get $targets vds_margin]
    set nstack [expr {[vdsat $corner [dict get $targets gm_id_sink]] + $margin}]
    set pstack [expr {[vdsat $corner [dict get $targets gm_id_load]] + $margin}]
    set branch [dict get $plan branch]
    set width [dict get $plan width]
    set table [dict get $corner table]
    set i2 [dict get $ota i2]
    set vgs_n [gopsat::eq::vgs_body $table sky130_fd_pr__nfet_01v8_lvt [dict get $plan l_cascode] \
        [expr {$i2 / [dict get $ota w3]}] $nstack]
    set vgs_p [gopsat::eq::vgs_body $table sky130_fd_pr__pfet_01v8_lvt [dict get $plan l_pcascode] \
        [expr {$i2 / [dict get $ota w4]}] $pstack]

    # The tables hold ID at VDS = 0.6 V, and at the output's top the PMOS
    # cascode keeps only its own drop, where it carries less at the same
    # VSG. The VSG that restores its current there holds the loads' drop.
    set l4 [dict get $plan l_pcascode]
    set drop4 [expr {[vdsat $corner [dict get $targets gm_id_pcascode]] + $margin}]
    set ratio [mirror_ratio $corner sky130_fd_pr__pfet_01v8_lvt $l4 $vgs_p $drop4 0.6]
    set gm_id4 [value $corner sky130_fd_pr__pfet_01v8_lvt $l4 gm_id vgs $vgs_p]
    set drain_p [expr {-log($ratio) / $gm_id4}]
    set vgs_p [expr {$vgs_p + $drain_p}]
    set density [dict get $ota replica]
    set replica [dict create w [expr {max(0.42, round(100 * $branch / $density) / 100.0)}] \
        vgs [vgs_for $corner sky130_fd_pr__pfet_01v8_lvt [dict get $plan l_input] id_w $density]]
    dict create replica $replica drain_p $drain_p shift_n [expr {$vgs_n - [dict get $figures vgs3]}] shift_p [expr {$vgs_p - [dict get $figures vgs4]}] \
        vbnc [bias_diode $corner sky130_fd_pr__nfet_01v8_lvt [expr {$vgs_n + $nstack}] $branch $width $margin below] \
        vbpc [bias_diode $corner sky130_fd_pr__pfet_01v8_lvt [expr {$vgs_p + $pstack}] $branch $width $margin above]
}

# ------------------------------------------------------------------------------
# Area and offset
# ------------------------------------------------------------------------------

# units in a near-square array with a ring of dummies
proc gopsat::size::array_sites {units} {
    set columns [expr {int(ceil(sqrt($units)))}]
    set rows [expr {int(ceil(double($units) / $columns))}]
    expr {($rows + 2) * ($columns + 2)}
}

proc gopsat::size::area {design caps switches ota cmfb bias} {
    set targets [dict get $design targets]
    set cell [cell_area unitcap]
    set sites [expr {[array_sites [expr {2 * ([dict get $caps cs_units] + [dict get $caps ci_units])}]]
        + [array_sites [expr {2 * ([dict get $ota sense] + [dict get $ota refresh])}]]}]
    set capacitors [expr {$sites * $cell}]

    # S3 is a d switch and a db switch, each in series with a p2 switch
    set count {S1 1 S2 1 S3 4 S4 1 CMFB 4}
    set devices 0.0
    dict for {position per_half} $count {
        set chosen [expr {$position eq "CMFB" ? $cmfb : [dict get $switches $position]}]
        set type [dict get $chosen type]
        foreach part [expr {$type eq "tg" ? {nlvt plvt} : [list $type]}] {
            set devices [expr {$devices + 2 * $per_half * [dict get $chosen fingers] * [cell_area swfinger_$part]}]
        }
    }
    set plan [dict get $ota plan]
    set source [dict get $plan l_source]
    set rows [list \
        swfinger_nlvt $source [expr {2 * [dict get $ota n2] + [dict get $plan bias_n] + 3 * [dict get $plan mirror_n]}] \
        swfinger_nlvt [dict get $plan l_cascode] [expr {2 * [dict get $ota n3] + [dict get $plan bias_nc]}] \
        swfinger_nlvt [dict get $bias vbnc l] [dict get $bias vbnc fingers] \
        swfinger_plvt $source [expr {[dict get $ota n0] + 2 * [dict get $ota n5] + 3 * [dict get $plan bias_p]}] \
        swfinger_plvt [dict get $plan l_pcascode] [expr {2 * [dict get $ota n4] + [dict get $plan bias_pc]}] \
        swfinger_plvt [dict get $bias vbpc l] [dict get $bias vbpc fingers]]
    set devices [expr {$devices + [dict get $ota quads] * [cell_area quad]}]
    foreach {cell l count} $rows {
        set devices [expr {$devices + $count * [finger_area $cell $l]}]
    }
    dict create capacitors $capacitors devices $devices \
        total [expr {[dict get $targets routing_factor] * ($capacitors + $devices)}]
}

# 3 sigma of the input offset from VTH mismatch of the pair, the sinks and
# the loads, each referred to the input by its gm
proc gopsat::size::offset {ota figures} {
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8_lvt
    foreach key {w1 w2 w5 l_input l_source} {
        set $key [dict get $ota $key]
    }
    set gm1 [dict get $figures gm1]
    set pair [expr {[mismatch $pfet] / sqrt($w1 * $l_input)}]
    set sink [expr {[mismatch $nfet] / sqrt($w2 * $l_source) * [dict get $figures gm2] / $gm1}]
    set load [expr {[mismatch $pfet] / sqrt($w5 * $l_source) * [dict get $figures gm5] / $gm1}]
    expr {3 * sqrt(2 * ($pair * $pair + $sink * $sink + $load * $load))}
}

# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

# Sampled step of S1 when it opens before S2: half the channel charge and
# the gate swing past the threshold through the overlap
proc gopsat::size::s1_step {corner switch vin c} {
    variable devices
    set table [dict get $corner table]
    set vdd [dict get $corner vdd]
    set type [dict get $switch type]
    set step [charge_step $corner $type [dict get $switch fingers] $vin $c]
    foreach part [expr {$type eq "tg" ? {nlvt plvt} : [list $type]}] {
        lassign [finger $part] w l
        set width [expr {$w * [dict get $switch fingers]}]
        set device [dict get $devices $part]
        set cov [value $corner $device $l cov vgs -1.0]
        if {$part eq "plvt"} {
            set vth [gopsat::eq::threshold size $table $device $l [expr {$vdd - $vin}]]
            set swing [expr {$vdd - $vin + $vth}]
            set step [expr {$step + [gopsat::eq::feedthrough $swing $width $cov $c]}]
        } else {
            set swing [expr {$vin + [gopsat::eq::vth $table $device $l $vin]}]
            set step [expr {$step - [gopsat::eq::feedthrough $swing $width $cov $c]}]
        }
    }
    return $step
}

proc gopsat::size::faults {design caps scale switches timing ota rows} {
    variable band
    set targets [dict get $design targets]
    set full [dict get $scale full_scale]
    set a1 [dict get $scale a1]
    set period [dict get $timing period]
    set faults {}
    dict for {name corner} [dict get $design corners] {
        set figures [dict get $ota figures $name]
        set values [dict get $caps values $name]
        set level [levels $corner $full [dict get $scale usable] [dict get $scale vcmo]]
        set settle [dict get $rows $name settle]
        set coef [dict get $rows $name coef]

        # switch_w_div8: S1 and S2 at an eighth of their fingers
        set resistance 0.0
        foreach position {S1 S2} {
            set switch [dict get $switches $position]
            set fingers [expr {max(1, [dict get $switch fingers] / 8)}]
            set worst 0.0
            foreach vin [expr {$position eq "S1" ? [dict get $level inputs] : [list [dict get $switches vcmi]]}] {
                set worst [expr {max($worst, [ron $corner [dict get $switch type] $fingers $vin])}]
            }
            set resistance [expr {$resistance + $worst}]
        }
        set sampled [expr {[dict get $values cs] + [dict get $caps cs_units] * [dict get $values bottom]}]
        set tau [expr {$resistance * $sampled}]
        set residual [expr {exp(-[dict get $timing sample] / $tau)}]
        if {$residual > $band} {
            set faulted [expr {1e9 * $period}]
        } else {
            set faulted $settle
        }
        lappend faults [list switch_w_div8 $name settle.ts_ns $settle $faulted ns \
            [format "S1 and S2 at an eighth of their fingers sample through %.3g ns, %.3g of the step left" \
                [expr {1e9 * $tau}] $residual]]

        # open_fb_unit: one Ci unit of one half open
        set shift [expr {100.0 / (2 * ([dict get $caps ci_units] - 1))}]
        lappend faults [list open_fb_unit:coef $name coef.err_pct $coef [expr {$coef + $shift}] % \
            [format "one of %d Ci units open moves the differential coefficient by +%.3g %%" \
                [dict get $caps ci_units] $shift]]
        lappend faults [list open_fb_unit:lvs $name lvs - - - \
            "the open unit leaves a capacitor without terminals, which netgen reports"]

        # early_phase_swapped: S1 opens first and its charge follows the input
        set low [lindex [dict get $level inputs] 0]
        set high [lindex [dict get $level inputs] end]
        set slope [expr {([s1_step $corner [dict get $switches S1] $high $sampled]
            - [s1_step $corner [dict get $switches S1] $low $sampled]) / ($high - $low)}]
        lappend faults [list early_phase_swapped $name coef.err_pct $coef [expr {$coef + 100 * $slope}] % \
            [format "the S1 step changes by %.3g mV per V of input" [expr {1e3 * $slope}]]]

        # ln_eps_inverted: every settling time turns negative
        set lin [expr {[dict get $figures tau_p2] * log(1.0 / $band)}]
        lappend faults [list ln_eps_inverted $name t_settle [expr {1e9 * $lin}] [expr {-1e9 * $lin}] ns \
            "t_settle rejects the negative time, so ts_rc_bottom, ts_rc_gm and ts_amp miss"]

        # cin_dropped_from_beta
        set cin [dict get $figures cin]
        set kept [gopsat::eq::beta [dict get $values ci] [dict get $values cs] $cin]
        set dropped [expr {[dict get $values ci] / ([dict get $values ci] + [dict get $values cs])}]
        # beta_divider holds C2 = Cin = 1 pF and C1 = 0.1 pF
        set case [expr {1.0 / 1.1 / [gopsat::eq::beta 1e-12 1e-13 1e-12] - 1}]
        lappend faults [list cin_dropped_from_beta $name beta $kept $dropped 1 \
            [format "check-predict catches it in beta_divider, whose beta reads %.0f %% high" [expr {100 * $case}]]]

        # tiler_bottom_plate_flipped: the bottom plates load the summing node
        set extra [expr {([dict get $caps cs_units] + [dict get $caps ci_units]) * [dict get $values bottom]}]
        set flipped [expr {-100 * [gopsat::eq::gain_error [dict get $figures av] [dict get $values ci] \
            [dict get $values cs] [expr {$cin + $extra}]]}]
        lappend faults [list tiler_bottom_plate_flipped $name check-layout - - - \
            [format "%.3g fF of bottom plate on the summing node moves the coefficient from %.3f %% to %.3f %%, inside the row, so only the layout check catches it" \
                [expr {1e15 * $extra}] $coef $flipped]]

        # guard_segment_removed: no electrical change
        lappend faults [list guard_segment_removed $name check-layout - - - \
            "one guard segment missing leaves the ring open"]
    }
    return $faults
}

# Caught or not, by the row or check that the fault is judged by
proc gopsat::size::caught {fault limits} {
    lassign $fault name corner figure nominal faulted
    switch -glob -- $name {
        switch_w_div8 {
            set most [dict get $limits specs settle max]
            return [expr {$faulted > $most ? "caught" : "predicted miss"}]
        }
        open_fb_unit:coef - early_phase_swapped {
            set spec [dict get $limits specs coef]
            return [expr {$faulted > [dict get $spec max] || $faulted < [dict get $spec min]
                ? "caught" : "predicted miss"}]
        }
        ln_eps_inverted {
            return [expr {$faulted <= 0 ? "caught" : "predicted miss"}]
        }
        cin_dropped_from_beta - open_fb_unit:lvs - tiler_bottom_plate_flipped - guard_segment_removed {
            return caught
        }
    }
    error "caught: unknown fault $name"
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# One search over the input gm/IDs at the vcmi that the loads give
proc gopsat::size::amplifiers {design scale caps timing loads} {
    set targets [dict get $design targets]
    set options {}
    set shortfalls {}
    set sized [dict create]
    set best ""
    foreach gm_id [dict get $targets gm_id_inputs] {
        if {[catch {input_common_mode $design $gm_id [dict get $scale full_scale] \
                [dict get $scale ratio] $loads} common]} {
            lappend options [list $gm_id $common]
            continue
        }
        set vcmi [dict get $common vcmi]
        dict set design a1 [dict get $scale a1]
        if {![dict exists $sized $vcmi]} {
            if {[catch {switches $design $caps [dict get $scale full_scale] $vcmi \
                    [dict get $scale usable] [dict get $scale vcmo] $timing} switches]} {
                set switches [list error $switches]
            }
            dict set sized $vcmi $switches
        }
        set switches [dict get $sized $vcmi]
        if {[lindex $switches 0] eq "error"} {
            lappend options [list $gm_id [lindex $switches 1]]
            continue
        }
        dict set switches vcmi $vcmi
        lassign [amplifier $design $caps $scale $switches $gm_id] ota tried misses
        lappend shortfalls {*}$misses
        if {$ota eq ""} {
            lappend options [list $gm_id "no pair of lengths meets settle, noise and gain\
                ([join [lmap entry $tried {join $entry { }}] {; }])"]
            continue
        }
        lappend options [list $gm_id [format "%.0f uA, %.0f um2 of gate" \
            [expr {1e6 * [dict get $ota current]}] [dict get $ota gate_area]] $tried]
        if {$best eq "" || [better $ota [dict get $best ota] [dict get $targets current_most]]} {
            set best [dict create gm_id $gm_id ota $ota switches $switches common $common tried $tried]
        }
    }
    if {$best eq ""} {
        set first [lindex $options 0 1]
        if {![llength $shortfalls] && [regexp {^size: \S+ cannot be met at } $first]} {
            error $first
        }
        if {![llength $shortfalls]} {
            error "size: no input gm/ID gives a design\
                ([join [lmap option $options {string cat "gm/ID [lindex $option 0]: " [lindex $option 1]}] {; }])"
        }
        lassign [lindex [lsort -real -index 0 $shortfalls] 0] ratio row corner value target
        unmet $row $corner [number $value] [number $target]
    }
    dict set best options $options
    return $best
}

proc gopsat::size::size {design} {
    variable max_passes
    set targets [dict get $design targets]
    set params [leaf_params unitcap]
    set unit [list [dict get $params w] [dict get $params l]]

    set cs [sampling_cap $design $unit]
    set scale [scale $design]
    set caps [capacitors $design [dict get $cs units] [dict get $scale ratio] $unit]
    set timing [timing $targets]

    # Every input gm/ID, the one of least current kept. vcmi depends on the
    # OTA's input and load capacitance, so the search runs again at the vcmi
    # of the OTA it chose, until vcmi no longer moves.
    dict set design a1 [dict get $scale a1]
    dict set design window [dict get $timing integrate]
    set loads {}
    set passes {}
    for {set pass 0} {$pass < $max_passes} {incr pass} {
        set best [amplifiers $design $scale $caps $timing $loads]
        set ota [dict get $best ota]
        set loads [dict map {name figures} [dict get $ota figures] {
            dict create cs [dict get $caps values $name cs] ci [dict get $caps values $name ci] \
                cin [dict get $figures cin] cl [dict get $figures cl]
        }]
        set vcmi [dict get $best switches vcmi]
        lappend passes $vcmi

        set common [input_common_mode $design [dict get $best gm_id] [dict get $scale full_scale] \
            [dict get $scale ratio] $loads]
        if {[dict get $common vcmi] <= $vcmi + 1e-9} {
            dict set best common [dict merge $common [dict create vcmi $vcmi passes $passes]]
            break
        }
    }
    if {$pass == $max_passes} {
        error "size: vcmi did not settle in $max_passes passes ([join $passes {, }] V)"
    }
    set ota [dict get $best ota]
    set switches [dict get $best switches]

    # current and coefficient
    if {[dict get $ota current] > [dict get $targets current_most]} {
        unmet current all "[format %.0f [expr {1e6 * [dict get $ota current]}]] uA" \
            "[format %.0f [expr {1e6 * [dict get $targets current_most]}]] uA"
    }
    dict for {name figures} [dict get $ota figures] {
        if {abs([dict get $figures coef]) > [dict get $targets coef_most]} {
            unmet coef $name "[format %.3f [expr {100 * [dict get $figures coef]}]] %" \
                "[expr {100 * [dict get $targets coef_most]}] %"
        }
    }

    set cmfb [cmfb_switch $design $caps $scale $timing [dict get $ota refresh]]
    set bias [bias_branch $design $ota]
    set area [area $design $caps $switches $ota $cmfb $bias]

    # The sndr row takes the ideal loop's noise and distortion and the
    # predicted noise of int1 against the tone's power.
    set loop [loop_sndr [dict get $scale a1] $targets]
    set tone [expr {pow(10, [dict get $targets tone_dbfs] / 20.0) * [dict get $scale full_scale]}]

    # predicted rows
    set rows [dict create]
    dict for {name figures} [dict get $ota figures] {
        set thermal [expr {pow([dict get $figures noise], 2) / ($tone * $tone / 2)}]
        set sndr [expr {-10 * log10([dict get $loop ratio] + $thermal)}]
        dict set rows $name [dict create \
            ota_gain [dict get $figures gain_db] \
            settle [expr {1e9 * max([dict get $figures ts_p2], [dict get $figures ts_p1])}] \
            settle_p2 [expr {1e9 * [dict get $figures ts_p2]}] \
            settle_p1 [expr {1e9 * [dict get $figures ts_p1]}] \
            coef [expr {100 * [dict get $figures coef]}] \
            noise [expr {1e6 * [dict get $figures noise]}] \
            sndr $sndr \
            current [expr {1e6 * [dict get $ota current]}] \
            area [dict get $area total] \
            offset [expr {1e3 * [offset $ota $figures]}]]
    }
    set faults [faults $design $caps $scale $switches $timing $ota $rows]

    dict create design $design cs $cs scale $scale caps $caps timing $timing loop $loop \
        options [dict get $best options] chosen $best ota $ota switches $switches cmfb $cmfb bias $bias \
        area $area rows $rows faults $faults unit $unit
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

proc gopsat::size::number {value} {
    if {[string is double -strict $value]} {
        return [format %.6g $value]
    }
    return $value
}

proc gopsat::size::switch_rows {name chosen gate} {
    variable devices
    set type [dict get $chosen type]
    set rows {}
    if {$type eq "tg"} {
        set device "sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt"
    } else {
        set device [dict get $devices $type]
    }
    lassign [finger $type] w l
    set rejected [join [lmap {other reason} [dict get $chosen rejected] {string cat "$other: $reason"}] "; "]
    lappend rows [list switch $name type $type - "least gate area of the types that meet Ron, off current and charge ($rejected)"]
    lappend rows [list switch $name device $device - "swfinger_$type fingers"]
    lappend rows [list switch $name fingers [dict get $chosen fingers] 1 "fewest that meet Ron at every level and corner"]
    lappend rows [list switch $name finger_w $w um "drawn swfinger"]
    lappend rows [list switch $name finger_l $l um "drawn swfinger"]
    lappend rows [list switch $name gate $gate - ""]
    return $rows
}

proc gopsat::size::device_rows {name device fingers w l current reason} {
    list [list ota $name device $device - $reason] \
        [list ota $name fingers $fingers 1 ""] \
        [list ota $name finger_w $w um ""] \
        [list ota $name l $l um ""] \
        [list ota $name current $current A ""]
}

proc gopsat::size::sizes_rows {result} {
    set design [dict get $result design]
    set targets [dict get $design targets]
    set scale [dict get $result scale]
    set caps [dict get $result caps]
    set cs [dict get $result cs]
    set timing [dict get $result timing]
    set ota [dict get $result ota]
    set plan [dict get $ota plan]
    set switches [dict get $result switches]
    set chosen [dict get $result chosen]
    set swing [dict get $scale swing]
    set corner [dict get $targets swing_corner]
    set rows {}

    # loop and levels
    set tried [join [lmap entry [dict get $scale tried] {format "%s gives %.3f V" {*}$entry}] ", "]
    lappend rows [list loop a1 ratio [dict get $scale ratio] 1 \
        "largest of [join [dict get $targets a1_choices] {, }] whose full scale reaches [dict get $targets full_scale_least] V ($tried)"]
    lappend rows [list loop a2 ratio [dict get $targets a2] 1 "int2 coefficient of the ideal loop, feedback 2 a1 a2"]
    lappend rows [list loop peak_tone value [dict get $scale tone_peak] 1 \
        "largest |v1| over the reference at [dict get $targets tone_dbfs] dBFS, [dict get $targets loop_samples] samples"]
    lappend rows [list loop stable_input value [dict get $scale stable] 1 "largest stable sine amplitude over the reference"]
    set loop [dict get $result loop]
    lappend rows [list loop sndr_ideal value [dict get $loop sndr] dB \
        "ideal loop at [dict get $targets tone_dbfs] dBFS, power average over [llength [dict get $targets sndr_cycles]] tones from [number [dict get $loop low]] to [number [dict get $loop high]] dB"]
    lappend rows [list loop peak_stable value [dict get $scale stable_peak] 1 "largest |v1| at the largest stable input"]
    lappend rows [list levels swing span [dict get $swing span] V \
        "differential output swing at $corner, the sink, NMOS cascode, PMOS cascode and load at [join [lmap name {sink ncascode pcascode load} {number [dict get $swing $name]}] {, }] V"]
    lappend rows [list levels full_scale value [dict get $scale full_scale] V \
        "refp - refn, the swing less [dict get $targets cm_window] V of common-mode window at each end, over peak_tone, rounded down to 1 mV"]
    lappend rows [list levels input_cm value VDD/2 V "input and references centred on VDD/2"]
    set vdd [dict get $design corners $corner vdd]
    lappend rows [list levels vcmo value [dict get $scale vcmo] 1 \
        "share of VDD, the centre of the stack's range at $corner ([number [dict get $swing low]] to [number [dict get $swing high]] V of [number $vdd] V)"]
    set common [dict get $chosen common]
    lappend rows [list levels vcmi value [dict get $common vcmi] V \
        "lowest that keeps the summing node [dict get $targets vds_margin] V above ground where S4 closes, after a drop of [number [dict get $common drop]] V at [dict get $common where] with Cin and Ci in series with the output load; S4's dummy takes back its charge where it opens; the tail allows up to [number [dict get $common high]] V; passes at [join [dict get $common passes] {, }] V"]

    # capacitors
    lassign [dict get $result unit] w l
    set unit [dict get $caps values $corner unit]
    lappend rows [list cap unit w $w um "the drawn unitcap"]
    lappend rows [list cap unit l $l um "the drawn unitcap"]
    lappend rows [list cap unit c [dict get $caps values tt unit] F "at tt, bottom plate [number [expr {100 * [dict get $caps values tt bottom] / [dict get $caps values tt unit]}]] % of it"]
    lappend rows [list cap cs units [dict get $caps cs_units] 1 \
        "kT/C within the noise share at [dict get $cs corner], which needs [number [dict get $cs exact]] units"]
    lappend rows [list cap ci units [dict get $caps ci_units] 1 "Cs/a1, an exact ratio"]
    lappend rows [list cap cs2 value [dict get $caps values tt cs2] F "int2 branch, [dict get $targets cs2_ratio] of Cs per side"]
    lappend rows [list cap int2_wiring value [dict get $targets int2_wiring] F "int2 branch wiring per side"]
    set sense_reason "least that keeps one time constant of the common-mode loop, [number [expr {1e9 * [dict get $ota tau_cm]}]] ns, in the window"
    if {[dict get $ota sense] > [dict get $ota sense_least]} {
        set sense_reason "least that holds the noise target, over the [dict get $ota sense_least] units that keep the common-mode loop within the window"
    }
    lappend rows [list cap cmfb_sense units [dict get $ota sense] 1 $sense_reason]
    lappend rows [list cap cmfb_refresh units [dict get $ota refresh] 1 "half the sense capacitors, two at least"]

    # clocks
    lappend rows [list clock period value [dict get $timing period] s "1/fs"]
    dict for {phase edges} [dict get $timing phases] {
        lappend rows [list clock $phase rise [lindex $edges 0] s ""]
        lappend rows [list clock $phase fall [lindex $edges 1] s ""]
    }
    lappend rows [list clock edge value [dict get $timing edge] s "rise and fall time"]
    lappend rows [list clock nonoverlap value [dict get $targets nonoverlap] s "between p1 and p2"]
    lappend rows [list clock early_lead value [dict get $targets early_lead] s "p1e and p2e fall before p1 and p2"]
    lappend rows [list clock window_p2 value [dict get $timing integrate] s "p2 rise to p2e fall, less one edge"]
    lappend rows [list clock window_p1 value [dict get $timing recover] s "p1 rise to the fall of int2's p1e, less one edge"]

    # switches
    foreach {position gate} {S1 p1 S2 p1e S3 "p2 in series with d or db" S4 p2e} {
        lappend rows {*}[switch_rows $position [dict get $switches $position] $gate]
    }
    lappend rows [list switch S3 dummy [expr {[dict get $switches S3 fingers] / 2}] 1 \
        "half of S3's p2 fingers on p2b, drain and source on the bottom plate"]
    lappend rows [list switch S4 dummy [expr {[dict get $switches S4 fingers] / 2}] 1 \
        "half of S4 on p2eb, drain and source on the summing node"]
    lappend rows {*}[switch_rows CMFB [dict get $result cmfb] "p1 and p2"]
    lappend rows [list switch CMFB dummy 2 1 \
        "on p1b at vcmfb, one finger for each of the two switches that leave it, whose far side floats as they open"]
    set int2 [dict get $targets int2_switch]
    lappend rows [list switch int2 copy $int2 - "int2's input switches are of the $int2 finger"]

    # OTA
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set figures [dict get $ota figures $corner]
    set options [join [lmap option [dict get $result options] {
        string cat "gm/ID [lindex $option 0]: [lindex $option 1]"}] "; "]
    lappend rows [list ota M1 device $pfet - \
        "input pair of quads at gm/ID [dict get $chosen gm_id] at $corner, the least gate area within the current target ($options)"]
    lappend rows [list ota M1 quads [dict get $ota quads] 1 "[dict get [leaf_params quad] w] um units, $::gopsat::size::quad_units per side per quad"]
    lappend rows [list ota M1 l [dict get $plan l_input] um "drawn quad"]
    lappend rows [list ota M1 current [dict get $ota i1] A "least tail that meets settle and noise at every corner"]
    set lengths [join [lmap entry [dict get $chosen tried] {format "%s/%s/%s: %s" {*}$entry}] "; "]
    set width [dict get $plan width]
    lappend rows {*}[device_rows M0 $pfet [dict get $ota n0] $width [dict get $plan l_source] [expr {2 * [dict get $ota i1]}] \
        "tail, mirror of the vbpt diode"]
    lappend rows {*}[device_rows M2 $nfet [dict get $ota n2] $width [dict get $plan l_source] [expr {[dict get $ota i1] + [dict get $ota i2]}] \
        "folding sink at gm/ID [dict get $targets gm_id_sink], [dict get $ota n2_cmfb] fingers on vcmfb and the rest on vbn"]
    lappend rows [list ota M2 cmfb_fingers [dict get $ota n2_cmfb] 1 \
        "least from [dict get $targets cmfb_share] of the sink that holds the static common-mode error within [number [expr {$::gopsat::size::cm_static_share * [dict get $targets cm_window]}]] V at every corner, or every finger"]
    dict for {name error} [dict get $ota cm_static] {
        lappend rows [list ota cm_error $name $error V \
            "static common-mode error at $name from the mirrors' drain biases, taken up by the vcmfb fingers"]
    }
    lappend rows {*}[device_rows M3 $nfet [dict get $ota n3] $width [dict get $plan l_cascode] [dict get $ota i2] "NMOS cascode at gm/ID [dict get $targets gm_id_ncascode]"]
    lappend rows {*}[device_rows M4 $pfet [dict get $ota n4] $width [dict get $plan l_pcascode] [dict get $ota i2] "PMOS cascode at gm/ID [dict get $targets gm_id_pcascode]"]
    lappend rows {*}[device_rows M5 $pfet [dict get $ota n5] $width [dict get $plan l_source] [dict get $ota i2] \
        "PMOS load at gm/ID [dict get $targets gm_id_load]"]
    lappend rows [list ota lengths source [dict get $plan l_source] um \
        "source, NMOS and PMOS cascode lengths of least gate area that meet the gain within the current target ($lengths)"]
    lappend rows [list ota lengths ncascode [dict get $plan l_cascode] um ""]
    lappend rows [list ota lengths pcascode [dict get $plan l_pcascode] um ""]

    # bias branch
    set ibias [dict get $targets ibias]
    lappend rows [list bias ibias current $ibias A "design target"]
    set branch [dict get $plan branch]
    lappend rows {*}[lmap row [device_rows MB1 $nfet [dict get $plan bias_n] $width [dict get $plan l_source] $ibias "vbn diode fed from ibias"] {lreplace $row 0 0 bias}]
    lappend rows {*}[lmap row [device_rows MB1C $nfet [dict get $plan bias_nc] $width [dict get $plan l_cascode] $ibias \
        "cascode of the vbn diode on vbnc at the NMOS cascode's density, so the diode sits at the fold node's VDS as the sinks do"] {lreplace $row 0 0 bias}]
    lappend rows {*}[lmap row [device_rows MB2 $nfet [dict get $plan mirror_n] $width [dict get $plan l_source] $branch "mirror into the vbp diode, at the bias share of ibias"] {lreplace $row 0 0 bias}]
    lappend rows {*}[lmap row [device_rows MB2T $nfet [dict get $plan mirror_n] $width [dict get $plan l_source] $branch "mirror into the vbpt diode, at the bias share of ibias"] {lreplace $row 0 0 bias}]
    lappend rows {*}[lmap row [device_rows MB3 $pfet [dict get $plan bias_p] $width [dict get $plan l_source] $branch "vbp diode of the loads"] {lreplace $row 0 0 bias}]
    lappend rows {*}[lmap row [device_rows MB3C $pfet [dict get $plan bias_pc] $width [dict get $plan l_pcascode] $branch \
        "cascode of the vbp diode on vbpc at the PMOS cascode's density, so the diode sits at the loads' VSD"] {lreplace $row 0 0 bias}]
    lappend rows {*}[lmap row [device_rows MB3T $pfet [dict get $plan bias_p] $width [dict get $plan l_source] $branch "vbpt diode of the tail"] {lreplace $row 0 0 bias}]
    set replica [dict get $result bias replica]
    lappend rows {*}[lmap row [device_rows MBTR $pfet 1 [dict get $replica w] [dict get $plan l_input] $branch \
        "replica of the input pair under the vbpt diode, gate at ground, VSG [number [dict get $replica vgs]] V at [dict get $targets swing_corner], the input pair's plus vcmi, so the diode sits at the tail's VSD"] {lreplace $row 0 0 bias}]
    lappend rows {*}[lmap row [device_rows MB4 $nfet [dict get $plan mirror_n] $width [dict get $plan l_source] $branch "mirror into the vbpc diode"] {lreplace $row 0 0 bias}]
    set vbpc [dict get $result bias vbpc]
    lappend rows {*}[lmap row [device_rows MB5 $pfet [dict get $vbpc fingers] [dict get $vbpc w] [dict get $vbpc l] $branch \
        "vbpc diode, VSG [number [dict get $vbpc vgs]] V for [number [dict get $vbpc wanted]] V (the PMOS cascode's body effect adds [number [dict get $result bias shift_p]] V and its drain at the output's top [number [dict get $result bias drain_p]] V), the nearest at or above it"] {lreplace $row 0 0 bias}]
    lappend rows {*}[lmap row [device_rows MB6 $pfet [dict get $plan bias_p] $width [dict get $plan l_source] $branch "mirror into the vbnc diode"] {lreplace $row 0 0 bias}]
    set vbnc [dict get $result bias vbnc]
    lappend rows {*}[lmap row [device_rows MB7 $nfet [dict get $vbnc fingers] [dict get $vbnc w] [dict get $vbnc l] $branch \
        "vbnc diode, VGS [number [dict get $vbnc vgs]] V for [number [dict get $vbnc wanted]] V (the NMOS cascode's body effect adds [number [dict get $result bias shift_n]] V), the nearest at or under it"] {lreplace $row 0 0 bias}]
    return $rows
}

# predicted rows and faults
proc gopsat::size::predict_rows {result} {
    set design [dict get $result design]
    set targets [dict get $design targets]
    set limits [dict get $design limits]
    set margins [dict create ota_gain [list min [dict get $targets gain_least]] \
        settle [list max [expr {1e9 * [dict get $targets settle_most]}]] \
        settle_p2 [list max [expr {1e9 * [dict get $targets settle_most]}]] \
        settle_p1 [list max [expr {1e9 * [dict get $targets settle_most]}]] \
        coef [list both [expr {100 * [dict get $targets coef_most]}]] \
        noise [list max [expr {1e6 * [dict get $targets noise_most]}]] \
        current [list max [expr {1e6 * [dict get $targets current_most]}]]]
    set figures {ota_gain {dcgain.gain_db dB} settle {settle.ts_ns ns} settle_p2 {settle.ts_p2_ns ns}
        settle_p1 {settle.ts_p1_ns ns} coef {coef.err_pct %} noise {noise.vn_uvrms uVrms}
        sndr {sndr.sndr_db dB}
        current {supply.idd_ua uA} area {int1.area_um2 um2} offset {offset.vos_mv mV}}
    set rows {}
    dict for {corner row} [dict get $result rows] {
        dict for {name value} $row {
            lassign [dict get $figures $name] figure unit
            set spec_name [expr {[string match settle_* $name] ? "settle" : $name}]
            set spec [dict get $limits specs $spec_name]
            set limit [limit_text $spec]
            set pass [within $spec $value]
            if {[dict exists $margins $name]} {
                lassign [dict get $margins $name] sense bound
                set margin "$sense $bound"
                switch -- $sense {
                    min  { set inside [expr {$value >= $bound}] }
                    max  { set inside [expr {$value <= $bound}] }
                    both { set inside [expr {abs($value) <= $bound}] ; set margin "within $bound" }
                }
            } else {
                set margin -
                set inside $pass
            }
            set verdict [expr {!$pass ? "predicted miss" : ($inside ? "meets" : "meets the limit, not the margin")}]
            lappend rows [list row $name $corner $figure [number $value] $unit $limit $margin $verdict]
        }
    }
    # Design rows of the sign-off configuration: the common mode, the
    # summing node where S4 closes and the settle time that the
    # calibration table expects of the bench
    set full [dict get $result scale full_scale]
    set vcmi [dict get $result chosen common vcmi]
    set margin [dict get $targets vds_margin]
    dict for {corner figures} [dict get $result ota figures] {
        set error [expr {1e3 * [dict get $result ota cm_static $corner]}]
        set window [expr {1e3 * [dict get $targets cm_window]}]
        lappend rows [list design cm_error $corner supply.vocm_err_mv [number $error] mV - \
            "within [number $window]" [expr {abs($error) <= $window ? "meets" : "short of the margin"}] \
            "static error of the mirrors, without the CMFB switches' charge"]
        set cs [dict get $result caps values $corner cs]
        set ci [dict get $result caps values $corner ci]
        set cin [dict get $figures cin]
        set cl [dict get $figures cl]
        set floor [expr {1e3 * ($vcmi - $full * $cs / ($cs + $cin + $ci * $cl / ($ci + $cl)))}]
        lappend rows [list design summing_floor $corner settle.vsum_min_mv [number $floor] mV - \
            "min [number [expr {1e3 * $margin}]]" [expr {$floor >= 1e3 * $margin - 1e-6 ? "meets" : "short of the margin"}] \
            "where S4 closes on a full-scale step, with its dummy taking back its charge where it opens"]
        set factor [dict get $design calibration $corner]
        set calibrated [expr {1e9 * $factor * max([dict get $figures ts_p2], [dict get $figures ts_p1])}]
        set most [expr {1e9 * [settle_target $design]}]
        lappend rows [list design settle_calibrated $corner settle.ts_ns [number $calibrated] ns - \
            "max [number $most]" [expr {$calibrated <= $most + 1e-9 ? "meets" : "short of the margin"}] \
            "the prediction times [number $factor], the calibration table's bench over prediction"]
    }

    # The loop's phase margin is a design margin of its own, with no row.
    set least [dict get $targets phase_margin_least]
    dict for {corner figures} [dict get $result ota figures] {
        set margin [dict get $figures phase_margin]
        lappend rows [list design phase_margin $corner dcgain.pm_deg [number $margin] deg - \
            "min [number $least]" [expr {$margin >= $least ? "meets" : "short of the margin"}] \
            "fold and load poles from the cascodes' gate capacitance, no junctions"]
    }

    set judged {settle.ts_ns settle coef.err_pct coef}
    foreach fault [dict get $result faults] {
        lassign $fault name corner figure nominal faulted unit note
        set limit -
        if {[dict exists $judged $figure]} {
            set limit [limit_text [dict get $limits specs [dict get $judged $figure]]]
        }
        if {$nominal ne "-"} {
            set note "nominal [number $nominal] $unit; $note"
        }
        lappend rows [list fault $name $corner $figure [number $faulted] $unit $limit - \
            [caught $fault $limits] $note]
    }
    return $rows
}

proc gopsat::size::limit_text {spec} {
    set parts {}
    if {[dict exists $spec min]} { lappend parts "min [dict get $spec min]" }
    if {[dict exists $spec max]} { lappend parts "max [dict get $spec max]" }
    join $parts ", "
}

proc gopsat::size::within {spec value} {
    if {[dict exists $spec min] && $value < [dict get $spec min]} { return 0 }
    if {[dict exists $spec max] && $value > [dict get $spec max]} { return 0 }
    return 1
}

proc gopsat::size::tsv {header rows} {
    set text [join $header \t]\n
    foreach row $rows {
        append text [join [lmap field $row {number $field}] \t] \n
    }
    return $text
}

# Both files or neither, so a failure leaves the old files as they were.
proc gopsat::size::write {result outdir} {
    set design [dict get $result design]
    set sources "[relative [dict get $design targets_file]], [relative [dict get $design limits_file]]\
        and the tables of [join [lsort -unique [lmap corner [dict values [dict get $design corners]] {dict get $corner process}]] {, }]"
    set sizes "# generated by gopsat size from $sources\n"
    append sizes [tsv {block item quantity value unit reason} [sizes_rows $result]]
    set predict "# generated by gopsat size from $sources\n"
    append predict [tsv {kind name corner figure value unit limit margin verdict note} [predict_rows $result]]

    gopsat::ngspice::write_files $outdir [list int1.sizes.tsv $sizes int1.predict.tsv $predict]
}

proc gopsat::size::relative {path} {
    set root [file normalize $gopsat::root]
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

proc gopsat::size::run {args} {
    variable targets
    variable outdir
    set options [dict merge [dict create -targets $targets -limits "" -tables "" -out $outdir] $args]
    set design [load [dict get $options -targets] [dict get $options -limits] [dict get $options -tables]]
    set result [size $design]
    list $result [write $result [dict get $options -out]]
}

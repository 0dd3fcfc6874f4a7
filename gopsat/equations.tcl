# ------------------------------------------------------------------------------
# equations.tcl: sizing equations of the SC integrator
# ------------------------------------------------------------------------------

# W and L are in um and Cov in F/um, as in the device tables. Every other
# argument and result is in SI units. PMOS voltages are magnitudes.
namespace eval gopsat::eq {
    variable k     1.380649e-23
    variable q     1.602176634e-19

    # transmission gate
    variable tg_n  sky130_fd_pr__nfet_01v8_lvt
    variable tg_p  sky130_fd_pr__pfet_01v8_lvt
}

# ------------------------------------------------------------------------------
# Argument checks
# ------------------------------------------------------------------------------

# require caller kind name value ?name value ...?
proc gopsat::eq::require {caller kind args} {
    foreach {name value} $args {
        set number [string is double -strict $value]
        switch -- $kind {
            positive {
                set good [expr {$number && $value > 0 && $value < Inf}]
                set rule "a positive finite number"
            }
            finite {
                set good [expr {$number && $value > -Inf && $value < Inf}]
                set rule "a finite number"
            }
            magnitude {
                set good [expr {$number && $value >= 0 && $value < Inf}]
                set rule "zero or a positive finite number"
            }
            resistance {
                set good [expr {$number && $value >= 0}]
                set rule "zero or positive (Inf for an open switch)"
            }
            time {
                set good [expr {$number && $value > 0}]
                set rule "positive (Inf for a path that never settles)"
            }
            fraction {
                set good [expr {$number && $value > 0 && $value < 1}]
                set rule "between 0 and 1, both excluded"
            }
            share {
                set good [expr {$number && $value >= 0 && $value <= 1}]
                set rule "from 0 to 1"
            }
            default {
                error "$caller: unknown argument kind $kind"
            }
        }
        if {!$good} {
            error "$caller: $name = '$value' must be $rule"
        }
    }
}

# table value, with errors named by the caller
proc gopsat::eq::lookup {caller table device l quantity args} {
    if {[catch {gopsat::tables::value $table $device $l $quantity {*}$args} value]} {
        error "$caller: $value"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

proc gopsat::eq::threshold {caller table device l vsb} {
    set vth0  [lookup $caller $table $device $l vth0]
    set gamma [lookup $caller $table $device $l gamma]
    set phi   [lookup $caller $table $device $l 2phif]
    if {$phi + $vsb < 0} {
        error "$caller: vsb = $vsb V forward-biases $device past 2phiF = $phi V"
    }
    expr {$vth0 + $gamma * (sqrt($phi + $vsb) - sqrt($phi))}
}

# deep triode, Inf when the channel is off
proc gopsat::eq::resistance {caller table device w l overdrive} {
    set mucox [lookup $caller $table $device $l mucox]
    if {$overdrive <= 0} {
        return Inf
    }
    expr {$l / ($mucox * $w * $overdrive)}
}

proc gopsat::eq::vth {table device l vsb} {
    require vth positive l $l
    require vth finite vsb $vsb
    threshold vth $table $device $l $vsb
}

# VGS (a magnitude for a PMOS) at which a device carries density A/um with its
# source vsb above its body, at the drain bias of the id_w rows. At each
# tabulated VSB, the id_w rows at 0 and the id_w_body rows above it, VGS is
# read in log of the density as the sizing reads id_w, and between the two
# levels either side of vsb it is linear in VSB.
proc gopsat::eq::vgs_body {table device l density vsb} {
    require vgs_body positive l $l density $density
    require vgs_body magnitude vsb $vsb
    body_vgs vgs_body $table $device $l $density $vsb
}

# Current density (A/um) at a VGS and VSB, the inverse of vgs_body. Between
# two levels vgs_body is piecewise linear in ln(density), with its corners at
# the tabulated densities of both levels, so it is inverted exactly between
# the two corners that bracket vgs.
proc gopsat::eq::density_body {table device l vgs vsb} {
    require density_body positive l $l
    require density_body finite vgs $vgs
    require density_body magnitude vsb $vsb
    set levels [lsort -real -unique [body_levels density_body $table $device $l $vsb]]

    # densities that every level holds
    set floor 0.0
    set ceiling Inf
    set corners {}
    foreach level $levels {
        set densities [lmap point [density_rows density_body $table $device $l $level] {lindex $point 1}]
        set floor [expr {max($floor, [tcl::mathfunc::min {*}$densities])}]
        set ceiling [expr {min($ceiling, [tcl::mathfunc::max {*}$densities])}]
        lappend corners {*}$densities
    }
    if {$floor > $ceiling} {
        error "density_body: [dict get $table file]: the levels of $device at L = $l either side of\
            vsb = $vsb V share no density"
    }
    set corners [lsort -real -unique [lmap density [concat $corners [list $floor $ceiling]] {
        if {$density < $floor || $density > $ceiling} continue
        set density
    }]]

    set previous ""
    foreach density $corners {
        set here [body_vgs density_body $table $device $l $density $vsb]
        if {$previous ne ""} {
            lassign $previous lower below
            if {($below - $vgs) * ($here - $vgs) <= 0 && $below != $here} {
                set fraction [expr {($vgs - $below) / ($here - $below)}]
                return [expr {$lower * pow($density / $lower, $fraction)}]
            }
        }
        set previous [list $density $here]
    }
    set bottom [body_vgs density_body $table $device $l $floor $vsb]
    error "density_body: [dict get $table file]: vgs = $vgs V at vsb = $vsb V is outside the\
        rows of $device at L = $l, which give [format %.4g $bottom] to [format %.4g $here] V there"
}

# VGS between the levels either side of vsb
proc gopsat::eq::body_vgs {caller table device l density vsb} {
    lassign [body_levels $caller $table $device $l $vsb] low high
    set first [vgs_at_density $caller $table $device $l $density $low]
    if {$high == $low} {
        return $first
    }
    set second [vgs_at_density $caller $table $device $l $density $high]
    expr {$first + ($second - $first) * ($vsb - $low) / ($high - $low)}
}

# The VSB levels either side of vsb, or the same level twice when vsb is on
# one. VSB = 0 needs only the id_w rows. A vsb past the top level is refused,
# because the body effect is never extrapolated.
proc gopsat::eq::body_levels {caller table device l vsb} {
    if {$vsb < 1e-9} {
        return {0.0 0.0}
    }
    if {[catch {gopsat::tables::levels $table $device $l id_w_body vsb} levels]} {
        error "$caller: $levels"
    }
    set levels [lsort -real -unique [linsert $levels 0 0.0]]
    set top [lindex $levels end]
    if {$vsb > $top + 1e-9} {
        error "$caller: [dict get $table file]: vsb = $vsb V is outside the id_w_body table of\
            $device at L = $l (0 to [format %g $top] V)"
    }
    lassign [bracket $levels $vsb] low high
    if {abs($high - $vsb) < 1e-9} {
        return [list $high $high]
    }
    list $low $high
}

# VGS and density pairs of one VSB level in rising VGS, from the id_w rows at
# VSB = 0 and the id_w_body rows above. A level must hold every VGS point of
# the id_w rows, so that a lost row fails instead of widening the step that
# is interpolated across it.
proc gopsat::eq::density_rows {caller table device l vsb} {
    set file [dict get $table file]
    set grid [quantity_rows $caller $table $device $l id_w 0]
    if {$vsb == 0} {
        return $grid
    }
    set points [quantity_rows $caller $table $device $l id_w_body $vsb]
    if {[lmap point $points {lindex $point 0}] ne [lmap point $grid {lindex $point 0}]} {
        error "$caller: $file: the id_w_body rows of $device at L = $l at VSB = [format %g $vsb] V\
            hold VGS = [join [lmap point $points {format %g [lindex $point 0]}] {, }] V, not the\
            [llength $grid] points of the id_w rows"
    }
    return $points
}

# rows of a quantity at one VSB as VGS and value pairs, which must share
# one VDS
proc gopsat::eq::quantity_rows {caller table device l quantity vsb} {
    set file [dict get $table file]
    set key [list $device [gopsat::tables::length $l] $quantity]
    if {![dict exists $table rows $key]} {
        error "$caller: $file: no $quantity for $device at L = $l"
    }
    set drains [gopsat::tables::levels $table $device $l $quantity vds]
    if {[llength $drains] != 1} {
        error "$caller: $file: the $quantity rows of $device at L = $l are not at one VDS\
            ([join $drains {, }] V)"
    }
    set points {}
    foreach row [dict get $table rows $key] {
        lassign $row vgs vds level value
        if {$vgs eq "-" || $level eq "-" || abs($level - $vsb) > 1e-6} {
            continue
        }
        lappend points [list $vgs $value]
    }
    if {[llength $points] < 2} {
        error "$caller: $file: the $quantity rows of $device at L = $l at VSB = [format %g $vsb] V\
            hold fewer than two VGS points"
    }
    lsort -real -index 0 $points
}

# first crossing of the rows of one VSB level, which rise with VGS
proc gopsat::eq::vgs_at_density {caller table device l density vsb} {
    set file [dict get $table file]
    set points [density_rows $caller $table $device $l $vsb]
    set previous ""
    foreach point $points {
        lassign $point level here
        if {$previous ne ""} {
            lassign $previous low below
            if {($below - $density) * ($here - $density) <= 0 && $below != $here} {
                if {$below <= 0 || $here <= 0} {
                    error "$caller: $file: the density of $device at L = $l is not positive between\
                        VGS = $low and $level V, so it cannot be read in log"
                }
                set fraction [expr {log($density / $below) / log($here / $below)}]
                return [expr {$low + $fraction * ($level - $low)}]
            }
        }
        set previous $point
    }
    set name [expr {$vsb == 0 ? "id_w table" : "id_w_body table"}]
    set where [expr {$vsb == 0 ? "" : " at VSB = [format %g $vsb] V"}]
    lassign [lindex $points 0] bottom first
    error "$caller: $file: density = $density A/um is outside the $name of $device at\
        L = $l$where ([format %.4g $first] to [format %.4g $here] A/um between VGS =\
        [format %g $bottom] and [format %g $level] V)"
}

# Source and drain at vin, body at 0
proc gopsat::eq::ron_n {table device w l vg vin} {
    require ron_n positive w $w l $l
    require ron_n finite vg $vg vin $vin
    if {[string match *pfet* $device]} {
        error "ron_n: $device is a PMOS (ron_p takes it)"
    }
    set overdrive [expr {$vg - $vin - [threshold ron_n $table $device $l $vin]}]
    resistance ron_n $table $device $w $l $overdrive
}

# Source and drain at vin, gate at vg (0 when on), body at vbody
proc gopsat::eq::ron_p {table device w l vg vin vbody} {
    require ron_p positive w $w l $l
    require ron_p finite vg $vg vin $vin vbody $vbody
    if {[string match *nfet* $device]} {
        error "ron_p: $device is an NMOS (ron_n takes it)"
    }
    set overdrive [expr {$vin - $vg - [threshold ron_p $table $device $l [expr {$vbody - $vin}]]}]
    resistance ron_p $table $device $w $l $overdrive
}

# lvt pair, NMOS gate and PMOS body at vdd
proc gopsat::eq::ron_tg {table wn ln wp lp vdd vin} {
    variable tg_n
    variable tg_p
    require ron_tg positive wn $wn ln $ln wp $wp lp $lp vdd $vdd
    require ron_tg finite vin $vin
    if {[catch {
        set rn [ron_n $table $tg_n $wn $ln $vdd $vin]
        set rp [ron_p $table $tg_p $wp $lp 0 $vin $vdd]
    } message]} {
        error "ron_tg: $message"
    }
    if {$rn == Inf && $rp == Inf} {
        return Inf
    }
    expr {1.0 / (1.0 / $rn + 1.0 / $rp)}
}

proc gopsat::eq::thermal_voltage {celsius} {
    variable k
    variable q
    expr {$k * ($celsius + 273.15) / $q}
}

# theta, n and VTH shift of the conduction model, linear in VSB between the
# tabulated steps. Outside the steps the nearest one is held.
proc gopsat::eq::switch_parameters {caller table device l vsb} {
    if {[catch {gopsat::tables::levels $table $device $l theta vsb} levels]} {
        error "$caller: $levels"
    }
    set low [lindex $levels 0]
    set high $low
    foreach level $levels {
        set high $level
        if {$level >= $vsb} {
            break
        }
        set low $level
    }
    set fraction [expr {$high > $low ? (min(max($vsb, $low), $high) - $low) / ($high - $low) : 0.0}]
    lmap quantity {theta slope_factor vth_shift} {
        set first [lookup $caller $table $device $l $quantity vsb $low]
        set second [lookup $caller $table $device $l $quantity vsb $high]
        expr {$first + ($second - $first) * $fraction}
    }
}

# Source and drain at vin. An NMOS has its gate at vg and body at vbody (0 when
# not given), a PMOS as in ron_p. Weak inversion gives a large finite value.
# phit is taken at the extraction temperature, because n and theta were fitted
# with it.
proc gopsat::eq::ron_switch {table device w l vg vin {vbody ""}} {
    require ron_switch positive w $w l $l
    require ron_switch finite vg $vg vin $vin
    if {[string match *pfet* $device]} {
        if {$vbody eq ""} {
            error "ron_switch: $device is a PMOS, so vbody must be given"
        }
        require ron_switch finite vbody $vbody
        set vgs [expr {$vin - $vg}]
        set vsb [expr {$vbody - $vin}]
    } else {
        if {$vbody eq ""} {
            set vbody 0
        }
        require ron_switch finite vbody $vbody
        set vgs [expr {$vg - $vin}]
        set vsb [expr {$vin - $vbody}]
    }
    set vth [threshold ron_switch $table $device $l $vsb]
    lassign [switch_parameters ron_switch $table $device $l $vsb] theta n shift
    set mucox [lookup ron_switch $table $device $l mucox]
    set phit [thermal_voltage $gopsat::extract::temp]
    set veff [gopsat::fit::overdrive [expr {$vgs - $vth - $shift}] $n $phit]
    expr {(1.0 + $theta * $veff) * $l / ($mucox * $w * $veff)}
}

# lvt pair, NMOS gate and PMOS body at vdd
proc gopsat::eq::ron_switch_tg {table wn ln wp lp vdd vin} {
    variable tg_n
    variable tg_p
    require ron_switch_tg positive wn $wn ln $ln wp $wp lp $lp vdd $vdd
    require ron_switch_tg finite vin $vin
    if {[catch {
        set rn [ron_switch $table $tg_n $wn $ln $vdd $vin 0]
        set rp [ron_switch $table $tg_p $wp $lp 0 $vin $vdd]
    } message]} {
        error "ron_switch_tg: $message"
    }
    expr {1.0 / (1.0 / $rn + 1.0 / $rp)}
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# The result is checked as well as the arguments, so that a wrong sign in the
# logarithm stops the sizing instead of passing a negative time on.
proc gopsat::eq::t_settle {tau eps} {
    require t_settle time tau $tau
    require t_settle fraction eps $eps
    set time [expr {$tau * log(1.0 / $eps)}]
    if {!($time > 0)} {
        error "t_settle: settling time $time s (tau = $tau s, eps = $eps) is not positive"
    }
    return $time
}

# top-plate sampling through the OTA input, 1/gm to ground
proc gopsat::eq::tau_samp {ron gm cs} {
    require tau_samp resistance ron $ron
    require tau_samp positive gm $gm cs $cs
    expr {($ron + 1.0 / $gm) * $cs}
}

proc gopsat::eq::tau_samp_bottom {ron1 ron2 cs} {
    require tau_samp_bottom resistance ron1 $ron1 ron2 $ron2
    require tau_samp_bottom positive cs $cs
    expr {($ron1 + $ron2) * $cs}
}

proc gopsat::eq::slew_time {dv cl i} {
    require slew_time finite dv $dv
    require slew_time positive cl $cl i $i
    expr {abs($dv) * $cl / $i}
}

# ------------------------------------------------------------------------------
# Feedback
# ------------------------------------------------------------------------------

proc gopsat::eq::beta {c2 c1 cin} {
    require beta positive c2 $c2 c1 $c1 cin $cin
    expr {$c2 / ($c2 + $c1 + $cin)}
}

# (CL (Cin + C1) + (Cin + C1) C2 + C2 CL)/(gm C2), with C1 and Cin taken
# through beta
proc gopsat::eq::tau_amp {cl c2 c1 cin gm} {
    require tau_amp positive cl $cl c2 $c2 c1 $c1 cin $cin gm $gm
    set feedback [beta $c2 $c1 $cin]
    expr {($cl + (1.0 - $feedback) * $c2) / ($feedback * $gm)}
}

# Noise time constant of the integrating phase. A switch resistance r in
# series with c1 narrows the noise band by less than it slows the settling,
# by the share c1/(c1 + cin) of r c1, as an ngspice .noise run of the
# network gives within 5 %.
proc gopsat::eq::tau_noise {cl c2 c1 cin gm r} {
    require tau_noise resistance r $r
    expr {[tau_amp $cl $c2 $c1 $cin $gm] + $r * $c1 * $c1 / ($c1 + $cin)}
}

# Variance of the amplifier's white noise stored on c2 at the end of the
# phase, referred to the input through c1. density is the one-sided
# input-referred density in V2/Hz.
proc gopsat::eq::amp_noise {density cl c2 c1 cin gm r} {
    require amp_noise positive density $density
    set tau [tau_noise $cl $c2 $c1 $cin $gm $r]
    expr {$density / (4.0 * $tau) * pow(($c1 + $cin) / $c1, 2)}
}

# closed-loop gain = ideal (1 - gain_error), to first order in 1/(beta Av)
proc gopsat::eq::gain_error {av c2 c1 cin} {
    require gain_error positive av $av c2 $c2 c1 $c1 cin $cin
    expr {1.0 / ([beta $c2 $c1 $cin] * $av)}
}

# ------------------------------------------------------------------------------
# Precision
# ------------------------------------------------------------------------------

# Step on c when the switch opens, negative for the electrons of an NMOS. A
# PMOS needs its body voltage for the threshold. An off switch injects nothing.
proc gopsat::eq::injection {table device w l vg vin c share {vbody ""}} {
    require injection positive w $w l $l c $c
    require injection finite vg $vg vin $vin
    require injection share share $share
    set cox [lookup injection $table $device - cox]
    if {[string match *pfet* $device]} {
        if {$vbody eq ""} {
            error "injection: $device is a PMOS, so vbody must be given"
        }
        require injection finite vbody $vbody
        set vth [threshold injection $table $device $l [expr {$vbody - $vin}]]
        set overdrive [expr {$vin - $vg - $vth}]
        set sign 1
    } else {
        set overdrive [expr {$vg - $vin - [threshold injection $table $device $l $vin]}]
        set sign -1
    }
    if {$overdrive <= 0} {
        return 0.0
    }
    expr {$sign * $share * $w * $l * $cox * $overdrive / $c}
}

# vclk is the signed gate swing
proc gopsat::eq::feedthrough {vclk w cov c} {
    require feedthrough finite vclk $vclk
    require feedthrough positive w $w cov $cov c $c
    expr {$vclk * $w * $cov / ($w * $cov + $c)}
}

# Two phases and two halves put 4 kT/Cs on the differential input. It is
# spread evenly up to fs/2, so 1/OSR of it falls in band.
proc gopsat::eq::ktc_in {temperature cs osr} {
    variable k
    require ktc_in positive temperature $temperature cs $cs osr $osr
    expr {sqrt(4.0 * $k * $temperature / ($cs * $osr))}
}

# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

# The call carries no L, so the L that leaks most is taken. For a PMOS, vgs,
# vds and vsb are source to gate, drain and body, as in the tables. W must be
# a whole number of the fingers the tables were swept at, because the lvt
# PMOS leaks 2.3 times less per um at W = 4 um than at 2 um.
proc gopsat::eq::off_leak {table device w vgs vds {vsb 0}} {
    require off_leak positive w $w
    require off_leak finite vgs $vgs
    require off_leak magnitude vds $vds vsb $vsb
    set finger $gopsat::devices::sweep_w
    set count [expr {round($w / $finger)}]
    if {$count < 1 || abs($w - $count * $finger) > 1e-6} {
        error "off_leak: w = $w um is not a whole number of $finger um fingers"
    }
    if {[catch {gopsat::tables::lengths $table $device ioff} lengths]} {
        error "off_leak: $lengths"
    }
    set worst 0.0
    foreach l $lengths {
        set worst [expr {max($worst, [leak_with_body $table $device $l $vgs $vds $vsb])}]
    }
    expr {$w * $worst}
}

# The two tabulated levels either side of a value, in rising order. Under
# the lowest both are the lowest, and past the highest the last two.
proc gopsat::eq::bracket {levels value} {
    set low [lindex $levels 0]
    set high $low
    foreach level $levels {
        set high $level
        if {$level >= $value - 1e-9} {
            break
        }
        set low $level
    }
    list $low $high
}

# The body bias is interpolated in log between VSB = 0 (the ioff rows) and
# the ioff_body levels. Past the highest level that level's rows are used.
# The current falls as VSB rises, so that bounds it from above, except at
# the floor under 6 fA/um, where it rises with VSB by up to 1.46 times.
proc gopsat::eq::leak_with_body {table device l vgs vds vsb} {
    if {$vsb <= 1e-9} {
        return [leak_per_width $table $device $l $vgs $vds]
    }
    if {[catch {gopsat::tables::levels $table $device $l ioff_body vsb} levels]} {
        error "off_leak: $levels"
    }
    lassign [bracket [linsert $levels 0 0.0] $vsb] low high
    set first [leak_per_width $table $device $l $vgs $vds $low]
    if {$high == $low || $vsb >= $high} {
        return [leak_per_width $table $device $l $vgs $vds $high]
    }
    set second [leak_per_width $table $device $l $vgs $vds $high]
    expr {$first * pow($second / $first, ($vsb - $low) / ($high - $low))}
}

# VDS is interpolated linearly between tabulated levels. Under the lowest
# level that level's row is used, which bounds the current from above because
# the off current rises with VDS.
proc gopsat::eq::leak_per_width {table device l vgs vds {vsb 0}} {
    if {$vsb > 0} {
        set quantity ioff_body
        set body [list vsb $vsb]
    } else {
        set quantity ioff
        set body {}
    }
    if {[catch {gopsat::tables::levels $table $device $l $quantity vds} levels]} {
        error "off_leak: $levels"
    }
    set top [lindex $levels end]
    if {$vds > $top + 1e-9} {
        error "off_leak: vds = $vds V is above the off-current table of $device (up to $top V)"
    }

    lassign [bracket $levels $vds] low high
    set current [lookup off_leak $table $device $l $quantity vgs $vgs vds $low {*}$body]
    if {$high == $low} {
        return $current
    }
    set upper [lookup off_leak $table $device $l $quantity vgs $vgs vds $high {*}$body]
    expr {$current + ($upper - $current) * ($vds - $low) / ($high - $low)}
}

# ------------------------------------------------------------------------------
# Junctions
# ------------------------------------------------------------------------------

# Drain junction of one finger of width w at reverse bias vr, with the ad and
# pd that the netlist writer gives the finger, so it is what those add to a
# finger with zero areas. The perimeter row is per um of pd less w, because
# the kit's model takes the gate edge out of pd. vr is interpolated linearly
# between the tabulated biases and is refused outside them.
proc gopsat::eq::junction {table device w vr} {
    require junction positive w $w
    require junction magnitude vr $vr
    set found {}
    foreach quantity {cj_area cj_perim} {
        if {[catch {gopsat::tables::levels $table $device - $quantity vds} levels]} {
            error "junction: $levels"
        }
        lappend found $levels
    }
    if {[lindex $found 0] ne [lindex $found 1]} {
        error "junction: [dict get $table file]: cj_area of $device is tabulated at\
            [join [lindex $found 0] {, }] V and cj_perim at [join [lindex $found 1] {, }] V"
    }
    set low [lindex $levels 0]
    set high [lindex $levels end]
    if {$vr < $low - 1e-9 || $vr > $high + 1e-9} {
        error "junction: [dict get $table file]: vr = $vr V is outside the junction rows\
            of $device ($low to $high V)"
    }

    set geometry [gopsat::netlist::junctions $w]
    set area [dict get $geometry ad]
    set edge [expr {[dict get $geometry pd] - $w}]
    lassign [bracket $levels $vr] below above
    set values [lmap level [list $below $above] {
        expr {$area * [lookup junction $table $device - cj_area vds $level]
            + $edge * [lookup junction $table $device - cj_perim vds $level]}
    }]
    lassign $values first second
    if {$above == $below} {
        return $first
    }
    expr {$first + ($second - $first) * ($vr - $below) / ($above - $below)}
}

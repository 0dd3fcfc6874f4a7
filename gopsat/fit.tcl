# ------------------------------------------------------------------------------
# fit.tcl: least-squares fits of device sweeps
# ------------------------------------------------------------------------------

namespace eval gopsat::fit {
    # Limits that every fit must meet on its own sweep
    variable limits [dict create \
        triode      0.02   \
        triode_span 0.05   \
        body        0.01   \
        flicker     0.02   \
        dominance   10     \
        series      0.1    \
        capacitance 0.005  \
        parasitic   0.02   \
        inversion   0.02   \
        conduction  0.2    ]

    # 2phiF search range in V, about the physical span of well dopings
    variable phi_range {0.4 1.2}

    # limits that a figure must reach rather than stay under
    variable floors {dominance}

    # Conduction fit: theta (1/V), n and the VTH shift (V) it starts from, and
    # its step count
    variable conduction_start {0.2 1.5 0.0}
    variable conduction_steps 100
}

# ------------------------------------------------------------------------------
# Checks on inputs
# ------------------------------------------------------------------------------

proc gopsat::fit::numbers {what args} {
    set length -1
    foreach values $args {
        foreach value $values {
            if {![gopsat::ngspice::number $value]} {
                error "$what: '$value' is not a finite number"
            }
        }
        if {$length >= 0 && [llength $values] != $length} {
            error "$what: the sweeps differ in length ($length and [llength $values] points)"
        }
        set length [llength $values]
    }
    return $length
}

proc gopsat::fit::enough {what count least} {
    if {$count < $least} {
        error "$what: needs at least $least points, got $count"
    }
}

# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------

# Gaussian elimination with partial pivoting. A pivot under 1e-12 of the
# largest entry marks a degenerate system.
proc gopsat::fit::solve {what matrix vector} {
    set size [llength $vector]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    if {$scale == 0} {
        error "$what: degenerate sweep, every point is zero"
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12 * $scale} {
            error "$what: degenerate sweep, the points do not fix every parameter"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }

    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Linear least squares through the normal equations. Each row of basis holds
# the basis functions at one point. Returns the coefficients and residuals.
proc gopsat::fit::lsq {what basis ys} {
    set size [llength [lindex $basis 0]]
    enough $what [llength $ys] $size
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach row $basis y $ys {
        for {set i 0} {$i < $size} {incr i} {
            set bi [lindex $row $i]
            lset vector $i [expr {[lindex $vector $i] + $bi * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $bi * [lindex $row $j]}]
            }
        }
    }
    set coefficients [solve $what $matrix $vector]

    set residuals {}
    foreach row $basis y $ys {
        set model 0.0
        foreach b $row c $coefficients {
            set model [expr {$model + $b * $c}]
        }
        lappend residuals [expr {$y - $model}]
    }
    return [list $coefficients $residuals]
}

proc gopsat::fit::largest {values} {
    set top 0.0
    foreach value $values {
        set top [expr {max($top, abs($value))}]
    }
    return $top
}

# index of the greatest value, the first one on a tie
proc gopsat::fit::argmax {values} {
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} {
            set best $i
        }
    }
    return $best
}

# straight line
proc gopsat::fit::line {xs ys} {
    set count [numbers "line fit" $xs $ys]
    enough "line fit" $count 2
    set low  [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$high - $low <= 1e-12 * max(abs($low), abs($high), 1e-300)} {
        error "line fit: degenerate sweep, every x is $low"
    }

    # centred x keeps the normal equations well conditioned
    set mean [expr {($low + $high) / 2.0}]
    set basis [lmap x $xs {list 1.0 [expr {$x - $mean}]}]
    lassign [lsq "line fit" $basis $ys] coefficients residuals
    lassign $coefficients offset slope
    set squares 0.0
    foreach residual $residuals {
        set squares [expr {$squares + $residual * $residual}]
    }
    dict create slope $slope intercept [expr {$offset - $slope * $mean}] \
        residual [largest $residuals] squares $squares
}

# ------------------------------------------------------------------------------
# Threshold and mobility
# ------------------------------------------------------------------------------

# Linear extrapolation at peak gm of a triode sweep. The tangent at the peak
# is compared with the current over the span either side of it.
proc gopsat::fit::triode {vgs id gm vds} {
    variable limits
    set count [numbers "triode fit" $vgs $id $gm]
    enough "triode fit" $count 3
    if {$vds <= 0} {
        error "triode fit: VDS must be positive, got $vds"
    }

    set peak [argmax $gm]
    set gm_peak [lindex $gm $peak]
    if {$gm_peak <= 0} {
        error "triode fit: degenerate sweep, gm never rises above zero"
    }
    if {$peak == 0 || $peak == $count - 1} {
        error "triode fit: gm peaks at the end of the sweep (VGS = [lindex $vgs $peak] V)"
    }
    set vgs_peak [lindex $vgs $peak]
    set id_peak  [lindex $id $peak]
    set vth [expr {$vgs_peak - $id_peak / $gm_peak - $vds / 2.0}]

    # tangent against the sweep
    set span [dict get $limits triode_span]
    set error 0.0
    foreach v $vgs i $id {
        if {abs($v - $vgs_peak) > $span + 1e-9} {
            continue
        }
        set line [expr {$id_peak + $gm_peak * ($v - $vgs_peak)}]
        set error [expr {max($error, abs($i - $line) / abs($id_peak))}]
    }
    dict create vth $vth vgs_peak $vgs_peak id_peak $id_peak gm_peak $gm_peak \
        residual $error
}

proc gopsat::fit::mucox {gm_peak w l vds} {
    numbers "muCox" [list $gm_peak $w $l $vds]
    if {$gm_peak <= 0 || $w <= 0 || $l <= 0 || $vds <= 0} {
        error "muCox: gm, W, L and VDS must be positive"
    }
    expr {$gm_peak * $l / ($w * $vds)}
}

# VTH = VTH0 + gamma (sqrt(2phiF + VSB) - sqrt(2phiF)). Each trial 2phiF gives a
# straight line in sqrt(2phiF + VSB), and the one of least squared error is
# kept, searched on a grid and then by golden section around the best point.
# The kit's PMOS curves bend the other way, so their best 2phiF lies past the
# range. The bound is then kept and flagged, and the residual still applies.
proc gopsat::fit::body {vsb vth} {
    variable phi_range
    set count [numbers "body-effect fit" $vsb $vth]
    enough "body-effect fit" $count 3
    if {[tcl::mathfunc::max {*}$vsb] - [tcl::mathfunc::min {*}$vsb] < 1e-6} {
        error "body-effect fit: degenerate sweep, every VSB is [lindex $vsb 0]"
    }

    lassign $phi_range low high
    set steps 80
    set best ""
    for {set i 0} {$i <= $steps} {incr i} {
        set phi [expr {$low + ($high - $low) * $i / double($steps)}]
        set cost [body_cost $vsb $vth $phi]
        if {$best eq "" || $cost < $best_cost} {
            set best $i
            set best_cost $cost
        }
    }
    set step [expr {($high - $low) / double($steps)}]
    set a [expr {$low + max($best - 1, 0) * $step}]
    set b [expr {$low + min($best + 1, $steps) * $step}]
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    for {set i 0} {$i < 60} {incr i} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[body_cost $vsb $vth $c] < [body_cost $vsb $vth $d]} {
            set b $d
        } else {
            set a $c
        }
    }
    set phi [expr {($a + $b) / 2}]
    set bound 0
    if {$phi - $low < 1e-6 || $high - $phi < 1e-6} {
        set phi [expr {$phi - $low < 1e-6 ? $low : $high}]
        set bound 1
    }

    set fit [line [lmap v $vsb {expr {sqrt($phi + $v)}}] $vth]
    set gamma [dict get $fit slope]
    set vth0 [expr {[dict get $fit intercept] + $gamma * sqrt($phi)}]
    dict create vth0 $vth0 gamma $gamma phi $phi residual [dict get $fit residual] \
        bound $bound
}

proc gopsat::fit::body_cost {vsb vth phi} {
    dict get [line [lmap v $vsb {expr {sqrt($phi + $v)}}] $vth] squares
}

# ------------------------------------------------------------------------------
# Switch conduction
# ------------------------------------------------------------------------------

# Overdrive of the EKV interpolation for x volts above threshold: x in strong
# inversion, 2 n phit exp(x/(n phit)) in weak inversion. The exponent is held
# above -600, so a gate far below threshold still gives a finite conductance.
proc gopsat::fit::overdrive {x n phit} {
    set scale [expr {2.0 * $n * $phit}]
    set u [expr {$x / $scale}]
    if {$u > 40} {
        return [expr {double($x)}]
    }
    if {$u < -300} {
        return [expr {$scale * exp(-600.0)}]
    }
    set e [expr {exp($u)}]
    set soft [expr {$e < 1e-8 ? $e * (1.0 - $e / 2.0) : log(1.0 + $e)}]
    expr {$scale * $soft * $e / (1.0 + $e)}
}

# Drain current of a channel whose conductance at the source is
# k veff/(1 + theta veff). Along the channel phit ln(veff) + veff/m falls by
# the channel voltage, which gives exp(-V/phit) in weak inversion and a drop of
# m V in strong inversion, and the mobility follows the local veff.
proc gopsat::fit::channel_current {k theta n shift vth m phit vgs vds} {
    set source [overdrive [expr {$vgs - $vth - $shift}] $n $phit]
    set drain [drain_overdrive $source $m $phit $vds]
    expr {$k * ([channel_integral $source $m $theta $phit]
        - [channel_integral $drain $m $theta $phit])}
}

# Newton steps in ln(veff), from the source value down. The function is convex
# and rising there, so the steps never overshoot.
proc gopsat::fit::drain_overdrive {source m phit vds} {
    set start [expr {log($source)}]
    set y $start
    for {set i 0} {$i < 50} {incr i} {
        set v [expr {exp($y)}]
        set step [expr {($phit * ($y - $start) + ($v - $source) / $m + $vds) / ($phit + $v / $m)}]
        set y [expr {$y - $step}]
        if {abs($step) < 1e-12} {
            break
        }
    }
    expr {exp($y)}
}

# Integral of (phit + v/m)/(1 + theta v) from 0 to v. Below theta v = 1e-3 the
# series is used, because the closed form cancels there.
proc gopsat::fit::channel_integral {v m theta phit} {
    set z [expr {$theta * $v}]
    if {$z < 1e-3} {
        set quadratic [expr {0.5 - $z / 3.0 + $z * $z / 4.0 - $z * $z * $z / 5.0}]
        set linear    [expr {1.0 - $z / 2.0 + $z * $z / 3.0 - $z * $z * $z / 4.0}]
    } else {
        set quadratic [expr {($z - log(1.0 + $z)) / ($z * $z)}]
        set linear    [expr {log(1.0 + $z) / $z}]
    }
    expr {$v * $v * $quadratic / $m + $phit * $v * $linear}
}

proc gopsat::fit::conduction_errors {vgs id vds k vth m phit parameters} {
    lassign $parameters theta n shift
    lmap v $vgs i $id {
        expr {log([channel_current $k $theta $n $shift $vth $m $phit $v $vds] / $i)}
    }
}

proc gopsat::fit::squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# theta, n and a VTH shift of G = k veff/(1 + theta veff) from a triode sweep
# at vds, with k = muCox W/L and the threshold vth and body factor m at the
# sweep's VSB. The error in ln(ID) is minimised by damped Gauss-Newton steps
# (Levenberg-Marquardt), each a linear least-squares problem with one damping
# row per parameter. theta is kept at 0 or above and n at 1 or above.
proc gopsat::fit::conduction {vgs id vds k vth m phit} {
    variable conduction_start
    variable conduction_steps
    set count [numbers "conduction fit" $vgs $id]
    enough "conduction fit" $count 4
    numbers "conduction fit" [list $vds $k $vth $m $phit]
    if {$vds <= 0 || $k <= 0 || $phit <= 0 || $m < 1} {
        error "conduction fit: VDS, k and phit must be positive and m at least 1"
    }
    foreach v $vgs i $id {
        if {$i <= 0} {
            error "conduction fit: drain current $i A at VGS = $v V is not positive"
        }
    }

    set parameters $conduction_start
    set errors [conduction_errors $vgs $id $vds $k $vth $m $phit $parameters]
    set cost [squares $errors]
    set damping 1e-3
    set targets [lrepeat 3 0.0]
    for {set step 0} {$step < $conduction_steps} {incr step} {
        # Jacobian by forward differences
        set columns {}
        foreach index {0 1 2} delta {1e-6 1e-6 1e-7} {
            set trial $parameters
            lset trial $index [expr {[lindex $parameters $index] + $delta}]
            set moved [conduction_errors $vgs $id $vds $k $vth $m $phit $trial]
            lappend columns [lmap a $moved b $errors {expr {($a - $b) / $delta}}]
        }
        set basis [lmap a [lindex $columns 0] b [lindex $columns 1] c [lindex $columns 2] {
            list $a $b $c
        }]
        set scales [lmap column $columns {squares $column}]

        # damping raised until a step lowers the cost
        set better 0
        for {set tries 0} {$tries < 30} {incr tries} {
            set rows $basis
            foreach index {0 1 2} scale $scales {
                set row {0.0 0.0 0.0}
                lset row $index [expr {sqrt($damping * $scale)}]
                lappend rows $row
            }
            lassign [lsq "conduction fit" $rows [concat [lmap e $errors {expr {-$e}}] $targets]] change
            set trial [lmap value $parameters delta $change {expr {$value + $delta}}]
            lset trial 0 [expr {max([lindex $trial 0], 0.0)}]
            lset trial 1 [expr {max([lindex $trial 1], 1.0)}]
            set moved [conduction_errors $vgs $id $vds $k $vth $m $phit $trial]
            set trial_cost [squares $moved]
            if {$trial_cost < $cost} {
                set better 1
                break
            }
            set damping [expr {$damping * 10}]
        }
        if {!$better} {
            break
        }
        set settled [expr {$cost - $trial_cost < 1e-12 * $cost}]
        set parameters $trial
        set errors $moved
        set cost $trial_cost
        set damping [expr {max($damping / 10, 1e-12)}]
        if {$settled} {
            break
        }
    }
    lassign $parameters theta n shift
    dict create theta $theta n $n shift $shift residual [largest $errors]
}

# ------------------------------------------------------------------------------
# Flicker noise
# ------------------------------------------------------------------------------

# density = K/(W L f^af) + white, with W and L in um and the density in V2/Hz.
# The white part is read at the top of the spectrum and taken off, then a line
# in log-log is fitted to the band up to fmax.
proc gopsat::fit::flicker {frequency density w l fmax} {
    variable limits
    set count [numbers "flicker fit" $frequency $density]
    enough "flicker fit" $count 4
    foreach value $density {
        if {$value <= 0} {
            error "flicker fit: density $value is not positive"
        }
    }
    if {$w <= 0 || $l <= 0} {
        error "flicker fit: W and L must be positive"
    }

    set top [argmax $frequency]
    set white [lindex $density $top]

    set xs {}
    set ys {}
    foreach f $frequency s $density {
        if {$f > $fmax * (1 + 1e-9)} {
            continue
        }
        if {$f <= 0} {
            error "flicker fit: frequency $f is not positive"
        }
        set excess [expr {$s - $white}]
        if {$excess <= 0} {
            error "flicker fit: the density at $f Hz is not above the white part"
        }
        lappend xs [expr {log($f)}]
        lappend ys [expr {log($excess)}]
    }
    enough "flicker fit band" [llength $xs] 3
    set fit [line $xs $ys]
    set af [expr {-[dict get $fit slope]}]
    set k  [expr {exp([dict get $fit intercept]) * $w * $l}]

    set band_top [tcl::mathfunc::max {*}$xs]
    set ratio [expr {$k / ($w * $l * exp($af * $band_top)) / $white}]
    dict create k $k af $af white $white residual [dict get $fit residual] ratio $ratio
}

# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

# C = Ca W L + Cp 2 (W + L), sides in um, from two sizes or more.
proc gopsat::fit::capacitance {sizes values} {
    set count [numbers "capacitance fit" $values]
    if {[llength $sizes] != $count} {
        error "capacitance fit: [llength $sizes] sizes for $count values"
    }
    enough "capacitance fit" $count 2
    set basis {}
    foreach size $sizes {
        lassign $size w l
        numbers "capacitance fit" [list $w $l]
        lappend basis [list [expr {$w * $l}] [expr {2.0 * ($w + $l)}]]
    }
    lassign [lsq "capacitance fit" $basis $values] coefficients
    lassign $coefficients area perimeter
    dict create area $area perimeter $perimeter
}

proc gopsat::fit::capacitance_at {fit w l} {
    expr {[dict get $fit area] * $w * $l + [dict get $fit perimeter] * 2.0 * ($w + $l)}
}

# Cox as the slope of Cgg/W against L in strong inversion, L in um. The
# overlaps, the fringe and any offset between drawn and electrical L add the
# same amount at every L, so they fall into the intercept. The residual is
# relative to the smallest Cgg/W.
proc gopsat::fit::cox {lengths cgg w} {
    set count [numbers "Cox fit" $lengths $cgg]
    enough "Cox fit" $count 2
    if {$w <= 0} {
        error "Cox fit: W must be positive, got $w"
    }
    foreach value $cgg {
        if {$value <= 0} {
            error "Cox fit: gate capacitance $value F is not positive"
        }
    }
    set per_width [lmap value $cgg {expr {$value / $w}}]
    set fit [line $lengths $per_width]
    set cox [dict get $fit slope]
    if {$cox <= 0} {
        error "Cox fit: Cgg does not rise with L (slope [format %.3g $cox] F/um2)"
    }
    dict create cox $cox edge [dict get $fit intercept] \
        residual [expr {[dict get $fit residual] / [tcl::mathfunc::min {*}$per_width]}]
}

# ------------------------------------------------------------------------------
# Sweep helpers
# ------------------------------------------------------------------------------

# Central difference at index i
proc gopsat::fit::slope_at {xs ys i} {
    set count [llength $xs]
    if {$i < 1 || $i > $count - 2} {
        error "slope: index $i has no neighbour on both sides"
    }
    set dx [expr {[lindex $xs $i+1] - [lindex $xs $i-1]}]
    if {$dx == 0} {
        error "slope: degenerate sweep at index $i"
    }
    expr {([lindex $ys $i+1] - [lindex $ys $i-1]) / $dx}
}

# index of the sweep point at x
proc gopsat::fit::index_of {xs x} {
    set i 0
    foreach value $xs {
        if {abs($value - $x) < 1e-6} {
            return $i
        }
        incr i
    }
    error "sweep has no point at $x"
}

# Throws when a figure passes its limit; the caller names the device.
proc gopsat::fit::check {what value name} {
    variable limits
    variable floors
    set limit [dict get $limits $name]
    if {$name in $floors} {
        if {!($value >= $limit)} {
            error "$what [format %.3g $value] is below its limit of $limit"
        }
    } elseif {!($value <= $limit)} {
        error "$what [format %.3g $value] is above its limit of $limit"
    }
}

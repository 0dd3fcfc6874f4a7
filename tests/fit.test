# ------------------------------------------------------------------------------
# fit.test: least-squares fits on synthetic sweeps
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Synthetic devices
# ------------------------------------------------------------------------------

# Square law with mobility degradation theta, in triode at small VDS. gm peaks
# where the overdrive equals VDS, and the tangent there meets the VGS axis
# within theta VDS^2/4 of VTH (0.06 mV here).
proc square_law {vth mucox w l vds theta {step 0.001}} {
    set k [expr {$mucox * $w / $l}]
    set vgs {}
    set id {}
    set gm {}
    for {set i 0} {$i <= 1200} {incr i} {
        set v [expr {-0.2 + $i * $step}]
        set over [expr {$v - $vth}]
        set degrade [expr {1 + $theta * max($over, 0)}]
        if {$over <= 0} {
            set current 0.0
            set slope 0.0
        } elseif {$over < $vds} {
            set current [expr {$k * $over * $over / 2 / $degrade}]
            set slope [expr {$k * $over / $degrade - $theta * $current / $degrade}]
        } else {
            set current [expr {$k * ($over * $vds - $vds * $vds / 2) / $degrade}]
            set slope [expr {$k * $vds / $degrade - $theta * $current / $degrade}]
        }
        lappend vgs $v
        lappend id $current
        lappend gm $slope
    }
    list $vgs $id $gm
}

proc body_curve {vth0 gamma phi vsbs} {
    lmap vsb $vsbs {expr {$vth0 + $gamma * (sqrt($phi + $vsb) - sqrt($phi))}}
}

# K/(W L f^af) + white, five points a decade from 1 Hz to 100 MHz
proc noise_density {k af white w l} {
    set frequency {}
    set density {}
    for {set i 0} {$i <= 40} {incr i} {
        set f [expr {10 ** ($i / 5.0)}]
        lappend frequency $f
        lappend density [expr {$k / ($w * $l * $f ** $af) + $white}]
    }
    list $frequency $density
}

# MIM of the kit's form: C = ca (w + dw) (l + dw)
proc mim_values {ca dw sizes} {
    lmap size $sizes {
        lassign $size w l
        expr {$ca * ($w + $dw) * ($l + $dw)}
    }
}

# ------------------------------------------------------------------------------
# Straight line
# ------------------------------------------------------------------------------

test argmax-1 {the greatest of unequal values in both orders} -body {
    list [gopsat::fit::argmax {1 3 2}] [gopsat::fit::argmax {2 3 1}] [gopsat::fit::argmax {3 1 2}] [gopsat::fit::argmax {2 1 3}]
} -result {1 1 0 2}

test argmax-2 {the first of two equal greatest values} -body {
    gopsat::fit::argmax {1 4 4 2}
} -result {1}

test line-1 {a known line is recovered} -body {
    set fit [gopsat::fit::line {0 1 2 3 4} {1.5 3.5 5.5 7.5 9.5}]
    list [near [dict get $fit slope] 2 1e-12] [near [dict get $fit intercept] 1.5 1e-12] \
        [near [dict get $fit residual] 0 1e-12]
} -result {1 1 1}

test line-2 {points in either order give the same line} -body {
    set xs {0.1 0.4 0.9 1.3 2.2 3.1}
    set ys {0.31 0.52 1.01 1.29 2.05 3.02}
    set forward [gopsat::fit::line $xs $ys]
    set backward [gopsat::fit::line [lreverse $xs] [lreverse $ys]]
    list [near [dict get $forward slope] [dict get $backward slope] 1e-12] \
        [near [dict get $forward intercept] [dict get $backward intercept] 1e-12]
} -result {1 1}

test line-3 {one point is too few} -body {
    gopsat::fit::line {1} {2}
} -returnCodes error -result {line fit: needs at least 2 points, got 1}

test line-4 {a flat sweep is degenerate} -body {
    gopsat::fit::line {0.5 0.5 0.5} {1 2 3}
} -returnCodes error -result {line fit: degenerate sweep, every x is 0.5}

test line-5 {a NaN is refused} -body {
    gopsat::fit::line {0 1 2} {1 nan 3}
} -returnCodes error -result {line fit: 'nan' is not a finite number}

test line-6 {sweeps of different lengths are refused} -body {
    gopsat::fit::line {0 1 2} {1 2}
} -returnCodes error -result {line fit: the sweeps differ in length (3 and 2 points)}

test lsq-1 {a singular system is named} -body {
    gopsat::fit::lsq "two columns" {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -result {two columns: degenerate sweep, the points do not fix every parameter}

# ------------------------------------------------------------------------------
# Threshold, mobility and body effect
# ------------------------------------------------------------------------------

test triode-1 {VTH within 1 mV and muCox within 1 % of a square-law device} -body {
    lassign [square_law 0.45 250e-6 2 0.5 0.05 0.1] vgs id gm
    set fit [gopsat::fit::triode $vgs $id $gm 0.05]
    set mucox [gopsat::fit::mucox [dict get $fit gm_peak] 2 0.5 0.05]
    list [near [dict get $fit vth] 0.45 1e-3] [relative $mucox 250e-6 0.01]
} -result {1 1}

test triode-2 {the sweep order does not matter} -body {
    lassign [square_law 0.45 250e-6 2 0.5 0.05 0.1] vgs id gm
    set forward [gopsat::fit::triode $vgs $id $gm 0.05]
    set backward [gopsat::fit::triode [lreverse $vgs] [lreverse $id] [lreverse $gm] 0.05]
    near [dict get $forward vth] [dict get $backward vth] 1e-12
} -result 1

test triode-3 {a peak at the end of the sweep fails} -body {
    lassign [square_law 0.45 250e-6 2 0.5 0.05 0.1] vgs id gm
    gopsat::fit::triode [lrange $vgs 0 690] [lrange $id 0 690] [lrange $gm 0 690] 0.05
} -returnCodes error -match glob -result {triode fit: gm peaks at the end of the sweep*}

test triode-4 {a device that never turns on fails} -body {
    gopsat::fit::triode {0 0.1 0.2 0.3} {0 0 0 0} {0 0 0 0} 0.05
} -returnCodes error -result {triode fit: degenerate sweep, gm never rises above zero}

test triode-5 {two points are too few} -body {
    gopsat::fit::triode {0 0.1} {0 1e-6} {0 1e-5} 0.05
} -returnCodes error -result {triode fit: needs at least 3 points, got 2}

# Tangent at the gm peak (VGS = 0.5 V, ID = 10 uA, gm = 100 uS) with known
# deviations from it. Within 50 mV of the peak the largest is 1.8 % at
# exactly 50 mV. The points at 50.5 mV carry 40 % and 50 % and lie outside
# the span, as do the ends.
proc tangent_sweep {} {
    set deviations {
        0.40    0.9
        0.4495  0.4
        0.45    0.018
        0.48    0.01
        0.50    0
        0.53    -0.015
        0.5505  0.5
        0.60    -0.9
    }
    set vgs {}
    set id {}
    set gm {}
    foreach {v deviation} $deviations {
        lappend vgs $v
        lappend id [expr {1e-5 + 1e-4 * ($v - 0.5) + $deviation * 1e-5}]
        lappend gm [expr {$v == 0.5 ? 1e-4 : 0.9e-4}]
    }
    list $vgs $id $gm
}

test triode-residual {the largest deviation within the span is kept, in either order} -body {
    lassign [tangent_sweep] vgs id gm
    set forward [gopsat::fit::triode $vgs $id $gm 0.05]
    set backward [gopsat::fit::triode [lreverse $vgs] [lreverse $id] [lreverse $gm] 0.05]
    list [near [dict get $forward residual] 0.018 1e-9] [near [dict get $backward residual] 0.018 1e-9] \
        [near [dict get $forward vth] 0.375 1e-12]
} -result {1 1 1}

test mucox-1 {a zero VDS is refused} -body {
    gopsat::fit::mucox 1e-4 2 0.5 0
} -returnCodes error -result {muCox: gm, W, L and VDS must be positive}

test body-1 {VTH0, gamma and 2phiF of a known curve} -body {
    set vsbs {0 0.2 0.4 0.6 0.8 1.0 1.2}
    set fit [gopsat::fit::body $vsbs [body_curve 0.45 0.4 0.8 $vsbs]]
    list [near [dict get $fit vth0] 0.45 1e-4] [near [dict get $fit gamma] 0.4 1e-3] \
        [near [dict get $fit phi] 0.8 1e-2] [dict get $fit bound]
} -result {1 1 1 0}

test body-2 {the sweep order does not matter} -body {
    set vsbs {0 0.3 0.6 0.9 1.2}
    set vths [body_curve 0.5 0.3 0.7 $vsbs]
    set forward [gopsat::fit::body $vsbs $vths]
    set backward [gopsat::fit::body [lreverse $vsbs] [lreverse $vths]]
    near [dict get $forward phi] [dict get $backward phi] 1e-9
} -result 1

test body-3 {a curve bent the other way keeps the bound and says so} -body {
    set vsbs {0 0.2 0.4 0.6 0.8 1.0 1.2}
    set vths [lmap vsb $vsbs {expr {0.5 + 0.07 * $vsb + 0.005 * $vsb * $vsb}}]
    set fit [gopsat::fit::body $vsbs $vths]
    list [dict get $fit phi] [dict get $fit bound]
} -result {1.2 1}

test body-4 {one VSB step is degenerate} -body {
    gopsat::fit::body {0.2 0.2 0.2} {0.5 0.5 0.5}
} -returnCodes error -result {body-effect fit: degenerate sweep, every VSB is 0.2}

test body-5 {two steps are too few} -body {
    gopsat::fit::body {0 0.6} {0.5 0.6}
} -returnCodes error -result {body-effect fit: needs at least 3 points, got 2}

# ------------------------------------------------------------------------------
# Switch conduction
# ------------------------------------------------------------------------------

set phit [gopsat::eq::thermal_voltage 27]

# Triode sweep at 50 mV made from the conduction model itself, every 20 mV
# from 0.35 V, with k = 1.4 mA/V2, VTH = 0.55 V and m = 1.12. bump scales the
# current at 0.75 V.
proc conduction_sweep {theta n shift {count 61} {bump 1.0}} {
    set vgs {}
    set id {}
    for {set i 0} {$i < $count} {incr i} {
        set v [expr {0.35 + 0.02 * $i}]
        set current [gopsat::fit::channel_current 1.4e-3 $theta $n $shift 0.55 1.12 $::phit $v 0.05]
        lappend vgs $v
        lappend id [expr {abs($v - 0.75) < 1e-9 ? $bump * $current : $current}]
    }
    list $vgs $id
}

proc conduction_fit {vgs id} {
    gopsat::fit::conduction $vgs $id 0.05 1.4e-3 0.55 1.12 $::phit
}

foreach {name theta n shift} {
    nmos  0.3   1.4  -0.01
    pmos  0.15  3.0  -0.06
} {
    test conduction-$name "theta $theta, n $n and shift $shift of a sweep made from the model" -body {
        lassign [conduction_sweep $theta $n $shift] vgs id
        set fit [conduction_fit $vgs $id]
        list [relative [dict get $fit theta] $theta 1e-6] [relative [dict get $fit n] $n 1e-6] \
            [near [dict get $fit shift] $shift 1e-7] [expr {[dict get $fit residual] < 1e-9}]
    } -result {1 1 1 1}
}

test conduction-order {the sweep order does not matter} -body {
    lassign [conduction_sweep 0.3 1.4 -0.01] vgs id
    set forward [conduction_fit $vgs $id]
    set backward [conduction_fit [lreverse $vgs] [lreverse $id]]
    list [relative [dict get $forward theta] [dict get $backward theta] 1e-6] \
        [relative [dict get $forward n] [dict get $backward n] 1e-6]
} -result {1 1}

# In weak inversion 50 mV carries exp(-0.05/phit) of the source charge to the
# drain, so the current is 0.443 of G VDS. In strong inversion at theta = 0 it
# is k (Vov VDS - m VDS^2/2).
test conduction-weak {the current of the model deep in weak inversion} -body {
    set current [gopsat::fit::channel_current 1.4e-3 0.3 1.4 0 0.55 1.12 $phit 0.05 0.05]
    set veff [gopsat::fit::overdrive -0.5 1.4 $phit]
    relative $current [expr {1.4e-3 * $veff * $phit * (1 - exp(-0.05 / $phit))}] 1e-5
} -result 1

test conduction-strong {the current of the model in strong inversion at theta = 0} -body {
    set current [gopsat::fit::channel_current 1.4e-3 0 1.4 0 0.55 1.12 $phit 1.55 0.05]
    relative $current [expr {1.4e-3 * (1.0 * 0.05 - 1.12 * 0.05 * 0.05 / 2)}] 2e-3
} -result 1

# One point 35 % high lies 0.30 past the model in ln, beyond the limit of 0.2,
# and one 15 % high lies 0.14 past it, inside.
foreach {name bump code} {
    past    1.35  1
    inside  1.15  0
} {
    test conduction-bump-$name "a point $bump times the model is judged by the limit" -body {
        lassign [conduction_sweep 0.3 1.4 -0.01 61 $bump] vgs id
        set fit [conduction_fit $vgs $id]
        list [catch {gopsat::fit::check fit [dict get $fit residual] conduction}] \
            [near [dict get $fit residual] [expr {log($bump)}] 0.02]
    } -result [list $code 1]
}

test conduction-short {three points are too few} -body {
    conduction_fit {0.5 0.6 0.7} {1e-6 2e-6 3e-6}
} -returnCodes error -result {conduction fit: needs at least 4 points, got 3}

test conduction-garbled {a value that is not a number is refused} -body {
    conduction_fit {0.5 0.6 0.7 0.8} {1e-6 oops 3e-6 4e-6}
} -returnCodes error -result {conduction fit: 'oops' is not a finite number}

test conduction-lengths {sweeps of different lengths are refused} -body {
    conduction_fit {0.5 0.6 0.7 0.8} {1e-6 2e-6 3e-6}
} -returnCodes error -result {conduction fit: the sweeps differ in length (4 and 3 points)}

test conduction-zero {a current that is not positive is refused} -body {
    conduction_fit {0.5 0.6 0.7 0.8} {1e-6 0 3e-6 4e-6}
} -returnCodes error -result {conduction fit: drain current 0 A at VGS = 0.6 V is not positive}

test conduction-factor {a body factor under 1 is refused} -body {
    gopsat::fit::conduction {0.5 0.6 0.7 0.8} {1e-6 2e-6 3e-6 4e-6} 0.05 1.4e-3 0.55 0.9 $phit
} -returnCodes error -result {conduction fit: VDS, k and phit must be positive and m at least 1}

# 2 n phit exp(x/(n phit)) 1 V below threshold and x 1.2 V above it
test overdrive-1 {the overdrive in weak and strong inversion} -body {
    list [relative [gopsat::fit::overdrive -1.0 1.5 $phit] [expr {3 * $phit * exp(-1.0 / (1.5 * $phit))}] 1e-5] \
        [relative [gopsat::fit::overdrive 1.2 1.5 $phit] 1.2 1e-6]
} -result {1 1}

test overdrive-far {a gate far below threshold keeps a finite overdrive} -body {
    set veff [gopsat::fit::overdrive -100 1.5 $phit]
    expr {$veff > 0 && $veff < 1e-200}
} -result 1

# ------------------------------------------------------------------------------
# Flicker noise
# ------------------------------------------------------------------------------

test flicker-1 {K within 1 % and af within 0.005 under a white floor} -body {
    lassign [noise_density 2e-10 1.1 1e-16 2 0.5] frequency density
    set fit [gopsat::fit::flicker $frequency $density 2 0.5 100]
    list [relative [dict get $fit k] 2e-10 0.01] [near [dict get $fit af] 1.1 0.005] \
        [expr {[dict get $fit residual] < [dict get $gopsat::fit::limits flicker]}]
} -result {1 1 1}

test flicker-2 {the order of the spectrum does not matter} -body {
    lassign [noise_density 3e-11 0.88 2e-16 2 1] frequency density
    set forward [gopsat::fit::flicker $frequency $density 2 1 100]
    set backward [gopsat::fit::flicker [lreverse $frequency] [lreverse $density] 2 1 100]
    relative [dict get $forward k] [dict get $backward k] 1e-9
} -result 1

test flicker-3 {a white spectrum has no flicker to fit} -body {
    set frequency {1 10 100 1000}
    gopsat::fit::flicker $frequency {1e-16 1e-16 1e-16 1e-16} 2 0.5 100
} -returnCodes error -result {flicker fit: the density at 1 Hz is not above the white part}

test flicker-4 {a band of two points is too narrow} -body {
    lassign [noise_density 2e-10 1.1 1e-16 2 0.5] frequency density
    gopsat::fit::flicker $frequency $density 2 0.5 1.6
} -returnCodes error -result {flicker fit band: needs at least 3 points, got 2}

test flicker-5 {a negative density is refused} -body {
    gopsat::fit::flicker {1 10 100 1e8} {1e-9 -1e-10 1e-11 1e-16} 2 0.5 100
} -returnCodes error -result {flicker fit: density -1e-10 is not positive}

# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

# The kit's form has a dw^2 term that area and perimeter cannot hold, so the
# fit lands within 0.05 % at a third size.
test mim-1 {area and perimeter of the kit's MIM form} -body {
    set sizes {{4.85 4.85} {20 20}}
    set fit [gopsat::fit::capacitance $sizes [mim_values 2e-15 0.15 $sizes]]
    set check [gopsat::fit::capacitance_at $fit 10 4.85]
    list [relative [dict get $fit area] 2e-15 1e-3] [relative [dict get $fit perimeter] 1.5e-16 0.05] \
        [relative $check [lindex [mim_values 2e-15 0.15 {{10 4.85}}] 0] 5e-4]
} -result {1 1 1}

test mim-2 {the sizes in either order give the same fit} -body {
    set sizes {{4.85 4.85} {20 20} {10 4.85}}
    set values [mim_values 2e-15 0.15 $sizes]
    set forward [gopsat::fit::capacitance $sizes $values]
    set backward [gopsat::fit::capacitance [lreverse $sizes] [lreverse $values]]
    relative [dict get $forward area] [dict get $backward area] 1e-9
} -result 1

test mim-3 {one size twice is degenerate} -body {
    gopsat::fit::capacitance {{5 5} {5 5}} {5e-14 5e-14}
} -returnCodes error -result {capacitance fit: degenerate sweep, the points do not fix every parameter}

test mim-4 {one size is too few} -body {
    gopsat::fit::capacitance {{5 5}} {5e-14}
} -returnCodes error -result {capacitance fit: needs at least 2 points, got 1}

# Cgg = W (Cox L + edge), with the edge holding both overlaps
test cox-1 {Cox and the edge term of a known device} -body {
    set lengths {0.35 0.5 1 2}
    set cgg [lmap l $lengths {expr {2 * (7.4e-15 * $l + 0.3e-15)}}]
    set fit [gopsat::fit::cox $lengths $cgg 2]
    list [relative [dict get $fit cox] 7.4e-15 1e-9] [relative [dict get $fit edge] 0.3e-15 1e-9] \
        [near [dict get $fit residual] 0 1e-9]
} -result {1 1 1}

test cox-2 {the lengths in either order give the same Cox} -body {
    set lengths {0.5 0.6 0.8}
    set cgg {3.4e-15 4.1e-15 5.0e-15}
    set forward [gopsat::fit::cox $lengths $cgg 2]
    set backward [gopsat::fit::cox [lreverse $lengths] [lreverse $cgg] 2]
    relative [dict get $forward cox] [dict get $backward cox] 1e-9
} -result 1

test cox-3 {a Cgg that falls with L is refused} -body {
    gopsat::fit::cox {0.5 1} {4e-15 3e-15} 2
} -returnCodes error -result {Cox fit: Cgg does not rise with L (slope -1e-15 F/um2)}

test cox-4 {a zero capacitance is refused} -body {
    gopsat::fit::cox {0.5 1} {0 3e-15} 2
} -returnCodes error -result {Cox fit: gate capacitance 0 F is not positive}

# ------------------------------------------------------------------------------
# Limits and helpers
# ------------------------------------------------------------------------------

# Each limit at its value passes and 1 % past it fails.
foreach {name limit past message} {
    triode       0.02   0.0202   {fit 0.0202 is above its limit of 0.02}
    body         0.01   0.0101   {fit 0.0101 is above its limit of 0.01}
    flicker      0.02   0.0202   {fit 0.0202 is above its limit of 0.02}
    dominance    10     9.9      {fit 9.9 is below its limit of 10}
    series       0.1    0.101    {fit 0.101 is above its limit of 0.1}
    capacitance  0.005  0.00505  {fit 0.00505 is above its limit of 0.005}
    parasitic    0.02   0.0202   {fit 0.0202 is above its limit of 0.02}
    inversion    0.02   0.0202   {fit 0.0202 is above its limit of 0.02}
    conduction   0.2    0.202    {fit 0.202 is above its limit of 0.2}
} {
    test limit-$name-at "$name at its limit of $limit passes" -body {
        gopsat::fit::check fit $limit $name
    } -result {}

    test limit-$name-past "$name at $past fails" -body {
        gopsat::fit::check fit $past $name
    } -returnCodes error -result $message
}

test limit-names {every fit limit has its cases} -body {
    lsort [dict keys $gopsat::fit::limits]
} -result {body capacitance conduction dominance flicker inversion parasitic series triode triode_span}

test limit-nan {a figure that is not a number fails its limit} -body {
    list [catch {gopsat::fit::check fit NaN triode}] [catch {gopsat::fit::check fit NaN dominance}]
} -result {1 1}

test limit-1 {a residual above its limit is named} -body {
    gopsat::fit::check "VTH line residual (V)" 0.02 body
} -returnCodes error -result {VTH line residual (V) 0.02 is above its limit of 0.01}

test limit-2 {a ratio below its limit is named} -body {
    gopsat::fit::check "flicker over white" 3 dominance
} -returnCodes error -result {flicker over white 3 is below its limit of 10}

test slope-1 {an end point has no central difference} -body {
    gopsat::fit::slope_at {0 1 2} {0 1 4} 2
} -returnCodes error -result {slope: index 2 has no neighbour on both sides}

test index-1 {a bias off the sweep grid is named} -body {
    gopsat::fit::index_of {0 0.005 0.01} 0.007
} -returnCodes error -result {sweep has no point at 0.007}

cleanupTests
file delete -force $tmp

# ------------------------------------------------------------------------------
# noise.tcl: int1 input-referred noise bench
# ------------------------------------------------------------------------------

namespace eval gopsat::bench::noise {
    variable targets [file join $gopsat::root design int1.tcl]

    # Static sweeps (from, to, points a decade) of the switch loops per
    # form and of the amplifier, which spans both, and the frequency of the
    # switch resistance probes
    variable sweeps    {short {1e3 1e12 40} long {1e3 1e13 80}}
    variable ota_sweep {1e3 1e13 10}
    variable probe     1e3

    # largest share of the noise above a sweep
    variable tail_most 0.05

    variable boltzmann 1.380649e-23

    # Clocked records: cycles measured and trnoise step per form, and the
    # cycles run before the first sample. A 125 ps grid keeps 99 % of the
    # rms OTA noise that the static p2 loop leaves across Cs at tt, and
    # costs about 1.8 s of CPU a cycle, where 100 ps costs 2.2 s.
    variable records {short {cycles 256 step 1.25e-10} long {cycles 1024 step 1e-10}}
    variable warmup  4
    variable vcmfb   0.67

    # fewest steps a record may hold
    variable least   256

    # time limit of the clocked run per cycle, in seconds
    variable cycle_limit 5

    # files the decks write in their run folder
    variable files {
        amplifier  noise_amplifier.txt
        resistance noise_resistance.txt
        sample     noise_sample.txt
        integrate  noise_integrate.txt
        record     noise_record.txt
    }
}

gopsat::bench::register noise

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc gopsat::bench::noise::decks {context} {
    variable sweeps
    set files [list noise_amplifier.spice [join [amplifier_deck $context [band $context]] \n]\n]
    foreach form [dict keys $sweeps] {
        lappend files noise_$form.spice [join [switches_deck $context $form] \n]\n
    }
    foreach form [dict keys $sweeps] {
        lappend files noise_record_$form.spice [join [record_deck $context $form] \n]\n
    }
    return $files
}

# Noise band and oversampling ratio from the design targets
proc gopsat::bench::noise::band {context} {
    variable targets
    set design [gopsat::size::read_targets $targets]
    foreach name {fs osr loop_samples} {
        if {![dict exists $design targets $name]} {
            error "$targets: no target $name"
        }
    }
    set fs [dict get $design targets fs]
    if {abs($fs * [dict get $context period] - 1) > 1e-9} {
        error "$targets: fs is $fs Hz, where [dict get $context sizes] gives a period of [dict get $context period] s"
    }
    set osr [dict get $design targets osr]
    dict create low [expr {$fs / [dict get $design targets loop_samples]}] \
        high [expr {$fs / (2.0 * $osr)}] osr $osr
}

# The shared levels with some lines replaced. A line that is not there is
# an error, so a change of the shared parts is caught here.
proc gopsat::bench::noise::levels {replacements} {
    set lines [gopsat::bench::supplies]
    foreach {old new} $replacements {
        set index [lsearch -exact $lines $old]
        if {$index < 0} {
            error "gopsat::bench::supplies has no line '$old'"
        }
        set lines [lreplace $lines $index $index {*}$new]
    }
    return $lines
}

# d held high, and int2's DAC level opposite to a positive int1 output
proc gopsat::bench::noise::decision {} {
    list "vd    d    0 {vdd}" "vdb   db   0 0" \
        "vint2p int2dacp 0 {vdd/2-fullscale/2}" "vint2n int2dacn 0 {vdd/2+fullscale/2}"
}

# The OTA alone with its outputs held and their currents read through
# 1 Ohm transresistances. vcmfb is servoed to zero output current at DC
# only, because the servo's capacitor shorts it at every swept frequency.
proc gopsat::bench::noise::amplifier_deck {context band} {
    variable ota_sweep
    variable files

    set lines [gopsat::bench::title noise_amplifier "OTA alone, output current and input-referred noise" $context]
    lappend lines {*}[gopsat::bench::parameters $context]
    lappend lines ".param vcmfb_guess = 0.67"

    lappend lines {*}[gopsat::bench::rule "Amplifier"]
    lappend lines "vvdd vdd 0 {vdd}" \
        "xamp inp inn outp outn vcmfb ibias vdd 0 ota" \
        "ibias 0 ibias {ibias}" \
        "vcm inn 0 {vcmi}" \
        "vin inp inn dc 0 ac 1" \
        "voutp outp 0 {vcmo*vdd}" \
        "voutn outn 0 {vcmo*vdd}" \
        "hcurrentp currentp 0 voutp 1" \
        "hcurrentn currentn 0 voutn 1" \
        "bservo servo 0 v={vcmfb_guess}+1e6*(i(voutp)+i(voutn))" \
        "rservo servo vcmfb 1 noisy=0" \
        "cservo vcmfb 0 1"

    lassign $ota_sweep from to decade
    set sweep "dec $decade [gopsat::bench::number $from] [gopsat::bench::number $to] 1"
    lappend lines {*}[gopsat::bench::rule "Analyses"]
    lappend lines ".control" "set sqrnoise" "set wr_vecnames" "set wr_singlescale" \
        "noise v(currentp,currentn) vin $sweep" \
        "setplot noise1" "wrdata [dict get $files amplifier] all" \
        "echo $gopsat::ngspice::marker" ".endc"
    return $lines
}

# int1 held in p1 and then in p2, with unit noise generators in series
# with the inputs (p1 loop), in series with the references (p2 loop) and
# into the outputs (the OTA's output current), and current probes that
# read each closed switch's resistance
proc gopsat::bench::noise::switches_deck {context form} {
    variable sweeps
    variable probe
    variable files
    set number gopsat::bench::number

    set lines [gopsat::bench::title noise_$form "int1 in static phases with unit noise generators" $context]
    lappend lines {*}[gopsat::bench::parameters $context]
    lappend lines ".param phase       = 1" ".param probe_p1    = 0" ".param probe_p2    = 0" \
        ".param vcmfb_guess = 0.67"

    lappend lines {*}[gopsat::bench::rule "Levels and static phases"]
    lappend lines {*}[levels {
        "vrefp refp 0 {vdd/2+fullscale/2}" {"vrefp refpsource 0 {vdd/2}"}
        "vrefn refn 0 {vdd/2-fullscale/2}" {"vrefn refnsource 0 {vdd/2}"}
    }]
    lappend lines "vinp  vinpsource 0 {vdd/2}" "vinn  vinnsource 0 {vdd/2}" {*}[decision]
    foreach {phase level} {p1 phase p1e phase p2 1-phase p2e 1-phase} {
        lappend lines [format "v%-4s %-4s 0 {vdd*(%s)}" $phase $phase $level]
        lappend lines [format "v%-4s %-4s 0 {vdd*(1-(%s))}" ${phase}b ${phase}b $level]
    }
    lappend lines {*}[gopsat::bench::dut]
    lappend lines {*}[gopsat::bench::int2_load $context]

    # The summing nodes and vcmfb hold only capacitors, so each gets a DC
    # level through a noiseless resistor far above their impedance.
    lappend lines {*}[gopsat::bench::rule "Bias of the floating nodes"]
    lappend lines "vsumbias sumbias 0 {vcmi}" \
        "rsumbiasp xdut.sump sumbias 1g noisy=0" \
        "rsumbiasn xdut.sumn sumbias 1g noisy=0" \
        "bcommon common 0 v={vcmfb_guess}+100*((v(outp)+v(outn))/2-v(vcmo))" \
        "rcommon common xdut.vcmfb 1g noisy=0"

    # Each generator is a 1 Ohm resistor shorted through a sense source, so
    # its density is 4kT times 1 Ohm; the post scales it to the switch
    # resistance of its loop or to the OTA's output current.
    lappend lines {*}[gopsat::bench::rule "Unit noise generators"]
    foreach {id node} {1p vinp 1n vinn 2p refp 2n refn} {
        lappend lines "rgen$id gen$id 0 1" "vgen$id gen$id 0 0" "hgen$id $node ${node}source vgen$id 1"
    }
    foreach side {p n} {
        lappend lines "rgen3$side gen3$side 0 1" "vgen3$side gen3$side 0 0" "fgen3$side 0 out$side vgen3$side 1"
    }
    lappend lines "vnoisein noisein 0 dc 0 ac 1" "rnoisein noisein 0 1 noisy=0" \
        "bcs cs 0 v=v(xdut.bpp)-v(xdut.tpp)-v(xdut.bpn)+v(xdut.tpn)"

    # 1 A at the probe frequency through each closed switch, so that its
    # voltage reads its resistance
    lappend lines {*}[gopsat::bench::rule "Switch resistance probes"]
    foreach side {p n} {
        lappend lines "iprobe1$side 0 xdut.bp$side dc 0 ac {probe_p1}" \
            "iprobe2$side 0 xdut.tp$side dc 0 ac {probe_p1}" \
            "iprobe3$side 0 xdut.bp$side dc 0 ac {probe_p2}" \
            "iprobe4$side 0 xdut.tp$side dc 0 ac {probe_p2}" \
            "isink4$side xdut.sum$side 0 dc 0 ac {probe_p2}"
    }

    lassign [dict get $sweeps $form] from to decade
    set sweep "dec $decade [$number $from] [$number $to] 1"
    set probe [$number $probe]
    lappend lines {*}[gopsat::bench::rule "Analyses"]
    lappend lines ".control" "set sqrnoise" "set wr_vecnames" "set wr_singlescale" \
        "alterparam probe_p1=1" "reset" \
        "ac lin 1 $probe $probe" \
        "let s1p = real(v(xdut.bpp)-v(vinp))" "let s1n = real(v(xdut.bpn)-v(vinn))" \
        "let s2p = real(v(xdut.tpp)-v(vcmi))" "let s2n = real(v(xdut.tpn)-v(vcmi))" \
        "print s1p s1n s2p s2n > [dict get $files resistance]" \
        "noise v(cs) vnoisein $sweep" \
        "setplot noise1" "wrdata [dict get $files sample] onoise_rgen1p onoise_rgen1n" \
        "alterparam phase=0" "alterparam probe_p1=0" "alterparam probe_p2=1" "reset" \
        "ac lin 1 $probe $probe" \
        "let s3p = real(v(xdut.bpp)-v(refp))" "let s3n = real(v(xdut.bpn)-v(refn))" \
        "let s4p = real(v(xdut.tpp)-v(xdut.sump))" "let s4n = real(v(xdut.tpn)-v(xdut.sumn))" \
        "print s3p s3n s4p s4n >> [dict get $files resistance]" \
        "noise v(cs) vnoisein $sweep" \
        "setplot noise3" \
        "wrdata [dict get $files integrate] onoise_rgen2p onoise_rgen2n onoise_rgen3p onoise_rgen3n" \
        "echo $gopsat::ngspice::marker" ".endc"
    return $lines
}

# int1 clocked with zero input and no DAC step, and a trnoise current
# from each output to ground that stands for the OTA's own noise. The post
# sets ota_noise, the rms value per trnoise step, after the OTA alone has
# run. The record holds the voltage across Ci, the output and the summing
# node, all differential, between the fall of p1e and the fall of p1 of
# each cycle.
proc gopsat::bench::noise::record_deck {context form} {
    variable records
    variable warmup
    variable vcmfb
    variable files
    set number gopsat::bench::number
    set count [dict get $records $form cycles]
    set step [dict get $records $form step]
    grid_clear $context $gopsat::bench::start $step [expr {$warmup + $count + 1}]

    set lines [gopsat::bench::title noise_record_$form "int1 clocked with trnoise at the OTA outputs" $context]
    lappend lines {*}[gopsat::bench::parameters $context]
    foreach {name value} [list ota_noise 0 noise_step [$number $step] warmup $warmup cycles $count \
            tstop "{[gopsat::bench::at [expr {$warmup + $count}] 1]}"] {
        lappend lines [format ".param %-10s = %s" $name $value]
    }
    foreach name {start half gap lead warmup cycles} {
        lappend lines ".csparam $name = {$name}"
    }

    lappend lines "" {*}[gopsat::bench::rule "Sources"]
    lappend lines {*}[levels {
        "vrefp refp 0 {vdd/2+fullscale/2}" {"vrefp refp 0 {vdd/2}"}
        "vrefn refn 0 {vdd/2-fullscale/2}" {"vrefn refn 0 {vdd/2}"}
    }]
    lappend lines {*}[gopsat::bench::clocks] "* input and decision" \
        "vinp  vinp 0 {vdd/2}" "vinn  vinn 0 {vdd/2}" {*}[decision]

    lappend lines "" {*}[gopsat::bench::rule "Circuit"]
    lappend lines {*}[gopsat::bench::dut] "" {*}[gopsat::bench::int2_load $context]
    lappend lines "" "* OTA noise" \
        "inoisep outp 0 dc 0 trnoise({ota_noise} {noise_step} 0 0)" \
        "inoisen outn 0 dc 0 trnoise({ota_noise} {noise_step} 0 0)"

    lappend lines "" {*}[gopsat::bench::rule "Run"]
    foreach {node value} [list outp "{vcmo*vdd}" outn "{vcmo*vdd}" xdut.sump "{vcmi}" xdut.sumn "{vcmi}" \
            xdut.vcmfb [$number $vcmfb]] {
        lappend lines ".ic v($node)=$value"
    }
    lappend lines ".option method=gear klu reltol=1e-5 bypass=1" \
        ".save v(outp) v(outn) v(xdut.sump) v(xdut.sumn)" \
        ".tran {noise_step} {tstop}"
    lappend lines ".control" "run" \
        "let across = v(outp) - v(xdut.sump) - v(outn) + v(xdut.sumn)" \
        "let output = v(outp) - v(outn)" \
        "let summing = v(xdut.sump) - v(xdut.sumn)" \
        "set tranplot = \$curplot" \
        "setplot new" \
        "let tsample = start + 2*half*(warmup + vector(cycles+1)) + half - gap - lead/2" \
        "setscale tsample" \
        "let y = interpolate(\{\$tranplot\}.across)" \
        "let out = interpolate(\{\$tranplot\}.output)" \
        "let sum = interpolate(\{\$tranplot\}.summing)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata [dict get $files record] y out sum" \
        "echo $gopsat::ngspice::marker" ".endc"
    return $lines
}

# Every clock edge of the run must start and end off the trnoise grid,
# because an edge on a grid point stops ngspice with a timestep too small.
proc gopsat::bench::noise::grid_clear {context start step cycles} {
    set half [expr {[dict get $context period] / 2}]
    set edge [dict get $context edge]
    set least [expr {$edge / 10}]
    set offsets [list 0 $half]
    foreach rise [list 0 $half] {
        lappend offsets [expr {$rise + $half - [dict get $context gap]}] \
            [expr {$rise + $half - [dict get $context gap] - [dict get $context lead]}]
    }
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        foreach offset $offsets {
            foreach corner {-0.5 0.5} {
                set at [expr {$start + 2 * $cycle * $half + $offset + $corner * $edge}]
                set off [expr {fmod($at, $step)}]
                if {min($off, $step - $off) < $least} {
                    error "a trnoise step of [gopsat::bench::number $step] s puts a grid point on the clock edge at [gopsat::bench::number $at] s"
                }
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

# Integral of a sampled density from low to high. Between two points the
# density is taken as a power of f, which is exact for white and 1/f parts.
proc gopsat::bench::noise::integrate {frequencies densities low high} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "integrate: expected two or more frequencies, each with a density"
    }
    if {!($low < $high) || $low < [lindex $frequencies 0] * (1 - 1e-9) || $high > [lindex $frequencies end] * (1 + 1e-9)} {
        error "integrate: band [gopsat::bench::number $low] to [gopsat::bench::number $high] Hz is outside the sweep"
    }
    set total 0.0
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set f1 [lindex $frequencies [expr {$index - 1}]]
        set f2 [lindex $frequencies $index]
        set s1 [lindex $densities [expr {$index - 1}]]
        set s2 [lindex $densities $index]
        if {!($f2 > $f1) || $f1 <= 0} {
            error "integrate: frequencies must be positive and rising"
        }
        if {$s1 < 0 || $s2 < 0} {
            error "integrate: negative density at [gopsat::bench::number [expr {$s1 < 0 ? $f1 : $f2}]] Hz"
        }
        set a [expr {max($f1, $low)}]
        set b [expr {min($f2, $high)}]
        if {$a >= $b} {
            continue
        }
        if {$s1 == 0 || $s2 == 0} {
            set sa [expr {$s1 + ($s2 - $s1) * ($a - $f1) / ($f2 - $f1)}]
            set sb [expr {$s1 + ($s2 - $s1) * ($b - $f1) / ($f2 - $f1)}]
            set total [expr {$total + ($sa + $sb) / 2 * ($b - $a)}]
            continue
        }
        set power [expr {log($s2 / $s1) / log($f2 / $f1)}]
        set sa [expr {$s1 * pow($a / $f1, $power)}]
        if {abs($power + 1) < 1e-9} {
            set total [expr {$total + $sa * $a * log($b / $a)}]
        } else {
            set total [expr {$total + $sa * $a / ($power + 1) * (pow($b / $a, $power + 1) - 1)}]
        }
    }
    return $total
}

# density at f, a power of f between the two points around it
proc gopsat::bench::noise::density {frequencies densities f} {
    set index [lsearch -sorted -real -bisect $frequencies $f]
    if {$index < 0 || $f > [lindex $frequencies end]} {
        error "density: [gopsat::bench::number $f] Hz is outside the sweep"
    }
    if {$index == [llength $frequencies] - 1} {
        return [lindex $densities end]
    }
    lassign [lrange $frequencies $index $index+1] f1 f2
    lassign [lrange $densities $index $index+1] s1 s2
    if {$s1 <= 0 || $s2 <= 0} {
        return [expr {$s1 + ($s2 - $s1) * ($f - $f1) / ($f2 - $f1)}]
    }
    expr {$s1 * pow($f / $f1, log($s2 / $s1) / log($f2 / $f1))}
}

# ------------------------------------------------------------------------------
# Outputs of the decks
# ------------------------------------------------------------------------------

proc gopsat::bench::noise::columns {table path args} {
    lmap name $args {
        if {![dict exists $table $name]} {
            error "$path: ngspice output has no column $name"
        }
        dict get $table $name
    }
}

# The values a deck printed to a file, each of which must be there
proc gopsat::bench::noise::values {path names} {
    if {![file readable $path]} {
        error "$path: no such ngspice output"
    }
    set values [gopsat::ngspice::read_values [gopsat::ngspice::read_file $path] $path]
    lmap name $names {
        if {![dict exists $values $name]} {
            error "$path: no value $name"
        }
        dict get $values $name
    }
}

# Temperature of a run, from its log; every analysis must agree
proc gopsat::bench::noise::kelvin {log source} {
    set found [regexp -all -inline {Doing analysis at TEMP = (\S+)} $log]
    if {![llength $found]} {
        error "$source: no analysis temperature in the log"
    }
    set temperatures [lsort -unique -real [lmap {whole value} $found {set value}]]
    if {[llength $temperatures] != 1} {
        error "$source: analyses ran at [join $temperatures {, }] C"
    }
    expr {[lindex $temperatures 0] + 273.15}
}

# The OTA alone: its differential output noise less the flicker at every
# swept frequency, its value and the input-referred one at the top of the
# band, and the flicker referred to the input and integrated over the band
proc gopsat::bench::noise::amplifier {path band} {
    set table [gopsat::ngspice::read_data $path]
    lassign [columns $table $path frequency onoise_spectrum inoise_spectrum] frequencies output input
    set flicker [lrepeat [llength $frequencies] 0.0]
    set parts 0
    dict for {name values} $table {
        if {[string match onoise* $name] && [regexp {[._]1overf$} $name]} {
            set flicker [lmap sum $flicker value $values {expr {$sum + $value}}]
            incr parts
        }
    }
    if {!$parts} {
        error "$path: no flicker contributions (onoise...1overf columns)"
    }

    set white {}
    set referred {}
    foreach f $frequencies out $output in $input part $flicker {
        if {!($out > 0) || !($in > 0) || $part > $out} {
            error "$path: no white noise at [gopsat::bench::number $f] Hz"
        }
        lappend white [expr {$out - $part}]
        lappend referred [expr {$part * $in / $out}]
    }
    set high [dict get $band high]
    set output_white [density $frequencies $white $high]
    set gain [expr {[density $frequencies $output $high] / [density $frequencies $input $high]}]
    dict create frequencies $frequencies white $white output_white $output_white \
        input_white [expr {$output_white / $gain}] \
        flicker [integrate $frequencies $referred [dict get $band low] $high]
}

# Weighted sum of generator spectra integrated over the sweep, with the
# 1/f^2 tail above it, which must stay a small part. A weight is a number
# or a command that gives the weight at a frequency.
proc gopsat::bench::noise::loops {path names weights} {
    variable tail_most
    set table [gopsat::ngspice::read_data $path]
    set frequencies [lindex [columns $table $path frequency] 0]
    set top [lindex $frequencies end]
    set sum [lrepeat [llength $frequencies] 0.0]
    foreach name $names weight $weights {
        set densities [lindex [columns $table $path $name] 0]
        set sum [lmap total $sum f $frequencies value $densities {
            expr {$total + $value * ([string is double -strict $weight] ? $weight : [{*}$weight $f])}
        }]
    }
    set total [integrate $frequencies $sum [lindex $frequencies 0] $top]
    set tail [expr {[lindex $sum end] * $top}]
    if {!($total > 0)} {
        error "$path: the generators give no noise across Cs"
    }
    if {$tail / ($total + $tail) > $tail_most} {
        error "$path: [format %.1f [expr {100 * $tail / ($total + $tail)}]] % of the noise lies above [gopsat::bench::number $top] Hz, more than [expr {100 * $tail_most}] %"
    }
    expr {$total + $tail}
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# A bench deck with the given lines, and the run's header and cells after
# them, so that the header's parameters win
proc gopsat::bench::noise::assemble {deck header netlist {extra {}}} {
    if {![file readable $deck]} {
        error "$deck: no such deck"
    }
    set lines [split [string trimright [gopsat::ngspice::read_file $deck]] \n]
    if {![string match "\\**" [lindex $lines 0]]} {
        error "$deck: the first line is not a title"
    }
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "$path: no such file"
        }
    }
    lappend lines {*}$extra ".include \"[file normalize $header]\"" ".include \"[file normalize $netlist]\"" .end
    return [join $lines \n]\n
}

proc gopsat::bench::noise::amplifier_run {deck folder header netlist band} {
    variable files
    gopsat::ngspice::run $folder noise_amplifier [assemble $deck $header $netlist]
    amplifier [file join $folder [dict get $files amplifier]] $band
}

# The switch deck gives the temperature, the loop resistances, and the
# differential noise across Cs that the switches leave in each phase, in
# V^2 per sample. The OTA leaves its output noise less the flicker, which
# is taken at each frequency against the unit output generators' 4kT.
proc gopsat::bench::noise::switches_run {deck folder header netlist amplifier} {
    variable files
    set log [gopsat::ngspice::run $folder noise_switches [assemble $deck $header $netlist]]
    set kelvin [kelvin $log [file join $folder noise_switches.log]]

    set path [file join $folder [dict get $files resistance]]
    set names {s1p s1n s2p s2n s3p s3n s4p s4n}
    set resistance [values $path $names]
    foreach name $names value $resistance {
        if {!($value > 0)} {
            error "$path: switch resistance $name is [gopsat::bench::number $value] Ohm"
        }
    }
    lassign $resistance s1p s1n s2p s2n s3p s3n s4p s4n
    set sample [list [expr {$s1p + $s2p}] [expr {$s1n + $s2n}]]
    set integrate [list [expr {$s3p + $s4p}] [expr {$s3n + $s4n}]]

    set path [file join $folder [dict get $files integrate]]
    dict create kelvin $kelvin \
        loop_sample [expr {[tcl::mathop::+ {*}$sample] / 2}] \
        loop_integrate [expr {[tcl::mathop::+ {*}$integrate] / 2}] \
        sample [loops [file join $folder [dict get $files sample]] {onoise_rgen1p onoise_rgen1n} $sample] \
        integrate [loops $path {onoise_rgen2p onoise_rgen2n} $integrate] \
        ota [loops $path {onoise_rgen3p onoise_rgen3n} [lrepeat 2 [list ota_weight $amplifier $kelvin]]] \
        ota_unit [loops $path {onoise_rgen3p onoise_rgen3n} {1 1}]
}

# The OTA's output white density per side over 4kT at a frequency
proc gopsat::bench::noise::ota_weight {amplifier kelvin f} {
    variable boltzmann
    set white [density [dict get $amplifier frequencies] [dict get $amplifier white] $f]
    expr {$white / (2 * 4 * $boltzmann * $kelvin)}
}

# The OTA's white density per side as the p2 loop weighs it across Cs.
# A unit generator's current density is 4kT over 1 Ohm, so the ratio of
# the two integrals is the density over 4kT.
proc gopsat::bench::noise::loop_density {switches} {
    variable boltzmann
    expr {4 * $boltzmann * [dict get $switches kelvin] * [dict get $switches ota] / [dict get $switches ota_unit]}
}

# A parameter of a deck, as the generator writes it
proc gopsat::bench::noise::parameter {deck name} {
    if {![file readable $deck]} {
        error "$deck: no such deck"
    }
    set text [gopsat::ngspice::read_file $deck]
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text -> value] || ![gopsat::ngspice::number $value]} {
        error "$deck: no numeric parameter $name"
    }
    expr {double($value)}
}

# rms value per trnoise step of a one-sided white density
proc gopsat::bench::noise::amplitude {density step} {
    if {!($density > 0) || !($step > 0)} {
        error "amplitude: density [gopsat::bench::number $density] A^2/Hz and step [gopsat::bench::number $step] s must be positive"
    }
    expr {sqrt($density / (2 * $step))}
}

# The record of a clocked run: a column each for the voltage across Ci (y),
# the output (out) and the summing node (sum), one row per cycle
proc gopsat::bench::noise::record {path} {
    variable least
    set table [gopsat::ngspice::read_data $path]
    lassign [columns $table $path y out sum] across output summing
    set steps [expr {[llength $across] - 1}]
    if {$steps < $least} {
        error "$path: the record holds $steps steps, fewer than $least"
    }
    dict create across $across output $output summing $summing
}

# In-band variance of a sampled integrator state y referred to the input
# by e[n] = (y[n] - pole y[n-1]) / a1, after its mean is removed
proc gopsat::bench::noise::stored {values a1 osr {pole 1.0}} {
    if {[llength $values] < 3} {
        error "stored: expected three or more samples, found [llength $values]"
    }
    if {!($a1 > 0) || !($osr > 0)} {
        error "stored: a1 and the oversampling ratio must be positive"
    }
    set steps [lmap now [lrange $values 1 end] before [lrange $values 0 end-1] {
        expr {($now - $pole * $before) / $a1}
    }]
    set mean [expr {[tcl::mathop::+ {*}$steps] / [llength $steps]}]
    set sum 0.0
    foreach value $steps {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {$sum / ([llength $steps] - 1) / $osr}
}

# In-band variance of the part of the steps across Ci that follows the
# steps of the summing node, by least squares. In p1 the summing node
# carries the OTA's output noise, and its input capacitance against Ci
# puts a share of it across Ci that is never stored.
proc gopsat::bench::noise::unstored {across summing a1 osr} {
    if {[llength $across] != [llength $summing] || [llength $across] < 3} {
        error "unstored: expected two records of equal length, three or more samples each"
    }
    set x [lmap now [lrange $summing 1 end] before [lrange $summing 0 end-1] {expr {($now - $before) / $a1}}]
    set y [lmap now [lrange $across 1 end] before [lrange $across 0 end-1] {expr {($now - $before) / $a1}}]
    set count [llength $x]
    set mean_x [expr {[tcl::mathop::+ {*}$x] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$y] / $count}]
    set xx 0.0
    set xy 0.0
    foreach value_x $x value_y $y {
        set xx [expr {$xx + ($value_x - $mean_x) ** 2}]
        set xy [expr {$xy + ($value_x - $mean_x) * ($value_y - $mean_y)}]
    }
    if {!($xx > 0)} {
        error "unstored: the summing node does not move"
    }
    expr {$xy ** 2 / $xx / ($count - 1) / $osr}
}

# The switch parts stay with the static runs. A trnoise transient on a
# 100 ps grid kept only 83 % of the p1 and 25 % of the p2 switch noise, and
# a 10 ps grid took about 30 s a cycle, while kT/C per phase does not
# depend on the grid. The OTA part comes from the clocked record, because
# the trnoise grid resolves the OTA's slower loop.
proc gopsat::bench::noise::record_run {deck folder header netlist density} {
    variable files
    variable cycle_limit
    set level [amplitude $density [parameter $deck noise_step]]
    set text [assemble $deck $header $netlist [list [format ".param %-10s = %.6e" ota_noise $level]]]

    # The long form runs past the usual limit of an ngspice run, so the
    # limit follows the cycles for this run alone.
    set limit $gopsat::ngspice::timeout
    set gopsat::ngspice::timeout [expr {max($limit, $cycle_limit * int([parameter $deck warmup] + [parameter $deck cycles]))}]
    try {
        gopsat::ngspice::run $folder noise_record $text
    } finally {
        set gopsat::ngspice::timeout $limit
    }
    record [file join $folder [dict get $files record]]
}

# The figures from the three runs: each part in band, their sum, and the
# densities, with 4kT/(Cs osr) beside them. The OTA's part in the sum is
# the one the clocked record holds across Ci. The static part and the
# record's share that follows the summing node are printed beside it.
proc gopsat::bench::noise::figures {amplifier switches clocked cs osr} {
    variable boltzmann
    set kt4 [expr {4 * $boltzmann * [dict get $switches kelvin]}]
    set sample [expr {[dict get $switches sample] / $osr}]
    set integrate [expr {[dict get $switches integrate] / $osr}]
    set stored [dict get $clocked stored]
    set white [expr {$sample + $integrate + $stored}]
    set flicker [dict get $amplifier flicker]
    dict create \
        vn_uvrms            [expr {1e6 * sqrt($white + $flicker)}] \
        vn_white_uvrms      [expr {1e6 * sqrt($white)}] \
        vn_flicker_uvrms    [expr {1e6 * sqrt($flicker)}] \
        vn_switch_p1_uvrms  [expr {1e6 * sqrt($sample)}] \
        vn_switch_p2_uvrms  [expr {1e6 * sqrt($integrate)}] \
        vn_ota_uvrms        [expr {1e6 * sqrt($stored)}] \
        vn_ota_static_uvrms [expr {1e6 * sqrt([dict get $switches ota] / $osr)}] \
        vn_ota_p1_uvrms     [expr {1e6 * sqrt([dict get $clocked unstored])}] \
        ktc_uvrms           [expr {1e6 * sqrt($kt4 / ($cs * $osr))}] \
        switch_p1_nv        [expr {1e9 * sqrt($kt4 * [dict get $switches loop_sample])}] \
        switch_p2_nv        [expr {1e9 * sqrt($kt4 * [dict get $switches loop_integrate])}] \
        ota_in_nv           [expr {1e9 * sqrt([dict get $amplifier input_white])}] \
        ota_out_pa          [expr {1e12 * sqrt([dict get $amplifier output_white] / 2)}] \
        ota_loop_pa         [expr {1e12 * sqrt([loop_density $switches])}]
}

# All runs share one folder. The clocked run's trnoise takes the OTA's
# density as the p2 loop weighs it.
proc gopsat::bench::noise::measure {amplifier_deck switches_deck record_deck folder header netlist {sizes ""}} {
    if {$sizes eq ""} {
        set sizes $gopsat::bench::sizes
    }
    set context [gopsat::bench::context $sizes]
    set band [band $context]
    set osr [dict get $band osr]
    set amplifier [amplifier_run $amplifier_deck $folder $header $netlist $band]
    set switches [switches_run $switches_deck $folder $header $netlist $amplifier]
    set record [record_run $record_deck $folder $header $netlist [loop_density $switches]]
    set a1 [dict get $context a1]
    set clocked [dict create stored [stored [dict get $record across] $a1 $osr] \
        unstored [unstored [dict get $record across] [dict get $record summing] $a1 $osr]]
    figures $amplifier $switches $clocked [expr {[dict get $context cs_units] * [dict get $context unit]}] $osr
}

# signoff command: gopsat post noise FORM, which runs the amplifier deck
# and the form's switch deck with the run folder, header and cells from
# signoff's environment
proc gopsat::bench::noise::post {args} {
    variable sweeps
    if {[llength $args] != 1 || [lindex $args 0] ni [dict keys $sweeps]} {
        error "usage: gopsat post noise [join [dict keys $sweeps] |]"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set, so the noise bench has no run folder, header or cells"
        }
    }
    set folder $gopsat::bench::outdir
    set form [lindex $args 0]
    set figures [measure [file join $folder noise_amplifier.spice] [file join $folder noise_$form.spice] \
        [file join $folder noise_record_$form.spice] $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    dict for {name value} $figures {
        puts [format "%-19s = %.4g" $name $value]
    }
}

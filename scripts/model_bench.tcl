#!/usr/bin/env tclsh

# CONSTANTS OF THE DECKS
# Clock edges are taken at the midpoint of the 1 ns source edge, 500.5 ns + k us, in the decks and
# in the model's record testbench alike, so the fitted aperture is measured from that instant.
set frequency 484.375e3
set peak 0.55
set first_edge 500.5e-9
set period 1e-6
set read_delay 479.5e-9

# The 2 MS/s decks of benches/fast/ have twelve warm-up conversions and read 229.5 ns into each hold.
set fast_rate {frequency 968.75e3 first_edge 250.5e-9 period 500e-9 read_delay 229.5e-9 first 12}

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

# DECKS
# Every `.include cells/NAME.spice` is dropped when the netlist that signoff wrote for this corner
# defines NAME, and otherwise points at the project's copy, so the blocks always come from the
# corner's netlist and only the levels above them from cells/. A probe into a block of the core
# (xcore.xota.firstp) is renamed to the flat extraction's net (xcore.xota_firstp) where
# the netlist holds that net.
proc prepare_deck {source target header netlist root} {
    if {[catch {open $source r} channel]} {
        fail "cannot read $source"
    }
    set lines [split [read $channel] "\n"]
    close $channel

    set channel [open $netlist r]
    set defined [read $channel]
    close $channel

    set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+cells/(\w+)\.spice\s*$} $line -> cell]} {
            if {[regexp -line -nocase "^\\.subckt\\s+$cell\\s" $defined]} {
                continue
            }
            set line ".include [file join $root cells $cell.spice]"
        }
        foreach probe [lsort -unique [regexp -all -inline -nocase {\mxcore(?:\.\w+){2,}} $line]] {
            set flat [string map {. _} [string range $probe 6 end]]
            if {[regexp -nocase "\\m$flat\\M" $defined]} {
                set line [string map [list $probe "[string range $probe 0 5]$flat"] $line]
            }
        }
        lappend deck $line
    }
    set channel [open $target w]
    puts $channel [join $deck "\n"]
    close $channel
}

# A run fails on a non-zero exit, on any error line in its log, and on an aborted analysis.
proc run_deck {name directory} {
    set log [file join $directory $name.log]
    if {[catch {exec ngspice -b [file join $directory $name.sp] >& $log} message]} {
        fail "ngspice failed on $name.sp, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?n)^\s*Error} {(?n)^\s*ERROR} {aborted} {[Tt]imestep too small} {(?n)^\s*Fatal}} {
        if {[regexp $pattern $text line]} {
            fail "$name.sp: '$line' in $log"
        }
    }
    return $text
}

proc figure {text name} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    if {![regexp -line "^\\s*$name\\s*=\\s*($number)\\s*$" $text -> value]} {
        fail "no figure $name"
    }
    return $value
}

# TABLES
proc read_columns {path count} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set rows {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            close $channel
            fail "$path line $line_number: $count columns expected"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                close $channel
                fail "$path line $line_number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] == 0} {
        fail "$path holds no data"
    }
    return $rows
}

# Linear interpolation in a table of rising times.
proc interpolate {times values time} {
    set count [llength $times]
    if {$count < 2 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "time $time is outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# SINE FIT
# held = (1 + g) A sin(w (t + ta)) + offset is linear in a = (1 + g) A cos(w ta),
# b = (1 + g) A sin(w ta) and the offset, so three normal equations give all of them.
proc solve3 {matrix vector} {
    lassign $matrix row0 row1 row2
    set determinant [determinant3 $row0 $row1 $row2]
    if {abs($determinant) < 1e-30} {
        fail "the sine fit is singular"
    }
    set solution {}
    foreach column {0 1 2} {
        set rows {}
        foreach row [list $row0 $row1 $row2] value $vector {
            lappend rows [lreplace $row $column $column $value]
        }
        lappend solution [expr {[determinant3 {*}$rows] / $determinant}]
    }
    return $solution
}

proc determinant3 {a b c} {
    lassign $a a0 a1 a2
    lassign $b b0 b1 b2
    lassign $c c0 c1 c2
    return [expr {$a0 * ($b1 * $c2 - $b2 * $c1) - $a1 * ($b0 * $c2 - $b2 * $c0) + $a2 * ($b0 * $c1 - $b1 * $c0)}]
}

proc fit_sine {times values frequency amplitude} {
    if {[llength $times] != [llength $values] || [llength $times] < 4} {
        fail "the sine fit needs at least four samples and one time each"
    }
    set omega [expr {2.0 * 3.14159265358979323846 * $frequency}]
    set matrix {{0 0 0} {0 0 0} {0 0 0}}
    set vector {0 0 0}
    foreach time $times value $values {
        set basis [list [expr {sin($omega * $time)}] [expr {cos($omega * $time)}] 1.0]
        foreach i {0 1 2} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $basis $i] * $value}]
            foreach j {0 1 2} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    lassign [solve3 $matrix $vector] a b offset
    set magnitude [expr {hypot($a, $b)}]
    set aperture [expr {atan2($b, $a) / $omega}]

    set squares 0.0
    foreach time $times value $values {
        set fitted [expr {$a * sin($omega * $time) + $b * cos($omega * $time) + $offset}]
        set squares [expr {$squares + ($value - $fitted) ** 2}]
    }
    return [dict create \
        gain_error_pct [expr {($magnitude / $amplitude - 1.0) * 100.0}] \
        aperture_ns [expr {$aperture * 1e9}] \
        offset_mv [expr {$offset * 1e3}] \
        residual_mv [expr {sqrt($squares / [llength $times]) * 1e3}]]
}

# SETTLING
# The time constant is read between the first times within 10% and 1% of the step of its final
# value. The slew rate and the dead time are those that put the model's own 10% and 90% crossings
# where the hold's are, so a slew that ends in the exponential is not read as a slower one. Both
# crossings are taken because the transistors slow down over a large step (3.35 V/us against 3.59
# from 10% to 50% on the 2 MS/s sine run at slow_hot), and the 2 MS/s record reads full-scale holds
# near the end of their slew. The transistors first move the wrong way after the edge, which the
# dead time holds.
proc crossing_time {times values level direction} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set v0 [expr {$direction * ([lindex $values $i-1] - $level)}]
        set v1 [expr {$direction * ([lindex $values $i] - $level)}]
        if {$v0 < 0.0 && $v1 >= 0.0} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            return [expr {$t0 + ($t1 - $t0) * (-$v0) / ($v1 - $v0)}]
        }
    }
    return ""
}

# Time after the dead time at which the model's hold passes a fraction of its step, in s.
proc model_crossing {fraction step slew tau} {
    set tail [expr {$slew * $tau}]
    if {$fraction * $step <= $step - $tail} {
        return [expr {$fraction * $step / $slew}]
    }
    set slewing [expr {max($step - $tail, 0.0) / $slew}]
    return [expr {$slewing + $tau * log(min($tail, $step) / ((1.0 - $fraction) * $step))}]
}

proc hold_window {times values start finish} {
    set window_times {}
    set window_values {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $finish} {
            lappend window_times [expr {$time - $start}]
            lappend window_values $value
        }
    }
    if {[llength $window_times] < 20} {
        fail "too few points in the hold window"
    }
    return [list $window_times $window_values]
}

proc settling {times values start finish} {
    lassign [hold_window $times $values $start $finish] window_times window_values
    set initial [lindex $window_values 0]
    set final [lindex $window_values end]
    set step [expr {abs($final - $initial)}]
    if {$step < 0.1} {
        fail "a step of [format %.3f $step] V is too small to read the settling"
    }
    set direction [expr {$final > $initial ? 1.0 : -1.0}]

    set errors {}
    foreach value $window_values {
        lappend errors [expr {abs($value - $final)}]
    }
    foreach fraction {0.1 0.01} {
        set within($fraction) [crossing_time $window_times $errors [expr {$fraction * $step}] -1.0]
        if {$within($fraction) eq ""} {
            fail "the hold never comes within [expr {$fraction * 100}]% of its final value"
        }
    }
    set tau [expr {($within(0.01) - $within(0.1)) / log(10.0)}]

    foreach fraction {0.1 0.9} {
        set crossing($fraction) [crossing_time $window_times $window_values \
            [expr {$initial + $direction * $fraction * $step}] $direction]
        if {$crossing($fraction) eq ""} {
            fail "the hold never reaches [expr {$fraction * 100}]% of its step"
        }
    }
    set interval [expr {$crossing(0.9) - $crossing(0.1)}]
    set low [expr {0.01 * $step / $interval}]
    set high [expr {100.0 * $step / $interval}]
    for {set i 0} {$i < 100} {incr i} {
        set slew [expr {sqrt($low * $high)}]
        if {[model_crossing 0.9 $step $slew $tau] - [model_crossing 0.1 $step $slew $tau] > $interval} {
            set low $slew
        } else {
            set high $slew
        }
    }
    set delay [expr {$crossing(0.1) - [model_crossing 0.1 $step $slew $tau]}]
    if {$delay < -1e-9} {
        fail "the hold passes 10% of its step ahead of a slew from the edge"
    }
    set delay [expr {max($delay, 0.0)}]
    return [dict create \
        slew_v_per_us [expr {$slew * 1e-6}] \
        tau_ns [expr {$tau * 1e9}] \
        delay_ns [expr {$delay * 1e9}]]
}

# SLOW TERM
# After the slew the transistors overshoot (typical, slow_hot) or fall short (slow_cold) by an
# amount that grows with the slew time and settles far more slowly than tau. The model's term
# a (exp(-t / slow_tau) - exp(-t / tau)), with t from the end of the slew, is fitted to what the
# hold leaves beyond the model's exponential from three tau after the slew to the read: the
# amplitude by least squares for each slow time constant on a 0.5 ns grid up to 300 ns.
proc slow_term {times values start finish settle} {
    lassign [hold_window $times $values $start $finish] window_times window_values
    set initial [lindex $window_values 0]
    set final [lindex $window_values end]
    set step [expr {abs($final - $initial)}]
    set direction [expr {$final > $initial ? 1.0 : -1.0}]
    set slew [expr {[dict get $settle slew_v_per_us] * 1e6}]
    set tau [expr {[dict get $settle tau_ns] * 1e-9}]
    set tail [expr {$slew * $tau}]
    if {$step <= $tail} {
        fail "the largest hold does not slew"
    }
    set slew_time [expr {($step - $tail) / $slew}]
    set slew_end [expr {[dict get $settle delay_ns] * 1e-9 + $slew_time}]

    set late_times {}
    set remainders {}
    foreach time $window_times value $window_values {
        set late [expr {$time - $slew_end}]
        if {$late >= 3.0 * $tau} {
            lappend late_times $late
            lappend remainders [expr {$value - ($final - $direction * $tail * exp(-$late / $tau))}]
        }
    }
    if {[llength $late_times] < 20} {
        fail "too few points after the slew of the largest hold"
    }
    set best ""
    for {set slow [expr {1.2 * $tau}]} {$slow <= 300e-9} {set slow [expr {$slow + 0.5e-9}]} {
        set products 0.0
        set squares 0.0
        foreach late $late_times remainder $remainders {
            set shape [expr {exp(-$late / $slow) - exp(-$late / $tau)}]
            set products [expr {$products + $shape * $remainder}]
            set squares [expr {$squares + $shape * $shape}]
        }
        set amplitude [expr {$products / $squares}]
        set residual 0.0
        foreach late $late_times remainder $remainders {
            set shape [expr {exp(-$late / $slow) - exp(-$late / $tau)}]
            set residual [expr {$residual + ($remainder - $amplitude * $shape) ** 2}]
        }
        if {$best eq "" || $residual < $best} {
            set best $residual
            set slow_tau $slow
            set slow_amplitude $amplitude
        }
    }
    return [dict create \
        overshoot_mv_per_ns [expr {$direction * $slow_amplitude * 1e3 / ($slew_time * 1e9)}] \
        slow_tau_ns [expr {$slow_tau * 1e9}]]
}

# TRACK RESIDUE
# The output short leaves part of the held value in track. The residue is the least-squares
# ratio of the value 0.5 ns before each rising edge to the held value 0.5 ns before the falling
# edge ahead of it, over every track that the waveform covers.
proc track_residue {times values edges period} {
    set products 0.0
    set squares 0.0
    set count 0
    foreach edge $edges {
        set track_end [expr {$edge + $period - 0.5e-9}]
        if {$track_end > [lindex $times end]} {
            continue
        }
        set held [interpolate $times $values [expr {$edge + $period / 2.0 - 0.5e-9}]]
        set residue [interpolate $times $values $track_end]
        set products [expr {$products + $held * $residue}]
        set squares [expr {$squares + $held * $held}]
        incr count
    }
    if {$count < 4 || $squares <= 0.0} {
        fail "$count tracks in the waveform, at least four are needed"
    }
    return [expr {$products / $squares}]
}

proc rms_difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        fail "records of [llength $first] and [llength $second] samples"
    }
    set squares 0.0
    set largest 0.0
    foreach a $first b $second {
        set squares [expr {$squares + ($a - $b) ** 2}]
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return [list [expr {sqrt($squares / [llength $first]) * 1e3}] [expr {$largest * 1e3}]]
}

proc write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel "$name [format %.9g $value]"
    }
    close $channel
}

# HOLD PARAMETERS
# Aperture and gain from twelve held samples, settling and the slow term from the largest of
# their holds, the track residue from the tracks between them.
proc hold_parameters {path frequency first_edge period read_delay first with_slow} {
    global peak
    set rows [read_columns $path 2]
    set times {}
    set values {}
    foreach row $rows {
        lappend times [lindex $row 0]
        lappend values [lindex $row 1]
    }
    set edges {}
    set samples {}
    for {set k $first} {$k < $first + 12} {incr k} {
        set edge [expr {$first_edge + $k * $period}]
        lappend edges $edge
        lappend samples [interpolate $times $values [expr {$edge + $read_delay}]]
    }
    set fit [fit_sine $edges $samples $frequency $peak]
    set largest 0
    foreach edge $edges sample $samples {
        if {abs($sample) > $largest} {
            set largest [expr {abs($sample)}]
            set settling_edge $edge
        }
    }
    set finish [expr {$settling_edge + $read_delay}]
    set settle [settling $times $values $settling_edge $finish]
    dict set settle track_residue [track_residue $times $values $edges $period]
    set slow [dict create]
    if {$with_slow} {
        set slow [slow_term $times $values $settling_edge $finish $settle]
    }
    return [list $fit $settle $slow]
}

proc parameter_set {fit settle slow offset steps noise comparator} {
    set parameters [dict create]
    dict set parameters aperture_ns [dict get $fit aperture_ns]
    dict set parameters gain_error_pct [dict get $fit gain_error_pct]
    dict set parameters offset_mv $offset
    foreach {name value} $steps {
        dict set parameters $name $value
    }
    foreach name {slew_v_per_us tau_ns delay_ns} {
        dict set parameters $name [dict get $settle $name]
    }
    dict set parameters overshoot_mv_per_ns [dict get $slow overshoot_mv_per_ns]
    dict set parameters slow_tau_ns [dict get $slow slow_tau_ns]
    dict set parameters track_residue [dict get $settle track_residue]
    dict set parameters noise_uv $noise
    dict set parameters comparator_offset_mv $comparator
    return $parameters
}

# MODEL RECORD
proc model_record {program parameter_file model_file log settings} {
    if {[catch {exec vvp -n $program +model_params=$parameter_file +model_noise_off \
                    +held_file=$model_file {*}$settings >& $log}]} {
        fail "the model run failed, see $log"
    }
    set model {}
    foreach row [read_columns $model_file 1] {
        lappend model [lindex $row 0]
    }
    return $model
}

# STEPS FROM THE HELD OUTPUTS
# benches/model/hold_steps.sp holds code 0 in conversions 1, 2 and 13 and one bit in each of 3 to
# 12. After the supply ramp the code-0 output decays toward its final value by a near constant
# ratio a conversion (0.58 at typical and slow_cold, from 1.24 mV at conversion 1), so the
# baseline under conversion n is b13 + (b2 - b13) r^(n - 2) with r = (b2 - b13) / (b1 - b13).
# Where conversion 1 or 2 lies within 0.02 mV of conversion 13 the drift is left out. After the
# deck's warm-up, slow_cold read -0.073 then +0.012 mV, a drift already gone by conversion 2.
proc hold_steps {held} {
    for {set conversion 1} {$conversion <= 13} {incr conversion} {
        if {![dict exists $held $conversion]} {
            fail "no held output of conversion $conversion"
        }
        set value [dict get $held $conversion]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || abs($value) >= 1e5} {
            fail "held output of conversion $conversion is '$value'"
        }
    }
    set final [dict get $held 13]
    set first [expr {[dict get $held 1] - $final}]
    set second [expr {[dict get $held 2] - $final}]
    if {abs($first) < 0.02 || abs($second) < 0.02} {
        set ratio 0.0
    } else {
        set ratio [expr {$second / $first}]
        if {$ratio < 0.0 || $ratio >= 0.9} {
            fail "the code-0 drift does not decay: [format %.4f $first] then [format %.4f $second] mV"
        }
    }

    set steps [dict create]
    set conversion 3
    foreach bit {0 1 2 3 4} {
        foreach sign {plus minus} {
            set baseline [expr {$final + $second * $ratio ** ($conversion - 2)}]
            dict set steps step_${sign}_mv_$bit [expr {[dict get $held $conversion] - $baseline}]
            incr conversion
        }
    }
    return [list $steps $ratio]
}

proc read_held {text} {
    set held [dict create]
    foreach {line conversion value} [regexp -all -inline -line {^\s*held_mv_(\d+)\s*=\s*(\S+)\s*$} $text] {
        if {[dict exists $held $conversion]} {
            fail "held output of conversion $conversion printed twice"
        }
        dict set held $conversion $value
    }
    return $held
}

# OPTIONS
# Outside CI, `--at record=0` stops after the parameter file, and `--at rate=2` characterises the
# 2 MS/s mode and holds the model to the record of benches/fast/sfdr.sp. CI sets neither.
proc option {name default allowed} {
    set variable SIGNOFF_[string toupper $name]
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
        return $default
    }
    set value $::env($variable)
    if {[string is double -strict $value] && $value == round($value)} {
        set value [expr {round($value)}]
    }
    if {$value ni $allowed} {
        fail "$name=$::env($variable) is not one of [join $allowed {, }]"
    }
    return $value
}

# RUN FOLDER
# The project root, the run folder, and the corner's header and netlist that signoff hands over.
proc run_environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set root [pwd]
    set directory $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }
    return [list $root $directory $header $netlist]
}

proc main {} {
    global frequency peak first_edge period read_delay fast_rate

    lassign [run_environment] root directory header netlist
    set record [option record 1 {0 1}]
    set rate [option rate 1 {1 2}]
    cd $directory

    # BLOCK RUNS
    set decks [dict create \
        hold_steps benches/model/hold_steps.sp \
        sine benches/model/sine.sp \
        noise benches/noise.sp \
        comparator benches/blocks/comparator_offset.sp]
    if {$rate == 2} {
        dict set decks sine_2ms benches/model/sine_2ms.sp
    }
    dict for {name source} $decks {
        prepare_deck [file join $root $source] [file join $directory $name.sp] $header $netlist $root
        set log($name) [run_deck $name $directory]
    }

    # Offset and trim steps, inputs shorted
    # The offset is the code-0 output of the last conversion, where the start-up drift has gone.
    if {[regexp -line {^.*failed.*$} $log(hold_steps) line]} {
        fail "hold_steps.sp: '$line'"
    }
    set held [read_held $log(hold_steps)]
    lassign [hold_steps $held] steps ratio
    set offset [dict get $held 13]
    set step_sum 0.0
    dict for {name value} $steps {
        set step_sum [expr {$step_sum + ([string match step_plus* $name] ? $value : -$value)}]
    }

    # Aperture and gain from the twelve held samples, settling from the largest hold
    figure $log(sine) points
    lassign [hold_parameters [file join $directory sine_held.txt] \
                 $frequency $first_edge $period $read_delay 6 1] fit settle slow

    # Noise estimate and comparator offset
    # The model carries the comparator offset that the swap reverses. Its trip point with swap low
    # lies at minus that offset, and the comparator bench prints half the trip points' difference.
    set noise [figure $log(noise) total_uv]
    set comparator [expr {-[figure $log(comparator) split_mv]}]

    # PARAMETER FILE
    # At 1 MS/s the slow term has fallen to a few tenths of a millivolt at the read, where the sine
    # fit has already taken it into the gain, so the 1 MS/s file carries it with no amplitude.
    # At 2 MS/s the dead time, slew, tau and track residue come from the 2 MS/s sine run. Its
    # largest hold ends before its overshoot has peaked at slow_hot, so the slow term comes from
    # the largest 1 MS/s hold, where it has run its course, and gain and aperture from the 1 MS/s
    # fit, where every hold has settled. Bias, trim array, noise and comparator are the same at
    # both rates.
    set parameter_file [file join $directory model_params.txt]
    set parameters [parameter_set $fit $settle [dict replace $slow overshoot_mv_per_ns 0.0] \
                        $offset $steps $noise $comparator]
    if {$rate == 2} {
        set slow_file [file join $directory model_params_1ms.txt]
        write_parameters $slow_file $parameters
        figure $log(sine_2ms) points
        set settle [lindex [hold_parameters [file join $directory sine_2ms_held.txt] \
                                {*}[lmap name {frequency first_edge period read_delay first} {
                                    dict get $fast_rate $name}] 0] 1]
        set parameters [parameter_set $fit $settle $slow $offset $steps $noise $comparator]
    }
    write_parameters $parameter_file $parameters
    if {!$record} {
        print_parameters $parameters $fit $step_sum
        return
    }

    # TRANSISTOR RECORD
    set record_deck [expr {$rate == 2 ? "benches/fast/sfdr.sp" : "benches/sfdr.sp"}]
    prepare_deck [file join $root $record_deck] [file join $directory record.sp] $header $netlist $root
    set log(record) [run_deck record $directory]
    if {[figure $log(record) samples] != 64} {
        fail "the transistor record holds [figure $log(record) samples] samples"
    }
    set transistors {}
    foreach row [read_columns [file join $directory held.txt] 1] {
        lappend transistors [lindex $row 0]
    }

    # MODEL RECORD
    set program [file join $directory record.vvp]
    set testbench [expr {$rate == 2 ? "model/tb_model_coherent.sv" : "model/tb_model_record.sv"}]
    if {[catch {exec iverilog -g2012 -o $program [file join $root model/sampler_model.sv] \
                    [file join $root $testbench] >& [file join $directory iverilog.log]}]} {
        fail "iverilog failed, see [file join $directory iverilog.log]"
    }
    set settings {}
    if {$rate == 2} {
        set settings [list +period_ns=[expr {[dict get $fast_rate period] * 1e9}] \
                          +read_ns=[expr {[dict get $fast_rate read_delay] * 1e9}] \
                          +samples=64 +cycles=31 +warmup=[dict get $fast_rate first]]
        set slow_model [model_record $program $slow_file [file join $directory model_held_1ms.txt] \
                            [file join $directory vvp_1ms.log] $settings]
    }
    set model [model_record $program $parameter_file [file join $directory model_held.txt] \
                   [file join $directory vvp.log] $settings]
    lassign [rms_difference $model $transistors] rms largest_error

    # FIGURES
    puts "rms_error_mv = [format %.4f $rms]"
    puts "max_error_mv = [format %.4f $largest_error]"
    if {$rate == 2} {
        lassign [rms_difference $slow_model $transistors] slow_rms slow_largest
        puts "rms_error_1ms_parameters_mv = [format %.4f $slow_rms]"
        puts "max_error_1ms_parameters_mv = [format %.4f $slow_largest]"
    }
    print_parameters $parameters $fit $step_sum
}

proc print_parameters {parameters fit step_sum} {
    puts "gain_error_pct = [format %.4f [dict get $parameters gain_error_pct]]"
    puts "aperture_ns = [format %.4f [dict get $parameters aperture_ns]]"
    puts "offset_mv = [format %.4f [dict get $parameters offset_mv]]"
    puts "sine_offset_mv = [format %.4f [dict get $fit offset_mv]]"
    puts "fit_residual_mv = [format %.4f [dict get $fit residual_mv]]"
    puts "step_mv = [format %.4f [expr {$step_sum / 62.0}]]"
    puts "slew_v_per_us = [format %.3f [dict get $parameters slew_v_per_us]]"
    puts "tau_ns = [format %.3f [dict get $parameters tau_ns]]"
    puts "delay_ns = [format %.3f [dict get $parameters delay_ns]]"
    puts "overshoot_mv_per_ns = [format %.4f [dict get $parameters overshoot_mv_per_ns]]"
    puts "slow_tau_ns = [format %.2f [dict get $parameters slow_tau_ns]]"
    puts "track_residue = [format %.4f [dict get $parameters track_residue]]"
    puts "noise_uv = [format %.2f [dict get $parameters noise_uv]]"
    puts "comparator_offset_mv = [format %.3f [dict get $parameters comparator_offset_mv]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main
}

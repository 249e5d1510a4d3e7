#!/usr/bin/env tclsh

# The model bench's deck preparation, ngspice run, figure reading and parameter file.
source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

proc fail {message} {
    puts stderr "search_model: $message"
    exit 1
}

set limit_mv 1.5
set corners {typical slow_hot slow_cold fast_cold}

# MEASURED SPREAD
# Offsets of the 8 fixed-seed samples in the clean-clone CI run of commit b3bdf97 (extracted
# core): the offset bench's untrimmed_mv at each corner, and the comparator_offset bench's
# split_magnitude_mv at typical. Both are magnitudes, so their rms is taken as the sigma of a
# zero-mean normal distribution.
set untrimmed_mv {
    typical   {0.965216 1.39609 1.07964 0.874013 1.09003 1.15787 0.466468 1.53555}
    slow_hot  {0.892519 1.36535 0.999459 0.815085 0.986568 1.07087 0.513812 1.6372}
    slow_cold {0.932223 1.43798 1.00115 0.83164 1.09559 1.10876 0.526907 1.59869}
    fast_cold {1.02063 1.41718 1.16336 0.924673 1.14786 1.23236 0.417077 1.47475}
}
set comparator_split_mv {6.49552 0.494635 8.5059 3.00572 2.49561 1.50523 0.0042685 0.50519}

# PARAMETER FILE
# The step run gives the steps and the code-0 offset. The rest are set to neutral values that no
# decision depends on: the inputs stay shorted, so aperture and gain multiply a zero input, and the
# comparator decides 500 ns into the hold, where the transistors have settled (the settling row)
# and the model has too at the fast slew, short tau, no dead time, no slow term and no track
# residue set here. The search runs with the noise off, and the sweep replaces both offsets.
proc search_parameters {steps offset_mv} {
    set parameters [dict create aperture_ns 0.0 gain_error_pct 0.0 offset_mv $offset_mv]
    foreach sign {plus minus} {
        foreach bit {0 1 2 3 4} {
            dict set parameters step_${sign}_mv_$bit [dict get $steps step_${sign}_mv_$bit]
        }
    }
    dict set parameters slew_v_per_us 1000.0
    dict set parameters tau_ns 1.0
    dict set parameters delay_ns 0.0
    dict set parameters overshoot_mv_per_ns 0.0
    dict set parameters slow_tau_ns 1.0
    dict set parameters track_residue 0.0
    dict set parameters noise_uv 0.0
    dict set parameters comparator_offset_mv 0.0
    return $parameters
}

# SEARCH IN ICARUS
proc compile_search {root directory} {
    set program [file join $directory search.vvp]
    set sources {}
    foreach source {rtl/trim_search.sv model/sampler_model.sv model/tb_search_offsets.sv} {
        lappend sources [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -o $program {*}$sources >& [file join $directory iverilog.log]}]} {
        fail "iverilog failed, see [file join $directory iverilog.log]"
    }
    return $program
}

proc run_search {program parameter_file log arguments} {
    if {[catch {exec vvp -n $program +model_params=$parameter_file +model_noise_off {*}$arguments >& $log}]} {
        fail "the search run failed, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {(?i)^.*(fatal|error).*$} $text line]} {
        fail "'$line' in $log"
    }
    return $text
}

# DISTRIBUTION
# Nearest-rank percentiles of the trimmed magnitudes.
proc percentile {sorted fraction} {
    set count [llength $sorted]
    set rank [expr {max(1, int(ceil($fraction * $count)))}]
    return [lindex $sorted [expr {$rank - 1}]]
}

proc rms {values} {
    if {[llength $values] == 0} {
        fail "no values for an rms"
    }
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + $value * $value}]
    }
    return [expr {sqrt($squares / [llength $values])}]
}

proc trimmed_offsets {path} {
    set magnitudes {}
    foreach row [read_columns $path 4] {
        lappend magnitudes [expr {abs([lindex $row 3])}]
    }
    return [lsort -real $magnitudes]
}

# BENCH
# Runs at one corner under signoff: the steps from the transistors, then the search around the
# model over a grid of offsets across the trim range.
proc bench {} {
    lassign [run_environment] root directory header netlist
    cd $directory

    prepare_deck [file join $root benches/model/hold_steps.sp] [file join $directory hold_steps.sp] \
        $header $netlist $root
    set text [run_deck hold_steps $directory]
    if {[regexp -line {^.*failed.*$} $text line]} {
        fail "hold_steps.sp: '$line'"
    }
    lassign [hold_steps [read_held $text]] steps ratio
    set parameter_file [file join $directory model_params.txt]
    write_parameters $parameter_file [search_parameters $steps [dict get [read_held $text] 13]]

    set program [compile_search $root $directory]
    set result [run_search $program $parameter_file [file join $directory search.log] {}]

    puts "worst_trimmed_mv = [figure $result worst_trimmed_mv]"
    puts "above_limit = [figure $result above_limit]"
    puts "searches = [figure $result searches]"
    puts "worst_amplifier_mv = [figure $result worst_amplifier_mv]"
    puts "worst_comparator_mv = [figure $result worst_comparator_mv]"
    puts "worst_code = [figure $result worst_code]"
    puts "step_mv = [figure $result lsb_mv]"
    puts "range_mv = [figure $result range_mv]"
    puts "drift_ratio = [format %.4f $ratio]"
    dict for {name value} $steps {
        puts "$name = [format %.4f $value]"
    }
}

# INSTANCES
# Outside CI: the search over COUNT drawn instances at each corner's steps, read from the run
# folder of `signoff sim signoff/sampler.toml search_model --out FOLDER` at the four corners.
proc instances {folder count} {
    global corners untrimmed_mv comparator_split_mv limit_mv
    if {![string is integer -strict $count] || $count < 1} {
        fail "instance count '$count' is not a positive integer"
    }
    set root [pwd]
    set files [dict create]
    foreach corner $corners {
        set path [file join $folder spec search_model $corner model_params.txt]
        if {![file readable $path]} {
            fail "no parameter file for $corner: $path"
        }
        dict set files $corner $path
    }
    set directory [file join $folder instances]
    file mkdir $directory
    set program [compile_search $root $directory]
    set comparator_sigma [rms $comparator_split_mv]

    puts "$count instances a corner, |held output| after the search in mV, above $limit_mv mV counted"
    puts [format "%-10s %9s %9s %8s %8s %8s %8s %8s %6s" corner sigma_amp sigma_cmp median p90 p99 p99.9 worst above]
    set seed 1
    foreach corner $corners {
        set amplifier_sigma [rms [dict get $untrimmed_mv $corner]]
        set table [file join $directory $corner.txt]
        set text [run_search $program [dict get $files $corner] [file join $directory $corner.log] \
            [list +instances=$count +amplifier_sigma_mv=$amplifier_sigma \
                 +comparator_sigma_mv=$comparator_sigma +seed=$seed +trimmed_file=$table]]
        set sorted [trimmed_offsets $table]
        if {[llength $sorted] != $count || [figure $text searches] != $count} {
            fail "$corner: [llength $sorted] trimmed offsets for $count instances"
        }
        set above 0
        foreach value $sorted {
            if {$value > $limit_mv} {
                incr above
            }
        }
        puts [format "%-10s %9.3f %9.3f %8.3f %8.3f %8.3f %8.3f %8.3f %6d" $corner $amplifier_sigma \
            $comparator_sigma [percentile $sorted 0.5] [percentile $sorted 0.9] [percentile $sorted 0.99] \
            [percentile $sorted 0.999] [lindex $sorted end] $above]
        incr seed
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        "" {
            bench
        }
        instances {
            if {[llength $argv] != 3} {
                fail "usage: tclsh scripts/search_model.tcl instances FOLDER COUNT"
            }
            instances [lindex $argv 1] [lindex $argv 2]
        }
        default {
            fail "unknown mode '[lindex $argv 0]'"
        }
    }
}

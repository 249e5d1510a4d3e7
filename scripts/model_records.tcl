#!/usr/bin/env tclsh

set corners {typical slow_hot slow_cold fast_cold}

# LONG RECORD
# 1,024 samples at 1 MS/s with 497 input cycles (485.352 kHz), the odd neighbour of the 496
# cycles that 484.375 kHz would give, so that every sample falls on another phase of the input.
set long_record {period_ns 1000 read_ns 479.5 samples 1024 cycles 497 warmup 6 rate 1e6}
set seed 1

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# PARAMETER FILES
# The names come from the model's own table, so a file that the model would refuse is refused
# here before any record is run.
proc model_parameter_names {model} {
    set names [regexp -all -inline {"(\w+)":\s+parameter_index\s*=} [read_text $model]]
    set names [lmap {match name} $names {set name}]
    if {[llength $names] == 0} {
        fail "no parameter names found in $model"
    }
    return $names
}

proc check_parameters {path names} {
    if {![file isfile $path]} {
        fail "no parameter file $path"
    }
    set seen [dict create]
    set line_number 0
    foreach line [split [read_text $path] "\n"] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$path line $line_number: a name and a value expected"
        }
        lassign $fields name value
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "$path line $line_number: '$value' is not a number"
        }
        if {$name ni $names} {
            fail "$path line $line_number: unknown parameter $name"
        }
        if {[dict exists $seen $name]} {
            fail "$path line $line_number: $name given twice"
        }
        dict set seen $name $value
    }
    foreach name $names {
        if {![dict exists $seen $name]} {
            fail "$path: no $name ([dict size $seen] of [llength $names] parameters)"
        }
    }
}

# MODEL RUNS
proc build_model {root output} {
    set program [file join $output coherent.vvp]
    set log [file join $output iverilog.log]
    if {[catch {exec iverilog -g2012 -o $program [file join $root model/sampler_model.sv] \
                    [file join $root model/tb_model_coherent.sv] >& $log}]} {
        fail "iverilog failed, see $log"
    }
    return $program
}

proc run_model {program parameters held settings plusargs} {
    set arguments [list +model_params=$parameters +held_file=$held]
    foreach name {period_ns read_ns samples cycles warmup} {
        lappend arguments +$name=[dict get $settings $name]
    }
    set log [file rootname $held].log
    if {[catch {exec vvp -n $program {*}$arguments {*}$plusargs >& $log}]} {
        fail "the model run failed: [string trim [lindex [split [read_text $log] "\n"] end-1]] (see $log)"
    }
    if {![regexp -line {^samples = (\d+)$} [read_text $log] -> count] || $count != [dict get $settings samples]} {
        fail "the model run wrote no record of [dict get $settings samples] samples, see $log"
    }
}

proc figures {text} {
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc measure {root held settings} {
    set command [list python3 [file join $root scripts/record_spectrum.py] $held \
        --count [dict get $settings samples] --cycles [dict get $settings cycles] \
        --rate [dict get $settings rate]]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "no spectrum of $held: $output"
    }
    set values [figures $output]
    foreach name {sfdr_db sndr_db} {
        if {![dict exists $values $name]} {
            fail "record_spectrum.py printed no $name for $held"
        }
    }
    return $values
}

proc spectrum {parameter_folder output} {
    global corners long_record seed
    set root [pwd]
    if {![file isdirectory $parameter_folder]} {
        fail "no parameter folder $parameter_folder"
    }
    set names [model_parameter_names [file join $root model/sampler_model.sv]]
    foreach corner $corners {
        check_parameters [file join $parameter_folder $corner.txt] $names
    }
    file mkdir $output
    set program [build_model $root $output]

    # RECORDS
    puts [format "%-10s %-5s %9s %9s %9s %9s %9s" corner noise sfdr_db sndr_db spur_bin spur_khz harmonic]
    foreach corner $corners {
        foreach noise {off on} {
            set held [file join $output ${corner}_noise_$noise.txt]
            set plusargs [expr {$noise eq "off" ? {+model_noise_off} : [list +model_seed=$seed]}]
            run_model $program [file join $parameter_folder $corner.txt] $held $long_record $plusargs
            set values [measure $root $held $long_record]
            set spur [expr {[dict exists $values spur_bin] ? [dict get $values spur_bin] : "none"}]
            set spur_khz [expr {[dict exists $values spur_khz] ? [dict get $values spur_khz] : "-"}]
            set harmonic [expr {[dict exists $values spur_harmonic] ? [dict get $values spur_harmonic] : "-"}]
            puts [format "%-10s %-5s %9s %9s %9s %9s %9s" $corner $noise [dict get $values sfdr_db] \
                [dict get $values sndr_db] $spur $spur_khz $harmonic]
        }
    }
}

# PARAMETERS FROM THE MODEL BENCH
# Copies the parameter file of every corner of a `signoff sim ... model --at record=0` run.
proc collect {run_folder parameter_folder} {
    global corners
    set root [pwd]
    if {![file isdirectory $run_folder]} {
        fail "no run folder $run_folder"
    }
    set names [model_parameter_names [file join $root model/sampler_model.sv]]
    set sources [dict create]
    foreach corner $corners {
        set found [glob -nocomplain -directory [file join $run_folder spec model] \
                       $corner/model_params.txt ${corner}_*/model_params.txt]
        if {[llength $found] != 1} {
            fail "[llength $found] parameter files for $corner under $run_folder"
        }
        check_parameters [lindex $found 0] $names
        dict set sources $corner [lindex $found 0]
    }
    file mkdir $parameter_folder
    dict for {corner source} $sources {
        file copy -force $source [file join $parameter_folder $corner.txt]
        puts "$corner: $source"
    }
}

proc main {arguments} {
    set usage "usage: model_records.tcl collect RUN_FOLDER PARAMETER_FOLDER | spectrum PARAMETER_FOLDER OUTPUT_FOLDER"
    switch -- [lindex $arguments 0] {
        spectrum {
            if {[llength $arguments] != 3} {
                fail $usage
            }
            spectrum [lindex $arguments 1] [lindex $arguments 2]
        }
        collect {
            if {[llength $arguments] != 3} {
                fail $usage
            }
            collect [lindex $arguments 1] [lindex $arguments 2]
        }
        default {
            fail $usage
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main $::argv
}

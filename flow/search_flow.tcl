#!/usr/bin/env tclsh

set flow_dir [file dirname [file normalize [info script]]]

# REPORT PARSING

proc number_or_error {text what} {
    if {![string is double -strict $text] || [string match -nocase *inf* $text]
            || [string match -nocase *nan* $text]} {
        error "$what is not a finite number: '$text'"
    }
    return $text
}

# Reads "worst slack max 0.808" (or min) from report_worst_slack.
proc parse_worst_slack {text kind} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "worst slack *" $line]} {
            if {![regexp "^worst slack $kind (\\S+)\$" $line -> value]} {
                if {[string match "worst slack $kind *" $line]} {
                    error "unparsed line '$line'"
                }
                continue
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "expected one 'worst slack $kind' line, found [llength $values]"
    }
    return [number_or_error [lindex $values 0] "worst $kind slack"]
}

# Counts the markers of the detailed router's DRC report. A clean route leaves it empty.
proc parse_drc_report {text} {
    set count 0
    set open 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        } elseif {[regexp {^violation type: \S} $line]} {
            if {$open} {
                error "marker without a bbox line before '$line'"
            }
            incr count
            set open 1
        } elseif {[regexp {^(srcs|comment):} $line]} {
            if {!$open} {
                error "unparsed line '$line'"
            }
        } elseif {[regexp {^bbox = \(.*\) on Layer \S+$} $line]} {
            if {!$open} {
                error "unparsed line '$line'"
            }
            set open 0
        } else {
            error "unparsed line '$line'"
        }
    }
    if {$open} {
        error "last marker has no bbox line"
    }
    return $count
}

# Reads the violations left after the last iteration of detailed routing and the nets
# that the final antenna check flags.
proc parse_route_log {text} {
    set drc {}
    set antenna {}
    foreach line [split $text \n] {
        if {[regexp {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $line -> value]} {
            lappend drc $value
        } elseif {[regexp {\[INFO ANT-0002\] Found (\d+) net violations\.$} $line -> value]} {
            lappend antenna $value
        } elseif {[regexp {DRT-0199|ANT-0002} $line]} {
            error "unparsed line '[string trim $line]'"
        }
    }
    if {[llength $drc] == 0} {
        error "no 'Number of violations' line from the detailed router"
    }
    if {[llength $antenna] == 0} {
        error "no antenna check result"
    }
    foreach value [list [lindex $drc end] [lindex $antenna end]] {
        if {![string is integer -strict $value] || $value < 0} {
            error "violation count is not a count: '$value'"
        }
    }
    return [list [lindex $drc end] [lindex $antenna end]]
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# FLOW

proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        error "[file tail [lindex $args 0]] failed, see $log"
    }
}

proc run_flow {run_dir} {
    global flow_dir env

    if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME does not hold the OpenROAD flow's Makefile"
    }
    set flow_home [file normalize $env(FLOW_HOME)]
    if {$run_dir eq $flow_home || [string first $flow_home/ $run_dir/] == 0} {
        error "the run folder must lie outside FLOW_HOME"
    }

    # Only the flow's own folders are removed, so that no figure comes from an earlier run.
    file mkdir $run_dir
    foreach folder {logs objects reports results} {
        file delete -force [file join $run_dir $folder]
    }

    # A calling make's flags and variables would leak into the flow's own make.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain env($name)
    }

    # The final report's images need a runtime folder, kept here rather than in /tmp.
    set runtime [file join $run_dir runtime]
    file mkdir $runtime
    file attributes $runtime -permissions 0700
    set env(XDG_RUNTIME_DIR) $runtime

    cd $run_dir
    run_logged [file join $run_dir flow.log] make -f $flow_home/Makefile \
        DESIGN_CONFIG=$flow_dir/config.mk WORK_HOME=$run_dir NUM_CORES=2 finish
}

proc time_corner {run_dir results corner lib} {
    global flow_dir env

    set env(SEARCH_LIB) $lib
    set env(SEARCH_ODB) [file join $results 6_final.odb]
    set env(SEARCH_SPEF) [file join $results 6_final.spef]
    set env(SEARCH_SDC) [file join $flow_dir constraint.sdc]
    set log [file join $run_dir timing_$corner.log]
    run_logged $log openroad -exit -no_init -threads 1 [file join $flow_dir search_timing.tcl]

    set text [read_text $log]
    return [list [parse_worst_slack $text max] [parse_worst_slack $text min]]
}

proc main {argv} {
    global env

    if {[llength $argv] > 1} {
        error "usage: tclsh flow/search_flow.tcl ?RUN_FOLDER?"
    }
    set run_dir [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "build/flow"}]]

    run_flow $run_dir
    set results [file join $run_dir results ihp-sg13g2 trim_search base]
    set reports [file join $run_dir reports ihp-sg13g2 trim_search base]
    set logs [file join $run_dir logs ihp-sg13g2 trim_search base]

    # ROUTING
    set markers [parse_drc_report [read_text [file join $reports 5_route_drc.rpt]]]
    lassign [parse_route_log [read_text [file join $logs 5_2_route.log]]] drc antenna
    if {$drc != $markers} {
        error "detailed routing ended with $drc violations, but its report lists $markers"
    }

    # TIMING AT THE LIBERTY CORNERS
    set libs [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
    lassign [time_corner $run_dir $results slow [file join $libs sg13g2_stdcell_slow_1p08V_125C.lib]] \
        setup_slow hold_slow
    lassign [time_corner $run_dir $results fast [file join $libs sg13g2_stdcell_fast_1p32V_m40C.lib]] \
        setup_fast hold_fast

    puts "setup_slack_slow_ns = $setup_slow"
    puts "hold_slack_slow_ns = $hold_slow"
    puts "setup_slack_fast_ns = $setup_fast"
    puts "hold_slack_fast_ns = $hold_fast"
    puts "route_violations = [expr {$markers + $antenna}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "search_flow: error: $message"
        exit 1
    }
}

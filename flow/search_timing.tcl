foreach name {SEARCH_LIB SEARCH_ODB SEARCH_SPEF SEARCH_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts "error: $name is not set or not readable"
        exit 1
    }
}

read_liberty $::env(SEARCH_LIB)
read_db $::env(SEARCH_ODB)
read_sdc $::env(SEARCH_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEARCH_SPEF)

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINT CHECK
# An unclocked register or a free endpoint would leave paths out of the worst slack.
sta::redirect_string_begin
check_setup -verbose
set unchecked [string trim [sta::redirect_string_end]]
if {$unchecked ne ""} {
    puts $unchecked
    puts "error: check_setup is not clean"
    exit 1
}

# PARASITICS
# The tree's dummy loads (clkload*) drive no net and are the only drivers allowed without
# parasitics.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set listed 0
foreach line [split $annotation \n] {
    set line [string trim $line]
    if {[regexp {^Found (\d+) unannotated drivers\.$} $line -> count]} {
        set listed 1
    } elseif {[regexp {^Found (\d+) partially unannotated drivers\.$} $line -> count]} {
        if {$count != 0} {
            puts $annotation
            puts "error: partly annotated nets"
            exit 1
        }
    } elseif {$listed && $line ne ""} {
        set pin [get_pins -quiet $line]
        set nets [lsearch -all -inline -not -exact [get_nets -quiet -of_objects $pin] NULL]
        if {$pin eq "" || [llength $nets] != 0} {
            puts $annotation
            puts "error: $line drives a net without parasitics"
            exit 1
        }
    }
}
if {!$listed} {
    puts $annotation
    puts "error: no parasitic annotation report"
    exit 1
}

# WORST SLACK
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay min_max -digits 3

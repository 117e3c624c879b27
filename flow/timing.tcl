# =============================================================================
# timing.tcl
# Worst slack and applied derate at one corner
# =============================================================================

# Run by openroad with RESULTS (the flow's results folder) and LIBERTY (one
# corner's cells) in the environment. Every figure line starts with "timing".

read_db      $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc     $::env(RESULTS)/6_final.sdc
read_spef    $::env(RESULTS)/6_final.spef

# slack, which also brings the arrivals up to date
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
puts "timing setup_slack_ns [sta::format_time $setup 6]"
puts "timing hold_slack_ns [sta::format_time $hold 6]"

# derate
# The derate is read back as the ratio of the clock network delays with the
# constraints' derate to the same delays without it. Delays are taken from
# the earliest edge that reaches each register (phi1 rising, 2 ns), because
# OpenSTA keeps arrival times in single precision, and at 246 ns a 0.1 ns delay
# would be resolved only to about 1e-4 of itself.
proc clock_delays {min_max} {
    set edges {}
    foreach clock [all_clocks] {
        lappend edges {*}[$clock waveform]
    }
    set total 0.0
    set count 0
    foreach pin [all_registers -clock_pins] {
        set vertex [lindex [$pin vertices] 0]
        foreach transition {rise fall} {
            set path [sta::vertex_worst_arrival_path_rf $vertex $transition $min_max]
            if {$path eq "NULL"} {
                continue
            }
            set arrival [$path arrival]
            set edge ""
            foreach time $edges {
                if {$time <= $arrival && ($edge eq "" || $time > $edge)} {
                    set edge $time
                }
            }
            if {$edge ne "" && $edge < 10e-9} {
                set total [expr {$total + $arrival - $edge}]
                incr count
            }
        }
    }
    return [list $total $count]
}

lassign [clock_delays max] late_derated late_count
lassign [clock_delays min] early_derated early_count
# The arrivals are brought up to date again by a slack query.
unset_timing_derate
sta::worst_slack_cmd max
sta::worst_slack_cmd min
lassign [clock_delays max] late_plain late_count_plain
lassign [clock_delays min] early_plain early_count_plain
if {$late_count == 0 || $late_count != $late_count_plain || $early_count != $early_count_plain} {
    puts "error: no clock delay to read the derate from"
    exit 1
}
puts "timing derate_registers $late_count $early_count"
puts [format "timing late_derate %.6f" [expr {$late_derated / $late_plain}]]
puts [format "timing early_derate %.6f" [expr {$early_derated / $early_plain}]]
puts "timing end"

# ------------------------------------------------------------------------------
# slack.tcl        Routed tm_ctrl timed at one Liberty corner
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- design
read_liberty $::env(SLACK_LIBERTY)
read_db      $::env(SLACK_ODB)
read_sdc     $::env(SLACK_SDC)
read_spef    $::env(SLACK_SPEF)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- paths
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---------------------------------------------------------------- figures
set cells 0
set area  0.0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE" || [regexp {decap|fill|tapvpwrvgnd} [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] \
        * [ord::dbu_to_microns [$master getHeight]]}]
}

set channel [open $::env(SLACK_REPORT) w]
puts $channel "corner    $::env(SLACK_CORNER)"
puts $channel "setup_ns  [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $channel "hold_ns   [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts $channel "cells     $cells"
puts $channel "area_um2  [format %.2f $area]"
close $channel

# ------------------------------------------------------------------------------
# flow_report.tcl        Routing violations and slack of the stock flow
# ------------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval flow {}

# ---------------------------------------------------------------- routing
# The detailed router's DRC report holds one "violation type:" block a
# violation and is empty when the route is clean. Its count must agree with
# the router's last "Number of violations" line. The antenna checks after
# routing add their net and pin counts, the last of each in the log.
proc flow::last_count {text pattern what path} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        error "$path: no $what"
    }
    set value [lindex $matches end]
    if {![regexp {^[0-9]+$} $value]} {
        error "$path: $what '$value' is not a count"
    }
    return [scan $value %d]
}

proc flow::route_violations {drc_report route_log} {
    set report [measure::read_text $drc_report]
    set drc [regexp -all -line {^\s*violation type:} $report]
    if {$drc == 0 && [string trim $report] ne ""} {
        error "$drc_report: text but no violation blocks"
    }

    set log [measure::read_text $route_log]
    set counted [last_count $log {\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$} \
        "router violation count" $route_log]
    if {$counted != $drc} {
        error "$route_log: the router counts $counted violations, its report lists $drc"
    }
    set nets [last_count $log {\[INFO ANT-0002\] Found (\S+) net violations\.$} \
        "antenna net count" $route_log]
    set pins [last_count $log {\[INFO ANT-0001\] Found (\S+) pin violations\.$} \
        "antenna pin count" $route_log]
    return [dict create drc $drc antenna_nets $nets antenna_pins $pins \
        total [expr {$drc + $nets + $pins}]]
}

# ---------------------------------------------------------------- slack
# Each corner's timing run writes "name value" lines: corner, setup_ns,
# hold_ns, cells and area_um2. OpenSTA gives a slack of 1e30 when no path is
# constrained, which must not read as a pass.
proc flow::read_slack {path corner} {
    set values [dict create]
    set number 0
    foreach line [measure::read_lines $path] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path line $number: expected 'name value', found '$line'"
        }
        lassign $fields name text
        if {[dict exists $values $name]} {
            error "$path line $number: $name given twice"
        }
        dict set values $name $text
    }

    foreach name {corner setup_ns hold_ns cells area_um2} {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    if {[dict get $values corner] ne $corner} {
        error "$path: corner [dict get $values corner], $corner expected"
    }
    foreach name {setup_ns hold_ns cells area_um2} {
        dict set values $name [measure::number [dict get $values $name] "$path ($name)"]
    }
    foreach name {setup_ns hold_ns} {
        if {abs([dict get $values $name]) >= 1.0e3} {
            error "$path: $name [dict get $values $name] means no constrained path"
        }
    }
    if {[dict get $values cells] <= 0} {
        error "$path: no cells"
    }
    return $values
}

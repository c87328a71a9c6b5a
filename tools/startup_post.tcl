# ------------------------------------------------------------------------------
# startup_post.tcl        Settle times after the supply ramp
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set supply_level  1.7
set tolerance     0.01
set record_after  3.0e-6
set final_samples 8

# Each quantity is read once a clock, a sixteenth of a period ahead of the
# rising edge, so switched-capacitor and pump ripple sit at a fixed phase and
# never read as unsettled.
proc clock_samples {times first_edge period} {
    set lead  [expr {$period / 16.0}]
    set start [lindex $times 0]
    set end   [lindex $times end]
    set k [expr {max(1, int(ceil(($start - $first_edge + $lead) / $period)))}]
    set queries {}
    while {1} {
        set t [expr {$first_edge + $k * $period - $lead}]
        if {$t > $end} {
            break
        }
        lappend queries $t
        incr k
    }
    return $queries
}

# The settle time is the first sample after which every sample stays inside
# the band of tolerance times the final value.
proc settle_sampled {queries values final tolerance} {
    if {$final == 0} {
        error "final value is zero, so a relative band is undefined"
    }
    set band [expr {abs($final) * $tolerance}]
    set last [expr {[llength $values] - 1}]
    for {set j $last} {$j >= 0} {incr j -1} {
        if {abs([lindex $values $j] - $final) > $band} {
            break
        }
    }
    if {$j == $last} {
        error "never settles: last sample [lindex $values $last] is outside 1 % of $final"
    }
    return [lindex $queries [expr {$j + 1}]]
}

measure::run startup_post {
    set wave [measure::read_wave [measure::signoff_file startup.txt]]
    set names [lrange [dict get $wave names] 2 end]
    if {[llength $names] == 0} {
        error "startup.txt: no monitored column after time and vdd"
    }
    foreach name $names {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "startup.txt: column '$name' is not a plain name (name it with let)"
        }
    }
    set clock [measure::read_values [measure::signoff_file startup_clock.txt] \
        {period first_edge final_start}]
    dict with clock {}
    if {$period <= 0} {
        error "startup_clock.txt: period must be positive, found $period"
    }

    # ---------------------------------------------------------------- supply and record
    set times [measure::column $wave 0]
    if {[catch {measure::first_reach $times [measure::column $wave 1] $supply_level} supply_time]} {
        error "startup.txt: supply never reaches $supply_level V"
    }
    set after [expr {[lindex $times end] - $supply_time}]
    if {$after < $record_after - 1.0e-12} {
        error [format "startup.txt: record ends %.3g us after %s V, %.3g us needed" \
            [expr {$after * 1e6}] $supply_level [expr {$record_after * 1e6}]]
    }

    # ---------------------------------------------------------------- settling
    set queries [clock_samples $times $first_edge $period]
    set finals {}
    foreach query $queries {
        lappend finals [expr {$query >= $final_start}]
    }
    set count [tcl::mathop::+ {*}$finals]
    if {$count < $final_samples} {
        error "startup.txt: $count clocks after final_start, $final_samples needed for the final values"
    }

    set worst 0.0
    set index 2
    foreach name $names {
        set values [measure::sample $times [measure::column $wave $index] $queries]
        set sum 0.0
        foreach value $values flag $finals {
            if {$flag} {
                set sum [expr {$sum + $value}]
            }
        }
        set final [expr {$sum / $count}]
        if {[catch {settle_sampled $queries $values $final $tolerance} settled]} {
            error "startup.txt: $name $settled"
        }
        set micro [expr {max(0.0, $settled - $supply_time) * 1.0e6}]
        measure::report settle_${name}_us $micro
        set worst [expr {max($worst, $micro)}]
        incr index
    }
    measure::report settle_us $worst
}

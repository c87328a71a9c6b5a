# ------------------------------------------------------------------------------
# lock_post.tcl        Range lock acquisition, ripple and final rate
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval lock {
    variable window_low  30.4e6
    variable window_high 31.8e6
    variable pattern     [expr {31 * 15.625e-9}]
    variable hold        1.0e-6
    variable hysteresis  0.1
    variable group       8
    variable target      31.0e6
    variable starts      {low high latched}
}

# ---------------------------------------------------------------- replica cycles
# A cycle runs from one rising zero crossing of the differential phase to the
# next. A crossing counts only after the phase has been below -hysteresis,
# so small wiggles of a stopped ring or near an edge add no cycle. The
# stretch after the last crossing counts as a cycle too, so a replica that
# stops reads as slow rather than as its last rate. The stretch ahead of
# the first crossing counts for the entry but not as a rate.
proc lock::rising_crossings {times values} {
    variable hysteresis
    set edges {}
    set armed 0
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set v1 [lindex $values $k]
        if {$v1 < -$hysteresis} {
            set armed 1
            continue
        }
        set v0 [lindex $values [expr {$k - 1}]]
        if {$armed && $v0 < 0.0 && $v1 >= 0.0} {
            set t0 [lindex $times [expr {$k - 1}]]
            set t1 [lindex $times $k]
            lappend edges [expr {$t0 + ($t1 - $t0) * (-$v0) / ($v1 - $v0)}]
            set armed 0
        }
    }
    return $edges
}

proc lock::cycles {times values} {
    set cycles {}
    set previous [lindex $times 0]
    set kind lead
    foreach edge [rising_crossings $times $values] {
        lappend cycles [list $previous $edge $kind]
        set previous $edge
        set kind closed
    }
    lappend cycles [list $previous [lindex $times end] open]
    return $cycles
}

# The open cycle at the end is inside the window while it is shorter than
# one cycle at the slowest rate allowed.
proc lock::inside {cycle} {
    variable window_low
    variable window_high
    lassign $cycle start end kind
    set length [expr {$end - $start}]
    if {$kind eq "open"} {
        return [expr {$length < 1.0 / $window_low}]
    }
    if {$length <= 0} {
        return 0
    }
    set rate [expr {1.0 / $length}]
    return [expr {$rate >= $window_low && $rate <= $window_high}]
}

# ---------------------------------------------------------------- acquisition
# The window holds the replica's mean rate, while the samplers' kickback
# spreads single cycles by several percent, so entry is judged on groups of
# eight cycles (about 0.26 us). The lock is acquired at the end of the last
# group outside the window. The first group starts at the record's start,
# so a replica that is inside the window from its first edge has still
# taken that long, and the open stretch at the end is judged alone.
proc lock::acquire_time {times values name} {
    variable hold
    variable group
    set cycles [cycles $times $values]
    set closed [lrange $cycles 0 end-1]
    set entry ""
    if {![inside [lindex $cycles end]]} {
        set entry [lindex $times end]
    }
    for {set index [expr {[llength $closed] - 1}]} {$entry eq "" && $index >= 0} {incr index -1} {
        set first [lindex $closed [expr {max(0, $index - $group + 1)}] 0]
        set last  [lindex $closed $index 1]
        set count [expr {min($group, $index + 1)}]
        if {![inside [list $first [expr {$first + ($last - $first) / $count}] closed]]} {
            set entry $last
        }
    }
    if {$entry eq ""} {
        set entry [lindex $times 0]
    }
    set end [lindex $times end]
    if {$end - $entry < $hold} {
        error [format "replica_%s never enters 30.4 to 31.8 MHz to stay (last left it at %.3f us, record ends at %.3f us)" \
            $name [expr {$entry * 1e6}] [expr {$end * 1e6}]]
    }
    return [expr {$entry - [lindex $times 0]}]
}

# ---------------------------------------------------------------- locked pattern
# Rates of the closed cycles that end within the last 31 clocks, where the
# packet pattern repeats once.
proc lock::last_pattern {times values} {
    variable pattern
    set start [expr {[lindex $times end] - $pattern}]
    set rates {}
    foreach cycle [cycles $times $values] {
        lassign $cycle first last kind
        if {$kind eq "closed" && $first >= $start} {
            lappend rates [expr {1.0 / ($last - $first)}]
        }
    }
    if {[llength $rates] < 4} {
        error "fewer than four replica cycles in the last 31 clocks"
    }
    return $rates
}

proc lock::mean_rate {rates} {
    set periods 0.0
    foreach rate $rates {
        set periods [expr {$periods + 1.0 / $rate}]
    }
    return [expr {[llength $rates] / $periods}]
}

proc lock::spread_pct {rates} {
    set low  [tcl::mathfunc::min {*}$rates]
    set high [tcl::mathfunc::max {*}$rates]
    return [expr {100.0 * ($high - $low) / [mean_rate $rates]}]
}

# ---------------------------------------------------------------- slope against vlock
# Running integral of a column by the trapezoid rule.
proc lock::integral {times values} {
    set sums [list 0.0]
    set sum 0.0
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set sum [expr {$sum + 0.5 * ([lindex $values $k] + [lindex $values [expr {$k - 1}]]) *
            ([lindex $times $k] - [lindex $times [expr {$k - 1}]])}]
        lappend sums $sum
    }
    return $sums
}

# Least-squares line of each cycle's rate against vlock averaged over the
# same cycle, over the cycles within 15 % of the target. The approach from
# either rail crosses that band, so the slope comes from the same run.
proc lock::slope {times values control} {
    variable target
    set starts {}
    set ends   {}
    set rates  {}
    foreach cycle [cycles $times $values] {
        lassign $cycle first last kind
        if {$kind ne "closed"} {
            continue
        }
        set rate [expr {1.0 / ($last - $first)}]
        if {abs($rate - $target) <= 0.15 * $target} {
            lappend starts $first
            lappend ends   $last
            lappend rates  $rate
        }
    }
    if {[llength $rates] < 8} {
        error "fewer than eight cycles within 15 % of the target to read the slope"
    }
    set sums   [integral $times $control]
    set levels {}
    foreach first $starts last $ends low [measure::sample $times $sums $starts] \
        high [measure::sample $times $sums $ends] {
        lappend levels [expr {($high - $low) / ($last - $first)}]
    }
    set count [llength $rates]
    set mean_level [expr {[tcl::mathop::+ {*}$levels] / $count}]
    set mean_rate  [expr {[tcl::mathop::+ {*}$rates] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach level $levels rate $rates {
        set sxx [expr {$sxx + ($level - $mean_level) ** 2}]
        set sxy [expr {$sxy + ($level - $mean_level) * ($rate - $mean_rate)}]
    }
    set span [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
    if {$span < 0.01} {
        error "vlock spans less than 10 mV over the cycles near the target, so the slope is unread"
    }
    return [expr {$sxy / $sxx}]
}

# Peak to peak of a column over the last 31 clocks.
proc lock::tail_span {times values} {
    variable pattern
    set start [expr {[lindex $times end] - $pattern}]
    set low  Inf
    set high -Inf
    foreach time $times value $values {
        if {$time >= $start} {
            set low  [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    return [expr {$high - $low}]
}

# Time average of a column over the last 31 clocks, by the trapezoid rule.
proc lock::tail_mean {times values} {
    variable pattern
    set start [expr {[lindex $times end] - $pattern}]
    if {$start < [lindex $times 0]} {
        error "record shorter than 31 clocks"
    }
    set area  0.0
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 <= $start} {
            continue
        }
        set t0 [lindex $times [expr {$k - 1}]]
        set v0 [lindex $values [expr {$k - 1}]]
        set v1 [lindex $values $k]
        if {$t0 < $start} {
            set v0 [expr {$v0 + ($v1 - $v0) * ($start - $t0) / ($t1 - $t0)}]
            set t0 $start
        }
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / $pattern}]
}

# ---------------------------------------------------------------- packets per cycle
# Comparator rising edges between the replica's first and last rising
# crossings, over the cycles between them. A comparator that chatters near
# a crossing reads above one.
proc lock::packets_per_cycle {times replica packet name} {
    set low  [tcl::mathfunc::min {*}$packet]
    set high [tcl::mathfunc::max {*}$packet]
    if {$high - $low < 0.5} {
        error "packet_$name never swings, so its packets are uncounted"
    }
    set crossings [rising_crossings $times $replica]
    if {[llength $crossings] < 9} {
        error "fewer than eight replica cycles to count packet_$name against"
    }
    set first [lindex $crossings 0]
    set last  [lindex $crossings end]
    set count 0
    foreach edge [measure::rising_edges $times $packet [expr {0.5 * ($low + $high)}] $first] {
        if {$edge < $last} {
            incr count
        }
    }
    return [expr {double($count) / ([llength $crossings] - 1)}]
}

# ---------------------------------------------------------------- figures
# The ripple is vlock's peak to peak over the last pattern times the rate's
# slope against vlock, as a share of the final rate. The cycle-to-cycle
# spread of the replica's own rate, which the samplers' kickback sets, is
# printed beside it.
proc lock::figures {path} {
    variable starts
    set wave [measure::read_wave $path]
    set times [measure::column $wave 0]
    set worst_acquire 0.0
    set worst_ripple  0.0
    foreach name $starts {
        set replica [measure::column $wave [measure::column_index $wave replica_$name]]
        set control [measure::column $wave [measure::column_index $wave vlock_$name]]
        set packet  [measure::column $wave [measure::column_index $wave packet_$name]]
        set acquire [expr {[acquire_time $times $replica $name] * 1e6}]
        set rates   [last_pattern $times $replica]
        set final   [mean_rate $rates]
        if {$name eq "latched"} {
            measure::report latched_acquire_us $acquire
        } else {
            set slope  [slope $times $replica $control]
            set ripple [expr {100.0 * [tail_span $times $control] * abs($slope) / $final}]
            measure::report acquire_${name}_us $acquire
            measure::report slope_${name}_mhz_per_v [expr {$slope / 1e6}]
            measure::report ripple_${name}_pct $ripple
            set worst_acquire [expr {max($worst_acquire, $acquire)}]
            set worst_ripple  [expr {max($worst_ripple, $ripple)}]
        }
        measure::report replica_${name}_mhz [expr {$final / 1e6}]
        measure::report vlock_${name} [tail_mean $times $control]
        measure::report spread_${name}_pct [spread_pct $rates]
        measure::report packets_${name}_per_cycle [packets_per_cycle $times $replica $packet $name]
    }
    measure::report acquire_us $worst_acquire
    measure::report ripple_pct $worst_ripple
}

measure::run lock_post {
    lock::figures [measure::signoff_file lock.txt]
}

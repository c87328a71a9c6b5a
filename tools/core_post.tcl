# ------------------------------------------------------------------------------
# core_post.tcl        Phase step and path match of vco_core
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval core {
    # Ring states in order of rotation, s0 first, with the odd samples
    # inverted: each stage inverts, so s1 and s3 run opposite to s0 and s2.
    variable sequence {0000 1000 1100 1110 1111 0111 0011 0001}
}

# Index of a sample word in the ring's sequence, or -1 for a word that the
# ring cannot give
proc core::state_index {bits} {
    variable sequence
    set word ""
    set k 0
    foreach bit $bits {
        append word [expr {$bit ^ ($k % 2)}]
        incr k
    }
    return [lsearch -exact $sequence $word]
}

# A sampler that decides while its neighbour's stage crosses can read a word
# out of sequence (a bubble). It is taken as the nearest word of the
# sequence, the one the least step ahead of the last, so the sum of steps
# still telescopes to the rotation between the window's ends.
proc core::nearest_index {bits previous} {
    variable sequence
    set best -1
    set best_key {}
    for {set index 0} {$index < 8} {incr index} {
        set distance 0
        set k 0
        foreach bit $bits {
            set expected [expr {[string index [lindex $sequence $index] $k] ^ ($k % 2)}]
            if {$bit != $expected} {incr distance}
            incr k
        }
        set ahead [expr {$previous < 0 ? 0 : ($index - $previous + 8) % 8}]
        set key [list $distance $ahead]
        if {$best < 0 || [lindex $key 0] < [lindex $best_key 0] ||
            ([lindex $key 0] == [lindex $best_key 0] && [lindex $key 1] < [lindex $best_key 1])} {
            set best $index
            set best_key $key
        }
    }
    return $best
}

# Mean forward step a clock, the count of bubbles and the mean count of
# toggled samples a clock (the code that the XOR decode gives)
proc core::phase_steps {words} {
    if {[llength $words] < 2} {
        error "fewer than two sample words"
    }
    set bubbles  0
    set total    0
    set toggles  0
    set previous -1
    set last     {}
    foreach bits $words {
        set index [state_index $bits]
        if {$index < 0} {
            incr bubbles
            set index [nearest_index $bits $previous]
        }
        if {$previous >= 0} {
            incr total [expr {($index - $previous + 8) % 8}]
            foreach a $bits b $last {incr toggles [expr {$a != $b}]}
        }
        set previous $index
        set last $bits
    }
    set steps [expr {[llength $words] - 1}]
    return [list [expr {double($total) / $steps}] $bubbles [expr {double($toggles) / $steps}]]
}

# Rate from the rising zero crossings between t0 and t1
proc core::ring_rate {times values t0 t1 name} {
    set edges {}
    foreach edge [measure::rising_edges $times $values 0.0 $t0] {
        if {$edge <= $t1} {lappend edges $edge}
    }
    if {[llength $edges] < 3} {
        error "$name ring crosses zero [llength $edges] times in the window, it is not running"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

measure::run core_post {
    set setup [measure::read_values [measure::signoff_file core_phase_setup.txt] \
        {period first_sample clocks}]
    set period [dict get $setup period]
    set first  [dict get $setup first_sample]
    set clocks [dict get $setup clocks]
    if {$period <= 0 || $clocks < 2 || $clocks != round($clocks)} {
        error "core_phase_setup.txt: period $period s or clocks $clocks out of range"
    }
    set vdd [measure::number [measure::environment SIGNOFF_VDD] SIGNOFF_VDD]

    set wave  [measure::read_wave [measure::signoff_file core_phase.txt]]
    set times [measure::column $wave 0]

    # ---------------------------------------------------------------- sample words
    set queries {}
    for {set i 0} {$i < $clocks} {incr i} {
        lappend queries [expr {$first + $i * $period}]
    }
    set columns {}
    foreach name {q0 q1 q2 q3} {
        set values [measure::column $wave [measure::column_index $wave $name]]
        lappend columns [measure::sample $times $values $queries]
    }
    set words {}
    for {set i 0} {$i < $clocks} {incr i} {
        set bits {}
        foreach column $columns {
            lappend bits [expr {[lindex $column $i] > $vdd / 2 ? 1 : 0}]
        }
        lappend words $bits
    }
    lassign [core::phase_steps $words] step bubbles code

    # ---------------------------------------------------------------- ring rates
    set t0 [lindex $queries 0]
    set t1 [lindex $queries end]
    set main    [core::ring_rate $times [measure::column $wave [measure::column_index $wave main]] $t0 $t1 main]
    set replica [core::ring_rate $times [measure::column $wave [measure::column_index $wave replica]] $t0 $t1 replica]
    set expected [expr {8 * $main * $period}]

    measure::report main_mhz        [expr {$main / 1e6}]
    measure::report replica_mhz     [expr {$replica / 1e6}]
    measure::report step_per_clock  $step
    measure::report expected_step   $expected
    measure::report step_error      [expr {abs($step - $expected)}]
    measure::report bubbles         $bubbles
    measure::report code_mean       $code
    measure::report match_pct       [expr {abs($main - $replica) / $replica * 100}]
}

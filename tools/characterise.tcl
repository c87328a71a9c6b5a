# ------------------------------------------------------------------------------
# characterise.tcl        Block characterisation into the model's parameters
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] prelock.tcl]

namespace eval characterise {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable period 15.625e-9
    variable rs     100.0
    variable kit_library sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
}

# ================================================================ decks
# A deck in benches/ holds two placeholder lines, .include "$SIGNOFF_HEADER"
# and .include "$SIGNOFF_NETLIST", which take the paths of this run. The
# levels above the leaves are inlined from cells/ without their own includes
# of leaves, because the leaves come from the netlist only. Kit cells that
# the netlist lacks (the clock buffers of clock_delay) are copied from the
# kit's library.

proc characterise::kit_path {header} {
    variable kit_library
    set text [measure::read_text $header]
    if {![regexp {(\S+)/sky130A/libs\.tech/} $text -> kit_root]} {
        error "$header: no sky130A model path to find the kit from"
    }
    set path [file join $kit_root $kit_library]
    if {![file exists $path]} {
        error "kit cell library $path is missing"
    }
    return $path
}

# Definitions of the named kit cells, from the kit's library.
proc characterise::kit_cells {library names} {
    set text  [measure::read_text $library]
    set lower [string tolower $text]
    set found {}
    foreach name $names {
        if {![regexp -indices -line "^\\.subckt\\s+$name\\s" $lower start]} {
            error "$library: kit cell $name not found"
        }
        set first [lindex $start 0]
        set last  [string first "\n.ends" $lower $first]
        if {$last < 0} {
            error "$library: kit cell $name has no .ends"
        }
        set last [string first "\n" $lower [expr {$last + 1}]]
        lappend found [string range $text $first $last]
    }
    return [join $found "\n"]
}

proc characterise::prepare {deck folder header netlist} {
    set known [deck::subckt_names [measure::read_text $netlist]]
    set text  [measure::read_text $deck]

    set body {}
    set placeholders 0
    foreach line [split $text "\n"] {
        if {[regexp {^\s*\.include\s+"\$SIGNOFF_HEADER"\s*$} $line]} {
            lappend body ".include \"$header\""
            incr placeholders
        } elseif {[regexp {^\s*\.include\s+"\$SIGNOFF_NETLIST"\s*$} $line]} {
            lappend body ".include \"$netlist\""
            incr placeholders
        } elseif {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            set inner [deck::included [file normalize [file join [file dirname $deck] $name]] $known]
            if {$inner ne {}} {
                lappend body $inner
            }
        } else {
            lappend body $line
        }
    }
    if {$placeholders != 2} {
        error "$deck: expected the header and netlist placeholders, found $placeholders"
    }
    set body [join $body "\n"]

    # kit cells used but not defined
    set defined [concat $known [deck::subckt_names $body]]
    set used {}
    foreach name [regexp -all -inline {sky130_fd_sc_hd__\w+} [string tolower $body]] {
        if {$name ni $defined && $name ni $used} {
            lappend used $name
        }
    }
    if {[llength $used] > 0} {
        set kit [kit_cells [kit_path $header] $used]
        set index [string first "\n" $body]
        set body "[string range $body 0 $index]* ---- kit cells\n$kit\n[string range $body [expr {$index + 1}] end]"
    }

    set path [file join $folder [file tail $deck]]
    set channel [open $path w]
    puts -nonewline $channel $body
    close $channel
    return $path
}

# ================================================================ simulation
proc characterise::simulate {deck folder} {
    return [deck::run $deck [file join $folder "[file rootname [file tail $deck]].log"]]
}

# "name = number" lines of a log; a name printed twice keeps its last value.
proc characterise::log_values {text} {
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc characterise::log_value {values name deck} {
    if {![dict exists $values $name]} {
        error "$deck: $name was not printed"
    }
    return [measure::number [dict get $values $name] "$deck: $name"]
}

# ================================================================ ring frequency
# Crossings of a differential phase with hysteresis: a rise is taken at +h
# once the signal was below -h, and a fall at -h once it was above +h, so a
# stalled ring that rests at its trip point reads no crossings. Times are
# interpolated on the threshold.
proc characterise::crossings {times values hysteresis} {
    set found {}
    set state 0
    set count [llength $times]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    if {$v0 > $hysteresis} {
        set state 1
    } elseif {$v0 < -$hysteresis} {
        set state -1
    }
    for {set k 1} {$k < $count} {incr k} {
        set t1 [lindex $times $k]
        set v1 [lindex $values $k]
        if {$state <= 0 && $v1 > $hysteresis} {
            if {$state < 0} {
                lappend found [expr {$t0 + ($t1 - $t0) * ($hysteresis - $v0) / ($v1 - $v0)}]
            }
            set state 1
        } elseif {$state >= 0 && $v1 < -$hysteresis} {
            if {$state > 0} {
                lappend found [expr {$t0 + ($t1 - $t0) * (-$hysteresis - $v0) / ($v1 - $v0)}]
            }
            set state -1
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# Crossings of every named phase, merged in time order.
proc characterise::phase_crossings {wave names hysteresis} {
    set times [measure::column $wave 0]
    set all {}
    foreach name $names {
        set index [measure::column_index $wave $name]
        lappend all {*}[crossings $times [measure::column $wave $index] $hysteresis]
    }
    return [lsort -real $all]
}

# Frequency from the crossings inside a window, each crossing an eighth of a
# cycle: the least-squares slope of crossing time against crossing count.
proc characterise::frequency {crossings from to} {
    set inside {}
    foreach time $crossings {
        if {$time >= $from && $time <= $to} {
            lappend inside $time
        }
    }
    set count [llength $inside]
    if {$count == 0} {
        return 0.0
    }
    if {$count < 2} {
        error [format "one crossing between %.4g and %.4g s, too few to read the ring" $from $to]
    }
    set mean_k [expr {($count - 1) / 2.0}]
    set mean_t 0.0
    foreach time $inside {
        set mean_t [expr {$mean_t + $time}]
    }
    set mean_t [expr {$mean_t / $count}]
    set sxx 0.0
    set sxy 0.0
    set k 0
    foreach time $inside {
        set sxx [expr {$sxx + ($k - $mean_k) ** 2}]
        set sxy [expr {$sxy + ($k - $mean_k) * ($time - $mean_t)}]
        incr k
    }
    return [expr {$sxx / $sxy / 8.0}]
}

# ================================================================ DAC edges
proc characterise::window_mean {times values from to} {
    # window edges computed in floating point may pass the record's ends by
    # a rounding error
    if {$to > [lindex $times end] && $to - [lindex $times end] < 1e-15} {
        set to [lindex $times end]
    }
    if {$from < [lindex $times 0] && [lindex $times 0] - $from < 1e-15} {
        set from [lindex $times 0]
    }
    lassign [measure::sample $times $values [list $from $to]] first last
    set sum    0.0
    set t_prev $from
    set v_prev $first
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set sum [expr {$sum + 0.5 * ($time - $t_prev) * ($value + $v_prev)}]
        set t_prev $time
        set v_prev $value
    }
    set sum [expr {$sum + 0.5 * ($to - $t_prev) * ($last + $v_prev)}]
    return [expr {$sum / ($to - $from)}]
}

# Time of the ideal step that carries the same charge as the recorded one:
# the window's start plus the integral of the share of the step still to
# come. The model places each DAC step at this time, so its charge is the
# circuit's even where the edge is not symmetric about its mid-point.
proc characterise::charge_time {times values from to before after} {
    if {$before == $after} {
        error "no step: the levels before and after are equal"
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error [format "the record does not cover %.4g to %.4g s" $from $to]
    }
    set sum 0.0
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set t0 [lindex $times [expr {$k - 1}]]
        set t1 [lindex $times $k]
        if {$t1 <= $from || $t1 <= $t0} {
            continue
        }
        if {$t0 >= $to} {
            break
        }
        set v0 [lindex $values [expr {$k - 1}]]
        set v1 [lindex $values $k]
        set a  [expr {max($t0, $from)}]
        set b  [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set sum [expr {$sum + 0.5 * ($va + $vb - 2.0 * $after) / ($before - $after) * ($b - $a)}]
    }
    return [expr {$from + $sum}]
}

# One unit's currents and delays. Its bit is high in clocks 3 and 5 and low
# in 2, 4 and 6, and a clock's level is read over 0.4 to 0.9 of its period.
# The side that turns on leads the side that turns off by design, so an
# edge is taken on the difference of the two currents, as the integrator
# sees it: the last crossing of its mid-point in the first 0.4 of the clock.
proc characterise::dac_unit {times clk ip in vdd period} {
    set edges [measure::rising_edges $times $clk [expr {0.5 * $vdd}]]
    if {[llength $edges] < 7} {
        error "[llength $edges] clock edges, 7 needed"
    }
    foreach n {2 3 4 5 6} {
        set edge [lindex $edges $n]
        set from [expr {$edge + 0.4 * $period}]
        set to   [expr {$edge + 0.9 * $period}]
        set p($n) [window_mean $times $ip $from $to]
        set m($n) [window_mean $times $in $from $to]
    }

    set p_high [expr {0.5 * ($p(3) + $p(5))}]
    set p_low  [expr {($p(2) + $p(4) + $p(6)) / 3.0}]
    set n_high [expr {($m(2) + $m(4) + $m(6)) / 3.0}]
    set n_low  [expr {0.5 * ($m(3) + $m(5))}]
    if {$p_high <= $p_low || $n_high <= $n_low} {
        error [format "unit does not switch: p %.4g/%.4g A, n %.4g/%.4g A (bit high/low)" \
            $p_high $p_low $n_low $n_high]
    }

    set difference {}
    foreach a $ip b $in {
        lappend difference [expr {$a - $b}]
    }
    set rise {}
    set fall {}
    foreach n {3 4 5 6} {
        set edge   [lindex $edges $n]
        set before [expr {$n - 1}]
        set time   [charge_time $times $difference $edge [expr {$edge + 0.4 * $period}] \
            [expr {$p($before) - $m($before)}] [expr {$p($n) - $m($n)}]]
        if {$n % 2} {
            lappend rise [expr {$time - $edge}]
        } else {
            lappend fall [expr {$time - $edge}]
        }
    }
    return [dict create p_a $p_high n_a $n_high \
        rise_s [expr {0.5 * ([lindex $rise 0] + [lindex $rise 1])}] \
        fall_s [expr {0.5 * ([lindex $fall 0] + [lindex $fall 1])}]]
}

# Iu of the loop coefficient: the mean of every unit's current into both sides.
proc characterise::unit_current {units} {
    if {[llength $units] == 0} {
        error "no DAC unit"
    }
    set sum 0.0
    foreach unit $units {
        set sum [expr {$sum + [dict get $unit p_a] + [dict get $unit n_a]}]
    }
    return [expr {$sum / (2.0 * [llength $units])}]
}

proc characterise::dac_units {path vdd period} {
    set wave  [measure::read_wave $path]
    set times [measure::column $wave 0]
    set clk   [measure::column $wave [measure::column_index $wave v(clk)]]
    set units {}
    for {set i 0} {$i < 4} {incr i} {
        set ip [measure::column $wave [measure::column_index $wave ip$i]]
        set in [measure::column $wave [measure::column_index $wave in$i]]
        if {[catch {dac_unit $times $clk $ip $in $vdd $period} unit]} {
            error "$path: unit $i: $unit"
        }
        lappend units $unit
    }
    return $units
}

# ================================================================ tuning curve
# Main-ring frequency over a window. A ring that crosses fewer than three
# times there is read over its whole level from start, and one that crosses
# fewer than twice in the level, so runs below 1/(8 (to - start)), reads as
# stopped.
proc characterise::level_frequency {crossings from to start} {
    set inside 0
    set whole  0
    foreach time $crossings {
        if {$time >= $from && $time <= $to} {
            incr inside
        }
        if {$time >= $start && $time <= $to} {
            incr whole
        }
    }
    if {$inside >= 3} {
        return [frequency $crossings $from $to]
    }
    if {$whole >= 2} {
        return [frequency $crossings $start $to]
    }
    return 0.0
}

# The lock moves beta, and with it both rings, while it settles and by a
# few percent as it dithers. vlock, which sets beta, carries no sampler
# kickback, so the replica, always at full steering, is read over every
# four-clock window from start to end against the window's mean vlock, and
# a polynomial in vlock is fitted to the logarithm of its rate: a line where
# the windows spread by less than 5 mV (a millivolt moves the rings by
# about 0.75 %), a quadratic above, and only the mean below 0.05 mV.
# Returns the mean vlock and the coefficients about it.
proc characterise::beta_fit {replica times vlock from to period} {
    set levels {}
    set rates  {}
    for {set start $from} {$start + 4 * $period <= $to + 1e-15} {set start [expr {$start + 4 * $period}]} {
        set stop [expr {$start + 4 * $period}]
        set rate [frequency $replica $start $stop]
        if {$rate <= 0} {
            error [format "the replica stopped between %.4g and %.4g s" $start $stop]
        }
        lappend levels [window_mean $times $vlock $start $stop]
        lappend rates  [expr {log($rate)}]
    }
    set count [llength $levels]
    if {$count < 8} {
        error "$count replica windows, 8 needed"
    }
    set mean 0.0
    foreach level $levels {
        set mean [expr {$mean + $level / $count}]
    }
    set spread 0.0
    foreach level $levels {
        set spread [expr {$spread + ($level - $mean) ** 2 / $count}]
    }
    set size [expr {sqrt($spread) < 5e-5 ? 1 : (sqrt($spread) < 5e-3 ? 2 : 3)}]
    set a [lrepeat $size [lrepeat $size 0.0]]
    set b [lrepeat $size 0.0]
    foreach level $levels rate $rates {
        set x [expr {$level - $mean}]
        set row [lrange [list 1.0 $x [expr {$x * $x}]] 0 [expr {$size - 1}]]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset b $i [expr {[lindex $b $i] + [lindex $row $i] * $rate}]
        }
    }
    set fit [solve $a $b]
    while {[llength $fit] < 3} {
        lappend fit 0.0
    }
    return [list $mean {*}$fit]
}

# Replica rate that the fit gives at a vlock.
proc characterise::beta_rate {fit level} {
    lassign $fit mean c0 c1 c2
    set x [expr {$level - $mean}]
    return [expr {exp($c0 + $c1 * $x + $c2 * $x * $x)}]
}

# Solves a small square system a x = b by elimination with partial pivoting.
proc characterise::solve {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $i]) > abs([lindex $a $pivot $i])} {
                set pivot $r
            }
        }
        if {[lindex $a $pivot $i] == 0} {
            error "singular system"
        }
        set row [lindex $a $i]
        lset a $i [lindex $a $pivot]
        lset a $pivot $row
        set value [lindex $b $i]
        lset b $i [lindex $b $pivot]
        lset b $pivot $value
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            set factor [expr {[lindex $a $r $i] / [lindex $a $i $i]}]
            for {set c $i} {$c < $n} {incr c} {
                lset a $r $c [expr {[lindex $a $r $c] - $factor * [lindex $a $i $c]}]
            }
            lset b $r [expr {[lindex $b $r] - $factor * [lindex $b $i]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set c [expr {$i + 1}]} {$c < $n} {incr c} {
            set sum [expr {$sum - [lindex $a $i $c] * [lindex $x $c]}]
        }
        lset x $i [expr {$sum / [lindex $a $i $i]}]
    }
    return $x
}

# Levels, ceiling and replica from the curve record. The schedule holds
# pre_s, dwell_s, settle_s and end_s; levels are numbered in time order
# and returned with the control ascending. Every main-ring reading is
# scaled by the replica's rate at the lock's final vlock (its mean over the
# last 0.3 us, or the last half of a shorter record) over that at the
# reading's own vlock, so the curve is the one that the final beta gives.
# The ceiling is the main ring's rate over the replica's in the last four
# clocks at full steering, times the same final rate. The drift is the
# change of the replica's rate from the span before.
proc characterise::curve {path schedule period {levels 17} {hysteresis 0.04}} {
    dict with schedule {}
    set wave   [measure::read_wave $path]
    set times  [measure::column $wave 0]
    set vd     [measure::column $wave [measure::column_index $wave vd]]
    set vlock  [measure::column $wave [measure::column_index $wave v(vlock)]]
    set main    [phase_crossings $wave {dm0 dm1 dm2 dm3} $hysteresis]
    set replica [phase_crossings $wave {dr0 dr1 dr2 dr3} $hysteresis]
    if {[lindex $times end] < $end_s - 1e-12} {
        error "$path: record ends at [lindex $times end] s, before $end_s s"
    }
    set expected [expr {$pre_s + $levels * $dwell_s}]
    if {abs($expected - $end_s) > $period} {
        error "$path: $levels levels of $dwell_s s after $pre_s s end at $expected s, the run at $end_s s"
    }

    # ---------------------------------------------------------------- lock
    # The fit starts with the staircase. During the full-steering span the
    # bias and span_ref still settle from their tt start at other corners
    # and move the replica besides vlock.
    set fit     [beta_fit $replica $times $vlock $pre_s $end_s $period]
    set span    [expr {min(0.3e-6, 0.5 * $end_s)}]
    set tail    [window_mean $times $vlock [expr {$end_s - $span}] $end_s]
    set before  [window_mean $times $vlock [expr {$end_s - 2 * $span}] [expr {$end_s - $span}]]
    set final   [beta_rate $fit $tail]

    # ---------------------------------------------------------------- ceiling
    # At full steering both rings run alike and take the same kickback, so
    # their ratio over one window holds to about 0.02 % while the lock moves.
    set from [expr {$pre_s - 4 * $period}]
    set raw  [level_frequency $main $from $pre_s $from]
    set held [frequency $replica $from $pre_s]
    if {$held <= 0} {
        error "$path: the replica does not run at the end of the full-steering span"
    }
    set ceiling [expr {$raw * $final / $held}]

    # ---------------------------------------------------------------- levels
    set points {}
    for {set i 0} {$i < $levels} {incr i} {
        set start [expr {$pre_s + $i * $dwell_s}]
        set from  [expr {$start + $settle_s}]
        set to    [expr {$start + $dwell_s}]
        if {[catch {level_frequency $main $from $to $start} raw]} {
            error "$path: level $i: $raw"
        }
        set held  [window_mean $times $vlock $from $to]
        set level [window_mean $times $vd $from $to]
        lappend points [list $level [expr {$raw * $final / [beta_rate $fit $held]}]]
    }
    set points [lsort -real -index 0 $points]
    set previous -Inf
    foreach point $points {
        if {[lindex $point 0] <= $previous} {
            error "$path: two levels at the same control [lindex $point 0] V"
        }
        set previous [lindex $point 0]
    }
    return [dict create points $points ceiling $ceiling replica $final \
        drift [expr {$final / [beta_rate $fit $before] - 1.0}] vlock $tail]
}

# The levels that the INL fit needs: those between codes 0.9 and 3.1 and the
# nearest running level beyond each end. Levels outside, where the ring
# stops or runs at full steering, may read a little out of order within the
# scatter of a short reading, and they carry no weight in the fit. Levels
# come in MHz with the control ascending; without both ends all are given,
# so that the fit names what is missing.
proc characterise::fit_span {levels period} {
    set f_low  [expr {$curve::code_low  / (8.0 * $period) / 1e6}]
    set f_high [expr {$curve::code_high / (8.0 * $period) / 1e6}]
    set high -1
    set i 0
    foreach level $levels {
        if {[lindex $level 1] > $f_high} {
            set high $i
            break
        }
        incr i
    }
    set low -1
    for {set i 0} {$i < $high} {incr i} {
        set f [lindex $levels $i 1]
        if {$f > 0 && $f < $f_low} {
            set low $i
        }
    }
    if {$low < 0 || $high < 0} {
        return $levels
    }
    return [lrange $levels $low $high]
}

# ================================================================ parameter file
# Keys in the order of the file. The curve keys follow curve_points.
proc characterise::param_keys {points} {
    set keys {corner vdd_v period_s rin_ohm rs_ohm cfb_f cp_f ota_gain ota_ugbw_hz ota_offset_v}
    foreach name {dac_p_a dac_n_a dac_rise_s dac_fall_s} {
        for {set i 0} {$i < 4} {incr i} {
            lappend keys ${name}_$i
        }
    }
    lappend keys noise_v_rthz curve_points
    for {set i 0} {$i < $points} {incr i} {
        lappend keys [format curve_v_%02d $i]
    }
    for {set i 0} {$i < $points} {incr i} {
        lappend keys [format curve_hz_%02d $i]
    }
    lappend keys ceiling_hz replica_hz a
    return $keys
}

proc characterise::write_params {path params {comment {}}} {
    if {![dict exists $params curve_points]} {
        error "parameter curve_points is missing"
    }
    set points [dict get $params curve_points]
    if {![string is integer -strict $points] || $points < 17} {
        error "curve_points is '$points', at least 17 needed"
    }
    set keys [param_keys $points]
    dict for {key value} $params {
        if {$key ni $keys} {
            error "parameter $key is not a key of the file"
        }
    }

    set text ""
    foreach line $comment {
        append text "# $line\n"
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "parameter $key is missing"
        }
        set value [dict get $params $key]
        if {$key eq "corner"} {
            if {![regexp {^\w+$} $value]} {
                error "corner '$value' is not a word"
            }
        } elseif {$key eq "curve_points"} {
        } else {
            set value [format %.10g [measure::number $value "parameter $key"]]
        }
        append text "$key $value\n"
    }
    for {set i 1} {$i < $points} {incr i} {
        set low  [dict get $params [format curve_v_%02d [expr {$i - 1}]]]
        set high [dict get $params [format curve_v_%02d $i]]
        if {$high <= $low} {
            error "curve_v does not ascend at point $i"
        }
    }

    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
    return $path
}

# ================================================================ characterisation
source [file join [file dirname [info script]] curve_post.tcl]

# start holds .ic lines that go in ahead of the deck's .control section.
proc characterise::deck {name folder {start {}}} {
    variable root
    set header  [measure::environment SIGNOFF_HEADER]
    set netlist [measure::environment SIGNOFF_NETLIST]
    set path [prepare [file join $root benches $name.sp] $folder $header $netlist]
    if {[llength $start]} {
        set text [prelock::insert [measure::read_text $path] $start]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return [log_values [simulate $path $folder]]
}

# Runs the three decks at the corner of this signoff run in folder, writes
# folder/model.params and returns the parameters and the figures. settled is
# a lock state from prelock::settle at the same corner, or empty to settle
# the lock here.
proc characterise::run {folder {settled {}}} {
    variable period
    variable rs
    set corner [measure::environment SIGNOFF_CORNER]
    file mkdir $folder

    # ---------------------------------------------------------------- integrator
    set log [deck char_integrator $folder]
    foreach name {vdd_v vgp_v vgn_v outp_v outn_v rin_p rin_n ota_gain ota_ugbw_hz
                  cfb_p_f cfb_n_f cvg_p_f cvg_n_f noise_vrms cpu_seconds} {
        set $name [log_value $log $name char_integrator]
    }
    if {$ota_gain <= 1} {
        error "char_integrator: amplifier gain $ota_gain"
    }
    set rin    [expr {0.5 * ($rin_p + $rin_n)}]
    set cfb    [expr {0.5 * ($cfb_p_f + $cfb_n_f)}]
    set cp     [expr {0.5 * ($cvg_p_f - $cfb_p_f + $cvg_n_f - $cfb_n_f)}]
    set offset [expr {$vgp_v - $vgn_v - ($outp_v - $outn_v) / $ota_gain}]
    set noise  [expr {$noise_vrms / sqrt(1e6 - 1e3)}]
    set cpu    $cpu_seconds
    foreach {name value} [list rin $rin cfb $cfb cp $cp] {
        if {$value <= 0} {
            error "char_integrator: $name is $value"
        }
    }

    # ---------------------------------------------------------------- DAC
    set log [deck char_dac $folder]
    set cpu [expr {$cpu + [log_value $log cpu_seconds char_dac]}]
    set units [dac_units [file join $folder dac_wave.txt] $vdd_v $period]

    # ---------------------------------------------------------------- tuning curve
    # The curve deck starts from the state in which the lock settled alone.
    variable root
    if {$settled eq {}} {
        set settled [prelock::settle $root [file join $folder prelock] \
            [measure::environment SIGNOFF_HEADER] [measure::environment SIGNOFF_NETLIST]]
    }
    set log [deck char_curve $folder [prelock::ic_lines [dict get $settled state] ""]]
    set cpu [expr {$cpu + [log_value $log cpu_seconds char_curve]}]
    set schedule [dict create]
    foreach name {pre_s dwell_s settle_s end_s} {
        dict set schedule $name [log_value $log curve_$name char_curve]
    }
    set curve [curve [file join $folder curve_wave.txt] $schedule $period]

    # ---------------------------------------------------------------- a and INL
    set levels {}
    foreach point [dict get $curve points] {
        lappend levels [list [lindex $point 0] [expr {[lindex $point 1] / 1e6}]]
    }
    set fit [curve::fit [fit_span $levels $period] $period]
    set iu  [unit_current $units]
    set kv  [dict get $fit kv_mhz_per_v]
    set a   [curve::coefficient $kv [expr {$iu * 1e6}] [expr {$cfb * 1e12}] $period]

    # ---------------------------------------------------------------- parameter file
    set params [dict create corner $corner vdd_v $vdd_v period_s $period rin_ohm $rin \
        rs_ohm $rs cfb_f $cfb cp_f $cp ota_gain $ota_gain ota_ugbw_hz $ota_ugbw_hz \
        ota_offset_v $offset]
    foreach {key name} {dac_p_a p_a dac_n_a n_a dac_rise_s rise_s dac_fall_s fall_s} {
        set i 0
        foreach unit $units {
            dict set params ${key}_$i [dict get $unit $name]
            incr i
        }
    }
    dict set params noise_v_rthz $noise
    set points [dict get $curve points]
    dict set params curve_points [llength $points]
    set i 0
    foreach point $points {
        dict set params [format curve_v_%02d $i] [lindex $point 0]
        dict set params [format curve_hz_%02d $i] [lindex $point 1]
        incr i
    }
    dict set params ceiling_hz [dict get $curve ceiling]
    dict set params replica_hz [dict get $curve replica]
    dict set params a $a
    write_params [file join $folder model.params] $params [list \
        "Block parameters at corner $corner, from tools/characterise.tcl on the schematic." \
        "The noise density is the white equivalent of a .noise estimate over 1 kHz to 1 MHz."]

    set rise 0.0
    set fall 0.0
    foreach unit $units {
        set rise [expr {$rise + [dict get $unit rise_s] / 4.0}]
        set fall [expr {$fall + [dict get $unit fall_s] / 4.0}]
    }
    set figures [dict create \
        a               $a \
        replica_mhz     [expr {[dict get $curve replica] / 1e6}] \
        ceiling_mhz     [expr {[dict get $curve ceiling] / 1e6}] \
        kv_mhz_per_v    $kv \
        inl_pct         [dict get $fit inl_pct] \
        fit_levels      [dict get $fit fit_levels] \
        iu_ua           [expr {$iu * 1e6}] \
        cfb_pf          [expr {$cfb * 1e12}] \
        cp_pf           [expr {$cp * 1e12}] \
        rin_kohm        [expr {$rin / 1e3}] \
        ota_gain_db     [expr {20.0 * log10($ota_gain)}] \
        ota_ugbw_mhz    [expr {$ota_ugbw_hz / 1e6}] \
        ota_offset_uv   [expr {$offset * 1e6}] \
        dac_rise_ns     [expr {$rise * 1e9}] \
        dac_fall_ns     [expr {$fall * 1e9}] \
        noise_uvrms     [expr {$noise_vrms * 1e6}] \
        noise_nv_rthz   [expr {$noise * 1e9}] \
        replica_drift_pct [expr {[dict get $curve drift] * 100.0}] \
        vlock_v         [dict get $curve vlock] \
        cpu_seconds     $cpu]
    return [dict create params $params figures $figures]
}

# ---------------------------------------------------------------- command bench
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    measure::timed_run characterise {
        set result [characterise::run [measure::environment SIGNOFF_DIR]]
        dict for {name value} [dict get $result figures] {
            if {$name ne "cpu_seconds"} {
                measure::report $name $value
            }
        }
    }
}

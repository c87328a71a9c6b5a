# ------------------------------------------------------------------------------
# curve_post.tcl        Kv, INL, deviation and a from the tuning curve
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval curve {
    variable least_levels 17
    variable least_fit    5
    variable code_low     0.9
    variable code_high    3.1
    variable codes        4
    variable dev_low      0.5
    variable dev_high     3.5
    variable ceiling_low  30.4
    variable ceiling_high 31.8
}

# ---------------------------------------------------------------- curve file
# A header line "vd_v f_mhz", then one level a line, vd increasing. The deck
# writes "stopped" for a level whose main ring stopped or latched.
proc curve::read_curve {path} {
    variable least_levels
    set lines [measure::read_lines $path]

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {vd_v f_mhz}} {
        error "$path: header '[lindex $lines 0]' is not 'vd_v f_mhz'"
    }

    set levels   {}
    set previous -Inf
    set number   1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $number: expected 'vd f', found '$line'"
        }
        set vd [measure::number [lindex $fields 0] "$path line $number"]
        set f [lindex $fields 1]
        if {$f ne "stopped"} {
            set f [measure::number $f "$path line $number"]
        }
        if {$vd <= $previous} {
            error "$path line $number: vd does not increase"
        }
        set previous $vd
        lappend levels [list $vd $f]
    }

    if {[llength $levels] < $least_levels} {
        error "$path: [llength $levels] levels, $least_levels needed"
    }
    return $levels
}

# ---------------------------------------------------------------- straight-line fit
# Least-squares line through the levels whose frequency lies between codes
# low and high (k = 8 f T). The worst residual is given in percent of the
# span of codes 0 to 4.
proc curve::line {levels period low high} {
    variable least_fit
    variable codes

    set f_low  [expr {$low   / (8.0 * $period) / 1e6}]
    set f_high [expr {$high  / (8.0 * $period) / 1e6}]
    set span   [expr {$codes / (8.0 * $period) / 1e6}]

    # The running ring must reach past both ends of the window, or the
    # levels that a stopped ring leaves out would narrow it unseen. Levels at
    # full steering read the same rate within their scatter, so only a fall
    # that touches the window is refused. A ring may stop only below its
    # lowest running level; a stop above one is a latch.
    set points  {}
    set below   0
    set above   0
    set running -Inf
    foreach level $levels {
        lassign $level vd f
        if {$f eq "stopped"} {
            if {$running > -Inf} {
                error "the main ring stops at vd = $vd V, above a running level"
            }
            continue
        }
        set touches [expr {($f >= $f_low && $f <= $f_high) || ($running >= $f_low && $running <= $f_high)}]
        if {$f > 0 && $f <= $running && $touches} {
            error "the frequency falls from $running to $f MHz at vd = $vd V"
        }
        if {$f > 0} {
            set running $f
        }
        if {$f > 0 && $f < $f_low} {
            set below 1
        }
        if {$f > $f_high} {
            set above 1
        }
        if {$f >= $f_low && $f <= $f_high} {
            lappend points $vd $f
        }
    }
    if {!$below} {
        error "no running level below code $low, the ring stops above [format %.4g $f_low] MHz"
    }
    if {!$above} {
        error "no level above code $high ([format %.4g $f_high] MHz)"
    }
    set count [expr {[llength $points] / 2}]
    if {$count < $least_fit} {
        error "$count levels between codes $low and $high, $least_fit needed"
    }

    set sum_x 0.0
    set sum_y 0.0
    foreach {x y} $points {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]

    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]

    set worst 0.0
    foreach {x y} $points {
        set residual [expr {abs($y - $mean_y - $slope * ($x - $mean_x))}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return [dict create slope $slope worst_pct [expr {100.0 * $worst / $span}] count $count]
}

# Kv and INL over codes 0.9 to 3.1, the window of the characterisation.
proc curve::fit {levels period} {
    variable code_low
    variable code_high
    set line [line $levels $period $code_low $code_high]
    return [dict create kv_mhz_per_v [dict get $line slope] inl_pct [dict get $line worst_pct] \
        fit_levels [dict get $line count]]
}

# Deviation over codes 0.5 to 3.5, the swing of a -3 dBFS tone.
proc curve::deviation {levels period} {
    variable dev_low
    variable dev_high
    set line [line $levels $period $dev_low $dev_high]
    return [dict create curve_dev_pct [dict get $line worst_pct] dev_levels [dict get $line count]]
}

# ---------------------------------------------------------------- loop coefficient
# a = 16 Kv Iu T^2 / Cfb
proc curve::coefficient {kv_mhz_per_v iu_ua cfb_pf period} {
    return [expr {16.0 * $kv_mhz_per_v * 1e6 * $iu_ua * 1e-6 * $period ** 2 / ($cfb_pf * 1e-12)}]
}

# The procedures above serve the characterisation too, which sources this
# file without running the post script.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

measure::run curve_post {
    set values [measure::read_values [measure::signoff_file curve_values.txt] \
        {iu_ua cfb_pf period_s freplica_mhz}]
    dict with values {}
    foreach name {iu_ua cfb_pf period_s} {
        if {[set $name] <= 0} {
            error "curve_values.txt: $name must be positive, found [set $name]"
        }
    }

    # The curve describes the locked loop only with the replica in its window.
    if {$freplica_mhz < $curve::ceiling_low || $freplica_mhz > $curve::ceiling_high} {
        error "replica at $freplica_mhz MHz, outside $curve::ceiling_low to $curve::ceiling_high MHz"
    }

    set levels [curve::read_curve [measure::signoff_file curve.txt]]
    set fit    [curve::fit $levels $period_s]
    set dev    [curve::deviation $levels $period_s]
    set a      [curve::coefficient [dict get $fit kv_mhz_per_v] $iu_ua $cfb_pf $period_s]

    measure::report kv_mhz_per_v  [dict get $fit kv_mhz_per_v]
    measure::report inl_pct       [dict get $fit inl_pct]
    measure::report fit_levels    [dict get $fit fit_levels]
    measure::report a             $a
    measure::report curve_dev_pct [dict get $dev curve_dev_pct]
    measure::report dev_levels    [dict get $dev dev_levels]
}

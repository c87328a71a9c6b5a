# ------------------------------------------------------------------------------
# ring_range_post.tcl        Lowest steady code of the ring from rest
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval ring_range {
    variable period      15.625e-9
    variable columns     {vd_v first_mhz second_mhz cycles gap vring_v r_gm ring_ua}
    variable least_cycles 3
    variable agreement    0.05
    variable longest_gap  1.5
    variable low_code     0.4
}

# ---------------------------------------------------------------- level files
# A header line naming the columns, then one level a line in any order of vd.
proc ring_range::read_levels {path} {
    variable columns
    set lines [measure::read_lines $path]

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "$path: header '[lindex $lines 0]' is not '$columns'"
    }

    set levels {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number: [llength $fields] fields, [llength $columns] expected"
        }
        set level [dict create]
        foreach name $columns field $fields {
            dict set level $name [measure::number $field "$path line $number"]
        }
        lappend levels $level
    }
    if {[llength $levels] == 0} {
        error "$path: no level"
    }
    return $levels
}

# ---------------------------------------------------------------- one level
# A level runs steadily when its window holds enough cycles, both halves of
# the window give the same rate and the last crossing is close to its end.
proc ring_range::steady {level} {
    variable least_cycles
    variable agreement
    variable longest_gap
    dict with level {}
    if {$first_mhz <= 0 || $second_mhz <= 0} {
        return 0
    }
    set mean [expr {0.5 * ($first_mhz + $second_mhz)}]
    expr {$cycles >= $least_cycles
          && abs($first_mhz - $second_mhz) <= $agreement * $mean
          && $gap <= $longest_gap}
}

proc ring_range::code {level} {
    variable period
    expr {8.0 * $period * 0.5 * ([dict get $level first_mhz] + [dict get $level second_mhz]) * 1e6}
}

# ---------------------------------------------------------------- range
# From full steering down, the range ends at the first level that does not
# run steadily. R gm at the low end is read at code 0.4 between the two
# levels around it, or at the lowest steady level when the range ends above.
proc ring_range::range {levels} {
    variable low_code
    set sorted [lsort -real -decreasing -index 1 [lmap level $levels {list $level [dict get $level vd_v]}]]
    set previous Inf
    foreach item $sorted {
        set vd [lindex $item 1]
        if {$vd == $previous} {
            error "two levels at vd = $vd V"
        }
        set previous $vd
    }

    set top [lindex $sorted 0 0]
    if {![steady $top]} {
        error "the ring does not run steadily at full steering (vd = [dict get $top vd_v] V)"
    }

    set running {}
    foreach item $sorted {
        set level [lindex $item 0]
        if {![steady $level]} {
            break
        }
        lappend running [list [code $level] [dict get $level r_gm]]
    }

    set lowest [lindex [lsort -real -index 0 $running] 0]
    lassign $lowest lowest_code lowest_rgm
    set rgm_low      $lowest_rgm
    set rgm_low_code $lowest_code
    foreach upper [lrange $running 0 end-1] lower [lrange $running 1 end] {
        lassign $upper code_a rgm_a
        lassign $lower code_b rgm_b
        if {$code_a >= $low_code && $code_b <= $low_code && $code_a > $code_b} {
            set share        [expr {($low_code - $code_b) / ($code_a - $code_b)}]
            set rgm_low      [expr {$rgm_b + $share * ($rgm_a - $rgm_b)}]
            set rgm_low_code $low_code
        }
    }

    dict create \
        lowest_code    $lowest_code \
        steady_levels  [llength $running] \
        code_top       [code $top] \
        rgm_top        [dict get $top r_gm] \
        vring_top_v    [dict get $top vring_v] \
        ring_top_ua    [dict get $top ring_ua] \
        rgm_low        $rgm_low \
        rgm_low_code   $rgm_low_code
}

# ---------------------------------------------------------------- replica at the whole tail
proc ring_range::tail {levels} {
    if {[llength $levels] != 1} {
        error "tail.txt: [llength $levels] lines, one expected"
    }
    set level [lindex $levels 0]
    dict create \
        replica_tail_steady [steady $level] \
        replica_tail_mhz    [expr {0.5 * ([dict get $level first_mhz] + [dict get $level second_mhz])}] \
        replica_tail_ua     [dict get $level ring_ua] \
        replica_tail_vring_v [dict get $level vring_v]
}

measure::run ring_range_post {
    set range [ring_range::range [ring_range::read_levels [measure::signoff_file levels.txt]]]
    set tail  [ring_range::tail  [ring_range::read_levels [measure::signoff_file tail.txt]]]
    dict for {name value} [dict merge $range $tail] {
        measure::report $name $value
    }
}

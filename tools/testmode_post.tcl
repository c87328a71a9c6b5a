# ------------------------------------------------------------------------------
# testmode_post.tcl        Test-mode counts and Kv from the serial readout
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set count_bits 11

measure::run testmode_post {
    set vdd [measure::number [measure::environment SIGNOFF_VDD] SIGNOFF_VDD]
    set levels [measure::read_values [measure::signoff_file testmode_levels.txt] \
        {va vb fclk fa_direct fb_direct}]
    if {[dict get $levels fclk] <= 0} {
        error "testmode_levels.txt: fclk must be positive, found [dict get $levels fclk]"
    }

    # ---------------------------------------------------------------- readout
    set wave [measure::read_wave [measure::signoff_file testmode.txt]]
    measure::require_width $wave 4
    set bits [measure::serial_bits $wave 1 2 3 [expr {0.5 * $vdd}] \
        [expr {1.0 / [dict get $levels fclk]}] [expr {2 * $count_bits}]]
    set count_a [measure::unsigned [lrange $bits 0 [expr {$count_bits - 1}]]]
    set count_b [measure::unsigned [lrange $bits $count_bits end]]

    # ---------------------------------------------------------------- Kv
    set kv [measure::kv_figures $count_a $count_b $levels]

    measure::report count_a        $count_a
    measure::report count_b        $count_b
    measure::report kv_count       [dict get $kv kv_count]
    measure::report kv_direct      [dict get $kv kv_direct]
    measure::report kvco_error_pct [dict get $kv error_pct]
}

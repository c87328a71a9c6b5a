# ------------------------------------------------------------------------------
# dc_post.tcl        Transfer error from the dc bench's codes
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

measure::run dc_post {
    set settings [measure::code_settings dc.txt {vin t0 vref rin rs rref windows window_step}]
    dict with settings {}

    # ---------------------------------------------------------------- codes
    set wave [measure::read_wave [measure::signoff_file codes.txt]]
    measure::require_width $wave 5
    # A reading may open at any clock once the input has settled, so the
    # windows that open window_step clocks apart are each held to the same
    # limit as the first, which is the dc row's own window.
    set all   [measure::window_errors $wave $t0 $period $vdd $vin $vref $rin $rs $rref $windows $window_step]
    set first [lindex [dict get $all errors] 0]

    # ---------------------------------------------------------------- first window
    measure::report code_mean       [lindex [dict get $all means] 0]
    measure::report error_signed_mv $first
    measure::report error_mv        [expr {abs($first)}]

    # ---------------------------------------------------------------- every window
    measure::report windows                [llength [dict get $all errors]]
    measure::report window_low_mv          [tcl::mathfunc::min {*}[dict get $all errors]]
    measure::report window_high_mv         [tcl::mathfunc::max {*}[dict get $all errors]]
    measure::report worst_window_signed_mv [dict get $all worst_signed_mv]
    measure::report worst_window_mv        [dict get $all worst_mv]
}

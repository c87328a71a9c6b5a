# ------------------------------------------------------------------------------
# dc_post.tcl        Transfer error from the dc bench's codes
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

measure::run dc_post {
    set settings [measure::code_settings dc.txt {vin t0 vref rin rs rref}]
    dict with settings {}

    # ---------------------------------------------------------------- codes
    set wave [measure::read_wave [measure::signoff_file codes.txt]]
    measure::require_width $wave 5
    set window [measure::window_error $wave $t0 $period $vdd $vin $vref $rin $rs $rref]

    # ---------------------------------------------------------------- error
    measure::report code_mean       [dict get $window code_mean]
    measure::report error_signed_mv [dict get $window error_mv]
    measure::report error_mv        [expr {abs([dict get $window error_mv])}]
}

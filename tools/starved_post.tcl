# ------------------------------------------------------------------------------
# starved_post.tcl   Code of the stopped ring against -0.5 V
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set skip_clocks   16
set window_clocks 64

measure::run starved_post {
    set settings [measure::code_settings starved.txt {t0 vd vref rin rs rref}]
    dict with settings {}

    # ---------------------------------------------------------------- codes
    set wave [measure::read_wave [measure::signoff_file codes.txt]]
    measure::require_width $wave 5
    set code [measure::window_mean $wave $t0 $period $vdd $skip_clocks $window_clocks]

    # ---------------------------------------------------------------- margin
    # The loop leaves a rail only if the stopped ring reads below the code
    # that the lowest input needs.
    set k_ideal [dict get [measure::input_error $code $vd $vref $rin $rs $rref] k_ideal]

    measure::report code        $code
    measure::report margin_code [expr {$k_ideal - $code}]
}

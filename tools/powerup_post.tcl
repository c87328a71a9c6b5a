# ------------------------------------------------------------------------------
# powerup_post.tcl        Transfer error at both steps after power-up
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

measure::run powerup_post {
    set settings [measure::code_settings powerup.txt \
        {vref rin rs rref first_vin first_t0 second_vin second_t0}]
    dict with settings {}

    # The first window must end before the input steps, or its mean would
    # take in codes of the second input.
    if {$second_t0 < $first_t0 + 160 * $period * (1.0 - 1.0e-9)} {
        error "powerup.txt: second_t0 $second_t0 comes before the first window ends"
    }

    # ---------------------------------------------------------------- both steps
    set wave [measure::read_wave [measure::signoff_file codes.txt]]
    measure::require_width $wave 5
    foreach step {first second} {
        set window [measure::window_error $wave [set ${step}_t0] $period $vdd \
            [set ${step}_vin] $vref $rin $rs $rref]
        measure::report code_mean [dict get $window code_mean]
        measure::report error_mv  [expr {abs([dict get $window error_mv])}]
    }
}

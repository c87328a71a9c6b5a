# ------------------------------------------------------------------------------
# starved_post.tcl   Code of the stopped ring against -0.5 V
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set skip_clocks   16
set window_clocks 64

measure::run starved_post {
    set settings [measure::read_values [measure::signoff_file starved.txt] \
        {vdd t0 period vd vref rin rs rref}]
    dict with settings {}
    foreach name {vdd period} {
        if {[set $name] <= 0} {
            error "starved.txt: $name must be positive, found [set $name]"
        }
    }

    # ---------------------------------------------------------------- codes
    set wave [measure::read_wave [measure::signoff_file codes.txt]]
    measure::require_width $wave 5
    set clocks [measure::clocks_in_record $wave $t0 $period]
    set needed [expr {$skip_clocks + $window_clocks}]
    if {$clocks < $needed} {
        error "codes.txt: $clocks clocks recorded, $needed needed"
    }
    set codes [measure::codes $wave $t0 $period $vdd $skip_clocks $window_clocks]

    # ---------------------------------------------------------------- margin
    # The loop leaves a rail only if the stopped ring reads below the code
    # that the lowest input needs.
    set code    [measure::triangular_mean $codes]
    set k_ideal [dict get [measure::input_error $code $vd $vref $rin $rs $rref] k_ideal]

    measure::report code        $code
    measure::report margin_code [expr {$k_ideal - $code}]
}

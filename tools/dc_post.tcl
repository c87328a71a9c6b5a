# ------------------------------------------------------------------------------
# dc_post.tcl        Transfer error from the dc bench's codes
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set skip_clocks   32
set window_clocks 128
set least_clocks  160

measure::run dc_post {
    set settings [measure::read_values [measure::signoff_file dc.txt] \
        {vin vdd t0 period vref rin rs rref}]
    dict with settings {}
    foreach name {vdd period} {
        if {[set $name] <= 0} {
            error "dc.txt: $name must be positive, found [set $name]"
        }
    }

    # ---------------------------------------------------------------- codes
    set wave [measure::read_wave [measure::signoff_file codes.txt]]
    measure::require_width $wave 5
    set clocks [measure::clocks_in_record $wave $t0 $period]
    if {$clocks < $least_clocks} {
        error "codes.txt: $clocks clocks recorded, $least_clocks needed"
    }
    set codes [measure::codes $wave $t0 $period $vdd $skip_clocks $window_clocks]

    # ---------------------------------------------------------------- error
    set k_mean [measure::triangular_mean $codes]
    set error  [measure::input_error $k_mean $vin $vref $rin $rs $rref]

    measure::report code_mean       $k_mean
    measure::report error_signed_mv [dict get $error error_mv]
    measure::report error_mv        [expr {abs([dict get $error error_mv])}]
}

# ------------------------------------------------------------------------------
# model_bench.tcl        Characterisation at the corner, then the model's SNDR
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]
source [file join $root tools characterise.tcl]
source [file join $root tools model.tcl]

measure::timed_run model_bench {
    set dir [measure::environment SIGNOFF_DIR]

    # ---------------------------------------------------------------- blocks
    set figures [dict get [characterise::run [file join $dir char]] figures]
    foreach name {replica_mhz ceiling_mhz kv_mhz_per_v inl_pct iu_ua cfb_pf ota_gain_db ota_ugbw_mhz} {
        measure::report $name [dict get $figures $name]
    }

    # ---------------------------------------------------------------- loop
    # The model prints a from the same parameter file, so the row reads the
    # loop's own figure.
    set result [model::tone_sndr [file join $dir char model.params] [file join $dir model] 101k -3]
    measure::report a       [dict get $result a]
    measure::report tone_hz [dict get $result tone_hz]
    measure::report sndr_db [dict get $result sndr_db]
}

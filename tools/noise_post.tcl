# ------------------------------------------------------------------------------
# noise_post.tcl        Noise contribution of each block
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

# ---------------------------------------------------------------- blocks
# First match wins, so the amplifier is taken out of the integrator before
# the input resistors. The bench's own parts (source and bias resistors, the
# DC path around the integrator) fall through to bench.
set patterns {
    xint.xota.*    ota
    xint.*         input_resistors
    xdac.xunit0.*  dac_unit0
    xdac.xunit1.*  dac_unit1
    xdac.xunit2.*  dac_unit2
    xdac.xunit3.*  dac_unit3
    xdac.*         dac_other
    xbias.*        bias
    *              bench
}

proc uvrms {power} {
    return [expr {1e6 * sqrt($power)}]
}

measure::run noise_post {
    set noise  [measure::read_noise [measure::signoff_file noise_devices.txt]]
    set blocks [measure::noise_blocks $noise $patterns]

    # ---------------------------------------------------------------- DAC together
    set dac_power   0.0
    set dac_flicker 0.0
    foreach block {dac_unit0 dac_unit1 dac_unit2 dac_unit3 dac_other} {
        lassign [dict get $blocks $block] power flicker
        set dac_power   [expr {$dac_power + $power}]
        set dac_flicker [expr {$dac_flicker + $flicker}]
    }

    # ---------------------------------------------------------------- figures
    # Every figure is part of the .noise estimate at the operating point,
    # input referred, over the deck's band.
    dict for {block parts} $blocks {
        lassign $parts power flicker
        measure::report noise_${block}_uvrms [uvrms $power]
    }
    measure::report noise_dac_uvrms         [uvrms $dac_power]
    measure::report noise_dac_flicker_uvrms [uvrms $dac_flicker]
    measure::report noise_dac_thermal_uvrms [uvrms [expr {max(0.0, $dac_power - $dac_flicker)}]]
    measure::report noise_sum_uvrms         [expr {1e6 * [dict get $noise total]}]
}

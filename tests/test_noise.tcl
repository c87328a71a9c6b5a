# ------------------------------------------------------------------------------
# test_noise.tcl        Noise contributions of noise_post
# ------------------------------------------------------------------------------

proc noise_case {name source} {
    set folder [case_folder noise_$name]
    if {$source ne ""} {
        file copy [file join $::cases $source] [file join $folder noise_devices.txt]
    }
    return $folder
}

# ---------------------------------------------------------------- known answer
# Sources of 1 (bias), 12, 5, 2, 1 (DAC units 0 to 3), 3 (ota), 4 (input
# resistor) and 6 uV (bench resistor); flicker 5 and 3 uV in units 0 and 1.
set known [run_post noise_post.tcl [noise_case known noise_known.txt]]

check_near noise_ota        {figure $known noise_ota_uvrms}             3.0  1e-6
check_near noise_resistors  {figure $known noise_input_resistors_uvrms} 4.0  1e-6
check_near noise_unit0      {figure $known noise_dac_unit0_uvrms}       12.0 1e-6
check_near noise_unit1      {figure $known noise_dac_unit1_uvrms}       5.0  1e-6
check_near noise_unit2      {figure $known noise_dac_unit2_uvrms}       2.0  1e-6
check_near noise_unit3      {figure $known noise_dac_unit3_uvrms}       1.0  1e-6
check_near noise_bias       {figure $known noise_bias_uvrms}            1.0  1e-6
check_near noise_bench      {figure $known noise_bench_uvrms}           6.0  1e-6
check_near noise_dac        {figure $known noise_dac_uvrms}             [expr {sqrt(174.0)}] 1e-6
check_near noise_dac_flick  {figure $known noise_dac_flicker_uvrms}     [expr {sqrt(34.0)}]  1e-6
check_near noise_dac_therm  {figure $known noise_dac_thermal_uvrms}     [expr {sqrt(140.0)}] 1e-6
check_near noise_sum        {figure $known noise_sum_uvrms}             [expr {sqrt(236.0)}] 1e-5

# ---------------------------------------------------------------- grouping
# The first pattern that matches takes a source, in both orders.
set noise [measure::read_noise [file join $cases noise_known.txt]]
check_near noise_first_match {
    lindex [dict get [measure::noise_blocks $noise {xint.xota.* amp xint.* rin * rest}] amp] 0
} 9e-12 1e-18
check_near noise_other_order {
    lindex [dict get [measure::noise_blocks $noise {xint.* rin xint.xota.* amp * rest}] rin] 0
} 25e-12 1e-18
check_error noise_no_block {measure::noise_blocks $noise {xdac.* dac}} "*belongs to no block"

# ---------------------------------------------------------------- bad input
check_refusal noise_missing    {run_post noise_post.tcl [noise_case missing ""]}                     "*noise_devices.txt: file is missing"
check_refusal noise_empty      {run_post noise_post.tcl [noise_case empty empty.txt]}                "*file is empty"
check_refusal noise_truncated  {run_post noise_post.tcl [noise_case truncated truncated.txt]}        "*truncated*"
check_refusal noise_garbled    {run_post noise_post.tcl [noise_case garbled noise_garbled.txt]}      "*'5.00000000O0e-06' is not a number"
check_refusal noise_unbalanced {run_post noise_post.tcl [noise_case unbalanced noise_unbalanced.txt]} "*sources add up to*"
check_refusal noise_no_summary {run_post noise_post.tcl [noise_case total_only noise_total_only.txt]} "*no noise source*"
check_refusal noise_wave       {run_post noise_post.tcl [noise_case wave multiscale.txt]}            "*expected 'name = value'*"

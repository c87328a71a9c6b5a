# ------------------------------------------------------------------------------
# test_model.tcl        Loop model runs, SNDR and mean code
# ------------------------------------------------------------------------------

source [file join $root tools model.tcl]

set nominal [file join $cases model_nominal.params]

# ---------------------------------------------------------------- tone frequency
check_equal model_bin_101k   {model::coherent_bin 101k}    13
check_equal model_bin_303k   {model::coherent_bin 303e3}   39
check_equal model_bin_even   {model::coherent_bin 1.5M}    193
check_near  model_bin_hz     {model::bin_frequency 13}     101562.5 1e-6
check_near  model_value_k    {model::frequency_value 101k} 101000.0 1e-9
check_near  model_value_m    {model::frequency_value 1.5M} 1.5e6    1e-6
check_error model_value_bad  {model::frequency_value 10x}  "*not a number"
check_error model_value_zero {model::frequency_value 0k}   "*must be positive"
check_error model_bin_high   {model::coherent_bin 40M}     "*above half the clock"
check_near  model_amplitude  {model::amplitude -3}         0.35397289 1e-8

# ---------------------------------------------------------------- SNDR
# A coherent tone of amplitude A in a Hann window puts A^2 N^2 / 16 in its
# bin and a quarter of that in each neighbour. The record is 1024 settling
# codes of 4, then a mean of 2, a tone of 1 on bin 13, a spur of 0.01 on
# bin 41 (40 dB down) and a spur of 0.1 on bin 200, outside the band.
proc synthetic_record {tone spur} {
    set pi 3.14159265358979
    set codes [lrepeat 1024 4]
    for {set n 0} {$n < 8192} {incr n} {
        lappend codes [expr {2.0 + sin(2.0 * $pi * $tone * $n / 8192 + 0.3)
            + 0.01 * sin(2.0 * $pi * $spur * $n / 8192) + 0.1 * sin(2.0 * $pi * 200 * $n / 8192)}]
    }
    return $codes
}
set record [synthetic_record 13 41]

check_near model_sndr_known {model::sndr $record 13} 40.0 0.01

# Asked on bin 15 the signal bins hold only bin 14's quarter, and bins 12
# and 13 become noise: 10 log10(1 / (1 + 4 + 0.0006)) dB.
check_near model_sndr_wrong_bin {model::sndr $record 15} -6.9902 0.01

# The spur inside the band's last bins counts, the one past it does not.
check_near model_sndr_band_edge {model::sndr [synthetic_record 13 126] 13} 40.0 0.01

check_error model_sndr_short {model::sndr [lrange $record 0 end-1] 13}  "SNDR needs 9216 codes, found 9215"
check_error model_sndr_bin   {model::sndr $record 128}                  "*must lie from 1 to 127"
check_error model_spectrum   {model::spectrum [lrange $record 0 8190]}  "spectrum needs 8192 codes, found 8191"

# ---------------------------------------------------------------- mean code
# Window weights run 1, 2 .. 64, 64 .. 1 and sum to 4160. Codes before and
# after the window are 4 and 0, so a shifted window shows.
proc window_codes {window} {
    return [concat [lrepeat 32 4] $window [lrepeat 8 0]]
}
set low_first  [concat [lrepeat 40 1] [lrepeat 88 3]]
set high_first [concat [lrepeat 88 3] [lrepeat 40 1]]
set first_one  [lreplace [lrepeat 128 2] 0 0 3]
set middle_one [lreplace [lrepeat 128 2] 63 63 3]

check_near  model_mean_low_first  {model::mean_code [window_codes $low_first]}  [expr {(820 + 3 * 3340) / 4160.0}] 1e-12
check_near  model_mean_high_first {model::mean_code [window_codes $high_first]} [expr {(820 + 3 * 3340) / 4160.0}] 1e-12
check_near  model_mean_first      {model::mean_code [window_codes $first_one]}  [expr {2 + 1 / 4160.0}]          1e-12
check_near  model_mean_middle     {model::mean_code [window_codes $middle_one]} [expr {2 + 64 / 4160.0}]         1e-12
check_error model_mean_short      {model::mean_code [lrepeat 159 2]}            "mean code needs 160 codes, found 159"

# Scale 2 Vref (Rin + Rs) / Rref = 0.31640625 V a code, so 0.01 codes apart
# is 3.1640625 mV whichever side is the model.
check_near model_agreement     {model::agreement_mv 2.79 2.78 0.25 0.5 8000 100 25600} 3.1640625 1e-9
check_near model_agreement_rev {model::agreement_mv 2.78 2.79 0.25 0.5 8000 100 25600} 3.1640625 1e-9

# ---------------------------------------------------------------- codes file
check_error model_codes_garbled   {model::read_codes [file join $cases model_codes_garbled.txt] 5}   "*line 4: '5' is not a code from 0 to 4"
check_error model_codes_short     {model::read_codes [file join $cases model_codes_short.txt] 5}     "*3 codes, 5 expected"
check_error model_codes_truncated {model::read_codes [file join $cases model_codes_truncated.txt] 3} "*truncated*"
check_error model_codes_empty     {model::read_codes [file join $cases empty.txt] 3}                 "*file is empty"

# ---------------------------------------------------------------- parameter file
foreach {label pattern} {
    missing     "*key cfb_f is missing"
    repeated    "*line 11: key rin_ohm is repeated"
    garbled     "*key ota_gain: '1e4x' is not a number"
    short_curve "*key curve_points is 16, a whole number from 17*"
    descending  "*key curve_v_06 does not ascend"
    unknown     "*key dac_gain_a_0 is unknown"
} {
    check_error model_params_$label \
        [list model::run [file join $cases model_$label.params] [case_folder model_$label] 4 {dc 0}] \
        "model run failed: *$pattern*"
}
check_error model_params_absent {model::run [file join $cases absent.params] $scratch 4 {dc 0}} "*absent.params: parameter file is missing"
check_error model_input_garbled {model::run $nominal $scratch 4 {ramp 0.1}} "*neither {dc LEVEL} nor*"

set model_root $model::root
set model::root [case_folder model_no_sources]
check_error model_compile {model::run $nominal $scratch 4 {dc 0}} "model compile failed: *"
set model::root $model_root

check_refusal model_sndr_usage {run_post model_sndr.tcl $scratch} "model_sndr: usage: *"

# ---------------------------------------------------------------- nominal runs
# Ideal transfer with Iu = 0.5 V / 25.6 kohm and Rin + Rs = 8.1 kohm.
set model_step [expr {0.25 / (2.0 * 0.5 / 25600 * 8100)}]
set model_positive [case_folder model_positive]
set model_negative [case_folder model_negative]

set k_positive [model::dc_mean $nominal $model_positive  0.25]
set k_negative [model::dc_mean $nominal $model_negative -0.25]

check_near  model_dc_positive {set k_positive} [expr {2 + $model_step}] 0.02
check_near  model_dc_negative {set k_negative} [expr {2 - $model_step}] 0.02
check_equal model_dc_sign     {expr {$k_positive > 2.5 && $k_negative < 1.5}} 1
check_near model_printed_a   {model::printed $model_positive a} 1.08507 1e-5

write_file [file join $scratch model_twice model.log] "a = 1\na = 2\n"
check_error model_printed_twice {model::printed [file join $scratch model_twice] a} "*a printed 2 times, once expected"

# The ideal loop at a = 1.085 gives about 70 dB, and the specification asks 66.
if {[catch {model::tone_sndr $nominal [case_folder model_tone] 101k -3} tone]} {
    fail model_sndr_nominal "error: $tone"
} else {
    puts [format "model sndr_db = %.2f (nominal parameters, -3 dBFS, bin %d)" \
        [dict get $tone sndr_db] [dict get $tone bin]]
    check_near model_sndr_nominal {dict get $tone sndr_db} 71.0 5.0
}

# ------------------------------------------------------------------------------
# test_dc.tcl        Code decoding and triangular mean of dc_post
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- fixtures
set dc_period 15.625e-9
set dc_t0     [expr {3 * $dc_period}]

# Window codes are 2 unless listed; clocks before the window read 0 and
# clocks after it read 4, so a shifted or wider window shows in the mean.
proc dc_codes {changes {clocks 200}} {
    set codes {}
    for {set i 0} {$i < $clocks} {incr i} {
        if {$i < 32} {
            lappend codes 0
        } elseif {$i >= 160} {
            lappend codes 4
        } else {
            lappend codes 2
        }
    }
    foreach {index code} $changes {
        lset codes [expr {32 + $index}] $code
    }
    return $codes
}

# Bits are rotated from clock to clock so that every latch column carries
# ones. Each clock holds its level from 5 % to 95 % of the period.
proc dc_case {name codes vin {extra {}} {low 0.0} {high 1.8}} {
    set folder [case_folder dc_$name]
    set vdd    1.8
    write_codes [file join $folder codes.txt] {time v(d0) v(d1) v(d2) v(d3)} $::dc_t0 $::dc_period \
        $codes $low $high
    write_values [file join $folder dc.txt] [dict merge [dict create \
        vin $vin vdd $vdd t0 $::dc_t0 period $::dc_period \
        vref 0.5 rin 100e3 rs 5e3 rref 320e3 windows 1 window_step 8] $extra]
    return $folder
}

proc alternating {even odd} {
    set changes {}
    for {set i 0} {$i < 128} {incr i} {
        lappend changes $i [expr {$i % 2 ? $odd : $even}]
    }
    return $changes
}

# ---------------------------------------------------------------- weights
# Window weights run 1, 2 .. 64, 64 .. 1 and sum to 4160.
check_near dc_weight_first  {figure [run_post dc_post.tcl [dc_case first  [dc_codes {0 4}]   0]] code_mean} [expr {2 + 2.0 / 4160}]  1e-6
check_near dc_weight_middle {figure [run_post dc_post.tcl [dc_case middle [dc_codes {64 4}]  0]] code_mean} [expr {2 + 128.0 / 4160}] 1e-6
check_near dc_weight_last   {figure [run_post dc_post.tcl [dc_case last   [dc_codes {127 4}] 0]] code_mean} [expr {2 + 2.0 / 4160}]  1e-6
check_near dc_skip_before   {figure [run_post dc_post.tcl [dc_case before [dc_codes {-1 4}]  0]] code_mean} 2.0 1e-9
check_near dc_skip_after    {figure [run_post dc_post.tcl [dc_case after  [dc_codes {128 0}] 0]] code_mean} 2.0 1e-9

# ---------------------------------------------------------------- error at both signs
# Scale 2 Vref (Rin + Rs) / Rref is 0.328125 V a code, so a mean of 2.5 at
# +0.15 V reads 14.0625 mV high and a mean of 1.5 at -0.15 V as much low.
set positive [run_post dc_post.tcl [dc_case positive [dc_codes [alternating 3 2]] 0.15]]
set negative [run_post dc_post.tcl [dc_case negative [dc_codes [alternating 1 2]] -0.15]]

check_near dc_positive_mean   {figure $positive code_mean}        2.5      1e-9
check_near dc_positive_signed {figure $positive error_signed_mv}  14.0625  1e-4
check_near dc_positive_error  {figure $positive error_mv}         14.0625  1e-4
check_near dc_negative_mean   {figure $negative code_mean}        1.5      1e-9
check_near dc_negative_signed {figure $negative error_signed_mv} -14.0625  1e-4
check_near dc_negative_error  {figure $negative error_mv}         14.0625  1e-4

set exact [run_post dc_post.tcl [dc_case exact [dc_codes [alternating 3 2]] 0.1640625]]
check_near dc_exact_error {figure $exact error_mv} 0.0 1e-6

# ---------------------------------------------------------------- bit threshold
# Latch levels of 0.8 V and 1.0 V sit 0.1 V either side of vdd/2.
set marginal [run_post dc_post.tcl [dc_case marginal [dc_codes [alternating 3 2]] 0.15 {} 0.8 1.0]]
check_near dc_marginal_levels {figure $marginal code_mean} 2.5 1e-9

# ---------------------------------------------------------------- record length
set ended_short [dc_case short [lrange [dc_codes {}] 0 158] 0]
set ended_full  [dc_case full  [lrange [dc_codes {}] 0 159] 0]
check_refusal dc_short_record {run_post dc_post.tcl $ended_short} "dc_post: codes.txt: 159 clocks recorded, 160 needed"
check_near  dc_full_record  {figure [run_post dc_post.tcl $ended_full] code_mean} 2.0 1e-9

# ---------------------------------------------------------------- every window
# Two windows 64 clocks apart: clocks 32..159 and 96..223. Half a window of
# code 3 after the first reads 2.5 in the second, 164.0625 mV high at 0 V;
# half a window of code 1 before the second reads 1.5 in the first, as much
# low. The worst is taken in either order, with its sign.
proc window_codes {low high} {
    set codes {}
    for {set i 0} {$i < 240} {incr i} {
        if {$i < 32} {
            lappend codes 0
        } elseif {$i < 96} {
            lappend codes $low
        } elseif {$i < 160} {
            lappend codes 2
        } elseif {$i < 224} {
            lappend codes $high
        } else {
            lappend codes 4
        }
    }
    return $codes
}
set later   [run_post dc_post.tcl [dc_case later   [window_codes 2 3] 0 {windows 2 window_step 64}]]
set earlier [run_post dc_post.tcl [dc_case earlier [window_codes 1 2] 0 {windows 2 window_step 64}]]

check_near  dc_later_first    {figure $later error_mv}                0.0       1e-6
check_near  dc_later_worst    {figure $later worst_window_mv}         164.0625  1e-4
check_near  dc_later_signed   {figure $later worst_window_signed_mv}  164.0625  1e-4
check_near  dc_later_low      {figure $later window_low_mv}           0.0       1e-6
check_near  dc_later_high     {figure $later window_high_mv}          164.0625  1e-4
check_equal dc_later_count    {figure $later windows}                 2
check_near  dc_earlier_first  {figure $earlier error_mv}              164.0625  1e-4
check_near  dc_earlier_worst  {figure $earlier worst_window_mv}       164.0625  1e-4
check_near  dc_earlier_signed {figure $earlier worst_window_signed_mv} -164.0625 1e-4
check_near  dc_earlier_high   {figure $earlier window_high_mv}        0.0       1e-6

set one_window [run_post dc_post.tcl [dc_case one_window [window_codes 2 3] 0]]
check_near dc_one_window_worst {figure $one_window worst_window_mv} 0.0 1e-6

set windows_short [dc_case windows_short [lrange [window_codes 2 3] 0 222] 0 {windows 2 window_step 64}]
check_refusal dc_windows_short {run_post dc_post.tcl $windows_short} "dc_post: codes.txt: 223 clocks recorded, 224 needed"
foreach {label value pattern} {
    zero    {windows 0 window_step 8}   "dc_post: windows and window_step must be whole*"
    partial {windows 2 window_step 2.5} "dc_post: windows and window_step must be whole*"
    garbled {windows two window_step 8} "dc_post: *windows*"
} {
    set folder [dc_case windows_$label [window_codes 2 3] 0 $value]
    check_refusal dc_windows_$label [list run_post dc_post.tcl $folder] $pattern
}
set no_windows [dc_case no_windows [window_codes 2 3] 0]
write_values [file join $no_windows dc.txt] [dict create vin 0 vdd 1.8 t0 $dc_t0 period $dc_period \
    vref 0.5 rin 100e3 rs 5e3 rref 320e3 window_step 8]
check_refusal dc_no_windows {run_post dc_post.tcl $no_windows} "dc_post: *dc.txt: no value for windows"

# ---------------------------------------------------------------- broken inputs
set broken [dc_case broken [dc_codes {}] 0]

check_broken_codes dc dc_post.tcl $broken

file copy -force [file join $cases values_missing.txt] [file join $broken dc.txt]
check_refusal dc_no_rref {run_post dc_post.tcl $broken} "dc_post: *dc.txt: no value for rref"

set three_bits [dc_case three_bits [dc_codes {}] 0]
write_wave [file join $three_bits codes.txt] {time v(d0) v(d1) v(d2)} {{0 0 0 0} {1e-6 0 0 0}}
check_refusal dc_three_bits {run_post dc_post.tcl $three_bits} "dc_post: *4 columns*5 expected"

unset -nocomplain ::env(SIGNOFF_DIR)
check_refusal dc_no_folder {run_post dc_post.tcl ""} "dc_post: environment variable SIGNOFF_DIR is not set"

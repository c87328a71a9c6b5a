# ------------------------------------------------------------------------------
# test_powerup.tcl        Both transfer windows of powerup_post
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- fixtures
set powerup_period 15.625e-9
set powerup_first  [expr {3 * $powerup_period}]
set powerup_second [expr {$powerup_first + 160 * $powerup_period}]

# Clocks run from the first window's t0. Both skipped stretches read 4 and
# clocks after the second window read 0, so a shifted or wider window shows
# in its mean.
proc powerup_codes {first second {clocks 320}} {
    set codes {}
    for {set i 0} {$i < $clocks} {incr i} {
        if {$i < 32} {
            lappend codes 4
        } elseif {$i < 160} {
            lappend codes [lindex $first [expr {$i - 32}]]
        } elseif {$i < 192} {
            lappend codes 4
        } elseif {$i < 320} {
            lappend codes [lindex $second [expr {$i - 192}]]
        } else {
            lappend codes 0
        }
    }
    return $codes
}

proc powerup_pattern {even odd} {
    set codes {}
    for {set i 0} {$i < 128} {incr i} {
        lappend codes [expr {$i % 2 ? $odd : $even}]
    }
    return $codes
}

# Bits rotate from clock to clock as in the dc fixture.
proc powerup_case {name codes {extra {}}} {
    set folder [case_folder powerup_$name]
    write_codes [file join $folder codes.txt] {time v(d0) v(d1) v(d2) v(d3)} $::powerup_first \
        $::powerup_period $codes
    write_values [file join $folder powerup.txt] [dict merge [dict create \
        vdd 1.8 period $::powerup_period vref 0.5 rin 100e3 rs 5e3 rref 320e3 \
        first_vin -0.15 first_t0 $::powerup_first \
        second_vin 0.25 second_t0 $::powerup_second] $extra]
    return $folder
}

proc powerup_listing {folder} {
    set result [run_post powerup_post.tcl $folder]
    if {[dict get $result status] != 0} {
        error "exit [dict get $result status]: [dict get $result stderr]"
    }
    return [lmap value [dict get $result listing] {
        expr {[string is double -strict $value] ? [format %.6g $value] : $value}
    }]
}

# ---------------------------------------------------------------- both steps in order
# Scale 2 Vref (Rin + Rs) / Rref is 0.328125 V a code. A mean of 1.5 at
# -0.15 V reads 14.0625 mV low, and a mean of 3 at +0.25 V 78.125 mV high.
set rising [powerup_case rising [powerup_codes [powerup_pattern 1 2] [powerup_pattern 3 3]]]
check_equal powerup_rising {powerup_listing $rising} {code_mean 1.5 error_mv 14.0625 code_mean 3 error_mv 78.125}

# A mean of 1.5 at -0.25 V reads 85.9375 mV high, so the first error is now the larger.
set falling [powerup_case falling [powerup_codes [powerup_pattern 1 2] [powerup_pattern 3 3]] {first_vin -0.25}]
check_equal powerup_falling {powerup_listing $falling} {code_mean 1.5 error_mv 85.9375 code_mean 3 error_mv 78.125}

set exact [powerup_case exact [powerup_codes [powerup_pattern 1 2] [powerup_pattern 2 3]] \
    {first_vin -0.1640625 second_vin 0.1640625}]
check_equal powerup_exact {powerup_listing $exact} {code_mean 1.5 error_mv 0 code_mean 2.5 error_mv 0}

# ---------------------------------------------------------------- record length
set ended_short [powerup_case short [powerup_codes [powerup_pattern 2 2] [powerup_pattern 2 2] 319]]
check_refusal powerup_short_record {run_post powerup_post.tcl $ended_short} \
    "powerup_post: codes.txt: 159 clocks recorded, 160 needed"

set overlapping [powerup_case overlapping [powerup_codes [powerup_pattern 2 2] [powerup_pattern 2 2]] \
    [list second_t0 [expr {$powerup_first + 159 * $powerup_period}]]]
check_refusal powerup_overlap {run_post powerup_post.tcl $overlapping} \
    "powerup_post: powerup.txt: second_t0 * comes before the first window ends"

# ---------------------------------------------------------------- broken inputs
set broken [powerup_case broken [powerup_codes [powerup_pattern 2 2] [powerup_pattern 2 2]]]
set values [file join $broken powerup.txt]
file copy -force $values [file join $broken kept.txt]

file copy -force [file join $cases powerup_no_second.txt] $values
check_refusal powerup_missing_step {run_post powerup_post.tcl $broken} \
    "powerup_post: *powerup.txt: no value for second_vin"

file copy -force [file join $cases powerup_values_garbled.txt] $values
check_refusal powerup_garbled_values {run_post powerup_post.tcl $broken} \
    "powerup_post: *powerup.txt line 10: expected 'name value'*"

file copy -force [file join $broken kept.txt] $values
file copy -force [file join $cases powerup_codes_garbled.txt] [file join $broken codes.txt]
check_refusal powerup_garbled_codes {run_post powerup_post.tcl $broken} \
    "powerup_post: *codes.txt line 3*not a number"

file delete [file join $broken codes.txt]
check_refusal powerup_no_codes {run_post powerup_post.tcl $broken} \
    "powerup_post: *codes.txt: file is missing"

file delete $values
check_refusal powerup_no_values {run_post powerup_post.tcl $broken} \
    "powerup_post: *powerup.txt: file is missing"

set no_period [powerup_case no_period [powerup_codes [powerup_pattern 2 2] [powerup_pattern 2 2]] {period 0}]
check_refusal powerup_zero_period {run_post powerup_post.tcl $no_period} \
    "powerup_post: powerup.txt: period must be positive, found 0*"

# ------------------------------------------------------------------------------
# test_starved.tcl   Code and margin of starved_post
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- fixtures
set starved_period 15.625e-9
set starved_t0     0.5e-9

# Clocks before the 64-clock window read 0 and clocks after it read 4, so a
# shifted or wider window shows in the mean. Bits rotate from clock to clock.
proc starved_codes {changes {clocks 90}} {
    set codes {}
    for {set i 0} {$i < $clocks} {incr i} {
        lappend codes [expr {$i < 16 ? 0 : ($i >= 80 ? 4 : 1)}]
    }
    foreach {index code} $changes {
        lset codes [expr {16 + $index}] $code
    }
    return $codes
}

proc starved_case {name codes {extra {}}} {
    set folder [case_folder starved_$name]
    write_codes [file join $folder codes.txt] {time v(code0) v(code1) v(code2) v(code3)} \
        $::starved_t0 $::starved_period $codes 0.0 1.7
    write_values [file join $folder starved.txt] [dict merge [dict create \
        vdd 1.7 t0 $::starved_t0 period $::starved_period \
        vd -0.5 vref 0.5 rin 8000 rs 100 rref 25600] $extra]
    return $folder
}

# ---------------------------------------------------------------- known answer
# -0.5 V needs code 2 - 0.5 x 25600 / 8100 = 0.41975, so a ring that reads
# 1 everywhere in the window falls 0.58025 short.
set plain [run_post starved_post.tcl [starved_case plain [starved_codes {}]]]
check_near starved_code   {figure $plain code}        1.0                       1e-9
check_near starved_margin {figure $plain margin_code} [expr {2 - 12800.0 / 8100 - 1}] 1e-6

set zeros {}
for {set i 0} {$i < 64} {incr i} {
    lappend zeros $i 0
}
set stopped [run_post starved_post.tcl [starved_case stopped [starved_codes $zeros]]]
check_near starved_stopped_margin {figure $stopped margin_code} [expr {2 - 12800.0 / 8100}] 1e-6

set toggling {}
for {set i 0} {$i < 64} {incr i} {
    lappend toggling $i 4
}
set latched [run_post starved_post.tcl [starved_case latched [starved_codes $toggling]]]
check_near starved_latched_margin {figure $latched margin_code} [expr {2 - 12800.0 / 8100 - 4}] 1e-6

# ---------------------------------------------------------------- window
# Weights run 1 .. 32, 32 .. 1 and sum to 1056.
check_near starved_weight_first {figure [run_post starved_post.tcl [starved_case first [starved_codes {0 4}]]] code} [expr {1 + 3.0 / 1056}] 1e-6
check_near starved_weight_middle {figure [run_post starved_post.tcl [starved_case middle [starved_codes {31 4}]]] code} [expr {1 + 96.0 / 1056}] 1e-6
check_near starved_skip_before {figure [run_post starved_post.tcl [starved_case before [starved_codes {-1 4}]]] code} 1.0 1e-9
check_near starved_skip_after {figure [run_post starved_post.tcl [starved_case after [starved_codes {64 0}]]] code} 1.0 1e-9

# ---------------------------------------------------------------- record length
check_refusal starved_short_record {run_post starved_post.tcl [starved_case short [starved_codes {} 79]]} \
    "starved_post: codes.txt: 79 clocks recorded, 80 needed"
check_near starved_full_record {figure [run_post starved_post.tcl [starved_case full [starved_codes {} 80]]] code} 1.0 1e-9

# ---------------------------------------------------------------- broken inputs
set broken [starved_case broken [starved_codes {}]]

check_broken_codes starved starved_post.tcl $broken

set settings [starved_case settings [starved_codes {}]]
file copy -force [file join $cases starved_no_vd.txt] [file join $settings starved.txt]
check_refusal starved_no_vd {run_post starved_post.tcl $settings} "starved_post: *starved.txt: no value for vd"

file copy -force [file join $cases starved_garbled.txt] [file join $settings starved.txt]
check_refusal starved_garbled {run_post starved_post.tcl $settings} "starved_post: *starved.txt line 3*not a number"

set three_bits [starved_case three_bits [starved_codes {}]]
write_wave [file join $three_bits codes.txt] {time v(code0) v(code1) v(code2)} {{0 0 0 0} {1e-6 0 0 0}}
check_refusal starved_three_bits {run_post starved_post.tcl $three_bits} "starved_post: *4 columns*5 expected"

unset -nocomplain ::env(SIGNOFF_DIR)
check_refusal starved_no_folder {run_post starved_post.tcl ""} "starved_post: environment variable SIGNOFF_DIR is not set"

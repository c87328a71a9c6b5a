# ------------------------------------------------------------------------------
# test_testmode.tcl        Serial readout and Kv of testmode_post
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- fixtures
set tm_fclk   64e6
set tm_period [expr {1.0 / $tm_fclk}]
set tm_edge   50e-12
set tm_delay  0.3e-9

proc to_bits {value width} {
    set bits {}
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        lappend bits [expr {($value >> $k) & 1}]
    }
    return $bits
}

# Piecewise-linear signal from a start level and {time level} steps, each
# step a ramp of tm_edge.
proc pwl {start steps} {
    set points [list [list 0.0 $start]]
    set level $start
    foreach {time next} $steps {
        lappend points [list $time $level] [list [expr {$time + $::tm_edge}] $next]
        set level $next
    }
    return $points
}

proc pwl_at {points t} {
    set previous [lindex $points 0]
    foreach point $points {
        if {[lindex $point 0] >= $t} {
            lassign $previous t0 v0
            lassign $point t1 v1
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
    return [lindex $points end 1]
}

# Clock n rises at (n + 0.5) T. done rises a delay after rising edge 5, and
# sdo leaves its idle level for bit k a delay after edge 5 + k, as tm_ctrl
# drives it. With window set, sdo carries each bit only in the quarter period
# before the edge that samples it and its complement elsewhere.
proc testmode_case {name count_a count_b args} {
    array set option {vdd 1.8 idle 1 clocks 32 window 0 done 1 levels {}}
    array set option $args
    set folder [case_folder testmode_$name]
    set vdd    $option(vdd)
    set T      $::tm_period
    set bits   [concat [to_bits $count_a 11] [to_bits $count_b 11]]

    set clk_steps {}
    for {set n 0} {$n < $option(clocks)} {incr n} {
        lappend clk_steps [expr {($n + 0.5) * $T}] $vdd [expr {($n + 1) * $T}] 0
    }
    set first [expr {5.5 * $T + $::tm_delay}]
    set done_steps [expr {$option(done) ? [list $first $vdd] : {}}]

    set sdo_steps {}
    set k 0
    foreach bit [concat $bits 0] {
        set level [expr {$bit * $vdd}]
        set shown [expr {$first + $k * $T}]
        if {$option(window) && $k < 22} {
            set edge [expr {(6.5 + $k) * $T}]
            lappend sdo_steps [expr {$edge - 0.25 * $T}] $level \
                [expr {$edge + 0.5 * $::tm_delay}] [expr {$vdd - $level}]
        } else {
            lappend sdo_steps $shown $level
        }
        incr k
    }

    set signals [list [pwl 0 $clk_steps] [pwl [expr {$option(idle) * $vdd}] $sdo_steps] [pwl 0 $done_steps]]
    set times {}
    foreach signal $signals {
        foreach point $signal {
            lappend times [lindex $point 0]
        }
    }
    set rows {}
    foreach t [lsort -real -unique $times] {
        set row [list $t]
        foreach signal $signals {
            lappend row [pwl_at $signal $t]
        }
        lappend rows $row
    }
    write_wave [file join $folder testmode.txt] {time v(clk) v(sdo) v(done)} $rows
    write_values [file join $folder testmode_levels.txt] [dict merge [dict create \
        va -0.15 vb 0.15 fclk $::tm_fclk fa_direct 16e6 fb_direct 24e6] $option(levels)]
    return [list $folder $vdd]
}

proc testmode_post {case} {
    return [run_post testmode_post.tcl {*}$case]
}

# ---------------------------------------------------------------- counts
# 620 and 1093 read differently with MSB and LSB swapped, with A and B
# swapped, and with the bits shifted by one either way.
set plain [testmode_post [testmode_case plain 620 1093]]
check_equal testmode_count_a {figure $plain count_a} 620
check_equal testmode_count_b {figure $plain count_b} 1093

set window [testmode_post [testmode_case window 620 1093 window 1]]
check_equal testmode_window_a {figure $window count_a} 620
check_equal testmode_window_b {figure $window count_b} 1093

set quiet [testmode_post [testmode_case quiet 620 1093 idle 0 vdd 1.62]]
check_equal testmode_idle_low_a {figure $quiet count_a} 620
check_equal testmode_idle_low_b {figure $quiet count_b} 1093

# ---------------------------------------------------------------- Kv
# Codes 2 and 3 over 256 clocks give 512 and 768, which at 8 MHz a code is
# 16 and 24 MHz over 0.3 V.
set exact [testmode_post [testmode_case exact 512 768]]
check_near testmode_kv_count  {figure $exact kv_count}       [expr {8e6 / 0.3}] 1.0
check_near testmode_kv_direct {figure $exact kv_direct}      [expr {8e6 / 0.3}] 1.0
check_near testmode_kv_exact  {figure $exact kvco_error_pct} 0.0 1e-6

set off [testmode_post [testmode_case off 512 768 levels {fb_direct 25e6}]]
check_near testmode_kv_off    {figure $off kv_direct}      3e7 1.0
check_near testmode_error_off {figure $off kvco_error_pct} [expr {100.0 / 9}] 1e-3

set narrow [testmode_post [testmode_case narrow 512 768 levels {va 0.0 vb 0.15 fa_direct 20e6}]]
check_near testmode_kv_narrow {figure $narrow kv_count}  [expr {16e6 / 0.3}] 1.0
check_near testmode_kv_direct_narrow {figure $narrow kv_direct} [expr {4e6 / 0.15}] 1.0

# ---------------------------------------------------------------- refusals
check_refusal testmode_no_done  {testmode_post [testmode_case no_done 620 1093 done 0]} \
    "testmode_post: *testmode.txt: done never rises"
check_refusal testmode_21_bits  {testmode_post [testmode_case short 620 1093 clocks 27]} \
    "testmode_post: *testmode.txt: 21 clock edges after done, 22 bits needed"
check_equal   testmode_22_bits  {figure [testmode_post [testmode_case enough 620 1093 clocks 28]] count_b} 1093

set broken [testmode_case broken 620 1093]
set folder [lindex $broken 0]
write_values [file join $folder testmode_levels.txt] {va -0.15 vb 0.15 fclk 64e6 fa_direct 16e6}
check_refusal testmode_no_fb {testmode_post $broken} "testmode_post: *testmode_levels.txt: no value for fb_direct"

write_values [file join $folder testmode_levels.txt] {va -0.15 vb 0.15 fclk 64MHz fa_direct 16e6 fb_direct 24e6}
check_refusal testmode_garbled_level {testmode_post $broken} "testmode_post: *(fclk): '64MHz' is not a number"

write_values [file join $folder testmode_levels.txt] {va 0.15 vb 0.15 fclk 64e6 fa_direct 16e6 fb_direct 24e6}
check_refusal testmode_equal_levels {testmode_post $broken} "testmode_post: tester levels va and vb are equal"

write_values [file join $folder testmode_levels.txt] {va -0.15 vb 0.15 fclk 64e6 fa_direct 16e6 fb_direct 24e6}
foreach {label source pattern} {
    empty       empty.txt       "*testmode.txt: file is empty"
    truncated   truncated.txt   "*testmode.txt: truncated*"
    no_header   no_header.txt   "*testmode.txt: no header line*"
    non_numeric non_numeric.txt "*testmode.txt line 3*not a number"
} {
    file copy -force [file join $cases $source] [file join $folder testmode.txt]
    check_refusal testmode_$label [list testmode_post $broken] "testmode_post: $pattern"
}

check_refusal testmode_no_vdd {testmode_post [list $folder ""]} \
    "testmode_post: environment variable SIGNOFF_VDD is not set"

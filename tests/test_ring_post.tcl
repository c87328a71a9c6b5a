# ------------------------------------------------------------------------------
# test_ring_post.tcl        Ring rates at full steering both ways
# ------------------------------------------------------------------------------

# Main and replica phases over 1.4 us at 0.2 ns, each a sine of the given
# rate in its window, 0 MHz standing for a ring at rest.
proc ring_case {label high low replica} {
    set folder [case_folder ring_post_$label]
    set rows {}
    for {set k 0} {$k <= 7000} {incr k} {
        set t [expr {$k * 0.2e-9}]
        set rate [expr {$t < 0.8e-6 ? $high : $low}]
        set main [expr {$rate > 0 ? 0.4 * sin(2 * 3.141592653589793 * $rate * 1e6 * $t) : -0.01}]
        set other [expr {0.4 * sin(2 * 3.141592653589793 * $replica * 1e6 * $t)}]
        lappend rows [list $t $main $other]
    }
    write_wave [file join $folder ring_wave.txt] {time main replica} $rows
    write_values [file join $folder ring_windows.txt] {high_from 0.3e-6 high_to 0.8e-6 low_from 1.0e-6 low_to 1.4e-6}
    return $folder
}

# ---------------------------------------------------------------- known answers
set ring_known [run_post ring_post.tcl [ring_case known 31.0 0 31.0]]
check_near ring_post_high    {figure $ring_known fhigh_mhz}    31.0 0.05
check_near ring_post_low     {figure $ring_known flow_mhz}     0.0  1e-9
check_near ring_post_max     {figure $ring_known fmax_mhz}     31.0 0.05
check_near ring_post_replica {figure $ring_known freplica_mhz} 31.0 0.05

set ring_slow_main [run_post ring_post.tcl [ring_case slow_main 15.5 0 31.0]]
check_near ring_post_half_main {figure $ring_slow_main main_to_replica_pct} -50.0 0.3

# The worse of the two directions, in both orders
set ring_low_higher [run_post ring_post.tcl [ring_case low_higher 20.0 40.0 31.0]]
check_near ring_post_max_low_side {figure $ring_low_higher fmax_mhz} 40.0 0.1
set ring_high_higher [run_post ring_post.tcl [ring_case high_higher 40.0 20.0 31.0]]
check_near ring_post_max_high_side {figure $ring_high_higher fmax_mhz} 40.0 0.1

# ---------------------------------------------------------------- refusals
check_refusal ring_post_stopped_main {run_post ring_post.tcl [ring_case stopped 0 0 31.0]} \
    "ring_post: main ring at full steering: *no steady rate*"
set ring_no_windows [ring_case no_windows 31.0 0 31.0]
file delete [file join $ring_no_windows ring_windows.txt]
check_refusal ring_post_missing_windows {run_post ring_post.tcl $ring_no_windows} \
    "ring_post: *ring_windows.txt: file is missing"
set ring_garbled [ring_case garbled 31.0 0 31.0]
write_file [file join $ring_garbled ring_wave.txt] " time main replica\n 0 0.1 0.1\n 1e-9 x 0.2\n"
check_refusal ring_post_garbled {run_post ring_post.tcl $ring_garbled} \
    "ring_post: *not a number*"

# ------------------------------------------------------------------------------
# test_ring_range.tcl        Lowest steady code of ring_range_post
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- fixtures
# Five levels from full steering (31.0 MHz, code 3.875) down to 2.41 MHz
# (code 8 x 15.625 ns x 2.41 MHz = 0.30125), each read in two halves.
proc ring_case {name} {
    return [file join $::root tests cases ring_range_$name]
}

# ---------------------------------------------------------------- known answer
set known [run_post ring_range_post.tcl [ring_case known]]
check_near ring_known_lowest  {figure $known lowest_code}   0.30125 1e-6
check_near ring_known_top     {figure $known code_top}      3.875   1e-6
check_near ring_known_levels  {figure $known steady_levels} 5       0
check_near ring_known_vring   {figure $known vring_top_v}   0.95    1e-9
check_near ring_known_current {figure $known ring_top_ua}   45.0    1e-9
check_near ring_known_rgm_top {figure $known rgm_top}       20.0    1e-9

# Code 0.4 lies between 0.30125 (R gm 1.0) and 0.50125 (R gm 2.0).
check_near ring_known_rgm_low  {figure $known rgm_low}      1.49375 1e-6
check_near ring_known_rgm_code {figure $known rgm_low_code} 0.4     1e-9

check_near ring_known_tail      {figure $known replica_tail_mhz}    62.25 1e-9
check_near ring_known_tail_runs {figure $known replica_tail_steady} 1     0

# ---------------------------------------------------------------- order of levels
set rising [run_post ring_range_post.tcl [ring_case rising]]
check_near ring_rising_lowest {figure $rising lowest_code}         0.30125 1e-6
check_near ring_rising_top    {figure $rising code_top}            3.875   1e-6
check_near ring_rising_tail   {figure $rising replica_tail_steady} 0       0

# ---------------------------------------------------------------- stalled and unsteady levels
# A stalled level ends the range, even with a running level below it.
set stalled [run_post ring_range_post.tcl [ring_case stalled]]
check_near ring_stalled_lowest {figure $stalled lowest_code}   1.003125 1e-6
check_near ring_stalled_levels {figure $stalled steady_levels} 3        0
check_near ring_stalled_rgm    {figure $stalled rgm_low_code}  1.003125 1e-6

# Halves at 2.4 and 2.0 MHz disagree by 18 %, so the level is not steady.
set unsteady [run_post ring_range_post.tcl [ring_case unsteady]]
check_near ring_unsteady_lowest {figure $unsteady lowest_code} 0.50125 1e-6

# ---------------------------------------------------------------- refused inputs
check_refusal ring_stopped_top {run_post ring_range_post.tcl [ring_case stopped_top]} "*full steering*"
check_refusal ring_missing     {run_post ring_range_post.tcl [ring_case missing]}     "*levels.txt*"
check_refusal ring_garbled     {run_post ring_range_post.tcl [ring_case garbled]}     "*not a number*"
check_refusal ring_header      {run_post ring_range_post.tcl [ring_case header]}      "*header*"

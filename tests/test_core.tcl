# ------------------------------------------------------------------------------
# test_core.tcl        Phase step and path match of core_post
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- fixtures
# A core record as the core_phase deck writes it: 64 samples from clock 20,
# 0.5 ns time step. The main ring's transitions are counted from a phase
# that advances 8 f per second, and its word is written on q0..q3 in the
# order given; the ring nodes are sines at their rates.
set core_period 15.625e-9
set core_first  [expr {0.55e-9 + 20 * $core_period + $core_period / 2}]
set core_words  {0000 1000 1100 1110 1111 0111 0011 0001}

proc core_case {name main replica args} {
    set options [dict merge {order {0 1 2 3} invert 0 stopped 0 late 0 setup {}} $args]
    set folder [case_folder core_$name]
    set pi [expr {acos(-1)}]
    set rows {}
    set stop [expr {0.5e-9 + 85 * $::core_period}]
    for {set k 0} {$k * 0.5e-9 <= $stop} {incr k} {
        set t [expr {$k * 0.5e-9}]
        set word [lindex $::core_words [expr {int(floor(8 * $main * $t + 0.3)) % 8}]]
        set late [lindex $::core_words [expr {int(floor(8 * $main * ($t - [dict get $options late]) + 0.3)) % 8}]]
        set bits {}
        foreach i {0 1 2 3} {
            set source [if {$i == 3} {set late} else {set word}]
            lappend bits [expr {[string index $source $i] ^ ($i % 2) ^ [dict get $options invert]}]
        }
        set row [list $t]
        foreach i [dict get $options order] {
            lappend row [expr {1.8 * [lindex $bits $i]}]
        }
        if {[dict get $options stopped]} {
            lappend row 0.4
        } else {
            lappend row [expr {0.6 * sin(2 * $pi * $main * $t)}]
        }
        lappend row [expr {0.6 * sin(2 * $pi * $replica * $t)}]
        lappend rows $row
    }
    write_wave [file join $folder core_phase.txt] {time q0 q1 q2 q3 main replica} $rows
    set setup [dict merge [dict create period $::core_period first_sample $::core_first clocks 64] \
        [dict get $options setup]]
    write_values [file join $folder core_phase_setup.txt] $setup
    return $folder
}

# ---------------------------------------------------------------- known answers
set result [run_post core_post.tcl [core_case rated 25e6 25.25e6]]
check_near core_main_rate     {figure $result main_mhz}       25.0   0.01
check_near core_replica_rate  {figure $result replica_mhz}    25.25  0.01
check_near core_step          {figure $result step_per_clock} 3.125  0.02
check_near core_expected      {figure $result expected_step}  3.125  0.002
check_near core_step_error    {figure $result step_error}     0.0    0.02
check_near core_bubbles       {figure $result bubbles}        0      0
check_near core_code          {figure $result code_mean}      3.125  0.02
check_near core_match         {figure $result match_pct}      0.990  0.003

# the replica is the reference in either order
set result [run_post core_post.tcl [core_case swapped_rates 25.25e6 25e6]]
check_near core_match_swapped {figure $result match_pct}      1.000  0.003

# half the rate, half the step
set result [run_post core_post.tcl [core_case half 12.5e6 12.5e6]]
check_near core_step_half     {figure $result step_per_clock} 1.5625 0.02
check_near core_match_equal   {figure $result match_pct}      0.0    0.01

# a common inversion of the samples is the same rotation four states on
set result [run_post core_post.tcl [core_case inverted 25e6 25e6 invert 1]]
check_near core_inverted      {figure $result bubbles}        0      0
check_near core_inverted_step {figure $result step_per_clock} 3.125  0.02

# ---------------------------------------------------------------- crossed samplers
set result [run_post core_post.tcl [core_case crossed 25e6 25e6 order {0 2 1 3}]]
check_equal core_crossed_bubbles {expr {[figure $result bubbles] > 10}} 1
check_equal core_crossed_step    {expr {[figure $result step_error] > 0.5}} 1

# ---------------------------------------------------------------- bubbles
# Sampler 3 reads 6 ns late, more than one transition at 25 MHz, so
# words near crossings of stage 2 leave the sequence; the step must still hold.
set result [run_post core_post.tcl [core_case bubbled 25e6 25e6 late 6e-9]]
check_equal core_bubbled_some    {expr {[figure $result bubbles] > 0}} 1
check_near  core_bubbled_step    {figure $result step_error}     0.0    0.05

# ---------------------------------------------------------------- refusals
set folder [core_case missing 25e6 25e6]
file delete [file join $folder core_phase.txt]
check_refusal core_missing_record  {run_post core_post.tcl $folder} "*file is missing*"

set folder [core_case no_clocks 25e6 25e6]
write_values [file join $folder core_phase_setup.txt] [dict create period $core_period first_sample $core_first]
check_refusal core_missing_setup   {run_post core_post.tcl $folder} "*no value for clocks*"

check_refusal core_stopped_ring    {run_post core_post.tcl [core_case stopped 25e6 25e6 stopped 1]} \
    "*main ring crosses zero 0 times*"

set folder [core_case no_replica 25e6 25e6]
set rows {}
foreach line [lrange [split [string trim [measure::read_text [file join $folder core_phase.txt]]] \n] 1 end] {
    lappend rows [lrange [regexp -all -inline {\S+} $line] 0 5]
}
write_wave [file join $folder core_phase.txt] {time q0 q1 q2 q3 main} $rows
check_refusal core_missing_column  {run_post core_post.tcl $folder} "*no column named replica*"

set folder [core_case garbled 25e6 25e6]
set channel [open [file join $folder core_phase.txt] a]
puts $channel " 3.0e-06 1.8 0.0 nan 0.0 0.1 0.1 "
close $channel
check_refusal core_garbled_record  {run_post core_post.tcl $folder} "*not a number*"

check_refusal core_short_window    {run_post core_post.tcl [core_case short 25e6 25e6 setup {clocks 1}]} \
    "*out of range*"

# ------------------------------------------------------------------------------
# test_lock.tcl        Acquisition and ripple of lock_post
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- fixtures
# Each replica column is sin(2 pi phase), its phase integrated from a rate
# profile in steps of 0.5 ns over 3 us. A rate of zero holds the phase, so
# the column stops at +0.5 with no crossing.
set lock_step 0.5e-9
set lock_end  3.0e-6

# Rate profiles are lists of {until rate} pairs, the last running to the end.
proc profile_rate {profile t} {
    foreach {until rate} $profile {
        if {$t < $until} {
            return $rate
        }
    }
    return $rate
}

# Ripple of the pattern: two rates that swap every 240 ns, so every cycle of
# the last 31 clocks runs at one of them.
proc rippled {low high} {
    set profile {}
    for {set start 1.2e-6} {$start < 3.1e-6} {set start [expr {$start + 480e-9}]} {
        lappend profile [expr {$start + 240e-9}] $low [expr {$start + 480e-9}] $high
    }
    return $profile
}

proc lock_case {name low high latched {vlock {0.62 0.64 0.66}} {columns {}} {amplitudes {0.5 0.5 0.5}}} {
    set folder [case_folder lock_$name]
    if {$columns eq ""} {
        set columns {time replica_low replica_high replica_latched vlock_low vlock_high vlock_latched}
    }
    set profiles [list $low $high $latched]
    set phases {0.25 0.25 0.25}
    set rows {}
    set steps [expr {int(round($::lock_end / $::lock_step))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set t   [expr {$k * $::lock_step}]
        set row [list $t]
        set next {}
        foreach profile $profiles phase $phases amplitude $amplitudes {
            lappend row [expr {$amplitude * sin(2.0 * acos(-1) * $phase)}]
            lappend next [expr {$phase + [profile_rate $profile $t] * $::lock_step}]
        }
        set phases $next
        lappend rows [concat $row $vlock]
    }
    write_wave [file join $folder lock.txt] [lrange $columns 0 [expr {[llength [lindex $rows 0]] - 1}]] $rows
    return $folder
}

# ---------------------------------------------------------------- known answer
# The low start passes through the window at 0.6 us and leaves it again, so
# only the last entry, at 1.2 us, counts. The high start enters at 0.8 us,
# the latched one runs from 0.5 us. Each answer is good to one cycle.
set low_known     {0.6e-6 20e6 0.8e-6 31.0e6 1.2e-6 29.0e6 3.1e-6 31.0e6}
set high_known    {0.8e-6 45e6 3.1e-6 31.0e6}
set latched_known {0.5e-6 0.0 3.1e-6 31.0e6}
set known [run_post lock_post.tcl [lock_case known $low_known $high_known $latched_known]]
check_near lock_known_low      {figure $known acquire_low_us}     1.2   0.04
check_near lock_known_high     {figure $known acquire_high_us}    0.8   0.04
check_near lock_known_worst    {figure $known acquire_us}         1.2   0.04
check_near lock_known_latched  {figure $known latched_acquire_us} 0.5   0.04
check_near lock_known_rate     {figure $known replica_low_mhz}    31.0  0.01
check_near lock_known_vlock    {figure $known vlock_high}         0.64  1e-9
check_near lock_known_flat     {figure $known ripple_pct}         0.0   0.01

# ---------------------------------------------------------------- ripple
# 31.0 and 31.2 MHz give 0.2 MHz peak to peak, 0.64 % of their mean.
set ripple_low  [concat {1.2e-6 25e6} [rippled 31.0e6 31.2e6]]
set ripple [run_post lock_post.tcl [lock_case ripple $ripple_low $high_known $latched_known]]
check_near lock_ripple_low   {figure $ripple ripple_low_pct}  0.643 0.004
check_near lock_ripple_worst {figure $ripple ripple_pct}      0.643 0.004
check_near lock_ripple_mean  {figure $ripple replica_low_mhz} 31.1  0.11

# ---------------------------------------------------------------- worst of two, both orders
set late_low   {1.5e-6 20e6 3.1e-6 31.0e6}
set early_high {0.7e-6 50e6 3.1e-6 31.0e6}
set late_high  {1.4e-6 50e6 3.1e-6 31.0e6}
set early_low  {0.9e-6 20e6 3.1e-6 31.0e6}
set wide_high  [concat {1.2e-6 50e6} [rippled 31.0e6 31.4e6]]
set first  [run_post lock_post.tcl [lock_case low_late  $late_low  $early_high $latched_known]]
set second [run_post lock_post.tcl [lock_case high_late $early_low $late_high  $latched_known]]
set third  [run_post lock_post.tcl [lock_case high_wide $ripple_low $wide_high $latched_known]]
check_near lock_worst_low_late   {figure $first  acquire_us} 1.5   0.04
check_near lock_worst_high_late  {figure $second acquire_us} 1.4   0.04
check_near lock_worst_low_ripple {figure $ripple ripple_pct} 0.643 0.004
check_near lock_worst_high_wide  {figure $third  ripple_pct} 1.282 0.008

# ---------------------------------------------------------------- never entered
# Held at 29 MHz, stopped at the end, or entering too late to be seen to stay.
set slow     [run_post lock_post.tcl [lock_case slow {3.1e-6 29.0e6} $high_known $latched_known]]
set stopped  [run_post lock_post.tcl [lock_case stopped {2.5e-6 31.0e6 3.1e-6 0.0} $high_known $latched_known]]
set late     [run_post lock_post.tcl [lock_case late $high_known {2.5e-6 45e6 3.1e-6 31.0e6} $latched_known]]
set stuck    [run_post lock_post.tcl [lock_case stuck $high_known $high_known {3.1e-6 0.0}]]
check_refusal lock_never_slow    {set slow}    "*replica_low never enters*"
check_refusal lock_never_stopped {set stopped} "*replica_low never enters*"
check_refusal lock_never_late    {set late}    "*replica_high never enters*"
check_refusal lock_never_latched {set stuck}   "*replica_latched never enters*"

# A 50 mV wiggle at 31 MHz is a stopped ring's noise, not a running replica.
set wiggle [run_post lock_post.tcl [lock_case wiggle $high_known $high_known {3.1e-6 31.0e6} \
    {0.6 0.6 0.6} {} {0.5 0.5 0.05}]]
check_refusal lock_never_wiggle  {set wiggle}  "*replica_latched never enters*"

# ---------------------------------------------------------------- bad input
set missing [case_folder lock_missing]
check_refusal lock_missing_file {run_post lock_post.tcl $missing} "*lock.txt: file is missing*"

set garbled [case_folder lock_garbled]
file copy [file join $cases lock_garbled.txt] [file join $garbled lock.txt]
check_refusal lock_garbled_file {run_post lock_post.tcl $garbled} "*not a number*"

set short [run_post lock_post.tcl [lock_case short $high_known $high_known $latched_known {0.6 0.6} \
    {time replica_low replica_high replica_latched vlock_low vlock_high}]]
check_refusal lock_missing_column {set short} "*no column named vlock_latched*"

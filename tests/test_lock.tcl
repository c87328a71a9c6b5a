# ------------------------------------------------------------------------------
# test_lock.tcl        Acquisition and ripple of lock_post
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- fixtures
# Each replica column is sin(2 pi phase), its phase integrated from a rate
# profile in steps of 0.5 ns over 3 us. A rate of zero holds the phase, so
# the column stops at +0.5 with no crossing. Each vlock column follows its
# rate on a line of 100 MHz/V through 0.6 V at 31 MHz until 1.2 us, then
# holds 0.6 V with a ripple of the given amplitude at 2.06 MHz, while the
# rate may still spread as the samplers' kickback spreads it. Each packet
# column is high for the half cycle that starts a tenth of a cycle after
# the replica's rising crossing, and a chattering one also for a short
# pulse in the other half.
set lock_step  0.5e-9
set lock_end   3.0e-6
set lock_slope 100e6

# Rate profiles are lists of {until rate} pairs, the last running to the
# end; a rate given as {from to} ramps across its segment.
proc profile_rate {profile t} {
    set start 0.0
    foreach {until rate} $profile {
        if {$t < $until} {
            break
        }
        set start $until
    }
    if {[llength $rate] == 2} {
        lassign $rate from to
        set share [expr {min(1.0, ($t - $start) / ($until - $start))}]
        return [expr {$from + ($to - $from) * $share}]
    }
    return $rate
}

proc profile_vlock {rate t ripple} {
    if {$t < 1.2e-6} {
        return [expr {0.6 + ($rate - 31.0e6) / $::lock_slope}]
    }
    return [expr {0.6 + $ripple * sin(2.0 * acos(-1) * 2.0645e6 * $t)}]
}

# Two rates that swap every 240 ns, so every cycle of the last 31 clocks
# runs at one of them.
proc alternating {low high} {
    set profile {}
    for {set start 1.2e-6} {$start < 3.1e-6} {set start [expr {$start + 480e-9}]} {
        lappend profile [expr {$start + 240e-9}] $low [expr {$start + 480e-9}] $high
    }
    return $profile
}

proc lock_case {name low high latched args} {
    set options [dict merge {ripples {0.0 0.0 0.0} amplitudes {0.5 0.5 0.5} chatter {0 0 0} swing 1.8 \
        columns {}} $args]
    dict with options {}
    set folder [case_folder lock_$name]
    if {$columns eq ""} {
        set columns {time replica_low replica_high replica_latched vlock_low vlock_high vlock_latched
            packet_low packet_high packet_latched}
    }
    set profiles [list $low $high $latched]
    set phases {0.25 0.25 0.25}
    set rows {}
    set steps [expr {int(round($::lock_end / $::lock_step))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set t      [expr {$k * $::lock_step}]
        set row    [list $t]
        set levels  {}
        set packets {}
        set next    {}
        foreach profile $profiles phase $phases amplitude $amplitudes ripple $ripples extra $chatter {
            set rate [profile_rate $profile $t]
            lappend row [expr {$amplitude * sin(2.0 * acos(-1) * $phase)}]
            lappend levels [profile_vlock $rate $t $ripple]
            set share [expr {$phase - 0.1 - floor($phase - 0.1)}]
            set high  [expr {$share < 0.5 || ($extra && $share >= 0.7 && $share < 0.75)}]
            lappend packets [expr {$high ? $swing : 0.0}]
            lappend next [expr {$phase + $rate * $::lock_step}]
        }
        set phases $next
        lappend rows [lrange [concat $row $levels $packets] 0 [expr {[llength $columns] - 1}]]
    }
    write_wave [file join $folder lock.txt] $columns $rows
    return $folder
}

# ---------------------------------------------------------------- known answer
# The low start ramps into the window, leaves it at 0.8 us and returns at
# 1.2 us, so only the last entry counts. The high start ramps down to
# 32 MHz by 0.8 us, the latched one runs from 0.5 us. Entry is read on
# groups of eight cycles: the group's mean enters the window six cycles
# after the step from 29 MHz (1.38 us), three after the ramp (0.93 us), and
# the latched replica's first group without the stopped stretch ends seven
# cycles after its first edge (0.75 us). Each answer is good to one cycle.
set low_known     {0.6e-6 {20e6 31e6} 0.8e-6 31.0e6 1.2e-6 29.0e6 3.1e-6 31.0e6}
set high_known    {0.8e-6 {45e6 32e6} 3.1e-6 31.0e6}
set latched_known {0.5e-6 0.0 3.1e-6 31.0e6}
set known [run_post lock_post.tcl [lock_case known $low_known $high_known $latched_known]]
check_near lock_known_low      {figure $known acquire_low_us}          1.38  0.03
check_near lock_known_high     {figure $known acquire_high_us}         0.93  0.03
check_near lock_known_worst    {figure $known acquire_us}              1.38  0.03
check_near lock_known_latched  {figure $known latched_acquire_us}      0.75  0.03
check_near lock_known_rate     {figure $known replica_low_mhz}         31.0  0.01
check_near lock_known_vlock    {figure $known vlock_high}              0.6   1e-6
check_near lock_known_slope    {figure $known slope_low_mhz_per_v}     100.0 0.5
check_near lock_known_slope_hi {figure $known slope_high_mhz_per_v}    100.0 0.5
check_near lock_known_flat     {figure $known ripple_pct}              0.0   0.001
check_near lock_known_packets  {figure $known packets_low_per_cycle}   1.0   0.02

# ---------------------------------------------------------------- packets per cycle
# A comparator that toggles twice more in every cycle gives two packets a
# cycle, on either start.
set chatter_low  [run_post lock_post.tcl [lock_case chatter_low $low_known $high_known $latched_known \
    chatter {1 0 0}]]
set chatter_high [run_post lock_post.tcl [lock_case chatter_high $low_known $high_known $latched_known \
    chatter {0 1 0}]]
check_near lock_chatter_low       {figure $chatter_low  packets_low_per_cycle}  2.0 0.02
check_near lock_chatter_low_clean {figure $chatter_low  packets_high_per_cycle} 1.0 0.02
check_near lock_chatter_high      {figure $chatter_high packets_high_per_cycle} 2.0 0.02
check_near lock_chatter_high_lat  {figure $chatter_high packets_latched_per_cycle} 1.0 0.03

# A packet column that never swings cannot be counted.
set flat [run_post lock_post.tcl [lock_case flat $low_known $high_known $latched_known swing 0.1]]
check_refusal lock_packets_flat {set flat} "*never swings*"

# ---------------------------------------------------------------- ripple
# 1 mV peak to peak on vlock at 100 MHz/V is 0.1 MHz, 0.323 % of 31 MHz.
set rippled [run_post lock_post.tcl [lock_case rippled $low_known $high_known $latched_known \
    ripples {0.5e-3 0.0 0.0}]]
check_near lock_ripple_low   {figure $rippled ripple_low_pct}  0.3226 0.003
check_near lock_ripple_worst {figure $rippled ripple_pct}      0.3226 0.003

# The replica's own spread: 31.0 and 31.2 MHz give 0.64 % of their mean,
# and it does not enter the ripple.
set spread [run_post lock_post.tcl [lock_case spread [concat {1.2e-6 {25e6 30e6}} [alternating 31.0e6 31.2e6]] \
    $high_known $latched_known]]
check_near lock_spread_low    {figure $spread spread_low_pct} 0.643 0.004
check_near lock_spread_ripple {figure $spread ripple_pct}     0.0   0.001

# ---------------------------------------------------------------- worst of two, both orders
set late_low   {1.5e-6 {20e6 30e6} 3.1e-6 31.0e6}
set early_high {0.7e-6 {50e6 32e6} 3.1e-6 31.0e6}
set late_high  {1.4e-6 {50e6 32e6} 3.1e-6 31.0e6}
set early_low  {0.9e-6 {20e6 30e6} 3.1e-6 31.0e6}
set first  [run_post lock_post.tcl [lock_case low_late  $late_low  $early_high $latched_known]]
set second [run_post lock_post.tcl [lock_case high_late $early_low $late_high  $latched_known]]
# A step from about 30 MHz enters after five cycles, a step from 32 MHz
# after three.
check_near lock_worst_low_late  {figure $first  acquire_us} 1.64 0.03
check_near lock_worst_high_late {figure $second acquire_us} 1.51 0.03

set low_wide  [run_post lock_post.tcl [lock_case low_wide $low_known $high_known $latched_known \
    ripples {1.0e-3 0.5e-3 0.0}]]
set high_wide [run_post lock_post.tcl [lock_case high_wide $low_known $high_known $latched_known \
    ripples {0.5e-3 1.0e-3 0.0}]]
check_near lock_worst_low_wide  {figure $low_wide  ripple_pct} 0.6452 0.005
check_near lock_worst_high_wide {figure $high_wide ripple_pct} 0.6452 0.005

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
    amplitudes {0.5 0.5 0.05}]]
check_refusal lock_never_wiggle  {set wiggle}  "*replica_latched never enters*"

# A replica that starts straight at the target leaves no approach to read
# the slope on.
set jump [run_post lock_post.tcl [lock_case jump $low_known $latched_known $latched_known]]
check_refusal lock_slope_unread {set jump} "*slope is unread*"

# ---------------------------------------------------------------- bad input
set missing [case_folder lock_missing]
check_refusal lock_missing_file {run_post lock_post.tcl $missing} "*lock.txt: file is missing*"

set garbled [case_folder lock_garbled]
file copy [file join $cases lock_garbled.txt] [file join $garbled lock.txt]
check_refusal lock_garbled_file {run_post lock_post.tcl $garbled} "*not a number*"

set short [run_post lock_post.tcl [lock_case short $high_known $high_known $latched_known \
    columns {time replica_low replica_high replica_latched vlock_low vlock_high}]]
check_refusal lock_missing_column {set short} "*no column named packet_low*"

# ------------------------------------------------------------------------------
# test_startup.tcl        Settle times of startup_post
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- fixtures
# The supply ramps to 1.8 V in 0.9 us and passes 1.7 V at 0.85 us. The
# record is 4 us long with a 2.5 ns step, the clock period 15.625 ns with its
# first edge at 0.5 ns, and the samples fall a sixteenth of a period ahead of
# each edge.
set supply_time 0.85e-6
set record_end  4e-6
set period      15.625e-9
set first_edge  0.5e-9
set lead        [expr {$period / 16.0}]

proc supply {t} {
    return [expr {min(1.8, 1.8 * $t / 0.9e-6)}]
}

proc exponential {t start tau final} {
    if {$t <= $start} {
        return 0.0
    }
    return [expr {$final * (1 - exp(-($t - $start) / $tau))}]
}

# Ripple of the clock period that passes through zero at the sampling phase.
proc ripple {t amplitude} {
    set phase [expr {($t - $::first_edge + $::lead) / $::period}]
    return [expr {$amplitude * sin(2.0 * acos(-1) * $phase)}]
}

# A lock that holds 0.2 above its final value until it locks and then
# dithers by 0.02 about it, one clock up and one down.
proc lock {t locked final} {
    if {$t < $locked} {
        return [expr {$final + 0.2}]
    }
    set k [expr {int(floor(($t - $::first_edge) / $::period))}]
    return [expr {$final + ($k % 2 ? 0.02 : -0.02)}]
}

# The first sample at or after t.
proc next_sample {t} {
    set k [expr {int(ceil(($t - $::first_edge + $::lead) / $::period))}]
    return [expr {$::first_edge + $k * $::period - $::lead}]
}

proc expected_us {t} {
    return [expr {([next_sample $t] - $::supply_time) * 1e6}]
}

# Columns are {name expression}; the expression sees t.
proc startup_case {name columns {vdd_scale 1.0} {clock {}}} {
    set folder [case_folder startup_$name]
    set names  {time vdd}
    foreach column $columns {
        lappend names [lindex $column 0]
    }

    set rows {}
    set steps [expr {int(round($::record_end / 2.5e-9))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set t   [expr {$k * 2.5e-9}]
        set row [list $t [expr {$vdd_scale * [supply $t]}]]
        foreach column $columns {
            lappend row [expr [lindex $column 1]]
        }
        lappend rows $row
    }
    write_wave [file join $folder startup.txt] $names $rows
    set values [dict create period $::period first_edge $::first_edge \
        final_start [expr {$::record_end - 0.5e-6}]]
    write_values [file join $folder startup_clock.txt] [dict merge $values $clock]
    return $folder
}

# ---------------------------------------------------------------- exponential
# A first-order step of time constant tau starting at 1.7 V settles to 1 %
# after tau ln(100), read at the next clock sample.
set tau 0.3e-6
set first_order [run_post startup_post.tcl [startup_case first_order {
    {ibias {[exponential $t 0.85e-6 0.3e-6 20e-6]}}
}]]
set answer [expected_us [expr {0.85e-6 + $tau * log(100)}]]
check_near startup_exponential {figure $first_order settle_ibias_us} $answer 1e-6
check_near startup_worst_one   {figure $first_order settle_us}       $answer 1e-6

# Twice the step against its final value gives a band of 2 % of the step.
set falling [run_post startup_post.tcl [startup_case falling {
    {vlock {[expr {1.2 - [exponential $t 0.85e-6 0.2e-6 0.4]}]}}
}]]
check_near startup_falling {figure $falling settle_vlock_us} \
    [expected_us [expr {0.85e-6 + 0.2e-6 * log(50)}]] 1e-6

# ---------------------------------------------------------------- ripple at the clock
# Ripple of 5 % of the final value would never settle if every point were
# read; read once a clock it leaves the exponential's own answer.
set rippled [run_post startup_post.tcl [startup_case rippled {
    {ispan {[exponential $t 0.85e-6 0.3e-6 20e-6] + [ripple $t 1e-6]}}
}]]
check_near startup_ripple {figure $rippled settle_ispan_us} $answer 1e-6

# ---------------------------------------------------------------- lock against its own final value
set high_lock [run_post startup_post.tcl [startup_case high_lock {{lock {[lock $t 2.35e-6 3.82]}}}]]
set low_lock  [run_post startup_post.tcl [startup_case low_lock  {{lock {[lock $t 2.35e-6 3.74]}}}]]
check_near startup_lock_382 {figure $high_lock settle_lock_us} [expected_us 2.35e-6] 1e-6
check_near startup_lock_374 {figure $low_lock  settle_lock_us} [expected_us 2.35e-6] 1e-6

# ---------------------------------------------------------------- ramp
# A ramp that ends at 2.5 us and then holds reports the clock at which it
# came within 1 % of its end; one still moving at the end never settles.
proc ramp {t final end} {
    return [expr {$t <= $::supply_time ? 0.0 :
        $final * min(1.0, ($t - $::supply_time) / ($end - $::supply_time))}]
}
set ramp [run_post startup_post.tcl [startup_case ramp {{span {[ramp $t 2.0 2.5e-6]}}}]]
check_near startup_ramp_end {figure $ramp settle_span_us} \
    [expected_us [expr {$supply_time + 0.99 * (2.5e-6 - $supply_time)}]] 1e-6

# ---------------------------------------------------------------- worst of two, both orders
set fast {ibias {[exponential $t 0.85e-6 0.1e-6 20e-6]}}
set slow {vlock {[exponential $t 0.85e-6 0.3e-6 0.6]}}
set fast_first [run_post startup_post.tcl [startup_case fast_first [list $fast $slow]]]
set slow_first [run_post startup_post.tcl [startup_case slow_first [list $slow $fast]]]
set fast_answer [expected_us [expr {0.85e-6 + 0.1e-6 * log(100)}]]
set slow_answer [expected_us [expr {0.85e-6 + 0.3e-6 * log(100)}]]
foreach {label result} [list fast_first $fast_first slow_first $slow_first] {
    check_near startup_${label}_worst {figure $result settle_us}       $slow_answer 1e-6
    check_near startup_${label}_fast  {figure $result settle_ibias_us} $fast_answer 1e-6
    check_near startup_${label}_slow  {figure $result settle_vlock_us} $slow_answer 1e-6
}

# ---------------------------------------------------------------- settled before 1.7 V
set early [run_post startup_post.tcl [startup_case early {
    {ispan {[exponential $t 0.1e-6 0.05e-6 10e-6]}}
    {vbias {0.7}}
}]]
check_near startup_early_settled {figure $early settle_ispan_us} 0.0 1e-12
check_near startup_early_flat    {figure $early settle_vbias_us} 0.0 1e-12
check_near startup_early_worst   {figure $early settle_us}       0.0 1e-12

# ---------------------------------------------------------------- refusals
check_refusal startup_never_settles {run_post startup_post.tcl [startup_case unsettled {
    {ibias {[exponential $t 0.85e-6 0.1e-6 20e-6]}}
    {vlock {[expr {0.6 + 0.1 * sin($t / 0.2e-6)}]}}
}]} "startup_post: startup.txt: vlock never settles*"

check_refusal startup_still_ramping {run_post startup_post.tcl [startup_case still_ramping {
    {span {[ramp $t 2.0 $::record_end]}}
}]} "startup_post: startup.txt: span never settles*"

check_refusal startup_low_supply {run_post startup_post.tcl [startup_case low_supply [list $fast] 0.9]} \
    "startup_post: startup.txt: supply never reaches 1.7 V"

set short [startup_case short [list $fast]]
set old_end $record_end
set record_end 3.5e-6
set short [startup_case short [list $fast]]
set record_end $old_end
check_refusal startup_short_record {run_post startup_post.tcl $short} \
    "startup_post: startup.txt: record ends 2.65 us after 1.7 V, 3 us needed"

check_refusal startup_zero_period {run_post startup_post.tcl \
    [startup_case zero_period [list $fast] 1.0 {period 0}]} \
    "startup_post: startup_clock.txt: period must be positive*"

check_refusal startup_late_final {run_post startup_post.tcl \
    [startup_case late_final [list $fast] 1.0 {final_start 3.99e-6}]} \
    "startup_post: startup.txt: 1 clocks after final_start, 8 needed*"

check_refusal startup_flat_zero {run_post startup_post.tcl \
    [startup_case flat_zero {{vlock {0.0}}}]} \
    "startup_post: startup.txt: vlock final value is zero*"

set no_final [startup_case no_final [list $fast]]
write_values [file join $no_final startup_clock.txt] {period 15.625e-9 first_edge 0.5e-9}
check_refusal startup_no_final {run_post startup_post.tcl $no_final} \
    "startup_post: *startup_clock.txt: no value for final_start"

write_values [file join $no_final startup_clock.txt] {period 15.625e-9 first_edge 0.5e-9 final_start 3.5e-6x}
check_refusal startup_garbled_final {run_post startup_post.tcl $no_final} \
    "startup_post: *(final_start): '3.5e-6x' is not a number"

set raw_name [startup_case raw_name {{v(vlock) {0.6}}}]
check_refusal startup_raw_name {run_post startup_post.tcl $raw_name} \
    "startup_post: startup.txt: column 'v(vlock)' is not a plain name*"

set supply_only [case_folder startup_supply_only]
write_wave [file join $supply_only startup.txt] {time vdd} {{0 0} {1e-6 1.8}}
write_values [file join $supply_only startup_clock.txt] {period 15.625e-9 first_edge 0.5e-9 final_start 0.5e-6}
check_refusal startup_supply_only {run_post startup_post.tcl $supply_only} \
    "startup_post: startup.txt: no monitored column*"

foreach {label source pattern} {
    empty       empty.txt       "*startup.txt: file is empty"
    truncated   truncated.txt   "*startup.txt: truncated*"
    no_header   no_header.txt   "*startup.txt: no header line*"
    non_numeric non_numeric.txt "*startup.txt line 3*not a number"
} {
    set folder [startup_case $label [list $fast]]
    file copy -force [file join $cases $source] [file join $folder startup.txt]
    check_refusal startup_$label [list run_post startup_post.tcl $folder] "startup_post: $pattern"
}

set missing [startup_case missing [list $fast]]
file delete [file join $missing startup_clock.txt]
check_refusal startup_missing_clock {run_post startup_post.tcl $missing} \
    "startup_post: *startup_clock.txt: file is missing"

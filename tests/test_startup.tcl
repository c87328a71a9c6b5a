# ------------------------------------------------------------------------------
# test_startup.tcl        Settle times of startup_post
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- fixtures
# The supply ramps to 1.8 V in 0.9 us and passes 1.7 V at 0.85 us. The
# record is 5 us long with a 5 ns step.
set supply_time 0.85e-6
set record_end  5e-6

proc supply {t} {
    return [expr {min(1.8, 1.8 * $t / 0.9e-6)}]
}

proc exponential {t start tau final} {
    if {$t <= $start} {
        return 0.0
    }
    return [expr {$final * (1 - exp(-($t - $start) / $tau))}]
}

# A lock that holds 0.2 above its final value until it locks and then
# dithers by 0.02 about it, as a triangular mean of its codes would.
proc lock {t locked final} {
    if {$t < $locked} {
        return [expr {$final + 0.2}]
    }
    return [expr {$final + (int($t / 20e-9) % 2 ? 0.02 : -0.02)}]
}

proc ramp {t final} {
    return [expr {$t <= $::supply_time ? 0.0 :
        $final * ($t - $::supply_time) / ($::record_end - $::supply_time)}]
}

# Columns are {name expression final}; the expression sees t.
proc startup_case {name columns {vdd_scale 1.0}} {
    set folder [case_folder startup_$name]
    set names  {time vdd}
    set finals [dict create]
    foreach column $columns {
        lassign $column label expression final
        lappend names $label
        dict set finals $label $final
    }

    set rows {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t   [expr {$k * 5e-9}]
        set row [list $t [expr {$vdd_scale * [supply $t]}]]
        foreach column $columns {
            lappend row [expr [lindex $column 1]]
        }
        lappend rows $row
    }
    write_wave [file join $folder startup.txt] $names $rows
    write_values [file join $folder startup_final.txt] $finals
    return $folder
}

# ---------------------------------------------------------------- exponential
# A first-order step of time constant tau starting at 1.7 V settles to 1 %
# after tau ln(100).
set first_order [run_post startup_post.tcl [startup_case first_order {
    {ibias {[exponential $t 0.85e-6 0.3e-6 20e-6]} 20e-6}
}]]
check_near startup_exponential {figure $first_order settle_ibias_us} [expr {0.3 * log(100)}] [expr {0.02 * 0.3 * log(100)}]
check_near startup_worst_one   {figure $first_order settle_us}       [expr {0.3 * log(100)}] [expr {0.02 * 0.3 * log(100)}]

# Twice the step against its final value gives a band of 2 % of the step.
set falling [run_post startup_post.tcl [startup_case falling {
    {vlock {[expr {1.2 - [exponential $t 0.85e-6 0.2e-6 0.4]}]} 0.8}
}]]
check_near startup_falling {figure $falling settle_vlock_us} [expr {0.2 * log(50)}] [expr {0.02 * 0.2 * log(50)}]

# ---------------------------------------------------------------- lock against its own final value
set high_lock [run_post startup_post.tcl [startup_case high_lock {{lock {[lock $t 2.35e-6 3.82]} 3.82}}]]
set low_lock  [run_post startup_post.tcl [startup_case low_lock  {{lock {[lock $t 2.35e-6 3.74]} 3.74}}]]
check_near startup_lock_382 {figure $high_lock settle_lock_us} 1.5 0.01
check_near startup_lock_374 {figure $low_lock  settle_lock_us} 1.5 0.01

# ---------------------------------------------------------------- ramp
set ramp [run_post startup_post.tcl [startup_case ramp {{span {[ramp $t 2.0]} 2.0}}]]
check_near startup_ramp_end {figure $ramp settle_span_us} [expr {0.99 * 4.15}] 0.01

# ---------------------------------------------------------------- worst of two, both orders
set fast {ibias {[exponential $t 0.85e-6 0.1e-6 20e-6]} 20e-6}
set slow {vlock {[exponential $t 0.85e-6 0.5e-6 0.6]} 0.6}
set fast_first [run_post startup_post.tcl [startup_case fast_first [list $fast $slow]]]
set slow_first [run_post startup_post.tcl [startup_case slow_first [list $slow $fast]]]
foreach {label result} [list fast_first $fast_first slow_first $slow_first] {
    check_near startup_${label}_worst {figure $result settle_us}       [expr {0.5 * log(100)}] 0.02
    check_near startup_${label}_fast  {figure $result settle_ibias_us} [expr {0.1 * log(100)}] 0.005
    check_near startup_${label}_slow  {figure $result settle_vlock_us} [expr {0.5 * log(100)}] 0.02
}

# ---------------------------------------------------------------- settled before 1.7 V
set early [run_post startup_post.tcl [startup_case early {
    {ispan {[exponential $t 0.1e-6 0.05e-6 10e-6]} 10e-6}
    {vbias {0.7} 0.7}
}]]
check_near startup_early_settled {figure $early settle_ispan_us} 0.0 1e-12
check_near startup_early_flat    {figure $early settle_vbias_us} 0.0 1e-12
check_near startup_early_worst   {figure $early settle_us}       0.0 1e-12

# ---------------------------------------------------------------- refusals
check_refusal startup_never_settles {run_post startup_post.tcl [startup_case unsettled {
    {ibias {[exponential $t 0.85e-6 0.1e-6 20e-6]} 20e-6}
    {vlock {[ramp $t 0.6]} 0.7}
}]} "startup_post: startup.txt: vlock never settles*"

check_refusal startup_low_supply {run_post startup_post.tcl [startup_case low_supply {
    {ibias {[exponential $t 0.85e-6 0.1e-6 20e-6]} 20e-6}
} 0.9]} "startup_post: startup.txt: supply never reaches 1.7 V"

set no_final [startup_case no_final [list $fast $slow]]
write_values [file join $no_final startup_final.txt] {ibias 20e-6}
check_refusal startup_no_final {run_post startup_post.tcl $no_final} "startup_post: *startup_final.txt: no value for vlock"

write_values [file join $no_final startup_final.txt] {ibias 20e-6 vlock 0.6 ispan 1e-6}
check_refusal startup_extra_final {run_post startup_post.tcl $no_final} "startup_post: startup_final.txt: ispan is not a column*"

write_values [file join $no_final startup_final.txt] {ibias 20e-6 vlock 0.6x}
check_refusal startup_garbled_final {run_post startup_post.tcl $no_final} "startup_post: *(vlock): '0.6x' is not a number"

write_values [file join $no_final startup_final.txt] {ibias 20e-6 vlock 0}
check_refusal startup_zero_final {run_post startup_post.tcl $no_final} "startup_post: startup.txt: vlock final value is zero*"

set raw_name [startup_case raw_name {{v(vlock) {0.6} 0.6}}]
check_refusal startup_raw_name {run_post startup_post.tcl $raw_name} "startup_post: startup.txt: column 'v(vlock)' is not a plain name*"

set supply_only [case_folder startup_supply_only]
write_wave [file join $supply_only startup.txt] {time vdd} {{0 0} {1e-6 1.8}}
write_values [file join $supply_only startup_final.txt] {vlock 0.6}
check_refusal startup_supply_only {run_post startup_post.tcl $supply_only} "startup_post: startup.txt: no monitored column*"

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
file delete [file join $missing startup_final.txt]
check_refusal startup_missing_final {run_post startup_post.tcl $missing} "startup_post: *startup_final.txt: file is missing"

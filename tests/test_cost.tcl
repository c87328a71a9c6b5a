# ------------------------------------------------------------------------------
# test_cost.tcl        CPU table of cost.tcl
# ------------------------------------------------------------------------------

source [file join $root tools cost.tcl]

# ---------------------------------------------------------------- fixtures
set cost_tran_deck "tran run\n.control\ntran 0.25n 1u\nprint cpu_seconds\n.endc\n.end\n"
set cost_op_deck   "op run\n.control\nop\n.endc\n.end\n"
set cost_steps_deck "tran run\n.control\ntran 0.25n 1u\nrusage traniter tranpoints\nprint cpu_seconds\n.endc\n.end\n"

proc cost_log {seconds {analysis transient} {steps ""}} {
    set text "Circuit: * run at tt\n\n"
    if {$analysis eq "transient"} {
        append text "Initial Transient Solution\n--------------------------\n\n"
    }
    append text "vdd                1.8\n"
    append text $steps
    if {$seconds ne ""} {
        append text "cpu_seconds = $seconds\n"
    }
    append text "Note: Simulation executed from .control section\n"
    return $text
}

# Writes ROOT/adc/spec/BENCH/RUN/{run.sp,run.log} for each {bench run log deck}.
proc cost_tree {name runs} {
    set base [case_folder cost_$name]
    foreach run $runs {
        lassign $run bench corner log deck
        set folder [file join $base adc spec $bench $corner]
        write_file [file join $folder run.log] $log
        if {$deck ne ""} {
            write_file [file join $folder run.sp] $deck
        }
    }
    return $base
}

proc cost_command {base} {
    set errors [file join $::scratch cost_stderr.txt]
    set status [catch {
        exec [info nameofexecutable] [file join $::root tools cost.tcl] $base 2> $errors
    } output]
    if {$status} {
        set output ""
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [dict create status $status output $output stderr $message]
}

proc cost_longest {base} {
    return [dict get [cost::summary [cost::find_runs $base]] longest bench]
}

# ---------------------------------------------------------------- known answer
set cost_known [cost_tree known [list \
    [list dc tt_vin_0.25 [cost_log 252] $cost_tran_deck] \
    [list testmode ss_cold [cost_log 4.8e+02] $cost_tran_deck] \
    [list noise tt [cost_log "" op] $cost_op_deck]]]

check_near cost_dc_minutes {
    cost::read_run [file join $cost_known adc spec dc tt_vin_0.25 run.log]
} 4.2 1e-9
check_near cost_ngspice_exponent {
    cost::read_run [file join $cost_known adc spec testmode ss_cold run.log]
} 8.0 1e-9
check_near cost_total {
    dict get [cost::summary [cost::find_runs $cost_known]] total
} 12.2 1e-9
check_equal cost_untimed {
    dict get [cost::summary [cost::find_runs $cost_known]] untimed
} 1
check_equal cost_names {
    set names {}
    foreach run [cost::find_runs $cost_known] {
        lappend names [dict get $run tree]/[dict get $run bench]/[dict get $run run]
    }
    set names
} {adc/spec/dc/tt_vin_0.25 adc/spec/noise/tt adc/spec/testmode/ss_cold}

# ---------------------------------------------------------------- command benches
proc cost_command_tree {name log} {
    set folder [file join [case_folder cost_$name] adc spec dc tt_vin_0.25]
    write_file [file join $folder command.log] $log
    return [file dirname [file dirname [file dirname [file dirname $folder]]]]
}

check_equal cost_command_log {
    set runs [cost::find_runs [cost_command_tree command_known \
        "power_mw = 1.45\nTransient iterations = 85481\nTransient timepoints = 15728\ncpu_seconds = 450.0\n"]]
    set run [lindex $runs 0]
    list [llength $runs] [dict get $run bench] [format %.2f [dict get $run minutes]] \
        [dict get $run iterations] [dict get $run points]
} {1 dc 7.50 85481 15728}
check_error cost_command_no_time {
    cost::find_runs [cost_command_tree command_untimed "power_mw = 1.45\n"]
} {*command bench without a cpu_seconds line*}

# ---------------------------------------------------------------- longest, both orders
check_equal cost_longest_last {
    cost_longest [cost_tree longest_last [list \
        [list alpha tt [cost_log 100] $cost_tran_deck] \
        [list beta tt [cost_log 700] $cost_tran_deck]]]
} beta
check_equal cost_longest_first {
    cost_longest [cost_tree longest_first [list \
        [list alpha tt [cost_log 700] $cost_tran_deck] \
        [list beta tt [cost_log 100] $cost_tran_deck]]]
} alpha

# ---------------------------------------------------------------- table and command
check_equal cost_command_known {
    set result [cost_command $cost_known]
    list [dict get $result status] \
        [regexp -line {^adc/spec\s+testmode\s+ss_cold\s+8\.00\s+-\s+-$} [dict get $result output]] \
        [regexp -line {^adc/spec\s+noise\s+tt\s+untimed\s+-\s+-\s+no transient$} [dict get $result output]] \
        [regexp -line {^total of 2 timed runs\s+12\.20$} [dict get $result output]] \
        [regexp -line {^longest: testmode ss_cold\s+8\.00$} [dict get $result output]]
} {0 1 1 1 1}
check_equal cost_over_budget {
    set cost_folder [cost_tree over [list [list ring ff_hot [cost_log 781] $cost_tran_deck]]]
    regexp -line {^\S+\s+ring\s+ff_hot\s+13\.02\s+-\s+-\s+over 12$} [cost::table [cost::find_runs $cost_folder]]
} 1

# ---------------------------------------------------------------- missing and garbled input
check_error cost_missing_line {
    cost::find_runs [cost_tree missing [list [list dc tt [cost_log ""] $cost_tran_deck]]]
} {*transient run without a cpu_seconds line*}
check_error cost_missing_line_deck_only {
    cost::find_runs [cost_tree deck_only [list \
        [list dc tt "Circuit: * run at tt\n" $cost_tran_deck]]]
} {*transient run without a cpu_seconds line*}
check_error cost_missing_root {
    cost::find_runs [file join $scratch cost_nowhere]
} {*no run folders*}
check_error cost_empty_root {
    cost::find_runs [case_folder cost_empty]
} {*no run.log*}
check_error cost_only_untimed {
    cost::summary [cost::find_runs [cost_tree untimed [list \
        [list noise tt [cost_log "" op] $cost_op_deck]]]]
} {*no run carries a CPU time*}
check_error cost_garbled_value {
    cost::find_runs [cost_tree garbled [list [list dc tt [cost_log 1.2.3] $cost_tran_deck]]]
} {*'1.2.3' is not a CPU time*}
check_error cost_nan {
    cost::find_runs [cost_tree nan [list [list dc tt [cost_log nan] $cost_tran_deck]]]
} {*'nan' is not a CPU time*}
check_error cost_negative {
    cost::find_runs [cost_tree negative [list [list dc tt [cost_log -5] $cost_tran_deck]]]
} {*'-5' is not a CPU time*}
check_error cost_cut_line {
    cost::find_runs [cost_tree cut [list [list dc tt [cost_log ""]cpu_seconds $cost_tran_deck]]]
} {*garbled*}
check_error cost_twice {
    cost::find_runs [cost_tree twice [list \
        [list dc tt "[cost_log 10][cost_log 20]" $cost_tran_deck]]]
} {*printed 2 times*}
check_equal cost_command_fails {
    set result [cost_command [cost_tree command_missing [list \
        [list dc tt [cost_log 60] $cost_tran_deck] \
        [list testmode tt [cost_log ""] $cost_tran_deck]]]]
    list [dict get $result status] [dict get $result output] \
        [string match {*testmode*transient run without a cpu_seconds line*} [dict get $result stderr]]
} {1 {} 1}

# ---------------------------------------------------------------- recorded log
check_near cost_recorded_log {
    set cost_folder [case_folder cost_recorded]
    set folder [file join $cost_folder adc spec testmode tt]
    file mkdir $folder
    file copy [file join $cases cost_testmode_log.txt] [file join $folder run.log]
    dict get [lindex [cost::find_runs $cost_folder] 0] minutes
} [expr {664.0 / 60}] 1e-9

# ---------------------------------------------------------------- step counts
proc cost_steps {iterations points} {
    return "Transient iterations = $iterations\n\nTransient timepoints = $points\n\n"
}

set cost_counted [cost_tree counted [list \
    [list dc ff_cold [cost_log 495 transient [cost_steps 56831 4510]] $cost_steps_deck] \
    [list ring tt [cost_log 132 transient [cost_steps 9424 1422]] $cost_steps_deck]]]

check_equal cost_steps_known {
    set counts {}
    foreach run [cost::find_runs $cost_counted] {
        lappend counts [dict get $run bench] [dict get $run iterations] [dict get $run points]
    }
    set counts
} {dc 56831 4510 ring 9424 1422}
check_equal cost_steps_table {
    set table [cost::table [cost::find_runs $cost_counted]]
    list [regexp -line {^adc/spec\s+dc\s+ff_cold\s+8\.25\s+56831\s+4510$} $table] \
        [regexp -line {^adc/spec\s+ring\s+tt\s+2\.20\s+9424\s+1422$} $table]
} {1 1}
check_equal cost_steps_not_asked {
    set counts [cost::read_steps [file join $cost_known adc spec dc tt_vin_0.25 run.log]]
    dict size $counts
} 0
check_error cost_steps_missing {
    cost::find_runs [cost_tree steps_missing [list \
        [list dc tt [cost_log 60] $cost_steps_deck]]]
} {*rusage but the log has no 'Transient iterations' line*}
check_error cost_steps_half {
    cost::find_runs [cost_tree steps_half [list \
        [list dc tt [cost_log 60 transient "Transient iterations = 100\n"] $cost_tran_deck]]]
} {*only one of*}
check_error cost_steps_garbled {
    cost::find_runs [cost_tree steps_garbled [list \
        [list dc tt [cost_log 60 transient [cost_steps 1.5e3 20]] $cost_steps_deck]]]
} {*'1.5e3' is not a count*}
check_error cost_steps_cut {
    cost::find_runs [cost_tree steps_cut [list \
        [list dc tt [cost_log 60 transient "Transient iterations\nTransient timepoints = 20\n"] $cost_steps_deck]]]
} {*'Transient iterations' line is garbled*}
check_error cost_steps_twice {
    cost::find_runs [cost_tree steps_twice [list \
        [list dc tt [cost_log 60 transient "[cost_steps 10 5][cost_steps 20 6]"] $cost_steps_deck]]]
} {*printed 2 times*}

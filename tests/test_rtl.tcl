# ------------------------------------------------------------------------------
# test_rtl.tcl        Figures of the logic bench and reset test
# ------------------------------------------------------------------------------

source [file join $root tools rtl.tcl]

proc rtl_case {name} {
    return [measure::read_text [file join $::cases $name]]
}

set logic_names {failures count_a count_b kv_mhz_per_v}
set reset_names {unknown_outputs samples sequences}

# ---------------------------------------------------------------- logic bench
set logic [rtl::read_figures [rtl_case logic_known.txt] $logic_names "logic_tb finished"]
check_equal rtl_logic_failures {rtl::count $logic failures}      0
check_equal rtl_logic_count_a  {rtl::count $logic count_a}       358
check_equal rtl_logic_count_b  {rtl::count $logic count_b}       665
check_near  rtl_logic_kv       {dict get $logic kv_mhz_per_v}    31.9792 1e-9

set failing [rtl::read_figures [rtl_case logic_failing.txt] $logic_names "logic_tb finished"]
check_equal rtl_logic_failing  {rtl::count $failing failures}    2

check_error rtl_logic_unfinished {rtl::read_figures [rtl_case logic_unfinished.txt] $logic_names "logic_tb finished"} \
    "*did not finish*"
check_error rtl_logic_garbled    {rtl::read_figures [rtl_case logic_garbled.txt] $logic_names "logic_tb finished"} \
    "failures: 'O' is not a number"
check_error rtl_logic_missing    {rtl::read_figures [rtl_case logic_missing.txt] $logic_names "logic_tb finished"} \
    "no figure kv_mhz_per_v*"
check_error rtl_logic_twice      {rtl::read_figures [rtl_case logic_twice.txt] $logic_names "logic_tb finished"} \
    "failures is printed twice"
check_error rtl_logic_empty      {rtl::read_figures [rtl_case empty.txt] $logic_names "logic_tb finished"} \
    "*did not finish*"

# ---------------------------------------------------------------- reset test
set reset [rtl::read_figures [rtl_case reset_known.txt] $reset_names "reset_tb finished"]
check_equal rtl_reset_unknown  {rtl::count $reset unknown_outputs} 2
check_equal rtl_reset_samples  {rtl::count $reset samples}         24072

check_error rtl_reset_negative {rtl::count [rtl::read_figures [rtl_case reset_negative.txt] $reset_names "reset_tb finished"] unknown_outputs} \
    "*-1.0 is not a count"
check_error rtl_reset_fraction {rtl::count [rtl::read_figures [rtl_case reset_fraction.txt] $reset_names "reset_tb finished"] unknown_outputs} \
    "*2.5 is not a count"

# ---------------------------------------------------------------- runs
check_error rtl_execute_missing {rtl::execute test [file join $scratch rtl missing.txt] 10 nosuchtool} \
    "*nosuchtool is not installed"
file mkdir [file join $scratch rtl]
check_error rtl_execute_exit    {rtl::execute test [file join $scratch rtl exit.txt] 10 sh -c "echo broken; exit 3"} \
    "test failed (exit 3):\nbroken"
check_error rtl_execute_timeout {rtl::execute test [file join $scratch rtl slow.txt] 1 sleep 5} \
    "test: stopped after 1 s"
check_equal rtl_execute_output  {string trim [rtl::execute test [file join $scratch rtl echo.txt] 10 echo done]} done
check_near  measure_cpu_seconds     {expr {[measure::cpu_seconds] >= 0}} 1 0

# ---------------------------------------------------------------- bench runner
proc rtl_bench_refusal {args} {
    set ::env(SIGNOFF_DIR) [case_folder rtl_bench]
    set status [catch {exec [info nameofexecutable] [file join $::root tools rtl_bench.tcl] {*}$args} output]
    if {!$status} {
        error "exit 0: $output"
    }
    return [lsearch -inline [split [string trim $output] "\n"] "rtl_bench:*"]
}

# A refused command bench still prints its CPU time for the cost table.
check_equal rtl_bench_refusal_timed {
    set ::env(SIGNOFF_DIR) [case_folder rtl_bench]
    catch {exec [info nameofexecutable] [file join $::root tools rtl_bench.tcl] nosuchbench 2>/dev/null} output
    regexp -line {^cpu_seconds = [0-9.]+$} $output
} 1

check_equal rtl_bench_unknown {rtl_bench_refusal nosuchbench} "rtl_bench: usage: rtl_bench.tcl logic|reset"
check_equal rtl_bench_no_name {rtl_bench_refusal}             "rtl_bench: usage: rtl_bench.tcl logic|reset"

# ------------------------------------------------------------------------------
# rtl_bench.tcl        tm_ctrl logic bench and reset test in Icarus
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] rtl.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# ---------------------------------------------------------------- benches
set benches [dict create \
    logic [dict create \
        top      logic_tb \
        sources  {rtl/tm_ctrl.sv model/adc_model.sv benches/logic_tb.sv} \
        inputs   {tests/cases/model_nominal.params} \
        defines  [list MODEL_PARAMS=\"[file join $root tests cases model_nominal.params]\"] \
        counts   {failures count_a count_b} \
        figures  {kv_mhz_per_v}] \
    reset [dict create \
        top      reset_tb \
        sources  {rtl/tm_ctrl.sv benches/reset_tb.sv} \
        inputs   {} \
        defines  {} \
        counts   {unknown_outputs samples sequences} \
        figures  {}]]

set bench [lindex $argv 0]

measure::timed_run rtl_bench {
    if {[llength $argv] != 1 || ![dict exists $benches $bench]} {
        error "usage: rtl_bench.tcl [join [dict keys $benches] |]"
    }
    set setup  [dict get $benches $bench]
    set folder [measure::environment SIGNOFF_DIR]

    # ---------------------------------------------------------------- build
    set sources {}
    foreach file [concat [dict get $setup sources] [dict get $setup inputs]] {
        set path [file join $root $file]
        if {![file exists $path]} {
            error "$file is missing"
        }
        if {$file in [dict get $setup sources]} {
            lappend sources $path
        }
    }
    set defines {}
    foreach define [dict get $setup defines] {
        lappend defines -D$define
    }
    set image [file join $folder $bench.vvp]
    file delete $image
    rtl::execute "iverilog" [file join $folder ${bench}_build.log] 120 \
        iverilog -g2012 -Wall -s [dict get $setup top] {*}$defines -o $image {*}$sources

    # ---------------------------------------------------------------- run
    set text [rtl::execute "vvp" [file join $folder $bench.log] 600 vvp -n $image]
    set counts [dict get $setup counts]
    set figures [rtl::read_figures $text [concat $counts [dict get $setup figures]] \
        "[dict get $setup top] finished"]

    foreach name $counts {
        measure::report $name [rtl::count $figures $name]
    }
    foreach name [dict get $setup figures] {
        measure::report $name [dict get $figures $name]
    }
}

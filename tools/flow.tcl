# ------------------------------------------------------------------------------
# flow.tcl        tm_ctrl through the stock flow, then its slack
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] rtl.tcl]
source [file join [file dirname [info script]] flow_report.tcl]

set root   [file normalize [file join [file dirname [info script]] ..]]
set design [file join $root flow tm_ctrl]

# ---------------------------------------------------------------- corners
# ss at 100 C and 1.60 V and ff at -40 C and 1.95 V are the kit's Liberty
# files outside the 1.7 to 1.9 V and -40 to 125 C range on the slow and fast
# sides; the kit has no 125 C view.
set corners {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}

measure::timed_run flow {
    set folder  [file normalize [measure::environment SIGNOFF_DIR]]
    set home    [measure::environment FLOW_HOME]
    set liberty [file join [measure::environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd lib]

    # ---------------------------------------------------------------- stock flow
    set variables [list CORNERS=[dict keys $corners]]
    dict for {corner file} $corners {
        set path [file join $liberty $file]
        if {![file exists $path]} {
            error "$path is missing"
        }
        lappend variables [string toupper $corner]_LIB_FILES=$path
    }
    foreach stage {logs objects reports results} {
        file delete -force [file join $folder $stage]
    }
    rtl::execute "stock flow" [file join $folder flow.log] 3600 \
        make -C $folder -f [file join $home Makefile] \
        DESIGN_CONFIG=[file join $design config.mk] WORK_HOME=$folder {*}$variables finish

    set results [file join $folder results sky130hd tm_ctrl base]
    set reports [file join $folder reports sky130hd tm_ctrl base]
    set logs    [file join $folder logs sky130hd tm_ctrl base]

    # ---------------------------------------------------------------- routing
    set route [flow::route_violations [file join $reports 5_route_drc.rpt] \
        [file join $logs 5_2_route.log]]

    # ---------------------------------------------------------------- slack
    # Each corner is timed alone on the routed design and its extraction.
    set ::env(SLACK_ODB)  [file join $results 6_final.odb]
    set ::env(SLACK_SPEF) [file join $results 6_final.spef]
    set ::env(SLACK_SDC)  [file join $design constraint.sdc]
    foreach {corner file} $corners {
        set ::env(SLACK_CORNER)  $corner
        set ::env(SLACK_LIBERTY) [file join $liberty $file]
        set ::env(SLACK_REPORT)  [file join $folder slack_$corner.txt]
        file delete $::env(SLACK_REPORT)
        rtl::execute "timing at $corner" [file join $folder slack_$corner.log] 600 \
            openroad -no_init -threads 1 -exit [file join $design slack.tcl]
        set slack($corner) [flow::read_slack $::env(SLACK_REPORT) $corner]
    }

    measure::report route_violations [dict get $route total]
    measure::report setup_slow_ns    [dict get $slack(slow) setup_ns]
    measure::report hold_slow_ns     [dict get $slack(slow) hold_ns]
    measure::report setup_fast_ns    [dict get $slack(fast) setup_ns]
    measure::report hold_fast_ns     [dict get $slack(fast) hold_ns]
    measure::report cells            [dict get $slack(slow) cells]
    measure::report area_um2         [dict get $slack(slow) area_um2]
}

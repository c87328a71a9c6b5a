# ------------------------------------------------------------------------------
# test_curve_plot.tcl        Curves read by curve_plot.tcl
# ------------------------------------------------------------------------------

source [file join $root tools curve_plot.tcl]

set folder [case_folder curve_plot]
set lines {"# block parameters" "corner ss_hot" "vdd_v 1.7" "curve_points 2"
    "curve_v_00 -0.5" "curve_hz_00 2.5e6" "curve_v_01 0.5" "curve_hz_01 31e6"}
write_file [file join $folder good.params] "[join $lines \n]\n"
write_file [file join $folder short.params] "[join [lrange $lines 0 end-1] \n]\n"
write_file [file join $folder garbled.params] "[join [lreplace $lines end end {curve_hz_01 31e6x}] \n]\n"

check_equal curve_plot_known {curve_of [file join $folder good.params]} {ss_hot {{-0.5 2.5} {0.5 31.0}}}
check_error curve_plot_short   {curve_of [file join $folder short.params]}   "*no value for curve_hz_01*"
check_error curve_plot_garbled {curve_of [file join $folder garbled.params]} "*not a number*"
check_error curve_plot_missing {curve_of [file join $folder none.params]}    "*missing*"

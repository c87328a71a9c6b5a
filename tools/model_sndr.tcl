# ------------------------------------------------------------------------------
# model_sndr.tcl        Model SNDR of one tone, with its spectrum plot
# ------------------------------------------------------------------------------
# tclsh tools/model_sndr.tcl PARAMS TONE AMP FOLDER, TONE as 101k or 1.5M, AMP in dBFS

source [file join [file dirname [info script]] model.tcl]

measure::run model_sndr {
    if {[llength $argv] != 4} {
        error "usage: model_sndr.tcl PARAMS TONE AMP FOLDER"
    }
    lassign $argv params tone amp folder
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed, so the spectrum cannot be drawn"
    }

    set result [model::tone_sndr $params [file join $folder run] $tone $amp]
    dict with result {}

    # ---------------------------------------------------------------- spectrum
    # Bins are scaled so that the signal's three bins read the tone's level.
    # Bin 1 holds the window's leak of the mean code and is left out.
    set powers [model::spectrum [lrange $codes $model::settle \
        [expr {$model::settle + $model::record - 1}]]]
    set signal 0.0
    foreach k [list [expr {$bin - 1}] $bin [expr {$bin + 1}]] {
        set signal [expr {$signal + [lindex $powers $k]}]
    }
    set data [file join $folder spectrum.dat]
    set channel [open $data w]
    for {set k 2} {$k < [llength $powers]} {incr k} {
        set power [expr {max([lindex $powers $k], 1.0e-30 * $signal)}]
        puts $channel [format "%.6e %.3f" [expr {[model::bin_frequency $k] / 1.0e6}] \
            [expr {10.0 * log10($power / $signal) + $amp}]]
    }
    close $channel

    # ---------------------------------------------------------------- plot
    set picture [file join $folder spectrum.png]
    set title [format "Model, %s: %.4g kHz at %s dBFS, SNDR %.1f dB in 1 MHz" \
        [file tail $params] [expr {$tone_hz / 1.0e3}] $amp $sndr_db]
    set script [file join $folder spectrum.gp]
    set channel [open $script w]
    puts $channel [join [list \
        "set terminal pngcairo size 640,400 font ',9'" \
        "set output '$picture'" \
        "set title '$title' noenhanced" \
        "set logscale x" \
        "set xrange \[0.01:32\]" \
        "set yrange \[-160:0\]" \
        "set xlabel 'Frequency (MHz)'" \
        "set ylabel 'Power in a bin (dBFS)'" \
        "set grid" \
        "set arrow from 1, graph 0 to 1, graph 1 nohead dashtype 2" \
        "plot '$data' using 1:2 with lines linewidth 1 notitle"] "\n"]
    close $channel
    measure::draw $script $picture

    puts "spectrum: $picture"
    measure::report a       $a
    measure::report tone_hz $tone_hz
    measure::report sndr_db $sndr_db
}

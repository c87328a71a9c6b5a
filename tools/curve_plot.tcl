# ------------------------------------------------------------------------------
# curve_plot.tcl        Tuning curves of the model's parameter files
# ------------------------------------------------------------------------------
# tclsh tools/curve_plot.tcl PICTURE PARAMS...

source [file join [file dirname [info script]] measure.tcl]

# The corner name and the curve of one parameter file.
proc curve_of {path} {
    set corner ""
    set values [dict create]
    foreach line [measure::read_lines $path] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> name text]} {
            error "$path: expected 'name value', found '$line'"
        }
        if {$name eq "corner"} {
            set corner $text
        } elseif {[string match curve_* $name]} {
            dict set values $name [measure::number $text "$path ($name)"]
        }
    }
    if {$corner eq "" || ![dict exists $values curve_points]} {
        error "$path: no corner or no curve_points"
    }
    set points {}
    for {set i 0} {$i < int([dict get $values curve_points])} {incr i} {
        foreach key [list [format curve_v_%02d $i] [format curve_hz_%02d $i]] {
            if {![dict exists $values $key]} {
                error "$path: no value for $key"
            }
        }
        lappend points [list [dict get $values [format curve_v_%02d $i]] \
            [expr {[dict get $values [format curve_hz_%02d $i]] / 1.0e6}]]
    }
    return [list $corner $points]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    measure::run curve_plot {
        if {[llength $argv] < 2} {
            error "usage: curve_plot.tcl PICTURE PARAMS..."
        }
        set picture [file normalize [lindex $argv 0]]
        set folder [file normalize [file join build curve_plot]]
        file mkdir $folder

        set plots {}
        foreach path [lrange $argv 1 end] {
            lassign [curve_of $path] corner points
            set data [file join $folder $corner.dat]
            set channel [open $data w]
            foreach point $points {
                puts $channel [format "%.5f %.4f" {*}$point]
            }
            close $channel
            lappend plots "'$data' using 1:2 with linespoints pointsize 0.6 title '$corner'"
        }

        set script [file join $folder curve.gp]
        set channel [open $script w]
        puts $channel [join [list \
            "set terminal pngcairo size 640,400 font ',9' noenhanced" \
            "set output '$picture'" \
            "set title 'Main ring against V-to-I control, range lock running (model characterisation)' noenhanced" \
            "set xlabel 'Differential control at the V-to-I gates (V)'" \
            "set ylabel 'Ring frequency (MHz)'" \
            "set grid" \
            "set key left top" \
            "set yrange \[0:34\]" \
            "set arrow from graph 0, first 32 to graph 1, first 32 nohead dashtype 2" \
            "plot [join $plots {, }]"] "\n"]
        close $channel
        measure::draw $script $picture
        measure::report curves [expr {[llength $argv] - 1}]
    }
}

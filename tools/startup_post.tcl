# ------------------------------------------------------------------------------
# startup_post.tcl        Settle times after the supply ramp
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set supply_level 1.7
set tolerance    0.01

measure::run startup_post {
    set wave [measure::read_wave [measure::signoff_file startup.txt]]
    set names [lrange [dict get $wave names] 2 end]
    if {[llength $names] == 0} {
        error "startup.txt: no monitored column after time and vdd"
    }
    foreach name $names {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "startup.txt: column '$name' is not a plain name (name it with let)"
        }
    }
    set finals [measure::read_values [measure::signoff_file startup_final.txt] $names]
    foreach name [dict keys $finals] {
        if {$name ni $names} {
            error "startup_final.txt: $name is not a column of startup.txt"
        }
    }

    # ---------------------------------------------------------------- supply
    set times [measure::column $wave 0]
    if {[catch {measure::first_reach $times [measure::column $wave 1] $supply_level} supply_time]} {
        error "startup.txt: supply never reaches $supply_level V"
    }

    # ---------------------------------------------------------------- settling
    set worst 0.0
    set index 2
    foreach name $names {
        set values [measure::column $wave $index]
        if {[catch {measure::settle_time $times $values [dict get $finals $name] $tolerance} settled]} {
            error "startup.txt: $name $settled"
        }
        set micro [expr {max(0.0, $settled - $supply_time) * 1.0e6}]
        measure::report settle_${name}_us $micro
        set worst [expr {max($worst, $micro)}]
        incr index
    }
    measure::report settle_us $worst
}

# ------------------------------------------------------------------------------
# deck.tcl        Command-bench decks from the project's benches
# ------------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval deck {}

# ---------------------------------------------------------------- composing
# A command bench simulates the corner's models and the listed cells through
# the header and netlist that sign-off writes. The bench file keeps its own
# .include of the parent cells, so that it also runs by hand; here each
# parent is read in, and an .include that reaches a cell the netlist already
# defines is dropped, so that the listed schematic or its patched copy is
# the one simulated.
proc deck::subckt_names {text} {
    set names {}
    foreach {match name} [regexp -all -inline -line {^\s*\.subckt\s+(\S+)} [string tolower $text]] {
        lappend names $name
    }
    return $names
}

# The text of an included file with its own includes resolved, or nothing
# when the netlist already defines every subcircuit in it.
proc deck::included {path known} {
    set text  [measure::read_text $path]
    set names [subckt_names $text]
    if {[llength $names] == 0} {
        error "$path defines no subcircuit"
    }
    if {[llength [lmap name $names {expr {$name in $known ? [continue] : $name}}]] == 0} {
        return {}
    }

    set result [list "* ---- [file tail $path]"]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            set inner [included [file normalize [file join [file dirname $path] $name]] $known]
            if {$inner ne {}} {
                lappend result $inner
            }
        } else {
            lappend result $line
        }
    }
    return [join $result "\n"]
}

# Overrides go just ahead of .control, where the last .param wins.
proc deck::compose {bench header netlist overrides} {
    set known [subckt_names [measure::read_text $netlist]]
    set lines [split [measure::read_text $bench] "\n"]
    set title [lindex $lines 0]
    set body {}
    set placed 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            set inner [included [file normalize [file join [file dirname $bench] $name]] $known]
            if {$inner ne {}} {
                lappend body $inner
            }
            continue
        }
        if {!$placed && [regexp -nocase {^\s*\.control\M} $line]} {
            foreach {name value} $overrides {
                lappend body ".param $name = $value"
            }
            set placed 1
        }
        lappend body $line
    }
    if {!$placed} {
        error "$bench: no .control section"
    }
    return [join [list $title ".include \"$header\"" ".include \"$netlist\"" {*}$body] "\n"]
}

# ---------------------------------------------------------------- running
# ngspice runs in the deck's folder, where the deck writes its records. It
# keeps going after many faults, so its log is searched for the lines that
# void a run, as well as its exit status.
proc deck::run {deck log {may_fail {}}} {
    set here [pwd]
    set log [file normalize $log]
    cd [file dirname [file normalize $deck]]
    set status [catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $here
    set text [measure::read_text $log]
    if {$status} {
        error "ngspice failed on [file tail $deck]: [string range $message 0 200]; see $log"
    }
    if {[llength [set errors [errors $text $may_fail]]] > 0} {
        error "[file tail $deck]: '[lindex $errors 0]'; see $log"
    }
    return $text
}

# Lines of an ngspice log that void its results. A measure named in may_fail
# may fail, because the deck gives it a value of its own beforehand.
proc deck::errors {text {may_fail {}}} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(?:Error: measure\s+(\S+)\s|meas\s+\S+\s+(\S+)\s.*failed!)} $line -> first second]
                && "$first$second" in $may_fail} {
            continue
        }
        if {[regexp {^\s*((Error|ERROR|Fatal|FATAL)\y(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|^Undefined parameter|Too (few|many) parameters for subcircuit|measure.*failed|^\s*meas\s.*failed!} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc deck::values {text} {
    set values [dict create]
    foreach {all name value} [regexp -all -inline -line \
            {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $text] {
        dict set values $name $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# deck.tcl        Command-bench decks from the project's benches
# ------------------------------------------------------------------------------

package require Tcl 8.6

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
    foreach {all name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

proc deck::read_file {path} {
    if {![file readable $path]} {
        error "$path: file is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc deck::inline {path defined {seen {}}} {
    set lines {}
    foreach line [split [read_file $path] "\n"] {
        if {![regexp -nocase {^\s*\.inc\w*\s+['"]?([^'"\s]+)} $line -> name]} {
            lappend lines $line
            continue
        }
        set target [file normalize [file join [file dirname $path] $name]]
        if {$target in $seen} {
            continue
        }
        set names [subckt_names [read_file $target]]
        set missing [lmap one $names {expr {$one in $defined ? [continue] : $one}}]
        if {[llength $names] > 0 && [llength $missing] == 0} {
            continue
        }
        lappend seen $target
        lappend lines "* ---- $name" [inline $target $defined $seen]
    }
    return [join $lines "\n"]
}

# Overrides go just ahead of .control, where the last .param wins.
proc deck::compose {bench header netlist overrides} {
    set defined [subckt_names [read_file $netlist]]
    set lines [split [inline $bench $defined] "\n"]
    set title [lindex $lines 0]
    set body {}
    set placed 0
    foreach line [lrange $lines 1 end] {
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
proc deck::run {deck log} {
    set here [pwd]
    set log [file normalize $log]
    cd [file dirname [file normalize $deck]]
    set status [catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $here
    set text [read_file $log]
    if {$status} {
        error "ngspice failed on [file tail $deck]: [string range $message 0 200]; see $log"
    }
    foreach pattern {
        {^\s*(Error|ERROR|Fatal|FATAL)\M}
        {^\s*error:}
        {Timestep too small}
        {simulation\(s\) aborted}
        {^\s*\S+\s*=\s*failed}
        {measure\s+\S+\s+failed}
    } {
        if {[regexp -line -nocase -- $pattern $text line]} {
            error "[file tail $deck]: '[string trim $line]'; see $log"
        }
    }
    return $text
}

proc deck::values {text} {
    set values [dict create]
    foreach {all name value} [regexp -all -inline -line \
            {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $text] {
        dict set values $name $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# dc_bench.tcl        Whole-circuit DC transfer, power and model agreement
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]
source [file join $root tools deck.tcl]
source [file join $root tools characterise.tcl]
source [file join $root tools model.tcl]
source [file join $root tools prelock.tcl]

proc setting {name default} {
    set key SIGNOFF_[string toupper $name]
    if {[info exists ::env($key)] && $::env($key) ne ""} {
        return [measure::number $::env($key) $key]
    }
    if {$default eq ""} {
        error "environment variable $key is not set"
    }
    return $default
}

# With --recover the converter first converts -0.25 V for 1 us, then takes
# -0.75 V, beyond full scale, for 1 us, and the codes are read at vin from
# 0.5 us plus 32 clocks after the overload. With --windows the record holds
# 480 clocks (7.5 us) after the 0.5 us pre-roll, so 41 windows that open 8
# clocks apart. Neither runs the model.
set recover [expr {$argv eq "--recover"}]
set windows [expr {$argv eq "--windows"}]
if {!$recover && !$windows && [llength $argv] > 0} {
    puts stderr "dc_bench: unknown arguments: $argv"
    exit 1
}

if {[catch {
    set dir [measure::environment SIGNOFF_DIR]

    set header  [measure::environment SIGNOFF_HEADER]
    set netlist [measure::environment SIGNOFF_NETLIST]

    # ---------------------------------------------------------------- lock alone
    set settled [prelock::start $root $dir $header $netlist]

    # ---------------------------------------------------------------- transistors
    set overrides [list vin [setting vin ""] overload [setting overload 0] exit [setting exit 0] \
        gap [setting gap 0] before [setting before 0] vover [setting vover 0.6]]
    if {$recover} {
        dict set overrides overload 1
        dict set overrides before   1
        dict set overrides vbefore  -0.25
        dict set overrides vover    -0.75
        dict set overrides windows  1
    }
    if {$windows} {
        dict set overrides windows 41
    }
    set text [deck::compose [file join $root benches dc.sp] $header $netlist $overrides]
    set text [prelock::insert $text [prelock::ic_lines [dict get $settled state] xdut.]]
    set channel [open [file join $dir dc_run.sp] w]
    puts $channel $text
    close $channel
    set log [deck::run [file join $dir dc_run.sp] [file join $dir dc_run.log]]
    set values [deck::values $log]
    foreach line [regexp -all -inline -line {^Transient (?:iterations|timepoints)\s*=.*$} $log] {
        puts $line
    }
    foreach name {power_mw vlock_start swing_exit_v} {
        if {![dict exists $values $name]} {
            error "dc_run.log: no value of $name"
        }
        puts [format "%s = %s" $name [dict get $values $name]]
    }

    # ---------------------------------------------------------------- codes
    if {[catch {exec tclsh [file join $root tools dc_post.tcl] 2>@1} output]} {
        error "dc_post: $output"
    }
    puts $output
    set circuit [deck::values $output]

    if {$recover || $windows} {
        puts [format "cpu_seconds = %.1f" [measure::cpu_seconds]]
        exit 0
    }

    # ---------------------------------------------------------------- model
    # The model runs from block runs at this corner and at the same input,
    # and its codes are averaged with the same window. Where the blocks
    # cannot be characterised, no agreement is printed, so its row fails as
    # not measured while the transistor figures above still stand.
    if {[catch {
        set figures [dict get [characterise::run [file join $dir char] $settled] figures]
        set model_mean [model::dc_mean [file join $dir char model.params] [file join $dir model] \
            [dict get $overrides vin]]
    } message]} {
        puts "note: agreement not measured, the model's characterisation or run at this corner failed:\
            [string map {"\n" " "} $message]"
    } else {
        set settings [measure::read_values [file join $dir dc.txt] {vin vref rin rs rref}]
        dict with settings {}
        puts [format "model_code_mean = %.6f" $model_mean]
        puts [format "model_a = %.6g" [dict get $figures a]]
        puts [format "agreement_mv = %.6g" [model::agreement_mv $model_mean \
            [dict get $circuit code_mean] $vin $vref $rin $rs $rref]]
    }
} message]} {
    puts [format "cpu_seconds = %.1f" [measure::cpu_seconds]]
    puts stderr "dc_bench: $message"
    exit 1
}

puts [format "cpu_seconds = %.1f" [measure::cpu_seconds]]

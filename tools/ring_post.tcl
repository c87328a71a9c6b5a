# ------------------------------------------------------------------------------
# ring_post.tcl        Ring rates at full steering both ways
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] prelock.tcl]

set hysteresis 0.04

# Rate over a window of the record, read with hysteresis; a ring that makes
# no steady rate there gives an error.
proc window_rate {times values from to hysteresis} {
    set inside_t {}
    set inside_v {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend inside_t $t
            lappend inside_v $v
        }
    }
    if {[llength $inside_t] < 2} {
        error "no time point between $from and $to s"
    }
    return [prelock::rate_mhz $inside_t $inside_v $hysteresis]
}

measure::run ring_post {
    set wave    [measure::read_wave [measure::signoff_file ring_wave.txt]]
    set windows [measure::read_values [measure::signoff_file ring_windows.txt] \
        {high_from high_to low_from low_to}]
    dict with windows {}
    set times   [measure::column $wave 0]
    set main    [measure::column $wave [measure::column_index $wave main]]
    set replica [measure::column $wave [measure::column_index $wave replica]]

    # ---------------------------------------------------------------- full steering up
    # The main ring must run here, so a stopped ring fails the run.
    if {[catch {window_rate $times $main $high_from $high_to $hysteresis} high]} {
        error "main ring at full steering: $high"
    }
    if {[catch {window_rate $times $replica $high_from $high_to $hysteresis} rate]} {
        error "replica: $rate"
    }

    # ---------------------------------------------------------------- full steering down
    # Here the main ring may stand still, which is no rate above the ceiling.
    if {[catch {window_rate $times $main $low_from $low_to $hysteresis} low]} {
        set low 0.0
    }

    measure::report fhigh_mhz $high
    measure::report flow_mhz $low
    measure::report freplica_mhz $rate
    measure::report fmax_mhz [expr {max($high, $low)}]
    measure::report main_to_replica_pct [expr {100.0 * ($high - $rate) / $rate}]
}

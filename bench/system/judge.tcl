# System run readings

namespace eval system {}

# The reading that the bench runs at one temperature
# Returns {label temperature requests reset ot_start expected}. Each
# request is a time at which sample rises. The second request of each pair
# comes while the first reading is busy. The run at 106 C has no reset: its
# flops start from initial conditions, with ot_latched high.
proc system::reading_case {temp} {
    set cases {
        hot  122 {1.5e-6 6e-6} 0.1e-6 0 {1 1}
        warm  98 {1.5e-6 6e-6} 0.1e-6 0 {0 0}
        held 106 {0.5e-6}      ""     1 {1}
    }
    if {![string is double -strict $temp]} {
        return -code error "temperature $temp is not a number"
    }
    foreach {label at requests reset ot_start expected} $cases {
        if {abs($temp - $at) < 1e-6} {
            return [list $label $at $requests $reset $ot_start $expected]
        }
    }
    return -code error "no system reading at $temp C; the readings are at 98 C, 106 C and 122 C"
}

# Judge one transient of the sequencer and the macro
# A reading ends when en falls. ot_latched and timeout are read 200 ns
# later. The macro's OT must already hold the expected level from 1 us
# after the last rise of VALID in that en pulse until en falls. The
# sequencer's outputs are sampled at every falling clock edge, and a
# level between 20% and 80% of the supply counts as unknown.
proc system::judge {table vdd expected} {
    set half [expr {$vdd / 2.0}]
    set time [waveform::column $table time]
    set start [lindex $time 0]
    set stop [lindex $time end]
    set signals {}
    foreach name {clk en valid ot ot_latched busy timeout} {
        dict set signals $name [waveform::column $table v($name)]
    }
    foreach value $expected {
        if {$value ni {0 1}} {
            return -code error "expected reading $value is not 0 or 1"
        }
    }

    set wrong 0
    set readings {}
    set delays {}
    set messages {}
    set rises [waveform::crossings $time [dict get $signals en] $half rise $start $stop]
    set falls [waveform::crossings $time [dict get $signals en] $half fall $start $stop]
    for {set index 0} {$index < [llength $expected]} {incr index} {
        set number [expr {$index + 1}]
        set expect [lindex $expected $index]
        if {$index >= [llength $falls]} {
            lappend messages "reading $number never ended"
            incr wrong
            continue
        }
        set fall [lindex $falls $index]
        set read_time [expr {$fall + 200e-9}]
        if {$read_time > $stop} {
            lappend messages "reading $number ended too late to read"
            incr wrong
            continue
        }

        # Latched reading
        set reading [expr {[waveform::value_at $time [dict get $signals ot_latched] $read_time] > $half ? 1 : 0}]
        set timed_out [expr {[waveform::value_at $time [dict get $signals timeout] $read_time] > $half ? 1 : 0}]
        lappend readings $reading
        if {$reading != $expect || $timed_out} {
            lappend messages "reading $number gave $reading with timeout $timed_out, expected $expect"
            incr wrong
            continue
        }

        # VALID within the en pulse, and OT from 1 us after it
        set rise ""
        foreach time_rise $rises {
            if {$time_rise < $fall} {
                set rise $time_rise
            }
        }
        if {$rise eq ""} {
            lappend messages "reading $number has no rise of en"
            incr wrong
            continue
        }
        set valid_rises [waveform::crossings $time [dict get $signals valid] $half rise $rise $fall]
        if {![llength $valid_rises]} {
            lappend messages "reading $number was latched without VALID"
            incr wrong
            continue
        }
        set validated [lindex $valid_rises end]
        lappend delays [expr {$fall - $validated}]
        set settled [expr {$validated + 1e-6}]
        if {$settled > $fall} {
            lappend messages [format "reading %d was latched %.3g us after VALID" $number [expr {($fall - $validated) * 1e6}]]
            incr wrong
            continue
        }
        set ot [dict get $signals ot]
        if {$expect} {
            set level [waveform::minimum $time $ot $settled $fall]
            set right [expr {$level > $half}]
        } else {
            set level [waveform::maximum $time $ot $settled $fall]
            set right [expr {$level < $half}]
        }
        if {!$right} {
            lappend messages [format "reading %d: OT reached %.3f V between 1 us after VALID and the fall of en" $number $level]
            incr wrong
        }
    }
    if {[llength $falls] > [llength $expected]} {
        lappend messages "[llength $falls] readings, expected [llength $expected]"
        incr wrong
    }

    # Sequencer outputs at every falling clock edge
    set unknown 0
    foreach edge [waveform::crossings $time [dict get $signals clk] $half fall $start $stop] {
        foreach name {en ot_latched busy timeout} {
            set level [waveform::value_at $time [dict get $signals $name] $edge]
            if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
                lappend messages [format "%s at %.3f V at %.4g us" $name $level [expr {$edge * 1e6}]]
                incr unknown
            }
        }
    }
    return [dict create wrong $wrong unknown $unknown readings $readings delays $delays messages $messages]
}

# Add up the runs and pick the least time from VALID to the read
proc system::summary {results} {
    set wrong 0
    set unknown 0
    set delays {}
    foreach result $results {
        incr wrong [dict get $result wrong]
        incr unknown [dict get $result unknown]
        lappend delays {*}[dict get $result delays]
    }
    if {![llength $delays]} {
        return -code error "no VALID rise was followed by a read"
    }
    return [dict create wrong $wrong unknown $unknown least_delay [tcl::mathfunc::min {*}$delays]]
}

# Find flop state changes away from a rising clock edge
# Each node is a flop's slave latch, which takes the master's value only
# while the clock is high and the master holds. So it can change only in
# the first nanoseconds after a rising clock edge. A change at any other
# time is a latch that ngspice flipped between clock edges (Design
# failures, "System run stopped at clock edges, and flops flipped between
# them"), and the run is void. window is how long after the clock's rise
# through half the supply a change still counts as clocked.
proc system::flips {table vdd nodes window} {
    if {$window <= 0} {
        return -code error "flip window $window is not positive"
    }
    set half [expr {$vdd / 2.0}]
    set time [waveform::column $table time]
    set start [lindex $time 0]
    set stop [lindex $time end]
    set edges [waveform::crossings $time [waveform::column $table v(clk)] $half rise $start $stop]
    set messages {}
    foreach node $nodes {
        set values [waveform::column $table $node]
        set changes [concat \
            [waveform::crossings $time $values $half rise $start $stop] \
            [waveform::crossings $time $values $half fall $start $stop]]
        foreach at [lsort -real $changes] {
            set last [lindex $edges [lsearch -bisect -real $edges $at]]
            if {$last eq ""} {
                lappend messages [format "%s changed at %.4f us, before the first rising clock edge" \
                    $node [expr {$at * 1e6}]]
            } elseif {$at - $last > $window} {
                lappend messages [format "%s changed at %.4f us, %.1f ns after the rising clock edge at %.4f us" \
                    $node [expr {$at * 1e6}] [expr {($at - $last) * 1e9}] [expr {$last * 1e6}]]
            }
        }
    }
    return $messages
}

# System run tests

package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench post waveform.tcl]
source [file join $root bench system netlist.tcl]
source [file join $root bench system judge.tcl]
source [file join $root bench system system.tcl]
source [file join $root tests scratch.tcl]
::tcltest::configure -verbose {pass error}

set scratch [scratch_folder system]
puts "Writing cases into $scratch"

# Levels of a logic signal
# Each edge is a time in us at which the signal toggles, starting low,
# with a ramp of 2 ns unless another is given. A list element {level value}
# holds the level from its time on until the next edge, for a signal caught
# halfway.
proc level_at {edges time {ramp 2e-9}} {
    set level 0.0
    set high 0
    foreach edge $edges {
        if {[llength $edge] == 2} {
            lassign $edge at value
            if {$time >= $at * 1e-6} {
                set level $value
            }
            continue
        }
        set at [expr {$edge * 1e-6}]
        if {$time >= $at + $ramp} {
            set high [expr {!$high}]
            set level [expr {$high ? 1.2 : 0.0}]
        } elseif {$time > $at} {
            set fraction [expr {($time - $at) / $ramp}]
            set level [expr {$high ? 1.2 * (1.0 - $fraction) : 1.2 * $fraction}]
            break
        } else {
            break
        }
    }
    return $level
}

# Write a run as wrdata writes it, sampled every 10 ns up to stop us
proc write_run {name signals stop} {
    set names {clk en valid ot ot_latched busy timeout}
    set lines [list "time [join [lmap name $names {string cat v( $name )}]]"]
    set steps [expr {int(round($stop * 100))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set time [expr {$step * 1e-8}]
        set row [format %.9e $time]
        foreach signal $names {
            append row [format " %.6e" [level_at [dict get $signals $signal] $time]]
        }
        lappend lines $row
    }
    return [write_case $name.txt "[join $lines \n]\n"]
}

# Clock edges of a 1 MHz clock, rising at 0.25 us
proc clock_edges {stop} {
    set edges {}
    for {set period 0} {$period + 0.25 < $stop} {incr period} {
        lappend edges [expr {$period + 0.25}] [expr {$period + 0.75}]
    }
    return $edges
}

# Two readings at 122 C: VALID rises 3.26 us and 3.76 us before en falls
set good [dict create \
    clk [clock_edges 29] \
    en {4.26 15.26 16.26 27.26} \
    valid {12.0 15.4 23.5 27.4} \
    ot {12.01 15.4 23.51 27.4} \
    ot_latched {15.26} \
    busy {3.26 27.26} \
    timeout {}]

proc judge_case {name changes expected {stop 29}} {
    global good
    set signals [dict merge $good $changes]
    set table [waveform::read_table [write_run $name $signals $stop]]
    return [system::judge $table 1.2 $expected]
}

proc brief {result} {
    list [dict get $result wrong] [dict get $result unknown] [dict get $result readings] \
        [lmap delay [dict get $result delays] {format %.3f [expr {$delay * 1e6}]}]
}

# Known answers
test judge-known "two right readings and their delays from VALID" -body {
    brief [judge_case good {} {1 1}]
} -result {0 0 {1 1} {3.260 3.760}}

test judge-expected-low "readings high where low was expected are wrong" -body {
    brief [judge_case good {} {0 0}]
} -result {2 0 {1 1} {}}

test judge-latched-low "a latch that stays low is wrong twice" -body {
    brief [judge_case latched_low {ot_latched {}} {1 1}]
} -result {2 0 {0 0} {}}

test judge-latched-late "a latch that rises only at the second read is wrong once" -body {
    brief [judge_case latched_late {ot_latched {27.26}} {1 1}]
} -result {1 0 {0 1} 3.760}

test judge-ot-late "OT low more than 1 us after VALID is wrong" -body {
    brief [judge_case ot_late {ot {13.5 15.4 23.51 27.4}} {1 1}]
} -result {1 0 {1 1} {3.260 3.760}}

test judge-ot-early-enough "OT high within 1 us of VALID is right" -body {
    brief [judge_case ot_within {ot {12.9 15.4 23.51 27.4}} {1 1}]
} -result {0 0 {1 1} {3.260 3.760}}

test judge-never-ended "a reading whose en never falls is wrong" -body {
    brief [judge_case never_ended {en {4.26 15.26 16.26} busy {3.26}} {1 1}]
} -result {1 0 1 3.260}

test judge-extra "a reading more than expected is wrong" -body {
    brief [judge_case good {} {1}]
} -result {1 0 1 3.260}

test judge-timeout "a read with timeout high is wrong" -body {
    brief [judge_case timed_out {timeout {27.26}} {1 1}]
} -result {1 0 {1 1} 3.260}

test judge-no-valid "a read without VALID in its en pulse is wrong" -body {
    brief [judge_case no_valid {valid {12.0 15.4} ot {12.01 15.4}} {1 1}]
} -result {1 0 {1 1} 3.260}

test judge-read-soon "a read less than 1 us after VALID is wrong" -body {
    brief [judge_case read_soon {valid {12.0 15.4 26.8 27.4} ot {12.01 15.4 26.81 27.4}} {1 1}]
} -result {1 0 {1 1} {3.260 0.460}}

test judge-unknown "busy at half the supply at a falling clock edge counts once" -body {
    brief [judge_case unknown {busy {3.26 {10.0 0.6} {11.0 1.2} 27.26}} {1 1}]
} -result {0 1 {1 1} {3.260 3.760}}

test judge-unknown-message "the unknown level names its signal and time" -body {
    dict get [judge_case unknown {busy {3.26 {10.0 0.6} {11.0 1.2} 27.26}} {1 1}] messages
} -match glob -result {{busy at 0.600 V at 10.7? us}}

# Missing and garbled input
test judge-missing-column "a table without busy fails" -body {
    set path [write_case no_busy.txt "time v(clk) v(en) v(valid) v(ot) v(ot_latched) v(timeout)\n0 0 0 0 0 0 0\n1e-6 0 0 0 0 0 0\n"]
    system::judge [waveform::read_table $path] 1.2 {1}
} -returnCodes error -match glob -result "*no column v(busy)*"

test judge-garbled "a table with a word for a value fails" -body {
    set path [write_case garbled.txt "time v(clk) v(en) v(valid) v(ot) v(ot_latched) v(busy) v(timeout)\n0 0 0 0 0 0 0 0\n1e-6 0 nan 0 0 0 0 0\n"]
    system::judge [waveform::read_table $path] 1.2 {1}
} -returnCodes error -match glob -result "*not a number: nan"

test judge-bad-expectation "an expected reading other than 0 or 1 fails" -body {
    judge_case good {} {1 2}
} -returnCodes error -match glob -result "expected reading 2*"

# Sums over the runs
test summary-least-first "the least delay is found first in the list" -body {
    set summary [system::summary [list \
        [dict create wrong 1 unknown 0 delays {2e-6 4e-6}] \
        [dict create wrong 0 unknown 3 delays {3e-6}]]]
    list [dict get $summary wrong] [dict get $summary unknown] [dict get $summary least_delay]
} -result {1 3 2e-6}

test summary-least-last "the least delay is found last in the list" -body {
    set summary [system::summary [list \
        [dict create wrong 0 unknown 0 delays {4e-6 3e-6}] \
        [dict create wrong 2 unknown 0 delays {2e-6}]]]
    list [dict get $summary wrong] [dict get $summary unknown] [dict get $summary least_delay]
} -result {2 0 2e-6}

test summary-no-delay "runs without a read after VALID fail" -body {
    system::summary [list [dict create wrong 2 unknown 0 delays {}]]
} -returnCodes error -match glob -result "no VALID rise*"

# The reading run at each temperature
test case-hot "122 C runs two readings from a reset, both high" -body {
    system::reading_case 122
} -result {hot 122 {1.5e-6 6e-6} 0.1e-6 0 {1 1}}

test case-held "106.0 C starts from initial conditions with ot_latched high" -body {
    system::reading_case 106.0
} -result {held 106 0.5e-6 {} 1 1}

test case-other "a temperature without a reading fails" -body {
    system::reading_case 27
} -returnCodes error -match glob -result "no system reading at 27 C*"

test case-garbled "a temperature that is not a number fails" -body {
    system::reading_case 1o6
} -returnCodes error -match glob -result "temperature 1o6 is not a number"

# Clock corners
# The pulse source that the PWL stands for: low until a quarter period, a
# 2 ns rise, high until three quarters, a 2 ns fall.
proc trapezoid {time period vdd} {
    set phase [expr {fmod($time, $period)}]
    set rise [expr {0.25 * $period}]
    set fall [expr {0.75 * $period}]
    if {$phase < $rise} {
        return 0.0
    } elseif {$phase < $rise + 2e-9} {
        return [expr {$vdd * ($phase - $rise) / 2e-9}]
    } elseif {$phase < $fall} {
        return $vdd
    } elseif {$phase < $fall + 2e-9} {
        return [expr {$vdd * (1.0 - ($phase - $fall) / 2e-9)}]
    }
    return 0.0
}

test clock-trapezoid "every corner lies on the pulse it stands for" -body {
    set worst 0.0
    foreach {time level} [system::clock_points 1e-6 3e-6 1.2] {
        set worst [expr {max($worst, abs($level - [trapezoid $time 1e-6 1.2]))}]
    }
    expr {$worst < 1e-6}
} -result 1

test clock-pieces "each edge and the nanosecond after it hold 13 corners 0.25 ns apart" -body {
    set points [system::clock_points 1e-6 1e-6 1.08]
    set rise {}
    set fall {}
    foreach {time level} $points {
        if {$time >= 0.25e-6 - 1e-15 && $time <= 0.253e-6 + 1e-15} {
            lappend rise $time
        }
        if {$time >= 0.75e-6 - 1e-15 && $time <= 0.753e-6 + 1e-15} {
            lappend fall $time
        }
    }
    set gaps {}
    foreach a [lrange $rise 0 end-1] b [lrange $rise 1 end] {
        lappend gaps [format %.3f [expr {($b - $a) * 1e9}]]
    }
    list [llength $rise] [llength $fall] [lsort -unique $gaps]
} -result {13 13 0.250}

test clock-rising "corner times rise strictly and cover the stop time" -body {
    set points [system::clock_points 1e-6 5.5e-6 1.2]
    set before -1.0
    set ordered 1
    foreach {time level} $points {
        if {$time <= $before} {
            set ordered 0
        }
        set before $time
    }
    list $ordered [expr {$before >= 5.5e-6}]
} -result {1 1}

test clock-bad-period "a period shorter than the edges fails" -body {
    system::clock_points 5e-9 1e-6 1.2
} -returnCodes error -match glob -result "clock period 5e-9 is shorter*"

test clock-garbled "a stop time that is not a number fails" -body {
    system::clock_points 1e-6 1u 1.2
} -returnCodes error -result "clock stop 1u is not a positive number"

# Flop changes away from a rising clock edge
# A table of the clock and one flop node, sampled every 1 ns over 3 us, so
# a crossing is interpolated between two samples 1 ns apart. Each change is
# a time in us at which the flop toggles with a 0.5 ns ramp.
proc flop_table {name changes} {
    set lines [list "time v(clk) v(xseq.x_3_.net5)"]
    set edges [clock_edges 3]
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend lines [format "%.9e %.6e %.6e" $time [level_at $edges $time] [level_at $changes $time 0.5e-9]]
    }
    return [waveform::read_table [write_case $name.txt "[join $lines \n]\n"]]
}

test flips-clocked "changes 2 ns after rising edges are clocked" -body {
    system::flips [flop_table clocked {1.253 2.253}] 1.2 {v(xseq.x_3_.net5)} 10e-9
} -result {}

test flips-between "a rise and a fall between edges are both found" -body {
    system::flips [flop_table between {1.6 2.9}] 1.2 {v(xseq.x_3_.net5)} 10e-9
} -result {{v(xseq.x_3_.net5) changed at 1.6005 us, 349.5 ns after the rising clock edge at 1.2510 us} {v(xseq.x_3_.net5) changed at 2.9005 us, 649.5 ns after the rising clock edge at 2.2510 us}}

test flips-window "a change 12 ns after an edge is outside a 10 ns window" -body {
    llength [system::flips [flop_table late {1.263}] 1.2 {v(xseq.x_3_.net5)} 10e-9]
} -result 1

test flips-early "a change before the first rising edge is found" -body {
    system::flips [flop_table early {0.1}] 1.2 {v(xseq.x_3_.net5)} 10e-9
} -result {{v(xseq.x_3_.net5) changed at 0.1005 us, before the first rising clock edge}}

test flips-missing "a flop node missing from the table fails" -body {
    system::flips [flop_table clocked {1.253}] 1.2 {v(xseq.x_9_.net5)} 10e-9
} -returnCodes error -match glob -result "*no column v(xseq.x_9_.net5)*"

test flips-window-bad "a window that is not positive fails" -body {
    system::flips [flop_table clocked {1.253}] 1.2 {v(xseq.x_3_.net5)} 0
} -returnCodes error -result "flip window 0 is not positive"

# Gate netlist to SPICE
set verilog {module drytrip_seq(clk, rst_n, d, q);
  input clk;
  input rst_n;
  input [1:0] d;
  output q;
  wire _1_;
  sg13g2_nand2_1 _2_ (.A(d[0]), .B(d[1]), .Y(_1_));
  sg13g2_dfrbpq_1 _3_ (.CLK(clk), .D(_1_), .Q(_4_), .RESET_B(rst_n));
  sg13g2_buf_1 _5_ (.A(_4_), .X(q));
endmodule
}
set library [dict create \
    sg13g2_nand2_1 {Y A B VDD VSS} \
    sg13g2_dfrbpq_1 {Q CLK D RESET_B VDD VSS} \
    sg13g2_buf_1 {X A VDD VSS}]

test netlist-known "ports, pin order and the flop behind the output buffer" -body {
    set design [netlist::read_verilog [write_case seq.v $verilog]]
    set out [file join $scratch seq.spice]
    netlist::write_spice $design $library $out
    set channel [open $out r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    list [dict get $design ports] $lines [netlist::flops $design q]
} -result {{clk rst_n d_0 d_1 q} {{.subckt drytrip_seq clk rst_n d_0 d_1 q VDD VSS} {x_2_ _1_ d_0 d_1 VDD VSS sg13g2_nand2_1} {x_3_ _4_ clk _1_ rst_n VDD VSS sg13g2_dfrbpq_1} {x_5_ q _4_ VDD VSS sg13g2_buf_1} {.ends drytrip_seq}} {{{x_3_ rst_n}} x_3_}}

test netlist-wire "every net that a pin reaches gets its wire capacitance" -body {
    set design [netlist::read_verilog [write_case seq.v $verilog]]
    set out [file join $scratch wire.spice]
    netlist::write_spice $design $library $out 2e-15
    set channel [open $out r]
    set lines [lsearch -all -inline [split [read $channel] \n] cw_*]
    close $channel
    set lines
} -result {{cw__1_ _1_ VSS 2e-15} {cw__4_ _4_ VSS 2e-15} {cw_clk clk VSS 2e-15} {cw_d_0 d_0 VSS 2e-15} {cw_d_1 d_1 VSS 2e-15} {cw_q q VSS 2e-15} {cw_rst_n rst_n VSS 2e-15}}

test netlist-wire-bad "a wire capacitance that is not a number fails" -body {
    set design [netlist::read_verilog [write_case seq.v $verilog]]
    netlist::write_spice $design $library [file join $scratch bad.spice] 2f
} -returnCodes error -match glob -result "wire capacitance 2f is not*"

test netlist-unknown-cell "a cell missing from the library fails" -body {
    set design [netlist::read_verilog [write_case seq.v $verilog]]
    netlist::write_spice $design [dict remove $library sg13g2_buf_1] [file join $scratch bad.spice]
} -returnCodes error -match glob -result "cell sg13g2_buf_1 is not*"

test netlist-garbled "an unparsed statement fails" -body {
    netlist::read_verilog [write_case garbled.v [string map {"input clk;" "inptu clk;"} $verilog]]
} -returnCodes error -match glob -result "unparsed statement*inptu clk"

test netlist-assign "an assignment left by synthesis fails" -body {
    netlist::read_verilog [write_case assign.v [string map {"wire _1_;" "assign q = _4_;"} $verilog]]
} -returnCodes error -match glob -result "assignment left*"

test netlist-latch "a latch has no initial condition here" -body {
    set design [netlist::read_verilog [write_case latch.v [string map {sg13g2_buf_1 sg13g2_dlhq_1} $verilog]]]
    netlist::flops $design q
} -returnCodes error -match glob -result "storage cell _5_ is a sg13g2_dlhq_1*"

test initial-known "a stored 1 and a stored 0" -body {
    list [netlist::initial_condition xseq.x_3_ 1 1.2] [netlist::initial_condition xseq.x_3_ 0 1.08]
} -result {{.ic v(xseq.x_3_.net5)=1.2 v(xseq.x_3_.net2)=0} {.ic v(xseq.x_3_.net5)=0 v(xseq.x_3_.net2)=1.08}}

test initial-bad "a state other than 0 or 1 fails" -body {
    netlist::initial_condition xseq.x_3_ x 1.2
} -returnCodes error -match glob -result "flop state x*"

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}

# Sampled bench tests

package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root bench sampled.tcl]
source [file join $root tests scratch.tcl]
::tcltest::configure -verbose {pass error}

set scratch [scratch_folder sampled]
puts "Writing cases into $scratch"

# Write a wake as wrdata writes it, every 10 ns up to stop us
# VALID and OT are given as lists of edge times in us, each toggling the
# signal from low, with a 2 ns ramp.
proc level {edges time} {
    set level 0.0
    set high 0
    foreach edge $edges {
        set at [expr {$edge * 1e-6}]
        if {$time >= $at + 2e-9} {
            set high [expr {!$high}]
            set level [expr {$high ? 1.2 : 0.0}]
        } elseif {$time > $at} {
            set fraction [expr {($time - $at) / 2e-9}]
            set level [expr {$high ? 1.2 * (1.0 - $fraction) : 1.2 * $fraction}]
            break
        } else {
            break
        }
    }
    return $level
}

proc write_wake {name valid ot stop} {
    set lines [list "time v(valid) v(ot)"]
    set steps [expr {int(round($stop * 100))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set time [expr {$step * 1e-8}]
        lappend lines [format "%.9e %.6e %.6e" $time [level $valid $time] [level $ot $time]]
    }
    return [write_case $name.txt [join $lines \n]\n]
}

proc wake {name valid ot stop} {
    waveform::read_table [write_wake $name $valid $ot $stop]
}

# Reading 1 us after VALID
test reading-high "OT high 0.7 us after VALID reads high, VALID timed at 10 us" -body {
    set result [sampled::reading [wake high {10} {10.7} 16] 0.6 1e-6]
    list [dict get $result reading] [format %.4f [expr {[dict get $result valid] * 1e6}]]
} -result {1 10.0050}

test reading-late "OT high 1.4 us after VALID reads low" -body {
    dict get [sampled::reading [wake late {10} {11.4} 16] 0.6 1e-6] reading
} -result 0

test reading-fall "OT falling 0.6 us after VALID reads low" -body {
    dict get [sampled::reading [wake fall {10} {10 10.6} 16] 0.6 1e-6] reading
} -result 0

test reading-last-valid "a VALID pulse before the last rise is passed over" -body {
    set result [sampled::reading [wake pulse {5 5.2 10} {5 5.2 10.7} 16] 0.6 1e-6]
    list [dict get $result reading] [format %.3f [expr {[dict get $result valid] * 1e6}]]
} -result {1 10.005}

test reading-no-valid "a wake without VALID fails" -body {
    sampled::reading [wake novalid {} {} 16] 0.6 1e-6
} -returnCodes error -match glob -result "VALID: no rise*"

test reading-too-late "a VALID too late to read fails" -body {
    sampled::reading [wake toolate {15.5} {} 16] 0.6 1e-6
} -returnCodes error -match glob -result "VALID rises at 15.5* too late*"

test reading-no-ot "a table without OT fails" -body {
    set path [write_case noot.txt "time v(valid)\n0 0\n1e-6 1.2\n2e-6 1.2\n"]
    sampled::reading [waveform::read_table $path] 0.6 1e-6
} -returnCodes error -match glob -result "*no column v(ot)*"

test reading-garbled "a garbled wake fails" -body {
    set path [write_case garbled.txt "time v(valid) v(ot)\n0 0 0\n1e-6 1.2 x\n"]
    waveform::read_table $path
} -returnCodes error -match glob -result "*not a number: x"

# Late edges
test late-none "an OT edge before the read is not late" -body {
    sampled::late_edges [wake early {10} {10.5} 15] 0.6 10e-6 1e-6 4e-6
} -result 0

test late-two "a rise and a fall after the read count twice" -body {
    sampled::late_edges [wake twice {10} {11.5 13} 15] 0.6 10e-6 1e-6 4e-6
} -result 2

test late-one "a fall 3 us after VALID counts once" -body {
    sampled::late_edges [wake once {10} {10 13} 15] 0.6 10e-6 1e-6 4e-6
} -result 1

test late-short "a wake that stops 3.5 us after VALID fails" -body {
    sampled::late_edges [wake short {10} {} 13.5] 0.6 10e-6 1e-6 4e-6
} -returnCodes error -match glob -result "the wake stops 3.5 us after VALID*"

# Bisection
test step-high "a high reading lowers the top of the bracket" -body {
    sampled::step {100 120} 110 1
} -result {100 110}

test step-low "a low reading raises the bottom of the bracket" -body {
    sampled::step {100 120} 110 0
} -result {110 120}

test step-outside "a wake outside the bracket fails" -body {
    sampled::step {100 120} 121 0
} -returnCodes error -match glob -result "wake at 121 C lies outside*"

test step-reading "a reading other than 0 or 1 fails" -body {
    sampled::step {100 120} 110 0.5
} -returnCodes error -match glob -result "reading 0.5 is neither*"

# Bisect a known flip at 107.33 C
proc search {bracket flip steps} {
    set wakes {}
    for {set index 0} {$index < $steps} {incr index} {
        lassign $bracket low high
        set temp [expr {($low + $high) / 2.0}]
        set reading [expr {$temp > $flip ? 1 : 0}]
        lappend wakes [list $temp $reading]
        set bracket [sampled::step $bracket $temp $reading]
    }
    return $wakes
}

test flip-known "seven steps over 12.8 C find 107.33 C within 0.05 C" -body {
    format %.2f [sampled::flip {100 112.8} [search {100 112.8} 107.33 7]]
} -result 107.35

test flip-model "five steps over 3.2 C, as the model bench searches, find 110.93 C within 0.05 C" -body {
    set found [sampled::flip {109.275 112.475} [search {109.275 112.475} 110.93 5]]
    expr {abs($found - 110.93) <= 0.05 ? "ok" : $found}
} -result ok

test flip-model-outside "a flip 1.7 C above a swept trip of 110.875 C fails the model bench's search" -body {
    sampled::flip {109.275 112.475} [search {109.275 112.475} 112.575 5]
} -returnCodes error -match glob -result "every wake read low*"

test flip-swapped "readings of the opposite sense fail" -body {
    set wakes [lmap wake [search {100 112.8} 107.33 7] {list [lindex $wake 0] [expr {1 - [lindex $wake 1]}]}]
    sampled::flip {100 112.8} $wakes
} -returnCodes error -match glob -result "wake at * where the bisection expects *"

test flip-above "a flip above the bracket fails" -body {
    sampled::flip {100 112.8} [search {100 112.8} 115 7]
} -returnCodes error -match glob -result "every wake read low*112.8 C"

test flip-below "a flip below the bracket fails" -body {
    sampled::flip {100 112.8} [search {100 112.8} 95 7]
} -returnCodes error -match glob -result "every wake read high*100 C"

test flip-empty "a search without wakes fails" -body {
    sampled::flip {100 112.8} {}
} -returnCodes error -result "a search without wakes"

test bracket-sides "the long side is above a rising trip and below a falling one" -body {
    list [sampled::bracket 110 rise] [sampled::bracket 90 fall]
} -result {{106.0 118.8} {81.2 94.0}}

test bracket-edge "an unknown edge fails" -body {
    sampled::bracket 110 up
} -returnCodes error -match glob -result "edge must be rise or fall*"

# Run the control loop in ngspice on a stand-in whose OT, 0.7 us after
# VALID, is high above 107.33 C
test control-ngspice "ngspice bisects the stand-in as the replay does" -body {
    set deck [write_case standin.sp [join [list \
        "* sampled stand-in" \
        "vhalf half 0 0.6" \
        "vvalid valid 0 pwl(0 0 11u 0 11.002u 1.2)" \
        "bot ot 0 v = (temper > 107.33 && time > 11.7u) ? 1.2 : 0" \
        "rload ot 0 1meg" \
        ".control" \
        [sampled::control standin {100 112.8}] \
        ".endc" \
        ".end"] \n]\n]
    cd $scratch
    set failed [catch {exec ngspice -b $deck > standin.log 2>@1} message]
    cd $root
    if {$failed} {
        error "ngspice: $message"
    }
    sweep::check_log [file join $scratch standin.log]
    set names [lmap index {0 1 2 3 4 5 6} {string cat temp_ $index}]
    set temps [waveform::read_settings [file join $scratch standin.txt] $names]
    set wakes {}
    set late 0
    foreach index {0 1 2 3 4 5 6} {
        set table [waveform::read_table [file join $scratch standin_wake$index.txt]]
        set result [sampled::reading $table 0.6 1e-6]
        lappend wakes [list [dict get $temps temp_$index] [dict get $result reading]]
        incr late [sampled::late_edges $table 0.6 [dict get $result valid] 1e-6 4e-6]
    }
    list [format %.2f [sampled::flip {100 112.8} $wakes]] $late
} -result {107.35 0}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
file delete -force $scratch
if {$failed > 0} {
    exit 1
}

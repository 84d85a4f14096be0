# Measurement tests

package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root bench post waveform.tcl]
source [file join $root bench sweep.tcl]
source [file join $root tests cases make_cases.tcl]
::tcltest::configure -verbose {pass error}

# Write the cases into a scratch folder
if {[info exists env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) drytrip-tests-[pid]]
} else {
    set scratch [file join /tmp drytrip-tests-[pid]]
}
file delete -force $scratch
puts "Writing cases into $scratch"
cases::all $scratch

# Run one post script on a case
# SIGNOFF_VDD is left unset when vdd is empty.
proc run_post {script folder {vdd 1.2}} {
    global env scratch
    set env(SIGNOFF_DIR) $folder
    if {$vdd eq ""} {
        unset -nocomplain env(SIGNOFF_VDD)
    } else {
        set env(SIGNOFF_VDD) $vdd
    }
    set out_file [file join $scratch stdout.txt]
    set err_file [file join $scratch stderr.txt]
    set code 0
    if {[catch {exec tclsh bench/post/$script.tcl > $out_file 2> $err_file} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -code error "cannot run $script: $message"
        }
        set code [lindex $status 2]
    }
    set channel [open $out_file r]
    set output [read $channel]
    close $channel
    set channel [open $err_file r]
    set errors [read $channel]
    close $channel
    return [dict create code $code output $output errors $errors]
}

proc figures {result} {
    set figures [dict create]
    foreach line [split [string trim [dict get $result output]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![waveform::is_number $value]} {
            return -code error "unparsed output line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# Compare figures with their known answers
# Each expected entry is a name, a value and a tolerance. Figures named in missing
# must not be printed.
proc expect_figures {result expected {missing {}}} {
    if {[dict get $result code] != 0} {
        return "exit [dict get $result code]: [string trim [dict get $result errors]]"
    }
    set figures [figures $result]
    set misfits {}
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend misfits "no $name"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend misfits "$name = [dict get $figures $name], expected $value"
        }
    }
    foreach name $missing {
        if {[dict exists $figures $name]} {
            lappend misfits "$name printed"
        }
    }
    if {[llength $misfits]} {
        return [join $misfits "; "]
    }
    return ok
}

# Check that a run failed with a reason and no figures
proc expect_failure {result} {
    if {[dict get $result code] == 0} {
        return "exit 0 with: [string trim [dict get $result output]]"
    }
    if {[string trim [dict get $result output]] ne ""} {
        return "figures printed: [string trim [dict get $result output]]"
    }
    if {[string trim [dict get $result errors]] eq ""} {
        return "no reason given"
    }
    return ok
}

# Record failed cases as misses
set misses {}
proc case {name description body} {
    global misses scratch
    set before $::tcltest::numTests(Failed)
    test $name $description -body $body -result ok
    if {$::tcltest::numTests(Failed) > $before} {
        lappend misses $name
    }
}

puts "Testing the waveform library"

case waveform-rise {rising crossings of a triangle, interpolated} {
    set found [waveform::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 rise 0 4]
    expr {$found eq {0.25 2.25} ? "ok" : $found}
}

case waveform-fall {falling crossings of a triangle, interpolated} {
    set found [waveform::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 fall 0 4]
    expr {$found eq {1.75 3.75} ? "ok" : $found}
}

case waveform-first-last {first and last crossing inside a window} {
    set times {0 1 2 3 4 5 6}
    set values {0 1 0 1 0 1 0}
    set first [waveform::first_crossing $times $values 0.5 rise 1 6]
    set last [waveform::last_crossing $times $values 0.5 rise 1 4]
    expr {$first == 2.5 && $last == 2.5 ? "ok" : "$first $last"}
}

case waveform-no-crossing {a missing crossing is an error} {
    expr {[catch {waveform::first_crossing {0 1 2} {0 0.2 0.4} 0.5 rise 0 2}] ? "ok" : "no error"}
}

case waveform-value {value between samples} {
    set value [waveform::value_at {0 1 2} {0 2 4} 1.25]
    expr {$value == 2.5 ? "ok" : $value}
}

case waveform-value-outside {value outside the data is an error} {
    expr {[catch {waveform::value_at {0 1 2} {0 2 4} 3}] ? "ok" : "no error"}
}

case waveform-average {time average over an uneven grid} {
    set value [waveform::average {0 1 1.5 2 4} {0 2 2 2 2} 0 4]
    expr {abs($value - 1.75) < 1e-12 ? "ok" : $value}
}

case waveform-average-outside {average past the data is an error} {
    expr {[catch {waveform::average {0 1 2} {0 2 4} 1 5}] ? "ok" : "no error"}
}

case waveform-maximum {maximum with interpolated ends} {
    set closed [waveform::maximum {0 1 2 3} {0 1 3 0} 0.5 2.5]
    set open [waveform::maximum {0 1 2 3} {0 1 3 0} 0 2 open]
    set inner [waveform::maximum {0 10} {0 10} 2 4]
    expr {$closed == 3 && $open == 1 && $inner == 4 ? "ok" : "$closed $open $inner"}
}

case waveform-minimum {minimum with interpolated ends} {
    set value [waveform::minimum {0 1 2 3} {4 1 3 0} 0.5 2.5]
    expr {$value == 1 ? "ok" : $value}
}

puts "Testing wake.tcl"

case wake-ot-higher {OT above VALID before the edge} {
    expect_figures [run_post wake $scratch/wake_ot_higher] {
        valid_us 7.3 0.01 early_pct 45 0.01 settle_pct 0 0.001 idd_on_ua 4.2 0.001 idd_pd_na 150 0.1
    }
}

case wake-over-first {overshoot of 3% first, undershoot of 5% later, both before the read} {
    expect_figures [run_post wake $scratch/wake_over_first] {settle_pct 5 0.001}
}

case wake-under-first {undershoot of 5% first, overshoot of 3% later} {
    expect_figures [run_post wake $scratch/wake_under_first] {settle_pct 5 0.001}
}

case wake-valid-higher {VALID above OT before the edge} {
    expect_figures [run_post wake $scratch/wake_valid_higher] {
        valid_us 7.3 0.01 early_pct 45 0.01 idd_on_ua 4.2 0.001 idd_pd_na 150 0.1
    }
}

case wake-false-valid {a false VALID pulse ahead of the real one} {
    expect_figures [run_post wake $scratch/wake_false_valid] {valid_us 7.3 0.01 early_pct 100 0.01}
}

case wake-low-supply {levels follow SIGNOFF_VDD} {
    expect_figures [run_post wake $scratch/wake_low_supply 1.08] {valid_us 7.3 0.01 early_pct 56 0.01}
}

foreach {name folder description vdd} {
    wake-no-file-fails wake_no_file {no wake.txt} 1.2
    wake-no-windows-fails wake_no_windows {no wake.windows} 1.2
    wake-no-column-fails wake_no_column {no i(vmacro) column} 1.2
    wake-no-ptat-fails wake_no_ptat {no irt1 column} 1.2
    wake-late-valid-fails wake_late_valid {VALID too late to read OT in the on window} 1.2
    wake-text-line-fails wake_text_line {a non-numeric value} 1.2
    wake-empty-fails wake_empty {an empty wake.txt} 1.2
    wake-header-only-fails wake_header_only {a header with no data} 1.2
    wake-no-valid-fails wake_no_valid {VALID never rises} 1.2
    wake-no-enable-fails wake_no_enable {EN never rises} 1.2
    wake-bad-window-line-fails wake_bad_window_line {a garbled wake.windows line} 1.2
    wake-window-missing-fails wake_window_missing {no pd_to in wake.windows} 1.2
    wake-window-outside-fails wake_window_outside {an on window past the data} 1.2
    wake-no-supply-fails wake_ot_higher {no SIGNOFF_VDD} {}
} {
    set body [format {expect_failure [run_post wake %s %s]} [list $scratch/$folder] [list $vdd]]
    case $name "$description must fail" $body
}

puts "Testing sample.tcl"

case sample-first-worst {wake 1 settles worst, by undershoot} {
    expect_figures [run_post sample $scratch/sample_first_worst] {
        errors 0 0 settle_pct 8 0.001 settle_at_valid_pct 8 0.001
        wake1_ot 0 0 wake2_ot 1 0 wake3_ot 1 0 wake4_ot 0 0 wake5_ot 1 0
    }
}

case sample-last-worst {wake 5 settles worst, by overshoot} {
    expect_figures [run_post sample $scratch/sample_last_worst] {
        errors 0 0 settle_pct 8 0.001 settle_at_valid_pct 5 0.001
    }
}

case sample-split-worst {worst settling and worst error at VALID in different wakes} {
    expect_figures [run_post sample $scratch/sample_split_worst] {
        errors 0 0 settle_pct 7 0.001 settle_at_valid_pct 6 0.001
    }
}

case sample-wrong {two wakes read on the wrong side} {
    expect_figures [run_post sample $scratch/sample_wrong] {
        errors 2 0 wake1_ot 0 0 wake2_ot 1 0 wake3_ot 1 0 wake4_ot 0 0
    }
}

case sample-false-valid {OT read after the last rise of VALID} {
    expect_figures [run_post sample $scratch/sample_false_valid] {errors 0 0 wake2_ot 1 0}
}

case sample-no-valid {a wake without VALID is a counted error} {
    set result [run_post sample $scratch/sample_no_valid]
    set verdict [expect_figures $result {
        errors 1 0 settle_pct 1 0.001 settle_at_valid_pct 1 0.001 wake1_ot 0 0 wake4_ot 0 0
    } wake3_ot]
    if {$verdict eq "ok" && ![string match "*wake 3*" [dict get $result errors]]} {
        set verdict "wake 3 not named on stderr"
    }
    set verdict
}

case sample-late-valid {a VALID too late to read is a counted error} {
    expect_figures [run_post sample $scratch/sample_late_valid] {errors 1 0 settle_pct 1 0.001} wake4_ot
}

foreach {name folder description vdd} {
    sample-none-valid-fails sample_none_valid {no wake with VALID} 1.2
    sample-no-file-fails sample_no_file {no sample3.txt} 1.2
    sample-no-windows-fails sample_no_windows {no sample2.windows} 1.2
    sample-no-column-fails sample_no_column {no irt1 column} 1.2
    sample-text-line-fails sample_text_line {a warning line in the data} 1.2
    sample-empty-fails sample_empty {an empty sample2.txt} 1.2
    sample-bad-expect-fails sample_bad_expect {expect = 2} 1.2
    sample-window-missing-fails sample_window_missing {no t_end in sample3.windows} 1.2
    sample-bad-supply-fails sample_first_worst {a non-numeric SIGNOFF_VDD} 1.2V
} {
    set body [format {expect_failure [run_post sample %s %s]} [list $scratch/$folder] [list $vdd]]
    case $name "$description must fail" $body
}

puts "Testing rewake.tcl"

case rewake-ot-higher {OT above VALID before VALID rises} {
    expect_figures [run_post rewake $scratch/rewake_ot_higher] {
        early_pct 45 0.01 errors 0 0 first_valid_us 12.915 0.01 valid_us 12.915 0.01
    }
}

case rewake-valid-higher {VALID above OT before it rises} {
    expect_figures [run_post rewake $scratch/rewake_valid_higher] {early_pct 45 0.01 errors 0 0}
}

case rewake-false-valid {VALID pulses at the second EN edge, and OT is read low after it} {
    expect_figures [run_post rewake $scratch/rewake_false_valid] {
        early_pct 100 0.01 errors 1 0 first_valid_us 0.01 0.005 valid_us 12.915 0.01
    }
}

case rewake-low-supply {levels follow SIGNOFF_VDD} {
    expect_figures [run_post rewake $scratch/rewake_low_supply 1.08] {early_pct 56 0.01 errors 0 0}
}

case rewake-expect-low {OT read high where low is expected} {
    expect_figures [run_post rewake $scratch/rewake_expect_low] {errors 1 0}
}

case rewake-no-second-valid {a second reading without VALID is an error, judged to the end} {
    expect_figures [run_post rewake $scratch/rewake_no_second_valid] {
        early_pct 100 0.01 errors 1 0
    } {first_valid_us valid_us}
}

case rewake-late-valid {a VALID too late to read is an error} {
    expect_figures [run_post rewake $scratch/rewake_late_valid] {errors 1 0 valid_us 25.415 0.01}
}

foreach {name folder description vdd} {
    rewake-no-first-valid-fails rewake_no_first_valid {no VALID in the first reading} 1.2
    rewake-no-file-fails rewake_no_file {no rewake.txt} 1.2
    rewake-no-windows-fails rewake_no_windows {no rewake.windows} 1.2
    rewake-no-column-fails rewake_no_column {no v(ot) column} 1.2
    rewake-text-line-fails rewake_text_line {a warning line in the data} 1.2
    rewake-bad-expect-fails rewake_bad_expect {expect = 2} 1.2
    rewake-window-missing-fails rewake_window_missing {no t_second in rewake.windows} 1.2
    rewake-no-supply-fails rewake_ot_higher {no SIGNOFF_VDD} {}
} {
    set body [format {expect_failure [run_post rewake %s %s]} [list $scratch/$folder] [list $vdd]]
    case $name "$description must fail" $body
}

puts "Testing wake.tcl on ngspice output"

# Write a small deck into a folder and run it through ngspice
proc run_deck {folder name text} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    sweep::run_deck $folder $name [file join $folder $name.sp]
}

# Run the wake check deck
# The 285.714 kohm load draws 4.2 uA at 1.2 V through vmacro in both windows.
proc ngspice_wake {folder} {
    run_deck $folder wake {wake post-processing check
vsup vdd 0 1.2
vmacro vdd vcc 0
rmacro vcc 0 285.714286k
ven en_drive 0 pwl(0 0 5u 0 5.1u 1.2)
ren en_drive en_pin 1k
vvalid valid_drive 0 pwl(0 0 12.3u 0 12.4u 1.2)
rvalid valid_drive valid 1k
vot ot_drive 0 pwl(0 0 7.9u 0 8u 0.66 8.1u 0)
rot ot_drive ot 1k
vptat ptat 0 pwl(0 0 10u 0.1 12.6u 0.1 12.8u 0.102 13u 0.1)
.control
tran 10n 40u
set wr_singlescale
set wr_vecnames
let irt1 = v(ptat)
wrdata wake.txt v(en_pin) v(valid) v(ot) i(vmacro) irt1
echo "t_en = 5e-06" > wake.windows
echo "on_from = 2.5e-05" >> wake.windows
echo "on_to = 3.5e-05" >> wake.windows
echo "pd_from = 1e-06" >> wake.windows
echo "pd_to = 4e-06" >> wake.windows
.endc
.end}
}

case wake-ngspice {column names and current sign as ngspice writes them} {
    ngspice_wake $scratch/wake_ngspice
    expect_figures [run_post wake $scratch/wake_ngspice] {
        valid_us 7.3 0.01 early_pct 55 0.01 settle_pct 2 0.01 idd_on_ua 4.2 0.001 idd_pd_na 4200 1
    }
}

puts "Testing sweep.tcl"

case sweep-nodesets {node voltages become nodesets, values kept as written} {
    set count [sweep::nodesets $scratch/sweep/cold.ic $scratch/sweep/cold.ns]
    set channel [open $scratch/sweep/cold.ns r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set expected [list ".nodeset v(vdd)=1.2" ".nodeset v(xdut.xcore.a)=0.6826127" ".nodeset v(xdut.xcore.xgen.rt1_1)=-3.5e-12"]
    expr {$count == 3 && $lines eq $expected ? "ok" : "$count: $lines"}
}

foreach {name file description} {
    sweep-nodesets-unit-fails unit.ic {a value with a unit}
    sweep-nodesets-empty-fails comments.ic {comments only}
    sweep-nodesets-missing-fails none.ic {no file}
} {
    set body [format {expr {[catch {sweep::nodesets %s %s}] ? "ok" : "no error"}} [list $scratch/sweep/$file] [list $scratch/sweep/out.ns]]
    case $name "$description must fail" $body
}

case sweep-results {sweep results read by name} {
    set values [waveform::read_settings $scratch/sweep/cold.txt {trip_c valid_low}]
    expr {[dict get $values trip_c] == 110.875 && [dict get $values valid_low] == 1.1999 ? "ok" : $values}
}

foreach {name file description} {
    sweep-results-no-value-fails no_trip.txt {a measure that found nothing}
    sweep-results-word-fails word.txt {a word for a value}
    sweep-results-missing-fails none.txt {no file}
} {
    set body [format {expr {[catch {waveform::read_settings %s {trip_c valid_low}}] ? "ok" : "no error"}} [list $scratch/sweep/$file]]
    case $name "$description must fail" $body
}

case sweep-results-absent-name-fails {a name that the deck never echoed must fail} {
    expr {[catch {waveform::read_settings $scratch/sweep/cold.txt {trip_c fall_c}}] ? "ok" : "no error"}
}

case sweep-log-clean {gmin stepping notes pass} {
    expr {[catch {sweep::check_log $scratch/sweep/clean.log} message] ? $message : "ok"}
}

foreach {name file description} {
    sweep-log-error-fails error.log {a failed measure}
    sweep-log-aborted-fails aborted.log {an aborted sweep}
} {
    set body [format {expr {[catch {sweep::check_log %s}] ? "ok" : "no error"}} [list $scratch/sweep/$file]]
    case $name "$description must fail" $body
}

case sweep-spread {spread of unequal trips in both orders} {
    set up [sweep::spread {110.5 110.875 111.125}]
    set down [sweep::spread {111.125 110.875 110.5}]
    set mixed [sweep::spread {110.875 110.5 111.125}]
    expr {abs($up - 0.625) < 1e-9 && $up == $down && $up == $mixed ? "ok" : "$up $down $mixed"}
}

case sweep-spread-one-fails {a spread of one value must fail} {
    expr {[catch {sweep::spread {110.5}}] ? "ok" : "no error"}
}

# The seed that signoff sets tells a mismatch sample from a corner run
proc sample_with_seed {seed} {
    global env
    set saved [expr {[info exists env(SIGNOFF_SEED)] ? [list $env(SIGNOFF_SEED)] : {}}]
    if {$seed eq "unset"} {
        unset -nocomplain env(SIGNOFF_SEED)
    } else {
        set env(SIGNOFF_SEED) $seed
    }
    set failed [catch {sweep::mismatch_sample} result]
    if {[llength $saved]} {
        set env(SIGNOFF_SEED) [lindex $saved 0]
    } else {
        unset -nocomplain env(SIGNOFF_SEED)
    }
    return [expr {$failed ? "error" : $result}]
}

case sweep-sample-seed {a seed makes a mismatch sample, an empty one a corner run} {
    set sample [sample_with_seed 17]
    set corner [sample_with_seed ""]
    expr {$sample eq "1" && $corner eq "0" ? "ok" : "$sample $corner"}
}

foreach {name seed description} {
    sweep-sample-unset-fails unset {no SIGNOFF_SEED}
    sweep-sample-word-fails seven {a seed that is not a whole number}
} {
    case $name "$description must fail" [format {expr {[sample_with_seed %s] eq "error" ? "ok" : "no error"}} [list $seed]]
}

case sweep-ngspice {nodesets from what wrnodev writes} {
    set folder $scratch/sweep_ngspice
    if {[catch {run_deck $folder divider {divider for wrnodev
vsup top 0 1.2
rup top mid 1k
rdown mid 0 3k
.control
op
wrnodev divider.ic
.endc
.end}} message]} {
        return $message
    }
    set count [sweep::nodesets $folder/divider.ic $folder/divider.ns]
    set channel [open $folder/divider.ns r]
    set text [read $channel]
    close $channel
    if {$count != 2 || ![regexp {\.nodeset v\(mid\)=(\S+)} $text -> mid]} {
        return "$count: $text"
    }
    expr {abs($mid - 0.9) < 1e-9 ? "ok" : "mid = $mid"}
}

puts "Testing selft.tcl"

source [file join $root bench selft.tcl]

# Write a small netlist case
proc netlist_case {name text} {
    global scratch
    set path [file join $scratch selft $name.spice]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

case selft-all-off {three units, all with selft=0} {
    set path [netlist_case all_off "XQ1 a a 0 0 npn13G2 nx=1 selft=0\nXQ2 b b 0 0 npn13G2 nx=1 selft=0\nXQ3 c c 0 0 npn13G2 nx=1 selft=0\n"]
    set result [selft::count $path]
    expr {$result eq {3 0} ? "ok" : $result}
}

case selft-two-on {one unit with selft=1, one with none, one continued onto a second line} {
    set path [netlist_case two_on "XQ1 a a 0 0 npn13G2 nx=1 selft=1\nXQ2 b b 0 0 npn13G2 le=0.9u we=0.07u\nXQ3 c c 0 0 npn13G2\n+ nx=1 selft=0\n* XQ4 d d 0 0 npn13G2\nXM1 d g 0 0 sg13_lv_nmos w=1u l=1u\n"]
    set result [selft::count $path]
    expr {$result eq {3 2} ? "ok" : $result}
}

case selft-capitals {names and parameters in capitals} {
    set path [netlist_case capitals "XQ1 A A VSS VSS NPN13G2 NX=1 SELFT=0\nxq2 b b vss vss npn13g2 selft=1\n"]
    set result [selft::count $path]
    expr {$result eq {2 1} ? "ok" : $result}
}

case selft-no-npn-fails {a netlist without npn13G2 must fail} {
    set path [netlist_case no_npn "XM1 d g 0 0 sg13_lv_nmos w=1u l=1u\n"]
    expr {[catch {selft::count $path}] ? "ok" : "no error"}
}

case selft-missing-fails {a missing netlist must fail} {
    expr {[catch {selft::count [file join $scratch selft none.spice]}] ? "ok" : "no error"}
}

# Report
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
foreach name $misses {
    puts "miss: $name"
}
::tcltest::cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

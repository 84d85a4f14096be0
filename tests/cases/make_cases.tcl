# Measurement test cases

namespace eval cases {}

# Evaluate a piecewise-linear signal
# Times are integer nanoseconds, so grid points and breakpoints merge exactly.
proc cases::level {points time} {
    set time_before [lindex $points 0]
    set value_before [lindex $points 1]
    if {$time <= $time_before} {
        return $value_before
    }
    foreach {time_after value_after} [lrange $points 2 end] {
        if {$time <= $time_after} {
            return [expr {$value_before + ($value_after - $value_before) * double($time - $time_before) / ($time_after - $time_before)}]
        }
        set time_before $time_after
        set value_before $value_after
    }
    return $value_before
}

# Build a time grid
# Each step pair gives a step in ns and the time it runs to, so the grid can be uneven.
proc cases::grid {steps signals} {
    set grid {}
    set time 0
    foreach {step until} $steps {
        if {[llength $grid]} {
            set time [expr {[lindex $grid end] + $step}]
        }
        for {} {$time <= $until} {incr time $step} {
            lappend grid $time
        }
    }
    set stop [lindex $grid end]
    dict for {name points} $signals {
        foreach {breakpoint value} $points {
            if {$breakpoint >= 0 && $breakpoint <= $stop} {
                lappend grid $breakpoint
            }
        }
    }
    return [lsort -integer -unique $grid]
}

# Write a table as wrdata does
proc cases::table {path steps signals} {
    set channel [open $path w]
    set header [list [format " %-15s" time]]
    foreach name [dict keys $signals] {
        lappend header [format "%-15s" $name]
    }
    puts $channel [join $header ""]
    foreach time [grid $steps $signals] {
        set row [list [format " %.8e " [expr {$time * 1e-9}]]]
        dict for {name points} $signals {
            lappend row [format "%.8e " [level $points $time]]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

proc cases::settings {path values} {
    set channel [open $path w]
    dict for {name value} $values {
        puts $channel "$name = $value"
    }
    close $channel
}

proc cases::append_line {path line} {
    set channel [open $path a]
    puts $channel $line
    close $channel
}

proc cases::drop_column {path name} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set index [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] $name]
    set channel [open $path w]
    foreach line $lines {
        puts $channel [join [lreplace [regexp -all -inline {\S+} $line] $index $index] "  "]
    }
    close $channel
}

# Write one wake-up run
# EN crosses half the supply at 5.05 us and VALID at 12.35 us, 7.3 us later.
# The current averages 150 nA over 1 to 4 us and 4.2 uA over 25 to 35 us.
# irt1 settles to 0.1 V and is off by the fractions first and second at 12.6 us
# and 13.1 us, within the 1 us after VALID, and by 20% at 13.5 us, after it.
proc cases::wake {folder args} {
    set options [dict merge {
        vdd 1.2 ot_peak 0 valid_peak 0 false_pulse 0 valid_from 12300 valid_to 12400
        valid_rises 1 enable_rises 1 first 0 second 0
    } $args]
    dict with options {}
    file mkdir $folder

    if {$enable_rises} {
        set enable [list 0 0 5000 0 5100 $vdd 38000 $vdd 38100 0]
    } else {
        set enable {0 0}
    }

    set valid {0 0}
    if {$valid_peak > 0} {
        lappend valid 8900 0 9000 [expr {$valid_peak * $vdd}] 9100 0
    }
    if {$false_pulse} {
        lappend valid 9950 0 10000 $vdd 10500 $vdd 10550 0
    }
    if {$valid_rises} {
        lappend valid $valid_from 0 $valid_to $vdd 38050 $vdd 38150 0
    }

    # OT high after VALID must not count as early
    set ot {0 0}
    if {$ot_peak > 0} {
        lappend ot 7900 0 8000 [expr {$ot_peak * $vdd}] 8100 0
    }
    lappend ot 12600 0 12700 $vdd 38050 $vdd 38150 0

    # Step the current mid-window where the grid coarsens
    set current {0 100e-9 1000 100e-9 4000 200e-9 5000 200e-9 6000 2e-6 29999 2e-6 30001 6.4e-6 40000 6.4e-6}

    set ptat [list 0 0 6000 0 12000 0.1 12350 0.1 12600 [expr {0.1 * (1 + $first)}] \
        12850 0.1 13100 [expr {0.1 * (1 + $second)}] 13350 0.1 13400 0.1 13500 0.12 13600 0.1]

    table [file join $folder wake.txt] {10 30000 100 40000} [dict create \
        v(en_pin) $enable v(valid) $valid v(ot) $ot i(vmacro) $current irt1 $ptat]
    settings [file join $folder wake.windows] {
        t_en 5e-06 on_from 2.5e-05 on_to 3.5e-05 pd_from 1e-06 pd_to 4e-06
    }
}

# Write one wake of the sample bench
# VALID crosses half the supply at 9.5 us and OT is read at 10.5 us. irt1
# settles to 0.1 V, is off by the fraction at_valid at VALID and by peak 0.5 us
# later, and spikes by 20% after the read.
proc cases::sample_wake {folder index args} {
    set options [dict merge {
        vdd 1.2 expect 0 reads 0 at_valid 0 peak 0 valid rise
    } $args]
    dict with options {}
    set settled 0.1

    switch -- $valid {
        rise {set valid_points [list 0 0 9450 0 9550 $vdd]}
        false {set valid_points [list 0 0 4000 0 4050 $vdd 4500 $vdd 4550 0 9450 0 9550 $vdd]}
        late {set valid_points [list 0 0 19450 0 19550 $vdd]}
        never {set valid_points {0 0}}
    }

    # Place OT pulses so that reading at VALID or 2 us after it gives the other answer
    if {$reads} {
        set ot [list 0 0 9980 0 10000 $vdd 11000 $vdd 11020 0]
    } else {
        set ot [list 0 0 9280 0 9300 $vdd 10000 $vdd 10020 0 10980 0 11000 $vdd 12500 $vdd 12520 0]
    }

    set ptat [list 0 0 2000 0 9500 [expr {$settled * (1 + $at_valid)}] \
        10000 [expr {$settled * (1 + $peak)}] 10500 $settled 11000 [expr {$settled * 1.2}] \
        11200 $settled 17999 $settled 18000 [expr {$settled * 0.98}] 20000 [expr {$settled * 1.02}]]

    table [file join $folder sample$index.txt] {10 20000} [dict create \
        v(en_pin) [list 0 0 2000 0 2050 $vdd] v(valid) $valid_points v(ot) $ot irt1 $ptat]
    settings [file join $folder sample$index.windows] [list t_en 2e-06 t_end 2e-05 expect $expect]
}

# Write the wakes, one option list each
proc cases::sample {folder wakes} {
    file mkdir $folder
    set index 0
    foreach options $wakes {
        incr index
        sample_wake $folder $index {*}$options
    }
}

# Write one run of the rewake bench
# EN crosses half the supply at 2.025 us, falls at 24.01 us and rises again
# at 24.11 us. The first VALID rises at 16.025 us. In the second reading
# VALID rises for good at 37.025 us, and OT rises at 37.5 us, so a read
# 1 us after that edge is high.
proc cases::rewake {folder args} {
    set options [dict merge {
        vdd 1.2 expect 1 ot_peak 0 valid_peak 0 false_pulse 0 first_valid 1 second_valid 37000
    } $args]
    dict with options {}
    file mkdir $folder

    set enable [list 0 0 2000 0 2050 $vdd 24000 $vdd 24020 0 24100 0 24120 $vdd]

    set valid {0 0}
    if {$first_valid} {
        lappend valid 16000 0 16050 $vdd 24010 $vdd 24030 0
    }
    if {$valid_peak > 0} {
        lappend valid 30000 0 30050 [expr {$valid_peak * $vdd}] 30100 0
    }
    if {$false_pulse} {
        lappend valid 24115 0 24125 $vdd 24130 $vdd 24140 0
    }
    if {$second_valid ne "never"} {
        lappend valid $second_valid 0 [expr {$second_valid + 50}] $vdd
    }

    set ot {0 0}
    if {$ot_peak > 0} {
        lappend ot 31000 0 31050 [expr {$ot_peak * $vdd}] 31100 0
    }
    lappend ot 37480 0 37500 $vdd

    table [file join $folder rewake.txt] {10 50000} [dict create \
        v(en_pin) $enable v(valid) $valid v(ot) $ot]
    settings [file join $folder rewake.windows] [list t_first 2e-06 t_second 2.405e-05 t_end 5e-05 expect $expect]
}

# Write every case
proc cases::all {folder} {
    set good {
        {expect 0 reads 0 at_valid -0.01 peak 0.01}
        {expect 1 reads 1 at_valid -0.01 peak 0.01}
        {expect 1 reads 1 at_valid -0.01 peak 0.01}
        {expect 0 reads 0 at_valid -0.01 peak 0.01}
        {expect 1 reads 1 at_valid -0.01 peak 0.01}
    }

    wake [file join $folder wake_ot_higher] ot_peak 0.45 valid_peak 0.30
    wake [file join $folder wake_valid_higher] ot_peak 0.30 valid_peak 0.45
    wake [file join $folder wake_false_valid] false_pulse 1
    wake [file join $folder wake_low_supply] vdd 1.08 ot_peak 0.56 valid_from 12000 valid_to 12700
    wake [file join $folder wake_no_valid] valid_rises 0
    wake [file join $folder wake_no_enable] enable_rises 0
    wake [file join $folder wake_over_first] first 0.03 second -0.05
    wake [file join $folder wake_under_first] first -0.05 second 0.03
    wake [file join $folder wake_late_valid] valid_from 34500 valid_to 34600

    foreach name {
        wake_no_file wake_no_windows wake_no_column wake_no_ptat wake_text_line wake_empty
        wake_header_only wake_bad_window_line wake_window_missing wake_window_outside
    } {
        wake [file join $folder $name]
    }
    file delete [file join $folder wake_no_file wake.txt]
    file delete [file join $folder wake_no_windows wake.windows]
    drop_column [file join $folder wake_no_column wake.txt] i(vmacro)
    drop_column [file join $folder wake_no_ptat wake.txt] irt1
    append_line [file join $folder wake_text_line wake.txt] " 4.00000000e-05  1.20000000e+00  nan  0.0  4.2e-06"
    close [open [file join $folder wake_empty wake.txt] w]
    set channel [open [file join $folder wake_header_only wake.txt] w]
    puts $channel " time            v(en_pin)       v(valid)        v(ot)           i(vmacro)"
    close $channel
    append_line [file join $folder wake_bad_window_line wake.windows] "pd_late = soon"
    settings [file join $folder wake_window_missing wake.windows] {
        t_en 5e-06 on_from 2.5e-05 on_to 3.5e-05 pd_from 1e-06
    }
    settings [file join $folder wake_window_outside wake.windows] {
        t_en 5e-06 on_from 2.5e-05 on_to 5e-05 pd_from 1e-06 pd_to 4e-06
    }

    sample [file join $folder sample_first_worst] [lreplace $good 0 0 {expect 0 reads 0 at_valid -0.08 peak 0.05}]
    sample [file join $folder sample_last_worst] [lreplace $good 4 4 {expect 1 reads 1 at_valid -0.05 peak 0.08}]
    sample [file join $folder sample_split_worst] [lreplace $good 1 2 \
        {expect 1 reads 1 at_valid -0.06 peak 0.01} {expect 1 reads 1 at_valid -0.01 peak 0.07}]
    sample [file join $folder sample_wrong] [lreplace $good 0 1 \
        {expect 1 reads 0 at_valid -0.01 peak 0.01} {expect 0 reads 1 at_valid -0.01 peak 0.01}]
    sample [file join $folder sample_false_valid] [lreplace $good 1 1 {expect 1 reads 1 at_valid -0.01 peak 0.01 valid false}]
    sample [file join $folder sample_no_valid] [lreplace $good 2 2 {expect 1 reads 1 at_valid -0.2 peak 0.3 valid never}]
    sample [file join $folder sample_late_valid] [lreplace $good 3 3 {expect 0 reads 0 valid late}]
    sample [file join $folder sample_none_valid] [lrepeat 5 {valid never}]

    foreach name {
        sample_no_file sample_no_windows sample_no_column sample_text_line
        sample_empty sample_bad_expect sample_window_missing
    } {
        sample [file join $folder $name] $good
    }
    file delete [file join $folder sample_no_file sample3.txt]
    file delete [file join $folder sample_no_windows sample2.windows]
    drop_column [file join $folder sample_no_column sample4.txt] irt1
    append_line [file join $folder sample_text_line sample1.txt] "Warning: no convergence"
    close [open [file join $folder sample_empty sample2.txt] w]
    settings [file join $folder sample_bad_expect sample1.windows] {t_en 2e-06 t_end 2e-05 expect 2}
    settings [file join $folder sample_window_missing sample3.windows] {t_en 2e-06 expect 1}

    rewake [file join $folder rewake_ot_higher] ot_peak 0.45 valid_peak 0.30
    rewake [file join $folder rewake_valid_higher] ot_peak 0.30 valid_peak 0.45
    rewake [file join $folder rewake_false_valid] false_pulse 1
    rewake [file join $folder rewake_low_supply] vdd 1.08 ot_peak 0.56
    rewake [file join $folder rewake_expect_low] expect 0
    rewake [file join $folder rewake_no_second_valid] second_valid never ot_peak 0.2
    rewake [file join $folder rewake_late_valid] second_valid 49500
    rewake [file join $folder rewake_no_first_valid] first_valid 0
    foreach name {
        rewake_no_file rewake_no_windows rewake_no_column rewake_text_line rewake_bad_expect rewake_window_missing
    } {
        rewake [file join $folder $name]
    }
    file delete [file join $folder rewake_no_file rewake.txt]
    file delete [file join $folder rewake_no_windows rewake.windows]
    drop_column [file join $folder rewake_no_column rewake.txt] v(ot)
    append_line [file join $folder rewake_text_line rewake.txt] "Warning: no convergence"
    settings [file join $folder rewake_bad_expect rewake.windows] {t_first 2e-06 t_second 2.405e-05 t_end 5e-05 expect 2}
    settings [file join $folder rewake_window_missing rewake.windows] {t_first 2e-06 t_end 5e-05 expect 1}

    sweep [file join $folder sweep]
}

# Write node voltages, results and logs as the sweep decks leave them
proc cases::sweep {folder} {
    file mkdir $folder
    set header "* Intermediate Transient Solution\n* Circuit: * drytrip sweep wake\n* Recorded at simulation time: 4e-05"
    set nodes ".ic v(vdd) = 1.2\n.ic v(xdut.xcore.a) = 0.6826127\n.ic v(xdut.xcore.xgen.rt1_1) = -3.5e-12"
    write [file join $folder cold.ic] "$header\n$nodes"
    write [file join $folder unit.ic] "$header\n$nodes\n.ic v(xdut.ot) = 1.2V"
    write [file join $folder comments.ic] $header
    write [file join $folder cold.txt] "trip_c = 110.875\nvalid_low = 1.1999"
    write [file join $folder no_trip.txt] "trip_c = \nvalid_low = 1.1999"
    write [file join $folder word.txt] "trip_c = 110.875\nvalid_low = high"
    write [file join $folder clean.log] "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nrise_c = 1.108750e+02"
    write [file join $folder error.log] "Error: measure  trip_c  when(WHEN) : out of interval\n meas dc trip_c when v(ot)=v(half) rise=1 failed!"
    write [file join $folder aborted.log] "doAnalyses: DC:  Timestep too small\n\ndc simulation(s) aborted"
}

# Write a file from text
proc cases::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tests/cases/make_cases.tcl FOLDER"
        exit 2
    }
    puts "Writing cases into [lindex $argv 0]"
    cases::all [lindex $argv 0]
}

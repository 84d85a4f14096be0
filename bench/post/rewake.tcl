# Rewake figures

source [file join [file dirname [info script]] waveform.tcl]

proc main {} {
    set vdd [waveform::supply]
    set half [expr {$vdd / 2.0}]
    set folder [waveform::environment SIGNOFF_DIR]
    set table [waveform::read_table [file join $folder rewake.txt]]
    set windows [waveform::read_settings [file join $folder rewake.windows] {t_first t_second t_end expect}]
    foreach name {t_first t_second t_end expect} {
        set $name [dict get $windows $name]
    }
    if {$expect != 0 && $expect != 1} {
        error "[file join $folder rewake.windows]: expect must be 0 or 1"
    }

    set time [waveform::column $table time]
    set enable [waveform::column $table v(en_pin)]
    set valid [waveform::column $table v(valid)]
    set ot [waveform::column $table v(ot)]

    # Check that the first reading got its VALID
    # Without it x never rose, and the second edge would test nothing.
    set first_enabled [waveform::first_crossing $time $enable $half rise $t_first $t_second EN]
    waveform::first_crossing $time $valid $half rise $first_enabled $t_second "VALID of the first reading"

    # Find the second EN edge and every rise of VALID after it
    set enabled [waveform::first_crossing $time $enable $half rise $t_second $t_end EN]
    set rises [waveform::crossings $time $valid $half rise $enabled $t_end]

    # Find the highest output level before VALID rises for good
    # VALID's own crossing is left out, because it is half the supply on every wake.
    if {[llength $rises]} {
        set validated [lindex $rises end]
    } else {
        set validated $t_end
    }
    set ot_peak [waveform::maximum $time $ot $enabled $validated]
    set valid_peak [waveform::maximum $time $valid $enabled $validated open]
    set early [expr {max($ot_peak, $valid_peak) / $vdd * 100.0}]

    # Read OT 1 us after the first rise of VALID, as a controller would
    # A second reading without VALID, or too late to read, counts as an error.
    set errors 0
    if {![llength $rises]} {
        puts stderr "rewake: VALID never rises after the second EN edge"
        set errors 1
    } else {
        set read_time [expr {[lindex $rises 0] + 1e-6}]
        if {$read_time > $t_end} {
            puts stderr [format "rewake: VALID rises at %.4g us, too late to read OT" [expr {[lindex $rises 0] * 1e6}]]
            set errors 1
        } else {
            set reading [expr {[waveform::value_at $time $ot $read_time] > $half ? 1 : 0}]
            if {$reading != $expect} {
                puts stderr "rewake: OT reads $reading 1 us after the first VALID edge, expected $expect"
                set errors 1
            }
        }
    }

    puts [format "early_pct = %.6g" $early]
    puts "errors = $errors"
    if {[llength $rises]} {
        puts [format "first_valid_us = %.6g" [expr {([lindex $rises 0] - $enabled) * 1e6}]]
        puts [format "valid_us = %.6g" [expr {($validated - $enabled) * 1e6}]]
    }
}

if {[catch main message]} {
    puts stderr "rewake: $message"
    exit 1
}

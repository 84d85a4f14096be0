# Sampled wake figures

source [file join [file dirname [info script]] waveform.tcl]

proc main {} {
    set vdd [waveform::supply]
    set half [expr {$vdd / 2.0}]
    set folder [waveform::environment SIGNOFF_DIR]

    # Read every wake first
    foreach wake {1 2 3 4 5} {
        set table($wake) [waveform::read_table [file join $folder sample$wake.txt]]
        set windows($wake) [waveform::read_settings [file join $folder sample$wake.windows] {t_en t_end expect}]
        set expect [dict get $windows($wake) expect]
        if {$expect != 0 && $expect != 1} {
            error "[file join $folder sample$wake.windows]: expect must be 0 or 1"
        }
        foreach name {time v(valid) v(ot) irt1} {
            waveform::column $table($wake) $name
        }
    }

    set errors 0
    set settle {}
    set settle_at_valid {}
    set readings {}
    foreach wake {1 2 3 4 5} {
        set t_en [dict get $windows($wake) t_en]
        set t_end [dict get $windows($wake) t_end]
        set expect [dict get $windows($wake) expect]
        set time [waveform::column $table($wake) time]
        set valid [waveform::column $table($wake) v(valid)]
        set ot [waveform::column $table($wake) v(ot)]
        set ptat [waveform::column $table($wake) irt1]

        # Find the last rise of VALID
        # A wake without one, or too late to read, counts as an error and gives no other figure.
        set rises [waveform::crossings $time $valid $half rise $t_en $t_end]
        if {![llength $rises]} {
            puts stderr "sample: wake $wake: VALID never rises"
            incr errors
            continue
        }
        set validated [lindex $rises end]
        set read_time [expr {$validated + 1e-6}]
        if {$read_time > $t_end} {
            puts stderr [format "sample: wake %d: VALID rises at %.4g us, too late to read OT" $wake [expr {$validated * 1e6}]]
            incr errors
            continue
        }

        # Read OT 1 us after VALID
        set reading [expr {[waveform::value_at $time $ot $read_time] > $half ? 1 : 0}]
        dict set readings $wake $reading
        if {$reading != $expect} {
            puts stderr "sample: wake $wake: OT reads $reading, expected $expect"
            incr errors
        }

        # Compare the PTAT current with its settled value
        set settled [waveform::average $time $ptat [expr {$t_end - 2e-6}] $t_end]
        if {$settled <= 0} {
            error "wake $wake: settled irt1 is $settled V"
        }
        lappend settle [waveform::settling $time $ptat $settled $validated $read_time]
        set at_valid [waveform::value_at $time $ptat $validated]
        lappend settle_at_valid [expr {abs($at_valid - $settled) / $settled * 100.0}]
    }

    if {![llength $settle]} {
        error "no wake gave a readable VALID"
    }

    puts "errors = $errors"
    puts [format "settle_pct = %.6g" [tcl::mathfunc::max {*}$settle]]
    puts [format "settle_at_valid_pct = %.6g" [tcl::mathfunc::max {*}$settle_at_valid]]
    dict for {wake reading} $readings {
        puts "wake${wake}_ot = $reading"
    }
}

if {[catch main message]} {
    puts stderr "sample: $message"
    exit 1
}

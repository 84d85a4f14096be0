# Wake-up figures

source [file join [file dirname [info script]] waveform.tcl]

proc main {} {
    set vdd [waveform::supply]
    set half [expr {$vdd / 2.0}]
    set folder [waveform::environment SIGNOFF_DIR]
    set table [waveform::read_table [file join $folder wake.txt]]
    set windows [waveform::read_settings [file join $folder wake.windows] {t_en on_from on_to pd_from pd_to}]
    foreach name {t_en on_from on_to pd_from pd_to} {
        set $name [dict get $windows $name]
    }

    set time [waveform::column $table time]
    set enable [waveform::column $table v(en_pin)]
    set valid [waveform::column $table v(valid)]
    set ot [waveform::column $table v(ot)]
    set current [waveform::column $table i(vmacro)]
    set ptat [waveform::column $table irt1]

    # Time the enable edge to VALID
    # The last rise of VALID is taken, so a false pulse ahead of it adds to the time.
    set enabled [waveform::first_crossing $time $enable $half rise $t_en [lindex $time end] EN]
    set validated [waveform::last_crossing $time $valid $half rise $enabled $on_to VALID]

    # Find the highest output level before VALID
    # VALID's own crossing is left out, because it is half the supply on every wake.
    set ot_peak [waveform::maximum $time $ot $enabled $validated]
    set valid_peak [waveform::maximum $time $valid $enabled $validated open]
    set early [expr {max($ot_peak, $valid_peak) / $vdd * 100.0}]

    # Compare the PTAT current from VALID to the OT read with its settled value
    set read_time [expr {$validated + 1e-6}]
    if {$read_time > $on_to} {
        error "VALID at [expr {$validated * 1e6}] us leaves no time to read OT before $on_to s"
    }
    set settled [waveform::average $time $ptat $on_from $on_to]
    set settle [waveform::settling $time $ptat $settled $validated $read_time]

    # Average the supply current
    # ngspice gives i(vmacro) positive from the + terminal through the source,
    # and + is on the supply side, so current drawn by the macro is positive.
    # The wake-ngspice test checks this on a real ngspice run.
    set on [waveform::average $time $current $on_from $on_to]
    set down [waveform::average $time $current $pd_from $pd_to]

    puts [format "valid_us = %.6g" [expr {($validated - $enabled) * 1e6}]]
    puts [format "early_pct = %.6g" $early]
    puts [format "settle_pct = %.6g" $settle]
    puts [format "idd_on_ua = %.6g" [expr {$on * 1e6}]]
    puts [format "idd_pd_na = %.6g" [expr {$down * 1e9}]]
}

if {[catch main message]} {
    puts stderr "wake: $message"
    exit 1
}

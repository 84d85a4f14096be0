# drytrip temperature sweeps

source [file join [file dirname [file normalize [info script]]] post waveform.tcl]

namespace eval sweep {}

# Turn the node voltages that ngspice's wrnodev wrote into nodesets
proc sweep::nodesets {ic_file nodeset_file} {
    if {![file readable $ic_file]} {
        return -code error "no node voltages in $ic_file"
    }
    set channel [open $ic_file r]
    set lines [split [read $channel] \n]
    close $channel
    set out {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic v\(([^()\s]+)\) = (\S+)$} $line -> node value]
            || ![waveform::is_number $value]} {
            return -code error "unparsed line in $ic_file: $line"
        }
        lappend out ".nodeset v($node)=$value"
    }
    if {[llength $out] == 0} {
        return -code error "no node voltages in $ic_file"
    }
    set channel [open $nodeset_file w]
    puts $channel [join $out \n]
    close $channel
    return [llength $out]
}

# Fail on any ngspice error in a log
proc sweep::check_log {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*Error|aborted|interrupted|failed!} $line]} {
            return -code error "ngspice failed, see $log: [string trim $line]"
        }
    }
}

# Open a deck in the run folder with the title and the macro in its harness
proc sweep::open_deck {deck title} {
    global env
    set root [pwd]
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set channel [open $deck w]
    puts $channel "* $title"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include $stdcells"
    puts $channel ".include [file join $root spice drytrip.spice]"
    puts $channel ".include [file join $root bench harness.sp]"
    return $channel
}

# Write a deck around the macro and run it in the run folder
proc sweep::run {name nodeset_file control} {
    global env
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set channel [open_deck $deck "drytrip sweep $name"]
    if {$nodeset_file ne ""} {
        puts $channel ".include $nodeset_file"
    }
    puts $channel ""
    puts $channel "* The dc values hold the macro awake for the sweeps, and the"
    puts $channel "* transient wakes it from power-down with a real EN edge."
    puts $channel "vsup vdd 0 dc {vdd} pwl(0 0 2u {vdd})"
    puts $channel "ven en_src 0 dc {vdd} pwl(0 0 4u 0 4.02u {vdd})"
    puts $channel "votp otp_src 0 0"
    puts $channel ""
    puts $channel ".control"
    puts $channel $control
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    run_deck $folder $name $deck
}

# Run one deck in batch in the run folder, where its wrdata and meas files
# land, with its log as NAME.log there, and fail on any ngspice error
proc sweep::run_deck {folder name deck} {
    set log [file join $folder $name.log]
    puts "running $name"
    set root [pwd]
    set failed [catch {
        cd $folder
        exec ngspice -b $deck > $log 2>@1
    } message]
    cd $root
    if {$failed} {
        return -code error "ngspice $name: $message"
    }
    check_log $log
}

# Wake the macro at each temperature and keep its state for the sweeps
proc sweep::wake {name points} {
    global env
    set folder $env(SIGNOFF_DIR)
    set control ""
    foreach point $points {
        lassign $point label temp vdd
        append control "alterparam vdd=$vdd\nreset\noption temp=$temp\n"
        append control "save v(valid) v(xdut.xcore.b) v(xdut.xcore.q2)\ntran 20n 40u\n"
        append control "let valid_end = v(valid)\[length(v(valid))-1\]\n"
        append control "let rt1 = v(xdut.xcore.b) - v(xdut.xcore.q2)\n"
        append control "meas tran rt1_high max rt1 from=30u to=40u\n"
        append control "meas tran rt1_low min rt1 from=30u to=40u\n"
        append control "meas tran rt1_mean avg rt1 from=30u to=40u\n"
        append control "let ripple = 100*(rt1_high - rt1_low)/rt1_mean\n"
        append control "echo \"valid_$label = \$&valid_end\" >> $name.txt\n"
        append control "echo \"ripple_$label = \$&ripple\" >> $name.txt\n"
        append control "wrnodev $label.ic\n"
    }
    file delete [file join $folder $name.txt]
    run $name "" $control
    set names {}
    foreach point $points {
        lappend names valid_[lindex $point 0] ripple_[lindex $point 0]
    }
    set values [waveform::read_settings [file join $folder $name.txt] $names]

    # A wake that never reached VALID leaves no live state to sweep from
    foreach point $points {
        lassign $point label temp vdd
        if {[dict get $values valid_$label] < $vdd / 2.0} {
            return -code error "VALID stayed low in the wake at $temp C and $vdd V"
        }
        nodesets [file join $folder $label.ic] [file join $folder $label.ns]
    }

    # Give the worst peak-to-peak of V(R_T1) over the last 10 us of a wake
    set ripples {}
    foreach point $points {
        lappend ripples [dict get $values ripple_[lindex $point 0]]
    }
    return [tcl::mathfunc::max {*}$ripples]
}

# Sweep temperature from a woken state and find where OT crosses half supply
proc sweep::trip {label vdd from to step edge} {
    global env
    set folder $env(SIGNOFF_DIR)
    set control "alterparam vdd=$vdd\nreset\nsave v(ot) v(half) v(valid)\n"
    append control "dc temp $from $to $step\n"
    append control "meas dc trip_c when v(ot)=v(half) $edge=1\n"
    append control "meas dc valid_low min v(valid)\n"
    append control "set wr_singlescale\nset wr_vecnames\nwrdata $label.curve v(ot) v(valid)\n"
    append control "echo \"trip_c = \$&trip_c\" > $label.txt\n"
    append control "echo \"valid_low = \$&valid_low\" >> $label.txt\n"
    file delete [file join $folder $label.txt]
    run sweep_$label [file join $folder $label.ns] $control
    set values [waveform::read_settings [file join $folder $label.txt] {trip_c valid_low}]

    # OT is only read while VALID is high
    if {[dict get $values valid_low] < $vdd / 2.0} {
        return -code error "VALID fell during the $label sweep"
    }
    return [dict get $values trip_c]
}

# Give the distance between the highest and the lowest value
proc sweep::spread {values} {
    if {[llength $values] < 2} {
        return -code error "a spread needs two values, got [llength $values]"
    }
    foreach value $values {
        if {![waveform::is_number $value]} {
            return -code error "not a number: $value"
        }
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Write the .spiceinit that loads the kit's compiled models
proc sweep::spiceinit {} {
    global env
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $env(SIGNOFF_DIR) .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $channel "osdi [file join $osdi $model.osdi]"
    }
    close $channel
}

# Tell a mismatch sample from a corner run: signoff gives a sample its seed
# in SIGNOFF_SEED and leaves it empty at a corner
proc sweep::mismatch_sample {} {
    global env
    if {![info exists env(SIGNOFF_SEED)]} {
        return -code error "SIGNOFF_SEED is not set"
    }
    set seed $env(SIGNOFF_SEED)
    if {$seed eq ""} {
        return 0
    }
    if {![string is integer -strict $seed]} {
        return -code error "SIGNOFF_SEED is not a whole number: $seed"
    }
    return 1
}

proc sweep::main {bench} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        waveform::environment $name
    }
    spiceinit
    set vdd [waveform::supply]
    switch -- $bench {
        trip {
            # A mismatch sample (signoff sets its seed) is judged on the
            # rising trip and the ripple alone, so it skips the hot wake and
            # the falling sweep, which took about half of each sample's time.
            set sample [mismatch_sample]
            set points [list [list cold -40 $vdd]]
            if {!$sample} {
                lappend points [list hot 140 $vdd]
            }
            set ripple [wake wake $points]
            set rise [trip cold $vdd -40 140 0.25 rise]
            puts "rise_c = $rise"
            if {$sample} {
                puts "mismatch sample $::env(SIGNOFF_SEED): no falling sweep"
            } else {
                set fall [trip hot $vdd 140 -40 -0.25 fall]
                puts "fall_c = $fall"
                puts "hysteresis_c = [expr {$rise - $fall}]"
            }
            puts "ripple_pct = $ripple"
        }
        line {
            # Start at 20 C, since the cold end is covered by the trip bench
            set points {}
            foreach {label supply} {v108 1.08 v120 1.2 v132 1.32} {
                lappend points [list $label 20 $supply]
            }
            wake wake $points
            set trips {}
            foreach point $points {
                lassign $point label temp supply
                set rise [trip $label $supply 20 140 0.25 rise]
                puts "rise_$label = $rise"
                lappend trips $rise
            }
            puts "shift_c = [spread $trips]"
        }
        default {
            return -code error "unknown sweep $bench"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main [lindex $argv 0]} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}

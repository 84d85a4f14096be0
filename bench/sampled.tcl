# drytrip sampled trip points

source [file join [file dirname [file normalize [info script]]] sweep.tcl]

namespace eval sampled {
    # Bisection: 7 steps over 12.8 C leave a bracket of 0.1 C. The slow side
    # of the bracket is the one where a wake reads late, above the swept
    # rising trip and below the swept falling trip.
    variable steps 7
    variable near_c 4.0
    variable far_c 8.8

    # Wake timing
    # The first wake of a search runs to the 20 us VALID limit and 4.5 us
    # more; the later ones stop 4.5 us after its VALID.
    variable enable_at 1e-6
    variable first_stop 25.5e-6
    variable stop_after 4.5e-6
    variable tran_step 10n

    # The sequencer reads OT 1 us after VALID and holds EN about 4 us after it
    variable read_delay 1e-6
    variable hold 4e-6
}

# Read OT one delay after the last rise of VALID
proc sampled::reading {table half delay} {
    set time [waveform::column $table time]
    set valid [waveform::column $table v(valid)]
    set ot [waveform::column $table v(ot)]
    set validated [waveform::last_crossing $time $valid $half rise [lindex $time 0] [lindex $time end] VALID]
    set read_at [expr {$validated + $delay}]
    if {$read_at > [lindex $time end]} {
        error [format "VALID rises at %.4g us, too late to read OT before %.4g us" \
                   [expr {$validated * 1e6}] [expr {[lindex $time end] * 1e6}]]
    }
    set level [waveform::value_at $time $ot $read_at]
    return [dict create valid $validated reading [expr {$level > $half ? 1 : 0}]]
}

# Count the OT edges after the read up to the end of the wake
# A wake that stops before VALID + hold is an error, since it would hide late edges.
proc sampled::late_edges {table half validated delay hold} {
    set time [waveform::column $table time]
    set ot [waveform::column $table v(ot)]
    set stop [lindex $time end]
    if {$stop < $validated + $hold} {
        error [format "the wake stops %.4g us after VALID, under %.4g us" \
                   [expr {($stop - $validated) * 1e6}] [expr {$hold * 1e6}]]
    }
    set from [expr {$validated + $delay}]
    set rises [waveform::crossings $time $ot $half rise $from $stop]
    set falls [waveform::crossings $time $ot $half fall $from $stop]
    return [expr {[llength $rises] + [llength $falls]}]
}

# Narrow a bracket by one reading
# A high reading puts the flip below the wake's temperature.
proc sampled::step {bracket temp reading} {
    lassign $bracket low high
    if {![waveform::is_number $temp] || $temp <= $low || $temp >= $high} {
        error "wake at $temp C lies outside the bracket $low C to $high C"
    }
    switch -- $reading {
        0 {return [list $temp $high]}
        1 {return [list $low $temp]}
        default {error "reading $reading is neither 0 nor 1"}
    }
}

# Replay a search from its wakes and give the flip temperature
# Each wake must sit in the middle of the bracket that the readings before it
# left, so a wake that ngspice read otherwise than this script stops the bench.
proc sampled::flip {bracket wakes} {
    if {![llength $wakes]} {
        error "a search without wakes"
    }
    lassign $bracket first_low first_high
    foreach wake $wakes {
        lassign $wake temp reading
        lassign $bracket low high
        set middle [expr {($low + $high) / 2.0}]
        if {![waveform::is_number $temp] || abs($temp - $middle) > 1e-6} {
            error "wake at $temp C where the bisection expects $middle C"
        }
        set bracket [step $bracket $temp $reading]
    }
    lassign $bracket low high
    if {$low == $first_low} {
        error "every wake read high, so the flip lies below $first_low C"
    }
    if {$high == $first_high} {
        error "every wake read low, so the flip lies above $first_high C"
    }
    return [expr {($low + $high) / 2.0}]
}

# Give the bracket of a search around a swept trip
proc sampled::bracket {swept edge} {
    variable near_c
    variable far_c
    switch -- $edge {
        rise {return [list [expr {$swept - $near_c}] [expr {$swept + $far_c}]]}
        fall {return [list [expr {$swept - $far_c}] [expr {$swept + $near_c}]]}
        default {error "edge must be rise or fall, not $edge"}
    }
}

# Write the control loop of one search
proc sampled::control {name bracket {steps ""}} {
    if {$steps eq ""} {
        set steps $sampled::steps
    }
    variable first_stop
    variable stop_after
    variable read_delay
    variable tran_step
    lassign $bracket low high
    set lines [list "set wr_singlescale" "set wr_vecnames" \
                   "let low = $low" "let high = $high" "let stop = $first_stop" "let index = 0"]
    lappend lines "while index < $steps"
    lappend lines "  let temp = (low + high) / 2"
    lappend lines "  reset"
    lappend lines "  option temp = \$&temp"
    lappend lines "  save v(valid) v(ot) v(half)"
    lappend lines "  tran $tran_step \$&stop"
    lappend lines "  meas tran valid_at when v(valid)=v(half) rise=last"
    lappend lines "  let read_at = valid_at + $read_delay"
    lappend lines "  meas tran ot_read find v(ot) at=\$&read_at"
    lappend lines "  let half_level = v(half)\[0\]"
    lappend lines "  set reading = \"\$&ot_read\""
    lappend lines "  set level = \"\$&half_level\""
    lappend lines "  set wake = \"\$&index\""
    lappend lines "  set validated = \"\$&valid_at\""
    lappend lines "  wrdata ${name}_wake{\$wake}.txt v(valid) v(ot)"
    # Keep the loop's vectors in the constant plot, which destroy leaves
    lappend lines "  setplot const"
    lappend lines "  if index = 0"
    lappend lines "    let stop = \$validated + $stop_after"
    lappend lines "  end"
    lappend lines "  destroy all"
    lappend lines "  echo \"temp_\$&index = \$&temp\" >> $name.txt"
    lappend lines "  if \$reading > \$level"
    lappend lines "    let high = temp"
    lappend lines "  else"
    lappend lines "    let low = temp"
    lappend lines "  end"
    lappend lines "  let index = index + 1"
    lappend lines "end"
    return [join $lines \n]
}

# Wake the macro from power-down at each step of a bisection
proc sampled::search {name vdd ot_prev bracket {steps ""}} {
    global env
    if {$steps eq ""} {
        set steps $sampled::steps
    }
    variable enable_at
    variable read_delay
    variable hold
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set channel [sweep::open_deck $deck "drytrip sampled search $name"]
    puts $channel ""
    puts $channel "vsup vdd 0 {vdd}"
    puts $channel "ven en_src 0 pwl(0 0 $enable_at 0 [expr {$enable_at + 20e-9}] {vdd})"
    if {$ot_prev} {
        puts $channel "votp otp_src 0 {vdd}"
    } else {
        puts $channel "votp otp_src 0 0"
    }
    puts $channel ""
    puts $channel ".control"
    puts $channel [control $name $bracket $steps]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    file delete [file join $folder $name.txt]
    for {set index 0} {$index < $steps} {incr index} {
        file delete [file join $folder ${name}_wake$index.txt]
    }
    lassign $bracket low high
    puts "searching $name from $low C to $high C with OT_PREV [expr {$ot_prev ? {high} : {low}}]"
    sweep::run_deck $folder $name $deck

    # Read every wake again here
    set names {}
    for {set index 0} {$index < $steps} {incr index} {
        lappend names temp_$index
    }
    set temps [waveform::read_settings [file join $folder $name.txt] $names]
    set half [expr {$vdd / 2.0}]
    set wakes {}
    set late 0
    for {set index 0} {$index < $steps} {incr index} {
        set temp [dict get $temps temp_$index]
        set table [waveform::read_table [file join $folder ${name}_wake$index.txt]]
        set result [reading $table $half $read_delay]
        set validated [dict get $result valid]
        set edges [late_edges $table $half $validated $read_delay $hold]
        puts [format "%s wake %d: %.4g C, VALID at %.4g us, OT reads %d, %d late edges" \
                  $name $index $temp [expr {($validated - $enable_at) * 1e6}] \
                  [dict get $result reading] $edges]
        lappend wakes [list $temp [dict get $result reading]]
        incr late $edges
    }
    return [dict create trip [flip $bracket $wakes] late $late]
}

proc sampled::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        waveform::environment $name
    }
    sweep::spiceinit
    set vdd [waveform::supply]

    # Find the swept trips from woken states
    sweep::wake wake [list [list cold -40 $vdd] [list hot 140 $vdd]]
    set swept_rise [sweep::trip cold $vdd -40 140 0.25 rise]
    set swept_fall [sweep::trip hot $vdd 140 -40 -0.25 fall]
    puts "swept trips: rising $swept_rise C, falling $swept_fall C"

    # Search the sampled trips
    set rise [search rise $vdd 0 [bracket $swept_rise rise]]
    set fall [search fall $vdd 1 [bracket $swept_fall fall]]

    set rise_c [dict get $rise trip]
    set fall_c [dict get $fall trip]
    puts [format "rise_c = %.6g" $rise_c]
    puts [format "fall_c = %.6g" $fall_c]
    puts [format "swept_rise_c = %.6g" $swept_rise]
    puts [format "swept_fall_c = %.6g" $swept_fall]
    puts [format "rise_gap_c = %.6g" [expr {abs($rise_c - $swept_rise)}]]
    puts [format "fall_gap_c = %.6g" [expr {abs($fall_c - $swept_fall)}]]
    puts "late_edges = [expr {[dict get $rise late] + [dict get $fall late]}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch sampled::main message]} {
        puts stderr "sampled: $message"
        exit 1
    }
}

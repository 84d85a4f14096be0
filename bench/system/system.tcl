# drytrip system run

namespace eval system {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable clock_khz 1000
}

source [file join $system::root bench post waveform.tcl]
source [file join $system::root bench sweep.tcl]
source [file join $system::root bench system netlist.tcl]
source [file join $system::root bench system judge.tcl]

# Fail on any ngspice error in a log
proc system::check_log {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*Error|aborted|failed!|[Tt]imestep too small|singular matrix} $line]} {
            return -code error "ngspice failed, see $log: [string trim $line]"
        }
    }
}

# Synthesise the sequencer at the bench clock and write it as standard-cell calls
proc system::synthesise {folder} {
    global env
    variable root
    variable clock_khz
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
    set liberty [file join $cells lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set script [file join $folder synth.ys]
    set channel [open $script w]
    puts $channel "read_slang -G CLOCK_KHZ=$clock_khz [file join $root rtl drytrip_seq.sv]"
    puts $channel "synth -top drytrip_seq -flatten"
    puts $channel "dfflibmap -liberty $liberty"
    puts $channel "abc -liberty $liberty"
    puts $channel "opt_clean -purge"
    puts $channel "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO"
    puts $channel "insbuf -buf sg13g2_buf_1 A X"
    puts $channel "opt_clean -purge"
    puts $channel "stat -liberty $liberty"
    puts $channel "write_verilog -noattr -noexpr [file join $folder drytrip_seq.v]"
    close $channel
    puts "synthesising drytrip_seq at $clock_khz kHz"
    if {[catch {exec yosys -q -l [file join $folder synth.log] -s $script} message]} {
        return -code error "yosys failed, see [file join $folder synth.log]: $message"
    }
    set design [netlist::read_verilog [file join $folder drytrip_seq.v]]
    set library [netlist::cell_ports [file join $cells spice sg13g2_stdcell.spice]]
    # 2 fF a net stands for the short routes of a block of about 50 um by 50 um
    netlist::write_spice $design $library [file join $folder drytrip_seq.spice] 2e-15
    puts "drytrip_seq: [llength [dict get $design instances]] cells"
    return $design
}

# Corners of the bench clock, as a PWL list up to the stop time
# The clock is the same trapezoid as a pulse source: low until a quarter
# period, a 2 ns rise, high until three quarters, a 2 ns fall. Each edge,
# and the nanosecond after it in which the clock buffer and the flops
# switch, is cut into 0.25 ns pieces. Each corner of a PWL source is a
# breakpoint, and ngspice starts the step after a breakpoint at a tenth of
# the time to the next one, so the steps stay near 0.1 ns while the clock
# tree switches. With a 0.8 ns step that spanned a rising edge, Newton's
# iterates on the flops ran off to 3e11 V and NaN, and ngspice never
# recovered from it (Design failures, "System run stopped at clock edges,
# and flops flipped between them").
proc system::clock_points {period stop vdd} {
    foreach {name value} [list period $period stop $stop supply $vdd] {
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "clock $name $value is not a positive number"
        }
    }
    if {$period < 10e-9} {
        return -code error "clock period $period is shorter than its two edges and the pieces after them"
    }
    set edge 2e-9
    set piece 0.25e-9
    set pieces [expr {round($edge / $piece)}]
    set after [expr {round(1e-9 / $piece)}]
    set points [list 0 0]
    for {set start 0.0} {$start < $stop} {set start [expr {$start + $period}]} {
        foreach {begin from to} [list [expr {$start + 0.25 * $period}] 0 $vdd \
                                     [expr {$start + 0.75 * $period}] $vdd 0] {
            lappend points [format %.9g $begin] [format %.6g $from]
            for {set i 1} {$i <= $pieces + $after} {incr i} {
                set level [expr {$i >= $pieces ? $to : $from + ($to - $from) * $i / double($pieces)}]
                lappend points [format %.9g [expr {$begin + $i * $piece}]] [format %.6g $level]
            }
        }
    }
    return $points
}

# The slave latch node of every flop in the sequencer, as ngspice names it
proc system::flop_nodes {design} {
    lassign [netlist::flops $design ot_latched] flops driver
    set nodes {}
    foreach flop $flops {
        lappend nodes "v([netlist::slave_node xseq.[lindex $flop 0]])"
    }
    return $nodes
}

# Join the sequencer's ports to the bench's nets
# The blanking count comes from tie cells.
proc system::sequencer_call {design blank} {
    set nodes {}
    foreach port [dict get $design ports] {
        if {[regexp {^blank_(\d+)$} $port -> bit]} {
            lappend nodes [expr {($blank >> $bit) & 1 ? "tie_high" : "tie_low"}]
        } elseif {$port in {clk rst_n sample valid ot en ot_latched busy timeout}} {
            lappend nodes $port
        } else {
            return -code error "sequencer port $port has no net in the bench"
        }
    }
    return "xseq [join $nodes] vdd 0 drytrip_seq"
}

# Write one transient
# Each request is a time at which sample rises for 2 us. With a reset time
# the sequencer is reset through rst_n. Without one, its flops start from
# initial conditions and the flop of ot_latched starts at ot_start.
proc system::write_deck {folder design label temp requests reset ot_start} {
    global env
    variable root
    variable clock_khz
    set vdd [waveform::supply]
    set period [expr {1e-3 / $clock_khz}]
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set lines {}
    lappend lines "* drytrip system run $label"
    lappend lines ".include $env(SIGNOFF_HEADER)"
    lappend lines ".include $env(SIGNOFF_NETLIST)"
    lappend lines ".include $stdcells"
    lappend lines ".include [file join $root spice drytrip.spice]"
    lappend lines ".include drytrip_seq.spice"
    lappend lines ".param vdd=$vdd"
    lappend lines ""
    lappend lines "* supply, macro through its own ammeter"
    lappend lines "vsup vdd 0 {vdd}"
    lappend lines "vmacro vdd vddm 0"
    lappend lines ""
    lappend lines "* macro and sequencer"
    lappend lines "* the sequencer's flops drive the macro's EN and OT_PREV, and the"
    lappend lines "* macro's OT and VALID drive the sequencer's synchronisers"
    lappend lines "xdut vddm 0 en ot_latched ot valid drytrip"
    lappend lines [sequencer_call $design 0]
    lappend lines "xlow tie_low vdd 0 sg13g2_tielo"
    lappend lines ""
    lappend lines "* routes between the sequencer and the macro, within the 20 fF that"
    lappend lines "* OT and VALID are sized to drive"
    foreach net {en ot_latched valid ot} {
        lappend lines "cw_$net $net 0 10f"
    }
    lappend lines ""
    lappend lines "* clock through a standard cell, its edges cut into breakpoints"
    set stop [expr {[lindex $requests end] + 60e-6}]
    set clock [clock_points $period [expr {$stop + 2.0 * $period}] $vdd]
    lappend lines "vclk clk_src 0 pwl("
    foreach {time level} $clock {
        lappend lines "+ $time $level"
    }
    lappend lines "+ )"
    lappend lines "rclk clk_src clk_in 1k"
    lappend lines "xclk clk clk_in vdd 0 sg13g2_buf_2"
    lappend lines ""
    lappend lines "* reset and requests, each through a standard cell"
    if {$reset ne ""} {
        lappend lines [format "vrst rst_src 0 pwl(0 0 %.9g 0 %.9g {vdd})" $reset [expr {$reset + 2e-9}]]
    } else {
        lappend lines "vrst rst_src 0 {vdd}"
    }
    lappend lines "rrst rst_src rst_in 1k"
    lappend lines "xrst rst_n rst_in vdd 0 sg13g2_buf_1"
    set points "0 0"
    foreach request $requests {
        append points [format " %.9g 0 %.9g {vdd} %.9g {vdd} %.9g 0" \
            $request [expr {$request + 2e-9}] [expr {$request + 2e-6}] [expr {$request + 2.002e-6}]]
    }
    lappend lines "vsample sample_src 0 pwl($points)"
    lappend lines "rsample sample_src sample_in 1k"
    lappend lines "xsample sample sample_in vdd 0 sg13g2_buf_1"
    lappend lines ""
    lappend lines "* next-stage loads on the status outputs"
    lappend lines "xlbusy busy_next busy vdd 0 sg13g2_inv_1"
    lappend lines "xltimeout timeout_next timeout vdd 0 sg13g2_inv_1"
    if {$reset eq ""} {
        lappend lines ""
        lappend lines "* start the flops from initial conditions instead of a reset"
        lappend lines "* The reset synchroniser starts released and every other flop holds"
        lappend lines "* the 0 that a reset leaves, except the flop of ot_latched."
        lassign [netlist::flops $design ot_latched] flops driver
        foreach flop $flops {
            lassign $flop instance reset_net
            if {$instance eq $driver} {
                set state $ot_start
            } elseif {$reset_net eq "rst_n"} {
                set state 1
            } else {
                set state 0
            }
            lappend lines [netlist::initial_condition xseq.$instance $state $vdd]
        }
    }
    set armed [expr {[lindex $requests end] + 5e-6}]
    # At most 5 ns a step: with longer steps flops flipped between clock
    # edges more often (Design failures, the same section); the slave latch
    # of every flop is saved so that the judge can find such a flip.
    set tran "20n [format %.9g $stop] 0 5n"
    set signals "v(clk) v(en) v(valid) v(ot) v(ot_latched) v(busy) v(timeout) [join [flop_nodes $design]]"
    lappend lines ""
    lappend lines "* Truncation-error tolerance 1 in place of ngspice's 7, so that the steps"
    lappend lines "* are short when VALID or OT switches a synchroniser's master between"
    lappend lines "* clock edges. At 7 and at 3, flops flipped between clock edges in some"
    lappend lines "* cases (Design failures, \"System run stopped at clock edges, and flops"
    lappend lines "* flipped between them\")."
    lappend lines ".option trtol=1"
    lappend lines ""
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option temp=$temp"
    lappend lines "save $signals"
    lappend lines [format "stop when v(busy) < %.6g when time > %.9g" [expr {$vdd / 2.0}] $armed]
    lappend lines "tran $tran"
    lappend lines "delete all"
    lappend lines "let end = time\[length(time) - 1\] + [format %.9g [expr {1.5 * $period}]]"
    lappend lines "stop when time > \$&end"
    lappend lines "resume"
    lappend lines "wrdata $label.txt $signals"
    lappend lines ".endc"
    lappend lines ".end"
    set deck [file join $folder $label.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    return $deck
}

# Run one transient in the run folder, where wrdata writes
proc system::simulate {folder label deck} {
    set log [file join $folder $label.log]
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        return -code error "ngspice $label: $message, see $log"
    }
    check_log $log
    puts [format "%s: ngspice took %.0f s" $label [expr {([clock milliseconds] - $start) / 1000.0}]]
    return [waveform::read_table [file join $folder $label.txt]]
}

proc system::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP PDK_ROOT} {
        waveform::environment $name
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set vdd [waveform::supply]
    lassign [reading_case $env(SIGNOFF_TEMP)] label temp requests reset ot_start expected
    sweep::spiceinit
    cd $folder
    set design [synthesise $folder]
    puts "running $label at $temp C"
    set deck [write_deck $folder $design $label $temp $requests $reset $ot_start]
    set table [simulate $folder $label $deck]
    # A flop whose state changed away from a clock edge voids the run
    set flipped [flips $table $vdd [flop_nodes $design] 10e-9]
    foreach message $flipped {
        puts stderr "system: $label: $message"
    }
    if {[llength $flipped]} {
        return -code error "$label: [llength $flipped] flop changes away from a rising clock edge, so the run is void"
    }
    set result [judge $table $vdd $expected]
    foreach message [dict get $result messages] {
        puts stderr "system: $label: $message"
    }
    puts "$label: readings [dict get $result readings], expected $expected"
    set summary [summary [list $result]]
    puts "wrong_readings = [dict get $summary wrong]"
    puts "unknown_states = [dict get $summary unknown]"
    puts [format "read_after_valid_us = %.4g" [expr {[dict get $summary least_delay] * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch system::main message]} {
        puts stderr "system: $message"
        exit 1
    }
}

# Gate netlist to SPICE

namespace eval netlist {}

# Read the port order of every cell from the library's SPICE netlist
proc netlist::cell_ports {spice_file} {
    set channel [open $spice_file r]
    set text [read $channel]
    close $channel
    set ports {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} [string trim $line] -> cell pins]} {
            dict set ports $cell [regexp -all -inline {\S+} $pins]
        }
    }
    if {[dict size $ports] == 0} {
        return -code error "no .subckt lines in $spice_file"
    }
    return $ports
}

# Turn a Verilog net name into a SPICE node name
proc netlist::node {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    if {[regexp {^(.+)\[(\d+)\]$} $name -> base bit]} {
        set name ${base}_$bit
    }
    if {![regexp {^[A-Za-z0-9_$.]+$} $name]} {
        return -code error "net name that SPICE cannot take: $name"
    }
    return [string map {$ _} $name]
}

# Read a flat structural netlist as Yosys's write_verilog -noattr writes it
# Returns a dict with the module name, its ports (buses expanded, bit 0
# first) and its instances, each {cell name {pin net ...}}.
proc netlist::read_verilog {path} {
    if {![file readable $path]} {
        return -code error "no gate netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {//[^\n]*} $text "" text
    set statements [split $text ";"]

    set module ""
    set order {}
    set widths {}
    set instances {}
    foreach statement $statements {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq "" || $statement eq "endmodule"} {
            continue
        }
        if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> module names]} {
            foreach name [split $names ,] {
                lappend order [string trim $name]
            }
        } elseif {[regexp {^(input|output|inout) (?:\[(\d+):(\d+)\] )?(\S+)$} $statement -> direction msb lsb name]} {
            dict set widths $name [list $msb $lsb]
        } elseif {[regexp {^wire } $statement]} {
            continue
        } elseif {[regexp {^assign } $statement]} {
            return -code error "assignment left in the gate netlist: $statement"
        } elseif {[regexp {^(\S+) (\S+) \((.*)\)$} $statement -> cell name body]} {
            set pins {}
            foreach {all pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
                dict set pins $pin $net
            }
            lappend instances [list $cell $name $pins]
        } else {
            return -code error "unparsed statement in $path: $statement"
        }
    }
    if {$module eq "" || [llength $instances] == 0} {
        return -code error "no module with instances in $path"
    }

    set ports {}
    foreach name $order {
        if {![dict exists $widths $name]} {
            return -code error "port $name has no direction in $path"
        }
        lassign [dict get $widths $name] msb lsb
        if {$msb eq ""} {
            lappend ports [node $name]
        } else {
            for {set bit [expr {min($msb, $lsb)}]} {$bit <= max($msb, $lsb)} {incr bit} {
                lappend ports [node ${name}_$bit]
            }
        }
    }
    return [dict create module $module ports $ports instances $instances]
}

# Write the design as a subcircuit of standard-cell calls
# Unconnected cell pins get nodes of their own, and VDD and VSS are the
# subcircuit's last two ports. Every net that a cell pin reaches gets
# wire_cap farads of wire to VSS, in place of the routed wires that the
# gate netlist lacks.
proc netlist::write_spice {design cell_ports out_file {wire_cap 0}} {
    if {![string is double -strict $wire_cap] || $wire_cap < 0} {
        return -code error "wire capacitance $wire_cap is not a number of farads, 0 or more"
    }
    set lines [list "* [dict get $design module], written by bench/system/netlist.tcl from Yosys's gate netlist"]
    lappend lines ".subckt [dict get $design module] [join [dict get $design ports]] VDD VSS"
    set unconnected 0
    set nets {}
    foreach instance [dict get $design instances] {
        lassign $instance cell name pins
        if {![dict exists $cell_ports $cell]} {
            return -code error "cell $cell is not in the library's SPICE netlist"
        }
        set nodes {}
        foreach pin [dict get $cell_ports $cell] {
            if {$pin in {VDD VSS}} {
                lappend nodes $pin
            } elseif {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
                lappend nodes [node [dict get $pins $pin]]
                dict set nets [node [dict get $pins $pin]] 1
            } else {
                lappend nodes unconnected_[incr unconnected]
            }
        }
        foreach pin [dict keys $pins] {
            if {$pin ni [dict get $cell_ports $cell]} {
                return -code error "cell $cell has no pin $pin"
            }
        }
        lappend lines "x[node $name] [join $nodes] $cell"
    }
    if {$wire_cap > 0} {
        foreach net [lsort [dict keys $nets]] {
            lappend lines [format "cw_%s %s VSS %.6g" $net $net $wire_cap]
        }
    }
    lappend lines ".ends [dict get $design module]"
    set channel [open $out_file w]
    puts $channel [join $lines \n]
    close $channel
}

# Find the flip-flops, their reset nets, and the one whose output drives
# a port
# Returns {flops driver}, where flops holds {instance reset_net} pairs. A
# buffer between the driving flop and the port is followed.
proc netlist::flops {design port} {
    set flops {}
    set driver ""
    set drivers {}
    foreach instance [dict get $design instances] {
        lassign $instance cell name pins
        if {[string match sg13g2_dfrbp* $cell]} {
            foreach pin {Q RESET_B} {
                if {![dict exists $pins $pin]} {
                    return -code error "flop $name has no $pin net"
                }
            }
            lappend flops [list x[node $name] [node [dict get $pins RESET_B]]]
            dict set drivers [dict get $pins Q] [list flop x[node $name]]
        } elseif {[string match sg13g2_buf_* $cell]} {
            dict set drivers [dict get $pins X] [list buffer [dict get $pins A]]
        } elseif {[regexp {^sg13g2_(s?df|dl)} $cell]} {
            return -code error "storage cell $name is a $cell, which has no initial condition here"
        }
    }
    set net $port
    for {set step 0} {$step < 4} {incr step} {
        if {![dict exists $drivers $net]} {
            break
        }
        lassign [dict get $drivers $net] kind source
        if {$kind eq "flop"} {
            set driver $source
            break
        }
        set net $source
    }
    if {$driver eq ""} {
        return -code error "no flip-flop drives $port"
    }
    return [list $flops $driver]
}

# The node of a flop's slave latch that holds its stored value
# net5 holds the stored value and net2 its inverse in every sg13g2_dfrbp
# cell.
proc netlist::slave_node {instance} {
    return "$instance.net5"
}

# Give one flop's slave latch a stored value
# The master is left free, since it follows D while the clock is low at
# the start.
proc netlist::initial_condition {instance state vdd} {
    if {$state ni {0 1}} {
        return -code error "flop state $state is not 0 or 1"
    }
    set high [expr {$state ? $vdd : 0}]
    set low [expr {$state ? 0 : $vdd}]
    return ".ic v([slave_node $instance])=$high v($instance.net2)=$low"
}

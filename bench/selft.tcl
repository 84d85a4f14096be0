# npn13G2 self-heating setting

source [file join [file dirname [file normalize [info script]]] post waveform.tcl]

namespace eval selft {}

# Count the npn13G2 instances of a netlist and those without selft=0
# Continuation lines are joined first. A netlist with no npn13G2 at all is
# refused, because the core always holds the PTAT pair.
proc selft::count {path} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set units 0
    set heated 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string index [lindex $words 0] 0] ne "x"} {
            continue
        }
        set model_index [lsearch -exact $words npn13g2]
        if {$model_index < 0} {
            continue
        }
        incr units
        set setting [lsearch -inline -glob [lrange $words $model_index end] selft=*]
        if {$setting ne "selft=0"} {
            incr heated
        }
    }
    if {$units == 0} {
        return -code error "no npn13G2 instance in $path"
    }
    return [list $units $heated]
}

proc selft::main {} {
    set netlist [waveform::environment SIGNOFF_NETLIST]
    lassign [count $netlist] units heated
    puts "npn_units = $units"
    puts "selft_on = $heated"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch selft::main message]} {
        puts stderr "selft: $message"
        exit 1
    }
}

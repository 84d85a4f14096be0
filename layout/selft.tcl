# Extracted core with self-heating off

# Magic's netlist gives each npn13G2 unit the kit's default of selft=1, and
# the kit's self-heating network returns NaN at zero current and at -40 C,
# where every wake starts and the dummies always sit. The schematic switches
# it off on every unit, so the extracted units get the same setting here.

lassign $argv source target
if {$source eq "" || $target eq ""} {
    puts stderr "usage: tclsh layout/selft.tcl EXTRACTED OUTPUT"
    exit 1
}
if {[catch {open $source r} channel]} {
    puts stderr "selft: cannot read $source"
    exit 1
}
set text [read $channel]
close $channel
regsub -all {\n\+} $text " " text

# Mark every npn13G2 instance
set lines {}
set units 0
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[llength $words] && [string index [lindex $words 0] 0] eq "x" && "npn13g2" in $words} {
        if {[lsearch -glob $words selft=*] >= 0} {
            puts stderr "selft: $source already sets selft: $line"
            exit 1
        }
        append line " selft=0"
        incr units
    }
    lappend lines $line
}
if {$units == 0} {
    puts stderr "selft: no npn13G2 instance in $source"
    exit 1
}

set channel [open $target w]
puts $channel "* [file tail $target]: written by layout/selft.tcl from [file tail $source], selft=0 on every npn13G2"
puts -nonewline $channel [join $lines \n]
close $channel
puts "selft: $units npn13G2 units set to selft=0 in $target"

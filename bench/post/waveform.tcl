# Waveform helpers

namespace eval waveform {}

proc waveform::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Read run settings
proc waveform::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc waveform::supply {} {
    set vdd [environment SIGNOFF_VDD]
    if {![is_number $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is not a positive number: $vdd"
    }
    return $vdd
}

# Read a file of name = number lines
proc waveform::read_settings {path names} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set settings [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![is_number $value]} {
            error "$path:$number: not a name = number line: $line"
        }
        if {$name ni $names} {
            error "$path:$number: unknown name $name"
        }
        if {[dict exists $settings $name]} {
            error "$path:$number: $name given twice"
        }
        dict set settings $name $value
    }

    foreach name $names {
        if {![dict exists $settings $name]} {
            error "$path: no $name"
        }
    }
    return $settings
}

# Read a wrdata table
proc waveform::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set names {}
    set rows 0
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![llength $names]} {
            set names $fields
            if {[lindex $names 0] ne "time"} {
                error "$path:$number: first column is [lindex $names 0], not time"
            }
            if {[llength [lsort -unique $names]] != [llength $names]} {
                error "$path:$number: repeated column name"
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path:$number: [llength $fields] fields under [llength $names] columns"
        }
        set index 0
        foreach value $fields {
            if {![is_number $value]} {
                error "$path:$number: not a number: $value"
            }
            lappend column($index) $value
            incr index
        }
        incr rows
    }

    if {![llength $names]} {
        error "$path: empty file"
    }
    if {$rows < 2} {
        error "$path: $rows rows of data"
    }

    # Check time order
    set previous [lindex $column(0) 0]
    foreach time $column(0) {
        if {$time < $previous} {
            error "$path: time goes back at $time s"
        }
        set previous $time
    }

    set columns [dict create]
    set index 0
    foreach name $names {
        dict set columns $name $column($index)
        incr index
    }
    return [dict create path $path columns $columns]
}

proc waveform::column {table name} {
    set columns [dict get $table columns]
    if {![dict exists $columns $name]} {
        error "[dict get $table path]: no column $name (has [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# Check a window against the data
# A window may overrun the data by a millionth of its span, because echoed
# times carry fewer digits than wrdata. Such an overrun is clipped.
proc waveform::clip {times from to} {
    set start [lindex $times 0]
    set stop [lindex $times end]
    set slack [expr {1e-6 * ($stop - $start)}]
    if {$from > $to} {
        error "window $from s to $to s is reversed"
    }
    if {$from < $start - $slack || $to > $stop + $slack} {
        error "window $from s to $to s lies outside the data ($start s to $stop s)"
    }
    return [list [expr {max($from, $start)}] [expr {min($to, $stop)}]]
}

# Find level crossings
proc waveform::crossings {times values level direction from to} {
    lassign [clip $times $from $to] from to
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }

    set found {}
    set time_before [lindex $times 0]
    set value_before [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$value_before < $level && $value >= $level}]
        } else {
            set crossed [expr {$value_before > $level && $value <= $level}]
        }
        if {$crossed} {
            set at [expr {$time_before + ($level - $value_before) / ($value - $value_before) * ($time - $time_before)}]
            if {$at >= $from && $at <= $to} {
                lappend found $at
            }
        }
        set time_before $time
        set value_before $value
    }
    return $found
}

proc waveform::first_crossing {times values level direction from to {name signal}} {
    set found [crossings $times $values $level $direction $from $to]
    if {![llength $found]} {
        error "$name: no $direction through $level V between $from s and $to s"
    }
    return [lindex $found 0]
}

proc waveform::last_crossing {times values level direction from to {name signal}} {
    set found [crossings $times $values $level $direction $from $to]
    if {![llength $found]} {
        error "$name: no $direction through $level V between $from s and $to s"
    }
    return [lindex $found end]
}

# Interpolate one value
proc waveform::value_at {times values time} {
    lassign [clip $times $time $time] time
    set index [lsearch -bisect -real $times $time]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set time_before [lindex $times $index]
    set time_after [lindex $times $index+1]
    set value_before [lindex $values $index]
    set value_after [lindex $values $index+1]
    return [expr {$value_before + ($value_after - $value_before) * ($time - $time_before) / ($time_after - $time_before)}]
}

# Cut out a window
# With end set to open, the point at the window's end is left out.
proc waveform::window {times values from to {end closed}} {
    lassign [clip $times $from $to] from to
    set window_times [list $from]
    set window_values [list [value_at $times $values $from]]
    set first [lsearch -bisect -real $times $from]
    set last [lsearch -bisect -real $times $to]
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        if {$time > $from && $time < $to} {
            lappend window_times $time
            lappend window_values [lindex $values $index]
        }
    }
    if {$end eq "closed" && $to > $from} {
        lappend window_times $to
        lappend window_values [value_at $times $values $to]
    }
    return [list $window_times $window_values]
}

proc waveform::maximum {times values from to {end closed}} {
    lassign [window $times $values $from $to $end] -> window_values
    return [tcl::mathfunc::max {*}$window_values]
}

proc waveform::minimum {times values from to {end closed}} {
    lassign [window $times $values $from $to $end] -> window_values
    return [tcl::mathfunc::min {*}$window_values]
}

# Average by trapezoids
proc waveform::average {times values from to} {
    if {$to <= $from} {
        error "window $from s to $to s is empty"
    }
    lassign [window $times $values $from $to] window_times window_values
    set area 0.0
    set time_before [lindex $window_times 0]
    set value_before [lindex $window_values 0]
    foreach time [lrange $window_times 1 end] value [lrange $window_values 1 end] {
        set area [expr {$area + 0.5 * ($value + $value_before) * ($time - $time_before)}]
        set time_before $time
        set value_before $value
    }
    return [expr {$area / ([lindex $window_times end] - [lindex $window_times 0])}]
}

# Give the largest distance from a settled value over a window, in percent of it
proc waveform::settling {times values settled from to} {
    if {$settled <= 0} {
        error "settled value is $settled, not positive"
    }
    set high [maximum $times $values $from $to]
    set low [minimum $times $values $from $to]
    return [expr {max($high - $settled, $settled - $low) / $settled * 100.0}]
}

# drytrip range crossings

set root [pwd]
set config bench/crossings/crossings.toml
set folder [file join $root build crossings]
set corners {ss_cold_bcs ss_cold_wcs ff_hot_low ff_hot_wcs sf_cold sf_hot fs_cold fs_hot ff_cold_high_wcs sf_cold_high_wcs}
set parallel 4

# List the runs: each block's shortest bench at every crossing
set runs {}
foreach corner $corners {
    foreach bench {wake sample startup loop} {
        lappend runs [list $bench.$corner $bench $corner {}]
    }
}

# Sweep the wake over temperature at the skewed corners
foreach corner {sf_hot fs_hot} {
    lappend runs [list wake_sweep.$corner wake $corner {--at temp=-40,0,40,80,125}]
}

file delete -force $folder
file mkdir $folder

# Start one run in the background
proc start {run} {
    global config folder
    lassign $run name bench corner extra
    set log [file join $folder $name.log]
    set command [list signoff sim $config $bench --corner $corner --out [file join $folder $name] {*}$extra]
    exec sh -c "[join $command] > $log 2>&1; echo \$? > $log.rc" &
    puts "started $name"
}

# Wait until a run has written its exit code
proc finished {run} {
    global folder
    return [file exists [file join $folder [lindex $run 0].log.rc]]
}

# Run the list, a few at a time
set waiting $runs
set running {}
set polls 0
while {[llength $waiting] || [llength $running]} {
    while {[llength $running] < $parallel && [llength $waiting]} {
        set run [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        start $run
        lappend running $run
    }
    set still {}
    foreach run $running {
        if {[finished $run]} {
            puts "finished [lindex $run 0]"
        } else {
            lappend still $run
        }
    }
    set running $still
    if {[incr polls] > 20000} {
        puts stderr "crossings: runs still going after 20000 polls"
        exit 1
    }
    after 500
}

# Collect every figure and row line, failures too
set failed 0
set summary [open [file join $folder summary.txt] w]
foreach run $runs {
    lassign $run name bench corner extra
    set log [file join $folder $name.log]
    set channel [open $log.rc r]
    set code [string trim [read $channel]]
    close $channel
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    puts $summary "== $name (exit $code): signoff sim $config $bench --corner $corner $extra"
    if {$code != 0} {
        incr failed
    }
    foreach line $lines {
        if {[regexp {^(row |\w+ [\w_]+.*: )} $line] && ![string match "Not a sign-off*" $line]} {
            puts $summary $line
        }
    }
}
close $summary
puts [exec cat [file join $folder summary.txt]]
puts "crossings: [llength $runs] runs, $failed exited non-zero"

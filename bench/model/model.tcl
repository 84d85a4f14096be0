# drytrip model bench

source [file join [file dirname [file normalize [info script]]] fit.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] sampled.tcl]

proc main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        waveform::environment $name
    }
    sweep::spiceinit
    set vdd [waveform::supply]

    # Fit the model to the block runs
    set measurements [model::core_runs $vdd]
    dict set measurements vdd $vdd
    set currents {}
    foreach label {cold mid hot} {
        dict set currents $label [model::ptat_current [dict get $measurements ival_$label]]
    }
    set measurements [dict merge $measurements [model::sense_runs $vdd $currents]]
    set parameters [model::fit_sense $measurements]
    set parameters [dict merge $parameters [model::wake_run $vdd]]
    foreach {name value} $parameters {
        puts [format "fit %s = %.6g" $name $value]
    }

    # Ramp the model
    set ramp_figures {rise_c fall_c valid_us idd_on_ua idd_pd_na}
    set ramp_file [file join $::env(SIGNOFF_DIR) ramp.txt]
    file delete $ramp_file
    model::icarus ramp $parameters [list SUPPLY $vdd]
    set ramp [waveform::read_settings $ramp_file $ramp_figures]

    # Ramp the model as shipped, whose defaults are the fit at tt
    if {[waveform::environment SIGNOFF_CORNER] eq "tt"} {
        file delete $ramp_file
        model::icarus ramp $parameters [list SUPPLY $vdd] {} {SHIPPED_DEFAULTS}
        set shipped [waveform::read_settings $ramp_file $ramp_figures]
        dict for {name value} [model::default_errors $ramp $shipped] {
            puts [format "defaults_%s = %.6g" $name $value]
        }
    }

    # Sweep the transistors
    set wake_c [dict get $model::transistor_sweep from]
    sweep::wake trip_wake [list [list warm $wake_c $vdd]]
    set transistor_rise [sweep::trip warm $vdd $wake_c [dict get $model::transistor_sweep to] \
                             [dict get $model::transistor_sweep step] rise]

    # Read the transistors' rising trip from wakes
    # Five steps over 3.2 C around the swept trip leave a bracket of 0.1 C,
    # and a sampled trip further away than 1.6 C fails the search.
    set swept $transistor_rise
    set bracket [list [expr {$swept - 1.6}] [expr {$swept + 1.6}]]
    set sampled [sampled::search sampled_rise $vdd 0 $bracket 5]
    set sampled_rise [dict get $sampled trip]

    set model_rise [dict get $ramp rise_c]
    puts "model_rise_c = $model_rise"
    puts "model_fall_c = [dict get $ramp fall_c]"
    puts "model_valid_us = [dict get $ramp valid_us]"
    puts "transistor_rise_c = $transistor_rise"
    puts "transistor_sampled_rise_c = $sampled_rise"
    set swept_error [model::trip_error $model_rise $transistor_rise]
    set sampled_error [model::trip_error $model_rise $sampled_rise]
    puts "swept_error_c = $swept_error"
    puts "sampled_error_c = $sampled_error"
    puts "error_c = [expr {max($swept_error, $sampled_error)}]"
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}

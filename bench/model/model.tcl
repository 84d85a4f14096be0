# drytrip model bench

source [file join [file dirname [file normalize [info script]]] fit.tcl]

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
    model::icarus ramp $parameters [list SUPPLY $vdd]
    set ramp [waveform::read_settings [file join $::env(SIGNOFF_DIR) ramp.txt] {rise_c fall_c valid_us}]

    # Sweep the transistors
    set wake_c [dict get $model::transistor_sweep from]
    sweep::wake trip_wake [list [list warm $wake_c $vdd]]
    set transistor_rise [sweep::trip warm $vdd $wake_c [dict get $model::transistor_sweep to] \
                             [dict get $model::transistor_sweep step] rise]

    set model_rise [dict get $ramp rise_c]
    puts "model_rise_c = $model_rise"
    puts "model_fall_c = [dict get $ramp fall_c]"
    puts "model_valid_us = [dict get $ramp valid_us]"
    puts "transistor_rise_c = $transistor_rise"
    puts "error_c = [model::trip_error $model_rise $transistor_rise]"
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}

# drytrip model fit

source [file join [file dirname [file dirname [file normalize [info script]]]] sweep.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Fit temperatures, on the grid of the core sweeps
    variable temperatures {cold -40.0 mid 30.0 hot 100.0}
    variable step_c 5.0

    # Supply ends of the k_sup fit
    variable supply_low 1.08
    variable supply_high 1.32
    variable nominal_vdd 1.2

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15

    # Transistor sweep, from a wake at its first temperature
    variable transistor_sweep {from -40.0 to 140.0 step 0.25}

    # Macro wake: EN edge, awake and power-down windows
    # VALID must rise before the awake window, which starts 180 us after EN so
    # that a VALID delay several times too long still gives a figure.
    variable wake_windows {t_en 20e-6 on_from 200e-6 on_to 210e-6 pd_from 230e-6 pd_to 250e-6}

    # Qs is four units and carries the load of one mirror unit, a quarter of I
    variable sense_units 4
}

# Equations
proc model::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    variable kelvin
    return [expr {$boltzmann * ($celsius + $kelvin) / $charge}]
}

proc model::fit_temperature {label} {
    variable temperatures
    if {![dict exists $temperatures $label]} {
        return -code error "no fit temperature $label"
    }
    return [dict get $temperatures $label]
}

# Solve a 3x3 system by Cramer's rule
proc model::solve3 {matrix vector} {
    if {[llength $matrix] != 3 || [llength $vector] != 3} {
        return -code error "solve3 needs three rows and three values"
    }
    foreach row $matrix {
        if {[llength $row] != 3} {
            return -code error "solve3 needs three columns in every row"
        }
    }
    set determinant [determinant3 $matrix]
    if {abs($determinant) < 1e-300} {
        return -code error "singular system"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced {}
        foreach row $matrix value $vector {
            lappend replaced [lreplace $row $column $column $value]
        }
        lappend result [expr {[determinant3 $replaced] / $determinant}]
    }
    return $result
}

proc model::determinant3 {matrix} {
    lassign $matrix first second third
    lassign $first a b c
    lassign $second d e f
    lassign $third g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Check the block measurements
proc model::require {measurements names} {
    foreach name $names {
        if {![dict exists $measurements $name]} {
            return -code error "no measurement $name"
        }
        set value [dict get $measurements $name]
        if {![waveform::is_number $value]} {
            return -code error "measurement $name is not a number: $value"
        }
    }
}

proc model::require_positive {measurements names} {
    require $measurements $names
    foreach name $names {
        if {[dict get $measurements $name] <= 0} {
            return -code error "measurement $name is not positive: [dict get $measurements $name]"
        }
    }
}

# Mv is half of M2, so I is twice the current into ival
proc model::ptat_current {ival} {
    return [expr {2.0 * $ival}]
}

# Fit the sense equations to the block runs
proc model::fit_sense {measurements} {
    variable temperatures
    variable kelvin
    variable nominal_vdd
    variable supply_low
    variable supply_high
    variable sense_units

    set labels [dict keys $temperatures]
    set names {vdd vb_low_mid vb_supply_low vb_supply_high}
    foreach label $labels {
        lappend names vb_high_$label vrt1_$label ival_$label vbe_$label
    }
    require_positive $measurements $names
    dict with measurements {}

    # PTAT gain and R_T1 at each fit temperature
    set ln8 [expr {log(8.0)}]
    foreach label $labels {
        set celsius [fit_temperature $label]
        set current($label) [ptat_current [set ival_$label]]
        set gain($label) [expr {[set vrt1_$label] / ([thermal_voltage $celsius] * $ln8)}]
        set resistance($label) [expr {[set vrt1_$label] / $current($label)}]
        if {$gain($label) < 0.5 || $gain($label) > 2.0} {
            return -code error [format "the PTAT generator is not running at %g C: V(R_T1) is %.3g of VT ln 8" $celsius $gain($label)]
        }
    }

    # R_T1 as a quadratic about the middle temperature
    set mid_c [fit_temperature mid]
    set cold_delta [expr {[fit_temperature cold] - $mid_c}]
    set hot_delta [expr {[fit_temperature hot] - $mid_c}]
    lassign [solve3 [list [list 1.0 0.0 0.0] \
                         [list 1.0 $cold_delta [expr {$cold_delta ** 2}]] \
                         [list 1.0 $hot_delta [expr {$hot_delta ** 2}]]] \
                 [list 0.0 [expr {$resistance(cold) / $resistance(mid) - 1.0}] \
                      [expr {$resistance(hot) / $resistance(mid) - 1.0}]]] \
        -> r_tc1 r_tc2

    # Supply coefficient of V_B
    set k_sup [expr {($vb_supply_high - $vb_supply_low)
                     / ($vb_supply_low * ($supply_high - $nominal_vdd) - $vb_supply_high * ($supply_low - $nominal_vdd))}]

    # R_T2 against R_T1 at the middle and hot temperatures
    # The ratio falls by 1% from 30 C to 100 C at the fast corner, so it is
    # given a tempco of its own. The hysteresis state only changes R_T2, so
    # R_T2L comes from both states at the same temperature.
    set supply_factor [expr {1.0 + $k_sup * ($vdd - $nominal_vdd)}]
    set ratio_mid [expr {$vb_high_mid / $vrt1_mid / $supply_factor}]
    set ratio_hot [expr {$vb_high_hot / $vrt1_hot / $supply_factor}]
    set r_t2h [expr {$resistance(mid) * $ratio_mid}]
    set r_t2_tc [expr {($ratio_hot / $ratio_mid - 1.0) / $hot_delta}]
    if {$vb_low_mid <= $vb_high_mid} {
        return -code error "V_B with hys low ($vb_low_mid V) is not above V_B with hys high ($vb_high_mid V)"
    }
    set r_t2l [expr {$r_t2h * ($vb_low_mid / $vb_high_mid - 1.0)}]

    # Qs: Vg0, VBE_0 and eta from its VBE at its own collector current
    set reference [expr {$mid_c + $kelvin}]
    set current_0 [expr {$current(mid) / $sense_units}]
    set matrix {}
    set vector {}
    foreach label $labels {
        set celsius [fit_temperature $label]
        set ratio [expr {($celsius + $kelvin) / $reference}]
        set vt [thermal_voltage $celsius]
        lappend matrix [list [expr {1.0 - $ratio}] $ratio [expr {-$vt * log($ratio)}]]
        lappend vector [expr {[set vbe_$label] - $vt * log($current($label) / ($sense_units * $current_0))}]
    }
    lassign [solve3 $matrix $vector] vg0 vbe_0 eta

    return [dict create \
        COLD_C [fit_temperature cold] MID_C $mid_c HOT_C [fit_temperature hot] \
        GAIN_COLD $gain(cold) GAIN_MID $gain(mid) GAIN_HOT $gain(hot) \
        R_T1 $resistance(mid) R_TC1 $r_tc1 R_TC2 $r_tc2 \
        R_T2H $r_t2h R_T2L $r_t2l R_T2_TC $r_t2_tc K_SUP $k_sup \
        VG0 $vg0 ETA $eta VBE_0 $vbe_0 I_0 $current_0]
}

# Wake figures from a wrdata table of the macro
proc model::wake_figures {table vdd windows} {
    set half [expr {$vdd / 2.0}]
    foreach name {t_en on_from on_to pd_from pd_to} {
        if {![dict exists $windows $name]} {
            return -code error "no wake window $name"
        }
        set $name [dict get $windows $name]
    }
    set time [waveform::column $table time]
    set enable [waveform::column $table v(en_pin)]
    set valid [waveform::column $table v(valid)]
    set current [waveform::column $table i(vmacro)]

    # The last rise of VALID counts, so a false pulse before it lengthens the time.
    set enabled [waveform::first_crossing $time $enable $half rise $t_en $on_from EN]
    set validated [waveform::last_crossing $time $valid $half rise $enabled $on_from VALID]
    set on [waveform::average $time $current $on_from $on_to]
    set down [waveform::average $time $current $pd_from $pd_to]
    if {$on <= 0 || $down <= 0} {
        return -code error "supply current is not positive: $on A awake, $down A in power-down"
    }
    return [dict create VALID_TIME_US [expr {($validated - $enabled) * 1e6}] IDD_ON $on IDD_PD $down]
}

# Give the model's distance from the transistors
proc model::trip_error {model_c transistor_c} {
    foreach value [list $model_c $transistor_c] {
        if {![waveform::is_number $value]} {
            return -code error "not a temperature: $value"
        }
    }
    return [expr {abs($model_c - $transistor_c)}]
}

# Compare the shipped model's ramp with the fitted model's
# Times and currents are in percent of the fitted figure, the trip in C.
proc model::default_errors {fitted shipped} {
    set errors [dict create]
    foreach {name figure} {valid_pct valid_us idd_on_pct idd_on_ua idd_pd_pct idd_pd_na rise_c rise_c} {
        foreach {label ramp} [list fitted $fitted shipped $shipped] {
            if {![dict exists $ramp $figure]} {
                return -code error "the $label ramp gave no $figure"
            }
            if {![waveform::is_number [dict get $ramp $figure]]} {
                return -code error "the $label ramp's $figure is not a number: [dict get $ramp $figure]"
            }
        }
        set fit [dict get $fitted $figure]
        set distance [expr {abs([dict get $shipped $figure] - $fit)}]
        if {$name ne "rise_c"} {
            if {$fit <= 0} {
                return -code error "the fitted $figure is not positive: $fit"
            }
            set distance [expr {$distance / $fit * 100.0}]
        }
        dict set errors $name $distance
    }
    return $errors
}

# Write the fitted parameters as an SV parameter list
proc model::write_parameters {parameters path} {
    set lines {}
    foreach {name value} $parameters {
        if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} {
            return -code error "not a model parameter name: $name"
        }
        if {![waveform::is_number $value]} {
            return -code error "parameter $name is not a number: $value"
        }
        lappend lines [format "    .%s(%.12g)" $name $value]
    }
    if {![llength $lines]} {
        return -code error "no parameters to write"
    }
    set channel [open $path w]
    puts $channel [join $lines ",\n"]
    close $channel
}

# Simulation runs
proc model::run_deck {name body control} {
    global env
    set folder $env(SIGNOFF_DIR)
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* drytrip model $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include $stdcells"
    puts $channel $body
    puts $channel ".control"
    puts $channel $control
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    sweep::run_deck $folder $name $deck
}

# The core alone, awake, with hys set through en_buf by OT_PREV
# VALID is tied low, so hys is NOT OT_PREV. The OT Schmitt trigger loads sns
# powered by en with its hold open and its output gated low, as in the macro
# after VALID: unpowered, its inner nodes floated and the operating point at
# the slow corner gave NaN. ival is held at half supply and measures Mv,
# because the comparator would pull it into triode.
proc model::core_circuit {} {
    return {
.param hys_low=0
vsup vdd 0 dc {vdd} pwl(0 0 2u {vdd})
ven en_src 0 dc {vdd} pwl(0 0 4u 0 4.02u {vdd})
votp otp_src 0 {hys_low*vdd}

* drivers through their source resistance
ren en_src en_in 1k
xen en_pin en_in vdd 0 sg13g2_buf_2
rotp otp_src otp_in 1k
xotp otp_pin otp_in vdd 0 sg13g2_buf_1

xbuf vdd 0 en_pin otp_pin ot 0 en enb hys hold en_buf
xcore vdd 0 en enb hys sns ival vbp vbp core
vival ival 0 {vdd/2}
xost vdd 0 sns en enb 0 0 ot ot_schmitt

* estimated wire loads
cw_en en 0 15f
cw_enb enb 0 15f
cw_hys hys 0 10f
cw_sns sns 0 10f
}
}

# Echo measures into a file of name = number lines
proc model::echo_lines {names file redirect} {
    set lines ""
    foreach name $names {
        append lines "echo \"$name = \$&$name\" $redirect $file\n"
        set redirect ">>"
    }
    return $lines
}

# Wake the core at the cold end, then sweep both hysteresis states and the supply
proc model::core_runs {vdd} {
    global env
    variable step_c
    variable supply_low
    variable supply_high
    set folder $env(SIGNOFF_DIR)
    set cold [fit_temperature cold]
    set mid [fit_temperature mid]
    set hot [fit_temperature hot]

    set control "option temp=$cold\nsave v(xcore.b) v(xcore.q2)\ntran 20n 40u\nwrnodev core.ic\n"
    run_deck core_wake [core_circuit] $control
    sweep::nodesets [file join $folder core.ic] [file join $folder core.ns]

    # Measures belong to the plot of their own analysis, so each is echoed before the next.
    set control "save v(xcore.base) v(xcore.b) v(xcore.q2) i(vival)\n"
    append control "dc temp $cold $hot $step_c\n"
    append control "let vrt1 = v(xcore.b) - v(xcore.q2)\n"
    set measured {}
    foreach label {cold mid hot} {
        set celsius [fit_temperature $label]
        append control "meas dc vb_high_$label find v(xcore.base) at=$celsius\n"
        append control "meas dc vrt1_$label find vrt1 at=$celsius\n"
        append control "meas dc ival_$label find i(vival) at=$celsius\n"
        lappend measured vb_high_$label vrt1_$label ival_$label
    }
    append control [echo_lines $measured core.txt >]
    set names $measured

    append control "alterparam hys_low=1\nreset\ndc temp $cold $mid $step_c\n"
    append control "meas dc vb_low_mid find v(xcore.base) at=$mid\n"
    append control [echo_lines vb_low_mid core.txt >>]
    lappend names vb_low_mid

    append control "alterparam hys_low=0\nreset\noption temp=$hot\n"
    append control "dc vsup $supply_low $supply_high [expr {($supply_high - $supply_low) / 2.0}]\n"
    append control "meas dc vb_supply_low find v(xcore.base) at=$supply_low\n"
    append control "meas dc vb_supply_high find v(xcore.base) at=$supply_high\n"
    append control [echo_lines {vb_supply_low vb_supply_high} core.txt >>]
    lappend names vb_supply_low vb_supply_high

    file delete [file join $folder core.txt]
    run_deck core_sweep "[core_circuit]\n.include [file join $folder core.ns]" $control
    return [waveform::read_settings [file join $folder core.txt] $names]
}

# VBE of a four-unit Qs at a quarter of the fitted I
# A high-gain source sets the base so that the collector, held near half
# supply, takes exactly the forced current, as Qs does at its trip.
proc model::sense_runs {vdd currents} {
    global env
    variable sense_units
    set folder $env(SIGNOFF_DIR)
    set body ".param collector=1e-7\nvhalf half 0 {vdd/2}\nicol 0 c {collector}\n"
    for {set unit 0} {$unit < $sense_units} {incr unit} {
        append body "xqs$unit c b 0 0 npn13G2 Nx=1 selft=0\n"
    }
    append body "ebase b 0 c half 1000\n"

    set control ""
    set names {}
    set redirect >
    foreach label {cold mid hot} {
        set collector [expr {[dict get $currents $label] / $sense_units}]
        append control "alterparam collector=$collector\nreset\noption temp=[fit_temperature $label]\nop\n"
        append control "let vbe_$label = v(b)\nlet vce_$label = v(c)\n"
        append control [echo_lines [list vbe_$label vce_$label] qs.txt $redirect]
        set redirect >>
        lappend names vbe_$label vce_$label
    }
    file delete [file join $folder qs.txt]
    run_deck qs $body $control
    set values [waveform::read_settings [file join $folder qs.txt] $names]

    # The collector must sit at half supply, or the forced current did not flow
    foreach label {cold mid hot} {
        set vce [dict get $values vce_$label]
        if {abs($vce - $vdd / 2.0) > 0.01} {
            return -code error "Qs collector at $vce V in the $label run, not at half supply"
        }
    }
    return [dict filter $values key vbe_*]
}

# Wake the whole macro at the corner's temperature and power it down again
# EN stays high for 90 us, so that a VALID up to 80 us late is still timed.
proc model::wake_run {vdd} {
    global env
    variable root
    variable wake_windows
    set folder $env(SIGNOFF_DIR)
    set t_en [dict get $wake_windows t_en]
    set t_off [dict get $wake_windows on_to]
    set body ".include [file join $root spice drytrip.spice]\n.include [file join $root bench harness.sp]\n"
    append body "vsup vdd 0 pwl(0 0 2u {vdd})\n"
    append body "ven en_src 0 pwl(0 0 $t_en 0 [expr {$t_en + 20e-9}] {vdd} $t_off {vdd} [expr {$t_off + 20e-9}] 0)\n"
    append body "votp otp_src 0 0\n"
    set control "save v(en_pin) v(valid) i(vmacro)\ntran 10n [dict get $wake_windows pd_to]\n"
    append control "set wr_singlescale\nset wr_vecnames\nwrdata macro_wake.txt v(en_pin) v(valid) i(vmacro)\n"
    file delete [file join $folder macro_wake.txt]
    run_deck macro_wake $body $control
    set table [waveform::read_table [file join $folder macro_wake.txt]]
    return [wake_figures $table $vdd $wake_windows]
}

# Model runs in Icarus
# settings are the testbench's own parameters, sources the project's other
# modules that it needs, and defines the testbench's macros. A run with
# macros writes its program and log under a name of its own.
proc model::icarus {name parameters settings {sources {}} {defines {}}} {
    global env
    variable root
    set folder $env(SIGNOFF_DIR)
    write_parameters $parameters [file join $folder fitted.svh]
    set options {}
    foreach {setting value} $settings {
        if {![waveform::is_number $value]} {
            return -code error "testbench setting $setting is not a number: $value"
        }
        lappend options -P${name}_tb.$setting=$value
    }
    set run $name
    foreach define $defines {
        if {![regexp {^[A-Z][A-Z0-9_]*$} $define]} {
            return -code error "not a testbench macro: $define"
        }
        lappend options -D$define
        append run _[string tolower $define]
    }
    set program [file join $folder $run.vvp]
    set log [file join $folder $run.log]
    puts "running $name"
    set here [pwd]
    set failed [catch {
        set files [list [file join $root bench model ${name}_tb.sv] [file join $root model drytrip_model.sv]]
        foreach source $sources {
            lappend files [file join $root $source]
        }
        exec iverilog -g2012 -I $folder {*}$options -o $program {*}$files > $log 2>@1
        cd $folder
        exec vvp -n $program >> $log 2>@1
    } message]
    cd $here
    if {$failed} {
        return -code error "$name in Icarus failed, see $log: $message"
    }
}

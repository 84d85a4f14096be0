# Model fit tests

package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root bench model fit.tcl]
source [file join $root tests scratch.tcl]
::tcltest::configure -verbose {pass error}

set scratch [scratch_folder model]
set env(SIGNOFF_DIR) $scratch
puts "Running Icarus cases in $scratch"

# Record failed cases as misses
# Bodies run at global level, where the known parameters and windows are.
set misses {}
proc case {name description body} {
    global misses
    set before $::tcltest::numTests(Failed)
    uplevel #0 [list test $name $description -body $body -result ok]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend misses $name
    }
}

proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return ok
}

# Block measurements that a known set of parameters gives
# These are the sense equations written out again, independently of the fit.
set known {
    GAIN_COLD 1.01 GAIN_MID 1.03 GAIN_HOT 1.06
    R_T1 100.0e3 R_TC1 2.0e-4 R_TC2 1.0e-6
    R_T2H 610.0e3 R_T2L 90.0e3 R_T2_TC -1.5e-4 K_SUP 0.01
    VG0 1.1 ETA 3.5 VBE_0 0.6
}

proc known_measurements {parameters vdd} {
    dict with parameters {}
    set ln8 [expr {log(8.0)}]
    set mid_c [model::fit_temperature mid]
    set reference [expr {$mid_c + 273.15}]
    set measurements [dict create vdd $vdd]
    foreach label {cold mid hot} {
        set celsius [model::fit_temperature $label]
        set delta [expr {$celsius - $mid_c}]
        set scale [expr {1.0 + $R_TC1 * $delta + $R_TC2 * $delta * $delta}]
        set vt [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
        set gain [dict get $parameters GAIN_[string toupper $label]]
        set current($label) [expr {$gain * $vt * $ln8 / ($R_T1 * $scale)}]
        set base($label) [expr {$current($label) * $R_T2H * $scale * (1.0 + $R_T2_TC * $delta)}]
        dict set measurements vrt1_$label [expr {$gain * $vt * $ln8}]
        dict set measurements ival_$label [expr {$current($label) / 2.0}]
        dict set measurements vb_high_$label [expr {$base($label) * (1.0 + $K_SUP * ($vdd - 1.2))}]
        set vt_$label $vt
        set ratio_$label [expr {($celsius + 273.15) / $reference}]
    }
    foreach label {cold mid hot} {
        set vt [set vt_$label]
        set ratio [set ratio_$label]
        dict set measurements vbe_$label [expr {$VG0 - ($VG0 - $VBE_0) * $ratio - $ETA * $vt * log($ratio)
                                                + $vt * log($current($label) / $current(mid))}]
    }
    dict set measurements vb_low_mid [expr {$base(mid) * ($R_T2H + $R_T2L) / $R_T2H * (1.0 + $K_SUP * ($vdd - 1.2))}]
    dict set measurements vb_supply_low [expr {$base(hot) * (1.0 + $K_SUP * (1.08 - 1.2))}]
    dict set measurements vb_supply_high [expr {$base(hot) * (1.0 + $K_SUP * (1.32 - 1.2))}]
    return $measurements
}

proc compare_parameters {fitted expected} {
    set misfits {}
    foreach {name value} $expected {
        if {![dict exists $fitted $name]} {
            lappend misfits "no $name"
        } elseif {abs([dict get $fitted $name] - $value) > 1e-7 * max(abs($value), 1e-9)} {
            lappend misfits "$name = [dict get $fitted $name], expected $value"
        }
    }
    if {[llength $misfits]} {
        return [join $misfits "; "]
    }
    return ok
}

puts "Testing the linear solve"

case solve3-known {a 3x3 system with a known answer} {
    set result [model::solve3 {{2 1 0} {1 3 1} {0 1 4}} {4 10 14}]
    lassign $result x y z
    expr {[close_to $x 1 1e-12] && [close_to $y 2 1e-12] && [close_to $z 3 1e-12] ? "ok" : $result}
}

case solve3-singular {a singular system is an error} {
    expect_error {model::solve3 {{1 2 3} {2 4 6} {0 1 1}} {1 2 3}} "singular*"
}

case solve3-shape {a short row is an error} {
    expect_error {model::solve3 {{1 2} {2 4 6} {0 1 1}} {1 2 3}} "*three columns*"
}

puts "Testing the sense fit"

case fit-known-tt {parameters come back from their own measurements at 1.2 V} {
    set fitted [model::fit_sense [known_measurements $known 1.2]]
    compare_parameters $fitted $known
}

case fit-known-low-supply {the supply coefficient is taken out at 1.08 V} {
    set fitted [model::fit_sense [known_measurements $known 1.08]]
    compare_parameters $fitted $known
}

case fit-negative-coefficients {falling gain, negative tempco and supply coefficient} {
    set other [dict merge $known {GAIN_COLD 1.06 GAIN_HOT 1.01 R_TC1 -3.0e-4 R_TC2 -2.0e-6 R_T2_TC 2.0e-4 K_SUP -0.02 ETA 4.2}]
    set fitted [model::fit_sense [known_measurements $other 1.32]]
    compare_parameters $fitted $other
}

case fit-reference-current {I_0 is a quarter of I at the middle temperature} {
    set measurements [known_measurements $known 1.2]
    set fitted [model::fit_sense $measurements]
    set expected [expr {2.0 * [dict get $measurements ival_mid] / 4.0}]
    expr {[close_to [dict get $fitted I_0] $expected 1e-18] ? "ok" : [dict get $fitted I_0]}
}

case fit-missing {a missing measurement is an error} {
    expect_error {model::fit_sense [dict remove [known_measurements $known 1.2] vbe_hot]} "no measurement vbe_hot"
}

case fit-garbled {a measurement that is not a number is an error} {
    expect_error {model::fit_sense [dict replace [known_measurements $known 1.2] vrt1_mid nan]} "*not a number*"
}

case fit-negative-current {a negative current into ival is an error} {
    expect_error {model::fit_sense [dict replace [known_measurements $known 1.2] ival_cold -2e-7]} "*not positive*"
}

case fit-dead-generator {a generator stuck near zero current is an error} {
    set measurements [known_measurements $known 1.2]
    dict set measurements vrt1_hot [expr {[dict get $measurements vrt1_hot] * 0.01}]
    expect_error {model::fit_sense $measurements} "*not running*"
}

case fit-hysteresis-sign {V_B with hys low below hys high is an error} {
    set measurements [known_measurements $known 1.2]
    dict set measurements vb_low_mid [expr {0.9 * [dict get $measurements vb_high_mid]}]
    expect_error {model::fit_sense $measurements} "*not above*"
}

puts "Testing the trip error"

case error-model-above {model above the transistors} {
    set value [model::trip_error 112.5 111.0]
    expr {[close_to $value 1.5 1e-12] ? "ok" : $value}
}

case error-model-below {model below the transistors} {
    set value [model::trip_error 111.0 112.5]
    expr {[close_to $value 1.5 1e-12] ? "ok" : $value}
}

case error-garbled {a trip that is not a number is an error} {
    expect_error {model::trip_error 110.5 {}} "not a temperature*"
}

puts "Testing the wake figures"

# EN crosses half supply at 20 us, a false VALID pulse at 24 us, VALID at 30 us
proc wake_table {} {
    set times {0 10e-6 19.9e-6 20.1e-6 24e-6 24.2e-6 24.4e-6 29.9e-6 30.1e-6 50e-6 60e-6 60.2e-6 80e-6 100e-6}
    set enable {0 0 0 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 0 0 0}
    set valid {0 0 0 0 0 1.2 0 0 1.2 1.2 1.2 0 0 0}
    set current {2e-8 2e-8 2e-8 5e-6 5e-6 5e-6 5e-6 5e-6 4e-6 4e-6 4e-6 1e-8 1e-8 1e-8}
    return [dict create path synthetic columns [dict create time $times v(en_pin) $enable v(valid) $valid i(vmacro) $current]]
}
set windows {t_en 15e-6 on_from 50e-6 on_to 60e-6 pd_from 80e-6 pd_to 100e-6}

case wake-known {VALID time after a false pulse, awake and power-down currents} {
    set figures [model::wake_figures [wake_table] 1.2 $windows]
    expr {[close_to [dict get $figures VALID_TIME_US] 10.0 1e-9]
          && [close_to [dict get $figures IDD_ON] 4e-6 1e-15]
          && [close_to [dict get $figures IDD_PD] 1e-8 1e-18] ? "ok" : $figures}
}

case wake-no-valid {a wake without VALID is an error} {
    set table [wake_table]
    dict set table columns v(valid) [lrepeat 14 0]
    expect_error {model::wake_figures $table 1.2 $windows} "VALID: no rise*"
}

case wake-no-column {a missing current column is an error} {
    set table [wake_table]
    dict unset table columns i(vmacro)
    expect_error {model::wake_figures $table 1.2 $windows} "*no column i(vmacro)*"
}

case wake-no-window {a missing window is an error} {
    expect_error {model::wake_figures [wake_table] 1.2 [dict remove $windows pd_to]} "no wake window pd_to"
}

case wake-negative-current {a negative supply current is an error} {
    set table [wake_table]
    dict set table columns i(vmacro) [lrepeat 14 -1e-6]
    expect_error {model::wake_figures $table 1.2 $windows} "*not positive*"
}

puts "Testing the parameter file"

case parameters-written {names and values as an SV parameter list} {
    model::write_parameters {R_T1 1e5 ETA 3.5} [file join $scratch written.svh]
    set channel [open [file join $scratch written.svh] r]
    set text [string trimright [read $channel]]
    close $channel
    expr {$text eq "    .R_T1(100000),\n    .ETA(3.5)" ? "ok" : $text}
}

case parameters-bad-name {a lower-case name is an error} {
    expect_error {model::write_parameters {r_t1 1e5} [file join $scratch bad.svh]} "not a model parameter name*"
}

case parameters-bad-value {a value that is not a number is an error} {
    expect_error {model::write_parameters {R_T1 {}} [file join $scratch bad.svh]} "*not a number*"
}

puts "Testing the model ramp in Icarus"

# With a flat gain, no resistor tempco and eta = 1, VBE_s is linear in T and
# V_B proportional to it, so each trip has a closed form.
proc closed_form_model {rise_c fall_c} {
    set reference [expr {30.0 + 273.15}]
    set vg0 1.2
    set vbe_0 0.6
    set per_kelvin [expr {1.380649e-23 / 1.602176634e-19 * log(8.0)}]
    set slope_rise [expr {$vg0 / ($rise_c + 273.15) - ($vg0 - $vbe_0) / $reference}]
    set slope_fall [expr {$vg0 / ($fall_c + 273.15) - ($vg0 - $vbe_0) / $reference}]
    set r_t1 100.0e3
    set r_t2h [expr {$r_t1 * $slope_rise / $per_kelvin}]
    set r_t2l [expr {$r_t1 * $slope_fall / $per_kelvin - $r_t2h}]
    set current_0 [expr {$per_kelvin * $reference / $r_t1 / 4.0}]
    return [dict create COLD_C -40.0 MID_C 30.0 HOT_C 100.0 \
        GAIN_COLD 1.0 GAIN_MID 1.0 GAIN_HOT 1.0 R_T1 $r_t1 R_TC1 0.0 R_TC2 0.0 \
        R_T2H $r_t2h R_T2L $r_t2l R_T2_TC 0.0 K_SUP 0.0 VG0 $vg0 ETA 1.0 VBE_0 $vbe_0 I_0 $current_0 \
        VALID_TIME_US 10.0 IDD_ON 4e-6 IDD_PD 1e-8]
}

proc ramp {parameters {defines {}}} {
    global scratch
    file delete [file join $scratch ramp.txt]
    model::icarus ramp $parameters {SUPPLY 1.2} {} $defines
    return [waveform::read_settings [file join $scratch ramp.txt] {rise_c fall_c valid_us idd_on_ua idd_pd_na}]
}

case ramp-known {rising trip at 110 C, falling trip at 90 C, VALID after 10 us} {
    set trips [ramp [closed_form_model 110.0 90.0]]
    set rise [dict get $trips rise_c]
    set fall [dict get $trips fall_c]
    expr {$rise >= 110.0 && $rise <= 110.02 && $fall <= 90.0 && $fall >= 89.98
          && [close_to [dict get $trips valid_us] 10.0 1e-9]
          && [close_to [dict get $trips idd_on_ua] 4.0 1e-9]
          && [close_to [dict get $trips idd_pd_na] 10.0 1e-9] ? "ok" : $trips}
}

case ramp-known-other {rising trip at 104 C, falling trip at 85 C, VALID after 23 us} {
    set parameters [dict replace [closed_form_model 104.0 85.0] VALID_TIME_US 23.0 IDD_ON 6.5e-6 IDD_PD 2.5e-9]
    set trips [ramp $parameters]
    set rise [dict get $trips rise_c]
    set fall [dict get $trips fall_c]
    expr {$rise >= 104.0 && $rise <= 104.02 && $fall <= 85.0 && $fall >= 84.98
          && [close_to [dict get $trips valid_us] 23.0 1e-9]
          && [close_to [dict get $trips idd_on_ua] 6.5 1e-9]
          && [close_to [dict get $trips idd_pd_na] 2.5 1e-9] ? "ok" : $trips}
}

# Read a default from the model's parameter list
proc shipped_default {name} {
    global root
    set channel [open [file join $root model drytrip_model.sv] r]
    set text [read $channel]
    close $channel
    if {![regexp "parameter real $name = (\\S+)," $text -> value]} {
        return -code error "no default for $name"
    }
    return $value
}

case ramp-shipped {the shipped defaults stand in place of the fitted parameters} {
    set trips [ramp [dict replace [closed_form_model 110.0 90.0] VALID_TIME_US 3.0 IDD_ON 9e-6] SHIPPED_DEFAULTS]
    set valid_us [shipped_default VALID_TIME_US]
    set idd_on_ua [expr {[shipped_default IDD_ON] * 1e6}]
    expr {[close_to [dict get $trips valid_us] $valid_us 1e-6]
          && [close_to [dict get $trips idd_on_ua] $idd_on_ua 1e-6] ? "ok" : $trips}
}

case ramp-bad-define {a macro name that is not upper case is an error} {
    expect_error {ramp [closed_form_model 110.0 90.0] shipped} "not a testbench macro*"
}

case ramp-no-trip {a trip above the ramp is an error} {
    expect_error {ramp [closed_form_model 150.0 130.0]} "ramp in Icarus failed*"
}

case ramp-no-valid {a model that never gives VALID is an error} {
    expect_error {ramp [dict replace [closed_form_model 110.0 90.0] VALID_TIME_US 2000.0]} "ramp in Icarus failed*"
}

puts "Testing the shipped defaults against the fit"

set fitted_ramp {rise_c 110.8 fall_c 90.0 valid_us 14.36 idd_on_ua 5.05 idd_pd_na 1.35}

case defaults-known {errors of an old fit against a new one} {
    set errors [model::default_errors $fitted_ramp {rise_c 110.66 fall_c 90.1 valid_us 8.95 idd_on_ua 4.36 idd_pd_na 5.45}]
    expr {[close_to [dict get $errors valid_pct] 37.674 0.001]
          && [close_to [dict get $errors idd_on_pct] 13.663 0.001]
          && [close_to [dict get $errors idd_pd_pct] 303.704 0.001]
          && [close_to [dict get $errors rise_c] 0.14 1e-9] ? "ok" : $errors}
}

case defaults-other-side {figures above the fit give the same distances} {
    set errors [model::default_errors $fitted_ramp {rise_c 110.94 fall_c 90.0 valid_us 19.77 idd_on_ua 5.74 idd_pd_na 1.35}]
    expr {[close_to [dict get $errors valid_pct] 37.674 0.001]
          && [close_to [dict get $errors idd_on_pct] 13.663 0.001]
          && [close_to [dict get $errors idd_pd_pct] 0.0 1e-9]
          && [close_to [dict get $errors rise_c] 0.14 1e-9] ? "ok" : $errors}
}

case defaults-missing {a ramp without a current is an error} {
    expect_error {model::default_errors $fitted_ramp {rise_c 110.8 valid_us 14.36 idd_on_ua 5.05}} "*no idd_pd_na*"
}

case defaults-garbled {a figure that is not a number is an error} {
    expect_error {model::default_errors $fitted_ramp {rise_c 110.8 valid_us late idd_on_ua 5.05 idd_pd_na 1.35}} "*not a number*"
}

case defaults-zero-fit {a fitted current of zero is an error} {
    expect_error {model::default_errors [dict replace $fitted_ramp idd_pd_na 0] $fitted_ramp} "*not positive*"
}

puts "Testing the duty-cycle average in Icarus, through the sequencer"

# With no blanking, VALID 10.02 us after EN, its two-flop synchroniser and the
# settle window of 11 clocks at 10 MHz hold EN high for 11.3 us.
proc duty {parameters} {
    global scratch
    file delete [file join $scratch duty.txt]
    model::icarus duty $parameters {SUPPLY 1.2 TEMP_C 27 BLANK 0 SAMPLES 3} {rtl/drytrip_seq.sv}
    return [waveform::read_settings [file join $scratch duty.txt] {iavg_ua en_high_us valid_us timeouts}]
}

case duty-awake-only {only the enabled current counts} {
    set result [duty {VALID_TIME_US 10.02 IDD_ON 1e-6 IDD_PD 0.0}]
    expr {[close_to [dict get $result en_high_us] 11.3 1e-6]
          && [close_to [dict get $result valid_us] 10.02 1e-6] && [dict get $result timeouts] == 0
          && [close_to [dict get $result iavg_ua] 0.0113 1e-8] ? "ok" : $result}
}

case duty-power-down-only {only the power-down current counts} {
    set result [duty {VALID_TIME_US 10.02 IDD_ON 0.0 IDD_PD 1e-8}]
    expr {[close_to [dict get $result iavg_ua] [expr {0.01 * (1.0 - 0.0113)}] 1e-8] ? "ok" : $result}
}

case duty-late-valid {a VALID after the 25 us timeout is still timed, and every reading times out} {
    set result [duty {VALID_TIME_US 36.0 IDD_ON 1e-6 IDD_PD 0.0}]
    expr {[close_to [dict get $result valid_us] 36.0 1e-6] && [dict get $result timeouts] == 3
          && [close_to [dict get $result en_high_us] 25.0 0.11]
          && [close_to [dict get $result iavg_ua] 0.025 0.00011] ? "ok" : $result}
}

case duty-no-valid {a model that never gives VALID is an error} {
    expect_error {duty {VALID_TIME_US 2000.0 IDD_ON 1e-6 IDD_PD 0.0}} "duty in Icarus failed*"
}

file delete -force $scratch
::tcltest::cleanupTests
if {[llength $misses]} {
    puts "Missed: [join $misses {, }]"
}
if {$::tcltest::numTests(Failed) > 0} {
    exit 1
}

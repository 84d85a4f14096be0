# drytrip

drytrip is an untrimmed over-temperature detector hard macro for IHP SG13G2, placed at the power amplifier of a 2.4 GHz radio SoC. OT is asserted when the die rises past 110 C and released near 90 C. The macro draws a few microamps while awake and almost nothing in power-down, because the radio firmware duty-cycles it.

A self-biased PTAT generator sets I = VT ln 8 / R_T1 from a 1:8 pair of npn13G2 devices (16 and 128 unit devices) and a two-stage Miller op-amp. A copy of I flows into R_T2 at the base of a sensing npn13G2 (Qs, four units). I·R_T2 rises with temperature while the VBE of Qs falls, so Qs turns on near 110 C and pulls its collector (sns) low against a PMOS load of I/4. An NMOS switch shorts the low segment of R_T2 while OT is low. It opens once OT is high, which raises the base voltage by about 15% and holds OT down to about 90 C. A start-up branch lifts the op-amp's input and bias until a copy of I passes a small pull-up, and the op-amp has a small bias floor of its own, so the loop comes up in a few microseconds at every corner. A current comparator on a second copy of I, held off until the start-up lets go and followed by an RC delay, gives VALID once I has settled. Schmitt buffers drive OT and VALID. Until VALID, sns is held at the switching point of the OT Schmitt trigger, so the start-up overshoot sets no state and a reading from a wake flips within a few tenths of a degree of the swept trips. In power-down every internal node is clamped, and the op-amp's bias legs and the hysteresis switch's gate are cut off, so the macro draws tens of nanoamperes at worst. The design note on the wake-up (`doc/wakeup.rst`) describes the start-up and VALID in full.

The core (op-amp, PTAT generator and sense stage) is drawn in Magic by a Tcl script, with the 144 npn units of the pair as a 3×3 common centroid of 4×4 groups and substrate ties between the groups. Every bench simulates the extracted core.

```
 EN --> en_buf --> en, enb --> every clamp, start-up enable
                 +-------------------------- core ------------------------------+
                 |  opamp --vbp--> PMOS mirror array: M1  M2  Ms  Ml  Mv  tail  |
                 |   ^  ^            M1 -> A: Q1 (16 units)                      |
                 |   A  B            M2 -> B: R_T1 + Q2 (128 units)              |
                 |  startup -> vbp   Ms -> base of Qs, R_T2H + R_T2L to VSS      |
                 |                   Ml -> collector of Qs = sns ----------------+--> ot_schmitt (held until VALID) --> OT
                 |  hys -> switch across R_T2L                                   |         |
                 |                   Mv ---------------------------------- ival -+--> valid_cmp -> delay -> schmitt --> VALID
                 +---------------------------------------------------------------+         |
                    ^ hys = NOT OT after VALID + 0.2 us, NOT OT_PREV before it ----------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | Also the substrate tie. |
| EN | input | High wakes the macro, low powers it down. Driven by a standard cell. |
| OT_PREV | input | The last latched OT. It sets the hysteresis state while EN is low and until about 0.2 us after VALID rises. |
| OT | output | High above the rising trip until the falling trip. Low in power-down and until VALID is high. |
| VALID | output | High once the PTAT current has settled. Read OT 1 us after VALID rises. |

## Results

Every figure below is from the `signoff run` that `.ci/run` made in a clean clone of commit cf08254 with an empty HOME and a copy of the locked rows beside it, unless the row names another run. The core (op-amp, PTAT generator and sense stage) is the extracted layout, with capacitance only, and the other cells are schematics with estimated wire loads. The source column marks each figure as extracted (transistors with the extracted core), model (the real-number model), Icarus (the sequencer's logic bench) or flow (the sequencer after the OpenROAD flow). That run took 70 min 6 s on 8 cores, well over the 30-minute aim, and ended with SIGNOFF PASS for the core, for the system run and for the macro, whose lock comparison and four planted faults passed. Every project test passed.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| trip_rise, rising trip (swept) | 100 C to 120 C | 110.9 C to 113.1 C | slow | extracted |
| trip_rise_mismatch, rising trip in 30 samples | 96 C to 124 C | 107.1 C to 117.9 C | sample 25 | extracted |
| trip_sigma (stretch), sigma of the rising trip | at most 3 C | 2.75 C | tt | extracted |
| hysteresis, rising less falling trip | 15 C to 25 C | 20.25 C to 20.75 C | slow | extracted |
| supply_shift, rising trip over 1.08 V to 1.32 V | at most 3 C | 0.25 C | tt | extracted |
| function_tt, function, wrong OT readings | 0 | 0 | every corner | extracted |
| settling, error of I from VALID to the OT read | at most 1% | 0.55% to 0.75% | slow | extracted |
| valid_time, EN edge to VALID | at most 20 us | 12.9 us to 17.9 us | slow | extracted |
| quiet_until_valid, highest OT or VALID before VALID | at most 50% of VDD | 48.7% | fast | extracted |
| idd_on, enabled supply current | at most 7 uA | 5.05 uA | tt | extracted |
| idd_pd, power-down supply current | at most 300 nA | 49.0 nA | fast | extracted |
| loop_stability, phase margin | at least 45 deg | 57.6 deg | fast | extracted |
| startup, V(R_T1) against VT ln 8 | 90% to 110% | 101.2% to 104.7% | fast | extracted |
| model_trip, model's rising trip against the transistors' swept and sampled trips | at most 2 C | 0.07 C to 0.64 C | fast | model |
| duty_current (stretch), average current at one reading per ms | at most 0.5 uA | 0.10 uA to 0.25 uA | fast | model |
| seq_bench, failed checks of the sequencer bench | 0 | 0 | 1 MHz and 10 MHz | Icarus |
| seq_reset, sequencer outputs unknown after reset | 0 | 0 | | Icarus |
| flow_routed, routing, antenna and DRC violations | 0 | 0 | | flow |
| flow_setup, setup slack at the slow corner, 5% derate | at least 0 ns | 78.3 ns | | flow |
| flow_hold, hold slack at the fast corner, 5% derate | at least 0 ns | 0.12 ns | | flow |

The project's own rows:

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| sampled_rise, rising trip read from a wake against the swept one | at most 1 C | 0.05 C to 0.15 C | slow, fast | extracted |
| sampled_fall, falling trip read from a wake against the swept one | at most 1 C | 0.05 C | every corner | extracted |
| late_edges, OT edges after VALID + 1 us in the sampled bench's wakes | 0 | 0 | every corner | extracted |
| rewake_quiet, highest OT or VALID from an EN edge 100 ns after a reading until VALID, OT_PREV high, 125 C | at most 50% of VDD | 45.8% to 49.3% | fast | extracted |
| rewake_reading, wrong OT read 1 us after the first VALID edge of that reading | 0 | 0 | every corner | extracted |
| rewake_quiet_low_supply, rewake_reading_low_supply, the same at tt and 1.08 V | at most 50% of VDD, 0 | 48.3%, 0 | tt, 1.08 V | extracted |
| idd_pd_low, power-down supply current | at most 60 nA | 0.19 nA to 49.0 nA | fast | extracted |
| ramp_quiet, highest OT or VALID before VALID in a 100 us supply ramp with EN high | at most 50% of VDD | 45.7% to 49.1% | slow | extracted |
| ramp_settling, error of I from VALID to the read in that ramp | at most 1% | 0.28% to 0.92% | slow | extracted |
| ripple and ripple_mismatch, peak-to-peak of V(R_T1) over the end of each trip-bench wake | at most 0.5% | below 0.0001% | every corner and sample | extracted |
| self_heating_off, npn13G2 units simulated without selft=0 | 0 | 0 | tt | extracted netlist |
| latchup_ties, metal1_wide_spacing, metal2to5_wide_spacing, topmetal2_wide_spacing | 0 | 0 | | layout |
| model_valid_time, EN edge to VALID on the model | at most 20 us | 12.9 us to 17.9 us | slow | model |
| model_defaults_valid_time, model_defaults_idd_on, model_defaults_idd_pd, the model as shipped against its fit at tt | at most 10% | 0% for each | tt | model |
| model_defaults_trip, rising trip of the model as shipped against its fit at tt | at most 2 C | 0 C | tt | model |
| system_readings, wrong readings of the synthesised sequencer as transistors with the macro, at 98 C, 106 C and 122 C | 0 | 0 in all 9 cases | every corner | extracted, with the sequencer as transistors |
| system_unknown, sequencer outputs at an unknown level at a falling clock edge | 0 | 0 in all 9 cases | every corner | extracted, with the sequencer as transistors |
| system_read_time, last rise of VALID to the fall of EN that ends the reading | at least 1 us | 3.10 us to 3.96 us | slow, 98 C | extracted, with the sequencer as transistors |

The range rows of the wake and sample benches (VALID time, quiet until VALID and settling at -40 C and 125 C, 1.08 V and 1.32 V) run outside CI by `make ranges`, and all were met in its run of commit cf08254 (worst VALID time 18.48 us at slow, 125 C, 1.08 V, against 20 us). The core's own configuration (`signoff/core.toml`) passed in the same CI run: DRC zero, LVS matched, and a phase margin of 57.6 deg to 75.4 deg on the extracted core, which measures 40,129 um2. The system run (`signoff/system.toml`) passed there as well.

The pending list `signoff/pending` is empty. A reading from a wake now flips within 0.15 C of the swept trips: until VALID, sns is held at the switching point of the OT Schmitt trigger (review finding N8), and VALID waits for replica legs of the mirror and the op-amp input to have headroom, which meets `ramp_settling`. The design note on readings from a wake (`doc/readings.rst`) describes both. Its review (E1 to E8 in the design review) found cases that no row holds: a false VALID pulse in a 1 ms supply ramp at the slow corner, and supply dips and steps with EN high that are not caught, so the datasheet keeps EN low while the supply ramps and asks for a reading across a dip to be discarded.

The planted faults are the VALID delay capacitor returned to VSS (caught by `ramp_quiet`), the npn array's ties left out between the groups (caught by `latchup_ties`), the VALID delay capacitor placed as four units instead of two (carried by the model's fit into its VALID time, caught by `model_valid_time`), and a settle wait one clock short in the sequencer (caught by `seq_bench`).

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice, Magic, Tcl with tcllib, a Python with KLayout's module and numpy in `$PYTHON_EXE`, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD-flow-scripts under `$FLOW_HOME` with KLayout, and the `signoff` command. `make plots` also needs gnuplot, which it installs from Debian's packages when it is missing. `signoff` is the project's sign-off tool. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

| Command | What it does |
|---|---|
| `make main` | The trip bench at tt: rising and falling trips and hysteresis |
| `make test` | The project's own tests of its measurements, sweeps, model fit, sequencer reports, system judge, sampled-trip search and layout rule script |
| `make layout extracted picture` | Draws the core, extracts it with `selft=0` on every npn unit, and draws `doc/core_layout.png` |
| `make sim BENCH=wake CORNER=fast` | One bench at one corner |
| `make signoff` | The macro's whole sign-off (`make signoff CONFIG=signoff/system.toml` for the system run) |
| `make seq`, `make flow` | The sequencer's Icarus bench and reset test, and its OpenROAD flow (about a minute each) |
| `make plots` | The datasheet's plots from runs of the trip, loop and wake benches (about 25 minutes on 8 cores) |
| `make crossings` | The block benches at the range crossings that the corners skip (about 20 minutes on 8 cores), recorded in `doc/crossings.rst` |
| `make ranges` | The wake and sample benches at both ends of the temperature and supply ranges, recorded in `doc/crossings.rst` |
| `make hold` | OT_PREV raised shortly before VALID, recorded in the datasheet |
| `make dip` | Supply dips with EN high after VALID at every corner, recorded in the datasheet |

`.ci/run` builds everything, runs `signoff run` on each configuration in `signoff/` (the system run's with five cores and the macro's with four in the background, the core's and the project's tests beside them), and prints the pending list.

The real-number model `model/drytrip_model.sv` and the sequencer `rtl/drytrip_seq.sv` serve chip simulations. The datasheet (`doc/datasheet.rst`) gives their pins, parameters and the timing of a reading, and the verification notes (`doc/verification.rst`) describe how each bench measures the macro, including the system run of the sequencer as transistors with the macro.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells (opamp, ptat, sense, valid_cmp, schmitt, ot_schmitt, en_buf) with their symbols, and the macro's symbol `drytrip.sym` |
| `model/` | The real-number model `drytrip_model` |
| `rtl/` | The duty-cycle sequencer `drytrip_seq` |
| `flow/` | The sequencer's OpenROAD flow script and its settings |
| `layout/` | The core's Magic script, the self-heating setting of its extracted netlist, the extraction configuration and the picture script |
| `spice/` | Hand-written levels above the leaves: core and drytrip |
| `bench/` | ngspice testbenches, the shared harness, the sweep command, the sampled-trip bench, the Tcl post-processing, the self-heating check, the layout rule script, the range crossing run (`crossings/`), the range rows and hold bench run outside CI (`ranges/`), the model and duty benches (`model/`), the sequencer's Icarus bench (`seq/`) and the system run (`system/`) |
| `signoff/` | Sign-off configurations of the macro, of its system run and of the drawn core, the locked specification rows and the pending list |
| `tests/` | Tests of the post-processing measurements, the self-heating check and the layout rule script, with the generators of their cases, and the planted faults |
| `doc/` | Datasheet, design review table, design failure notes, the design notes on the wake-up and on readings from a wake, the verification notes, the range crossing notes, the core picture, and the datasheet's plots with their generator (`plots/`) |

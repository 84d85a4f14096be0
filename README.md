# drytrip

drytrip is an untrimmed over-temperature detector hard macro for IHP SG13G2, placed at the power amplifier of a 2.4 GHz radio SoC. OT is asserted when the die rises past 110 C and released near 90 C. The macro draws a few microamps while awake and almost nothing in power-down, because the radio firmware duty-cycles it.

A self-biased PTAT generator sets I = VT ln 8 / R_T1 from a 1:8 pair of npn13G2 devices (16 and 128 unit devices) and a two-stage Miller op-amp. A copy of I flows into R_T2 at the base of a sensing npn13G2 (Qs, four units). I·R_T2 rises with temperature while the VBE of Qs falls, so Qs turns on near 110 C and pulls its collector (sns) low against a PMOS load of I/4. An NMOS switch shorts the low segment of R_T2 while OT is low. It opens once OT is high, which raises the base voltage by about 15% and holds OT down to about 90 C. A start-up branch lifts the op-amp's input and bias until a copy of I passes a small pull-up, and the op-amp has a small bias floor of its own, so the loop comes up in a few microseconds at every corner. A current comparator on a second copy of I, held off until the start-up lets go and followed by an RC delay, gives VALID once I has settled. Schmitt buffers drive OT and VALID, and power-down clamps every internal node. The design note on the wake-up (`doc/wakeup.rst`) describes the start-up and VALID in full.

The core (op-amp, PTAT generator and sense stage) is drawn in Magic by a Tcl script, with the 144 npn units of the pair as a 3×3 common centroid of 4×4 groups and substrate ties between the groups. Every bench simulates the extracted core.

```
 EN --> en_buf --> en, enb --> every clamp, start-up enable
                 +-------------------------- core ------------------------------+
                 |  opamp --vbp--> PMOS mirror array: M1  M2  Ms  Ml  Mv  tail  |
                 |   ^  ^            M1 -> A: Q1 (16 units)                      |
                 |   A  B            M2 -> B: R_T1 + Q2 (128 units)              |
                 |  startup -> vbp   Ms -> base of Qs, R_T2H + R_T2L to VSS      |
                 |                   Ml -> collector of Qs = sns ----------------+--> schmitt (enabled by VALID) --> OT
                 |  hys -> switch across R_T2L                                   |         |
                 |                   Mv ---------------------------------- ival -+--> valid_cmp -> delay -> schmitt --> VALID
                 +---------------------------------------------------------------+         |
                    ^ hys = NOT OT after VALID, NOT OT_PREV before it -------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | Also the substrate tie. |
| EN | input | High wakes the macro, low powers it down. Driven by a standard cell. |
| OT_PREV | input | The last latched OT. It sets the hysteresis state while EN is low and until VALID is high. |
| OT | output | High above the rising trip until the falling trip. Low in power-down and until VALID is high. |
| VALID | output | High once the PTAT current has settled. Read OT 1 us after VALID rises. |

## Results

Every transistor figure below is from the `signoff run` that `.ci/run` made in a clean clone of commit d58ca31. The circuits and their netlists are the same since then (the leaf schematics were redrawn with identical netlists), and the `make plots` run of 776ad62 gave the same trips, hysteresis and phase margins. The core (op-amp, PTAT generator and sense stage) is the extracted layout, with capacitance only, and the other cells are schematics with estimated wire loads. The source column marks each figure as extracted (transistors with the extracted core), model (the real-number model), Icarus (the sequencer's logic bench) or flow (the sequencer after the OpenROAD flow). The worst corner is named. The rows that are not met (ramp_settling and the stretch row trip_sigma) stand in `signoff/pending` with their reason; the system rows are from the runs named below the table. `.ci/run` in a clean clone of commit 8f6931b, with an empty HOME, took 34 min 15 s on 8 cores, over its 30-minute aim, and ended with SIGNOFF PASS for the core, SIGNOFF OPEN for the macro (35 of 36 specification items passed, the one failure, ramp_settling, on the pending list, and all four planted faults caught) and every project test passed.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| trip_rise, rising trip | 100 C to 120 C | 110.9 C to 113.1 C | slow | extracted |
| trip_rise_mismatch, rising trip in 30 samples | 96 C to 124 C | 101.4 C to 117.6 C | sample 18 | extracted |
| trip_sigma (stretch), sigma of the rising trip | at most 3 C | 3.41 C, not met | tt | extracted |
| hysteresis, rising less falling trip | 15 C to 25 C | 20.25 C to 20.75 C | slow | extracted |
| supply_shift, rising trip over 1.08 V to 1.32 V | at most 3 C | 0.25 C | tt | extracted |
| function_tt, wrong OT readings | 0 | 0 | tt | extracted |
| function, wrong OT readings (five wakes) | 0 | 0 | 0 at every corner | extracted |
| settling, error of I from VALID to the OT read | at most 1% | 0.68% | fast | extracted |
| valid_time, EN edge to VALID | at most 20 us | 10.5 us | slow | extracted |
| quiet_until_valid, highest OT or VALID before VALID | at most 50% of VDD | 48.9% | fast | extracted |
| idd_on, enabled supply current | at most 7 uA | 4.37 uA | tt | extracted |
| idd_pd, power-down supply current | at most 300 nA | 148 nA | fast | extracted |
| loop_stability, phase margin | at least 45 deg | 57.4 deg | fast | extracted |
| startup, V(R_T1) against VT ln 8 | 90% to 110% | 104.7% | fast | extracted |
| model_trip, model's rising trip against the transistors' | at most 2 C | 0.07 C to 0.64 C | fast | model |
| duty_current (stretch), average current at one reading per ms | at most 0.5 uA | 0.08 uA to 0.31 uA | fast | model |
| seq_bench, failed checks of the sequencer bench | 0 | 0 | 1 MHz and 10 MHz | Icarus |
| seq_reset, sequencer outputs unknown after reset | 0 | 0 | | Icarus |
| flow_routed, routing, antenna and DRC violations | 0 | 0 | | flow |
| flow_setup, setup slack at the slow corner, 5% derate | at least 0 ns | 78.6 ns | | flow |
| flow_hold, hold slack at the fast corner, 5% derate | at least 0 ns | 0.13 ns | | flow |

The model, duty, sequencer and flow figures are from `signoff sim` runs of commits c1adfc4 (model and duty, every corner) and a37a918 (sequencer and flow). The model's rising trips are 110.8 C, 113.1 C and 110.2 C at tt, slow and fast, against 110.9 C, 113.1 C and 110.9 C on the transistors in the same bench. The duty figure is taken with the sequencer at 10 MHz and its longest blanking count of 255, which keeps EN high for 26.6 us a reading.

The project's own rows:

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| valid_time_range, EN edge to VALID at -40 C and 125 C, 1.08 V and 1.32 V | at most 20 us | 13.5 us | slow, 125 C, 1.08 V | extracted |
| quiet_until_valid_range, the same points | at most 50% of VDD | 49.8% | tt, -40 C, 1.08 V | extracted |
| settling_range, the same points | at most 1% | 0.45% | tt, 125 C, 1.32 V | extracted |
| settling_supply, sample bench at 1.08 V and 1.32 V | at most 1% | 0.80% | slow, 1.32 V | extracted |
| ramp_quiet, highest OT or VALID before VALID in a 100 us supply ramp with EN high | at most 50% of VDD | 50.0% (49.998%) | fast | extracted |
| ramp_settling, error of I from VALID to the read in that ramp | at most 1% | 1.3% to 20.9%, not met | fast | extracted |
| ripple and ripple_mismatch, peak-to-peak of V(R_T1) over the end of each trip-bench wake | at most 0.5% | below 0.0001% | every corner and sample | extracted |
| self_heating_off, npn13G2 units simulated without selft=0 | 0 | 0 | tt | extracted netlist |
| latchup_ties, N+ areas beyond 20 um of a contacted VSS tie (worst distance 12.0 um) | 0 | 0 | layout | layout |
| metal1_wide_spacing, metal2to5_wide_spacing, topmetal2_wide_spacing | 0 | 0 | layout | layout |
| model_valid_time, EN edge to VALID on the model | at most 20 us | 7.9 us to 10.5 us | slow | model |
| system_readings, wrong readings of the synthesised sequencer as transistors with the macro, at 98 C, 106 C and 122 C | 0 | 0 in all 9 cases | every corner | extracted, with the sequencer as transistors |
| system_unknown, sequencer outputs at an unknown level at a falling clock edge, the same runs | 0 | 0 in all 9 cases | every corner | extracted, with the sequencer as transistors |
| system_read_time, last rise of VALID to the fall of EN that ends the reading, the same runs | at least 1 us | 3.17 us | slow, 106 C | extracted, with the sequencer as transistors |

The system rows above are from `signoff sim signoff/drytrip.toml system --corner C` for each corner C with the bench of commit 88b673c, run before that commit on copies of the working tree whose bench differed from it only in comments and blank lines. All 9 reading cases ran to their end, read right and had no flop change away from a clock edge, and the sign-off run of `.ci/run` on commit 8f6931b gave the same figures. The earlier runs, in which ngspice stopped in 3 of the 9 cases, are explained in Design failures, section "System run stopped at clock edges, and flops flipped between them".

The core's own configuration (`signoff/core.toml`) passed in the same run: DRC zero, LVS matched, and a phase margin of 57.4 deg to 75.3 deg on the extracted core. The drawn core measures 39,628 um2. Both planted faults of that run (the VALID delay capacitor returned to VSS, caught by `ramp_quiet`, and the npn array's ties left out between the groups, caught by `latchup_ties`) were caught.

Two more faults come with the model and the sequencer. The VALID delay resistor placed as rhigh instead of rppd lengthens the macro's VALID delay, and the duty bench's fit carries it into the model's VALID time (36.3 us, 50.3 us and 23.8 us at tt, slow and fast in runs on a patched copy), which the row `model_valid_time` catches. No slip in the drawn core can move the model's trip instead, because `make extracted` compares the layout with the schematic and refuses any change of the core's circuit. A settle wait one clock short in the sequencer latches OT while the model still holds it unknown, which the row `seq_bench` catches (38 failed checks in a run on a patched copy).

The trip sigma was 2.63 C in the last run on the schematic. The extracted netlist lists its devices in another order, so the same 30 seeds give other draws. An operating point of the schematic core at tt, 1.2 V and 110 C, taken for seeds 1 to 30 by a deck outside the project on the netlists of commits 1bf171f and fee5faf, gives the same spread of V(R_T1) (1.86%) for the first start-up and the present one, so the change is in the draws and not in the circuit. The plan's own budget for this sigma is 3.6 C.

The falling trips of the same run are 90.4 C (tt), 92.4 C (slow) and 90.6 C (fast). The sweeps step by 0.25 C and OT switches within one step, so each trip is known to about 0.13 C, and the supply shift of 0.25 C is one step.

Note that quiet_until_valid counts VALID's own rising edge up to its last sample below half the supply, so its value lies just under 50% on a clean wake. A false pulse of VALID or an early OT would read above it.

The trip and line benches are commands (`bench/sweep.tcl`). Each first wakes the macro from power-down by a transient at the first temperature of its sweep, then sweeps temperature with `.dc temp` from the state that the wake left, given to ngspice as nodesets. An operating point solved from scratch at -40 C does not converge, and the wake also settles which side of the hysteresis each sweep starts on. A run fails when VALID is low at the end of a wake or anywhere in a sweep. In a mismatch sample (signoff sets `SIGNOFF_SEED`), the trip bench sweeps up only and prints the rising trip and the ripple, the two figures that its sample rows judge; the falling sweep took about half of each sample's time (a sample took 115 s and the corner run 229 s in `signoff sim signoff/drytrip.toml trip --samples 2 --corner tt` on the tree after 3d2de45).

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice, Magic, Tcl with tcllib, a Python with KLayout's module and numpy in `$PYTHON_EXE`, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD-flow-scripts under `$FLOW_HOME` with KLayout, and the `signoff` command. `make plots` also needs gnuplot, which it installs from Debian's packages when it is missing. `signoff` is the project's sign-off tool. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

Run the main job, the trip bench at the typical corner, which prints the rising and falling trips (`rise_c`, `fall_c`) and the hysteresis:

    make main

Run the project's own tests (the post-processing measurements of the wake and sample benches, the file handling of the sweep command, the model's fit and duty measurements, the parsing of the sequencer bench and flow reports, the system run's judging, and the layout rule script on small generated layouts):

    make test

Draw the core, extract it, and draw its picture (`doc/core_layout.png`):

    make layout
    make extracted
    make picture

`make extracted` has `signoff extract` write Magic's netlist of the core, then sets `selft=0` on every npn13G2 unit (`layout/selft.tcl`), as the schematic does. The kit's npn13G2 model has self-heating on by default, and its self-heating network returns NaN at zero current, so the configurations simulate this netlist. The bench `selft` checks the setting in the netlist that is simulated.

Run one bench at one corner while you work on a block, or the whole sign-off:

    make sim BENCH=wake CORNER=fast
    make signoff

Run the sequencer's Icarus bench and reset test, and its OpenROAD flow (about a minute each):

    make seq
    make flow

The flow script (`flow/flow.tcl`) runs the kit's stock flow for ihp-sg13g2 with the slow and fast corners, a 10 MHz clock and a 5% derate (`set_timing_derate` in `flow/constraint.sdc`), then prints the routing, antenna and DRC violations and the worst setup and hold slack. Its KLayout DRC leaves out the kit's density rules, because they apply to the whole chip after its fill. The flow's own `make lvs` is not used.

Run the system run at one corner, its three reading cases side by side (about 13 minutes at tt):

    make sim BENCH=system CORNER=tt

Draw the datasheet's plots (`doc/plots/`) from runs of the trip, loop and wake benches, each named on its plot (about 25 minutes on 8 cores):

    make plots

Run the block benches at the crossings of the specification's ranges that the three corners skip (outside CI, about 20 minutes on 8 cores). The results go into the range crossing notes (`doc/crossings.rst`):

    make crossings

## The model and the sequencer in a chip simulation

The real-number model `model/drytrip_model.sv` has the macro's pins, with VDD and VSS as real inputs, a real input `temp_c` for the die temperature in C and a real output `idd` for the supply current in A. It solves the sense equations at `temp_c` whenever the temperature, the supply or the hysteresis state changes:

    I(T)     = m(T) · VT · ln 8 / R_T1(T)
    V_B(T)   = I(T) · R_T2(T) · (1 + k_sup · (VDD − 1.2 V))
    VBE_s(T) = Vg0 − (Vg0 − VBE_0) · T/T_0 − eta · VT · ln(T/T_0) + VT · ln(I(T) / (4 · I_0))
    OT       = V_B > VBE_s

m is a quadratic in temperature, and R_T2 is R_T2H, or R_T2H + R_T2L while hys is low. Its defaults are the fit at the typical corner. VALID rises the fitted VALID time after EN, OT is unknown (X) from the EN edge until 1 us after VALID, and both are low while EN is low. Before VALID the hysteresis state follows OT_PREV, so an unknown OT_PREV gives a known OT only where both states agree. Compile it with Icarus 13 as SystemVerilog (`iverilog -g2012`), or with any simulator that takes real ports. To model another corner, override the parameters with those that the model bench prints for it (`fit NAME = VALUE` lines in its log).

Place the sequencer `rtl/drytrip_seq.sv` beside it and connect `en` to EN, `ot_latched` to OT_PREV, and OT and VALID to `ot` and `valid`. Set its parameter `CLOCK_KHZ` to your clock (10 MHz at most), from which it derives the settle wait of ceil(1 us × f_clk) + 1 clocks, the timeout of 25 us and the EN-low time of at least 0.2 us. Program the blanking count at the `blank` pins, and raise `sample` for at least two clocks to request a reading. The datasheet (`doc/datasheet.rst`) gives the timing of a reading.

| Sequencer port | Direction | Description |
|---|---|---|
| clk | input | Up to 10 MHz |
| rst_n | input | Asserted asynchronously, released on a clock edge |
| sample | input | A rising edge requests one reading. Requests made while busy are served as one more reading. |
| blank[7:0] | input | Clocks to wait after EN rises before VALID is looked at |
| valid, ot | input | From the macro, each through its own two-flop synchroniser |
| en | output | To the macro's EN |
| ot_latched | output | The last reading, to the macro's OT_PREV. It changes only on the clock edge at which en falls. |
| busy | output | A request is pending or a reading is under way |
| timeout | output | The last reading saw no VALID within 25 us. ot_latched kept its value. |

## The system run

The bench `system` (`bench/system/system.tcl`) runs the sequencer and the macro together as transistors. It synthesises `rtl/drytrip_seq.sv` with Yosys for a 1 MHz clock (`CLOCK_KHZ=1000`) to sg13g2_stdcell, writes the gate netlist as calls of the kit's cell netlists with 2 fF of wire on every net (`bench/system/netlist.tcl`), and simulates it in ngspice with the macro (extracted core) at each corner. The clock comes through a sg13g2_buf_2, and the reset and the requests through sg13g2_buf_1 cells. Each temperature of its rows is one reading case:

- 122 C: two readings from a reset, the second requested while the first is busy, so it starts with ot_latched high. Both must read high.
- 98 C: the same two readings, both low.
- 106 C: one reading with no reset, whose flops start from initial conditions with the flop of ot_latched high. Inside the hysteresis it must read high, so a broken OT_PREV path fails (finding L6 of the design review).

It prints the wrong readings (`wrong_readings`, row `system_readings`), the sequencer outputs between 20% and 80% of the supply at a falling clock edge (`unknown_states`, row `system_unknown`), and the least time from the last rise of VALID to the fall of EN that ends a reading (`read_after_valid_us`, row `system_read_time`, at least 1 us), which shows on transistors that OT is read after it is valid (finding R4). A reading is wrong if ot_latched differs from the expected level after EN falls, if timeout is high, if no VALID rose in its EN pulse, or if OT left the expected level between 1 us after VALID and the fall of EN.

The sequencer's en and ot_latched drive the macro's EN and OT_PREV, and the macro's OT and VALID drive the synchronisers, with nothing between them but 10 fF of route on each net. ngspice steps at most 5 ns by gear at reltol 1e-4, with a truncation-error tolerance (trtol) of 1 in place of its 7. The clock source is the 2 ns trapezoid of a pulse source written as a PWL source whose edges, and the nanosecond after each, are cut into 0.25 ns pieces; each corner is a breakpoint, so the clock tree switches in steps near 0.1 ns. The judge also reads the slave latch node of every flop and voids a run in which one of them changes more than 10 ns after a rising clock edge, since a flop can switch only just after one.

These three settings answer two faults of ngspice 45 with the kit's compiled MOS models, found with a build of ngspice's own source that printed every Newton iteration: a step of 0.8 ns across a clock edge sent Newton's iterates on the flops to NaN, from which ngspice never recovered ("timestep too small"), and a step started from the solution of a thrown-away longer step flipped a synchroniser flop between clock edges, which ended a reading early while it still read right. Design failures, section "System run stopped at clock edges, and flops flipped between them", gives the runs and the settings tried.

In `signoff sim signoff/drytrip.toml system --corner C` for each corner C, with the bench of commit 88b673c (run before that commit on copies of the working tree whose bench differed from it only in comments and blank lines), every case ran to its end and read right, no output was at an unknown level, and no flop changed away from a clock edge. The time is from the last rise of VALID to the fall of EN that ends the reading:

| Corner | 122 C, two readings | 98 C, two readings | 106 C, from ot_latched high | ngspice time |
|---|---|---|---|---|
| tt | high, high; EN fell 3.56 us after VALID | low, low; 3.74 us | high; 3.47 us | 777 s, 777 s, 415 s |
| slow | high, high; 3.67 us | low, low; 3.37 us | high; 3.17 us | 841 s, 801 s, 437 s |
| fast | high, high; 3.27 us | low, low; 3.57 us | high; 3.64 us | 680 s, 663 s, 362 s |

The nine runs went side by side on 8 cores. The time shown for a pair is the lesser of its two readings.

## Rule checks on the drawn core

The project measures two of the kit's rules on the written GDS with a script of its own, because the kit's LU.b counts the uncontacted p+ ring inside every npn13G2 cell as a substrate tie. Give it the GDS, and the top cell's name when the file holds more than one top cell:

    $PYTHON_EXE bench/rules.py build/layout/core.gds

A tie counts only where p+ active in the p-well lies under a contact that reaches the net labelled VSS in the top cell through metal and vias. N+ active, p+ active and the p-well are derived as in the kit's KLayout deck. LU.b distances are Euclidean and resolved to 1 nm. The script exits non-zero with a message on stderr, and prints no figures, when the file is missing, empty or not a readable GDS, when the top cell is unclear, or when no VSS label lies on metal.

| Figure | Meaning |
|---|---|
| `lub_violations` | N+ areas outside an NWell with any point farther than 20 um from a counted tie |
| `lub_worst_um` | Largest distance of any N+ point from its nearest counted tie (0 without N+, left out without a counted tie) |
| `metal1_space_violations` | Places on Metal1 closer than 0.22 um beside a line wider than 0.3 um over a run above 1 um |
| `metal2to5_space_violations` | Places on Metal2 to Metal5 closer than 0.24 um beside a line wider than 0.39 um over a run above 1 um, or closer than 0.6 um where width and run both pass 10 um |
| `topmetal2_space_violations` | Places on TopMetal2 closer than 5 um beside a line wider than 5 um over a run above 50 um |
| `*_space_worst_um` | Smallest such space, printed only when the rule has a violation |

A place is one merged patch between facing edges, so two wide lines facing each other count once. Spacing runs are measured as the parallel overlap of the facing edges.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells (opamp, ptat, sense, valid_cmp, schmitt, en_buf) with their symbols, the macro's symbol `drytrip.sym`, and the placement script that first drew the leaves in wired form (`draw/`) |
| `model/` | The real-number model `drytrip_model` |
| `rtl/` | The duty-cycle sequencer `drytrip_seq` |
| `flow/` | The sequencer's OpenROAD flow script and its settings |
| `layout/` | The core's Magic script, the self-heating setting of its extracted netlist, the extraction configuration and the picture script |
| `spice/` | Hand-written levels above the leaves: core and drytrip |
| `bench/` | ngspice testbenches, the shared harness, the sweep command, the Tcl post-processing, the self-heating check, the layout rule script, the range crossing run, the model and duty benches (`model/`), the sequencer's Icarus bench (`seq/`) and the system run (`system/`) |
| `signoff/` | Sign-off configurations of the macro and of the drawn core, the locked specification rows and the pending list |
| `tests/` | Tests of the post-processing measurements, the self-heating check and the layout rule script, with the generators of their cases, and the planted faults |
| `doc/` | Datasheet, design review table, design failure notes, the wake-up design note, the range crossing notes, the core picture, and the datasheet's plots with their generator (`plots/`) |

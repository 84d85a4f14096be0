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

Every figure below is from the `signoff run` that `.ci/run` made in a clean clone of commit fee5faf. The core (op-amp, PTAT generator and sense stage) is the extracted layout, with capacitance only, and the other cells are schematics with estimated wire loads. The worst corner is named. The rows of parts not built yet (the model, the sequencer and its flow) stand in `signoff/pending` with their reason, and so do the two rows that are not met.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| trip_rise, rising trip | 100 C to 120 C | 110.9 C to 113.1 C | slow |
| trip_rise_mismatch, rising trip in 30 samples | 96 C to 124 C | 101.4 C to 117.6 C | sample 18 |
| trip_sigma (stretch), sigma of the rising trip | at most 3 C | 3.41 C, not met | tt |
| hysteresis, rising less falling trip | 15 C to 25 C | 20.25 C to 20.75 C | slow |
| supply_shift, rising trip over 1.08 V to 1.32 V | at most 3 C | 0.25 C | tt |
| function_tt, wrong OT readings | 0 | 0 | tt |
| function, wrong OT readings (five wakes) | 0 | 0 | 0 at every corner |
| settling, error of I from VALID to the OT read | at most 1% | 0.68% | fast |
| valid_time, EN edge to VALID | at most 20 us | 10.5 us | slow |
| quiet_until_valid, highest OT or VALID before VALID | at most 50% of VDD | 48.9% | fast |
| idd_on, enabled supply current | at most 7 uA | 4.37 uA | tt |
| idd_pd, power-down supply current | at most 300 nA | 148 nA | fast |
| loop_stability, phase margin | at least 45 deg | 57.4 deg | fast |
| startup, V(R_T1) against VT ln 8 | 90% to 110% | 104.7% | fast |

The project's own rows of the same run:

| Row | Limit | Result | Worst at |
|---|---|---|---|
| valid_time_range, EN edge to VALID at -40 C and 125 C, 1.08 V and 1.32 V | at most 20 us | 13.5 us | slow, 125 C, 1.08 V |
| quiet_until_valid_range, the same points | at most 50% of VDD | 49.8% | tt, -40 C, 1.08 V |
| settling_range, the same points | at most 1% | 0.45% | tt, 125 C, 1.32 V |
| settling_supply, sample bench at 1.08 V and 1.32 V | at most 1% | 0.80% | slow, 1.32 V |
| ramp_quiet, highest OT or VALID before VALID in a 100 us supply ramp with EN high | at most 50% of VDD | 50.0% (49.998%) | fast |
| ramp_settling, error of I from VALID to the read in that ramp | at most 1% | 1.3% to 20.9%, not met | fast |
| ripple and ripple_mismatch, peak-to-peak of V(R_T1) over the end of each trip-bench wake | at most 0.5% | below 0.0001% | every corner and sample |
| self_heating_off, npn13G2 units simulated without selft=0 | 0 | 0 | tt |
| latchup_ties, N+ areas beyond 20 um of a contacted VSS tie (worst distance 12.0 um) | 0 | 0 | layout |
| metal1_wide_spacing, metal2to5_wide_spacing, topmetal2_wide_spacing | 0 | 0 | layout |

The core's own configuration (`signoff/core.toml`) passed in the same run: DRC zero, LVS matched, and a phase margin of 57.4 deg to 75.3 deg on the extracted core. The drawn core measures 39,628 um2. Both planted faults (the VALID delay capacitor returned to VSS, and the npn array's ties left out between the groups) were caught.

The trip sigma was 2.63 C in the last run on the schematic. The extracted netlist lists its devices in another order, so the same 30 seeds give other draws. An operating point of the schematic core at tt, 1.2 V and 110 C, taken for seeds 1 to 30 by a deck outside the project on the netlists of commits 1bf171f and fee5faf, gives the same spread of V(R_T1) (1.86%) for the first start-up and the present one, so the change is in the draws and not in the circuit. The plan's own budget for this sigma is 3.6 C.

The falling trips of the same run are 90.4 C (tt), 92.4 C (slow) and 90.6 C (fast). The sweeps step by 0.25 C and OT switches within one step, so each trip is known to about 0.13 C, and the supply shift of 0.25 C is one step.

Note that quiet_until_valid counts VALID's own rising edge up to its last sample below half the supply, so its value lies just under 50% on a clean wake. A false pulse of VALID or an early OT would read above it.

The trip and line benches are commands (`bench/sweep.tcl`). Each first wakes the macro from power-down by a transient at the first temperature of its sweep, then sweeps temperature with `.dc temp` from the state that the wake left, given to ngspice as nodesets. An operating point solved from scratch at -40 C does not converge, and the wake also settles which side of the hysteresis each sweep starts on. A run fails when VALID is low at the end of a wake or anywhere in a sweep.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice, Tcl, a Python with KLayout's module and numpy in `$PYTHON_EXE`, and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

Run the main job, the trip bench at the typical corner, which prints the rising and falling trips (`rise_c`, `fall_c`) and the hysteresis:

    make main

Run the project's own tests (the post-processing measurements of the wake and sample benches, the file handling of the sweep command, and the layout rule script on small generated layouts):

    make test

Draw the core, extract it, and draw its picture (`doc/core_layout.png`):

    make layout
    make extracted
    make picture

`make extracted` has `signoff extract` write Magic's netlist of the core, then sets `selft=0` on every npn13G2 unit (`layout/selft.tcl`), as the schematic does. The kit's npn13G2 model has self-heating on by default, and its self-heating network returns NaN at zero current, so the configurations simulate this netlist. The bench `selft` checks the setting in the netlist that is simulated.

Run one bench at one corner while you work on a block, or the whole sign-off:

    make sim BENCH=wake CORNER=fast
    make signoff

Run the block benches at the crossings of the specification's ranges that the three corners skip (outside CI, about 20 minutes on 8 cores). The results go into the range crossing notes (`doc/crossings.rst`):

    make crossings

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
| `xschem/` | Leaf cells: opamp, ptat, sense, valid_cmp, schmitt, en_buf |
| `layout/` | The core's Magic script, the self-heating setting of its extracted netlist, the extraction configuration and the picture script |
| `spice/` | Hand-written levels above the leaves: core and drytrip |
| `bench/` | ngspice testbenches, the shared harness, the sweep command, the Tcl post-processing, the self-heating check, the layout rule script and the range crossing run |
| `signoff/` | Sign-off configurations of the macro and of the drawn core, the locked specification rows and the pending list |
| `tests/` | Tests of the post-processing measurements, the self-heating check and the layout rule script, with the generators of their cases, and the planted faults |
| `doc/` | Design review table, design failure notes, the wake-up design note, the range crossing notes and the core picture |

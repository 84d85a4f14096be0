# drytrip

drytrip is an untrimmed over-temperature detector hard macro for IHP SG13G2, placed at the power amplifier of a 2.4 GHz radio SoC. OT is asserted when the die rises past 110 C and released near 90 C. The macro draws a few microamps while awake and almost nothing in power-down, because the radio firmware duty-cycles it.

A self-biased PTAT generator sets I = VT ln 8 / R_T1 from a 1:8 pair of npn13G2 devices (16 and 128 unit devices) and a two-stage Miller op-amp. A copy of I flows into R_T2 at the base of a sensing npn13G2 (Qs, four units). I·R_T2 rises with temperature while the VBE of Qs falls, so Qs turns on near 110 C and pulls its collector (sns) low against a PMOS load of I/4. An NMOS switch shorts the low segment of R_T2 while OT is low. It opens once OT is high, which raises the base voltage by about 15% and holds OT down to about 90 C. A current comparator on a second copy of I, followed by an RC delay, gives VALID once I has settled. Schmitt buffers drive OT and VALID, and power-down clamps every internal node.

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

Every figure below is from one `signoff run signoff/drytrip.toml` on the schematic netlists (no layout is drawn yet), with estimated wire loads. The worst corner is named. Rows that could not be measured stand in `signoff/pending` with their reason.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| function_tt, wrong OT readings | 0 | 0 | tt |
| function, wrong OT readings (five wakes) | 0 | 0 | 0 at every corner |
| settling, error of I from VALID to the OT read | at most 1% | 0.29% | fast |
| valid_time, EN edge to VALID | at most 20 us | 15.7 us | fast |
| quiet_until_valid, highest OT or VALID before VALID | at most 50% of VDD | 49.9% | fast |
| idd_on, enabled supply current | at most 7 uA | 3.30 uA | tt |
| idd_pd, power-down supply current | at most 300 nA | 125 nA | fast |
| loop_stability, phase margin | at least 45 deg | 57.5 deg | fast |
| startup, V(R_T1) against VT ln 8 | 90% to 110% | 104.7% | fast |
| trip_rise, trip_rise_mismatch, hysteresis, supply_shift | see the specification | not measured | |

Note that quiet_until_valid counts VALID's own rising edge up to its last sample below half the supply, so its value lies just under 50% on a clean wake. A false pulse of VALID or an early OT would read above it. The temperature sweeps of the trip and line benches do not yet converge at their first operating points, which is the main open item of the design.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice, Tcl and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

Run the main job, the trip bench at the typical corner, which prints the rising and falling trips (`rise_c`, `fall_c`) and the hysteresis:

    make main

Run the project's own tests (the post-processing measurements of the wake and sample benches):

    make test

Run one bench at one corner while you work on a block, or the whole sign-off:

    make sim BENCH=wake CORNER=fast
    make signoff

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: opamp, ptat, sense, valid_cmp, schmitt, en_buf |
| `spice/` | Hand-written levels above the leaves: core and drytrip |
| `bench/` | ngspice testbenches, the shared harness and the Tcl post-processing |
| `signoff/` | Sign-off configuration, the locked specification rows and the pending list |
| `tests/` | Tests of the post-processing measurements |
| `doc/` | Design review table and design failure notes |

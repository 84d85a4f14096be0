Design review
=============

The plan was reviewed before any design work (cases R1 to R10). A second
reading of the plan gave S1 and S2, and a review of the built schematic macro
and of the plan for layout, model, sequencer and system run gave L1 to L11.
The new start-up and VALID detection were then written up in the design note
on the wake-up, and one reviewer who had only the specification and that note
worked concrete cases through it (W1 to W5). A review of the drawn macro
gave N5, N6 and N8 for the macro as it is (N1 to N4 and N7 concern the second
sense point, which is not built yet). The sense hold, read window and supply
detector were written up in the design note on readings from a wake, built
on branches, and one reviewer who had only the specification and that note
ran cases on the built design (D1 to D4). The hold of sns at the switching
point and the replica legs of ``valid_cmp`` then went into the macro, and one
more reviewer with only the specification, that note and the wake-up note's
section on VALID ran 22 cases on the built design at commit 5998827 (E1 to
E8). Each finding below names the
failing case, its severity, the fix that went into the design, and the test or
run that covers it. A finding whose part is not built yet says so, and its
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sampled once a millisecond, a wake starts from power-down in the
       rising-trip state, so OT reads low at 100 C after it was latched high
       at 112 C and the hysteresis is lost.
     - Serious
     - Input OT_PREV sets the hysteresis switch while EN is low and until
       VALID is high.
     - Sample bench, wakes 3 and 4 (106 C and 74 C with OT_PREV high), rows
       ``function_tt`` and ``function``.
   * - R2
     - An overshoot of I at wake fires Qs at 98 C and the switch opens, so OT
       stays high. At the slow corner I is still short 1 us after VALID.
     - Serious
     - OT and hys are held until VALID. VALID follows the comparator through
       a delay longer than the slowest settling to 1%.
     - Sample bench at every corner, with the error of I from the VALID edge
       to the read (row ``settling``).
   * - R3
     - A loop opened at vbp with a large inductor loads the op-amp with about
       20 fF instead of the 1.5 pF mirror gate line, so the margin reads
       near 90 deg whatever it is.
     - Serious
     - Return ratio at vbp by double injection, with opamp, ptat and sense as
       separate instances.
     - Loop bench, row ``loop_stability``.
   * - R4
     - The sequencer latches OT 0.1 us to 0.3 us after VALID at 10 MHz, with
       OT unsynchronised.
     - Serious
     - Wait ceil(1 us x f_clk) + 1 clocks after the synchronised VALID and
       synchronise OT. The model holds OT unknown until 1 us after VALID.
     - Sequencer bench on the model at 1 MHz and 10 MHz (row ``seq_bench``),
       where a read before OT is known latches X. The planted logic fault
       that shortens the settle wait by one clock is caught there. The
       system run on transistors prints the time from VALID to the read
       (row ``system_read_time``, at least 1 us): 3.17 us to 3.74 us over
       its 9 cases in ``signoff sim`` at each corner with the bench of
       commit 88b673c, and the same in the CI sign-off run of 8f6931b.
   * - R5
     - ival floats in power-down, so VALID pulses high at the EN edge with I
       near zero.
     - Serious
     - ival and the comparator output are clamped low while EN is low.
     - Wake bench at the fast corner, row ``quiet_until_valid`` (VALID is
       timed at its last rising crossing).
   * - R6
     - The start-up fights the power-down clamp of vbp and draws about 1 uA
       at ff, 1.32 V, 125 C.
     - Serious
     - The start-up is gated by en and its sense node is clamped.
     - Wake bench at the fast corner, row ``idd_pd``.
   * - R7
     - With Q1 as one instance and Q2 as eight, the kit's per-instance npn
       mismatch gives a trip sigma of about 9.7 C.
     - Serious
     - Q1 of 16 unit instances, Q2 of 128 and Qs of four.
     - Trip bench over 30 fixed-seed samples, rows ``trip_rise_mismatch``
       and ``trip_sigma``.
   * - R8
     - The hysteresis was sized on a VBE slope of 1.8 mV/C instead of the
       kit's 1.48 mV/C and lands 1.3 C above the floor.
     - Minor
     - R_T2L sized for 20 C (nine units under 61).
     - Trip bench at every corner, row ``hysteresis``.
   * - R9
     - The trip sensitivities were low, so the supply shift budget was
       short.
     - Minor
     - Budgets reworked with 0.36 C/mV and 1.8 C per percent of I.
     - Line bench, row ``supply_shift``.
   * - R10
     - An rhigh reference against a PTAT current on rppd spreads by 1.7 to
       2.6 times over the corners, wider than the VALID threshold window.
     - Minor
     - The comparator reference is on rppd, and the window is 10% to 70%.
     - Sample bench at every corner, settling error at VALID
       (``sample.settle_at_valid_pct``).
   * - S1
     - The VALID delay capacitor is not reset in power-down, so an enable
       100 ns after the last one gives VALID at once with I near zero, and
       a real alarm at 130 C can be read low.
     - Serious
     - A switch resets the delay capacitor while EN is low. The sequencer
       keeps EN low for at least 0.2 us, also after a reset and before a
       request held while busy.
     - Sample bench, wake 5 (a second enable 100 ns after the first ends,
       at 122 C), rows ``function`` and ``settling``. Sequencer bench, a
       request right after EN falls (row ``seq_bench``). System run, the
       second reading of each pair, requested while the first is busy
       (row ``system_readings``).
   * - S2
     - No row holds the 1% settling that VALID promises, so a VALID that
       comes early at one corner moves the sampled trip by about 10 C while
       every row passes.
     - Serious
     - Project row ``settling``: the error of I from the VALID edge until OT
       is read, at most 1% at every corner.
     - Sample bench, row ``settling``.
   * - L1
     - VALID takes 26.9 us at ss, 1.08 V and 125 C. The start-up lets go at
       a small share of I when hot, and the loop then creeps up on an
       op-amp whose whole bias comes from I.
     - Serious
     - The start-up senses I on its own mirror unit and lifts the op-amp's
       bias instead of pulling vbp. The op-amp has a bias floor. The VALID
       delay starts only after the start-up lets go, and is 4.5 us.
     - Wake bench at -40 C and 125 C and at 1.08 V and 1.32 V at every
       corner (rows ``valid_time_range``, ``quiet_until_valid_range`` and
       ``settling_range``), and the sample bench at both supplies (row
       ``settling_supply``).
   * - L2
     - The extracted npn units lose ``selft=0``, and the kit's self-heating
       network gives NaN at zero current and at -40 C.
     - Serious
     - The project simulates its own extracted netlist, Magic's netlist with
       ``selft=0`` set on every npn13G2 unit by ``make extracted``.
     - Bench ``selft`` on the core netlist as simulated (row
       ``self_heating_off``), and every bench of both configurations on the
       extracted core, the trip bench's wakes at -40 C among them.
   * - L3
     - The loop's stability is measured on the schematic only, and no row
       sees a generator that rings at the end of a wake.
     - Serious
     - The op-amp output (vbp_amp) and the mirror gate line (vbp) are
       separate ports of the core, so the loop bench breaks the loop between
       them on the core as drawn.
     - Loop bench on the extracted core at every corner (the core's own
       configuration, row ``loop_stability``), and the trip bench's
       peak-to-peak of V(R_T1) over the end of each wake (rows ``ripple``
       and ``ripple_mismatch``).
   * - L4
     - A model with I = VT ln 8/R_T1 puts the trip 5 C to 7 C high.
     - Serious
     - The model bench fits I from the mirrored current, V_B of Qs below
       the trip in both hysteresis states, and the VBE of a four-unit Qs at a
       quarter of I, from block runs at each corner.
     - Model bench at every corner (row ``model_trip``, 0.07 C to 0.64 C in
       signoff sim runs of c1adfc4).
   * - L5
     - The kit's LU.b counts the uncontacted p+ ring of each npn13G2 cell as
       a tie, so an array with too few ties passes.
     - Minor
     - The project's own rule check counts only p+ active under a contact
       that reaches VSS, with Euclidean distances.
     - Bench ``rules`` on the drawn core (row ``latchup_ties`` and the three
       spacing rows), its tests on generated layouts (``make test``), and the
       planted fault that drops the ties between the groups.
   * - L6
     - The system run passes with OT_PREV stuck low.
     - Minor
     - A reading at 106 C that starts with the latched OT high, set by an
       initial condition on its flop with no reset.
     - System run at every corner (row ``system_readings``). The case read
       high at tt, slow and fast in ``signoff sim`` with the bench of
       commit 88b673c.
   * - L7
     - No run writes the datasheet's curves.
     - Minor
     - ``make plots`` runs the benches it draws through ``signoff sim`` and
       names the run on each plot.
     - ``make plots`` in a clean clone of 776ad62, which drew the
       datasheet's plots.
   * - L8
     - The wire loads of sns and ival go with the core once it is drawn.
     - Minor
     - Their estimated loads are in ``drytrip.spice``.
     - Reading the netlist (``cw_sns`` and ``cw_ival`` in ``drytrip.spice``).
   * - L9
     - With EN high through a supply ramp, the delay node starts at 0 V and
       VALID follows VDD from about 0.25 V.
     - Serious
     - The delay capacitor is returned to VDD. VALID still rises before I has
       settled while the loop is supply-limited near 0.7 V.
     - Ramp bench, rows ``ramp_quiet`` (met) and ``ramp_settling`` (unmet,
       in ``signoff/pending`` with its figure).
   * - L10
     - After the start-up lets go near 40% of I, the loop can sit at 10% to
       25% of I, and VALID comes with I still 1.2% to 1.7% off.
     - Serious
     - The op-amp's bias floor removes the partial start, and ival is held
       low until the start-up lets go.
     - Rows ``settling_range`` and ``settling``, and the wake swept from
       -40 C to 125 C at the sf and fs corners in the range crossings.
   * - L11
     - OT_PREV changed less than 1 us before VALID is lost.
     - Minor
     - The datasheet requires OT_PREV held from the EN edge until VALID, and
       the sequencer changes ``ot_latched`` only on the clock edge at which
       EN falls.
     - Sequencer bench, which checks at every clock that ``ot_latched``
       changes only where EN falls (row ``seq_bench``), and the system run.
   * - W1
     - The start-up lets go when I/2 exceeds a MOS-set pull-up, so its release
       point spreads six to one over the range. At ff and sf, 1.32 V, -40 C
       with the resistor at wcs it might never let go, and VALID would never
       rise.
     - Serious
     - MNC was doubled. At ff, 1.32 V, -40 C, wcs the start-up now lets go
       with 40 nA of extra pull-up added, where the first sizing failed with
       20 nA.
     - Range crossings at ff and sf, 1.32 V, -40 C, wcs (wake, sample,
       start-up and loop), recorded in the range crossing notes.
   * - W2
     - With EN high through a 100 us supply ramp, VALID rises while I is 40%
       to 60% short, and the note claimed that VALID stays low in a ramp.
     - Serious
     - The note now states the limit. Three fixes were tried (design failure
       notes). No fix is in the design yet.
     - Ramp bench, row ``ramp_settling``, unmet and in ``signoff/pending``
       with its figure.
   * - W3
     - The note's floor currents (40 nA to 0.3 uA) do not agree with a lone
       device of that size.
     - Minor
     - Measured again on a lone 0.15/25 um PMOS: 0.11 uA to 0.42 uA. The
       note is corrected.
     - Loop bench at every corner and the crossings at ff and sf, 1.32 V,
       -40 C, where the floor is largest against I.
   * - W4
     - The delay's margin over the settling is thin at the low resistor and
       capacitor corners, and the Schmitt threshold also sets it.
     - Minor
     - No change. In the wakes run while sizing, VALID came at least 2.2 us
       after I settled to 1%, including ss, 1.08 V, 125 C with res and cap
       at bcs.
     - Rows ``settling_range``, ``settling`` and ``settling_supply``, and
       the range crossings with bcs passives.
   * - W5
     - The note's results did not cover its claims (no sf or fs, no
       resistor corners, no settling figures).
     - Minor
     - The claims are held by project rows and the crossings instead of a
       table in the note.
     - The rows named in W4 and the range crossing notes.
   * - N5
     - The sequencer judged its timeout only after the blanking count and
       only while VALID was low, so with a blanking count over 25 us a VALID
       at 28 us read as good, and a macro that never raised VALID kept EN
       high for the whole count (255 us at 1 MHz).
     - Minor
     - The timeout counts from the EN edge whatever the blanking count. A
       VALID that rises after it, or returns after a drop past it, ends the
       reading as a timeout. ``busy`` comes from a flop.
     - Sequencer bench cases "no VALID, blank 255", "VALID at 28 us, blank
       255" and "VALID dropped at 25.5 us, blank 255" at 1 MHz and 10 MHz
       (row ``seq_bench``). The sequencer before the change fails 7 checks
       there.
   * - N6
     - OT_PREV raised 1 us or 0.5 us before VALID was lost, while the
       datasheet gave a hold of about 1 us.
     - Minor
     - The datasheet states the hold as measured. With the hold of sns and
       the delayed hysteresis select (N8), a change from 4 us down to
       0.5 us before VALID is kept (``make hold`` on commit 35f6afe). The
       datasheet asks for OT_PREV to be held from the EN edge until the read.
     - ``make hold`` (bench ``hold`` of the range configuration), at tt and
       100 C; the datasheet names its run.
   * - N8
     - A wake read near a trip disagreed with the swept trips: the start-up
       overshoot pulled sns low and flipped the OT Schmitt trigger before
       VALID, so with OT_PREV low a wake read high from 108.75 C at tt
       against a swept rising trip of 110.9 C, and with OT_PREV high OT fell
       2.3 us after VALID at 89 C.
     - Serious
     - Until VALID, sns is joined to the core node of the OT Schmitt
       trigger, so it waits at the trigger's switching point and the
       overshoot sets no state. The trigger has short inputs and a gated
       header, and the hysteresis select keeps OT_PREV until a copy of
       VALID delayed by about 0.2 us (design note on readings from a wake).
       A hold at a rail with a 4 us read window was built first and kept
       off (design failure notes, "Sense node too slow for a read window").
     - Bench ``sampled`` at every corner, rows ``sampled_rise``,
       ``sampled_fall`` and ``late_edges``.
   * - D1
     - With the supply detector, a dip of the supply to 0.9 V, 0.8 V or
       0.7 V with EN high left VALID high for 1.5 us to 3.1 us while I was
       4% to 28% low at tt and 115 C, and OT read a wrong 0 for up to 2 us
       under VALID. At the slow corner and -40 C no 1 us dip tripped the
       detector at all.
     - Serious
     - The detector was kept off the macro (design failure notes, "Supply
       detector and the sweeps' operating points"). A detector for dips must
       act within a few hundred nanoseconds or gate VALID directly.
     - Ramp bench, row ``ramp_settling``, met since the replica legs went
       into ``valid_cmp`` (design note on the wake-up). Supply dips are still
       not caught: ``make dip`` at every corner, recorded in the datasheet,
       which asks for a reading across a dip to be discarded.
   * - D2
     - The sampled bench's fine falling sweep started at 120 C from
       nodesets in a state with VALID and OT near 0 V and found no
       crossing, so its rows were not measured.
     - Serious
     - The sweeps run over the whole range in 0.25 C steps from a wake
       again (design failure notes, "Fine sweeps started inside the range of
       the hysteresis").
     - Trip, line, model and sampled benches at every corner.
   * - D3
     - When ``rdy`` fell in a dip, the hold drove sns 13 ns to 32 ns before
       VALID fell, so OT read the held level under VALID.
     - Minor
     - Goes with the read window, which is not in the macro. A hold must act
       only after VALID has fallen.
     - None while the window is off the macro.
   * - D4
     - The note gave the detector's hysteresis as 20 mV to 65 mV (70 mV
       measured at tt and 27 C), the window resistor as 1.35 Mohm (about
       1.2 Mohm by the kit's formula), and the high-side hold as gated by en
       (it is switched by the slowed ``rdy`` only).
     - Minor
     - The note is corrected.
     - None.

   * - E1
     - ``signoff sim signoff/drytrip.toml sampled --corner slow`` stopped:
       the sweep segment that restarted at 125 C from nodesets landed on a
       state with en_int at 1.5 mV and VALID low, so the sampled rows had no
       value at the slow corner.
     - Serious
     - The coarse and fine segments of the sweeps were taken out again
       (design failure notes, "Fine sweeps started inside the range of the
       hysteresis"), and every sweep runs from its wake in one deck.
     - Trip, line, model and sampled benches at every corner in the CI
       sign-off.
   * - E2
     - In a 1 ms supply ramp with EN high at the slow corner (ss, -40 C,
       to 1.08 V), VALID rose at 0.742 V for 6.7 us with I 66% to 71% low,
       before the real VALID at 0.897 V, and I was 1.17% off after that.
     - Serious
     - Not fixed. The datasheet keeps its requirement that EN is low while
       the supply ramps. ``ramp_settling`` holds only the 100 us ramp.
     - Ramp bench (100 us) at every corner, rows ``ramp_settling`` and
       ``ramp_quiet``. The 1 ms ramp deck of the review is not part of the
       project.
   * - E3
     - In a 1 ms ramp at tt VALID came at 0.802 V, and the kick of sns
       when the hold let go took I to 1.58% low before the read (0.53% at
       the read). Over the review's 1 ms ramps VALID came at 0.80 V to
       1.01 V, below the 1.08 V floor.
     - Moderate
     - Not fixed, and covered by the datasheet's requirement of E2.
     - None in the project.
   * - E4
     - A step of the supply from 1.32 V to 1.08 V and back with 50 ns
       edges, 0.5 C under the rising trip at the fast corner, left VALID
       high with I up to 9.9% off for 1.96 us, and OT set on the step back
       up and stayed high, because the hysteresis then selects the falling
       trip.
     - Moderate
     - Not fixed. The datasheet asks for a reading taken across a supply
       step or dip to be discarded.
     - ``make dip`` (dips only).
   * - E5
     - Dips with 2 us edges are not caught either (0.95 V: VALID high with
       I up to 3.2% off for 4.46 us), and with 50 ns edges the 0.7 V dip left
       OT wrongly low for 715 ns under VALID.
     - Moderate
     - As E4.
     - ``make dip``.
   * - E6
     - OT_PREV falling 90 ns before VALID at tt and 100 C still read OT
       high, 10 C under the rising trip, because the hysteresis select
       follows OT_PREV until the delayed VALID.
     - Moderate
     - The datasheet asks for OT_PREV to be held from the EN edge until the
       read, as the sequencer does.
     - ``make hold`` (raised OT_PREV only), and the sequencer bench's check
       that ot_latched changes only after the read (row ``seq_bench``).
   * - E7
     - The note's table of sampled trips was not that of the committed
       design (a falling gap of 0.35 C at tt against 0.05 C).
     - Minor
     - The table gives the figures of the CI sign-off run.
     - None.
   * - E8
     - ``quiet_until_valid`` reads 49.82% of VDD at the fast corner, which
       is VALID's own last sample before it crosses half the supply, so the
       figure shows no margin by construction.
     - Minor
     - Not changed. The row's figure is defined up to VALID at half the
       supply. The review's wakes found no early pulse of OT or VALID in any
       wake from power-down.
     - Wake bench, row ``quiet_until_valid``.
   * - V1
     - A second EN edge 100 ns after a reading gave VALID at once at 1.08 V
       and 125 C, so OT read low.
     - Serious
     - MR clamps the VALID trigger's first stage in power-down.
     - Rewake bench, rows ``rewake_quiet`` and ``rewake_reading``.
   * - V2
     - The model's defaults were an old fit, so chip simulations saw VALID
       5.4 us early and 13.5% less awake current.
     - Minor
     - Defaults set from the model bench's fit at tt.
     - Model bench at tt, rows ``model_defaults_*``.

Cases that passed in the review of E1 to E8
-------------------------------------------

The same review ran these cases on commit 5998827 with no failure: 30 wakes
at the swept trips and 0.1 C and 0.3 C on either side, with OT_PREV low and
high at every corner (no OT edge after VALID + 1 us, x settled within
0.372 us of VALID, the error of I at most 0.554%), the kick of the hold switch
on sns (1.1 mV to 3.9 mV), the delayed VALID of the hysteresis select
(0.13 us to 0.25 us after VALID), 10 us supply ramps at every corner (error of
I at most 0.68%, no early pulse), a 1 ms ramp at the fast corner and 125 C
(VALID at 1.007 V, error 0.36%), the power-down current at the fast corner
(49.0 nA), a wake at ss, 1.08 V and 125 C (VALID at 18.48 us), and the supply
at which VALID is allowed over five mismatch seeds at tt and -40 C (0.916 V to
0.949 V). In one of those seeds the error of I at VALID was 1.013%.

Raised without a failing case
-----------------------------

The review also raised five points without a case. They were looked at as
follows.

* Convergence of the temperature sweeps through the trip. This was a real
  problem. The first operating point of a sweep solved from scratch failed at
  -40 C, while the sweeps themselves pass through the fold at each trip
  without trouble. Each sweep now starts from the state that a wake-up
  transient leaves at its first temperature. Starting the sweeps that way
  exposed a start-up limit cycle at -40 C in 4 of 30 mismatch samples, which
  was fixed in the start-up, as the design failure notes describe.
* HBT self-heating at zero current and at -40 C. The kit's self-heating
  network returned NaN there. It is switched off on every npn unit, which
  dissipates below 1 uW.
* The op-amp's input common mode at the fast corner. In the sign-off run of
  commit 0f3f91d the start-up bench settles to 104.7% of VT ln 8 at the fast
  corner, and the loop bench gives a phase margin of 57.3 deg there, so the
  NMOS pair works with node A near its lowest level.
* A sample request while the sequencer is busy, and the sequencer's reset.
  Both are cases of the sequencer bench (row ``seq_bench``), whose reset test
  counts unknown outputs (row ``seq_reset``). The system run serves a request
  made while busy on transistors.

Verification notes
==================

This note describes how the benches measure the macro, for when you need to
read a bench's log, change a bench or judge a figure beyond its row. The
datasheet gives the figures themselves and the runs that made them.

Temperature sweeps
------------------

The trip and line benches are commands (``bench/sweep.tcl``). An operating
point solved from scratch at -40 C does not converge for the whole macro, and
inside the hysteresis both states of OT are solutions. Each sweep therefore
starts from a wake: a transient from power-down at the first temperature of the
sweep, whose end state is handed to the sweep as nodesets. A run fails when
VALID is low at the end of a wake or anywhere in a sweep.

Each sweep runs in 0.25 C steps over the whole range, -40 C to 140 C up and
140 C to -40 C down, so every trip is known to about 0.13 C. A coarse sweep
followed by a fine one near the crossing was tried to save time, and failed
at the slow corner, because a new sweep inside the hysteresis cannot be
started on a chosen state from nodesets (Design failures, section "Fine
sweeps started inside the range of the hysteresis").

In a mismatch sample (signoff sets ``SIGNOFF_SEED``) the trip bench wakes at
-40 C only and sweeps up, since its sample rows judge only the rising trip and
the ripple. The falling trips and the hysteresis come from the corner runs.

The sampled bench (``bench/sampled.tcl``) finds the swept trips in the same
way, then bisects over wakes from power-down, each read 1 us after VALID, for
the temperature at which the reading flips: seven steps over a 12.8 C bracket
around the swept trip, once with OT_PREV low and once with it high. Each
search runs as one ngspice control loop, so the kit's models load once, and
Tcl replays the loop's decisions from the written wakes and stops if they
differ. Every wake runs until 4.5 us after VALID, about as long as the
sequencer at 1 MHz keeps EN high after VALID, and the bench counts the OT
edges after VALID + 1 us over all its wakes.

The trip bench also prints the peak-to-peak of V(R_T1) over the last 10 us of
each wake against its mean, which a limit cycle or a slow creep would raise.

Wake and sample benches
-----------------------

The wake bench raises EN from a standard cell and times VALID at its last
rising crossing of half the supply, so a false pulse ahead of it adds to the
time. ``quiet_until_valid`` counts VALID's own rising edge up to its last
sample below half the supply, so its value lies just under 50% on a clean
wake, and a false pulse of VALID or an early OT reads above it. The enabled
and power-down currents are averages over settled windows of the same
transient.

The sample bench runs five wakes and reads OT 1 us after VALID: 98 C and
122 C with OT_PREV low, 106 C and 74 C with OT_PREV high, and a second EN
edge 100 ns after a reading at 122 C. It also prints the largest error of the
PTAT current from the VALID edge to the read against its settled value.

The rewake bench takes a first reading long enough for VALID to rise, drops
EN for 100 ns and raises it again, with OT_PREV high and the die at 125 C. It
prints the highest level of OT or VALID from the second EN edge until VALID
rises for good, and counts a wrong reading when OT is low 1 us after the
first rise of VALID after that edge, which is where a controller that follows
VALID would read it. Its rows run at every corner and at tt with 1.08 V. The
bench steps at most 3 ns, because with 10 ns steps ngspice stopped with
"timestep too small" in an npn unit at the falling EN edge at the slow
corner.

System run
----------

The bench ``system`` (``bench/system/system.tcl``) synthesises
``rtl/drytrip_seq.sv`` with Yosys for a 1 MHz clock to sg13g2_stdcell, writes
the gate netlist as calls of the kit's cell netlists with 2 fF of wire on
every net (``bench/system/netlist.tcl``), and simulates it as transistors with
the macro at each corner. The clock comes through a sg13g2_buf_2, the reset
and the requests through sg13g2_buf_1 cells. The sequencer's en and
ot_latched drive the macro's EN and OT_PREV directly, and the macro's OT and
VALID drive the synchronisers, with 10 fF of route on each net. Each
temperature of its rows is one reading case:

* 122 C: two readings from a reset, the second requested while the first is
  busy, so it starts with ot_latched high. Both must read high.
* 98 C: the same two readings, both low.
* 106 C: one reading with no reset, whose flops start from initial
  conditions with the flop of ot_latched high. Inside the hysteresis it must
  read high, so a broken OT_PREV path fails.

A reading is wrong if ot_latched differs from the expected level after EN
falls, if timeout is high, if no VALID rose in its EN pulse, or if OT left
the expected level between 1 us after VALID and the fall of EN. A sequencer
output between 20% and 80% of the supply at a falling clock edge counts as
unknown.

ngspice steps by gear at reltol 1e-4 with a truncation-error tolerance
(trtol) of 1 in place of its 7. The clock source is a 2 ns trapezoid written
as a PWL source whose edges, and the nanosecond after each, are cut into
0.25 ns pieces, each a breakpoint. The judge reads the slave latch node of
every flop and voids a run in which one of them changes more than 10 ns
after a rising clock edge. These settings answer two faults of ngspice 45
with the kit's compiled MOS models: a step of 0.8 ns across a clock edge sent
Newton's iterates on the flops to NaN ("timestep too small"), and a step
started from the solution of a thrown-away longer step flipped a synchroniser
flop between clock edges. Design failures, section "System run stopped at
clock edges, and flops flipped between them", gives the runs and the
settings tried. Most of the run's time goes into the clock edges: in
a ``signoff sim`` at tt and 98 C made by an earlier session whose commits did
not land, 8,768 of the run's 16,465 steps were shorter than 0.1 ns, and in
the 106 C deck of ``signoff sim signoff/drytrip.toml system --corner tt --at
temp=106`` on commit 50e8420, 5,229 of its 9,589 time points lay within 4 ns
of a clock edge. A step limit of 20 ns in place of 5 ns saved
11% in one case and nothing in another, and a plain falling clock edge
without the pieces was slower, so both were left out. With the hold of sns and the replica legs VALID comes later, and in the CI
run of commit 2030bea, with the nine cases on five cores beside the macro's
sign-off, a case of two readings took 14 min to 23 min and a single reading
8 min to 11 min of ngspice time. The system run therefore has its own configuration, which CI
starts first, and its cases decide most of CI's time.

Rule checks on the drawn core
-----------------------------

The project measures two of the kit's rules on the written GDS with a script
of its own (``bench/rules.py``), because the kit's LU.b counts the
uncontacted p+ ring inside every npn13G2 cell as a substrate tie. Give it the
GDS, and the top cell's name when the file holds more than one top cell::

    $PYTHON_EXE bench/rules.py build/layout/core.gds

A tie counts only where p+ active in the p-well lies under a contact that
reaches the net labelled VSS in the top cell through metal and vias. N+
active, p+ active and the p-well are derived as in the kit's KLayout deck.
LU.b distances are Euclidean and resolved to 1 nm. A place is one merged
patch between facing edges, so two wide lines facing each other count once,
and a spacing run is the parallel overlap of the facing edges. The script
exits non-zero with a message on stderr, and prints no figures, when the file
is missing, empty or not a readable GDS, when the top cell is unclear, or
when no VSS label lies on metal.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``lub_violations``
     - N+ areas outside an NWell with any point farther than 20 um from a
       counted tie
   * - ``lub_worst_um``
     - Largest distance of any N+ point from its nearest counted tie (0
       without N+, left out without a counted tie)
   * - ``metal1_space_violations``
     - Places on Metal1 closer than 0.22 um beside a line wider than 0.3 um
       over a run above 1 um
   * - ``metal2to5_space_violations``
     - Places on Metal2 to Metal5 closer than 0.24 um beside a line wider
       than 0.39 um over a run above 1 um, or closer than 0.6 um where width
       and run both pass 10 um
   * - ``topmetal2_space_violations``
     - Places on TopMetal2 closer than 5 um beside a line wider than 5 um over
       a run above 50 um
   * - ``*_space_worst_um``
     - Smallest such space, printed only when the rule has a violation

Extracted netlist
-----------------

``make extracted`` has ``signoff extract`` write Magic's netlist of the core,
then sets ``selft=0`` on every npn13G2 unit (``layout/selft.tcl``), as the
schematic does. The kit's npn13G2 model has self-heating on by default, and
its self-heating network returns NaN at zero current, so the configurations
simulate this netlist. The bench ``selft`` checks the setting in the netlist
that is simulated.

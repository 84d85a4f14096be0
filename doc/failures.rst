Design failures
===============

Each entry gives what failed, its cause and the fix.

Enable pin shorted to the buffered enable
-----------------------------------------

In the first enable buffer, en stayed near 1.18 V and never fell when EN went
low. SPICE names ignore case, so the input port EN and the output net en were
one node, and the buffer was bypassed. The input port of ``en_buf`` is named
ENABLE, and the buffered nets of ``drytrip`` are en_int and enb_int.

Schmitt input leakage in power-down
-----------------------------------

In a block transient of the power-down state, the first Schmitt sizing drew 47 nA through each input at the fast corner
(1.32 V, 125 C) in power-down, because both inputs sit at VDD there and a
thin-oxide NMOS with its gate high leaks about 6 nA per square micrometre.
Two such inputs alone took a third of the power-down limit. The NMOS input
pair was shrunk, and the thresholds are now set by a weak PMOS pair. Each
input now leaks 9.5 nA.

Operating points at the temperature extremes
--------------------------------------------

The first trip and line decks ran ``.dc temp`` from an operating point solved
from scratch. At -40 C that point failed in gmin stepping, source stepping and
the transient fallback at the typical and fast corners, with the trouble
reported in one of the Q1 units, and 22 of the 30 mismatch samples failed.
The core alone converged at -40 C when it was given nodesets from its own
solution at -35 C, so the trouble was the starting guess, not the circuit.
Raising gmin, adding 1 pS from each node to ground, an ``optran`` supply ramp
and a nested supply sweep did not help. The npn13G2 self-heating network also
returned NaN at zero current, so self-heating is switched off on every npn unit
(``selft=0``), since a unit dissipates below 1 uW and heats itself by about a
millikelvin.

The sweeps now run as a command bench (``bench/sweep.tcl``). It first wakes
the macro by a transient from power-down at the first temperature of each
sweep, writes the node voltages at the end of that wake, and hands them to the
sweep deck as nodesets. Each sweep therefore starts from the live state of a
real wake. A run fails when VALID is low at the end of a wake or anywhere in
a sweep, so OT is never read from a wrong state. That check found the next
failure.

Start-up limit cycle at -40 C
-----------------------------

The first sweeps from a woken state failed in 4 of the 30 mismatch samples of
``signoff sim signoff/drytrip.toml trip --corner tt``, because VALID was low at
the start of the cold sweep. A transient of one of them showed the generator
in a limit cycle near 2 MHz at -40 C. vbp swung between 0.43 V and 0.99 V, A
and B were up to 60 mV apart, and VALID still rose during the cycle. While the
start-up pulled vbp down, I overshot, B rose above A and the op-amp drove its
output hard the other way. When the start-up let go, vbp jumped to near VDD,
I fell below the start-up's release point, and the start-up pulled again.

The start-up pull-down MST was made weaker (L from 2 um to 4 um), so the kick
no longer winds up the op-amp. In a 40 us wake at -40 C of each of the 30
samples and the nominal circuit, run alone with the trip command's netlist,
vbp then settled to within 15 nV peak to peak over the last 10 us. In the
sign-off run of commit 0f3f91d every sample sweeps from -40 C with VALID high
throughout.

Four other changes were tried first, each on wakes at -40 C of the nominal
circuit and the same 30 sample seeds:

* Doubling the start-up's sense device MNC, so that it lets go at half the
  current, removed the cycle at -40 C. In the slow-corner sample bench the
  start-up then let go so early at 98 C to 122 C that the loop crept up,
  VALID came too late or never in three of the five wakes, and three readings
  were wrong.
* With MNC doubled, a pull-up of four devices instead of six, which puts the
  release point between the two, left the cycle in 9 of the 31 wakes.
* A start-up that senses I with its own PMOS mirror unit and pulls vbp down
  through a PMOS follower could not take vbp below about 0.72 V at -40 C, and
  the loop took over 30 us to settle.
* Removing the follower MFA that lifts node A left every wake at -40 C in the
  cycle, so MFA stays.

While MNC was doubled, the VALID delay capacitor was cut from 4.9 pF to
3.5 pF to win back wake time. The cut has been undone, because the delay is
sized for settling and not for the start-up.

Early VALID with a ringing start-up
-----------------------------------

In ``signoff sim signoff/drytrip.toml sample --corner tt`` with the first
start-up branch, the PTAT current overshot to about twice its
final value twice during the start-up at 74 C. The comparator tripped on the
first overshoot, so the delay ran out while I was still 9% low, and the
settling error at the OT read was 9.2% against the 1% of the ``settling``
row. The start-up pull-down on vbp was made weaker, and node A is lifted by its
own follower, so the loop no longer rings. In the sign-off run of commit
0f3f91d the error at the read is at most 0.22% over the three corners.

Rising trip too high after the generator closed
-----------------------------------------------

In the trip bench run by ``signoff sim`` with the first generator, R_T2H of 63
units placed the rising trip at 114 C at the typical corner and near 123 C at
the slow corner, above the 120 C limit.
The ratio was set on an ideal PTAT source, whose I was about 2% below the
closed loop's. R_T2H was trimmed to 61 units, which lowers the trip by about
4.7 C.

VALID late when slow silicon is hot
-----------------------------------

The first start-up gave VALID 26.9 us after EN at ss, 1.08 V and 125 C
(``signoff sim signoff/drytrip.toml wake --corner slow --at temp=125`` at
commit 1bf171f), against the 20 us limit. A transient of that wake showed the
start-up letting go at 13% of I, because its 50 nA pull-up was compared with a
copy of the op-amp's bias, and I is largest when hot. The op-amp's whole bias
came from I, so the loop then crept up for 13 us before it took off, and the
fixed RC of 7.3 us followed.

The start-up now senses I on its own mirror unit, lifts the op-amp's bias
while it is on instead of pulling vbp directly, and the op-amp has a bias
floor of its own. The same wake gave 9.33 us at commit b1f38f7 on the
schematic, and 13.5 us on the extracted core in the CI sign-off run of
commit fee5faf. The design note on the wake-up gives the details.

Limit cycle with a strong bias floor
------------------------------------

A bias floor of a 0.15/5 um PMOS, tried while sizing the floor, put the
generator into a limit cycle at ff, 1.32 V and -40 C, with V(R_T1) swinging by
more than its own value and the start-up turning on again every cycle. At
-40 C the floor is large against I, so the op-amp's crossover moved up to
where the core's own poles take the phase. The floor device is now 0.15/25 um,
five times weaker. The loop bench gives 60.0 deg at the fast corner and the
trip bench checks the ripple at the end of every wake.

VALID before I has settled in a supply ramp
-------------------------------------------

With EN high while the supply ramps, the first delay node started at 0 V, so
VALID followed VDD from about 0.25 V. Returning the delay capacitor to VDD
fixed that part: in ``signoff sim signoff/drytrip.toml ramp --corner tt`` at
commit ebe1fa8 the highest VALID level before its last rise is 48.6% of the
supply. VALID still rises while the loop runs supply-limited near 0.7 V, with
I 55% short of its settled value at the typical corner, because the
comparator's reference falls with the supply. Three fixes were tried, each in
a wake with the supply ramped over 100 us and EN high, at ss, 1.08 V, -40 C,
at tt, 27 C, and at ff, 1.32 V, 125 C:

* The delay capacitor returned to VDD, as above. The error of I at VALID was
  41%, 55% and 21%.
* A copy of the op-amp's output device held VALID off while the output stage
  was off. In the ramp the output stage is not off but starved, so the error
  stayed at 35%, 50% and 0.7%.
* A copy of the op-amp's input-pair current held VALID off while the pair
  was more than 10% out of balance. The error was 36%, 0.3% and 4.9%. At
  -40 C the loop is supply-limited with its inputs nearly balanced.

The first fix is kept, and the project row ``ramp_settling`` stays in the
pending list with its figure. On the extracted core, in the CI sign-off run
of commit fee5faf, the error is 1.3% at the slow corner, 1.6% at tt and 20.9%
at the fast corner. A supply detector with a threshold between the
loop's lowest working supply and 1.08 V is the remaining fix.

The replica comparator described in the wake-up note met the row: in
``signoff sim signoff/drytrip.toml ramp`` at commit 4540b83 the error is
0.37% at tt, 0.54% at the slow corner and 0.38% at the fast corner, with
``ramp_quiet`` at 46.7% to 48.8%.

Extracted core stopped at its operating point
---------------------------------------------

The first loop bench on the extracted core (``signoff sim signoff/core.toml
loop --corner tt`` at commit 5ddbd7a) stopped at its operating point with the temperature
limiting function receiving NaN. Magic's netlist carries none of the
schematic's ``selft=0``, so its 202 npn13G2 units (with the dummies) ran with
the kit's default self-heating, whose network gives NaN at zero current. The
project now simulates its own extracted netlist: ``make extracted`` takes
Magic's netlist and sets ``selft=0`` on every npn13G2 unit, and the bench
``selft`` counts the units without it in the netlist as simulated (row
``self_heating_off``). The loop bench then gave 67.7 deg at tt.

PTAT current kicked at the VALID edge on the drawn core
-------------------------------------------------------

On the first extracted core (commit 775a7b9 with the start-up of the
schematic added), ``signoff sim signoff/drytrip.toml wake --corner tt`` gave a settling error of 7.8% at 125 C and 1.32 V, and the sample bench
5.6% at the slow corner, all met on the schematic. At VALID, hys switches
the hysteresis switch in 2 ns. The layout ran hys beside the op-amp's bias
line ``itail`` (10 fF) and its first-stage output (4 fF), and the sense nets
``base`` and ``sns`` beside ``b``, ``q2`` and ``a`` (12 fF to 16 fF), so the
edge pulled the op-amp's bias down and kicked both ends of R_T1.

Three changes fixed it. The layout script gives the switching nets (en, enb,
hys, sns and base) the first tracks of each band and of the spine, with VDD or
empty tracks between them and the loop's nets. The hys driver in ``en_buf``
uses long devices, so hys now falls in 26 ns to 38 ns instead of 2 ns (90% to
10%, in wakes of the schematic macro at 125 C at each corner, run outside the
project at commit 1296241). In the CI sign-off run of
commit fee5faf the worst settling error on the extracted core is 0.45% in the
wake bench and 0.80% in the sample bench (slow corner, 1.32 V).

System run stopped at clock edges, and flops flipped between them
-----------------------------------------------------------------

The first system runs (``signoff sim signoff/drytrip.toml system --corner
tt`` on the working tree after commit a37a918, then its decks run outside the
project with one setting changed each) met two faults of the simulation, not
of the circuit.

ngspice stopped with "timestep too small" within 1 ns of a clock edge, in the
reading at 122 C and in the one at 98 C, at a different edge for each
setting: the header's gear at reltol 1e-4, trapezoidal steps, a step limit of
10 ns, 5 ns or 2 ns, 100 Newton iterations a step, a larger vntol, gmin,
rshunt or pivrel, a sine clock, clock ramps of 5 ns or 10 ns, and 2 fF of wire
on every net of the sequencer. The same stop came with the schematic core in
place of the extracted one. It did not come in the next runs, with the macro's
inputs EN and OT_PREV driven through unity-gain sources from the sequencer's
en and ot_latched, and stayed when only the macro's outputs were buffered
so (later runs, below, found it rarer with the sources, not gone).

With longer steps the flops of the sequencer flipped between clock edges:
with 100 ns steps the VALID synchroniser's second flop rose 0.1 us into a
clock-high phase, before VALID itself, and the reading ended two clocks
early with OT latched low. An Icarus run of the same gate netlist with the
kit's cell models ended that reading at 19.25 us with OT latched high, and so
did ngspice with steps of at most 5 ns or 2 ns. Trapezoidal steps at reltol
1e-3 also started a reading one clock early.

The system bench therefore keeps the header's gear at 1e-4, limits the step
to 5 ns, and drives the macro's EN and OT_PREV through unity-gain sources,
with the gate capacitance that these take from the sequencer's outputs put
back as capacitors (3 fF on en, 12 fF on ot_latched). Every other part of
the run, the sequencer's flops and gates, the clock buffer and the macro, is
transistors. (The sources were taken out again once the cause was found;
see the end of this section.)

The unity-gain sources did not end the stops; the first runs with them had
met none by chance. In ``signoff sim signoff/drytrip.toml system`` at each
corner on the tree of commit 3790746, 3 of the 9 reading cases stopped with
"timestep too small": 98 C at the slow corner at 20.25 us, 106 C at the slow
corner at 9.25 us and 98 C at the fast corner at 25.25 us. Each stop comes
0.6 ns to 0.8 ns after the start of a rising clock edge while EN is high: at
106 C while the macro starts up (its VALID delay node at 3 mV in a run of
the macro alone), at 98 C 2.4 us and 0.6 us after VALID rose. The slow
106 C deck, run again unchanged, stops at the same time.

Fewer cases stop with the sources than without: with the flops driving EN
and OT_PREV directly (the same signoff sim on the tree of 757db39 with the
sources taken out), 6 of the 9 cases stopped (98 C and 122 C at tt and
fast, 98 C and 106 C at slow), and only 106 C at tt and fast and 122 C at
slow ran to their end. One run of each is too few to call the sources a
cure, but they stay, since they leave more cases judged.

The slow 106 C deck was then run outside the project with one change each:

- The macro alone with the clock buffer, EN from a source: ran to its end.
- The sequencer alone, VALID from a copy of en delayed by 3 us: ran to its
  end.
- Both in one deck with no net between them (EN and OT_PREV from sources,
  OT and VALID into capacitors only): stopped at 10.25 us.
- EN and OT_PREV from sources, OT and VALID into the sequencer: stopped at
  9.25 us; the sequencer's en and ot_latched into the macro, OT and VALID
  from sources: stopped at 4.25 us.
- The macro on a supply source of its own: stopped at 9.25 us.
- KLU in place of the default sparse solver: 0.35 us simulated in 4
  minutes, then stopped by hand.
- A pivot threshold (pivrel) of 1 in place of 1e-3: 0.25 us simulated in
  4.5 minutes, and the two 98 C decks still in gmin stepping at their
  operating point, then stopped by hand.

These runs pointed at the two circuits sharing one matrix rather than at a
signal between them; the cause, found later and given below, was in the
sequencer's own Newton iterates at a clock edge. ngspice's
sparse solver picks its pivot order at the start of the transient and keeps
it unless a pivot falls to zero, so a pivot order that suits the sleeping
macro could serve the woken one badly. A pivot threshold of 0.1 tested that:
the three stopped decks then ran to their end at 106 C (slow) and 98 C
(fast) but stopped at 31.75 us at 98 C (slow), and in the bench at every
corner (stopped by hand after 11 minutes) the tt 106 C case, which had run
to its end before, stopped at 14.25 us. The pivot order is therefore not
shown to be the cause. Earlier
tries on other stopping decks (abstol 1e-10, reltol 1e-3, vntol 1e-5, 40
iterations a step, cshunt 1 fF, an RC or a lossless line between the
sources and the macro, steps of at most 2 ns, trapezoidal steps) each
stopped in some other case.

The three stopped cases ran to their end with trapezoidal steps of at most
5 ns (the same signoff sim, with the bench trying that setting after a
stop; that bench was not kept, because a run whose output names an ngspice
stop is void in the sign-off), and all three read right: low, low at 98 C
at both corners and high at 106 C from ot_latched high, with EN falling
3.37 us, 3.57 us and 3.18 us after the last rise of VALID. These runs, and
every system run before the next section's, were not checked for flops
flipped between clock edges.

Cause of the stops, and of the flips (found later)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slow 106 C deck that stopped at 9.25 us was run again, unchanged, with
``set ngdebug`` and then with an ngspice 45 built outside the project from
its release source with a print of every Newton iteration added. The first
reported NaN at the first node it checks, the second NaN on every node.
The step that failed was the third after the rising clock edge at 9.25 us,
0.8 ns long after steps of 0.2 ns and 0.4 ns, so the clock buffer and all
the flops switched inside it. Newton's iterates on the flops' internal
nodes swung between -8 V and +3 V for 23 iterations, then ran off to
-2e4 V, 1e6 V and 3e11 V and gave NaN. ngspice 45 gives a transient step
at least 100 iterations, and after a failed step it starts the shorter
retry from the last iterate of the failed one. The kit's MOS
models are compiled Verilog-A, which read their terminal voltages from that
iterate, so every retry started from NaN and the step fell to 6e-21 s. The
element that ngspice names in its message is only the first whose check
failed, which is why it named the macro's npn or enb_int. The macro and the
sequencer each ran alone most likely because their steps fell differently
at the clock edges; nothing needed to pass between them.

The bench's clock is therefore the same trapezoid written as a PWL source
whose edges, and the nanosecond after each, are cut into 0.25 ns pieces.
Each corner of a PWL source is a breakpoint, and ngspice starts the step
after a breakpoint at a tenth of the time to the next one, so the clock
tree switches in steps near 0.1 ns. With this clock no case stopped:
``signoff sim signoff/drytrip.toml system`` at slow and at fast on the
tree of 15fd535 with the clock changed (6 cases), and at tt, slow and fast
with the flops driving the macro directly (9 cases), all ran to their end,
in 4 to 11 minutes a case.

The same restart makes flops flip. In the slow 98 C case of the first of
those runs, the slave latches of both VALID synchroniser flops rose at
17.848 us while the clock was low, 5 ns before VALID rose at the macro's
pin, and the reading ended two clocks early, 1.40 us after VALID (it still
read low, and the judge counted it right). The Newton print showed the
step that flipped them, 0.91 ns long, starting with the first flop's master
node at 0.37 V, although that node was at 1.08 V at the last accepted time
and at no accepted time in between. The step before had been 5 ns long, and
ngspice tries the next step at that length before it cuts it for its
truncation error, so the 0.91 ns step most likely started from the
solution of a thrown-away 5 ns try across the edge of VALID (the print
covered only the last 2 ns, so that try was not seen). From there the
first iterate put the node at 3.1 V and the step converged with both
slaves flipped. A flop's master switches whenever its D input crosses the
threshold with the clock low, so any thrown-away step across such a switch
can leave a half-switched master as the next step's start.

The judge now saves the slave latch node of every flop and voids a run in
which any of them changes more than 10 ns after a rising clock edge. It
found flips in runs that had looked right: at fast 98 C on the tree with
the flops driving the macro directly, the VALID synchroniser's first flop
rose at 24.672 us, 5 ns before VALID, and the second reading ended one
clock early (2.57 us after VALID).

These settings were tried on top of the clock and the direct drive, each
by ``signoff sim`` of the system bench at tt, slow and fast in copies of
the working tree, whose bench was that of commit 88b673c with the setting
named, with ngspice's trtol of 7 where no other is named, and without some
of its comments:

- OT and VALID to the synchronisers through unity-gain copies and 20 ns RC
  filters, so that a thrown-away step of 5 ns moves the flop inputs little:
  2 of 9 cases still flipped (tt 106 C at 13.797 us, 12 ns after VALID,
  and fast 122 C at 24.998 us), because the master's own gain makes its
  switch fast behind a slow input. The filters were taken out.
- A truncation-error tolerance (trtol) of 100 in place of ngspice's 7, so
  that fewer steps are thrown away: 6 of 9 cases flipped, several at the
  edges of the reset and of the requests, so longer steps flip more.
- With the judge's check and ngspice's trtol of 7, 3 of 9 cases flipped
  (tt 98 C at 14.506 us, tt 122 C at 15.397 us, fast 98 C at 24.672 us).
- trtol 3: 1 of 9 flipped (slow 122 C, both VALID synchroniser flops at
  35.307 us, 55 ns after a rising clock edge).
- trtol 1: none of the 9 flipped, and all read right. Each case took 6 to
  14 minutes with the nine side by side on 8 cores, against 4 to 11
  minutes at 7.

The system bench keeps trtol 1 and the check. The check stays because a
flip is a fault of the run that the readings alone can miss: the flips
above ended readings early, and the judge had counted them right. That the
nine cases are clean at trtol 1 is a finding of these runs, not a bound,
and a later change of the circuit or of ngspice can bring a flip back; the
judge then voids that case and the system rows fail.

To cut CI time, the system run's relative tolerance was set back to
ngspice's own 1e-3 (from the header's 1e-4), with trtol 1 kept. The 106 C
deck of ``signoff sim signoff/drytrip.toml system --corner tt --at
temp=106`` on the tree of commit 50e8420, run again with that one change,
took 7,692 time points against 9,590 and read right with no flip, but
``signoff sim signoff/system.toml system --corner fast --at temp=98`` on the
tree of a506a0d with the change voided its run for one flop changing away
from a clock edge. The same deck with the clock's pieces at 0.5 ns or 1 ns
instead of 0.25 ns took 10,309 and 10,176 time points. The bench keeps
reltol 1e-4 and the 0.25 ns pieces.

With the hold of sns and the replica legs in the macro, VALID comes 5 us to
7 us later (14.1 us at tt and 17.6 us at slow), so each reading runs over
more clock edges. In the CI run of commit e840392, with the system run's nine
cases on four cores beside the macro's sign-off, the cases of two readings at
tt took 1,359 s and 1,381 s of ngspice time, and the slow 98 C case was
stopped by the bench's time-out of 25 minutes at 46.75 us of its run. The
run was stopped there. The bench now has 60 minutes a case and CI gives the
system run five cores.

Planted capacitor fault stopped applying after the redraw
-----------------------------------------------------------

The CI run of 3d2de45 failed its fault check: the patch that returns the
VALID delay capacitor to VSS was written against the old valid_cmp schematic
of labelled pins and no longer applied to the redrawn one. The patch was
written again against the wired schematic (the capacitor's wire to the VDD
rail replaced by a VSS label); on a patched copy it gives
``dly VSS`` for both capacitor halves and nothing else, and
``signoff sim signoff/drytrip.toml ramp --corner slow`` reads ramp_quiet
53.5% against at most 50%. The CI run of 9c9edd2 caught it.

Power-down current through the op-amp's bias legs
-------------------------------------------------

The power-down current was 148 nA at ff, 1.32 V, 125 C. A breakdown of every
device's terminal currents at the end of the wake bench's power-down window
gave 37.5 nA in the op-amp's output sink (its gate at VSS, vbp clamped high),
30.5 nA from hys held high (mostly gate tunnelling of the hysteresis switch),
19 nA of gate tunnelling in the Schmitt inputs held at VDD, and 12.8 nA each
in the start-up boost and the mirror clamp path. At ff and 125 C a W=1, L=8 um
NMOS leaks 9.4 nA with its gate at VSS, and NMOS gate tunnelling is about ten
times the PMOS figure.

Four steps were measured in a copy of the wake deck at the fast corner: hys
held low in power-down (110.7 nA), one shared foot switch under the op-amp's
diode, tail and output sink (58.4 nA), separate feet with the Schmitt's
feedback device returned to its enable (44.0 nA), and a short Schmitt input
pair over a long foot gated by the enable (27.8 nA). The shared foot failed as
a design: the diode carried the sink's leakage backwards into the clamped
bias node. Each leg now has its own foot, sized for the leg's ratio. Parking
the Schmitt inputs low was tried at cell level and drew more (27.3 nA a cell
against 14.8 nA parked high), so the inputs stay parked high. In
``signoff sim signoff/drytrip.toml wake --corner fast`` on the change, made
by the session whose commits did not land and committed again as 7b7e43e, the
power-down current is 27.8 nA.

Sense node too slow for a read window
-------------------------------------

To make a reading from a wake agree with the swept trips (review finding N8),
sns was held from the EN edge until an internal ready signal at the level
that OT_PREV selects, and VALID was delayed by a read window of about 4 us
after it (the design note on readings from a wake). Built and measured on a
branch that was not kept, the sampled trips of ``signoff sim
signoff/drytrip.toml sampled`` still lay 2.65 C, 2.15 C and 3.15 C above the
swept rising trips at tt, slow and fast, and 2.15 C, 2.05 C and 2.35 C below
the falling ones, with 5, 5 and 8 OT edges after VALID + 1 us. The hold works:
the start-up no longer sets the state. The cause is the sense node itself.
About 320 fF (the OT Schmitt's long input PMOS, the collectors of Qs and the
wiring) is moved by only 13 nA to 18 nA of net current at 1 C past the trip,
so sns needs 12.7 us to fall from VDD to the Schmitt's threshold at 1 C of
overdrive, and 8.7 us to rise from VSS. Meeting 1 C with this node would push
VALID near 25 us. The window also added 4 us to every VALID time and stopped
ngspice at ``rdy`` in some wakes until its switches were driven through two
slow inverters.

The change was kept off the macro, so the sampled rows (``sampled_rise``,
``sampled_fall``, ``late_edges``) stand in the pending list with the figures
of the macro as it is. The sense node needs a comparator input about three
times smaller on sns, a larger load current, or a hold level near the
threshold before the window can meet them.

Supply detector and the sweeps' operating points
------------------------------------------------

A supply detector (a bandgap-style comparator of one and eight npn13G2 units
on a rail switched by EN, holding ival low below about 0.95 V) met
``ramp_settling`` on a branch that was not kept: 0.37%, 0.19% and 0.25% at tt,
slow and fast in ``signoff sim signoff/drytrip.toml ramp``, and a dip to 0.7 V
restarted VALID in every corner tried. It was kept off the macro for two
reasons. First, with it in the macro the temperature sweeps' operating point
at ff, 1.32 V, 140 C no longer converged from the wake's nodesets (gmin and
source stepping both failed), so the trip bench could not run at the fast
corner. A 1 Tohm shunt on every node let that point converge, but then the
rising sweep at the fast corner never saw OT rise. Second, its rising
threshold spreads with a sigma of 34.6 mV over 30 mismatch samples at tt,
so at three sigma it passes 1.08 V and VALID would never rise at the low end
of the supply. Narrower spreads (two and 32 units, four and 32 units) missed a
dip at -40 C or released 8 us to 17 us late. ``ramp_settling`` stays in the
pending list.

Threshold of a VBE plus a resistive margin
------------------------------------------

The next fix tried for ``ramp_settling`` made ival count as high only above a
VBE-like level: an npn13G2 unit with a divider of rppd from ival to its base
(1 mm over 3 mm), its collector pulled up by 30 nA, in place of the inverter
that reads ival. The level follows the npn, so it falls about 2.3 mV/C. The
detector alone, swept in a DC run outside the project at commit 50e8420, turns
at 0.916 V at -40 C, 0.764 V at 27 C and 0.530 V at 125 C (tt), and at 0.924 V
and 0.544 V (ss) and 0.908 V and 0.520 V (ff) at -40 C and 125 C. The loop
does not follow a VBE. In the ramp of the macro as it was, run outside the
project at the same commit with the temperatures and processes crossed, I
comes within 1% of its settled value at a supply of 0.84 V to 0.88 V at -40 C
and 0.82 V to 0.90 V at 125 C, and within 0.5% at 0.90 V to 0.91 V at
-40 C and 0.84 V to 0.94 V at 125 C. At 125 C the loop is held by the mirror's gate line, which cannot go
below the op-amp's output sink once the mirror PMOS needs 0.77 V (ss), and
at -40 C by the op-amp's input pair, whose tail sits at node A less a gate
voltage. A level that clears 0.94 V at 125 C would lie near 1.33 V at -40 C,
so no VBE with a small margin serves both ends, and the fix was not built
into the macro.

Supply dips with EN high
------------------------

With EN high after VALID, the supply was dropped to 0.9 V and to 0.7 V for
1 us with 50 ns edges (bench ``dip``). The mirror's gate line does not follow
a fast supply edge, so I falls at once and stays more than 1% off for about
2 us. The bench integrates the time for which VALID is high while I is more
than 1% off. In ``signoff sim signoff/drytrip.toml dip`` on the replica
comparator (commit 0dda162):

.. list-table::
   :header-rows: 1

   * - Corner
     - Dip
     - Largest error of I
     - VALID high with I off
     - VALID low
   * - tt
     - 0.9 V
     - 19.6%
     - 2139 ns
     - never
   * - tt
     - 0.7 V
     - 75.0%
     - 2144 ns
     - never
   * - slow
     - 0.9 V
     - 19.0%
     - 2329 ns
     - never
   * - slow
     - 0.7 V
     - 156%
     - 1784 ns
     - 5.1 us
   * - fast
     - 0.9 V
     - 17.4%
     - 995 ns
     - 5.9 us
   * - fast
     - 0.7 V
     - 36.1%
     - 1102 ns
     - 4.8 us

The copy of I and every current derived from it fall together, so the
comparator node keeps its state, and only the offset sink can discharge it.
The comparator of commit 50e8420 does no better: in a run of the same deck
outside the project at tt, VALID stayed high for 2077 ns (0.9 V) and 2148 ns
(0.7 V) with I more than 1% off. Holding the gates of the replica's sinks
through 1.9 Mohm and 0.6 pF, and driving a 3 um M9 from a full-swing
inverter, gave 2139 ns and 2144 ns at tt in a run outside the project. A dip
that the loop rides through at 0.9 V needs a detector of the error of I, not
of headroom, and none is in the macro.

Fine sweeps started inside the range of the hysteresis
------------------------------------------------------

To cut the trip bench's time, each trip was found by a coarse sweep in 2 C
steps, then a fine sweep in 0.25 C steps started from the state that the
coarse deck reached, written as nodesets. Inside the hysteresis both states of
OT solve the circuit, and ngspice's operating point from such nodesets failed
to converge directly and fell back to gmin stepping, which landed on the OT
high state even from the exact OT low solution (at 100 C and 110 C at tt).
Starting the fine sweep 27 C before the coarse crossing avoided that at tt,
where the whole trip run took 119 s against 148 s, but at the slow corner the
fine falling sweep's operating point at 120 C failed as well. The trip, line,
model and sampled benches sweep the whole range in 0.25 C steps from a wake
again. A mismatch sample still skips the hot wake, which its rows do not use.

A second try changed step only outside every hysteresis: 2.5 C steps below
75 C and above 125 C, 0.25 C steps between, each segment a deck of its own
started from nodesets of the voltages that the segment before it ended on.
At 75 C and 125 C OT has one state, so no branch could be chosen wrongly.
The rising sweep of ``signoff sim signoff/drytrip.toml trip --corner slow``
then took 38.3 s against 58.6 s for one deck over the whole range from the
same wake (the decks run one after the other), with the same trips at the
slow corner and in its 30 mismatch samples. With the hold of sns in the
macro, though, ``signoff sim signoff/drytrip.toml trip --corner fast
--samples 0`` on the tree of 35f6afe stopped: the operating point at 75 C
from the exact nodesets failed Newton and both kinds of gmin stepping, and
source stepping landed on the state with the loop off (V(b) at 0.097 V
against 0.492 V in the nodesets). ngspice's itl1 of 1000, noopiter, gmin
1e-15, rshunt 1e13 and the sparse pivot thresholds each landed on the same
state. The segments were taken out again, and every sweep runs from its
wake in one deck.

Hold bench kept its first OT_PREV edge
--------------------------------------

The first run of the OT_PREV hold bench read high for every lead from 4 us
down to 0.5 us. ``destroy all`` at the end of each wake had removed the
vector that held VALID's time, so every wake after the first failed to set a
new edge and ran with the 4 us lead again; the errors stood in the run's log,
not in the file that the bench writes. VALID's time is now kept in a string
variable. Run again, a change 1.5 us before VALID is kept and one 1 us before
it is lost, as the datasheet states.

Short Schmitt inputs and a delayed hysteresis select, without a hold
--------------------------------------------------------------------

The first two steps against review finding N8 left sns free during the
start-up. First, the OT Schmitt trigger was given short input devices and a
long header gated by its enable, VALID, so the overshoot could no longer
flip its core before VALID and sns carried less capacitance. In ``signoff
sim signoff/drytrip.toml sampled --corner tt`` this cut the gaps to 0.55 C
(rising) and 0.35 C (falling), with one OT edge after the read. Second, the
hysteresis select was kept on OT_PREV until a copy of VALID delayed by about
0.34 us, so that a state still wrong at VALID would not be locked in. At tt
it left every rising wake as it was, because the trigger's own hysteresis
already held a state set at VALID, and it moved the falling trip further
off (gap 0.65 C, one late edge). With OT_PREV high, the falling side was now
held while sns was still low from the overshoot, where the switch at VALID
had favoured the low reading before. At the slow corner the two steps
together gave gaps of 0.95 C and 1.05 C with two late edges.

The cause is the one of the read window. sns still starts near VSS after the
overshoot and has to climb to the trigger's threshold (0.40 V falling and
0.53 V rising in a block transient of the cell at tt, 27 C) on about 15 nA
of net current per degree from the trip. Both steps
stay in the macro under the hold at the switching point (the design note on
readings from a wake), which removes that climb.

Power-down leak of the OT trigger's own enable inverter
-------------------------------------------------------

The first cut of ``ot_schmitt`` made the inverse of its enable with an
inverter of its own, so that its header could be gated without a new port.
In power-down that inverter's NMOS (0.15/0.5 um) is off with the whole supply
across it, and it leaked about 10 nA at ff, 1.32 V, 125 C. In an operating
point of the powered-down macro there, with each cell on its own supply
source, the cell drew 21.4 nA against 2.6 nA for the old trigger, and ``signoff sim signoff/drytrip.toml wake --corner fast`` gave
55.8 nA in power-down, close to the project's aim of 60 nA (27.8 nA in the
last sign-off run). The cell now takes enb_int as a port and draws 2.7 nA in
the same operating point. The rest of the rise comes from the hold switch
(about 2 nA, through the clamp on sns) and the new gates in ``en_buf``.

Sense node swing after VALID kicked the PTAT current
----------------------------------------------------

With the hold at the switching point and the hysteresis select delayed by
about 0.34 us, ``signoff sim signoff/drytrip.toml sample --corner slow``
gave a settling error of 1.06% (limit 1%) in the wake at 74 C with OT_PREV
high, against 0.62% at worst in the last sign-off run. Before the hold, sns
of a wake far from the trip reached its rail long before VALID. Now it
leaves the switching point only at VALID, and as it rises to VDD the load
mirror device Ml enters triode and draws charge from the mirror gate line.
In a wake at 74 C on the slow corner without any switch of the hysteresis,
that swing alone moved the current by -0.86% at 0.5 us after VALID, and the
switch of hys at the delayed VALID, 0.45 us after VALID there, fell on the
same dip. With M24 cut from 0.15/24 um to 0.15/8 um (a delay of about
0.12 us), the switch's kick came before the dip and the same run gave
0.73%. M24 is now 0.15/12 um (the next section gives the reason), and the
run gave 0.74%. The swing itself stays, because sns must leave the switching point
after the hold lets go.

Hot sweep's operating point at the fast corner
----------------------------------------------

With M24 of the delayed VALID at 0.15/8 um, ``signoff sim
signoff/drytrip.toml sampled --corner fast`` stopped with "VALID fell
during the hot sweep". The first point of the sweep (ff, 1.32 V, 140 C)
solved from the wake's nodesets did not converge by Newton, dynamic gmin
stepping or true gmin stepping, and source stepping ended on a state with
VALID and OT low. The next point of the sweep was right again. In a copy
of the deck, the old macro also needs gmin stepping at that point, but its
dynamic gmin stepping converges. In an operating point from the same nodesets, source stepping
ended with VALID high with M24 at 0.15/12 um, 0.15/16 um and 0.15/24 um,
and also with the hold switch or C1 taken out or with the trigger's long
input pair put back, while dynamic gmin stepping failed in every one of
these. M24 is 0.15/12 um in the macro, but the operating point still rests
on source stepping, and it should be made to converge directly before the
hot sweep at the fast corner can be trusted.

Planted rhigh fault left VALID low at the fast corner
-----------------------------------------------------

The CI run of commit 2030bea failed its fault check on the VALID delay
resistor placed as rhigh. With the replica comparator the fault gave a VALID
time of 43.7 us at tt (``signoff sim signoff/drytrip.toml duty --corner tt``
on a patched copy), but at the fast corner VALID never rose within the duty
bench's window, even with the window stretched to 180 us after EN, so that run
gave no figure and the row counted as not measured rather than failed. The
fault was replaced by a slip of the same delay that keeps VALID rising: the
delay capacitor C1 placed as four units instead of two, which doubles the
delay after the comparator.

VALID at once on an EN edge 100 ns after a reading
--------------------------------------------------

With EN low for only 100 ns after a reading in which VALID had risen, the
next EN edge drove VALID high within 8 ns, long before the PTAT current had
started, and OT was read low 1 us later at 125 C. The rewake bench showed it
at ss, 1.08 V, 125 C (VALID at 98.3% of VDD) and at tt, 1.08 V, 125 C (59.5%)
in ``signoff sim signoff/drytrip.toml rewake --corner tt,slow,fast`` of
commit 763415f. At 1.2 V and 1.32 V no pulse crossed half the supply. The first stage of the VALID Schmitt trigger had no reset. EN low
opened only its foot switch MF, and the valid comparator pulls the delay node
to VDD, which turns the PMOS pair off as well, so the stage's output x
floated and decayed only by leakage. The output gate (en AND x) then passed
what was left on as soon as en rose. The reset of the delay
capacitor added for review finding S1 did not reach the trigger after it,
and the sample bench's second EN edge, at 122 C, follows a first reading in
which VALID never rose at the slow corner (at most 0.16 mV in the CI run of
cf08254), so it never saw x high.

An NMOS (MR, gated by enb) now clamps x to VSS in power-down, the state that
the delay node's reset gives it anyway, so the trigger starts every reading
from reset. The rows ``rewake_quiet`` and ``rewake_reading`` hold the case
at every corner and at tt with 1.08 V.

Readings from a wake
====================

A reading is always taken from a wake: EN rises from power-down and OT is
read 1 us after VALID. This note describes how the macro makes such a reading
agree with the trips that a temperature sweep finds, and two earlier changes
that were built, measured and kept off the macro, one of which also held
VALID off while the supply ramps. You need the note to judge the sampled
trips, the time at which OT may be read and the behaviour through a supply
ramp.

The problem
-----------

The trips are defined by a slow sweep from a woken state, where sns and the OT
Schmitt trigger always follow the settled current. A reading instead starts
from power-down. During the start-up the PTAT current overshoots (to about
121% of its settled value at tt, 5 us after EN), which drives Qs on at any
temperature, pulls sns close to VSS and, unless sns is held, flips the
core of the OT Schmitt trigger. Near the rising trip only the small
difference between the load and Qs currents then recharges sns, so the state
at VALID depends on the start-up rather than on the temperature. The bench ``sampled`` measures this:
it bisects over wakes read 1 us after VALID for the temperature at which the
reading flips, and counts the OT edges after that read.

With EN high while the supply ramps, the comparator's reference falls with
the supply and is met while the loop still runs supply-limited, so VALID rises
with I several percent short (row ``ramp_settling``).

Sense node held at the switching point
--------------------------------------

The OT Schmitt trigger is its own cell, ``ot_schmitt``. Its core is powered
by en from the EN edge, and a hold switch (MH) joins its input, sns, to its
core node x while ``hold`` is high. ``en_buf`` makes ``hold`` as en AND NOT
VALID, so it is low in power-down. While it is high, the trigger's first
stage is an inverter with its output tied to its input, and sns sits at the
stage's switching point (0.39 V at 110 C, tt). The overshoot pulls sns down
for a while, but it sets no state, and the stage brings sns back once the
current has settled.

When VALID rises the hold lets go. sns starts from the switching point and
moves with the net current of the load and Qs. A few millivolts are enough
for the stage and its feedback to regenerate, so x settles within a few
hundred nanoseconds of VALID except for wakes within a few tenths of a
degree of the trip. OT is x AND VALID. It stays low while x waits at the
switching point, because that point lies below the threshold of the output
gate.

The hysteresis select keeps NOT OT_PREV until ``vd``, a copy of VALID that
``en_buf`` delays on its rise by 0.17 us at tt and 90 C (0.08 us to 0.23 us
at the ends of the corners), and follows NOT OT
after it. The sense stage's hysteresis therefore holds the side that OT_PREV
selects while x settles. A wake with OT_PREV high whose x has not settled by
``vd`` is pulled to the low side when the select switches, and this sets the
falling gap in the table below. A longer delay narrows that band, but it
puts the kick of the switch on top of the one from the swing of sns (design
failure notes, "Sense node swing after VALID kicked the PTAT current").

The input devices of the trigger are short (0.3/0.3 um PMOS, 0.15/0.5 um
NMOS) in place of the long 0.9/8 um and 0.3/16 um PMOS pair of the VALID
trigger, so sns carries less capacitance. The crowbar is limited instead by
a long header (0.15/10 um) gated by the enable and by the long foot MF.

The figures of the ``sampled`` bench in the CI sign-off run of commit
cf08254 (gaps of the sampled trips from the swept ones, and OT edges later
than the read over the bench's 14 wakes):

.. list-table::
   :header-rows: 1

   * - Corner
     - Swept rising / falling trip
     - Sampled rising / falling trip
     - Rising gap
     - Falling gap
     - Late edges
   * - tt
     - 110.88 C / 90.38 C
     - 110.83 C / 90.43 C
     - 0.05 C
     - 0.05 C
     - 0
   * - slow
     - 113.13 C / 92.38 C
     - 112.98 C / 92.33 C
     - 0.15 C
     - 0.05 C
     - 0
   * - fast
     - 110.88 C / 90.63 C
     - 110.73 C / 90.68 C
     - 0.15 C
     - 0.05 C
     - 0

A wake close enough to the trip can still settle after the read, because
the time that sns needs to move the few millivolts grows without bound as
the net current goes to zero. It stays short until very close to the trip.
In a sampled run at tt while the design was sized (with a shorter delay
device in en_buf), a wake 0.025 C above the swept rising trip set OT 0.28 us
after VALID. The review's 30 wakes at the swept trips and 0.1 C and 0.3 C on
either side, with OT_PREV low and high at every corner, settled within
0.37 us of VALID (design review, cases that passed in the review of E1 to
E8), and no wake
of the CI run settled after the read.

Changes kept off the macro
--------------------------

The two changes below were built on branches before the hold at the
switching point and kept off the macro. The first held sns at a rail, which
left it too far from the threshold, and the second was too slow and spread
too widely.

Sense hold and read window
~~~~~~~~~~~~~~~~~~~~~~~~~~

The VALID chain was split in two:

* The comparator on ival and its RC delay give an internal ready signal
  ``rdy``, made by a third instance of the Schmitt cell. It rises once I has
  settled within 1%, exactly as VALID did before.
* From the EN edge until ``rdy``, sns is held on the side that OT_PREV
  selects: at VDD through a PMOS pair when OT_PREV is low, at VSS through an
  NMOS stack gated by en, OT_PREV and NOT ``rdy`` when it is high. Both are
  switched from a copy of ``rdy`` slowed to a few nanoseconds by two long
  inverters, because a sharp switch edge coupled into sns stopped ngspice at
  ``rdy`` in some wakes.
* At ``rdy`` the hold lets go, and sns settles from the settled current with
  the hysteresis state still taken from OT_PREV, for a read window set by an
  RC of about 1.2 Mohm of rppd and 2.45 pF of cap_cmim, recharged within
  100 ns when ``rdy`` falls. VALID rises about 4 us after ``rdy``.

The hold does what it should: the start-up no longer sets the state. The
window is too short for the sense node, though. About 320 fF on sns is moved
by only 13 nA to 18 nA of net current at 1 C past the trip, so sns needs
12.7 us to reach the Schmitt threshold from VDD at 1 C of overdrive. The
sampled trips lay 2.15 C to 3.15 C from the swept ones at the three corners,
with 5 to 8 OT edges after the read, and the window added 4 us to every VALID
time. A sense node about three times faster (a smaller comparator input on
sns, a larger load current, or a hold level near the threshold) is needed
before a window of a few microseconds can meet 1 C.

The review found one more fault: when ``rdy`` falls in a supply dip, the hold
drives sns 13 ns to 32 ns before VALID falls, so a hold must act only after
VALID has fallen.

Supply detector
~~~~~~~~~~~~~~~

A supply detector holds ival low, as the start-up does, until VDD has passed
a threshold between the loop's lowest working supply (0.76 V to 0.90 V over
the corners and temperatures) and 1.08 V, so that the whole delay chain runs
from the moment the supply is good. Its own rail is switched from VDD by a
long PMOS gated by enb, so it draws nothing in power-down. A bandgap-style
comparator sets the threshold: an npn pair of one and eight units, whose bases
sit at the rail, carries equal currents where the rail equals VBE plus the
PTAT drop across rhigh resistors, and a second stage turns that into ``ok``.
The falling threshold lies between 0.93 V and 0.97 V from -40 C to 125 C at
every corner without mismatch, and a switch across part of the lower resistor
gives about 40 mV to 70 mV of hysteresis.

It met ``ramp_settling`` at all three corners (0.19% to 0.37%), but three
cases failed:

* It is slow. A dip of the supply to 0.9 V to 0.7 V with EN high left VALID
  high for 1.5 us to 3.1 us while I was 4% to 28% low at tt, and at the slow
  corner and -40 C no 1 us dip tripped it at all.
* Its rising threshold spreads with a sigma of 34.6 mV over 30 mismatch
  samples at tt, so at three sigma it passes 1.08 V.
* With it in the macro, the temperature sweeps' operating point at the fast
  corner and 140 C no longer converged from the wake's nodesets.

A detector that acts within a few hundred nanoseconds, with a spread of a
third of this one, is needed. The macro instead holds VALID off with replica
legs of the mirror and of the op-amp's input in ``valid_cmp``, described in
the wake-up note, which meet ``ramp_settling`` without a separate threshold
but do not catch fast supply dips either.

Results
-------

The hold at the switching point meets ``sampled_rise``, ``sampled_fall`` and
``late_edges`` at tt, slow and fast in the runs above, and the replica legs
in ``valid_cmp`` meet ``ramp_settling``. The design failure notes give the
runs of the two changes kept off the macro and of the first steps toward the
hold.

Wake-up and VALID
=================

This note describes how the PTAT generator comes up after an EN edge and how
VALID is derived. You need it to judge the VALID time, the settling at the OT
read and the behaviour through a supply ramp.

Start-up
--------

The generator has two stable states, the running one and the zero-current
state (vbp at VDD, A and B at VSS). The start-up branch in ``ptat`` leaves the
zero state and then lets go:

* A pull-up of six long PMOS devices in series (MU1 to MU6, gated by enb)
  charges the node ``start`` with 48 nA at tt, 1.2 V, 27 C, 23 nA at ss,
  1.08 V, 125 C and 88 nA at ff, 1.32 V, -40 C (the six devices alone, with
  the drain at 0.2 V).
* MNC sinks twice a copy of I/4 from ``start``. The copy comes from a mirror
  unit of its own (MSP into the diode MSD), so nothing else that biases the
  op-amp is counted as PTAT current. The start-up therefore lets go once I/2
  exceeds the pull-up. The release point moves from a small share of I at
  ss, 1.08 V and 125 C to a large one at ff, 1.32 V and -40 C with the
  resistor at wcs. There, a wake of the macro still let go with a 40 nA
  source added to the pull-up, where the first sizing (MNC of one unit)
  failed with 20 nA. Both wakes were decks run outside the project while
  sizing.
* While ``start`` is high, the follower MFA lifts node A, so the op-amp sees
  A above B and drives vbp down itself, and the follower MSB lifts the
  op-amp's bias node ``itail``, so that the op-amp slews quickly even with
  little PTAT current.
* The start-up no longer pulls vbp directly. A direct pull fought the
  op-amp's output stage and wound the op-amp up, which caused the limit cycle
  at -40 C recorded in the design failure notes.

The op-amp is also given a small bias floor (MFL, a long PMOS from VDD into
``itail``, gated by enb). In the first cut the op-amp's whole bias came from
I, so after the start-up let go at a small share of I the loop crept up at a
rate set by that share and could sit at 10% to 25% of I for several
microseconds. The floor is 0.11 uA at ss, 1.08 V and 125 C and 0.42 uA at
ff, 1.32 V and -40 C (a lone 0.15/25 um PMOS with its drain at 0.3 V). A floor four times stronger made the loop ring into a
limit cycle at -40 C, so its length keeps a margin against that. The floor
raises the op-amp's tail and its output sink together, so the op-amp keeps
its zero systematic offset.

In power-down every device of the start-up is off: ``start`` is clamped to
VSS by MSC, MFL is gated by enb, and MSP has no gate drive because vbp is
clamped to VDD.

VALID
-----

VALID is the output of a current comparator followed by an RC delay. The
comparator's input is ``ival``, a copy of I/2 from the mirror, which flows into
a diode of ten NMOS units (MA). Copies of that current feed two replica legs,
and the comparator node ``hi`` rises only when both legs carry their full
current:

* The mirror replica. MB sinks I/4 through RS (1.8 Mohm) from MR, one unit of
  the mirror's PMOS at the mirror's own current, so ``vr`` sits where vbp
  does. MP returns MR's current to ``hi`` against MC, which sinks 0.4 of it.
  When the supply is too low for vbp to stay above the op-amp's output sink,
  MB runs out of headroom first, its current falls and ``hi`` falls.
* The cold-end replica. MT copies I/4 into RM (2.1 Mohm) and four npn13G2
  units (QV), at the current density of Q1, so ``v2`` follows node A. QW (six
  units) sinks 1.5 times MU's copy while MT is saturated, which holds ``lo``
  low. When the op-amp's input pair lacks headroom at the cold end, MT leaves
  saturation first, ``lo`` rises and MS cuts MP off.

M3 sinks a fixed offset of about 0.2 of I/4 from ``hi``, set by a reference
of rppd from VDD, so ``hi`` also stays low until I passes about 40% of its
value. The threshold then follows the loop's own devices, and no separate
supply detector is needed. In a 100 us supply ramp with EN high, run outside
the project at commit 0dda162, the inverter after ``hi`` switches at a supply
of 0.81 V (tt, 27 C), 0.90 V to 0.92 V at 125 C and 0.92 V to 0.93 V at
-40 C, against the 0.82 V to 0.90 V at which the loop comes within 1%. At tt
and 27 C it switches just below the loop's 1% point, and the 4.5 us delay
carries VALID past it. Over four mismatch seeds at tt and -40 C it lay
between 0.911 V and 0.958 V (sigma about 21 mV), below 1.08 V.

Three details of the delay stay as before:

* ``ival`` is held low by MVS while ``start`` is high. The comparator
  therefore cannot trip during a partial start, and the delay starts only
  once the start-up has let go and I exceeds the comparator threshold.
* A PMOS (M9, gated by ``hi``) pulls the delay node back to VDD as soon as
  ``hi`` falls, so any loss of the condition restarts the whole delay.
* The delay capacitor is returned to VDD instead of VSS. The delay node then
  starts at the supply, so VALID does not follow VDD from about 0.25 V when
  the supply ramps with EN already high.

The replica comparator trips later in a wake than the comparator it
replaced. By the device ratios (an estimate, not a run), ``hi`` needs I
near 60% of its value at tt rather than
40%. In ``signoff sim signoff/drytrip.toml wake`` VALID comes at 14.1 us (tt)
and 17.6 us (slow), against 9.3 us and 10.5 us for the old comparator, and at
ss, 1.08 V and 125 C (``signoff sim bench/ranges/ranges.toml wake --corner
slow --at temp=125 --at vdd=1.08``) at 18.5 us, against the 20 us limit.

In power-down, MQC holds ``vr`` at VDD so that every PMOS copy is off, MH
clamps ``hi`` low, and MF opens the foot of MB, whose drain RS holds at VDD.
In the VALID Schmitt trigger, MR clamps the first stage's output low, so a
reading that starts 100 ns after the last one finds the trigger reset.

The delay is the rppd and cap_cmim product of about 4.5 us, against 7.3 us
before, and VALID rises when the delay node falls to the Schmitt trigger's low
threshold. In the wakes run while the start-up was sized (tt, ss, ff, sf and
fs, at -40 C and 125 C, with the resistor and capacitor corners), the loop
settled to 1% of I within 3.5 us of the start-up letting go, and VALID came
at least 2.2 us after that. The rows below, not this estimate, hold the
margin.

Results
-------

The project rows ``valid_time_range``, ``quiet_until_valid_range``,
``settling_range`` and ``settling_supply`` hold the VALID time and the
settling at both ends of the temperature and supply ranges at every corner.
The range crossings, including the sf and fs corners with a temperature sweep
of the wake, are recorded in the range crossing notes.

Known limit
-----------

A fast supply dip with EN high is not caught. With a 50 ns edge the mirror's
gate line cannot follow the supply, so I falls 20% for a dip to 0.9 V and 75%
for one to 0.7 V, and the copies that the comparator compares fall with it.
VALID then stays high for 1.0 us to 2.3 us while I is more than 1% off, and
at tt it does not fall at all. The bench ``dip`` measures this, and the
datasheet asks for a reading taken across a supply dip to be discarded.
A slow ramp is not covered either: in a 1 ms ramp with EN high at the slow
corner VALID pulsed high at 0.74 V for 6.7 us with I 66% low (review
finding E2), so the datasheet keeps EN low while the supply ramps.

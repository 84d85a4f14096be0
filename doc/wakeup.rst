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
  charges the node ``start`` with about 50 nA.
* MNC sinks a copy of I/4 from ``start``. The copy comes from a mirror unit of
  its own (MSP into the diode MSD), so nothing else that biases the op-amp is
  counted as PTAT current. The start-up therefore lets go once I exceeds about
  200 nA, which lies between 30% and 60% of the settled current over the
  process, supply and temperature range.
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
microseconds. The floor is 40 nA at ss, 1.08 V and 125 C and about 0.3 uA at
ff, 1.32 V and -40 C. A floor four times stronger made the loop ring into a
limit cycle at -40 C, so its length keeps a margin against that. The floor
raises the op-amp's tail and its output sink together, so the op-amp keeps
its zero systematic offset.

In power-down every device of the start-up is off: ``start`` is clamped to
VSS by MSC, MFL is gated by enb, and MSP has no gate drive because vbp is
clamped to VDD.

VALID
-----

VALID is the output of a current comparator followed by an RC delay, as
before, with three changes:

* ``ival`` is held low by MVS while ``start`` is high. The comparator
  therefore cannot trip during a partial start, and the delay starts only
  once the start-up has let go and I exceeds the comparator threshold.
* A PMOS (M9, gated by ``ival``) pulls the delay node back to VDD as soon as
  ``ival`` falls, so any loss of the condition restarts the whole delay.
* The delay capacitor is returned to VDD instead of VSS. The delay node then
  rises with the supply, so VALID stays low while VDD ramps with EN already
  high, instead of following VDD from about 0.25 V.

The delay is the rppd and cap_cmim product of about 4.5 us, against 7.3 us
before. From the moment that the start-up lets go, the loop settles to 1% of
I within 3.2 us at every process corner, supply and temperature end. The
delay tracks the loop's own time constant over the resistor and capacitor
corners, because the loop's crossover is set by R_T1 and the Miller
capacitor, which are of the same kinds.

Results
-------

From ``signoff sim signoff/drytrip.toml`` on the schematic at commit b1f38f7:

.. list-table::
   :header-rows: 1

   * - Run
     - VALID time
     - Settling error at the read
   * - wake, tt
     - 6.86 us
     -
   * - wake, fast
     - 6.88 us
     -
   * - wake, slow at 125 C
     - 9.33 us
     -
   * - sample, slow
     -
     - 0.16%

Known limit
-----------

The supply ramp with EN high is not fully solved. With a 100 us ramp the
loop can run supply-limited at 40% to 60% of I for tens of microseconds while
the comparator's reference, which falls with the supply, is already met.
VALID then rises before I has settled.

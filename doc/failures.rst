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

The trip and line sweeps stopped at their first point. An operating point
solved from scratch at -40 C or 140 C failed in gmin stepping, source stepping
and the transient fallback, with the trouble reported in one of the Q1 units,
while the same circuit converged at -30 C and a sweep continued from there
down to -40 C without trouble. The npn13G2 self-heating network also returned
NaN at zero current. Self-heating is switched off on every npn unit
(``selft=0``), since a unit dissipates below 1 uW and heats itself by about a
millikelvin. The cold sweep solves its first point by a 50 us transient with a
10 us supply ramp (``optran``), the hot sweep by ngspice's default ladder, and
1 pS from each node to ground (``rshunt``) keeps the sweeps moving. This was
not enough. In the sign-off run the rising sweep still fails at -40 C at the
typical and fast corners and at 124 C at the slow corner, and 22 of the 30
mismatch samples fail, so the trip rows stand in ``signoff/pending``.

Early VALID with a ringing start-up
-----------------------------------

In ``signoff sim signoff/drytrip.toml sample --corner tt`` with the first
start-up branch, the PTAT current overshot to about twice its
final value twice during the start-up at 74 C. The comparator tripped on the
first overshoot, so the delay ran out while I was still 9% low, and the
settling error at the OT read was 9.2% against the 1% of the ``settling``
row. The start-up pull-down on vbp was made weaker, and node A is lifted by its
own follower, so the loop no longer rings. In the sign-off run the error at
the read is at most 0.29% over the three corners.

Rising trip too high after the generator closed
-----------------------------------------------

In the trip bench run by ``signoff sim`` with the first generator, R_T2H of 63
units placed the rising trip at 114 C at the typical corner and near 123 C at
the slow corner, above the 120 C limit.
The ratio was set on an ideal PTAT source, whose I was about 2% below the
closed loop's. R_T2H was trimmed to 61 units, which lowers the trip by about
4.7 C.

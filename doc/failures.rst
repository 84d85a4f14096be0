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

The first Schmitt sizing drew 47 nA through each input at the fast corner
(1.32 V, 125 C) in power-down, because both inputs sit at VDD there and a
thin-oxide NMOS with its gate high leaks about 6 nA per square micrometre.
Two such inputs alone took a third of the power-down limit. The NMOS input
pair was shrunk, and the thresholds are now set by a weak PMOS pair. Each
input now leaks 9.5 nA.

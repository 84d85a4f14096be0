drytrip datasheet
=================

drytrip is an over-temperature detector for the power amplifier corner of a
2.4 GHz radio on IHP SG13G2. It asserts OT when the die rises past about
111 C and releases it near 91 C. It is untrimmed, draws about 5 uA while
awake and under 50 nA in power-down, and is meant to be woken for a short
reading once per millisecond by the duty-cycle sequencer ``drytrip_seq``.

You power the macro up with EN, wait for VALID, read OT at least 1 us later,
and power it down again. The macro keeps no state in power-down, so you hand
it the last reading on OT_PREV. It then starts each reading on the correct
side of its hysteresis.

Every figure below is marked with where it comes from:

* **extracted**: ngspice on the macro with the drawn core as extracted by
  Magic (capacitance only) and the other cells as schematics with estimated
  wire loads,
* **model**: the real-number SystemVerilog model ``drytrip_model``,
* **flow**: the sequencer after the stock OpenROAD flow.

Each figure names its run. Most come from the sign-off run of commit
cf08254, made by ``.ci/run`` in a clean clone (``signoff run
signoff/drytrip.toml`` and ``signoff run signoff/system.toml``). Figures at "every corner" cover tt (1.2 V, 27 C), slow
(ss, 1.08 V, -40 C, worst-case resistors, capacitors and bipolars) and fast
(ff, 1.32 V, 125 C, best-case passives and bipolars).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.08 V to 1.32 V
   * - VSS
     - ground
     - Also the substrate tie
   * - EN
     - input
     - High wakes the macro, low powers it down
   * - OT_PREV
     - input
     - The last reading. It sets the hysteresis state from the EN edge
       until about 0.2 us after VALID.
   * - OT
     - output
     - High above the rising trip until the falling trip. Low in power-down
       and until VALID.
   * - VALID
     - output
     - High once the PTAT current has settled. Low in power-down.

Drive EN and OT_PREV from standard cells. OT and VALID are sized to drive one
standard-cell input and about 20 fF of wire.

A reading
---------

A reading runs as follows:

#. Drive OT_PREV with the last reading, then raise EN.
#. The start-up brings the PTAT loop up. OT and VALID stay below half the
   supply.
#. VALID rises 12.6 us to 18.5 us after EN (``make ranges`` at commit
   cf08254). OT settles within a few hundred nanoseconds and then follows
   the temperature. The hysteresis state follows OT_PREV until about 0.2 us
   after VALID.
#. Read OT at least 1 us after VALID rises. By then the PTAT current is
   within 1% of its settled value.
#. Drop EN. OT and VALID fall at once, and the macro draws its power-down
   current.

Note that a reading from a wake flips within a few tenths of a degree of
the swept trips of the electrical table (the sampled trips there). Until
VALID, sns is held at the switching point of the OT Schmitt trigger, so the
start-up overshoot sets no state. Within a few tenths of a degree of a trip,
OT can take longer to settle, and a wake closer still can settle after the
read. The design note on readings from a wake describes the hold.

The sequencer does exactly this. With a blanking count of ``blank`` clocks at
a clock of f_clk it holds EN high for the blanking count, the VALID time, two
clocks of synchroniser and a settle wait of ceil(1 us × f_clk) + 1 clocks.
At 10 MHz that is 15.6 us for the typical VALID time of 14.4 us and a
blanking count of 4 (the sequencer's testbench at 10 MHz on the model's
defaults, ``make seq`` on commit cf08254). It then holds EN
low for at least 0.2 us before it serves another request.

Timing requirements
-------------------

.. list-table::
   :header-rows: 1

   * - Requirement
     - Value
     - Reason
   * - OT_PREV held
     - from the EN rising edge until the read, 1 us after VALID
     - OT_PREV sets the hysteresis switch until a copy of VALID delayed by
       about 0.2 us. At tt and 100 C, OT_PREV raised 4 us down to 0.5 us
       before VALID was kept and read high in every case (``make hold`` on
       commit 35f6afe). Hold OT_PREV from the EN edge until EN falls, as the
       sequencer does.
   * - OT read after VALID
     - at least 1 us
     - The PTAT current settles to 1% by then at every corner.
   * - EN low between readings
     - at least 100 ns
     - The VALID delay and the VALID Schmitt trigger are reset while EN is
       low. A second EN edge 100 ns after a reading gives no early VALID
       and reads correctly at 125 C at every corner and at tt with 1.08 V
       (rows ``rewake_quiet`` and ``rewake_reading``, sign-off run of
       cf08254).
   * - EN low while VDD ramps
     - until VDD is within 1.08 V to 1.32 V
     - Through a 100 us supply ramp with EN high, VALID rises with the PTAT
       current within 1% of its settled value (row ``ramp_settling``), but
       in a 1 ms ramp at the slow corner VALID pulsed high at 0.74 V for
       6.7 us with the current 66% low (review finding E2).
   * - VDD steady while EN is high
     - no step or dip from EN until the read
     - A dip or step of the supply after VALID is not caught. A dip to
       0.9 V for 1 us with fast edges can leave VALID high for up to 2.3 us
       while the current is more than 1% off (``make dip`` on commit
       5baa01e, at each corner), and a step near a trip can latch a wrong OT
       (review finding E4). Discard a reading taken across a supply dip or
       step.
   * - Timeout
     - 20 us after EN
     - VALID comes within this time at every corner. Treat a later VALID
       as a fault.

The sequencer meets every one of these. It changes ``ot_latched`` (OT_PREV)
only on the clock edge at which EN falls, after the read.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the three corners, or over the 30
fixed-seed mismatch samples at tt where the row says so. Typical is the tt
corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Rising trip read from a wake, OT_PREV low, every corner
     - 110.7
     - 110.8
     - 113.0
     - C
     - extracted, sign-off run of cf08254
   * - Falling trip read from a wake, OT_PREV high, every corner
     - 90.4
     - 90.4
     - 92.3
     - C
     - extracted, sign-off run of cf08254
   * - Rising trip swept up from -40 C, every corner
     - 110.9
     - 110.9
     - 113.1
     - C
     - extracted, sign-off run of cf08254
   * - Falling trip swept down from 140 C, every corner
     - 90.4
     - 90.4
     - 92.4
     - C
     - extracted, sign-off run of cf08254
   * - Rising trip swept, 30 mismatch samples at tt
     - 107.1
     - 111.4 (mean)
     - 117.9
     - C
     - extracted, sign-off run of cf08254
   * - Rising-trip sigma, 30 samples at tt
     - 
     - 2.75
     - 
     - C
     - extracted, sign-off run of cf08254
   * - Hysteresis (swept rising less falling trip)
     - 20.25
     - 20.5
     - 20.75
     - C
     - extracted, sign-off run of cf08254
   * - Rising-trip shift over 1.08 V to 1.32 V, tt
     - 
     - 0.25
     - 
     - C
     - extracted, sign-off run of cf08254
   * - VALID time from EN, every corner
     - 12.9
     - 14.4
     - 17.9
     - us
     - extracted, sign-off run of cf08254
   * - VALID time from EN, -40 C and 125 C at 1.08 V and 1.32 V
     - 12.6
     - 
     - 18.5
     - us
     - extracted, make ranges of cf08254
   * - Error of the PTAT current from VALID to the read 1 us later
     - 0.55
     - 0.56
     - 0.75
     - %
     - extracted, sign-off run of cf08254
   * - Supply current, awake, tt
     - 
     - 5.05
     - 
     - uA
     - extracted, sign-off run of cf08254
   * - Supply current, power-down, fast, 1.32 V, 125 C
     - 
     - 
     - 49.0
     - nA
     - extracted, sign-off run of cf08254
   * - Phase margin of the PTAT loop
     - 57.6
     - 66.4
     - 75.4
     - deg
     - extracted, sign-off run of cf08254
   * - V(R_T1) after start-up, share of VT ln 8
     - 101.2
     - 102.4
     - 104.7
     - %
     - extracted, sign-off run of cf08254
   * - Core area (bounding box)
     - 
     - 40,129
     - 
     - um2
     - layout of cf08254

OT and VALID stay below 48.8% of VDD from the EN edge until VALID at every
corner (extracted, sign-off run of cf08254), and below half the supply at
both ends of the temperature and supply ranges (make ranges of cf08254). A reading from a wake
flips at the trips read from a wake, which lie within 0.15 C of the swept ones
(see A reading).

Real-number model
-----------------

``model/drytrip_model.sv`` has the macro's pins, with VDD and VSS as real
inputs, a real input ``temp_c`` for the die temperature in C and a real output
``idd`` for the supply current in A. It solves the sense equations at
``temp_c`` instead of storing a trip. Its parameters are fitted at each corner
by the model bench from block runs of the transistors at that corner: the core
awake in both hysteresis states over temperature and supply, a four-unit Qs
at a quarter of the fitted current, and a wake of the whole macro. The
defaults are the fit at tt, and the model bench holds the model as shipped
within a tenth of that fit in VALID time and in both currents, and within
2 C in its rising trip.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Unit
     - Source
   * - Rising trip, model
     - 110.81
     - 113.05
     - 110.24
     - C
     - model, sign-off run of cf08254
   * - Rising trip, transistors, swept in the same bench
     - 110.88
     - 113.13
     - 110.88
     - C
     - extracted, sign-off run of cf08254
   * - Rising trip, transistors, read from wakes in the same bench
     - 110.83
     - 112.98
     - 110.73
     - C
     - extracted, sign-off run of cf08254
   * - Model against the larger of the two (limit 2 C)
     - 0.07
     - 0.08
     - 0.64
     - C
     - model, sign-off run of cf08254
   * - Falling trip, model
     - 89.97
     - 91.99
     - 89.45
     - C
     - model, sign-off run of cf08254
   * - VALID time, fitted
     - 14.36
     - 17.86
     - 12.87
     - us
     - model, sign-off run of cf08254
   * - Average supply current at one reading per millisecond
     - 0.135
     - 0.096
     - 0.252
     - uA
     - model, sign-off run of cf08254

The average current is taken with the sequencer at 10 MHz and its longest
blanking count of 255, which holds EN high for 26.6 us a reading. The
specification's stretch limit is 0.5 uA. A shorter blanking count lowers it,
since EN is then high for the VALID time and the settle wait only.

Sequencer
---------

``rtl/drytrip_seq.sv`` runs a reading as described above. Its parameter
``CLOCK_KHZ`` (10000 by default) sets the settle wait of ceil(1 us × f_clk)
+ 1 clocks, the timeout of 25 us from the EN edge and the EN-low time of
ceil(0.2 us × f_clk) clocks. It synchronises VALID, OT and ``sample`` with two
flops each, so hold ``sample`` high for at least two clocks. Requests made
while a reading is under way are served as one more reading. ``busy`` comes
from a flop, so it does not glitch as the state changes.

Connect ``en`` to EN, ``ot_latched`` to OT_PREV, and OT and VALID to ``ot``
and ``valid``. Set ``CLOCK_KHZ`` to your clock, program the blanking count at
the ``blank`` pins, and raise ``sample`` to request a reading.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - Up to 10 MHz
   * - rst_n
     - input
     - Asserted asynchronously, released on a clock edge
   * - sample
     - input
     - A rising edge requests one reading. Requests made while busy are
       served as one more reading.
   * - blank[7:0]
     - input
     - Clocks to wait after EN rises before VALID is looked at
   * - valid, ot
     - input
     - From the macro, each through its own two-flop synchroniser
   * - en
     - output
     - To the macro's EN
   * - ot_latched
     - output
     - The last reading, to the macro's OT_PREV. It changes only on the
       clock edge at which en falls.
   * - busy
     - output
     - A request is pending or a reading is under way
   * - timeout
     - output
     - The last reading saw no VALID within 25 us of the EN edge.
       ot_latched kept its value.

The timeout counts from the EN edge whatever the blanking count. A reading
whose VALID has not risen by then ends at once with ``timeout`` set and
``ot_latched`` unchanged, and so does one whose VALID rose in time but
dropped after the timeout. A blanking count longer than the timeout is
served only when VALID rose in time and stayed high. Do not change ``blank``
while ``busy`` is high, because the blanking count is compared with the
clocks since the EN edge throughout the blanking.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Failed checks of its testbench on the model, 1 MHz and 10 MHz
     - 0
     - Icarus, sign-off run of cf08254
   * - Unknown outputs after reset
     - 0
     - Icarus, sign-off run of cf08254
   * - Routing, antenna and DRC violations
     - 0
     - flow, sign-off run of cf08254
   * - Setup slack, slow corner, 10 MHz, 5% derate
     - 78.3 ns
     - flow, sign-off run of cf08254
   * - Hold slack, fast corner, 5% derate
     - 0.12 ns
     - flow, sign-off run of cf08254
   * - Area
     - 3,251 um2 at 35% utilisation
     - flow, sign-off run of cf08254

The flow's KLayout DRC leaves out the kit's density rules, which apply to the
whole chip after its fill.

System run
----------

The sequencer was synthesised for a 1 MHz clock to sg13g2_stdcell (121
cells) and simulated as transistors with the macro (extracted core) in
ngspice, the clock through a standard-cell buffer. Its en and ot_latched
drive the macro's EN and OT_PREV, and the macro's OT and VALID drive its
synchronisers. The figures are from the sign-off run of commit cf08254
(``signoff run signoff/system.toml``, extracted, with the sequencer as
transistors). The time is from the last rise of VALID to the fall of EN that
ends the reading, the lesser of the two where a case has two readings.

.. list-table::
   :header-rows: 1

   * - Reading
     - Expected
     - tt
     - slow
     - fast
   * - Two at 122 C from a reset, the second with ot_latched high
     - high, high
     - high, high; 3.49 us
     - high, high; 3.62 us
     - high, high; 3.48 us
   * - Two at 98 C from a reset
     - low, low
     - low, low; 3.13 us
     - low, low; 3.10 us
     - low, low; 3.54 us
   * - One at 106 C from ot_latched high, set by an initial condition
     - high
     - high; 3.90 us
     - high; 3.96 us
     - high; 3.25 us

No sequencer output stood between 20% and 80% of the supply at a falling
clock edge, and no flop changed state away from a rising clock edge. The
bench cuts the clock's edges into breakpoints and runs ngspice at a
truncation-error tolerance of 1, because with the plain pulse clock
ngspice stopped at clock edges, and at its default tolerance flops flipped
between clock edges in some cases (the project's Design failures, section
"System run stopped at clock edges, and flops flipped between them").

Curves
------

The plots were drawn by ``make plots`` before the hold of sns and the
replica legs of ``valid_cmp`` went in, on a commit of an earlier session that
did not land, so they show the macro as it was then: its trips and loop are
unchanged to within the figures above, but its wake shows VALID at 9.3 us
against 14.4 us now. They are to be drawn again from the current macro.

.. image:: plots/ot_temperature.png

OT against temperature at the three corners, swept up from -40 C and down
from 140 C.

.. image:: plots/wake.png

A wake from power-down at tt. VALID rises once V(R_T1) has settled.

.. image:: plots/loop.png

Return ratio of the PTAT loop, broken between the op-amp output and the
mirror gate line of the extracted core.

.. image:: plots/trip_histogram.png

Rising trips of the 30 mismatch samples at tt. The dashed lines are the
specification's window of 96 C to 124 C.

.. image:: core_layout.png

The drawn core.

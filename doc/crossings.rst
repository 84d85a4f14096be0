Range crossings
===============

The corners of the sign-off configuration put process, supply and temperature
together at their typical, slow and fast ends. This record covers the
crossings that those corners skip: slow silicon with a cold die and either
passive corner, fast silicon hot at the low supply, fast silicon hot at the
high supply with slow passives, and the skewed processes at both temperature
ends. Two cold corners at 1.32 V with slow passives were added after the
review of the wake-up, because the start-up lets go last there.

The shortest bench of each block was run once at each crossing, on the
schematic, by ``make crossings`` (``bench/crossings/run.tcl`` with the
configuration ``bench/crossings/crossings.toml``) at commit e98b43c. Every
run exited cleanly and every row that the benches print was met. A failure
would stand here too, with its figure. The crossings have not been run again
since the power-down change (foot switches in the op-amp's bias legs and a new
Schmitt input stage, commit 7b7e43e), the hold of sns and the replica legs of
``valid_cmp``, so the results below are of the macro before them. The range
rows at the three corners, at the end of this record, were run after them.

Results
-------

The columns are the wake bench's VALID time, highest OT or VALID level before
VALID and settling error of I at the OT read, the sample bench's wrong
readings and settling error over its five wakes, the start-up bench's V(R_T1)
against VT ln 8, and the loop bench's phase margin. Where no passive corner is
named, the resistor, capacitor and HBT models are typical.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner name
     - VALID
     - Before VALID
     - Settling
     - Wrong readings
     - Sample settling
     - Start-up
     - Phase margin
   * - ss, 1.08 V, -40 C, bcs
     - ``ss_cold_bcs``
     - 5.68 us
     - 47.5%
     - 0.014%
     - 0
     - 0.23%
     - 101.2%
     - 65.2 deg
   * - ss, 1.08 V, -40 C, wcs
     - ``ss_cold_wcs``
     - 7.45 us
     - 46.7%
     - 0.020%
     - 0
     - 0.16%
     - 101.2%
     - 77.9 deg
   * - ff, 1.08 V, 125 C, bcs
     - ``ff_hot_low``
     - 8.92 us
     - 47.5%
     - 0.011%
     - 0
     - 0.19%
     - 104.6%
     - 59.1 deg
   * - ff, 1.32 V, 125 C, wcs
     - ``ff_hot_wcs``
     - 9.87 us
     - 49.3%
     - 0.006%
     - 0
     - 0.13%
     - 104.9%
     - 69.2 deg
   * - sf, 1.2 V, -40 C
     - ``sf_cold``
     - 6.00 us
     - 44.3%
     - 0.025%
     - 0
     - 0.19%
     - 101.3%
     - 74.4 deg
   * - sf, 1.2 V, 125 C
     - ``sf_hot``
     - 7.67 us
     - 49.2%
     - 0.008%
     - 0
     - 0.19%
     - 104.8%
     - 64.3 deg
   * - fs, 1.2 V, -40 C
     - ``fs_cold``
     - 6.60 us
     - 45.9%
     - 0.022%
     - 0
     - 0.18%
     - 101.2%
     - 74.0 deg
   * - fs, 1.2 V, 125 C
     - ``fs_hot``
     - 8.96 us
     - 49.0%
     - 0.007%
     - 0
     - 0.18%
     - 104.7%
     - 64.0 deg
   * - ff, 1.32 V, -40 C, wcs
     - ``ff_cold_high_wcs``
     - 7.69 us
     - 48.1%
     - 0.028%
     - 0
     - 0.13%
     - 101.3%
     - 83.2 deg
   * - sf, 1.32 V, -40 C, wcs
     - ``sf_cold_high_wcs``
     - 6.80 us
     - 48.7%
     - 0.028%
     - 0
     - 0.15%
     - 101.3%
     - 83.9 deg

Temperature sweep at the skewed corners
---------------------------------------

The partial start of the first generator showed between the temperature ends
at a skewed process corner, so the wake was also run at five temperatures at
sf and fs, 1.2 V (``--at temp=-40,0,40,80,125``):

.. list-table::
   :header-rows: 1

   * - Temperature
     - sf VALID
     - sf settling
     - fs VALID
     - fs settling
   * - -40 C
     - 6.00 us
     - 0.025%
     - 6.60 us
     - 0.022%
   * - 0 C
     - 6.34 us
     - 0.021%
     - 6.96 us
     - 0.018%
   * - 40 C
     - 6.68 us
     - 0.016%
     - 7.32 us
     - 0.015%
   * - 80 C
     - 7.05 us
     - 0.014%
     - 7.74 us
     - 0.013%
   * - 125 C
     - 7.67 us
     - 0.008%
     - 8.96 us
     - 0.007%

Each wake run above was also repeated at 1.08 V and 1.32 V at -40 C and
125 C, because the configuration's range rows ask for those points. All of
those runs met their rows too. The longest VALID time of the whole record is
11.66 us, at ff, 1.08 V, 125 C with wcs passives (a range point of the ``ff_cold_high_wcs`` run).

Range rows
----------

The wake and sample benches at both ends of the temperature range (-40 C and
125 C) and of the supply range (1.08 V and 1.32 V) at every corner ran in the
sign-off until they no longer fitted its time. They now run by ``make
ranges`` (configuration ``bench/ranges/ranges.toml``), on the extracted core.
In ``make ranges`` at commit cf08254 every row was met:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - ``valid_time_range``, EN edge to VALID
     - at most 20 us
     - 18.48 us (least 12.60 us)
     - slow, 125 C, 1.08 V
   * - ``quiet_until_valid_range``, highest OT or VALID before VALID
     - at most 50% of VDD
     - 49.996%
     - tt, 125 C, 1.08 V
   * - ``settling_range``, error of I from VALID to the OT read
     - at most 1%
     - 0.68%
     - fast, -40 C, 1.08 V
   * - ``settling_supply``, the same over the sample bench's five wakes
     - at most 1%
     - 0.75%
     - slow, 1.08 V

The highest level before VALID is VALID's own last sample below half the
supply on its rising edge, so it lies just under 50% on every clean wake.

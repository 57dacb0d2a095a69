Corner crossings
================

The locked corners pair slow transistors with a cold die, a low supply and high passives, and fast transistors with a hot die, a high supply and low passives. The specification's ranges also allow the crossings of these, so the shortest bench of each block is run once at four crossing corners before the corners count as closed. This is done outside CI by ``make crossings``, on the schematic, with every block as transistors.

The configuration is crossings/bandgap_crossings.toml. It includes the locked limits, so the rows that ``signoff sim`` prints are the specification's own, and it adds the crossing corners beside tt, ss and ff. It runs the decks and measurements of benches/ as they are. The core and the input pair have their own benches and locked limits, so each has a small configuration beside it (crossings/bandgap_core_crossings.toml and crossings/bandgap_pair_crossings.toml). All three include the four corners from crossings/corners.toml.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD (V)
     - Temperature (C)
     - Resistors and MIM
     - Case
   * - ss_cold_low
     - ss
     - 1.6
     - -20
     - high
     - Slow and cold. It equals the locked ss corner and is kept so that this table stands alone.
   * - ff_hot_low
     - ff
     - 1.6
     - 100
     - low
     - Fast and hot at low supply.
   * - ss_passives_low
     - ss
     - 1.6
     - -20
     - low
     - Slow transistors against low passives, at the headroom end. Low resistors raise every bias current through the slow devices, and low MIM lowers the Miller capacitance.
   * - ff_passives_high
     - ff
     - 2.0
     - 100
     - high
     - Fast transistors against high passives, at the leakage end. High resistors lower the bias currents beside the largest leakage.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Setting
   * - bias and start-up
     - startup
     - supply ramp of 1 us
   * - op-amp
     - loop, psrr
     - TM code 00 for the loop
   * - core
     - tc
     - 1.8 V, -20 to 100 C, as the tc row
   * - filter and PD driver
     - wakeup
     -
   * - test multiplexer
     - testmode
     -
   * - power-down
     - supply
     -
   * - trim string, tree and the tester's procedure
     - trim
     - 1.8 V, readings at 27 and 90 C from codes -12, 0 and +12, trimmed sweep from -20 to 100 C
   * - core alone
     - core
     - VBG driven, the code-0 tap at the null of VY and VBE1 from -20 to 100 C
   * - input pair alone
     - pair
     - design tail current, no mismatch

The psrr bench is run beside the loop bench because supply rejection depends on the output stage's headroom, which the crossings squeeze most. Each line of ``make crossings`` is ``signoff sim crossings/bandgap_crossings.toml BENCH --corner ss_cold_low,ff_hot_low,ss_passives_low,ff_passives_high --samples 0``, with ``--at ramp_us=1`` for startup and ``--at tm=0`` for loop. The core and pair lines use their own configurations in the same way.

Because ``--corner`` takes the place of each row's own corners, ``signoff sim`` also prints vref_typical and tc_typical_stretch at these corners. Both rows are set at tt alone and are not judged here.

Results
-------

Every figure below is from the schematic, printed by ``make crossings`` on the landing that added the trim's tapped string and procedure (version 1.2, step 1). The supply line was run again after the trim's select buffers were lengthened for their power-down leakage (doc/failures.rst, trim), and the other lines were not, because the buffers are static and idle in every other bench. Figures in parentheses belong to rows that the specification sets at other conditions (supply current at tt, power-down current at ff, 2.0 V, 100 C) and are given for comparison only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_low
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - vref_corners (mV)
     - 1185 to 1285
     - 1233.4
     - 1232.2
     - 1232.3
     - 1233.1
   * - startup, 1 us ramp (us)
     - at most 50
     - 7.38
     - 5.15
     - 6.02
     - 7.48
   * - phase_margin, code 00 (deg)
     - at least 45
     - 71.5
     - 65.4
     - 66.9
     - 68.7
   * - phase_margin_trim, code 00, trim -32 and +31 (deg)
     - at least 45
     - 71.0
     - 64.7
     - 66.3
     - 68.1
   * - psrr at 1 kHz (dB)
     - at least 50 (stretch 65)
     - 69.5
     - 60.9
     - 69.6
     - 72.7
   * - tc at 1.8 V (ppm/C)
     - at most 40
     - 6.2
     - 6.1
     - 5.2
     - 5.4
   * - tc_trimmed at 1.8 V, worst of starts -12, 0, +12 (ppm/C)
     - at most 20
     - 5.2
     - 5.2
     - 5.6
     - 5.4
   * - wakeup (us)
     - at most 20
     - 7.69
     - 5.45
     - 2.67
     - 7.27
   * - atest_error (mV)
     - at most 1
     - 0.71
     - 0.44
     - 0.53
     - 0.58
   * - atest_vref_shift (mV)
     - at most 0.5
     - 0.095
     - 0.052
     - 0.069
     - 0.074
   * - powerdown_current (nA)
     - at most 1000
     - (3.08)
     - (25.38)
     - (2.91)
     - 26.0
   * - supply_current (uA)
     - at most 50
     - (31.4)
     - (49.9)
     - (43.5)
     - (37.0)
   * - core_tc (ppm/C)
     - at most 40
     - 6.8
     - 5.3
     - 5.8
     - 5.5

The pair bench carries no mismatch at the crossings, so it prints a zero offset there and judges no row. It shows that the pair balances at every crossing with its tail in saturation.

No block stopped working and no binding row was missed at any crossing, so nothing was mended and no crossing case needs a row of its own. The trim bench chose codes 1, -1, 0 and 0 at the four crossings from start 0 (and within one step of those from the other starts), and trimmed TC stays within 5.2 to 5.6 ppm/C. The PSRR stretch row is missed at ff_hot_low, 60.9 dB against 65.

The lowest PSRR at 1 kHz is at ff_hot_low, as before, and it fell from 62.8 to 60.9 dB with the trim. Rs grew by one unit, so the output device sits 29 mV higher and its VSD at 1.6 V is 29 mV smaller, and its gm2 ro2 there fell from 37.9 to 34.0 dB. Before the trim the curvature step had taken the same crossing from 70.1 to 62.8 dB, about 4 dB of it through the Q3 current and the rest through the curvature strings' offset gain. The phase margin is lowest at ff_hot_low too, 64.7 degrees at trim code +31.

The design figures that the psrr, loop and testmode benches print beside their rows, at trim code 0:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - lowest PSRR, 10 Hz to 10 MHz (dB)
     - 36.1
     - 29.9
     - 33.8
     - 38.0
   * - frequency of the lowest PSRR (kHz)
     - 200
     - 308
     - 368
     - 219
   * - loop crossover (kHz)
     - 253
     - 342
     - 404
     - 235
   * - op-amp unity-gain frequency (MHz)
     - 9.2
     - 9.7
     - 11.8
     - 8.1
   * - op-amp DC gain (dB)
     - 82.2
     - 76.4
     - 82.2
     - 77.8
   * - first-stage gain A1 (dB)
     - 61.0
     - 57.9
     - 61.8
     - 57.0
   * - second stage gm2 ro2 (dB)
     - 46.1
     - 34.0
     - 44.8
     - 52.4
   * - lowest VBG on entering code 01 from ATEST at 0 V (mV)
     - 1120.7
     - 1188.5
     - 1110.5
     - 1192.5
   * - VBG back within 0.1% after that step (us)
     - 40.4
     - 31.0
     - 30.4
     - 41.2

Not run
-------

- The startup bench ran with the 1 us ramp alone, not the 100 us ramp of its row.
- The loop bench ran with TM code 00 alone, at trim codes 0, -32 and +31.
- No mismatch samples were run at the crossings.

Corner crossings
================

The locked corners pair slow transistors with a cold die, a low supply and high passives, and fast transistors with a hot die, a high supply and low passives. The specification's ranges also allow the crossings of these, so the shortest bench of each block is run once at four crossing corners before the corners count as closed. This is done outside CI by ``make crossings``, with every block as transistors and the drawn blocks (core, op-amp with its pair, bias, curvature cell, filter and PD driver) extracted, as the macro's rows run them.

The configuration is crossings/bandgap_crossings.toml. It includes the locked limits, so the rows that ``signoff sim`` prints are the specification's own, and it adds the crossing corners beside tt, ss and ff. It runs the decks and measurements of benches/ as they are. Each drawn block has its own bench and locked limits, so each has a small configuration beside it (crossings/bandgap_CELL_crossings.toml), which runs its extracted layout. All three include the four corners from crossings/corners.toml.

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
   * - ss_cold_high
     - ss
     - 2.0
     - -20
     - high
     - Slow and cold at high supply, run by the curvature cell's loop bench alone, where its margin is least.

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
   * - curvature cell's own loop
     - curvature_loop
     - TM code 00, code 0, at ss_cold_high too
   * - core alone
     - core
     - VBG driven, the code-0 tap at the null of VY and VBE1 from -20 to 100 C
   * - input pair alone
     - pair
     - design tail current, no mismatch
   * - op-amp alone
     - opamp
     - open loop at the loop's operating point, inputs driven as the core drives them
   * - bias alone
     - bias
     - supply ramp of 1 us, VBG following
   * - curvature cell alone
     - curvature
     - VB along the core's line, VE3 on a pnp, -20 to 100 C
   * - filter alone
     - filter
     - step at TAP into 2 pF
   * - PD driver alone
     - pd_driver
     - PD high, then low
   * - output stage
     - headroom
     - on the schematic, for gm2 ro2, because it reads the output device by name

The psrr bench is run beside the loop bench because supply rejection depends on the output stage's headroom, which the crossings squeeze most. Each line of ``make crossings`` is ``signoff sim crossings/bandgap_crossings.toml BENCH --corner ss_cold_low,ff_hot_low,ss_passives_low,ff_passives_high --samples 0``, with ``--at ramp_us=1`` for startup, ``--at tm=0`` for loop and ``--schematic`` for headroom, and ss_cold_high added for curvature_loop. The lines of the drawn blocks use their own configurations in the same way.

Because ``--corner`` takes the place of each row's own corners, ``signoff sim`` also prints vref_typical and tc_typical_stretch at these corners. Both rows are set at tt alone and are not judged here.

Results
-------

Every figure below was printed by ``make crossings`` on the commit that compensated the curvature cell's own loop (version 1.3, step 1), with the op-amp, bias, curvature cell, filter, PD driver, core and pair extracted and the trim cell and test mux as schematic. Figures in parentheses belong to rows that the specification sets at other conditions (supply current at tt, power-down current at ff, 2.0 V, 100 C) and are given for comparison only.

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
     - 1233.2

   * - startup, 1 us ramp (us)
     - at most 50
     - 5.08
     - 2.79
     - 5.81
     - 8.41

   * - phase_margin, code 00 (deg)
     - at least 45
     - 70.7
     - 63.9
     - 65.9
     - 67.5

   * - phase_margin_trim, code 00, trim -32 and +31 (deg)
     - at least 45
     - 70.3
     - 63.2
     - 65.4
     - 66.9

   * - curvature_phase_margin, code 00 (deg)
     - at least 45
     - 60.2
     - 60.5
     - 60.5
     - 62.3

   * - psrr at 1 kHz (dB)
     - at least 50 (stretch 65)
     - 68.9
     - 60.8
     - 69.1
     - 71.7

   * - tc at 1.8 V (ppm/C)
     - at most 40
     - 6.3
     - 6.0
     - 5.3
     - 5.4

   * - tc_trimmed at 1.8 V, worst of starts -12, 0, +12 (ppm/C)
     - at most 20
     - 5.7
     - 5.2
     - 5.5
     - 6.3

   * - wakeup (us)
     - at most 20
     - 9.17
     - 5.07
     - 5.19
     - 8.12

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
     - (3.17)
     - (26.48)
     - (2.98)
     - 27.1

   * - supply_current (uA)
     - at most 50
     - (31.4)
     - (50.0)
     - (43.4)
     - (37.1)

   * - core_tc (ppm/C)
     - at most 40
     - 7.0
     - 5.2
     - 5.9
     - 5.7

   * - opamp_ugf (MHz)
     - at least 6.5
     - 7.58
     - 6.88
     - 7.35
     - 7.66

   * - bias_current (uA)
     - at least 1.2
     - 1.54
     - 2.77
     - 2.22
     - 2.00

   * - curvature_ratio (%)
     - at most 2
     - 0.031
     - 0.045
     - 0.044
     - 0.021

   * - filter_tau (us)
     - at most 2
     - 1.25
     - 0.82
     - 0.75
     - 1.37

   * - pd_driver_leak (nA)
     - at most 20
     - 0.009
     - 0.066
     - 0.009
     - 0.074

The pair bench carries no mismatch at the crossings, so it prints a zero offset there and judges no row. It shows that the pair balances at every crossing with its tail in saturation.

No block stopped working and no binding row was missed at any crossing, so nothing was mended and no crossing case needs a row of its own. The trim bench chose codes 2, -1, 1 and 0 at the four crossings from start 0, and trimmed TC stays within 5.2 to 6.3 ppm/C. The PSRR stretch row is missed at ff_hot_low, 60.8 dB against 65, as on the schematic before the blocks were drawn (60.9 dB).

The op-amp's own unity-gain frequency has the least margin at ff_hot_low, 6.88 MHz against 6.5, where the output device has the least VSD. The supply current at ff_hot_low, 50.0 uA, sits at the 50 uA that the specification sets at tt alone (31.4 to 43.4 uA elsewhere), and it was 49.9 uA before the blocks were drawn. The lowest PSRR at 1 kHz is at ff_hot_low, as before: the trim's seventh Rs unit puts the output device 29 mV higher, and its gm2 ro2 at 1.6 V there is 34.0 dB (headroom bench on the schematic). The phase margin is lowest at ff_hot_low too, 63.2 degrees at trim code +31. The curvature cell's own loop keeps 59.8 to 62.3 degrees at every crossing, least at ss_cold_high (59.8 degrees), and 57.2 to 62.0 degrees over 60 mismatch samples there.

The design figures that the psrr, loop, testmode and headroom benches print beside their rows, at trim code 0:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - lowest PSRR, 10 Hz to 10 MHz (dB)
     - 34.4
     - 28.9
     - 31.8
     - 35.5

   * - frequency of the lowest PSRR (kHz)
     - 240
     - 357
     - 487
     - 302

   * - loop crossover (kHz)
     - 243
     - 331
     - 386
     - 228

   * - op-amp unity-gain frequency in the loop (MHz)
     - 8.3
     - 8.7
     - 10.6
     - 7.2

   * - op-amp DC gain (dB)
     - 82.2
     - 76.4
     - 82.2
     - 77.8

   * - first-stage gain A1 (dB)
     - 61.0
     - 57.9
     - 61.7
     - 57.0

   * - second stage gm2 ro2 (dB), headroom bench on the schematic
     - 46.1
     - 34.0
     - 44.8
     - 52.4

   * - lowest VBG on entering code 01 from ATEST at 0 V (mV)
     - 1121.8
     - 1188.5
     - 1111.9
     - 1192.7

   * - VBG back within 0.1% after that step (us)
     - 40.4
     - 31.0
     - 30.4
     - 41.2

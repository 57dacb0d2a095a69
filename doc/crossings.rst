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
   * - core alone
     - core
     - VBG driven, the null of VY and VBE1 from -20 to 100 C
   * - input pair alone
     - pair
     - design tail current, no mismatch

The psrr bench is run beside the loop bench because supply rejection depends on the output stage's headroom, which the crossings squeeze most. Each line of ``make crossings`` is ``signoff sim crossings/bandgap_crossings.toml BENCH --corner ss_cold_low,ff_hot_low,ss_passives_low,ff_passives_high --samples 0``, with ``--at ramp_us=1`` for startup and ``--at tm=0`` for loop. The core and pair lines use their own configurations in the same way.

Because ``--corner`` takes the place of each row's own corners, ``signoff sim`` also prints vref_typical and tc_typical_stretch at these corners. Both rows are set at tt alone and are not judged here.

Results
-------

Every figure below is from the schematic, printed by ``make crossings`` on the commit that cascoded the op-amp's input pair. Figures in parentheses belong to rows that the specification sets at other conditions (supply current at tt, power-down current at ff, 2.0 V, 100 C) and are given for comparison only.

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
     - 1230.3
     - 1228.8
     - 1229.8
     - 1228.8
   * - startup, 1 us ramp (us)
     - at most 50
     - 3.72
     - 3.38
     - 3.77
     - 5.69
   * - phase_margin, code 00 (deg)
     - at least 45
     - 68.8
     - 61.8
     - 63.9
     - 66.1
   * - psrr at 1 kHz (dB)
     - at least 50 (stretch 65)
     - 75.6
     - 70.1
     - 76.1
     - 77.8
   * - tc at 1.8 V (ppm/C)
     - at most 40
     - 15.3
     - 16.1
     - 16.3
     - 16.0
   * - wakeup (us)
     - at most 20
     - 5.53
     - 3.53
     - 2.27
     - 5.61
   * - atest_error (mV)
     - at most 1
     - 0.73
     - 0.44
     - 0.54
     - 0.61
   * - atest_vref_shift (mV)
     - at most 0.5
     - 0.071
     - 0.042
     - 0.052
     - 0.059
   * - powerdown_current (nA)
     - at most 1000
     - (1.58)
     - (15.9)
     - (1.46)
     - 16.3
   * - supply_current (uA)
     - at most 50
     - (22.0)
     - (39.5)
     - (31.1)
     - (29.2)
   * - core_tc (ppm/C)
     - at most 40
     - 15.0
     - 16.3
     - 16.5
     - 15.3

The pair bench carries no mismatch at the crossings, so it prints a zero offset there and judges no row. It shows that the pair balances at every crossing with its tail in saturation: 4.46 uA with the tail node at 0.232 V in both slow crossings, and 4.56 uA at 0.339 V in both fast ones.

No block stopped working and no row was missed at any crossing, so nothing was mended and no crossing case needs a row of its own. The PSRR stretch row is met at every crossing too.

The lowest PSRR at 1 kHz is 70.1 dB at ff_hot_low, against 75.6 dB at the locked ss corner. It was 52.7 dB there before the pair was cascoded. At 1.6 V and 100 C the fast output device has only about 0.37 V of VSD at 22 uA, so its gm2 ro2 falls to 38.0 dB, and the op-amp's DC gain to 77.2 dB. The phase margin is lowest at ff_hot_low too, 61.8 degrees, above the 60.5 degrees that ``signoff run signoff/bandgap.toml`` gives at the locked ff corner (code 01).

The design figures that the psrr, loop and testmode benches print beside their rows:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - lowest PSRR, 10 Hz to 10 MHz (dB)
     - 37.6
     - 32.3
     - 35.0
     - 40.8
   * - frequency of the lowest PSRR (kHz)
     - 302
     - 461
     - 549
     - 287
   * - loop crossover (kHz)
     - 367
     - 484
     - 573
     - 336
   * - op-amp unity-gain frequency (MHz)
     - 11.6
     - 12.0
     - 14.4
     - 10.5
   * - op-amp DC gain (dB)
     - 81.9
     - 77.2
     - 82.1
     - 78.0
   * - first-stage gain A1 (dB)
     - 60.6
     - 57.7
     - 61.4
     - 56.7
   * - second stage gm2 ro2 (dB)
     - 47.6
     - 38.0
     - 46.6
     - 52.6
   * - lowest VBG on entering code 01 from ATEST at 0 V (mV)
     - 1119.3
     - 1165.0
     - 1111.6
     - 1168.0
   * - VBG back within 0.1% after that step (us)
     - 37.6
     - 29.1
     - 28.3
     - 38.7

Not run
-------

- The startup bench ran with the 1 us ramp alone, not the 100 us ramp of its row.
- The loop bench ran with TM code 00 alone.
- No mismatch samples were run at the crossings.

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

The psrr bench is run beside the loop bench because its row has the least margin at the locked corners. Each line of ``make crossings`` is ``signoff sim crossings/bandgap_crossings.toml BENCH --corner ss_cold_low,ff_hot_low,ss_passives_low,ff_passives_high --samples 0``, with ``--at ramp_us=1`` for startup and ``--at tm=0`` for loop. The core and pair lines use their own configurations in the same way.

Because ``--corner`` takes the place of each row's own corners, ``signoff sim`` also prints vref_typical and tc_typical_stretch at these corners. Both rows are set at tt alone and are not judged here.

Results
-------

Every figure below is from the schematic, printed by ``make crossings``. Figures in parentheses belong to rows that the specification sets at other conditions (supply current at tt, power-down current at ff, 2.0 V, 100 C) and are given for comparison only.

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
     - 1230.5
     - 1229.0
     - 1230.1
     - 1229.2
   * - startup, 1 us ramp (us)
     - at most 50
     - 5.82
     - 3.28
     - 3.24
     - 5.70
   * - phase_margin, code 00 (deg)
     - at least 45
     - 70.9
     - 63.3
     - 65.5
     - 67.9
   * - psrr at 1 kHz (dB)
     - at least 50
     - 53.7
     - 52.7
     - 55.7
     - 54.8
   * - tc at 1.8 V (ppm/C)
     - at most 40
     - 16.4
     - 15.1
     - 15.1
     - 16.3
   * - wakeup (us)
     - at most 20
     - 6.00
     - 2.80
     - 3.46
     - 5.98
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
     - (0.43)
     - (14.6)
     - (0.43)
     - 14.9
   * - supply_current (uA)
     - at most 50
     - (20.5)
     - (36.8)
     - (28.9)
     - (27.1)
   * - core_tc (ppm/C)
     - at most 40
     - 15.0
     - 16.3
     - 16.5
     - 15.3

The pair bench carries no mismatch at the crossings, so it prints a zero offset there and judges no row. It shows that the pair balances at every crossing with its tail in saturation: 4.46 uA with the tail node at 0.232 V in both slow crossings, and 4.56 uA at 0.339 to 0.341 V in both fast ones.

No block stopped working and no row was missed at any crossing, so nothing was mended and no crossing case needs a row of its own. The PSRR stretch row stays missed here as at the locked corners (52.7 to 55.7 dB against 65).

One crossing sets a new worst case for a binding row, though the row holds. PSRR at 1 kHz is 52.7 dB at ff_hot_low, below the 53.7 dB that ``signoff run signoff/bandgap.toml`` gives at the locked ss corner. The op-amp's DC gain is lowest there (62.8 dB against 64.2 dB at ss_cold_low), with the second stage's gm2 ro2 at 34.7 dB.

The phase margin is lowest at ff_hot_low too, 63.3 degrees, above the 62.2 degrees that the same run gives at the locked ff corner (code 01). With all four TM codes (the same command for loop without ``--at``) the margins at each crossing differ by under 0.2 degrees, and the worst is 63.2 degrees at ff_hot_low with code 01.

The design figures that the loop and testmode benches print beside their rows:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - loop crossover (kHz)
     - 424
     - 591
     - 680
     - 402
   * - op-amp unity-gain frequency (MHz)
     - 3.15
     - 3.82
     - 4.71
     - 2.76
   * - op-amp DC gain (dB)
     - 64.2
     - 62.8
     - 63.7
     - 64.9
   * - first-stage gain A1 (dB)
     - 43.1
     - 43.8
     - 43.3
     - 43.7
   * - second stage gm2 ro2 (dB)
     - 43.8
     - 34.7
     - 42.7
     - 49.0
   * - lowest VBG on entering code 01 from ATEST at 0 V (mV)
     - 1118.9
     - 1164.3
     - 1111.0
     - 1167.7
   * - VBG back within 0.1% after that step (us)
     - 37.5
     - 29.1
     - 28.2
     - 38.6

Not run
-------

- The startup bench ran with the 1 us ramp alone, not the 100 us ramp of its row.
- No mismatch samples were run at the crossings.

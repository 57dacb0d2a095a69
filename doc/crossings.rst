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

Every figure below is from the schematic, printed by ``make crossings`` on the landing that added curvature correction. The loop line ran from a scratch copy of crossings/bandgap_crossings.toml whose limits lacked the version 1.2 trim rows, because ``signoff sim`` refuses the loop bench while the locked phase_margin_trim row sets a trim code that the deck does not have yet (signoff/pending). Figures in parentheses belong to rows that the specification sets at other conditions (supply current at tt, power-down current at ff, 2.0 V, 100 C) and are given for comparison only.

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
     - 1233.6
     - 1232.5
     - 1232.5
     - 1233.4
   * - startup, 1 us ramp (us)
     - at most 50
     - 6.80
     - 4.38
     - 4.74
     - 4.70
   * - phase_margin, code 00 (deg)
     - at least 45
     - 70.9
     - 64.3
     - 66.1
     - 68.5
   * - psrr at 1 kHz (dB)
     - at least 50 (stretch 65)
     - 70.4
     - 62.8
     - 70.4
     - 73.6
   * - tc at 1.8 V (ppm/C)
     - at most 40
     - 5.7
     - 6.4
     - 4.9
     - 5.7
   * - wakeup (us)
     - at most 20
     - 4.75
     - 4.61
     - 4.03
     - 2.56
   * - atest_error (mV)
     - at most 1
     - 0.71
     - 0.44
     - 0.53
     - 0.58
   * - atest_vref_shift (mV)
     - at most 0.5
     - 0.094
     - 0.052
     - 0.069
     - 0.074
   * - powerdown_current (nA)
     - at most 1000
     - (2.61)
     - (24.8)
     - (2.45)
     - 25.3
   * - supply_current (uA)
     - at most 50
     - (31.4)
     - (49.9)
     - (43.5)
     - (37.0)
   * - core_tc (ppm/C)
     - at most 40
     - 5.6
     - 6.4
     - 4.9
     - 5.8

The pair bench carries no mismatch at the crossings, so it prints a zero offset there and judges no row. It shows that the pair balances at every crossing with its tail in saturation: 4.47 uA with the tail node at 0.253 V in both slow crossings, and 4.57 uA at 0.365 V in both fast ones. The node sits 20 to 25 mV higher than with the four-finger pair, because the larger pair needs less VGS.

No block stopped working and no binding row was missed at any crossing, so nothing was mended and no crossing case needs a row of its own. The PSRR stretch row is missed at ff_hot_low, 62.8 dB against 65.

The lowest PSRR at 1 kHz is at ff_hot_low, as before, and it fell from 70.1 to 62.8 dB. A scratch copy that fed the curvature cell from its own ideal supply gave 66.6 dB at the same crossing, so about 4 dB of the loss comes through the Q3 current. The rest is the curvature strings, which raised the offset gain from 12.2 to 18.2 and lowered the loop's feedback factor, so the op-amp's own supply error reaches VREF with more gain. The phase margin is lowest at ff_hot_low too, 64.2 degrees.

The design figures that the psrr, loop and testmode benches print beside their rows:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - lowest PSRR, 10 Hz to 10 MHz (dB)
     - 34.8
     - 29.9
     - 32.2
     - 38.1
   * - frequency of the lowest PSRR (kHz)
     - 231
     - 350
     - 404
     - 217
   * - loop crossover (kHz)
     - 260
     - 353
     - 409
     - 241
   * - op-amp unity-gain frequency (MHz)
     - 10.5
     - 11.5
     - 13.5
     - 9.3
   * - op-amp DC gain (dB)
     - 81.9
     - 76.7
     - 82.0
     - 77.4
   * - first-stage gain A1 (dB)
     - 61.0
     - 57.9
     - 61.8
     - 56.9
   * - second stage gm2 ro2 (dB)
     - 47.4
     - 37.9
     - 46.3
     - 52.6
   * - lowest VBG on entering code 01 from ATEST at 0 V (mV)
     - 1100.3
     - 1157.3
     - 1090.2
     - 1161.7
   * - VBG back within 0.1% after that step (us)
     - 40.2
     - 30.9
     - 30.2
     - 41.1

Not run
-------

- The startup bench ran with the 1 us ramp alone, not the 100 us ramp of its row.
- The loop bench ran with TM code 00 alone.
- No mismatch samples were run at the crossings.

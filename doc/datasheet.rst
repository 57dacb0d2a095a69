Bandgap voltage reference, SKY130
=================================

The macro gives a reference of about 1.232 V for the reference input of an on-chip DAC. It runs from a 1.6 to 2.0 V supply over -20 to 100 C and is not trimmed. The core is a first-order bandgap with two pnp_05v5 branches at a 1:8 emitter ratio, R1 = R2 on res_high_po, and a series resistor R0 in the summed current path, so that VBG = VBE1 + I1 R1 + (I1 + I2) R0. R0 sets the temperature coefficient apart from the R1/R3 ratio. A two-stage op-amp with a cascoded nfet_01v8_lvt input pair and cascode compensation holds VY at VBE1, a beta-multiplier bias with a start-up branch feeds it, and VREF leaves through an Rd0/C1 low-pass on cap_mim_m3_1. A PD pin powers every branch down between DAC bursts, and two test pins route VBE1, the R3 node or the bias gate to ATEST for the production tester.

Every figure below names the run that made it and its source:

- *extracted*: the drawn core and op-amp input pair as extracted (capacitance only), with the bias, op-amp stages, filter, PD driver and test mux as schematic. signoff's own tables label such runs "schematic", because part of the deck has no layout.
- *schematic*: every block from its schematic.
- *model*: the Python model in model/, built from block simulations at the same corner.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.6 to 2.0 V
   * - VSS
     - supply
     - ground, and the only net that touches the substrate
   * - PD
     - input
     - high powers the macro down
   * - TM1, TM0
     - input
     - test code, with weak pull-downs, so an open pin reads 0
   * - VREF
     - output
     - reference through Rd0/C1, for a capacitive DAC input of about 2 pF
   * - ATEST
     - output
     - analog test output, floating at code 00 and in power-down

Electrical characteristics
--------------------------

The corners are those of the specification: tt (1.8 V, 27 C), ss (1.6 V, -20 C, high resistors and MIM) and ff (2.0 V, 100 C, low resistors and MIM). Min and max are taken over the three corners and typical is tt. The load is the 2 pF DAC capacitor on VREF, and ATEST sees the tester's 10 pF and 1 Gohm. Unless the table says otherwise, the figures come from ``signoff run signoff/bandgap.toml`` on the commit that cascoded the op-amp (version 1.1), on the extracted core and pair.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - VREF, settled after a supply ramp
     - every corner
     - 1228.8
     - 1231.5
     - 1231.5
     - mV
     - extracted
   * - VREF sigma, mismatch
     - tt, 27 C, 30 samples (row vref_sigma)
     - 
     - 6.81
     - 
     - mV
     - extracted
   * - VREF sigma, mismatch
     - tt, 27 C, 200 samples (``make spread``)
     - 
     - 5.79
     - 
     - mV
     - extracted
   * - Temperature coefficient, box method
     - -20 to 100 C, 1.8 V
     - 15.2
     - 15.2
     - 16.1
     - ppm/C
     - extracted
   * - PSRR at 1 kHz
     - every corner
     - 75.6
     - 79.6
     - 79.6
     - dB
     - extracted
   * - PSRR, lowest from 10 Hz to 10 MHz
     - every corner, near the loop crossover
     - 37.6
     - 38.9
     - 38.9
     - dB
     - extracted
   * - Line regulation, 1.6 to 2.0 V
     - 27 C, each corner's process and passives (``make linereg``)
     - 0.079
     - 0.079
     - 0.082
     - mV/V
     - extracted
   * - Start-up time to 0.5% of the settled VREF
     - 1 us supply ramp
     - 1.7
     - 1.7
     - 3.9
     - us
     - extracted
   * - Wake-up time to 0.5% of the settled VREF
     - from PD release
     - 1.3
     - 4.0
     - 5.5
     - us
     - extracted
   * - Supply current
     - tt, 1.8 V, 27 C
     - 
     - 29.1
     - 
     - uA
     - extracted
   * - Power-down current
     - ff, 2.0 V, 100 C
     - 
     - 
     - 16.2
     - nA
     - extracted
   * - ATEST error against the selected node
     - codes 01, 10 and 11
     - 0.44
     - 0.58
     - 0.73
     - mV
     - extracted
   * - VREF shift for any TM code
     - codes 00 to 11
     - 0.042
     - 0.057
     - 0.071
     - mV
     - extracted
   * - Loop phase margin
     - worst TM code
     - 60.5
     - 64.5
     - 68.5
     - deg
     - extracted
   * - Loop crossover
     - TM code 00
     - 367
     - 437
     - 510
     - kHz
     - extracted
   * - Output noise density
     - 1 kHz (``make noise``)
     - 1107
     - 1131
     - 1131
     - nV/rtHz
     - extracted
   * - Output noise, rms
     - 0.1 to 10 Hz (``make noise``)
     - 72.6
     - 74.3
     - 74.3
     - uV
     - extracted
   * - Output noise, rms
     - 10 Hz to 100 kHz (``make noise``)
     - 155
     - 162
     - 170
     - uV
     - extracted
   * - Rd0
     - from the output impedance at VREF
     - 72.9
     - 80.7
     - 88.5
     - kohm
     - model
   * - C1 with the DAC load
     - from the output impedance at VREF
     - 9.7
     - 11.2
     - 12.7
     - pF
     - model

The temperature coefficient is taken at 1.8 V at every corner, as the specification asks. The start-up time after a 100 us ramp is 0 at every corner, because VREF settles before the supply does. The noise rows come from benches/noise.sp (``.noise`` at the VREF pin). The Rd0 and C1 rows are read by the model from the macro's output impedance, so they include the wiring and the DAC load.

Model
-----

The model in model/ builds Vref(T) from the core's equations with the op-amp offset in place:

- VBE1 + Vos = VBE2 + I2 R3
- I1 R1 = I2 R2 + Vos
- VBG = VBE1 + I1 R1 + (I1 + I2) R0

Its inputs are simulated at the corner it runs at: VBE of Q1 and of the eight Q2 units against current and temperature, one resistor unit against temperature, and the op-amp with its bias in place, held by a servo at the core's operating point so that the input difference it needs is its offset (systematic offset and finite gain together). The spread comes from the offset sigma of 100 op-amp copies and the sigmas of 100 pnp copies and 200 resistor units, each through the gain of the solved core. The noise comes from a ``.noise`` run of the macro at VBG, read by contributor, through the Rd0/C low-pass with Rd0's own thermal noise added.

The model runs as the command bench ``model`` in signoff/bandgap.toml. It compares its Vref(T) with the whole macro's on the same temperature points (-20 to 100 C in 5 C steps) and prints the worst difference for the model_agreement row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Unit
   * - Worst difference from the transistors (model_agreement, at most 2 mV)
     - 0.0007
     - 0.0004
     - 0.0009
     - mV
   * - Vref at 27 C
     - 1231.5
     - 1232.4
     - 1230.8
     - mV
   * - Temperature coefficient, box method
     - 15.2
     - 15.4
     - 16.1
     - ppm/C
   * - Op-amp offset in place, 27 C
     - -4.8
     - -7.2
     - -2.7
     - uV
   * - Op-amp offset sigma
     - 0.46
     - 0.48
     - 0.44
     - mV
   * - Gain from the op-amp input to VBG
     - 12.20
     - 12.19
     - 12.21
     -
   * - Gain from a source at the op-amp's VBE1 input to VREF, whole macro at 27 C
     - 12.19
     - 12.18
     - 12.19
     -
   * - Vref sigma at 27 C
     - 5.95
     - 6.18
     - 5.73
     - mV
   * - Noise density at 1 kHz
     - 1131
     - 1107
     - 1124
     - nV/rtHz
   * - Noise, 0.1 to 10 Hz
     - 74.3
     - 72.6
     - 73.7
     - uV rms
   * - Noise, 10 Hz to 100 kHz
     - 163
     - 156
     - 171
     - uV rms

These figures come from the model bench in the same ``signoff run``, on the extracted core and pair. The model runs at each corner's own supply, so its Vref is not the 1.8 V figure of the tc bench at ss and ff. The model matches the transistors to a few microvolts because its equations are exact for this core and every input is a simulation of the same devices. The gap left is the solver's tolerance. The macro's own offset gain is 0.1% below the model's, because the op-amp's finite gain (about 82 dB) sits in the model's offset in place rather than in its gain.

``make model-typical`` runs the model alone at typical, on the kit's library and the schematics, with no signoff run around it (about 1 minute). It fails when the model's Vref at 27 C leaves the nominal window of 1205 to 1265 mV. On a clean copy it gives 1231.5 mV. With the op-amp load fault planted it gives 1183.9 mV, because the offset in place becomes -3.87 mV.

Spread
------

``make spread`` runs the start-up bench at tt with 200 mismatch samples (extracted core and pair, outside CI). The histogram is in the figures below.

.. list-table::
   :header-rows: 1

   * - Samples
     - Mean
     - Sigma
     - Min
     - Max
     - Outside 1185 to 1285 mV
     - Model sigma
   * - 200
     - 1231.88 mV
     - 5.79 mV
     - 1214.90 mV
     - 1247.16 mV
     - 0
     - 5.95 mV

The specification allows 12 mV. Most of the spread is the op-amp's input offset multiplied by about 12.2, so the input pair is the block to enlarge if the sigma must fall before the R0 trim arrives.

Supply rejection
----------------

The op-amp's input pair is cascoded by two nfet_01v8_lvt devices whose gates sit one standard-threshold VGS above the tail, so the pair keeps about 0.3 V of drain-source voltage at every corner. The 1.2 pF compensation capacitor runs from VBG to the source of the N1-side cascode, which follows the tail rather than VDD. The second stage's gate N1 must follow VDD for the PMOS output device to reject it, and a capacitor from N1 to VBG would draw a current from N1 that grows with frequency. With the cascodes the op-amp's DC gain is 82 dB at tt, so the rejection at 1 kHz is that of DC.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Unit
   * - PSRR at 1 kHz
     - 79.6
     - 75.6
     - 79.1
     - dB
   * - PSRR, lowest from 10 Hz to 10 MHz
     - 38.9
     - 37.6
     - 38.9
     - dB
   * - Frequency of the lowest PSRR
     - 401
     - 305
     - 494
     - kHz
   * - Line regulation, 1.6 to 2.0 V at 27 C
     - 0.079
     - 0.082
     - 0.082
     - mV/V
   * - Op-amp DC gain, in place
     - 82.4
     - 81.9
     - 78.2
     - dB
   * - First-stage gain A1
     - 61.4
     - 60.6
     - 57.7
     - dB

PSRR comes from the psrr bench and the op-amp gains from the loop bench of ``signoff run signoff/bandgap.toml``, and line regulation from ``make linereg``, all on the extracted core and pair. Line regulation is taken at 27 C with each corner's process and passives, as the VREF change from 1.6 to 2.0 V over 0.4 V, which is 65 to 67 ppm/V. The rejection is lowest near the loop crossover, where the loop gain has fallen and the Rd0/C1 filter has not yet cut, and it rises again above a few megahertz. Among the crossings of the specification's ranges, PSRR at 1 kHz is lowest at ff, 1.6 V, 100 C, 70.1 dB on the schematic (doc/crossings.rst), because the output device has the least headroom there.

Before the cascodes (version 1) the figures were 56.7, 53.7 and 58.7 dB at 1 kHz, about 14 dB at the worst frequency, and 0.80 mV/V of line regulation at tt (the psrr and linereg benches on the earlier op-amp, extracted core and pair). The cascodes and their bias cost about 2 uA of supply current.

Power-down and wake-up
----------------------

With PD high the driver turns the beta multiplier off and grounds NBIAS, opens the start-up branch, cuts the op-amp's output stage from VDD and pulls its output to VSS, and leaves ATEST floating. VBG falls to 0 and VREF follows through Rd0 within a few microseconds. The supply current is then 16.2 nA at the worst corner (ff, 2.0 V, 100 C).

On PD release the bias restarts through its start-up branch, KICK is released once both the bias and VBG are up, and VREF settles to 0.5% within 5.5 us at the slowest corner. The DAC can start a burst 10 us after PD falls.

Below the operating supply range VREF is not specified. During a 100 us supply ramp it rises above its final value for a while, by up to 34 mV at ff with the supply near 1.35 V, and settles before the supply reaches 1.6 V. No overshoot appears after a 1 us ramp.

Test mode
---------

.. list-table::
   :header-rows: 1

   * - TM1 TM0
     - ATEST
   * - 00
     - floating (normal operation)
   * - 01
     - VBE1, the Q1 emitter
   * - 10
     - VR3, the emitter node of the eight Q2 units
   * - 11
     - NBIAS, the op-amp's bias gate

A code change disturbs VBG while ATEST's 10 pF charges through the mux. The testmode bench steps the codes 01, 11, 01, 10, 00 at 100 us intervals, and the times below are those for VBG to come back within 0.1% after each change (same run).

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss
     - ff
     - Unit
   * - 00 to 01, ATEST starting from 0 V
     - 33.5
     - 37.6
     - 29.0
     - us
   * - 01 to 11
     - 0.8
     - 0.8
     - 0
     - us
   * - 11 to 01
     - 16.6
     - 22.2
     - 0
     - us
   * - 01 to 10
     - 11.4
     - 11.2
     - 11.9
     - us
   * - 10 to 00
     - 0
     - 0
     - 0
     - us

The tester must wait at least 50 us after each code change before it reads ATEST or relies on VREF. ATEST then lies within 0.73 mV of the selected node, and VREF has moved by less than 0.08 mV.

Noise
-----

The output noise is set by flicker noise. Below about 10 kHz the kit's pnp 1/f model dominates, and Q1 alone gives about 60% of the output power at 1 Hz, because its noise reaches VBG with the full gain of the core. Near 30 kHz the op-amp's input pair and loads take over. Above the Rd0/C1 corner (about 170 kHz at tt) the output falls by 40 dB a decade. The poly resistors make thermal noise in ngspice as expected: a lone res_high_po unit (3732 ohm at tt) gives 7.866 nV/rtHz, which is sqrt(4kTR) to six digits.

The 0.1 to 10 Hz noise of 74 uV rms is about 60 ppm of VREF, and no row of the specification bounds it. A DAC of 12 bits or more should take it into its error budget, because its peak-to-peak value is above one LSB there.

Layout
------

The core and the op-amp input pair are drawn by layout/bandgap_layout.py (``make layout``). Both pass DRC and LVS in their own sign-off configurations.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Contents
   * - bandgap_core
     - 105.5 x 81.3 um
     - 8577 um2
     - a 5 x 5 array of the kit's pnp cell, with Q1 in the centre, the eight Q2 units around it and sixteen dummies in the outer ring; three rows of equal res_high_po units with R1 and R2 interleaved and R0 and R3 symmetric, with a dummy at each row end
   * - bandgap_pair
     - 57.7 x 33.6 um
     - 1937 um2
     - one row of units X A B B A X, each pair unit two 25/4 fingers around a shared source, inside a substrate tap ring

The bias, the op-amp's other devices, the filter, the PD driver, the test mux and the top level are not drawn yet.

Not in this version
-------------------

- The R0 trim and its tester procedure. The untrimmed sigma is 5.8 mV (200 samples).
- Curvature correction. The first-order core bows by about 2.2 mV over temperature, so the 15 ppm/C stretch row is missed at tt (15.2 ppm/C).
- Layout of the blocks other than the core and the input pair.

Figures
-------

Every figure is generated by doc/make_figures.py (``make figures``) from the build folders named in its caption.

.. figure:: figures/vref_temperature.png

   VREF against temperature at tt, ss and ff, each at its corner's own supply, with the model dashed. Model bench of ``signoff run signoff/bandgap.toml`` (build/signoff/bandgap/spec/model/CORNER/model_vref.txt), extracted core and pair, and model.

.. figure:: figures/psrr.png

   PSRR against frequency at the three corners. psrr bench of the same ``signoff run``, extracted core and pair.

.. figure:: figures/startup_wakeup.png

   Start-up from a 1 us supply ramp (left) and wake-up from PD release (right) at tt. startup bench at ramp_us = 1 and wakeup bench of the same ``signoff run``, extracted core and pair.

.. figure:: figures/loop.png

   Loop gain and phase at the worst corner, ff with TM code 01: 60.5 deg at 512 kHz. loop bench of the same ``signoff run``, extracted core and pair.

.. figure:: figures/vref_histogram.png

   VREF at 27 C over 200 mismatch samples at tt (``make spread``, extracted core and pair) with the model's normal curve (mean and sigma from the model bench of the same ``signoff run``).

.. figure:: figures/noise.png

   Output noise density at VREF at tt from the noise bench (``make noise``, extracted core and pair), with the model's total and its pnp and op-amp parts (model bench of the same ``signoff run``).

.. figure:: figures/layout_core.png

   bandgap_core, rendered from build/gds/bandgap_core.gds (``make layout``).

.. figure:: figures/layout_pair.png

   bandgap_pair, rendered from build/gds/bandgap_pair.gds (``make layout``).

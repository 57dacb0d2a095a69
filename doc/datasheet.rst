Bandgap voltage reference, SKY130
=================================

The macro gives a reference of about 1.233 V for the reference input of an on-chip DAC. It runs from a 1.6 to 2.0 V supply over -20 to 100 C, and the production tester trims its temperature coefficient once, from readings at two temperatures, through a tapped string across the two Rs units next to VBG. The core has two pnp_05v5 branches at a 1:8 emitter ratio (two units against sixteen), R1 = R2 on res_high_po, and series resistors R0 and Rs in the summed current path. R0 and Rs set the temperature coefficient apart from the R1/R3 ratio. A third pnp, Q3, runs at a current that the curvature cell sets from node B, and equal strings RCX and RCY from the two branches to its emitter add a VT ln T term to the branch current, which cancels about two thirds of the VBE bow. Rg from node B to VSS lifts the lowered null back to 1.23 V: VBG = VB (1 + Rs/Rg) + Rs (I1 + I2), where VB = VBE1 + I1 R1 + (I1 + I2) R0. A two-stage op-amp with a cascoded nfet_01v8_lvt input pair and cascode compensation holds VY at VBE1, a beta-multiplier bias with a start-up branch feeds it, and VREF leaves through an Rd0/C1 low-pass on cap_mim_m3_1. A PD pin powers every branch down between DAC bursts, and two test pins route VBE1, the R3 node or the bias gate to ATEST for the production tester.

Every figure below names the run that made it and its source:

- *extracted*: the drawn core and op-amp input pair as extracted (capacitance only), with the bias, op-amp stages, curvature cell, filter, PD driver and test mux as schematic. signoff's own tables label such runs "schematic", because part of the deck has no layout.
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
   * - TRIM[5:0]
     - input
     - signed trim code, -32 to +31 as two's complement, static CMOS levels; all low is the untrimmed macro
   * - VREF
     - output
     - reference through Rd0/C1, for a capacitive DAC input of about 2 pF
   * - ATEST
     - output
     - analog test output, floating at code 00 and in power-down

Electrical characteristics
--------------------------

The corners are those of the specification: tt (1.8 V, 27 C), ss (1.6 V, -20 C, high resistors and MIM) and ff (2.0 V, 100 C, low resistors and MIM). Min and max are taken over the three corners and typical is tt. The load is the 2 pF DAC capacitor on VREF, and ATEST sees the tester's 10 pF and 1 Gohm. Unless the table says otherwise, the figures come from ``signoff run signoff/bandgap.toml`` and ``make noise`` on the commit that compensated the curvature cell's own loop (version 1.3, step 1), with every untrimmed figure at code 0. "Extracted" means that the core, the op-amp with its input pair, the bias, the curvature cell, the filter and the PD driver ran as their extracted layouts (capacitance only), and the trim cell, the test mux and the wiring between blocks as schematic. Line regulation comes from ``make linereg`` on the same commit.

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
     - 1232.3
     - 1233.4
     - 1233.4
     - mV
     - extracted
   * - VREF sigma, mismatch
     - tt, 27 C, 30 samples (row vref_sigma)
     -
     - 5.87
     -
     - mV
     - extracted
   * - VREF sigma, mismatch
     - tt, 27 C, 200 samples (``make spread``, version 1.2)
     -
     - 7.03
     -
     - mV
     - extracted core and pair
   * - Temperature coefficient, box method
     - 1.8 V, -20 to 100 C
     - 5.5
     - 5.5
     - 6.3
     - ppm/C
     - extracted
   * - PSRR at 1 kHz
     - every corner
     - 68.9
     - 73.1
     - 73.4
     - dB
     - extracted
   * - PSRR, lowest from 10 Hz to 10 MHz
     - every corner, near the loop crossover
     - 32.7
     - 34.5
     - 34.5
     - dB
     - extracted
   * - Line regulation, 1.6 to 2.0 V
     - 27 C, each corner's process and passives (``make linereg``)
     - 0.154
     - 0.154
     - 0.164
     - mV/V
     - extracted
   * - Start-up time to 0.5% of the settled VREF
     - 1 us supply ramp
     - 4.8
     - 5.9
     - 5.9
     - us
     - extracted
   * - Wake-up time to 0.5% of the settled VREF
     - from PD release
     - 4.3
     - 6.9
     - 9.2
     - us
     - extracted
   * - Supply current
     - tt, 1.8 V, 27 C
     -
     - 39.0
     -
     - uA
     - extracted
   * - Power-down current
     - ff, 2.0 V, 100 C
     -
     -
     - 27.0
     - nA
     - extracted
   * - ATEST error against the selected node
     - codes 01, 10 and 11
     - 0.44
     - 0.57
     - 0.71
     - mV
     - extracted
   * - VREF shift for any TM code
     - codes 00 to 11
     - 0.052
     - 0.074
     - 0.095
     - mV
     - extracted
   * - Loop phase margin
     - worst TM code
     - 62.1
     - 66.7
     - 70.7
     - deg
     - extracted
   * - Loop crossover
     - TM code 00
     - 243
     - 296
     - 353
     - kHz
     - extracted
   * - Loop phase margin at the trim's end codes
     - codes -32 and +31, worst TM code
     - 61.3
     - 66.1
     - 70.2
     - deg
     - extracted
   * - Curvature loop phase margin
     - the cell's own loop, TM code 00, code 0 (row curvature_phase_margin)
     - 60.2
     - 61.3
     - 61.3
     - deg
     - extracted
   * - Curvature loop crossover
     - TM code 00, code 0
     - 0.99
     - 1.15
     - 1.33
     - MHz
     - extracted
   * - Temperature coefficient after the tester's trim
     - nominal devices, worst of starts -12, 0, +12 and both error patterns
     - 5.2
     - 5.7
     - 5.7
     - ppm/C
     - extracted
   * - Temperature coefficient after the tester's trim
     - tt, worst of 30 mismatch samples (row tc_trimmed_mismatch)
     -
     - 9.7
     -
     - ppm/C
     - extracted
   * - Largest trim step at 27 C
     - codes -32 to +31 (row trim_step)
     - 0.917
     - 0.918
     - 0.918
     - mV
     - extracted
   * - Time constant of the output path
     - worst of codes -32, 0 and +31 (row vref_tau)
     - 1.03
     - 1.44
     - 1.79
     - us
     - extracted
   * - Tap and tree source resistance at code 0
     - from the model's solved string and the output impedance
     - 26.3
     - 39.9
     - 44.2
     - kohm
     - model
   * - Output noise density
     - 1 kHz (``make noise``)
     - 1326
     - 1362
     - 1362
     - nV/rtHz
     - extracted
   * - Output noise, rms
     - 0.1 to 10 Hz (``make noise``)
     - 82.8
     - 85.8
     - 85.8
     - uV
     - extracted
   * - Output noise, rms
     - 10 Hz to 100 kHz (``make noise``)
     - 195
     - 204
     - 215
     - uV
     - extracted
   * - Rd0
     - from the output impedance at VREF
     - 74.7
     - 82.7
     - 90.7
     - kohm
     - model
   * - C1 with the DAC load
     - from the output impedance at VREF
     - 10.3
     - 11.9
     - 13.4
     - pF
     - model

The temperature coefficient is taken at 1.8 V at every corner, as the specification asks. The start-up time after a 100 us ramp is 0 at every corner, because VREF settles before the supply does. The noise rows come from benches/noise.sp (``.noise`` at the VREF pin). The Rd0 and C1 rows are read by the model from the macro's output impedance, so they include the wiring and the DAC load. Before curvature correction (the same runs on the landing of version 1.1, step 1) the output noise from 0.1 to 10 Hz was 72.6 to 74.3 uV rms and the supply current 29.1 uA.

Curvature correction
--------------------

VBE of the kit's pnp bows concave by about 2.3 mV from -20 to 100 C when its current is PTAT, and a first-order core keeps that bow, 15.2 ppm/C at tt. Q3 runs at I3, four times VB over RZ, which falls with temperature while the branch currents rise. VBE1 - VE3 therefore holds a VT ln T term, and RCX and RCY turn it into equal currents in both branches (from Q3 into X and Y at the operating point), so the pnp currents stay PTAT and equal while R1, R0 and Rs carry the changed branch current to VBG. Any such term lowers the voltage at which the first-order null falls, and the core's own null sits near 1155 mV. Rs/Rg = 6/88 lifts it back by 6.8%, with every ratio of like res_high_po units, so the kit's resistor corners move each ratio very little. The other way, part of R0 in n-diffusion, was not built: the locked windows cap its share near 50 mV of the R0 term, about 13 ppm/C at tt by the review's hand figures, and the two resistor types move apart in silicon in a way that no kit corner shows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Unit
     - Source
   * - TC, macro, 1.8 V (tc row)
     - 5.3
     - 6.2
     - 6.1
     - ppm/C
     - extracted
   * - TC of the core alone (core_tc row)
     - 5.88
     - 6.81
     - 5.27
     - ppm/C
     - extracted
   * - TC before the curvature step
     - 15.2
     - 15.3
     - 16.1
     - ppm/C
     - extracted
   * - VREF, settled
     - 1233.4
     - 1233.4
     - 1232.3
     - mV
     - extracted
   * - I3 at 27 C
     - 6.78
     - 6.06
     - 7.83
     - uA
     - model

The macro figures come from ``signoff run signoff/bandgap.toml`` at trim code 0 and the core's from ``signoff run signoff/bandgap_core.toml``, whose bench feeds Q3 from a plain source of four times VB over a kit resistor of RZ's size and judges the code-0 tap through a stand-in for the trim string. The figures before the curvature step come from the tc bench of the landing of version 1.1, step 1. At the four crossings of the specification's ranges TC lies between 5.2 and 6.2 ppm/C (doc/crossings.rst). RZ is a single res_high_po resistor at w = 0.69 um in the curvature cell, so RZ against R3 is the one ratio of unlike widths. In scratch runs of the tc bench on the schematic, RZ 2.3% longer or shorter raised TC at tt from 5.2 to 6.9 and 7.1 ppm/C. Such a tilt is what the trim takes out.

The cell's amplifier holds Z at VB through MP and MKP, so that MP carries VB/RZ and the four MC units carry four times as much into Q3. The five 16/8 gates on GO set the dominant pole of that loop, and RZ, about 600 kohm, makes a second pole near 1.3 MHz with the M1 gate. RL (five units of RZ's size, 189 kohm) and CL (4.4 pF of MIM) in series from Z to VB form a lag: above its zero near 190 kHz Z sees RZ || RL, so the loop gain falls by 4.2 and the loop crosses near 1 MHz. CL returns to VB, which Z follows, so it draws no current when VB moves and holds no charge at wake-up. No DC current flows in RL, and I3 is unchanged. The curvature_loop bench breaks the loop at the gates of MP and the MC units inside the macro, with the filter, the DAC load and the ATEST load in place, and takes the loop gain with Tian's probe.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Unit
     - Source
   * - Phase margin (row curvature_phase_margin)
     - 61.3
     - 60.2
     - 60.7
     - deg
     - extracted
   * - Crossover
     - 1.15
     - 1.33
     - 0.99
     - MHz
     - extracted
   * - Gain margin
     - 17.9
     - 17.4
     - 18.4
     - dB
     - extracted
   * - Loop gain at 100 Hz
     - 65.1
     - 65.9
     - 61.4
     - dB
     - extracted

At the crossings of the specification's ranges the margin lies between 59.8 and 62.3 degrees (doc/crossings.rst), and over 60 mismatch samples at ss, 2.0 V, -20 C, where it is least, between 57.2 and 62.0 degrees (``signoff sim crossings/bandgap_crossings.toml curvature_loop --corner ss_cold_high --samples 60``).

Model
-----

The model in model/ builds Vref(T) from the core's equations with the op-amp offset in place. The op-amp holds VY at VX + Vos, and:

- VX = VBE_Q1(IQ1), VR3 = VBE_Q2(IQ2), VY = VR3 + IQ2 R3
- ICX = (VX - VE3)/RCX, ICY = (VY - VE3)/RCY, VE3 = VBE_Q3(I3 + ICX + ICY)
- I1 = IQ1 + ICX, I2 = IQ2 + ICY, VA = VX + I1 R1 = VY + I2 R2
- VB = VA + (I1 + I2) R0
- VBG = VB + Rs (I1 + I2 + VB/Rg), and V(RTL) = VBG - RT' (I1 + I2 + VB/Rg), where RT' is RT in parallel with the trim string
- VREF = V(RTL) + f (VBG - V(RTL)), where f is the share of the string below the tap that the code selects
- I3 = the curvature cell's output at VB, VE3 and the temperature

Its inputs are simulated at the corner it runs at. The model reads each resistor string's own devices and sizes from the core's netlist by topology alone, so that a renumbered extracted core reads as well as the schematic, and simulates one unit of each type against temperature. It simulates VBE of Q1's two units, the sixteen Q2 units and Q3 against current and temperature. It also simulates the op-amp with its bias in place, held by a servo at the core's operating point, so that the input difference it needs is its offset (systematic offset and finite gain together). Last, it simulates the curvature cell alone with VB swept and VE3 held at five levels, so that I3 carries the cell's own offset and mirror ratio. The spread comes from mismatch copies of each kind: 100 op-amps, 100 curvature cells, the three pnp groups and the resistor units of each type, each through the gain of the solved core. The noise comes from a ``.noise`` run of the macro at VBG, read by contributor, through the Rd0/C low-pass with Rd0's own thermal noise added.

The model runs as the command bench ``model`` in signoff/bandgap.toml. It compares its Vref(T) at code 0 with the whole macro's on the same temperature points (-20 to 100 C in 5 C steps) and prints the worst difference for the model_agreement row. It also runs the tester's procedure on its own nominal die. Run with a mismatch seed, it reads that sample's own string resistances, tap shares, offset in place, I3 and pnp operating points from one run of the whole macro, never its VREF, and predicts the code that the trim bench will choose for the same seed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Unit
   * - Worst difference from the transistors (model_agreement, at most 2 mV)
     - 0.009
     - 0.011
     - 0.007
     - mV
   * - Vref at 27 C
     - 1233.4
     - 1234.0
     - 1232.9
     - mV
   * - Temperature coefficient, box method
     - 5.4
     - 6.3
     - 6.1
     - ppm/C
   * - Op-amp offset in place, 27 C
     - -4.6
     - -7.4
     - -2.0
     - uV
   * - Op-amp offset sigma
     - 0.40
     - 0.42
     - 0.37
     - mV
   * - I3, the curvature cell's current at 27 C
     - 6.78
     - 6.05
     - 7.82
     - uA
   * - I3 sigma
     - 44
     - 43
     - 45
     - nA
   * - Gain from the op-amp input to VBG
     - 18.18
     - 18.18
     - 18.18
     -
   * - Gain from a source at the op-amp's VBE1 input to VREF, whole macro at 27 C
     - 18.16
     - 18.15
     - 18.16
     -
   * - Vref sigma at 27 C
     - 7.52
     - 7.94
     - 7.10
     - mV
   * - Noise density at 1 kHz
     - 1362
     - 1356
     - 1326
     - nV/rtHz
   * - Noise, 0.1 to 10 Hz
     - 85.8
     - 85.4
     - 82.8
     - uV rms
   * - Noise, 10 Hz to 100 kHz
     - 198
     - 188
     - 212
     - uV rms
   * - Trim step at 27 C
     - 0.917
     - 0.916
     - 0.917
     - mV
   * - Code chosen for the nominal die, start 0, pattern a
     - +1
     - +2
     - -1
     -

These figures come from the model bench of ``signoff run signoff/bandgap.toml`` on the same commit (``signoff sim signoff/bandgap.toml model --corner tt,ss,ff``), against the macro with its drawn blocks extracted, and its op-amp, bias and curvature runs simulate those blocks extracted too. The model runs at each corner's own supply, so its Vref is not the 1.8 V figure of the tc bench at ss and ff. The model matches the transistors to about 10 uV because its equations are exact for this core and every input is a simulation of the same devices. Before the trim the gap was a few tenths of a microvolt. The tree's leakage into the tap, which the model leaves out, now sets most of it: the macro reads 1.4 uV below the model at -20 C and 9.1 uV below at 100 C at tt. The macro's own offset gain is 0.1% below the model's, because the op-amp's finite gain (about 82 dB) sits in the model's offset in place rather than in its gain.

The model's Vref sigma, 7.52 mV at tt, lies above the 7.03 mV of 200 transistor samples of version 1.2 (``make spread`` on the extracted core and pair) and the 5.87 mV of the 30 samples of row vref_sigma. Most of it is the op-amp's offset sigma times 18.2, and that sigma is itself an estimate from 100 copies, which spreads by about 7% either way. I3 sigma is such an estimate from 100 copies too. The model takes every resistor string as res_high_po. It stops with an error on a resistor type that the kit gives no mismatch term, because no cited matching figure is in the project, and no string of the core uses such a type.

``make model-typical`` runs the model's nominal die alone at typical, on the kit's library and the schematics, with no signoff run around it (about 50 s, without the spread and the noise). It fails when the model's Vref at 27 C leaves the nominal window of 1205 to 1265 mV. On a clean copy it gives 1233.41 mV. With the op-amp load fault planted it gives 1165.5 mV (faults check of ``signoff run signoff/bandgap.toml``).

Spread
------

``make spread`` runs the start-up bench at tt with 200 mismatch samples, outside CI. The figures below are from its run on version 1.2, step 2, on the extracted core and pair, and it was not run again on the drawn blocks, whose row vref_sigma reads 5.87 mV over its own 30 samples. The histogram is in the figures below.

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
     - 1232.57 mV
     - 7.03 mV
     - 1211.98 mV
     - 1249.22 mV
     - 0
     - 7.71 mV

The specification allows 12 mV. Most of the spread is the op-amp's input offset multiplied by about 18.2. The curvature strings raised that gain from 12.2, and the input pair was doubled to eight fingers a device to hold the sigma, which was 5.79 mV over 200 samples before the curvature step and 7.06 mV before the trim. The trim sets the slope only, so it leaves this spread as it is.

Temperature coefficient over mismatch
--------------------------------------

Mismatch tilts each part's TC as well as moving its VREF, and the trim below corrects that tilt. ``make trim-spread`` runs the trim bench at tt with 200 mismatch samples, outside CI. The figures below are from its run on version 1.2, step 2, on the extracted core and pair, and it was not run again on the drawn blocks. Its untrimmed sweep is the tc bench's, at code 0. The histogram is in the trim section's figure.

.. list-table::
   :header-rows: 1

   * - 
     - Samples
     - Min
     - Mean
     - Sigma
     - Max
   * - Untrimmed, code 0 (``make trim-spread``)
     - 200
     - 3.9 ppm/C
     - 10.7 ppm/C
     - 5.0 ppm/C
     - 29.1 ppm/C
   * - Version 1.1, step 2, untrimmed (``make tc-spread`` on its landing)
     - 200
     - 3.2 ppm/C
     - 10.7 ppm/C
     - 5.4 ppm/C
     - 35.3 ppm/C

The samples of the two lines are not the same dies, because the trim added devices to the netlist and ngspice draws mismatch per device in netlist order. Curvature correction lowered the nominal TC from 15.2 to 5.2 ppm/C, but it added mismatch terms of its own (Q3 against Q1, and I3 against the branch current), and the offset gain that carries the op-amp's offset drift rose from 12.2 to 18.2. Every sample stays under the 40 ppm/C limit, and most of the spread is a tilt, which the trim removes.

Trim
----

The tester trims each die's temperature coefficient once, from readings at two temperatures, by choosing how much of the PTAT drop across Rs reaches VREF. Most of the untrimmed spread over mismatch is a tilt, and one code step moves the slope by 2.27 uV/C, about 1.8 ppm/C of VREF.

Tapped string and tree
~~~~~~~~~~~~~~~~~~~~~~

A string of 70 equal res_high_po units (1.41 x 3.8 um) lies across RT, the two Rs units next to VBG, between VBG and the core's RTL port. The six units next to RTL carry no tap, and the 64 nodes above them are the taps. A six-level binary tree of low-threshold transmission gates takes one tap to Rd0, so that

    VREF = V(RTL) + (code + 38)/70 (VBG - V(RTL))

to the matching of the string's own units. The tap carries no DC current, because VREF's loads are capacitive, so the tree's resistance adds no error. Rs grew from six to seven units, so that the middle tap (code 0) sees six units below it, as the untrimmed design did, and keeps its null. The string is about twelve times RT and loads it to 0.92 of its value, which holds the step under 1 mV at 27 C. VBG sits 32 steps above the middle tap, and the op-amp's output device keeps 221 mV of VDS - VDSAT at ss with it (``make headroom CORNER=ss``, schematic), against 247 mV before the trim.

The code is signed and sits on TRIM[5:0] as two's complement, so all pins low is the untrimmed macro. VREF at 27 C below is from ``make trim-taps`` at tt, with the drawn blocks extracted.

.. list-table::
   :header-rows: 1

   * - Code
     - TRIM[5:0]
     - String node from RTL
     - VREF at 27 C, tt
   * - -32
     - 100000
     - 6
     - 1204.07 mV
   * - -31
     - 100001
     - 7
     - 1204.99 mV
   * - -16
     - 110000
     - 22
     - 1218.74 mV
   * - -1
     - 111111
     - 37
     - 1232.49 mV
   * - 0
     - 000000
     - 38
     - 1233.41 mV
   * - +1
     - 000001
     - 39
     - 1234.32 mV
   * - +16
     - 010000
     - 54
     - 1248.08 mV
   * - +31
     - 011111
     - 69
     - 1261.83 mV

``make trim-taps`` runs every code at each corner's own temperature and supply, and the end codes and code 0 over temperature. The straightness is the largest distance of any code's VREF from the line through codes -32 and +31. The time constant is that of the filter seen from VREF, Rd0, the tree and the tap against C1 and the DAC load, from the corner of VREF's impedance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step at 27 C
     - Range, -32 to +31
     - Straightness
     - Time constant at -32, 0, +31
   * - tt
     - 0.917 mV
     - 57.8 mV
     - 1.5 uV
     - 1.28, 1.44, 1.21 us
   * - ss
     - 0.916 mV
     - 51.2 mV at -20 C
     - 2.1 uV
     - 1.59, 1.79, 1.51 us
   * - ff
     - 0.917 mV
     - 68.3 mV at 100 C
     - 5.7 uV
     - 0.87, 1.03, 0.86 us

The step is a ratio of like resistors times the branch current, so no corner moves it at 27 C, and it grows with temperature. The tap's own resistance is largest at the middle code, so the 2 us bound is tightest there, 1.79 us at ss (row vref_tau reads the same in every run). Before the five blocks were drawn it was 1.69 us: Rd0's five segments add their heads, and the drawn C1 its wiring. At the end codes the tap sits near VBG or near RTL, its own resistance falls to a few kohm, and C1 hangs on the feedback path through the tree and Rd0 alone, about 100 kohm together. Row phase_margin_trim judges codes -32 and +31 at every corner and TM code: the worst is 66.1, 70.2 and 61.3 degrees at tt, ss and ff (code +31), against 66.7, 70.7 and 62.1 at code 0 (``signoff run signoff/bandgap.toml``, drawn blocks extracted).

Trim register
~~~~~~~~~~~~~

The trim code is held in bandgap_trim_reg (rtl/bandgap_trim_reg.sv), a serial register delivered beside the analog macro. It sits on the macro's own VDD and VSS and drives TRIM[5:0] directly. The tester writes it, and after every reset the chip's controller does. It is the macro's first clocked logic: six trim bits, a six-bit shift register and a three-bit count, placed and routed by the kit's stock OpenROAD flow on sky130hd (``make flow``, flow/run.sh) into a 46 x 46 um block with 798 um2 of cells.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RSTN
     - input
     - active low, from the chip's power-on reset; clears the code to 0 at once
   * - SCK
     - input
     - serial clock, idle low, 10 MHz at most
   * - SDI
     - input
     - serial data, most significant bit first, sampled on the rising SCK edge
   * - SLD
     - input
     - load strobe, sampled on the rising SCK edge
   * - SDO
     - output
     - read-back of the code in force, most significant bit first, changing after the rising SCK edge
   * - TRIM[5:0]
     - output
     - the code in force, to the macro's TRIM pins

A write is a frame of six rising SCK edges with SLD low, which shift the code in on SDI, followed by one rising edge with SLD high, the load edge. The register acts on each rising SCK edge as follows.

.. list-table::
   :header-rows: 1

   * - SLD
     - Bits since the last load edge
     - Action
   * - low
     - any
     - SDI shifts into the shift register, and the count rises, up to six
   * - high
     - six or more
     - TRIM takes the last six bits shifted
   * - high
     - fewer than six
     - TRIM keeps the code in force
   * - high
     - any
     - the shift register takes the code now in force, and the count clears

TRIM changes only at a load edge, so the tree never sees a code while it is shifted in, and a frame cut short never reaches it. A byte-wide master can lead with two pad bits, because after more than six bits the last six count. The register has no power-down of its own and keeps its code through PD.

Read-back comes with the next frame. Every load edge leaves the code in force in the shift register, and SDO presents its bits, most significant first, before each of the next frame's rising edges. A frame therefore reads back the code that the frame before it left. To confirm the last code written, the tester or the controller sends the same code once more and reads it on SDO during that frame. Note that SDO reads the register through its own shift path, so a read-back confirms the code held, and the tester's check of VREF at the second insertion confirms the tap.

RSTN is asynchronous. It clears TRIM, the shift register and the count whatever SCK does, and SCK must stay low while it is released. At power-up RSTN must be held low until VDD has settled, so that the flops start from a known state.

The serial timing below is what the tester and the controller must meet. The flow's constraints (flow/constraint.sdc) hold the register to these budgets, and the last column is what the routed register itself needs, from the trim_flow bench of ``signoff run signoff/bandgap.toml``: OpenSTA on the routed netlist with its extracted parasitics, the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty one at a time, a 5% derate, and the worse corner of the two. Liberty has no view at 2.0 V, so the fast corner is the nearest one.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Required of the tester
     - Routed register needs
   * - SCK period
     - 100 ns or more
     - 3.0 ns
   * - SDI and SLD setup before the rising SCK edge
     - 10 ns or more
     - 1.40 ns
   * - SDI and SLD hold after the rising SCK edge
     - 10 ns or more
     - 0.18 ns
   * - RSTN release before the first rising SCK edge
     - 10 ns or more
     - none
   * - RSTN release after a rising SCK edge
     - 10 ns or more
     - 0.83 ns
   * - SDO valid after the rising SCK edge, 50 fF load
     - read 20 ns or later
     - 3.03 ns at most
   * - SDO held after the rising SCK edge
     - 
     - 0.80 ns at least

Worst slack is 8.60 ns for setup and 0.31 ns for hold (rows trim_flow_setup_slack and trim_flow_hold_slack), and detailed routing ends with no violation. A tester that changes SDI and SLD on the falling SCK edge at 10 MHz gives 50 ns of setup and hold.

The register is checked in Icarus Verilog by a self-checking testbench (benches/trim_logic_tb.sv, bench trim_logic) against its own model of the register, after every SCK and RSTN edge. The testbench first powers up with every input unknown and pulls RSTN low alone, then counts output bits that are still unknown (row trim_reset_unknowns, 0). With a fixed seed it then writes all 64 codes in a shuffled order and reads each back, sends frames of 0 to 5 and of 7 to 16 bits, resets in the middle of a write, stops SCK between bits, and runs 500 random frames (row trim_logic_failures, 0 mismatches).

Writes at transistor level
~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim_write bench runs the tester's writes with the register as the flow's standard cells, typed out in SPICE from the routed netlist by flow/write_spice.py, and the macro as transistors, at every corner. The register's TRIM outputs drive the macro's TRIM pins on the same supply, with 20 fF of wire each, and SDO carries 50 fF. The tester's SCK, SDI, SLD and RSTN come through 1 kohm with 3 ns edges at 10 MHz, and SDI and SLD change on the falling SCK edge. The supply ramps from zero in 10 us with RSTN low, and RSTN is released at 12 us. The frames then write -32, +31, 0, +25, -22, a frame of four bits that must leave -22 in force, -12, and a last frame that only reads back, each followed by 25 us for VREF to settle. The written codes differ between every two tree levels, so a swapped select line moves at least one of them.

code_errors counts the codes whose settled VREF lies more than half a step from its tap, with the taps taken as a straight line through codes -32 and +31 of the same run, and the frames whose SDO does not read back the code expected.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - code_errors (row trim_write)
     - 0
     - 0
     - 0
   * - Step at the corner's own temperature
     - 0.917 mV
     - 0.813 mV
     - 1.084 mV
   * - Largest distance of a code from its tap
     - 0.0016 step
     - 0.0026 step
     - 0.0053 step
   * - Frames read back correctly
     - 8 of 8
     - 8 of 8
     - 8 of 8
   * - Settling to 0.1 step after a load edge
     - 8.4 us
     - 10.5 us
     - 5.9 us
   * - SDO delay after the rising SCK edge
     - 1.07 ns
     - 2.05 ns
     - 0.78 ns

The figures are from the trim_write bench of ``signoff run signoff/bandgap.toml``, with the drawn blocks extracted and the register's standard cells from the kit's SPICE. Settling took 7.9, 9.9 and 5.5 us before the five blocks were drawn.

With PD high at ff, 2.0 V, 100 C, the macro and the register together draw 55.1 nA, of which the register draws 28.1 nA and the macro 27.0 nA (``make trim-pd``, drawn blocks extracted, the register holding code 0 with the serial port idle). The register draws the same with PD low. The kit's standard-cell netlists give their transistors no junction areas, so the register's figure leaves out junction leakage.

Tester procedure
~~~~~~~~~~~~~~~~

1. Power up with RSTN low, release it once VDD has settled, with SCK low, so that the trim register holds code 0.
2. At the first insertion, near 27 C, read VREF with TM = 00, then ATEST with TM = 01 (VBE1) and TM = 10 (VBE2), waiting 100 us after each TM change.
3. At the second insertion, near 90 C, take the same three readings.
4. Run the procedure (``trim_code`` in tester/procedure.py) on the six readings and the code in force. It takes each die temperature from VBE1 - VBE2 through the thermometer line below, so the chuck's own error drops out, and the slope (VREF2 - VREF1)/(T2 - T1). The new code is the code in force plus the number of steps between that slope and the nominal design's chord between the same two temperatures at its best box TC, rounded, and clamped to -32 to +31. It says when it clamped, and it refuses a missing reading, a reading that is not a number, and insertions less than 20 C apart.
5. Write the code in one frame, then send it again and check that SDO reads it back during the second frame. Wait 20 us, then check VREF at the second insertion against the step expected, which also confirms the tap.
6. Write the code into the chip's non-volatile store.

.. list-table::
   :header-rows: 1

   * - Design constant
     - Value
     - Measured by
   * - Slope per step, chord from 27 to 90 C
     - 2.27 uV/C
     - ``make trim-taps``, tt (2.265 to 2.276 over the three corners)
   * - Target chord from 27 to 90 C at the best box TC (code +0.23 of the nominal design)
     - -7.86 uV/C
     - the same run
   * - Curvature of that nominal curve, which moves the target with the insertion temperatures
     - -0.210 uV/C2
     - the same run
   * - Thermometer, VBE1 - VBE2 = gain T + offset, T in K
     - 182.68 uV/K, -0.445 mV
     - the same run, 20 to 100 C at code 0, within 0.03 K of the line

With the kit's pnp the ideal (kT/q) ln 8 would read the die 3.4 K high at 27 C, and a procedure built on it chose codes about 0.8 step low, so the thermometer is the design's own line.

The procedure assumes readings within 20 uV. The trim bench applies that as fixed worst-case errors: VBE1 and VBE2 of opposite signs, because errors of one sign would cancel in their difference, every sign reversed at the second insertion, and both sign patterns. Those errors move the measured slope by up to 0.63 uV/C, about 0.3 step, and the temperatures by 0.22 K each. The bench also starts its readings from codes -12 and +12 as well as 0, because with nominal devices code 0 is already the best and a procedure that never moved the code would pass from 0.

The code is volatile. The kit has no fuse or one-time-programmable cell, and RSTN clears the register to code 0, so a trimmed die returns to its untrimmed TC after every power-on reset. The tester therefore also writes the code into the chip's own non-volatile store (step 6). After every release of RSTN the chip's controller reads the code from that store, writes it in one frame, and sends it again to read it back on SDO, repeating the pair until the two agree. Until then the macro runs at code 0, within its untrimmed limits, and VREF settles within 10 us of the load edge (trim_write above). The trimmed figures below hold while that code is in force, and a DAC that needs them must wait for the controller's write.

Trimmed temperature coefficient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench runs the procedure on the transistors. From each start code it takes the six readings, adds the tester's errors, runs the procedure, applies the code and sweeps -20 to 100 C at 1.8 V. It prints the worst trimmed TC of the three starts and two error patterns, the codes chosen and the untrimmed TC of the same sample, and it checks that its ngspice runs drew the same mismatch sample (VBE1 at 27 C and code 0 equal to within 1 uV).

.. list-table::
   :header-rows: 1

   * - Run
     - Untrimmed
     - Trimmed, worst of starts and patterns
     - Codes chosen
   * - tt, nominal devices
     - 5.5 ppm/C
     - 5.7 ppm/C
     - 0 and +1
   * - ss, nominal devices, 1.8 V
     - 6.3 ppm/C
     - 5.7 ppm/C
     - +1 and +2
   * - ff, nominal devices, 1.8 V
     - 6.0 ppm/C
     - 5.2 ppm/C
     - -1
   * - tt, 30 mismatch samples (rows tc_trimmed_mismatch and tc_trimmed_stretch)
     - 3.4 to 18.0 ppm/C
     - 5.3 to 9.6 ppm/C
     - -9 to +10 from every start

The first four lines are ``signoff run signoff/bandgap.toml`` with the drawn blocks extracted. The 30 samples are other draws than those of version 1.2 (3.9 to 25.5 ppm/C untrimmed, 4.8 to 9.3 trimmed), because the drawn blocks split their devices into fingers and units with mismatch of their own. The 200-sample runs below were not repeated on the drawn blocks. They are those of version 1.2, step 2, over 200 mismatch samples at tt (``make trim-spread``, extracted core and pair) and the model's own 1000 draws (``make model-trim``, model):

.. list-table::
   :header-rows: 1

   * - 
     - Samples
     - Codes
     - Untrimmed min, mean, sigma, max
     - Trimmed min, mean, sigma, max
     - Trimmed above 10 ppm/C
   * - Transistors
     - 200
     - -15 to +16
     - 3.9, 10.7, 5.0, 29.1 ppm/C
     - 4.6, 6.1, 1.2, 10.6 ppm/C
     - 2
   * - Model
     - 1000
     - -21 to +21
     - 3.4, 10.9, 5.0, 37.8 ppm/C
     - 4.7, 6.1, 1.0, 11.3 ppm/C
     - 3

No sample of either needs a code within two steps of either end, so the range of -32 to +31 leaves room. ``make model-trim-spread`` runs the model bench on the same 200 seeds as ``make trim-spread``. For each seed it reads that sample's own string resistances, tap shares, offset in place, I3 and pnp operating points from one run of the whole macro, never its VREF or the bench's readings, and runs the procedure on its own equations. These values are taken at every temperature of the sweep, so the comparison checks the model's equations, its tap arithmetic, its reading of ATEST and the procedure on each die, and not the model's own mismatch draws, which the 1000-sample run uses. Its code for start 0, pattern a equals the trim bench's on 197 of the 200 samples, and lies one step away on the other three. Over the six starts and patterns the codes agree on 195 to 200 of the 200, never more than one step apart, and the untrimmed TC agrees within 0.012 ppm/C.

The trimmed TC is not the nominal 5.2 ppm/C on every die, because the procedure sets the slope between the two insertions and a die whose curvature differs from the nominal one keeps its own bow. On 19 of the 200 samples the trim left the box TC worse than untrimmed, by at most 2.5 ppm/C, all on dies whose untrimmed TC was already under 10 ppm/C. The stretch figure of 10 ppm/C holds on the 30 samples of its row, and on 198 of the 200.

Supply rejection
----------------

The op-amp's input pair is cascoded by two nfet_01v8_lvt devices whose gates sit one standard-threshold VGS above the tail, so the pair keeps about 0.3 V of drain-source voltage at every corner. The 1.2 pF compensation capacitor runs from VBG to the source of the N1-side cascode, which follows the tail rather than VDD. The second stage's gate N1 must follow VDD for the PMOS output device to reject it, and a capacitor from N1 to VBG would draw a current from N1 that grows with frequency. With the cascodes the op-amp's DC gain is 82 dB at tt.

Two paths of the curvature step reach VREF. The RC strings load the op-amp's inputs, so the op-amp's own supply error reaches VBG with the offset gain of 18.2 instead of 12.2. The Q3 current comes from VDD through MC. The curvature cell's amplifier holds MP's current, and equal cascodes on MP and MC, gated from a wide-swing bias below VDD, give MC the same VSD, so that MC follows MP when VDD moves. With the cell fed from an ideal supply, PSRR at 1 kHz would be 75.7, 70.5 and 75.8 dB (scratch runs on the schematic), so the Q3 path now costs under 1 dB at tt and ss.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Unit
   * - PSRR at 1 kHz
     - 73.1
     - 68.9
     - 73.4
     - dB
   * - PSRR, lowest from 10 Hz to 10 MHz
     - 34.5
     - 34.4
     - 32.7
     - dB
   * - Frequency of the lowest PSRR
     - 401
     - 240
     - 508
     - kHz
   * - Line regulation, 1.6 to 2.0 V at 27 C
     - 0.154
     - 0.156
     - 0.164
     - mV/V
   * - Op-amp DC gain, in place
     - 82.5
     - 82.2
     - 78.0
     - dB
   * - First-stage gain A1
     - 61.8
     - 61.0
     - 57.9
     - dB
   * - Op-amp unity-gain frequency in the loop
     - 8.8
     - 8.3
     - 9.3
     - MHz
   * - Op-amp unity-gain frequency alone, inputs driven as the core drives them (row opamp_ugf)
     - 7.58
     - 7.58
     - 7.27
     - MHz
   * - Op-amp unity-gain frequency alone, differential drive
     - 4.31
     - 4.28
     - 4.45
     - MHz

PSRR comes from the psrr bench and the op-amp gains in place from the loop bench of ``signoff run signoff/bandgap.toml``, the op-amp alone from ``signoff run signoff/bandgap_opamp.toml`` (its opamp bench), and line regulation from ``make linereg``, all with the drawn blocks extracted. Line regulation is taken at 27 C with each corner's process and passives, as the VREF change from 1.6 to 2.0 V over 0.4 V, which is 124 to 133 ppm/V. The op-amp alone crosses unity near 7.5 MHz when its inputs move as the core moves them, with a common mode of -1.28 times their difference, but near 4.3 MHz when driven differentially alone: the mirror load's pole near 2 MHz passes only half of the differential current above it. The loop sees the first figure, and the loop bench's own reading of the op-amp in place (gain over the feedback factor) is 8.3 to 9.3 MHz. The rejection is lowest near the loop crossover, where the loop gain has fallen and the Rd0/C1 filter has not yet cut, and it rises again above a few megahertz. Among the crossings of the specification's ranges, PSRR at 1 kHz is lowest at ff, 1.6 V, 100 C (doc/crossings.rst, drawn blocks extracted). There the stretch figure of 65 dB is missed, 60.8 dB. The curvature step took that crossing from 70.1 to 62.8 dB, about 4 dB of it through the Q3 current, and the trim's seventh Rs unit, which lifts VBG by 29 mV and takes that much VSD from the output device at 1.6 V, took it to 60.9 dB.

Before the trim (version 1.1, step 2) the figures were 75.2, 70.4 and 74.8 dB at 1 kHz, 34.8 to 36.2 dB at the worst frequency, and 0.146 to 0.155 mV/V of line regulation. Before the curvature step (version 1.1, step 1) they were 79.6, 75.6 and 79.1 dB at 1 kHz, 37.6 to 38.9 dB at the worst frequency, and 0.079 to 0.082 mV/V of line regulation. Before the cascodes (version 1) they were 56.7, 53.7 and 58.7 dB at 1 kHz, about 14 dB at the worst frequency, and 0.80 mV/V of line regulation at tt. Each set comes from the psrr and linereg benches of its own landing, on the extracted core and pair. Before the five blocks were drawn (version 1.2, step 2) the figures were 74.2, 69.6 and 74.0 dB at 1 kHz and 35.8 to 36.9 dB at the worst frequency.

Power-down and wake-up
----------------------

With PD high the driver turns the beta multiplier off and grounds NBIAS, opens the start-up branch, cuts the op-amp's output stage from VDD and pulls its output to VSS, turns the curvature cell's current source off, and leaves ATEST floating. VBG falls to 0 and VREF follows through Rd0, the tree and the string within a few microseconds. The supply current is then 27.0 nA at the worst corner (ff, 2.0 V, 100 C). The trim's select buffers stay on the supply and keep their state in power-down, and they draw under 1 nA of it. The trim register beside the macro keeps its code through PD and draws another 28.1 nA there (``make trim-pd``, trim register above).

On PD release the bias restarts through its start-up branch, KICK is released once both the bias and VBG are up, the curvature cell follows node B, and VREF settles to 0.5% within 9.2 us at the slowest corner (ss), against 5.0 us before the trim, because the tap and the tree add to Rd0, and 7.6 us before the five blocks were drawn. The DAC can start a burst 10 us after PD falls.

Below the operating supply range VREF is not specified. During a 100 us supply ramp it rises above its final value for a while, by up to 91 mV at ff with the supply near 1.47 V (64 mV at tt, 33 mV at ss), and settles before the supply reaches 1.6 V (startup bench at ramp_us = 100 of ``signoff run signoff/bandgap.toml``). While the supply is too low for VBG to reach its working value, the loop drives the output device's gate N1 down to about 0.3 V. Once the supply passes that level, N1 must climb about 0.7 V, as fast as the small input error lets the first stage pull it, and VBG follows the supply for those 8 us (doc/failures.rst). The trim's seventh Rs unit put VBG 29 mV higher and raised the figure from 34 mV at ff. VREF can also overshoot after a 1 us ramp before it settles, most at the trim's end codes.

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
     - VR3, the emitter node of the sixteen Q2 units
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
     - 35.7
     - 40.2
     - 30.8
     - us
   * - 01 to 11
     - 0.9
     - 1.1
     - 0.7
     - us
   * - 11 to 01
     - 17.2
     - 24.0
     - 8.3
     - us
   * - 01 to 10
     - 12.7
     - 12.7
     - 13.0
     - us
   * - 10 to 00
     - 0
     - 0
     - 0
     - us

The tester must wait at least 100 us after each code change before it reads ATEST or relies on VREF. ATEST then lies within 0.71 mV of the selected node, and VREF has moved by less than 0.1 mV.

Noise
-----

The output noise is set by flicker noise. Below about 10 kHz the kit's pnp 1/f model dominates: the three pnp groups, Q3 among them, give about 90% of the output power at 1 Hz and about 80% at 1 kHz (model bench, tt). Near 30 kHz the op-amp's input pair and loads take over. The curvature cell's own devices give under 1% at every frequency. Above the filter's corner (about 117 kHz at tt at code 0, with the tap and the tree in series with Rd0) the output falls by 40 dB a decade. The poly resistors make thermal noise in ngspice as expected: a lone res_high_po unit (3732 ohm at tt) gives 7.866 nV/rtHz, which is sqrt(4kTR) to six digits.

The 0.1 to 10 Hz noise of 86 uV rms at tt is about 70 ppm of VREF, and no row of the specification bounds it. It was 74 uV rms before the curvature step (``make noise`` on both landings): the correction adds Q3 and carries every pnp's noise with the larger gain of the corrected core. A DAC of 12 bits or more should take it into its error budget, because its peak-to-peak value is above one LSB there.

Layout
------

Every drawn cell has its own klayout.db script in layout/, which places the kit's devices with the matching that the cell needs and wires them with straight metal, and one module of drawing primitives (layout/primitives.py) serves them all. ``make layout`` draws every cell into build/gds. Each cell passes DRC, LVS and extraction in its own sign-off configuration, and the macro's rows simulate the extracted netlists of all seven.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Contents
   * - bandgap_core
     - 203.2 x 206.8 um
     - 42012 um2
     - a 5 x 9 array of the kit's pnp cell, with Q3 in the centre, Q1's two units beside it, the sixteen Q2 units around them and a ring of dummies, so that Q1, Q2 and Q3 share one centroid; seven rows of equal res_high_po units with a dummy at each row end: R1 and R2 interleaved, RCX and RCY interleaved, the seven Rs units spread through the 88 Rg units with one at the centre of the middle row, and R0 and R3 symmetric about the centre; RTL, the lower end of RT, is a port on metal 3 beside VBG for the trim string
   * - bandgap_pair
     - 95.3 x 33.6 um
     - 3200 um2
     - one row of units X A B B A X, each pair unit four 25/4 fingers, inside a substrate tap ring
   * - bandgap_opamp
     - 136.2 x 137.4 um
     - 18717 um2
     - the drawn pair as a subcell; the mirror load as four 10/10 fingers a side, A B B A A B B A on one island with a dummy island at each end; the NBIAS units of the tail, the sink and the cascode bias in one row, X T S T S T S B S T S T S T X, symmetric about the bias unit; the cascodes MC1 and MC2 side by side; the output device as twelve 12/6 fingers; Cc as one 24.5 um MIM square above the pair; every net on one metal-3 riser in a channel at the right
   * - bandgap_bias
     - 109.6 x 28.1 um
     - 3077 um2
     - M5 at the centre of a 5 x 5 array with the eight M6 units round it and a ring of sixteen dummies; M7, M8 and M9 side by side; RB as five 19.1 um segments with a dummy at each end
   * - bandgap_curvature
     - 181.3 x 86.2 um
     - 15629 um2
     - the mirror row D C C P C C D and the cascode row D K K P K K D above it, with MP and MKP on one vertical line; M1 and M2 side by side on a shared tail strip; one resistor row of 79 um segments, RL's five and RZ's sixteen, with a dummy at each end; CL as one 47 um MIM square beside the row, its bottom plate on VB
   * - bandgap_filter
     - 87.3 x 72.3 um
     - 6308 um2
     - Rd0 as five 34 um segments; C1 as a 2 x 2 array of 35 um MIM squares with their top plates on VREF and one bottom plate on VSS
   * - bandgap_pd_driver
     - 12.9 x 11.0 um
     - 142 um2
     - the three inverters in a row, each NMOS under its PMOS, the last one three fingers

A folded resistor keeps its value only if its segments are shortened for the heads that the fold adds: RZ and RB lose about one segment's length to them (doc/failures.rst). The extraction adds about 0.09 fF/um2 from C1's top plate to VSS over the MIM area, 445 fF on VREF in all, and scaled with the area in a variant of 25 um units. That looks like the metal-4 to metal-3 area capacitance counted beside the MIM device, where the top plate screens it. If so, the extracted figures overstate C1 and Cc by about 4% each, which errs on the safe side for filter_tau, vref_tau and opamp_ugf and slightly on the optimistic side for the phase margin. It was not checked further. The placement of each matched group is checked by a test of its script, which must also catch a broken copy: the pair drawn AABB, the mirror load drawn AAAA BBBB, M5 moved off the centre of the M6 units, MP at the end of its row (P C C C C), and the core's Q3 off the centre, RC units paired or unmirrored and Rs units bunched.

.. figure:: figures/layout_blocks.png

   The blocks drawn in version 1.3, step 1, at one scale, left to right: bandgap_opamp, bandgap_bias, bandgap_curvature, bandgap_filter and bandgap_pd_driver, rendered from build/gds (``make layout``, doc/make_figures.py).

The trim register is placed and routed by the stock OpenROAD flow (``make flow``) in 46 x 46 um, and detailed routing ends with no violation (trim register above). The trim string and tree, the test mux and the top level are not drawn yet, and the wiring between blocks is still a list of estimated capacitors in cells/bandgap.spice. The core's rows sit 30 um apart to leave room for the metal-3 tracks between them, so most of its area is routing space. The op-amp leaves room round its rows too: its area is set by the pair, the load and the output device side by side with the riser channel.

Not in this version
-------------------

- A trim of VREF's value. The trim sets the slope only, and VREF's untrimmed sigma stays.
- Layout of the trim string and tree, the test mux and the top level, and a LEF abstract of the macro.

Figures
-------

Every figure is generated by doc/make_figures.py (``make figures``) from the build folders named in its caption.

.. figure:: figures/vref_temperature.png

   VREF against temperature at tt, ss and ff, each at its corner's own supply, with the model dashed. Model bench of ``signoff run signoff/bandgap.toml`` (build/signoff/bandgap/spec/model/CORNER/model_vref.txt), drawn blocks extracted, and model.

.. figure:: figures/psrr.png

   PSRR against frequency at the three corners. psrr bench of the same ``signoff run``, drawn blocks extracted.

.. figure:: figures/startup_wakeup.png

   Start-up from a 1 us supply ramp (left) and wake-up from PD release (right) at tt. startup bench at ramp_us = 1 and wakeup bench of the same ``signoff run``, drawn blocks extracted.

.. figure:: figures/loop.png

   Loop gain and phase at the worst case, ff with TM code 01 and trim code +31: 61.3 deg at 354 kHz. loop bench of the same ``signoff run``, drawn blocks extracted.

.. figure:: figures/vref_histogram.png

   VREF at 27 C over 200 mismatch samples at tt (``make spread`` on version 1.2, step 2, extracted core and pair, not repeated on the drawn blocks) with the model's normal curve (mean and sigma from the model bench of the same ``signoff run``).

.. figure:: figures/trim_histogram.png

   Codes chosen by the tester's procedure (left) and box TC over -20 to 100 C at 1.8 V before and after the trim (right), over 200 mismatch samples at tt on version 1.2, step 2, not repeated on the drawn blocks (``make trim-spread``, build/trim_spread/trim_spread.csv, extracted core and pair) and the model's own 1000 draws (``make model-trim``, build/model/trim/trim_samples.txt, model).

.. figure:: figures/noise.png

   Output noise density at VREF at tt from the noise bench (``make noise``, drawn blocks extracted), with the model's total and its pnp and op-amp parts (model bench of the same ``signoff run``).

.. figure:: figures/layout_core.png

   bandgap_core, rendered from build/gds/bandgap_core.gds (``make layout``).

.. figure:: figures/layout_pair.png

   bandgap_pair, rendered from build/gds/bandgap_pair.gds (``make layout``).

.. figure:: figures/layout_trim_reg.png

   bandgap_trim_reg, 46 x 46 um, placed and routed by the stock OpenROAD flow on sky130hd, rendered from build/flow/results/sky130hd/bandgap_trim_reg/base/6_final.gds (``make flow``).

Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and recomputed its budgets. The table keeps each fault they could show, what was done about it, and the run that now covers it. A second reading of the plan added the case after them, and a review of the layout step, with the working schematic in hand, added the seven after that. The review of version 1.1 and a reading of the landed design added the next four, and the four after them are findings 18 to 21 of the same review, which the curvature step answered. The next seven are findings 23 to 29 of the review of version 1.2, which the trim's first step answered and its second, the register, closed. The two after them came while the register was built: the first from reading the plan's register against a frame cut short, the second from the planted shift-order fault, which read back clean. The seven after them are findings 30 to 36 of the review of version 1.3, which the drawing of the op-amp, bias, curvature cell, filter and PD driver answered, and their figures come from ``signoff run`` in a run of .ci/run on a clean clone of that commit.

Unless a row says otherwise, the figures of the first eleven rows come from the schematic at typical (tt, 1.8 V, 27 C) in ``signoff run signoff/bandgap.toml`` on the first landing. The rows of the layout step quote the run on the commit that drew the core and the pair, in which every row of the macro simulates those two cells extracted. The design runs that no row judges are the make targets named in the table, which call ``signoff sim`` on one bench at one corner.

.. list-table::
   :header-rows: 1
   :widths: 22 8 28 42

   * - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - First stage has no headroom at ss, 1.6 V, -20 C: the standard PMOS threshold reaches about 1.17 V there and leaves the input pair no drain-source voltage.
     - serious
     - Mirror load, second stage and beta-multiplier mirrors on pfet_01v8_lvt.
     - ``make headroom``: smallest VDS - VDSAT of the op-amp and bias devices 178 mV at tt and 228 mV at ss, both on the op-amp tail. The startup row at ss gives 1230.5 mV.
   * - Power-down current at ff, 2.0 V, 100 C: a low-threshold second stage leaks about 1 uA through the VBG pull-down.
     - serious
     - Wide standard-threshold PMOS header in the second stage's source, standard-threshold switches on high-impedance nodes, and L = 0.5 um in the PD driver and decoder.
     - powerdown_current row: 14.7 nA at ff (``make supply-open CORNER=ff`` gives the same with the TM pins open). The supply bench reads 0.45 nA at tt.
   * - Entering code 01 with ATEST at 0 V pulls node X down through the 10 pF pin and can drop the core into its zero state.
     - serious
     - 800 kohm res_high_po in series with each mux path.
     - testmode bench, which enters code 01 from ATEST at 0 V and again from code 11: VBG falls to 1144 mV at tt (1119 mV at ss, 1164 mV at ff) and is back within 0.1% after 33 us (37 us at ss). atest_error row 0.58 mV at tt, 0.73 mV at ss.
   * - Transmission gates do not pass 0.45 to 0.8 V at ss, -20 C, 1.6 V.
     - serious
     - Gates of nfet_01v8_lvt and pfet_01v8_lvt with L = 0.5 um.
     - ``make mux-gate``: largest gate resistance over 0.4 to 0.8 V is 12.8 kohm at tt and 41.3 kohm at ss, against 100 kohm. The series resistor reads 800 kohm at tt and 862 kohm at ss.
   * - The Vref sigma budget does not close with a 70 um2 pair and an offset gain of 11.6 to 13.7.
     - serious
     - Pair of 400 um2 a device (two fingers of 50/4) in a common-centroid quad, long mirror load (40/10).
     - vref_sigma row: 5.17 mV over 30 samples at tt, and 6.96 mV with the core and the eight-finger pair extracted. The model bench steps a source in series with the op-amp's VBE1 input of the whole macro by 1 mV at 27 C: dVREF/dVos is 12.11 at tt against the model's 12.19. The 0.7% between them is the op-amp's finite gain (about 65 dB), which the model carries in the offset in place rather than in the gain. The model's sigma is 6.33 mV at tt, against 6.40 mV over 200 samples (``make spread``).
   * - PSRR at 1 kHz sits at its limit at ss once the resistor and MIM corners slow the op-amp.
     - serious
     - Long pair (L = 4 um) and mirror load (L = 10 um) for A1, and a second stage of 96/4 for gm2 ro2.
     - psrr row on the first landing: 56.6 dB at tt, 53.7 dB at ss, with A1 near 44 dB. Version 1.1 cascodes the input pair and returns the compensation capacitor to the N1-side cascode's source: the psrr row gives 79.6, 75.6 and 79.1 dB at tt, ss and ff, extracted. ``make opamp-ac``: A1 61.4 dB, gm2 ro2 51.2 dB, op-amp unity-gain frequency 12.2 MHz at tt; A1 60.6 dB and gm2 ro2 47.6 dB at ss. The steps to this design are in doc/failures.rst.
   * - The planted R0 fault cannot move the row it names, because the row is judged on the extracted core.
     - serious
     - The circuit fault that moves the model is the op-amp load one finger wider. A fault in the drawn core is planted in schematic and layout together. Resistor units are R3/4.
     - Faults check of ``signoff run``: the three circuit faults are caught in signoff/bandgap.toml and the layout fault by lvs in signoff/bandgap_core.toml (rows of the layout step below). Fault opamp_load_wide_model runs ``make model-typical`` on the patched copy: the model's Vref at 27 C is 1183.9 mV, outside 1205 to 1265 mV, with an offset in place of -3.87 mV.
   * - Curvature is larger than planned: the kit's pnp bows the first-order core by about 2.3 mV.
     - minor
     - None in this version. The offset drift is budgeted at 0.28 mV referred to the input.
     - tc row: 15.2 ppm/C at tt, 15.3 ppm/C at ss and 16.1 ppm/C at ff, with a spread of 2.25 mV at tt, extracted, with the cascoded op-amp of version 1.1. The model bench gives 15.2, 15.4 and 16.1 ppm/C at each corner's own supply. The 15 ppm/C stretch row is missed and listed.
   * - Nominal VREF sits at 1.234 V, so a window around 1.21 V leaves no room above the null.
     - minor
     - Windows centred on 1.234 V, and the systematic offset kept small by sizing the second stage for the load's current density.
     - vref_typical row: 1231.5 mV (version 1.1, extracted). The op-amp's offset in place is -4.8 uV at tt (model bench).
   * - An open TM pin can drift into code 01 or sit at mid-rail and draw crowbar current.
     - minor
     - Eight long NMOS in series on each TM pin, gate at VDD, about 0.5 uA with the pin driven high.
     - ``make supply-open``: with both TM pins open, 29.1 uA active and 1.7 nA powered down at tt, the same as with the pins driven low (version 1.1).
   * - The wake-up and PSRR rows can pass on a dead reference: VREF settles to a wrong value within 20 us, and a core stuck at zero current still rejects the supply by some 80 dB.
     - serious
     - The wakeup, psrr, loop, supply and testmode measurements print no figure unless settled VREF lies in the vref_corners window, 1185 to 1285 mV. The noise bench and the model's noise figures follow the same rule.
     - Measurement tests (a dead wake-up prints no figure). On a copy with the bias start-up device removed, the wakeup bench printed no figure, with VREF settled at 1790.6 mV at tt.
   * - The start-up fault passed the startup row: with the start-up pull-down on the multiplier's NMOS gate, VREF settles near 1.79 V within a few microseconds and the measurement timed settling to that wrong value.
     - serious
     - The startup measurement prints vref_mv always and t_start_us only when settled VREF lies in 1185 to 1285 mV.
     - Fault startup_pulldown_nmos on spec:startup, caught. With the op-amp of version 1.1, VREF settles at 1791.6 mV at tt, 1593.5 mV at ss and 1988.1 mV at ff after the 1 us ramp, with no t_start_us (``signoff sim signoff/bandgap.toml startup --corner tt,ss,ff --at ramp_us=1`` on a patched copy, extracted). Two measurement tests (a start-up to 1.79 V and a good one).
   * - The pair's limit had been derived from the PTAT gain, 9.5, instead of the offset gain, 12.2.
     - serious
     - Locked pair_offset_sigma limit of 0.98 mV.
     - pair_offset_sigma row in signoff/bandgap_pair.toml: 0.481 mV over 30 samples at tt, extracted. In version 1.1 the pair bench holds both drains at 0.61 V, where the cascodes hold them, and gives 0.481 mV. The curvature strings raised the offset gain to 18.2 (the macro's own figure in the model bench), so the locked 0.98 mV no longer follows from 12 mV over the gain (that would be 0.66 mV). The pair was doubled to eight fingers a device and reads 0.190 mV over 30 samples (0.248 mV over 200 samples in a design run), and vref_sigma reads 6.63 mV.
   * - A load fault of one finger in twenty stays inside the nominal window (about 1212 mV).
     - serious
     - The fault widens the output-side load by 10% (w = 44 for 40). XML2 is one w = 40 device in the schematic, so the patch widens that device rather than adding a finger.
     - Fault opamp_load_wide on spec:vref_typical, caught. VREF falls to 1184.2 mV at tt, below the predicted 1193 mV (``signoff sim signoff/bandgap.toml startup --corner tt --at ramp_us=1 --samples 0`` on a patched copy). Version 1.1 row below.
   * - Shared-diffusion end dummies of the pair carry D1 and fail LVS against dummies wholly on VSS.
     - serious
     - The pair's end dummies sit on their own diffusion, one 25/4 finger at each end with every terminal on VSS, and the schematic carries the same two.
     - lvs of bandgap_pair: 8 devices on each side after the dummies are dropped, the circuits match.
   * - Nothing in sign-off judges placement.
     - serious
     - A test of the layout script's own placement: the centroids of Q1 and of the Q2 units, of each pair device against the centre of its row, R1 and R2 alternating, the dummy rings and row ends. With curvature correction it also checks Q3 at the common centroid of Q1 and Q2, RCX and RCY alternating about the array centre, and the Rs units sharing the Rg centroid.
     - tests/test_core_placement.py and tests/test_pair_placement.py. A copy of the script patched to draw the pair as AABB is caught, with both devices off centre, and so is a broken copy for each of the new rules (tests/cases/core_*.patch).
   * - A crossing case that failed and was mended outside signoff/ would never be rerun.
     - minor
     - A mended crossing becomes a row of a configuration under signoff/.
     - ``make crossings`` (doc/crossings.rst): no block stopped working and no row was missed at the four crossings, so no row was added. The worst case was PSRR at 52.7 dB at ff, 1.6 V, 100 C, schematic. With the cascoded op-amp of version 1.1 the same crossing gives 70.1 dB, still the lowest, and no row is missed.
   * - The core_tc sweep can cost hundreds of thousands of operating points with a fine VBG step.
     - minor
     - VBG in 0.5 mV steps from 1.1 to 1.4 V at 25 temperatures, with the crossing of VY and VBE1 interpolated.
     - core bench: 15,025 points in 0.7 s a corner. core_tc read 15.4, 15.0 and 16.3 ppm/C at tt, ss and ff, extracted, before curvature correction, and reads 5.20, 5.59 and 6.40 ppm/C with it.
   * - The planted load fault no longer applies to a split-length load, and widening one half moves the composite by only about 5%.
     - serious
     - The landed op-amp keeps one 40/10 load device a side, because the split-length load was tried and set aside (doc/failures.rst), so the patch still widens XML2 by 10%. The prediction comes from the new nominal: 1231.5 mV less 12.2 times the 3.9 mV offset that a 10% mirror imbalance needs at the pair, about 1184 mV.
     - Fault opamp_load_wide on spec:vref_typical, caught. VREF fell to 1183.9 mV at tt (``signoff sim signoff/bandgap.toml startup --corner tt --at ramp_us=1 --samples 0 --schematic`` on a patched copy). Fault opamp_load_wide_model: ``make model-typical`` on the patched copy gave 1183.9 mV, with an offset in place of -3.87 mV. With curvature correction the offset gain is 18.2, and the same runs give 1165.7 mV for the macro and the model alike, against 1233.6 mV clean.
   * - The tc measurement accepted any VREF above 1.0 V, so the start-up fault (VREF near 1.79 V) met the tc row and even the stretch row (14.1 ppm/C at tt).
     - serious
     - tc gives no figure unless every temperature point lies in 1185 to 1285 mV and VY is within 5 mV of VBE1. The bench now saves VBE1 and VY.
     - Fault startup_pulldown_nmos_tc on spec:tc, caught. On the patched copy the tc bench printed no figure at tt, ss and ff, with 16, 21 and 17 of the 25 points near 1.79 V (``signoff sim signoff/bandgap.toml tc --corner tt,ss,ff``, extracted). The other points of the DC sweep fall on the working state, because the faulty circuit has more than one DC solution. On the working design VY stays within 10 to 11 uV of VBE1 at every corner (tc bench of ``signoff run signoff/bandgap.toml``). Three measurement tests: a curve at 1.79 V, a curve with VY 40 mV off VBE1 and a curve with one point out of the window.
   * - ``make headroom`` stopped at every corner, because its bench names the pair's schematic devices and the rows simulate the extracted pair.
     - minor
     - The target runs on the schematic (``--schematic``), and its device list includes the cascodes and their bias.
     - ``make headroom CORNER=ss``: least VDS - VDSAT 195 mV, on the N1-side cascode. ``CORNER=ff``: 78 mV, on the op-amp tail.
   * - On a fresh clone, ``make sim``, the README's first command, stopped because the layout had not been drawn.
     - minor
     - Every target that simulates the drawn cells draws the layout first, and CI runs ``make sim`` and then ``make test`` on its fresh clone.
     - .ci/run.
   * - Finding 18: any curvature correction lowers the voltage at which the first-order null falls, and the locked windows do not move.
     - serious
     - Scaled correction with like resistors: Rs from VBG to node B and Rg from B to VSS, 6 and 88 res_high_po units, so that VBG = VB (1 + Rs/Rg) + Rs (I1 + I2), re-nulled with R0 of 2 units. The core's own null sits near 1155 mV, and the ratio lifts it by 6.8%.
     - vref_typical and vref_corners: 1233.6, 1233.6 and 1232.6 mV at tt, ss and ff (``signoff run signoff/bandgap.toml``, extracted core and pair), at least 31 mV inside both windows. The core bench finds the null at every temperature inside its 1.1 to 1.4 V sweep.
   * - Finding 19: the plan's curvature numbers were about twice too optimistic.
     - serious
     - The correction was sized on the kit's own devices (doc/failures.rst, curvature). A T ln T term lowers the re-nulled VBG by its coefficient times VT0 whatever its linear part, and the uncorrected core bows by 4.5 to 5 times the bow of VT ln T, so a full correction costs about 120 mV. The landed core removes about two thirds of the bow.
     - tc row: 5.19, 5.75 and 6.39 ppm/C at tt, ss and ff, and tc_typical_stretch met (``signoff run signoff/bandgap.toml``, extracted). core_tc: 5.20, 5.59 and 6.40 ppm/C. Over 200 mismatch samples at tt (``make tc-spread``, extracted) the TC runs from 3.2 to 35.3 ppm/C, mean 10.7, sigma 5.4.
   * - Finding 20: the model took the first R0 unit as the only resistor and scaled every string by it, so it could follow neither new strings nor a second resistor type.
     - serious
     - The model reads each string's own devices and sizes, simulates one unit of each type over temperature, takes mismatch per string and per type, simulates Q1, the Q2 group and Q3 over current and temperature, and takes I3 from the curvature cell simulated in place. It stops with a clear error on a type that the kit gives no mismatch term, because no cited matching figure is in the project, and no core string uses such a type.
     - model_agreement: 0.26, 0.40 and 0.13 uV at tt, ss and ff (model bench of ``signoff run signoff/bandgap.toml``, extracted core and pair). tests/test_model.py reads a core with two resistor types in R0 and the new strings, and checks the curvature branch against a closed form with ideal exponential pnps.
   * - Finding 21: unlike resistors tilt the TC at the resistor corners, in ways no kit corner shows.
     - serious
     - No n-diffusion is used. Every string of the core is res_high_po of one unit size. RZ in the curvature cell is res_high_po at w = 0.69 um, because a 0.35 um RZ moved 3% against R3's units at the ss and ff corners.
     - tc row at ss and ff (5.75 and 6.39 ppm/C) and ``make crossings`` (doc/crossings.rst): 4.9 to 6.4 ppm/C at the four crossings, schematic.
   * - Finding 23: with the string next to node A, or with R0 left at its length, code 0 sits off the null.
     - serious
     - The summed current now flows through Rs, so RT is the two Rs units next to VBG and Rs grew from six to seven units. The string is about twelve times RT, and its six units next to RTL carry no tap, so the middle tap sits six Rs units above node B, as VREF did before the trim, and the step stays under 1 mV (doc/failures.rst, trim).
     - Every untrimmed row runs at code 0. vref_typical reads 1233.4 mV and tc 5.3, 6.2 and 6.1 ppm/C at tt, ss and ff (``signoff run signoff/bandgap.toml``, extracted core and pair), against 1233.6 mV and 5.2, 5.7 and 6.4 ppm/C before the trim. core_tc judges the code-0 tap through a stand-in for the string: 5.9, 6.8 and 5.3 ppm/C on the extracted core.
   * - Finding 24: at the end codes C1 loses the tap's resistance, and the loop's phase margin falls where no row looked.
     - serious
     - The tree (about 22 kohm at ss, -20 C, 1.6 V) and Rd0 stay near 100 kohm together, and the string's units are 3.8 um long, so the filter's time constant at the middle tap is 1.69 us at ss against the 2 us bound (``make trim-taps``, extracted core and pair). The loop bench takes the code as a parameter.
     - phase_margin_trim, worst over the TM codes: 66.5, 70.4 and 62.1 degrees at tt, ss and ff, at code +31 (``signoff run signoff/bandgap.toml``, extracted core and pair), against 67.1, 70.9 and 62.9 at code 0.
   * - Finding 25: the register is volatile, so a trimmed die returns to its untrimmed TC at every power-on reset.
     - serious
     - The datasheet's trim section says that the code is volatile, that the tester also writes it into the chip's own non-volatile store, that the chip's controller rewrites and reads it back after every reset, and that the trimmed figures hold while that code is in force.
     - Datasheet, trim register and tester procedure. trim_write reads every frame back on SDO with the register as the flow's standard cells: 8 of 8 frames at tt, ss and ff (``signoff run signoff/bandgap.toml``, extracted core and pair).
   * - Finding 26: with nominal devices code 0 is already the best, so tc_trimmed could not fail with a procedure that never moves the code.
     - serious
     - The trim bench starts its readings from codes -12, 0 and +12 and prints the worst trimmed TC of the three. Codes +12 and -12 leave about 21 and 23 ppm/C at tt, interpolated between codes 8 and 16 on either side in a scratch deck of the schematic, above the 20 ppm/C limit.
     - tc_trimmed: 5.8, 5.2 and 5.2 ppm/C at tt, ss and ff (same run). From starts -12 and +12 the procedure chose the code it chose from 0, or one step beside it, at every corner.
   * - Finding 27: errors of one sign on VBE1 and VBE2 cancel in the die temperature.
     - minor
     - The trim bench adds 20 uV to each reading with VBE1 and VBE2 of opposite signs, every sign reversed at the second insertion, and runs both patterns. The readings then move each die temperature by 0.22 K and the slope by up to 0.63 uV/C, about 0.3 step.
     - trim bench, codes of each start and pattern (code_start_m12_a to code_start_p12_b): with nominal devices the two patterns chose 0 and +1 at tt and the same code at ss and ff (same run), and tc_trimmed_mismatch reads 9.3 ppm/C at worst over 30 samples.
   * - Finding 28: a step of 1 mV or less at 27 C grows past 1 mV when hot.
     - minor
     - The rule is 1 mV or less at 27 C. The step is a ratio of like resistors times the branch current, so it is PTAT in shape and no corner moves it at 27 C.
     - ``make trim-taps``, extracted core and pair: 0.917, 0.916 and 0.917 mV at 27 C at tt, ss and ff, and 1.06 mV at 90 C at tt.
   * - Finding 29: a procedure that powers up with RSTN released never resets the register.
     - minor
     - The datasheet's procedure powers up with RSTN low and releases it once VDD has settled, with SCK low. The register's reset is asynchronous.
     - trim_write ramps the supply from zero with RSTN low and releases it at 12 us, and code 0 holds until the first load edge (code_errors 0 at every corner, same run). trim_reset_unknowns: 0 unknown output bits after RSTN with every other input unknown (trim_logic bench in Icarus).
   * - The plan's register, a shift register copied into TRIM on the load edge, loads whatever six bits a cut frame leaves in it, part old code and part new, and the tree takes that tap.
     - serious
     - A three-bit count of the bits shifted since the last load edge. A load edge after fewer than six bits keeps the code in force, and after more the last six count, so that a byte-wide master can lead with two pad bits.
     - trim_logic_failures: 0 mismatches over frames of 0 to 5 and 7 to 16 bits against the testbench's own model (trim_logic bench). trim_write sends a frame of four bits, and -22 stays in force at every corner (code_errors 0, ``signoff run signoff/bandgap.toml``).
   * - SDO reads the code back through the same shift path that wrote it, so a register that shifts in the wrong order reads back exactly what was sent while TRIM holds the code bit-reversed.
     - serious
     - The tester's procedure checks VREF at the second insertion against the step expected after every write, and the datasheet says that read-back confirms the code held and VREF confirms the tap.
     - trim_logic compares TRIM itself after every edge: the planted fault trim_reg_shift_order gives 7070 mismatches. trim_write judges each code by its settled VREF, and the planted fault trim_select_swap, levels 2 and 3 of the tree swapped, gives 4 code errors at tt, ss and ff.
   * - Finding 30: the loop bench read the output device by name (@m), and extraction renumbers devices, so the loop rows would have stopped once the op-amp was drawn.
     - serious
     - The gm2 ro2 print moved to the headroom bench, which runs on the schematic (``make headroom``, ``make crossings``), before the op-amp's layout key went in. No deck that CI runs reads a device by name.
     - phase_margin and phase_margin_trim on the drawn op-amp: 63.6 and 62.9 degrees at worst, at ff (``signoff run signoff/bandgap.toml``). ``make headroom CORNER=ss``: gm2 ro2 46.1 dB.
   * - Finding 31: the model's offset-gain run splices a source into a copy of the schematic body, which ngspice ignores once the netlist defines an extracted body.
     - serious
     - Not met in this step, because the body is not drawn yet and its schematic copy is still the one that runs. The offset deck's own renamed level is built with the drawn macro in step 2.
     - model_agreement on the drawn blocks: 0.009, 0.011 and 0.007 mV, and the model's macro offset gain 18.16 against 18.18 from its equations (model bench of the same run). The top level stays on signoff/pending until it is drawn.
   * - Finding 32: filter_tau judges Rd0 and C1 alone, and cannot see the tap and the tree, which carry part of the 2 us bound.
     - serious
     - A macro row vref_tau, the time constant of the whole output path from VREF's output impedance at codes -32, 0 and +31, from the trim_steps bench.
     - vref_tau: 1.44, 1.79 and 1.03 us at tt, ss and ff. filter_tau on the drawn filter alone: 1.02, 1.25 and 0.82 us.
   * - Finding 33: each drawn block adds a configuration, and the Makefile ran the configurations one after another.
     - minor
     - ``make signoff`` runs the drawn blocks' configurations beside the macro's at the lowest priority, and the noise bench beside the sign-off. The tree-swap fault moved to the seconds-long trim_steps bench, and the model and trim_steps benches take nodesets in place of gmin stepping.
     - The README's CI note, with the times measured.
   * - Finding 34: under a layout fault only nets labelled in the top cell can be probed, and four benches read inner nets of the body.
     - minor
     - For step 2, where the body is drawn. In this step the macro's benches probe inner nets of the schematic body, which is not drawn. Of the block benches only the curvature bench probes an inner net of its drawn cell (v(xdut.z)), and no fault is planted in that cell's layout.
     - The core's layout fault (a Q2 unit on Q1's emitter) is caught by LVS of bandgap_core.
   * - Finding 35: a tighter pair limit would revise a locked limit.
     - minor
     - The row stands as locked, and vref_sigma binds the spread.
     - pair_offset_sigma: 0.19 mV against 0.98 mV. vref_sigma: 5.85 mV over 30 samples against 12 mV.
   * - Finding 36: trim_step must judge steps down as well as up.
     - minor
     - The bench prints the largest absolute step, and a test of the measure feeds it a sweep whose largest step falls.
     - trim_step: 0.918, 0.917 and 0.917 mV at 27 C. The planted tree swap raises it to 6.42 mV at every corner (faults check of the same run).
   * - The curvature cell's own loop had no compensation and 7.8, 5.3 and 11.5 degrees of margin.
     - serious
     - RL and CL lag Z, with CL returned to VB.
     - curvature_phase_margin: 61.3, 60.2 and 60.7 degrees (``signoff run signoff/bandgap.toml``).
   * - The datasheet set a 50 us wait after a test-mode change and denied overshoot after a 1 us ramp.
     - minor
     - A 100 us wait; the overshoot is stated.
     - The testmode bench reads each code after a 100 us dwell.

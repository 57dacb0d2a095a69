Design failures
===============

Each failure met while building, with its cause and fix. Figures up to the drawing of the core and pair are from the schematic.

Bias current six times too high
  The first beta multiplier ran at 12.7 uA a branch instead of 2 uA, and the macro drew 120 uA at tt. Its resistor had been sized with the weak-inversion formula, but M5 and M6 sit in moderate inversion at that current. The resistor was made 0.69/100 um on res_high_po, which gives 1.8 uA at tt and 1.5 uA at ss.

Systematic offset of 2.3 mV
  With the second-stage PMOS at 40/1 its VSG was 226 mV below that of the mirror load, so the first stage had to unbalance by 2.3 mV to hold it, and VBG sat at 1.260 V. The second stage was sized for the load's current density and length class (now 96/4 against a 40/10 load), which leaves a systematic offset of a few tens of microvolts.

PSRR 48.4 dB at ss
  The first closed loop missed the 50 dB row at ss. Moving to a 50/2 pair and a 1 pF compensation capacitor raised the crossover but lowered the rejection to 46.9 dB, because the 1 kHz figure is set by the DC loop gain, then 34 to 36 dB. The pair's gds held A1 near 40 dB, and the second stage, loaded by the core's 45 kohm, added little. Lengthening the pair to 4 um and the load to 10 um, and widening the second stage to 96/4, brought the row to 53.7 dB at ss.

Wrong sign convention of Tian's probe
  The first loop-gain formula gave 0.11 on a test loop whose gain is 909. The current and voltage runs had the opposite orientation to the formula's source. The probe's orientation is now fixed in the measurement and checked against a loop of known gain in the tests.

Op-amp gain read from the voltage run
  Dividing the op-amp output by its input difference in the voltage-injection run gave 84 dB, which is meaningless for a stage with a current output. The op-amp gain is now taken as the loop gain over the feedback factor, the latter read from the current run.

Power-down current read from ringing
  The supply bench first gave -1.77 nA at tt. The trapezoidal rule rang at plus and minus 1.8 uA from step to step in the supply current, and the window average was the small remainder. The bench now uses Gear integration and reads 0.45 nA at tt and 14.7 nA at ff.

PD driver leakage
  The first PD driver, at L = 0.15 um, leaked 250 to 830 nA at ff, 2.0 V, 100 C, most of the 1 uA power-down budget. Every device of the driver and the decoder now has L = 0.5 um, and the driver leaks under 0.1 nA.

Model that does not converge
  nfet_01v8 at W = 0.42 um, L = 20 um found no operating point at ss with its drain and source together and its gate high (timestep too small in ngspice 45). The TM pull-downs use L = 15 um.

Drawing the core and the pair
-----------------------------

Extracting the core and the pair (capacitance only) moved PSRR by at most 0.06 dB and wake-up by at most 0.07 us, and left TC as it was, so no row moved after extraction. The failures below were all in DRC.

pnp collector taps too close
  Placed at their 6.7 um size, the kit's pnp cells put the collector taps of neighbours 0.26 um apart, against the 0.27 um that the tap spacing rule asks. The array pitch is 6.8 um, and li1 and psdm close the 0.1 um seams so that every collector ring still joins its neighbours.

Contact spacing lost to rounding
  The first core drawing had 260 mcon spacing errors of 0.185 um against 0.19 um. Each cut's position was rounded to the 5 nm grid on its own, so floating-point error left some gaps a grid step short. The layout script now rounds the first cut once and steps by an exact number of grid units.

Pair diffusion too far from a tap
  The first pair drawing failed Magic's latch-up rule that n-diffusion lies within 15 um of a p-tap. With 25 um fingers and the buses between the row and the tap ring, the middle of the row sat about 16.4 um from the tap. The ring now runs inside the buses, 1.5 um below and 1 um above the diffusion. Its crossed sides are tap and li1 alone, and the drain strips and gate stubs cross them on met1.


Model
-----

The model met the transistors within a few microvolts at the first full run, so no row moved. The failures below were in the model's own runs.

Op-amp copies that took four minutes
  The first offset-sigma deck held 100 copies of the op-amp in one ngspice run. ngspice spent 241 of its 246 s expanding subcircuits, because every sky130 MOSFET instance carries its own binned model cards and the expansion grows with the square of the copies (10 copies took 6.5 s, 40 took 42 s). The model now runs five decks of 20 copies with seeds 1 to 5, and the whole bench takes about 13 s a corner.

Mismatch that did not switch on
  Run alone on the kit's library, the model first read an offset sigma of exactly zero. The deck set MC_MM_SWITCH to 1 before ``.lib ... tt``, whose section sets it back to 0. The standalone run now takes the kit's tt_mm section for its mismatch decks, and the model fails when any set of copies shows no spread.

Load fault reported as a dead macro
  On the op-amp load fault the standalone run first stopped in its noise run, whose operating point (1184.2 mV) lies outside the working window, before it could judge the model's Vref. Like the noise bench, the model now prints no noise figure for a macro that is not working, and the window check on Vref at 27 C decides the run.


Supply rejection
----------------

Version 1 missed the 65 dB stretch row for PSRR at 1 kHz at every corner (56.7, 53.7 and 58.7 dB). Three op-amp changes were tried, each on the schematic in a scratch copy of the psrr and loop benches with the op-amp variant in place (not kept in the repository). The third is the landed design.

Dominant supply path
  A scratch AC run fed the mirror load, the second stage and the bias from three separate supplies at tt. The load's path alone gave -22.4 dB at VREF and the second stage's alone -22.4 dB, with opposite signs, and together -56.6 dB. The bias path gave -70.4 dB. So N1 follows VDD and the two paths cancel, and what is left is the Miller capacitor's current. With N1 moving with VDD and VBG held by the loop, Cc draws a current from N1 that grows with frequency, and only the input pair can supply it. That makes PSRR about the loop crossover over the frequency, 520 kHz over 1 kHz or 54 dB, in any scheme whose capacitor returns to a node that follows VDD.

Attempt 1: split-length load, 56.2 dB at ss
  XML1 and XML2 were each split into two 40/5 halves, with Cc moved to the mid node of the N1 half and the nulling resistor removed. With 1 pF the crossover rose from 0.52 to 0.91 MHz and PSRR reached 59.8 dB at tt and 56.2 dB at ss (phase margin 61 and 65 degrees). With 0.25 pF the crossover reached 1.5 MHz and PSRR 61.8 and 57.7 dB, at 41 degrees. Each step gained less, because the rejection at low frequency (62.6 dB at tt, 58.6 dB at ss) capped it. The mid node still follows VDD through the upper half, so the capacitor's current remains.

Attempt 2: cancelling capacitor on the mirror, 58.6 dB at ss
  A second 1 pF from D1 to VSS makes the diode side draw the same current as Cc when VDD moves, and the mirror then supplies Cc's current into N1. PSRR became nearly flat up to 10 kHz at 62.6 dB at tt and 58.6 dB at ss, the low-frequency floor. That floor is the first stage's gain over the second stage's own rejection, about beta A1 / (1/(gm2 ro2) + the tracking error of N1). A1 was 43 dB at ss, set by the input pair's own output conductance (321 nS a side against 44 nS for the load), so more rejection needed more A1.

Attempt 3: cascoded pair with cascode compensation, 75.6 dB at ss
  The pair had 0.5 V of VDS - VDSAT at ss, 1.6 V, -20 C, which leaves room for an NMOS cascode. The cascode gates sit one standard-threshold VGS above TAIL, so the pair keeps about 0.3 V at every corner. Cc moved to the source of the N1-side cascode, which is referred to the tail rather than VDD, so it draws no current when VDD moves. In ``signoff run signoff/bandgap.toml`` on the extracted core and pair, A1 rose to 61 dB, the op-amp's DC gain to 82 dB, and PSRR at 1 kHz to 79.6, 75.6 and 79.1 dB at tt, ss and ff. The lowest rejection over frequency rose from 14 dB to 38 dB. With 1.0 pF the phase margin was 57 degrees at ff, so Cc is 1.2 pF (60.5 degrees). A 96/4 output device left 67.8 dB at the ff, 1.6 V, 100 C crossing, where it has only 0.37 V of VSD and a gm2 ro2 of 35 dB. At 144/6 the same crossing gives 70.1 dB.


Curvature
---------

The curvature step was designed on scratch decks in build/ (not kept in the repository): a semi-analytic solver of the core's equations fed with the kit's pnp and resistor data, and ngspice decks of the core with an ideal op-amp, then the macro's benches on the schematic. The landed design's figures come from ``signoff sim signoff/bandgap.toml BENCH --corner tt,ss,ff`` on the extracted core and pair.

A full correction costs 120 mV, not 54
  A term c VT ln(T/T0) added to VBG lowers the re-nulled VBG by c VT0 whatever its linear part, because the re-null removes its slope along with it. The uncorrected VBG bows by 4.5 to 5 times the bow of VT ln T over -20 to 100 C (the kit's pnp has an XTI of 5, and its beta moves with temperature), so a full correction lowers the null by about 120 mV, twice the plan's figure. The landed core removes about two thirds of the bow, and its own null sits near 1155 mV. Rs/Rg = 6/88 lifts VBG back to 1233.6 mV at tt.

Correction that stopped growing with a smaller RC
  With Q3 at about the Q1 current (3.6 uA), RC of 4, 8 and 16 units all left 10 to 11 ppm/C at tt in the ideal-op-amp decks. The injected current is (VBE1 - VE3)/(RC + 2 VT/I3), so once RC falls to a few times Q3's own emitter resistance the term no longer grows, and it also picks up the opposite curvature of VT/I3. Q3 now runs at 6.8 uA from a 4:1 mirror, and Q1 is two units, so VE3 sits above VBE1 and the current flows from Q3 into the branches.

Offset gain of 21 and a Vref sigma of 12.1 mV
  The first schematic (R1 = R2 = 16, Rs 9, RC 10 units) gave 3.8, 4.6 and 3.2 ppm/C at tt, ss and ff, but vref_sigma read 12.1 mV over 30 samples against a limit of 12. The RC strings load X and Y, and they load Y, which sits above R3, much more than X. By hand, the loop's feedback factor fell from about 0.08 to 0.045, and in the ideal-op-amp deck the offset gain rose from 12.2 to 20.9. R1 and R2 went back to 24 units with Rs at 6 and RC at 16 (offset gain 18.1 in that deck, and 18.2 for the macro in the model bench), and the input pair was doubled to eight fingers a device. pair_offset_sigma is now 0.19 mV over 30 samples (0.25 mV over 200), and vref_sigma is 6.63 mV on the extracted core and pair.

Supply ripple through the Q3 current
  With MC feeding VE3 directly, PSRR at 1 kHz fell to 63.5 dB at ss on the schematic, against 70.5 dB with the curvature cell on a clean supply. MP sat at the edge of saturation at 1.6 V, -20 C, with a different VSD from MC, so the amplifier held MP's current while MC's moved with VDD. Equal cascodes on MP and MC, gated from a tap at 47% of RZ, gave both the same VSD at ss, and MP and MC went from 8/16 to 16/8 for more VSD margin: 74.4, 69.4 and 71.6 dB at tt, ss and ff, extracted. The tap falls with VB while the cascodes' VSG falls faster with temperature, so the MP-side cascode entered triode when hot (its VDS - VDSAT was -174 mV at ff in ``make headroom``). The cascode gate now comes from a wide-swing bias, a narrow diode-connected PMOS below VDD fed from NBIAS, so MP keeps 130 mV of margin at ss and more elsewhere. PSRR at 1 kHz is 75.2, 70.4 and 74.8 dB, within 1 dB of the clean-supply figures at tt and ss.

RZ on narrow poly
  RZ first had w = 0.35 um. The kit's ss and ff corners widen poly by 0.011 um, which moves a 0.35 um resistor about 3% against R3's 1.41 um units and tilts the correction. In the solver TC at ss and ff rose to 5.9 and 7.1 ppm/C against 2.1 and 2.8 with RZ of R3's own units. RZ is now w = 0.69 um, 1280 um long, which halves that error without 170 units of the core's size.

Supply current of 40.5 uA
  RG and the curvature cell added about 12 uA. RG draws about 3 uA from VBG through the output device, so the op-amp's sink went from eight NBIAS units to six. The output device keeps its step-1 current, and the macro draws 39.0 uA at tt with the cascode bias of the curvature cell.

Trim
----

The trim was designed on scratch decks of the macro's schematic in build/ (not kept in the repository), then on the trim_taps design deck (``make trim-taps``) and the trim bench.

Step of 1.1 mV across two bare Rs units
  The plan sized the step for R0 units that carry 7.2 uA. Rs carries the branches' current and Rg's together, about 10 uA, so a unit of Rs drops 35 mV at 27 C. Sixty-four taps across two bare units would have stepped by 1.1 mV at 27 C, over the 1 mV rule. The string is now about 12 times RT, so it loads RT to 0.92 of its value, and its six units next to RTL carry no tap. The middle tap then sits one Rs unit above RTL, where the untrimmed design took VREF, and the step is 0.917 mV at 27 C (``make trim-taps`` on the schematic). Code 0 gives 1233.3 mV and 5.3 ppm/C at tt, against 1233.6 mV and 5.2 ppm/C before the trim.

Core row that judged VBG
  The core's bench found the VBG of the null, and with the seventh Rs unit VBG sits 32 steps above the code-0 tap. Its box TC read 54.2, 52.4 and 56.6 ppm/C on the schematic against a limit of 40. The core has no tap of its own, so the core bench now hangs a kit-resistor stand-in for the string across RT and judges the code-0 tap at the null: 5.9, 6.8 and 5.3 ppm/C on the schematic. It still prints the VBG figure as vbg_tc_ppm.

Headroom bench on stale device names
  ``make headroom`` stopped at every corner, because the pair was redrawn with eight fingers a device and the bench still named the old devices. It names the first finger of each side now. At ss the output device keeps 221 mV of VDS - VDSAT with VBG 29 mV higher, against 247 mV before the trim.

Core ring drawn narrower than written
  The pair's ring width constant shared its name with the core's, and being defined later it drew the core's VSS ring 0.6 um wide instead of 1.0 um. DRC passed either way. The constants now have their own names, and the core's ring is 1.0 um.

Power-down current of 418 nA
  ``make crossings`` read 418 nA of power-down current at ff, 2.0 V, 100 C with high passives, against 25 nA before the trim. The trim cell drew 393 nA of it, all in its twelve select buffers: standard-threshold inverters at L = 0.15 um leak about 33 nA each there, and they stay on the supply in power-down. At L = 0.5 um the same inverters leak under 10 pA each, and the trim cell draws 0.7 nA in power-down at ff (scratch deck on the schematic, ff, 2.0 V, 100 C).

Codes chosen 0.8 step low
  The procedure first took the die temperature from the ideal VBE1 - VBE2 = (kT/q) ln 8. With the kit's pnp the difference read on ATEST is 1.2 to 1.4% larger on the schematic, so the die read 3.4 K high at 27 C and about 4.6 K high at 90 C. Through the target's curvature term and the wrong span, the trim bench's codes came out about 0.8 step low on the schematic (tc_trimmed 6.32, 6.17 and 6.09 ppm/C at tt, ss and ff, against 5.33, 5.18 and 5.16 at the best codes). The thermometer is now a line fitted to VBE1 - VBE2 on ATEST from 20 to 100 C (``make trim-taps``, within 0.03 K), and tc_trimmed is 5.81, 5.18 and 5.16 ppm/C on the extracted core and pair.

Trim register
-------------

The register was built on the stock OpenROAD flow (``make flow``), its Icarus bench and the trim_write bench, one corner at a time with ``signoff sim``.

Flops that changed state with the clock at rest
  The first trim_write runs at ff (2.0 V, 100 C, and also at 27 C) printed code_errors of 14 and 11, with the step between the end codes near zero. Flops of the register changed state while SCK stood still: under the trapezoidal rule master latches flipped at the falling SCK edge, and under Gear slave latches flipped just before the rising edge. A lone dfrtp_1 at ff toggled correctly, the register alone without the macro showed the fault, and tt at 100 C was clean. A static latch jumped state within one 0.13 ns step with its inputs at rest, so we take it for a numerical fault at the configuration's reltol of 1e-4. The trim_write deck now sets reltol = 1e-5 with KLU, and both integration methods then give the right states at ff. The trim_pd deck sets the same, and its figures did not move (54.0 nA at ff). chgtol = 1e-17 also worked, at four times the run time, and KLU halved the run time against the default solver.

Slack printed as zero
  The first trim_flow bench printed setup and hold slack of 0.0000 ns at both corners, which would have met both rows. It took OpenSTA's worst slack from an internal command that returns seconds, and printed it to four decimals. The bench now parses report_worst_slack, which prints in the Liberty's nanoseconds (8.60 and 0.31 ns), and its tests read a known report.

Nineteen hold buffers from a clock uncertainty
  The first constraints set 0.25 ns of clock uncertainty on SCK, which the flow also applies to hold. With it, 15 endpoints fell short of the flow's hold margin of 0.2 ns, the worst at 0.05 ns of slack, and the flow added 19 delay cells, a fifth of the register's 89 cells, each of which the transistor-level benches must simulate. The 5% derate already covers the variation that the uncertainty stood for at a 10 MHz tester clock, so the uncertainty was dropped and the margin set to 0.1 ns. Hold slack is now 0.31 ns at the fast corner with no hold buffer. The ten clkdlybuf4s15_1 cells left in the netlist are the buffers that the flow puts on the ports.

Drawing the op-amp, bias, curvature cell, filter and PD driver
--------------------------------------------------------------

Each block was drawn by its own script and signed off alone before its layout key went into the macro's configuration. The failures below were met on the way.

Folded resistors that lost their value
  RZ drawn as sixteen series segments of l = 80 um, and RB as five of l = 20 um, kept their total body length but added fifteen and four pairs of heads. RZ rose by about 1.3% and TC at tt went from 5.33 to 5.79 ppm/C (tc bench on the schematic). RB rose from 47.6 to 49.7 kohm and the NBIAS branch current fell by 5%, to 1.93, 1.46 and 2.70 uA at tt, ss and ff (bias bench). With the head resistance of a w = 0.69 um segment taken from those two runs, the segments are now 79 um and 19.1 um long, so that both resistors keep the values for which the core and the bias were tuned. The bias bench then gives 2.03, 1.54 and 2.86 uA again, and the core bench's stand-in for RZ is the same chain, checked against the cell by a test.

Op-amp gain-bandwidth read with one input
  The first opamp_ugf bench drove INP alone and read 3.64 MHz, because half its signal was common mode. With a balanced differential drive it read 4.54, 4.51 and 4.68 MHz on the schematic, below the 6.5 MHz of the row. The mirror load (two 40/10 devices) puts a pole near 2 MHz on the diode side, so above it only half of the differential current reaches N1, and the crossing falls to about half of gm1/Cc. In the loop both inputs move together, VY by more than VBE1, with a common mode of -1.28 times their difference at every corner (AC run of the schematic macro). Driven in that ratio, as the core drives it, the drawn op-amp crosses at 7.58, 7.58 and 7.27 MHz, which is the gain that the supply rejection and the loop see, so the bench drives it so and prints the differential figure beside it.

Parasitics of the op-amp's long buses
  The first op-amp drawing put the short rows far from the riser channel. Its wiring came to 1439 fF, and NC alone carried 77 fF, which took the in-place crossing from 8.0 to 6.6 MHz. Every row was pushed against the channel and Cc moved into the space above the pair, and the wiring fell to 1036 fF.

DRC of the drawn blocks
  The op-amp's nwell stopped flush with the end of its tap, which Magic's nwell-over-ntap rule refuses, so the well runs 1 um past the widest row. In the bias cell the licons of its li-only tap columns overlapped those of the tap row, and a via on the 0.42 um drain strip of the start-up PMOS had 0.045 um of met1 round it. The columns' licons now start above the row, and that strip's met1 reaches out below the island for its via. In the PD driver the two EN strips of the three-finger last stage were never joined, so LVS found four devices against three, and the stage's output strips now join on met1.

Trim steps from nodesets at code 0
  The trim_steps bench first gave every point of its code sweep nodesets taken at code 0. At tt and ss each code then converged in a few Newton steps, but at ff the select lines and the tree nodes held at code 0 kept Newton from converging, and all 64 codes went through gmin stepping (185 s a run against 23 s). At reltol 1e-4 the Newton answers also sat up to 50 uV from the gmin-stepped ones on every code with bit 2 set, a twentieth of a step. The nodesets are now taken at codes -32, 0 and +31 and given only to the nodes that stay within 10 mV over them, and the deck runs at reltol 1e-6, as the trim bench does. No code goes through gmin stepping at any corner, and the steps agree with gmin-stepped runs to 0.05 uV.

Model nodesets at the corner's own temperature
  The model's curvature and macro decks first took their nodesets at the corner's own temperature. At ff (100 C) Newton did not reach the cold end of the sweep from them, and 184 of the curvature cell's 726 points still went through gmin stepping. Taken at 40 C, the middle of the range, the nodesets leave 0, 9 and 28 gmin-stepped points of 726 at ff, tt and ss, and the curvature deck's time fell from 47 to about 15 s a corner. The offset deck first had nodesets too, and model_agreement rose from 0.009 to 0.025 mV at tt, with errors that jumped from one temperature to the next at every corner. Its servo hands the solver's tolerance on VBG straight to VY, so at reltol 1e-6 the offset in place moved by up to 1.3 uV, and 18 times that at VREF. That deck is small and keeps gmin stepping, and the row reads 0.009, 0.011 and 0.007 mV again.

VREF above its final value during a slow supply ramp
  During the 100 us supply ramp at ff, VREF rose to 1323 mV with the supply at 1.47 V and settled to 1232 mV by 1.6 V (90 mV, against 64 mV at tt and 33 mV at ss). A run of the startup deck with the inner nets saved shows the cause. While the supply is below about 1.31 V, VBG cannot reach its working value, the loop asks for more and the first stage pulls N1, the gate of the output device, down to about 0.3 V. VBG then follows the supply about 40 mV below it. Once VBG passes its working value, N1 must climb about 0.7 V to bring the output device back, and it does so only as fast as the first stage's small input error allows (VY sits 4 to 5 mV above VBE1, a few percent of the tail current). VBG keeps following the supply for the 8 us that this takes. The trim made it worse, because its seventh Rs unit puts VBG 29 mV higher, so the loop leaves saturation later in the ramp and with N1 further down. A diode-connected standard-threshold PMOS from VDD to N1, which limits how far N1 falls, cut the overshoot to 60 mV (1/1) and 55 mV (4/1) in scratch runs, and moved VREF at ff by -0.15 mV through its leakage at the working point. It was not adopted: it leaves most of the overshoot, the overshoot lies below the specified supply range and is gone by 1.6 V, and the clamp's leakage would be a new offset term at ff.

Stability of the curvature cell's own loop
------------------------------------------

The curvature cell's amplifier holds Z at VB through MP and MKP, and that loop was never broken by a bench, because the loop bench breaks only the op-amp's loop and the curvature bench is a DC ratio.

Curvature loop with 5 to 12 degrees of margin
  Nothing compensated the loop. The five 16/8 gates on GO set its dominant pole near 3 kHz, and with 65 dB of loop gain it crossed near 2.9 MHz, above the pole that RZ (about 600 kohm) makes at Z with the M1 gate and its own capacitance, near 1.3 MHz. The curvature_loop bench, which breaks the loop at the unit gates inside the macro, read 7.8, 5.3 and 11.5 degrees at tt, ss and ff with the drawn blocks extracted. After a 50 mV supply step with a 10 ns edge, Z rang near 2.9 MHz with 15 extremes at tt and 21 at ss above 5% of the largest (scratch transients of the same macro).

  - An ideal 10 pF from GO to VDD gave 52.5, 48.6 and 57.0 degrees (scratch runs of the bench with the capacitor added to the extracted cell), but at wake-up the pair's tail current, 1 uA at tt and 0.75 uA at ss, must slew GO through it, and wake-up at ss rose from 8.0 to 17.0 us (wakeup bench on the schematic). With a pair in weak inversion the slew time grows as the crossover falls, so a capacitor on GO cannot reach a safe margin inside the wake-up budget.
  - A lag at Z, RL (five RZ units, 189 kohm) and CL (a 47 um MIM square, 4.4 pF) to VSS, divides the loop gain above its zero near 190 kHz by 1 + RZ/RL = 4.2 and lifts the pole at Z by as much. It read 60.6, 60.4 and 57.6 degrees, but CL's current passes through MP and, four times over, through MC into VE3. CL had to charge at every wake-up and start-up, and I3 answered a move of VB four times harder above the zero. Wake-up rose from 6.2, 8.3 and 3.6 us to 7.7, 9.9 and 5.3 us, start-up after a 1 us ramp at tt from 4.7 to 7.0 us, and the op-amp loop's worst margin fell from 63.6 to 60.4 degrees (``signoff run signoff/bandgap.toml`` on that version).
  - CL now returns to VB in place of VSS. Z follows VB, so CL holds no charge at wake-up and passes no current when VB moves, and the loop keeps its margin. It reads 61.3, 60.2 and 60.7 degrees, crossing at 1.15, 1.33 and 0.99 MHz with 17 to 18 dB of gain margin, 57.2 to 62.0 degrees over 60 mismatch samples at ss, 2.0 V, -20 C, and after the same supply step Z moves by at most 0.12 mV once the first 100 ns are past. CL stands beside the resistor row, so that its plates lie over no part of RZ. Against the drawing without the lag, wake-up takes 6.9, 9.2 and 4.3 us against 6.2, 8.3 and 3.6 us, start-up after a 1 us ramp 5.9, 5.1 and 4.8 us against 4.7, 7.1 and 4.4 us, and the op-amp loop's worst margin is 66.7, 70.7 and 62.1 degrees against 67.6, 71.3 and 63.6, and 66.1, 70.2 and 61.3 against 67.1, 70.8 and 62.9 at the trim's end codes (``signoff run signoff/bandgap.toml``). The other macro rows read as before to the digits shown, except the mismatch rows, whose samples the new devices redraw.

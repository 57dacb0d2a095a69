Design failures
===============

Each failure met while building the first cut, with its cause and fix. Figures are from the schematic.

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

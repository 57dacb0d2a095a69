Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and recomputed its budgets. The table keeps each fault they could show, what was done about it, and the run that now covers it. A second reading of the plan added the case at the end.

Unless a row says otherwise, figures come from the schematic at typical (tt, 1.8 V, 27 C) in ``signoff run signoff/bandgap.toml``. The design runs that no row judges are the make targets named in the table, which call ``signoff sim`` on one bench at one corner.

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
     - vref_sigma row: 5.17 mV over 30 samples at tt. The sweep of a source in series with the op-amp input waits for the model (signoff/pending).
   * - PSRR at 1 kHz sits at its limit at ss once the resistor and MIM corners slow the op-amp.
     - serious
     - Long pair (L = 4 um) and mirror load (L = 10 um) for A1, and a second stage of 96/4 for gm2 ro2.
     - psrr row: 56.6 dB at tt, 53.7 dB at ss. ``make opamp-ac``: A1 44.1 dB, gm2 ro2 47.5 dB, op-amp unity-gain frequency 3.6 MHz at tt; A1 43.1 dB and gm2 ro2 43.8 dB at ss, so A1 gm2 ro2 is 87 dB there. The loop gain at 1 kHz is about 39 dB at ss, which sets the rejection, so the unity-gain frequency was not pushed to the planned 8 MHz.
   * - The planted R0 fault cannot move the row it names, because the row is judged on the extracted core.
     - serious
     - The circuit fault that moves the model is the op-amp load one finger wider. A fault in the drawn core is planted in schematic and layout together. Resistor units are R3/4.
     - Not built yet. The four faults are on the pending list.
   * - Curvature is larger than planned: the kit's pnp bows the first-order core by about 2.3 mV.
     - minor
     - None in this version. The offset drift is budgeted at 0.28 mV referred to the input.
     - tc row: 15.6 ppm/C at tt, 16.4 ppm/C at ss and 15.1 ppm/C at ff, with a spread of 2.31 mV at tt. The 15 ppm/C stretch row is missed and listed.
   * - Nominal VREF sits at 1.234 V, so a window around 1.21 V leaves no room above the null.
     - minor
     - Windows centred on 1.234 V, and the systematic offset kept small by sizing the second stage for the load's current density.
     - vref_typical row: 1231.8 mV.
   * - An open TM pin can drift into code 01 or sit at mid-rail and draw crowbar current.
     - minor
     - Eight long NMOS in series on each TM pin, gate at VDD, about 0.5 uA with the pin driven high.
     - ``make supply-open``: with both TM pins open, 27.0 uA active and 0.45 nA powered down at tt, the same as with the pins driven low.
   * - The wake-up and PSRR rows can pass on a dead reference: VREF settles to a wrong value within 20 us, and a core stuck at zero current still rejects the supply by some 80 dB.
     - serious
     - The wakeup, psrr, loop, supply and testmode measurements print no figure unless settled VREF lies in the vref_corners window, 1185 to 1285 mV. The noise bench is not written yet and carries the same rule on the pending list.
     - Measurement tests (a dead wake-up prints no figure). On a copy with the bias start-up device removed, the wakeup bench printed no figure, with VREF settled at 1790.6 mV at tt.

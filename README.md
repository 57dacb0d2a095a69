# nutshell-bandgap

A bandgap voltage reference macro on SKY130 for the reference input of an on-chip DAC. It gives about 1.23 V from a 1.6 to 2.0 V supply over -20 to 100 C, within 40 ppm/C untrimmed, and the production tester trims its temperature coefficient once from readings at two temperatures. The core is a bandgap with series resistors in the summed current path: R0 between node B and the branches, and Rs between VBG and B, so that R0 and Rs set the temperature coefficient apart from the R1/R3 ratio. A third pnp, Q3, runs at a current set by the curvature cell, and two equal strings RCX and RCY from the branches to its emitter add a VT ln T term that cancels about two thirds of the VBE bow. That term lowers the core's own null, and Rg from B to VSS lifts it back, so that VBG = VB (1 + Rs/Rg) + Rs (I1 + I2) with a ratio of like units. The trim takes VREF from one of 64 taps of a resistor string across RT, the two Rs units next to VBG, through a six-level tree of transmission gates, so that a code on TRIM[5:0] sets how much of Rs's PTAT drop reaches VREF. A PD pin powers every branch down between DAC bursts, and the macro wakes into a defined state. Two test-mode pins route VBE1, the R3 node or the op-amp bias gate to the ATEST pin for the production tester. Every block is SPICE on the kit's devices, and every figure below is simulated in ngspice. Every block but the trim cell and the test multiplexer is drawn, by one klayout.db script a cell, and every row simulates their extracted netlists.

```
            PD ──► bandgap_pd_driver* ──► EN, ENB (to every block)
                                   │
   bandgap_bias* ─ NBIAS ──► bandgap_opamp* ─ VBG ──┬──► bandgap_trim ── TAP ──► bandgap_filter* ──► VREF (2 pF DAC load)
     (beta multiplier,  KICK ──►   │  (pair: bandgap_pair*) │ RTL   string across RT,     Rd0 / C1
      start-up branch)        INN=VY  INP=VBE1          │       tree ◄── TRIM[5:0] ◄── bandgap_trim_reg ◄── RSTN, SCK, SDI, SLD
                                   ▲     ▲              │                              (standard cells) ──► SDO
                                   │     │              ▼
                                   └─────┴──── bandgap_core*: Rs (RT = its two units at VBG), Rg, R0,
                                                   │           R1 = R2, R3, RCX = RCY, 2 x Q1 : 16 x Q2, Q3
                                                   │  VB ▲ │ VE3 (I3 = 4 VB / RZ)
                                                   │     bandgap_curvature* ◄── NBIAS
                                                   │ VBE1, VR3
   TM1, TM0 ──► bandgap_test_mux ◄── NBIAS ────────┘
                     │
                     └──► ATEST (10 pF, 1 Gohm on the tester)

   * drawn, and simulated extracted in every row of the macro
```
Drawn: bandgap_core, bandgap_opamp with bandgap_pair inside it, bandgap_bias, bandgap_curvature, bandgap_filter and bandgap_pd_driver. The trim string and tree, the test multiplexer and the top level are schematic, and the wiring between blocks is a list of estimated capacitors. The test-mode decoder and the trim's select buffers are transistors. The trim register, bandgap_trim_reg, is synthesisable SystemVerilog (rtl/bandgap_trim_reg.sv), delivered beside the analog macro and wired to its TRIM pins. The tester, and after every reset the chip's controller, write it over a serial port and read it back, and RSTN from the chip's power-on reset returns it to code 0. It goes through the kit's stock OpenROAD flow on sky130hd (`make flow`), and the benches that write it at transistor level use the flow's routed netlist as the kit's standard cells in SPICE.

The datasheet, with pins, electrical characteristics, power-down, test mode, noise, layout and plots, is doc/datasheet.rst.

## Pins

| pin | function |
|---|---|
| VDD, VSS | 1.6 to 2.0 V supply, ground |
| PD | high powers the macro down |
| TM1, TM0 | test code, weak pull-downs: 00 normal, 01 VBE1, 10 VR3 (emitter of the 8x pnp), 11 NBIAS |
| TRIM[5:0] | signed trim code, -32 to +31 as two's complement; all low is the untrimmed macro |
| VREF | reference output through Rd0/C1 |
| ATEST | analog test output, floating at code 00 and in power-down |

The trim register's own pins:

| pin | function |
|---|---|
| RSTN | active low, from the chip's power-on reset; clears the code to 0 |
| SCK | serial clock, idle low, 10 MHz at most |
| SDI, SLD | serial data (most significant bit first) and load strobe, sampled on the rising SCK edge |
| SDO | read-back of the code in force, during the next frame |
| TRIM[5:0] | the code in force, to the macro's TRIM pins |

## Results

The core, the op-amp with its input pair, the bias, the curvature cell, the filter and the PD driver are drawn, one script of layout/ a cell. Every row of the macro simulates their extracted netlists (capacitance only), with the trim cell, the test multiplexer and the wiring between blocks as schematic. signoff's own table calls such a result "on the schematic", because some blocks in the deck have no layout yet. The figures below come from `signoff run signoff/bandgap.toml` on the commit that compensated the curvature cell's own loop (version 1.3, step 1), and the last column names the blocks that ran extracted. Every untrimmed row runs at code 0. The start-up time is the worse of the two ramps. After a 100 us ramp VREF is settled before the supply is, and that case is printed as 0. The corners are those of the specification: tt (1.8 V, 27 C), ss (1.6 V, -20 C, high resistors and MIM) and ff (2.0 V, 100 C, low resistors and MIM).

| row | limit | tt | ss | ff | extracted blocks |
|---|---|---|---|---|---|
| VREF after a supply ramp, tt | 1205 to 1265 mV | 1233.4 | | | core, op-amp, bias, curvature, filter, PD driver |
| VREF after a supply ramp, every corner | 1185 to 1285 mV | 1233.4 | 1233.4 | 1232.3 | core, op-amp, bias, curvature, filter, PD driver |
| start-up time, ramps of 1 and 100 us | at most 50 us | 5.9 | 5.1 | 4.8 | core, op-amp, bias, curvature, filter, PD driver |
| TC, box method, 1.8 V, untrimmed | at most 40 ppm/C | 5.5 | 6.3 | 6.0 | core, op-amp, bias, curvature, filter, PD driver |
| TC at tt (stretch) | at most 15 ppm/C | 5.5 | | | core, op-amp, bias, curvature, filter, PD driver |
| VREF sigma, 30 mismatch samples, 27 C | at most 12 mV | 5.87 | | | core, op-amp, bias, curvature, filter, PD driver |
| PSRR at 1 kHz | at least 50 dB | 73.1 | 68.9 | 73.4 | core, op-amp, bias, curvature, filter, PD driver |
| PSRR at 1 kHz (stretch) | at least 65 dB | 73.1 | 68.9 | 73.4 | core, op-amp, bias, curvature, filter, PD driver |
| wake-up from PD release to 0.5% | at most 20 us | 6.9 | 9.2 | 4.3 | core, op-amp, bias, curvature, filter, PD driver |
| supply current, 1.8 V, 27 C | at most 50 uA | 39.0 | | | core, op-amp, bias, curvature, filter, PD driver |
| power-down current, 2.0 V, 100 C | at most 1000 nA | | | 27.0 | core, op-amp, bias, curvature, filter, PD driver |
| ATEST error, codes 01, 10, 11 | at most 1 mV | 0.57 | 0.71 | 0.44 | core, op-amp, bias, curvature, filter, PD driver |
| VREF shift for any TM code | at most 0.5 mV | 0.074 | 0.095 | 0.052 | core, op-amp, bias, curvature, filter, PD driver |
| loop phase margin, worst TM code | at least 45 deg | 66.7 | 70.7 | 62.1 | core, op-amp, bias, curvature, filter, PD driver |
| curvature cell's own loop, phase margin, TM 00, code 0 | at least 45 deg | 61.3 | 60.2 | 60.7 | core, op-amp, bias, curvature, filter, PD driver |
| model against transistors, worst over -20 to 100 C | at most 2 mV | 0.009 | 0.011 | 0.007 | model against the macro with the same blocks |
| TC after the tester's trim, nominal devices, worst of starts -12, 0, +12 | at most 20 ppm/C | 5.7 | 5.7 | 5.2 | core, op-amp, bias, curvature, filter, PD driver |
| TC after the tester's trim, each of 30 mismatch samples | at most 20 ppm/C | 9.7 | | | core, op-amp, bias, curvature, filter, PD driver |
| TC after the tester's trim, each of 30 samples (stretch) | at most 10 ppm/C | 9.7 | | | core, op-amp, bias, curvature, filter, PD driver |
| loop phase margin at trim codes -32 and +31, worst TM code | at least 45 deg | 66.1 | 70.2 | 61.3 | core, op-amp, bias, curvature, filter, PD driver |
| codes written through the register off their tap by more than half a step, or read back wrong | 0 codes | 0 | 0 | 0 | core, op-amp, bias, curvature, filter, PD driver; register as the kit's standard cells |
| largest VREF step between adjacent trim codes, 27 C | at most 1 mV | 0.918 | 0.917 | 0.917 | core, op-amp, bias, curvature, filter, PD driver |
| time constant of VREF's output path, worst of codes -32, 0, +31 | at most 2 us | 1.44 | 1.79 | 1.03 | core, op-amp, bias, curvature, filter, PD driver |
| trim register against the testbench's model, Icarus | 0 mismatches | 0 | | | RTL |
| register outputs unknown after reset, Icarus | 0 bits | 0 | | | RTL |
| detailed-routing DRC violations of the register | 0 | 0 | | | stock OpenROAD flow |
| worst setup slack of the routed register, slow and fast Liberty, 5% derate | at least 0 ns | 8.60 | | | routed netlist with parasitics |
| worst hold slack of the routed register, slow and fast Liberty, 5% derate | at least 0 ns | 0.31 | | | routed netlist with parasitics |

Every row is met, and `signoff run` ends SIGNOFF PASS on every configuration. The rows of the register that run once (the Icarus bench and the flow) are judged at tt alone, and the flow's own timing covers its slow and fast Liberty corners. trim_write runs the tester's frames through the routed register at every corner: codes -32, +31, 0, +25, -22 and -12, a frame cut to four bits that must leave -22 in force, and a read-back of each. Its step is 0.917, 0.813 and 1.084 mV at tt, ss and ff, at each corner's own temperature, and no code lies more than 0.006 step from its tap. The trim_steps bench sets every code in one DC sweep at 27 C for the step row, and reads the output path's time constant from VREF's output impedance at codes -32, 0 and +31. With PD high at ff, 2.0 V, 100 C the register draws 28.1 nA beside the macro's 27.0 nA (`make trim-pd`). The register's pins, frames and timing are in the datasheet.

The model row compares the Python model's Vref(T) with the whole macro's at each corner's own supply. The model builds Vref(T) from the core's equations, with the trim string's tap fraction, from simulated pnp, resistor, op-amp and curvature-cell data, and it also gives the spread, the output noise and each mismatch sample's trim code. It is described, with every figure of the macro, in the datasheet (doc/datasheet.rst).

The trim takes VREF from one of 64 taps across RT, 0.917 mV apart at 27 C at every corner, and one step moves the slope by 2.27 uV/C. The 200-sample runs of the trim (`make trim-spread`, `make model-trim`, `make model-trim-spread`) and of the spread (`make spread`, `make tc-spread`) were not run again on the drawn blocks. Their figures in the datasheet are those of version 1.2 on the extracted core and pair, and the datasheet says so beside each.

The curvature cell's own loop has a row of the project's own (curvature_phase_margin, at least 45 degrees, in signoff/bandgap.toml), because the specification asks that each feedback amplifier's stability be shown. Its bench breaks the loop at the gates of MP and the four MC units inside the macro, with the filter, the DAC load and the ATEST load in place, and RL and CL, a lag at Z, compensate it (datasheet, curvature correction).

The failures met on the way are in doc/failures.rst.

The psrr bench also prints the lowest rejection between 10 Hz and 10 MHz, 34.5, 34.4 and 32.7 dB at tt, ss and ff near the loop's crossover (401, 240 and 508 kHz). `make linereg` sweeps the supply from 1.6 to 2.0 V at 27 C and prints the line regulation at each corner's process and passives (datasheet).

### Drawn cells

Each drawn cell has its own configuration, which adds DRC, LVS and extraction to a row on the cell alone, and each ends SIGNOFF PASS in the same .ci/run. `make test` runs these configurations beside the macro's, at the lowest priority.

| cell | row | limit | tt | ss | ff | area | wiring |
|---|---|---|---|---|---|---|---|
| bandgap_core | core_tc, box method of the code-0 tap at the null | at most 40 ppm/C | 6.04 | 6.99 | 5.21 | 42012 um2 | 586 fF |
| bandgap_pair | pair_offset_sigma, 30 mismatch samples | at most 0.98 mV | 0.19 | | | 3200 um2 | 167 fF |
| bandgap_opamp | opamp_ugf, open loop, inputs driven as the core drives them | at least 6.5 MHz | 7.58 | 7.58 | 7.27 | 18717 um2 | 1036 fF |
| bandgap_bias | bias_current, NBIAS branch after a 1 us supply ramp | at least 1.2 uA | 2.03 | 1.54 | 2.86 | 3077 um2 | 141 fF |
| bandgap_curvature | curvature_ratio, I3 against four times the RZ current, -20 to 100 C | at most 2% | 0.028 | 0.031 | 0.029 | 15629 um2 | 910 fF |
| bandgap_filter | filter_tau, step at TAP into VREF with 2 pF | at most 2 us | 1.02 | 1.25 | 0.82 | 6308 um2 | 451 fF |
| bandgap_pd_driver | pd_driver_leak, worse of PD high and low | at most 20 nA | 0.012 | 0.009 | 0.074 | 142 um2 | 18 fF |

Every figure is from the extracted layout. The core bench feeds the emitter of Q3 from a plain source, four times VB over the same sixteen kit resistors as RZ (a test checks them against the cell), in place of the curvature cell, and hangs two kit resistors of the trim string's length across RT, so that it judges the code-0 tap. VBG itself sits 32 steps above that tap. The core figures moved from 5.88, 6.81 and 5.27 ppm/C, because RZ became sixteen segments. The op-amp's bench drives its inputs with the common mode that the core gives them in the loop, -1.28 times their difference, because that is the gain the loop and the supply rejection see. Driven differentially alone, the same op-amp crosses at 4.31, 4.28 and 4.45 MHz, since the mirror load's pole near 2 MHz halves the differential gain above it (doc/failures.rst). The layout of each cell and its matching are in the datasheet's layout section.

### Corner crossings

`make crossings` runs the shortest bench of each block, the trim bench and each drawn block's own bench among them, once at the crossings of the specification's ranges (slow and cold; fast and hot at 1.6 V; slow transistors against low passives; fast transistors against high passives), with the drawn blocks extracted and outside CI. No block stopped working and no binding row was missed there, and the trim bench trimmed every crossing to 5.2 to 6.3 ppm/C. The PSRR stretch row is missed at ff, 1.6 V, 100 C, at 60.8 dB (60.9 dB on the schematic of version 1.2), and the op-amp's own unity-gain frequency has its least margin there, 6.88 MHz against 6.5. The curvature cell's own loop keeps 59.8 to 62.3 degrees at the crossings and at ss, 2.0 V, -20 C, where `make crossings` also runs it. The table and the worst cases are in doc/crossings.rst.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each is caught at every run.

| fault | configuration | caught by |
|---|---|---|
| output-side op-amp load 10% wider, one more 4/10 finger in the schematic and the layout (VREF falls to 1158.7 mV at tt) | bandgap | vref_typical |
| start-up pull-down on the multiplier's NMOS gate, in the schematic and the layout (VREF settles at 1738.6, 1551.9 and 1921.9 mV at tt, ss and ff after a 1 us ramp) | bandgap | startup |
| the same start-up fault over temperature (14 of the 25 points sit far above the working window at tt) | bandgap | tc |
| the same start-up fault on the bias cell alone (NBIAS carries no current: 4.6 pA at ss) | bandgap_bias | bias_current |
| decoder select lines of codes 01 and 10 swapped (ATEST off by 47 to 68 mV) | bandgap | atest_error |
| the same op-amp load fault, run through the model alone at typical on the schematics (its Vref at 27 C falls to 1165.5 mV) | bandgap | `make model-typical` |
| a Q2 unit of the pnp array wired to the Q1 emitter, in the layout script | bandgap_core | lvs |
| tree select lines of levels 2 and 3 swapped in the trim cell (codes whose bits 2 and 3 differ land four taps off, so the largest step between adjacent codes is 6.42 mV at 27 C) | bandgap | trim_step |
| the register shifting its code in the wrong order (every code but the eight palindromes lands bit-reversed on TRIM; 7070 mismatches) | bandgap | trim_logic_failures |

The faults inside drawn cells patch both the schematic and the layout script, and the faults check draws the layout again in its copy, so that the extracted netlist carries the fault. The figures are from the faults check of the same run.

Pytest cases apply patches that draw the pair as AABB, the op-amp's mirror load as AAAA BBBB, M5 off the centre of the M6 units, MP at the end of its row (P C C C C), Q3 off the centre, the RC units paired or unmirrored, and the Rs units bunched at one end, and check that the placement test catches each, because nothing in sign-off sees placement.

The rows still open, with their reasons, are listed in signoff/pending and printed by CI. The design review of the plan, with the run that covers each finding, is in doc/design_review.rst, and the design failures met while building are in doc/failures.rst.

## Use

    make sim        # draws the layout, then the start-up bench at typical, which prints the settled VREF
    make layout     # draws every drawn cell into build/gds, one script of layout/ a cell
    make test       # the layout, the register's flow, the tests, then signoff run on every configuration in signoff/ with the noise bench beside it

CI runs `make sim` and then `make test` on a fresh clone. Every target that simulates the drawn cells draws the layout first, and every target that simulates the register runs `make flow`, which reruns the flow only when the RTL, the constraints or the flow's scripts have changed. `make headroom` runs on the schematic, because its bench reads devices by their schematic names, and it prints the output stage's gm2 ro2 beside each device's VDS - VDSAT. No deck that a row runs reads a device by name, because extraction renumbers the devices of a drawn block.

    make model      # the model bench at tt, ss and ff, against the macro with its drawn blocks extracted
    make model-typical  # the model's nominal die alone at typical on the schematics; fails if Vref at 27 C leaves 1205 to 1265 mV
    make noise      # the output-noise bench at tt, ss and ff (CI runs it beside the sign-off)
    make linereg    # line regulation from 1.6 to 2.0 V at 27 C, at tt, ss and ff
    make crossings  # the crossing corners, on the macro and on each drawn block alone, outside CI
    make spread     # the start-up bench with 200 mismatch samples at tt, outside CI
    make tc-spread  # the tc bench with the same 200 mismatch samples at tt, outside CI
    make trim-taps  # the tapped string at tt, ss and ff: step, range, straightness, filter time constant, procedure constants
    make trim-spread     # the trim bench with 200 mismatch samples at tt, outside CI
    make model-trim      # the model's own 1000 mismatch draws at tt, each trimmed as the trim bench trims, outside CI
    make model-trim-spread  # the model bench on the same 200 seeds as make trim-spread, each sample's code predicted, outside CI
    make flow       # the trim register through the stock OpenROAD flow into build/flow, and its routed netlist in SPICE
    make trim-write # the tester's serial writes through the routed register at tt, ss and ff
    make trim-pd    # power-down current of the macro with the register beside it at ff, 2.0 V, 100 C
    make figures    # the datasheet's plots in doc/figures, from the runs of make signoff, noise, spread, trim-spread and model-trim, make layout and make flow

`make headroom`, `make opamp-ac`, `make mux-gate` and `make supply-open` run the design benches that no row judges, at `CORNER=tt` unless another is given. The loop bench takes the trim code as the parameter trim, so `make opamp-ac` also runs the trim's end codes.

### CI time

.ci/run took 14 min 33 s on 8 cores and 75 min of CPU time (73.0 user, 2.1 system) on a clean clone of the commit that drew the five blocks, with an empty HOME, against 29 min 47 s and 84 min on the landing before it. A second run on a clean clone of the same design, with only documents and one comment changed, took 16 min 15 s and 80 min, because trim_write's transients took 370 s each in place of 290 s, so the 15-minute aim is not assured and signoff/pending says so. The curvature cell's loop bench, added since, runs once a corner in about 10 s. A run on a clean clone of the commit that added the curvature cell's lag took 25 min 32 s and 122 min of CPU (119.5 user, 2.9 system). On that machine one trim_write transient at tt took 518 s alone, with the curvature cell as drawn before the lag or after it (15,943 and 15,822 accepted time points), against 290 to 370 s in the runs above, so the machine and not the lag slowed that bench. The other benches were not timed on both designs. Nearly all of the time is `signoff run signoff/bandgap.toml`, here in the first run:

| part | wall | run time summed over its ngspice runs | what takes it |
|---|---|---|---|
| spec check | 645 s | 65 min | the trim bench's 33 runs (28 min, 30 of them mismatch samples) and trim_write's three 216 us transients (14.5 min), which start only after every run of the rows before them, because signoff starts a check's runs in the order of the locked rows |
| faults check | 142 s | 9.5 min | each fault reruns its row at its corners one after another: the tree swap on trim_steps, the start-up fault on six start-up runs and three tc runs, and the load fault through `make model-typical` (twice about 50 s) |
| the drawn blocks' configurations and the noise bench | beside the macro | a few minutes | run at the lowest priority, so they fill the cores that the macro leaves idle |
| pip, `make flow`, `make sim`, pytest | about 1.5 min | | |

The summed run times are wall times of runs that shared the cores, so they add up to more than the CPU time that `time` measured. The aim of 70 min of CPU is missed by 5 min. On a 2-core machine the same CPU time would need at least 38 min, inside CI's 120 minutes, but no 2-core run was made.

## Tools

The project needs these tools, which are installed on the machine and are not part of this repository:

- ngspice, and the SKY130 kit under `PDK_ROOT`
- Python 3 with numpy, scipy and pytest (.ci/run installs them), and matplotlib for `make figures`
- the klayout Python module (`PYTHON_EXE` names an interpreter that has it, else python3 is used)
- Magic and netgen, which signoff runs for DRC, LVS and extraction
- Icarus Verilog, for the trim register's testbench
- the stock OpenROAD flow under `FLOW_HOME` with its sky130hd platform, and the Yosys (with read_slang), OpenROAD and OpenSTA that it runs, for the trim register's flow and timing
- the sign-off command `signoff`

`signoff run` judges every row of the specification on the project's benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

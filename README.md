# nutshell-bandgap

A bandgap voltage reference macro on SKY130 for the reference input of an on-chip DAC. It gives about 1.23 V from a 1.6 to 2.0 V supply over -20 to 100 C, within 40 ppm/C untrimmed, and the production tester trims its temperature coefficient once from readings at two temperatures. The core is a bandgap with series resistors in the summed current path: R0 between node B and the branches, and Rs between VBG and B, so that R0 and Rs set the temperature coefficient apart from the R1/R3 ratio. A third pnp, Q3, runs at a current set by the curvature cell, and two equal strings RCX and RCY from the branches to its emitter add a VT ln T term that cancels about two thirds of the VBE bow. That term lowers the core's own null, and Rg from B to VSS lifts it back, so that VBG = VB (1 + Rs/Rg) + Rs (I1 + I2) with a ratio of like units. The trim takes VREF from one of 64 taps of a resistor string across RT, the two Rs units next to VBG, through a six-level tree of transmission gates, so that a code on TRIM[5:0] sets how much of Rs's PTAT drop reaches VREF. A PD pin powers every branch down between DAC bursts, and the macro wakes into a defined state. Two test-mode pins route VBE1, the R3 node or the op-amp bias gate to the ATEST pin for the production tester. Every block is SPICE on the kit's devices, and every figure below is simulated in ngspice. The core and the op-amp input pair are drawn by a klayout.db script, and every row simulates their extracted netlists.

```
            PD ──► bandgap_pd_driver ──► EN, ENB (to every block)
                                   │
   bandgap_bias ── NBIAS ──► bandgap_opamp ── VBG ──┬──► bandgap_trim ── TAP ──► bandgap_filter ──► VREF (2 pF DAC load)
     (beta multiplier,  KICK ──►   │  (pair: bandgap_pair)  │ RTL   string across RT,     Rd0 / C1
      start-up branch)        INN=VY  INP=VBE1          │       tree ◄── TRIM[5:0] ◄── bandgap_trim_reg ◄── RSTN, SCK, SDI, SLD
                                   ▲     ▲              │                              (standard cells) ──► SDO
                                   │     │              ▼
                                   └─────┴──── bandgap_core: Rs (RT = its two units at VBG), Rg, R0,
                                                   │           R1 = R2, R3, RCX = RCY, 2 x Q1 : 16 x Q2, Q3
                                                   │  VB ▲ │ VE3 (I3 = 4 VB / RZ)
                                                   │     bandgap_curvature ◄── NBIAS
                                                   │ VBE1, VR3
   TM1, TM0 ──► bandgap_test_mux ◄── NBIAS ────────┘
                     │
                     └──► ATEST (10 pF, 1 Gohm on the tester)
```
Drawn: bandgap_core and bandgap_pair. The other blocks, the curvature cell and the trim string among them, and the top level are schematic. The PD driver, the test-mode decoder and the trim's select buffers are transistors. The trim register, bandgap_trim_reg, is synthesisable SystemVerilog (rtl/bandgap_trim_reg.sv), delivered beside the analog macro and wired to its TRIM pins. The tester, and after every reset the chip's controller, write it over a serial port and read it back, and RSTN from the chip's power-on reset returns it to code 0. It goes through the kit's stock OpenROAD flow on sky130hd (`make flow`), and the benches that write it at transistor level use the flow's routed netlist as the kit's standard cells in SPICE.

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

The core and the op-amp input pair are drawn (layout/bandgap_layout.py). Every row of the macro simulates their extracted netlists (capacitance only) with the other blocks as schematic. signoff's own table calls such a result "on the schematic", because some blocks in the deck have no layout yet. The figures below come from `signoff run signoff/bandgap.toml` on the commit that added the trim register (version 1.2, step 2). The analog figures are those of the commit before it, which added the tapped string and the procedure, to every digit shown. Every untrimmed row runs at code 0. The start-up time is the worse of the two ramps. After a 100 us ramp VREF is settled before the supply is, and that case is printed as 0. The corners are those of the specification: tt (1.8 V, 27 C), ss (1.6 V, -20 C, high resistors and MIM) and ff (2.0 V, 100 C, low resistors and MIM).

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| VREF after a supply ramp, tt | 1205 to 1265 mV | 1233.4 | | | extracted core and pair |
| VREF after a supply ramp, every corner | 1185 to 1285 mV | 1233.4 | 1233.4 | 1232.3 | extracted core and pair |
| start-up time, ramps of 1 and 100 us | at most 50 us | 2.6 | 7.5 | 3.8 | extracted core and pair |
| TC, box method, 1.8 V, untrimmed | at most 40 ppm/C | 5.3 | 6.2 | 6.1 | extracted core and pair |
| TC at tt (stretch) | at most 15 ppm/C | 5.3 | | | extracted core and pair |
| VREF sigma, 30 mismatch samples, 27 C | at most 12 mV | 7.11 | | | extracted core and pair |
| PSRR at 1 kHz | at least 50 dB | 74.2 | 69.6 | 74.0 | extracted core and pair |
| PSRR at 1 kHz (stretch) | at least 65 dB | 74.2 | 69.6 | 74.0 | extracted core and pair |
| wake-up from PD release to 0.5% | at most 20 us | 5.6 | 7.6 | 3.0 | extracted core and pair |
| supply current, 1.8 V, 27 C | at most 50 uA | 39.0 | | | extracted core and pair |
| power-down current, 2.0 V, 100 C | at most 1000 nA | | | 25.9 | extracted core and pair |
| ATEST error, codes 01, 10, 11 | at most 1 mV | 0.57 | 0.71 | 0.44 | extracted core and pair |
| VREF shift for any TM code | at most 0.5 mV | 0.074 | 0.095 | 0.052 | extracted core and pair |
| loop phase margin, worst TM code | at least 45 deg | 67.1 | 70.9 | 62.9 | extracted core and pair |
| model against transistors, worst over -20 to 100 C | at most 2 mV | 0.009 | 0.011 | 0.007 | model against extracted core and pair |
| TC after the tester's trim, nominal devices, worst of starts -12, 0, +12 | at most 20 ppm/C | 5.8 | 5.2 | 5.2 | extracted core and pair |
| TC after the tester's trim, each of 30 mismatch samples | at most 20 ppm/C | 9.3 | | | extracted core and pair |
| TC after the tester's trim, each of 30 samples (stretch) | at most 10 ppm/C | 9.3 | | | extracted core and pair |
| loop phase margin at trim codes -32 and +31, worst TM code | at least 45 deg | 66.5 | 70.4 | 62.1 | extracted core and pair |
| codes written through the register off their tap by more than half a step, or read back wrong | 0 codes | 0 | 0 | 0 | extracted core and pair, register as the kit's standard cells |
| trim register against the testbench's model, Icarus | 0 mismatches | 0 | | | RTL |
| register outputs unknown after reset, Icarus | 0 bits | 0 | | | RTL |
| detailed-routing DRC violations of the register | 0 | 0 | | | stock OpenROAD flow |
| worst setup slack of the routed register, slow and fast Liberty, 5% derate | at least 0 ns | 8.60 | | | routed netlist with parasitics |
| worst hold slack of the routed register, slow and fast Liberty, 5% derate | at least 0 ns | 0.31 | | | routed netlist with parasitics |

Every row is met, and `signoff run` ends SIGNOFF PASS on every configuration. The rows of the register that run once (the Icarus bench and the flow) are judged at tt alone, and the flow's own timing covers its slow and fast Liberty corners. trim_write runs the tester's frames through the routed register at every corner: codes -32, +31, 0, +25, -22 and -12, a frame cut to four bits that must leave -22 in force, and a read-back of each. Its step is 0.917, 0.813 and 1.084 mV at tt, ss and ff, at each corner's own temperature, and no code lies more than 0.006 step from its tap. With PD high at ff, 2.0 V, 100 C the register draws 28.1 nA beside the macro's 25.9 nA (`make trim-pd`). The register's pins, frames and timing are in the datasheet.

The model row compares the Python model's Vref(T) with the whole macro's at each corner's own supply. The model builds Vref(T) from the core's equations, with the trim string's tap fraction, from simulated pnp, resistor, op-amp and curvature-cell data, and it also gives the spread, the output noise and each mismatch sample's trim code. It is described, with every figure of the macro, in the datasheet (doc/datasheet.rst).

The trim takes VREF from one of 64 taps across RT, 0.917 mV apart at 27 C at every corner, and one step moves the slope by 2.27 uV/C (`make trim-taps`, extracted core and pair). Over 200 mismatch samples at tt (`make trim-spread`, extracted core and pair) the tester's procedure chose codes from -15 to +16, and the box TC went from 3.9 to 29.1 ppm/C untrimmed (mean 10.7, sigma 5.0) to 4.6 to 10.6 ppm/C trimmed (mean 6.1, sigma 1.2). Two of the 200 trim above the 10 ppm/C stretch figure, none of the 30 that the row judges. The model's own 1000 draws (`make model-trim`) give 4.7 to 11.3 ppm/C trimmed (mean 6.1, sigma 1.0), and on the same 200 seeds the model, fed each sample's own device values at every temperature, chose the transistors' code on 197 and a code one step away on the other 3 (`make model-trim-spread`). That checks the model's equations and the procedure's path on each die, not the model's own draws. The costs of the trim against version 1.1, step 2:

- Rs grew by one unit, so VBG sits 29 mV above VREF and the output device keeps 221 mV of VDS - VDSAT at ss instead of 247 mV (`make headroom`, schematic). PSRR at 1 kHz fell from 75.2, 70.4 and 74.8 dB to 74.2, 69.6 and 74.0 dB.
- The tap and the tree add about 40 kohm to Rd0 at the middle code (model bench, tt), so the filter's time constant at ss rose from 1.17 us (Rd0 alone, scratch deck) to 1.69 us (`make trim-taps`) and wake-up rose from 4.1, 5.0 and 3.6 us to 5.6, 7.6 and 3.0 us.
- VREF sigma over the 30 samples reads 7.11 mV against 6.63 mV. The untrimmed TC at code 0 is 5.3, 6.2 and 6.1 ppm/C against 5.2, 5.7 and 6.4.

The failures met on the way are in doc/failures.rst.

The psrr bench also prints the lowest rejection between 10 Hz and 10 MHz, 36.9, 36.0 and 35.8 dB at tt, ss and ff near the loop's crossover (292, 203 and 417 kHz). `make linereg` sweeps the supply from 1.6 to 2.0 V at 27 C and prints the line regulation at each corner's process and passives (datasheet).

### Drawn cells

Each drawn cell has its own configuration, which adds DRC, LVS and extraction to a row on the cell alone. Both end SIGNOFF PASS in `signoff run` on the commit that added this table.

| cell | row | limit | tt | ss | ff | area | wiring |
|---|---|---|---|---|---|---|---|
| bandgap_core | core_tc, box method of the code-0 tap at the null | at most 40 ppm/C | 5.88 | 6.81 | 5.27 | 42012 um2 | 586 fF |
| bandgap_pair | pair_offset_sigma, 30 mismatch samples | at most 0.98 mV | 0.19 | | | 3200 um2 | 167 fF |

Both figures are from the extracted layout. The core bench feeds the emitter of Q3 from a plain source, four times VB over a kit resistor of RZ's size, in place of the curvature cell, and hangs two kit resistors of the trim string's length across RT, so that it judges the code-0 tap. VBG itself sits 32 steps above that tap, and its own null drifts by 52 to 57 ppm/C (vbg_tc_ppm of the same bench). The core is a 5 x 9 array of the kit's pnp cell beside seven rows of equal res_high_po units. Q3 sits in the centre with Q1's two units beside it and the sixteen Q2 units around them, in a ring of dummies. R1 and R2 are interleaved, RCX and RCY interleaved, the seven Rs units spread through the Rg units with one at the centre, and R0 and R3 symmetric about the centre. RTL, the end of RT, is a port beside VBG for the trim string. The pair is one row of units X A B B A X, each pair unit four 25/4 fingers, inside a substrate tap ring.

### Corner crossings

`make crossings` runs the shortest bench of each block, the trim bench among them, once at the crossings of the specification's ranges (slow and cold; fast and hot at 1.6 V; slow transistors against low passives; fast transistors against high passives), on the schematic and outside CI. No block stopped working and no binding row was missed there, and the trim bench trimmed every crossing to 5.2 to 5.6 ppm/C. The PSRR stretch row is missed at ff, 1.6 V, 100 C, at 60.9 dB (62.8 dB before the trim). The table and the worst cases are in doc/crossings.rst.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each is caught at every run.

| fault | configuration | caught by |
|---|---|---|
| output-side op-amp load 10% wider (VREF falls to 1165.5 mV at tt) | bandgap | vref_typical |
| start-up pull-down on the multiplier's NMOS gate (VREF settles near 1.79 V) | bandgap | startup |
| the same start-up fault over temperature (most points of the sweep sit far above the working window) | bandgap | tc |
| decoder select lines of codes 01 and 10 swapped | bandgap | atest_error |
| the same op-amp load fault, run through the model alone at typical (its Vref at 27 C falls to 1165.5 mV) | bandgap | `make model-typical` |
| a Q2 unit of the pnp array wired to the Q1 emitter, in the layout script | bandgap_core | lvs |
| tree select lines of levels 2 and 3 swapped in the trim cell (codes +25, -22 and -12 land four taps off; 4 code errors at tt, ss and ff) | bandgap | trim_write |
| the register shifting its code in the wrong order (every code but the eight palindromes lands bit-reversed on TRIM; 7070 mismatches) | bandgap | trim_logic_failures |

Pytest cases apply patches that draw the pair as AABB, put Q3 off the centre, pair the RC units or leave them unmirrored, and bunch the Rs units at one end, and check that the placement test catches each, because nothing in sign-off sees placement.

The rows still open, with their reasons, are listed in signoff/pending and printed by CI. The design review of the plan, with the run that covers each finding, is in doc/design_review.rst, and the design failures met while building are in doc/failures.rst.

## Use

    make sim        # draws the layout, then the start-up bench at typical, which prints the settled VREF
    make layout     # draws build/gds/bandgap_core.gds and build/gds/bandgap_pair.gds
    make test       # the layout, the register's flow, the tests, signoff run on every configuration in signoff/, then the noise bench

CI runs `make sim` and then `make test` on a fresh clone. Every target that simulates the drawn cells draws the layout first, and every target that simulates the register runs `make flow`, which reruns the flow only when the RTL, the constraints or the flow's scripts have changed. `make headroom` runs on the schematic, because its bench reads devices by their schematic names.

    make model      # the model bench at tt, ss and ff, against the extracted core and pair
    make model-typical  # the model alone at typical on the schematics; fails if Vref at 27 C leaves 1205 to 1265 mV
    make noise      # the output-noise bench at tt, ss and ff (CI runs it after the sign-off)
    make linereg    # line regulation from 1.6 to 2.0 V at 27 C, at tt, ss and ff
    make crossings  # the crossing corners, outside CI
    make spread     # the start-up bench with 200 mismatch samples at tt, outside CI
    make tc-spread  # the tc bench with the same 200 mismatch samples at tt, outside CI
    make trim-taps  # the tapped string at tt, ss and ff: step, range, straightness, filter time constant, procedure constants
    make trim-spread     # the trim bench with 200 mismatch samples at tt, outside CI
    make model-trim      # the model's own 1000 mismatch draws at tt, each trimmed as the trim bench trims, outside CI
    make model-trim-spread  # the model bench on the same 200 seeds as make trim-spread, each sample's code predicted, outside CI
    make flow       # the trim register through the stock OpenROAD flow into build/flow, and its routed netlist in SPICE
    make trim-write # the tester's serial writes through the routed register at tt, ss and ff
    make trim-pd    # power-down current of the macro with the register beside it at ff, 2.0 V, 100 C
    make figures    # the datasheet's plots in doc/figures, from the runs of make signoff, noise, spread, trim-spread and model-trim, and make flow

`make headroom`, `make opamp-ac`, `make mux-gate` and `make supply-open` run the design benches that no row judges, at `CORNER=tt` unless another is given. The loop bench takes the trim code as the parameter trim, so `make opamp-ac` also runs the trim's end codes.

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

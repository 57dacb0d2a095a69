# nutshell-bandgap

A bandgap voltage reference macro on SKY130 for the reference input of an on-chip DAC. It gives about 1.23 V from a 1.6 to 2.0 V supply over -20 to 100 C, untrimmed. The core is a first-order bandgap with a series resistor R0 in the summed current path, so that VBG = VBE1 + VT ln 8 (R1 + 2 R0) / R3 and R0 sets the temperature coefficient apart from the R1/R3 ratio. A PD pin powers every branch down between DAC bursts, and the macro wakes into a defined state. Two test-mode pins route VBE1, the R3 node or the op-amp bias gate to the ATEST pin for the production tester. Every block is hand-written SPICE on the kit's devices, and every figure below is simulated in ngspice. The core and the op-amp input pair are drawn by a klayout.db script, and every row simulates their extracted netlists.

```
            PD ──► bandgap_pd_driver ──► EN, ENB (to every block)
                                   │
   bandgap_bias ── NBIAS ──► bandgap_opamp ── VBG ──► bandgap_filter ──► VREF (2 pF DAC load)
     (beta multiplier,  KICK ──►   │  (pair: bandgap_pair)  │  Rd0 / C1
      start-up branch)        INN=VY  INP=VBE1               │
                                   ▲     ▲                   ▼
                                   └─────┴──── bandgap_core: R0, R1 = R2, R3, Q1 : 8 x Q2
                                                   │ VBE1, VR3
   TM1, TM0 ──► bandgap_test_mux ◄── NBIAS ────────┘
                     │
                     └──► ATEST (10 pF, 1 Gohm on the tester)
```

Drawn: bandgap_core and bandgap_pair. The other blocks and the top level are schematic. The PD driver and the test-mode decoder are transistors, and this version has no clocked logic, so there is no logic bench and no OpenROAD flow.

The datasheet, with pins, electrical characteristics, power-down, test mode, noise, layout and plots, is doc/datasheet.rst.

## Pins

| pin | function |
|---|---|
| VDD, VSS | 1.6 to 2.0 V supply, ground |
| PD | high powers the macro down |
| TM1, TM0 | test code, weak pull-downs: 00 normal, 01 VBE1, 10 VR3 (emitter of the 8x pnp), 11 NBIAS |
| VREF | reference output through Rd0/C1 |
| ATEST | analog test output, floating at code 00 and in power-down |

## Results

The core and the op-amp input pair are drawn (layout/bandgap_layout.py). Every row of the macro simulates their extracted netlists (capacitance only) with the other blocks as schematic. signoff's own table calls such a result "on the schematic", because some blocks in the deck have no layout yet. The figures below come from `signoff run signoff/bandgap.toml` on the commit that added this table. The start-up time is the worse of the two ramps. After a 100 us ramp VREF is settled before the supply is, and that case is printed as 0. The corners are those of the specification: tt (1.8 V, 27 C), ss (1.6 V, -20 C, high resistors and MIM) and ff (2.0 V, 100 C, low resistors and MIM).

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| VREF after a supply ramp, tt | 1205 to 1265 mV | 1231.5 | | | extracted core and pair |
| VREF after a supply ramp, every corner | 1185 to 1285 mV | 1231.5 | 1230.3 | 1228.8 | extracted core and pair |
| start-up time, ramps of 1 and 100 us | at most 50 us | 1.7 | 3.9 | 2.5 | extracted core and pair |
| TC, box method, 1.8 V | at most 40 ppm/C | 15.2 | 15.3 | 16.1 | extracted core and pair |
| TC, box method, 1.8 V | at most 40 ppm/C | 15.2 | 15.3 | 16.1 | schematic |
| TC at tt (stretch) | at most 15 ppm/C | 15.2, missed | | | extracted core and pair |
| VREF sigma, 30 mismatch samples, 27 C | at most 12 mV | 6.81 | | | extracted core and pair |
| PSRR at 1 kHz | at least 50 dB | 79.6 | 75.6 | 79.1 | extracted core and pair |
| PSRR at 1 kHz | at least 50 dB | 79.6 | 75.6 | 79.1 | schematic |
| PSRR at 1 kHz (stretch) | at least 65 dB | 79.6 | 75.6 | 79.1 | extracted core and pair |
| wake-up from PD release to 0.5% | at most 20 us | 4.0 | 5.5 | 1.3 | extracted core and pair |
| wake-up from PD release to 0.5% | at most 20 us | 4.0 | 5.5 | 2.0 | schematic |
| supply current, 1.8 V, 27 C | at most 50 uA | 29.1 | | | extracted core and pair |
| power-down current, 2.0 V, 100 C | at most 1000 nA | | | 16.2 | extracted core and pair |
| ATEST error, codes 01, 10, 11 | at most 1 mV | 0.58 | 0.73 | 0.44 | extracted core and pair |
| VREF shift for any TM code | at most 0.5 mV | 0.057 | 0.071 | 0.042 | extracted core and pair |
| loop phase margin, worst TM code | at least 45 deg | 64.5 | 68.5 | 60.5 | extracted core and pair |
| model against transistors, worst over -20 to 100 C | at most 2 mV | 0.0007 | 0.0004 | 0.0009 | model against extracted core and pair |

The model row compares the Python model's Vref(T) with the whole macro's at each corner's own supply. The model builds Vref(T) from the core's equations with simulated pnp, resistor and op-amp data, and it also gives the spread and the output noise. It is described, with every figure of the macro, in the datasheet (doc/datasheet.rst).

The schematic lines for TC, PSRR and wake-up come from `signoff sim signoff/bandgap.toml BENCH --corner tt,ss,ff --schematic` on the same commit. Wake-up at ff differs by 0.7 us between the two, because VREF reaches the 0.5% band on the slow tail of the Rd0/C1 filter, where a small change moves the crossing a long way. The 30-sample sigma reads 6.81 mV, against 6.96 mV before the op-amp gained its cascodes and 5.17 mV on the first landing. Each change of the device count gives the fixed seeds other mismatch draws, and a 30-sample estimate of sigma spreads by about a quarter either way.

The op-amp's input pair is cascoded, and its compensation capacitor returns to the N1-side cascode's source. That source follows the tail rather than VDD, so the capacitor draws no current from the first stage when VDD moves, and the rejection at 1 kHz is set by the loop gain at DC (82 dB of op-amp gain at tt). The psrr bench also prints the lowest rejection between 10 Hz and 10 MHz, 38.9, 37.6 and 38.9 dB at tt, ss and ff near the loop's crossover (401, 305 and 494 kHz), against about 14 dB before. `make linereg` sweeps the supply from 1.6 to 2.0 V at 27 C and prints the line regulation at each corner's process and passives (datasheet).

### Drawn cells

Each drawn cell has its own configuration, which adds DRC, LVS and extraction to a row on the cell alone. Both end SIGNOFF PASS in `signoff run` on the commit that added this table.

| cell | row | limit | tt | ss | ff | area | wiring |
|---|---|---|---|---|---|---|---|
| bandgap_core | core_tc, box method of the null VBG | at most 40 ppm/C | 15.4 | 15.0 | 16.3 | 8577 um2 | 167 fF |
| bandgap_pair | pair_offset_sigma, 30 mismatch samples | at most 0.98 mV | 0.48 | | | 1937 um2 | 91 fF |

Both figures are from the extracted layout. The core is a 5 x 5 array of the kit's pnp cell (Q1 in the centre, the eight Q2 units around it, a ring of sixteen dummies) beside three rows of equal res_high_po units with R1 and R2 interleaved and R0 and R3 symmetric about the centre. The pair is one row of units X A B B A X, each pair unit two 25/4 fingers around a shared source, inside a substrate tap ring.

### Corner crossings

`make crossings` runs the shortest bench of each block once at the crossings of the specification's ranges (slow and cold; fast and hot at 1.6 V; slow transistors against low passives; fast transistors against high passives), on the schematic and outside CI. No block stopped working and no row was missed there. The lowest PSRR at 1 kHz is 70.1 dB, at ff, 1.6 V, 100 C. The table and the worst cases are in doc/crossings.rst.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each is caught at every run.

| fault | configuration | caught by |
|---|---|---|
| output-side op-amp load 10% wider (VREF falls to 1183.9 mV at tt) | bandgap | vref_typical |
| start-up pull-down on the multiplier's NMOS gate (VREF settles near 1.79 V) | bandgap | startup |
| the same start-up fault over temperature (most points of the sweep sit far above the working window) | bandgap | tc |
| decoder select lines of codes 01 and 10 swapped | bandgap | atest_error |
| the same op-amp load fault, run through the model alone at typical (its Vref at 27 C falls to 1183.9 mV) | bandgap | `make model-typical` |
| a Q2 unit of the pnp array wired to the Q1 emitter, in the layout script | bandgap_core | lvs |

A pytest case applies a patch that draws the pair as AABB and checks that the placement test catches it, because nothing in sign-off sees placement.

The rows still open, with their reasons, are listed in signoff/pending and printed by CI. The design review of the plan, with the run that covers each finding, is in doc/design_review.rst, and the design failures met while building are in doc/failures.rst.

## Use

    make sim        # draws the layout, then the start-up bench at typical, which prints the settled VREF
    make layout     # draws build/gds/bandgap_core.gds and build/gds/bandgap_pair.gds
    make test       # the layout, the measurement, placement and model tests, signoff run on every configuration in signoff/, then the noise bench

CI runs `make sim` and then `make test` on a fresh clone. Every target that simulates the drawn cells draws the layout first. `make headroom` runs on the schematic, because its bench reads devices by their schematic names.

    make model      # the model bench at tt, ss and ff, against the extracted core and pair
    make model-typical  # the model alone at typical on the schematics; fails if Vref at 27 C leaves 1205 to 1265 mV
    make noise      # the output-noise bench at tt, ss and ff (CI runs it after the sign-off)
    make linereg    # line regulation from 1.6 to 2.0 V at 27 C, at tt, ss and ff
    make crossings  # the crossing corners, outside CI
    make spread     # the start-up bench with 200 mismatch samples at tt, outside CI
    make figures    # the datasheet's plots in doc/figures, from the runs of make signoff, noise and spread

`make headroom`, `make opamp-ac`, `make mux-gate` and `make supply-open` run the design benches that no row judges, at `CORNER=tt` unless another is given.

## Tools

The project needs ngspice, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy, scipy and pytest (.ci/run installs them; `make figures` also needs matplotlib), the klayout Python module (`PYTHON_EXE` names an interpreter that has it, else python3 is used), Magic and netgen (which signoff runs for DRC, LVS and extraction), and the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `signoff run` judges every row of the specification on the project's benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

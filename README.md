# nutshell-bandgap

A bandgap voltage reference macro on SKY130 for the reference input of an on-chip DAC. It gives about 1.23 V from a 1.6 to 2.0 V supply over -20 to 100 C, untrimmed. The core is a first-order bandgap with a series resistor R0 in the summed current path, so that VBG = VBE1 + VT ln 8 (R1 + 2 R0) / R3 and R0 sets the temperature coefficient apart from the R1/R3 ratio. A PD pin powers every branch down between DAC bursts, and the macro wakes into a defined state. Two test-mode pins route VBE1, the R3 node or the op-amp bias gate to the ATEST pin for the production tester. Every block is hand-written SPICE on the kit's devices, and every figure below is simulated in ngspice.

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

## Pins

| pin | function |
|---|---|
| VDD, VSS | 1.6 to 2.0 V supply, ground |
| PD | high powers the macro down |
| TM1, TM0 | test code, weak pull-downs: 00 normal, 01 VBE1, 10 VR3 (emitter of the 8x pnp), 11 NBIAS |
| VREF | reference output through Rd0/C1 |
| ATEST | analog test output, floating at code 00 and in power-down |

## Results

All figures come from the schematic (no block is drawn yet) in `signoff run signoff/bandgap.toml`, run on the commit that added this table. The start-up time is the worse of the two ramps. After a 100 us ramp VREF is settled before the supply is, and that case is printed as 0. The corners are those of the specification: tt (1.8 V, 27 C), ss (1.6 V, -20 C, high resistors and MIM) and ff (2.0 V, 100 C, low resistors and MIM).

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| VREF after a supply ramp, tt | 1205 to 1265 mV | 1231.8 | | | schematic |
| VREF after a supply ramp, every corner | 1185 to 1285 mV | 1231.8 | 1230.5 | 1229.3 | schematic |
| start-up time, ramps of 1 and 100 us | at most 50 us | 4.4 | 5.8 | 3.1 | schematic |
| TC, box method, 1.8 V | at most 40 ppm/C | 15.6 | 16.4 | 15.1 | schematic |
| TC at tt (stretch) | at most 15 ppm/C | 15.6, missed | | | schematic |
| VREF sigma, 30 mismatch samples, 27 C | at most 12 mV | 5.17 | | | schematic |
| PSRR at 1 kHz | at least 50 dB | 56.6 | 53.7 | 58.6 | schematic |
| PSRR at 1 kHz (stretch) | at least 65 dB | 56.6, missed | 53.7, missed | 58.6, missed | schematic |
| wake-up from PD release to 0.5% | at most 20 us | 4.5 | 6.0 | 3.2 | schematic |
| supply current, 1.8 V, 27 C | at most 50 uA | 27.0 | | | schematic |
| power-down current, 2.0 V, 100 C | at most 1000 nA | | | 14.7 | schematic |
| ATEST error, codes 01, 10, 11 | at most 1 mV | 0.58 | 0.73 | 0.44 | schematic |
| VREF shift for any TM code | at most 0.5 mV | 0.057 | 0.071 | 0.042 | schematic |
| loop phase margin, worst TM code | at least 45 deg | 66.6 | 70.9 | 62.2 | schematic |
| model against transistors | at most 2 mV | not built | | | |

The rows still open, with their reasons, are listed in signoff/pending and printed by CI. The design review of the plan, with the run that covers each finding, is in doc/design_review.rst, and the design failures met while building are in doc/failures.rst.

## Use

    make sim     # start-up bench at typical, prints the settled VREF
    make test    # what CI runs: the measurement tests, then signoff run signoff/bandgap.toml

`make headroom`, `make opamp-ac`, `make mux-gate` and `make supply-open` run the design benches that no row judges, at `CORNER=tt` unless another is given.

## Tools

The project needs ngspice, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy and pytest (.ci/run installs both), and the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `signoff run` judges every row of the specification on the project's benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

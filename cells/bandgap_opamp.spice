.subckt bandgap_opamp INN INP OUT NBIAS KICK EN ENB VDD VSS

* INPUT PAIR
* INN drives the diode side of the load, so it is the inverting input through both stages.
XPAIR S1 S2 INN INP TAIL VSS bandgap_pair

* TAIL
* Six NBIAS units: one carries the cascode bias current into TAIL, so the pair keeps 4.5 uA at tt.
XMT1 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CASCODES
* The pair's own output conductance held A1 near 44 dB. The cascodes lift it to about 60 dB.
XMC1 D1 NC S1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.2 V of margin at ss, 1.6 V, -20 C
XMC2 N1 NC S2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CASCODE BIAS
* NC sits one standard-threshold VGS above TAIL, so the pair keeps about 0.3 V of VDS at every corner and temperature.
XMB1 PB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 NC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 NC NC TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, for a VGS about 0.3 V above the cascodes'

* MIRROR LOAD
* Low-threshold and long: headroom at ss, 1.6 V, -20 C, and a small share of the offset.
XML1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 400 um2 for matching, L for A1
XML2 N1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMLD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=7 as=7 pd=21.4 ps=21.4 $ end dummies of the load row, on their own islands
XMLD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=7 as=7 pd=21.4 ps=21.4

* SECOND STAGE
XMO OUT N1 HS VDD sky130_fd_pr__pfet_01v8_lvt w=144 l=6 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ L for gm2 ro2 at 1.6 V, 100 C, W for the load's current density
XMS1 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ six NBIAS units: RG draws 3 uA from VBG, so the output device keeps its step-1 current
XMS2 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS6 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.8 as=2.8 pd=9.4 ps=9.4 $ end dummies of the NBIAS row, on their own islands
XMND2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.8 as=2.8 pd=9.4 ps=9.4

* COMPENSATION
* Cascode compensation: Cc returns to the low-impedance source of the N1-side cascode, not to N1. N1 must follow VDD
* for the second stage to reject it, and a capacitor from N1 to VBG drew a current from N1 that grew with frequency.
XCC S2 OUT sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ 1.2 pF, 63 degrees at ff

* START-UP
XMK N1 KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
* The header is standard-threshold, because the low-threshold output device alone leaks microamps at ff, 100 C.
XMH HS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ a few millivolts of the 0.35 V left at ss
XMPU N1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC NC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bandgap_opamp

.subckt bandgap_opamp INN INP OUT NBIAS KICK EN ENB VDD VSS

* INPUT PAIR
* INN drives the diode side of the load, so it is the inverting input through both stages.
XPAIR D1 N1 INN INP TAIL VSS bandgap_pair

* TAIL
XMT1 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five NBIAS units, 4.5 uA at tt
XMT2 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MIRROR LOAD
* Low-threshold and long: headroom at ss, 1.6 V, -20 C, and a small share of the offset.
XML1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 400 um2 for matching, L for A1
XML2 N1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58

* SECOND STAGE
XMO OUT N1 HS VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ the load's current density, so the systematic offset stays in microvolts
XMS1 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight NBIAS units, 7 uA beside the core current
XMS2 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS6 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS7 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS8 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
XRZ N1 NZ VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ about 4.8 kohm, near 1/gm2
XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF

* START-UP
XMK N1 KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
* The header is standard-threshold, because the low-threshold output device alone leaks microamps at ff, 100 C.
XMH HS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ a few millivolts of the 0.35 V left at ss
XMPU N1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bandgap_opamp

.subckt bandgap_curvature VB VE3 NBIAS EN ENB VDD VSS

* AMPLIFIER
* Forces node B across RZ. Z drives the diode side of the load, so it is the non-inverting input through MP.
XMT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one NBIAS unit
XM1 DA Z TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard threshold: TAIL keeps 0.3 V at ss, -20 C
XM2 GO VB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 GO DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CURRENT SOURCE
* MP and the four MC units are equal units of 128 um2 in moderate inversion (gm/ID about 9 /V at tt), large for the 1:4 ratio.
XMP MPD GO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.7 uA at 27 C, so I3 is 6.8 uA
XRZ Z VSS VSS sky130_fd_pr__res_high_po w=0.69 l=1280 $ tuned for the flattest VREF at tt
XMC1 MCD GO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2 MCD GO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC3 MCD GO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC4 MCD GO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CASCODES
* Wide-swing bias: KG sits one threshold and two overdrives below VDD, so MP keeps about its overdrive of VSD at
* every corner and temperature, and MC, under an equal cascode, the same VSD.
XMKP Z KG MPD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK1 VE3 KG MCD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK2 VE3 KG MCD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK3 VE3 KG MCD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK4 VE3 KG MCD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMKD KG KG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ narrow and long: KG a threshold and more than two overdrives below VDD, for 130 mV of margin on MP at ss
XMKB KG NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half an NBIAS unit

* POWER-DOWN
XMPU GO EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bandgap_curvature

.subckt bandgap_curvature VB VE3 NBIAS EN ENB VDD VSS

* AMPLIFIER
* Forces node B across RZ. Z drives the diode side of the load, so it is the non-inverting input through MP.
* M1 and M2 share their tail strip, and M3 and M4 their source strip.
XMT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.8 as=2.8 pd=9.4 ps=9.4 $ one NBIAS unit
XM1 DA Z TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.8 as=1.4 pd=9.4 ps=4.7 $ standard threshold: TAIL keeps 0.3 V at ss, -20 C
XM2 GO VB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.8 as=1.4 pd=9.4 ps=4.7
XM3 DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=2.8 as=1.4 pd=9.4 ps=4.7
XM4 GO DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=2.8 as=1.4 pd=9.4 ps=4.7

* CURRENT SOURCE
* MP and the four MC units are equal units of 128 um2 in moderate inversion (gm/ID about 9 /V at tt), large for the 1:4 ratio.
* They are drawn in one row as C C P C C between two dummies, each unit on its own island.
XMP MPD GO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=11.2 as=11.2 pd=33.4 ps=33.4 $ 1.7 uA at 27 C, so I3 is 6.8 uA
XMC1 MCD GO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=11.2 as=11.2 pd=33.4 ps=33.4
XMC2 MCD GO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=11.2 as=11.2 pd=33.4 ps=33.4
XMC3 MCD GO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=11.2 as=11.2 pd=33.4 ps=33.4
XMC4 MCD GO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=11.2 as=11.2 pd=33.4 ps=33.4
XMDC1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=11.2 as=11.2 pd=33.4 ps=33.4
XMDC2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=11.2 as=11.2 pd=33.4 ps=33.4

* RZ
* Sixteen segments in series, with a dummy at each end of the row.
XRZ01 Z    z1   VSS sky130_fd_pr__res_high_po w=0.69 l=79 $ tuned for the flattest VREF at tt
XRZ02 z1   z2   VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRZ03 z2   z3   VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRZ04 z3   z4   VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRZ05 z4   z5   VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRZ06 z5   z6   VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRZ07 z6   z7   VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRZ08 z7   z8   VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRZ09 z8   z9   VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRZ10 z9   z10  VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRZ11 z10  z11  VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRZ12 z11  z12  VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRZ13 z12  z13  VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRZ14 z13  z14  VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRZ15 z14  z15  VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRZ16 z15  VSS  VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRDUM1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRDUM2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=79

* LAG
* RL and CL from Z to VB: above the zero near 190 kHz Z sees RZ || RL, a quarter of RZ, so the loop crosses near
* 1 MHz, below the pole that RZ makes with the M1 gate. CL returns to VB, which Z follows, so it holds no charge at
* wake-up and passes no current when VB moves. No DC current flows in RL, so I3 and its ratio are untouched.
XRL1 Z    zl1  VSS sky130_fd_pr__res_high_po w=0.69 l=79 $ five RZ units, so RZ/RL holds at every corner
XRL2 zl1  zl2  VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRL3 zl2  zl3  VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRL4 zl3  zl4  VSS sky130_fd_pr__res_high_po w=0.69 l=79
XRL5 zl4  ZLAG VSS sky130_fd_pr__res_high_po w=0.69 l=79
XCL ZLAG VB sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ 4.4 pF: the zero a sixth of the crossover

* CASCODES
* Wide-swing bias: KG sits one threshold and two overdrives below VDD, so MP keeps about its overdrive of VSD at
* every corner and temperature, and MC, under an equal cascode, the same VSD.
* Drawn as K K P K K between two dummies, like the mirror row above them.
XMKP Z KG MPD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=5.6 as=5.6 pd=17.4 ps=17.4
XMK1 VE3 KG MCD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=5.6 as=5.6 pd=17.4 ps=17.4
XMK2 VE3 KG MCD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=5.6 as=5.6 pd=17.4 ps=17.4
XMK3 VE3 KG MCD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=5.6 as=5.6 pd=17.4 ps=17.4
XMK4 VE3 KG MCD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=5.6 as=5.6 pd=17.4 ps=17.4
XMDK1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=5.6 as=5.6 pd=17.4 ps=17.4
XMDK2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=5.6 as=5.6 pd=17.4 ps=17.4
XMKD KG KG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8 ad=0.42 as=0.42 pd=2.6 ps=2.6 $ narrow and long: KG a threshold and more than two overdrives below VDD, for 130 mV of margin on MP at ss
XMKB KG NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=1.4 as=1.4 pd=5.4 ps=5.4 $ half an NBIAS unit

* POWER-DOWN
XMPU GO EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.7 as=0.7 pd=3.4 ps=3.4
.ends bandgap_curvature

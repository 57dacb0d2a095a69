.subckt bandgap_pair D1 D2 G1 G2 TAIL VSS

* COMMON-CENTROID ROW
* Units X A B B A X, each pair unit four 25/4 fingers on one island with strips drain, tail, drain, tail, drain.
* Eight fingers and 800 um2 a device: 0.19 mV sigma of VT at the kit's 5.456 mV um.

* M1, LEFT UNIT
XM1L1 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM1L2 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=8.75 as=8.75 pd=25.7 ps=25.7
XM1L3 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=8.75 as=8.75 pd=25.7 ps=25.7
XM1L4 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7

* M2, LEFT UNIT
XM2L1 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM2L2 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=8.75 as=8.75 pd=25.7 ps=25.7
XM2L3 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=8.75 as=8.75 pd=25.7 ps=25.7
XM2L4 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7

* M2, RIGHT UNIT
XM2R1 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM2R2 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=8.75 as=8.75 pd=25.7 ps=25.7
XM2R3 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=8.75 as=8.75 pd=25.7 ps=25.7
XM2R4 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7

* M1, RIGHT UNIT
XM1R1 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM1R2 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=8.75 as=8.75 pd=25.7 ps=25.7
XM1R3 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=8.75 as=8.75 pd=25.7 ps=25.7
XM1R4 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7

* DUMMIES
* One finger on its own diffusion at each end, every terminal on VSS, so the end gates see a gate beside them.
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=17.5 pd=51.4 ps=51.4
XMD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=17.5 pd=51.4 ps=51.4
.ends bandgap_pair

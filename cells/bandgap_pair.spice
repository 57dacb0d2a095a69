.subckt bandgap_pair D1 D2 G1 G2 TAIL VSS

* COMMON-CENTROID ROW
* Units X A B B A X, each a pair device of two 25/4 fingers around a shared source, four fingers and 400 um2 a device: 0.27 mV sigma of VT.
XM1A D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM1A2 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM1B D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM1B2 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM2A D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM2A2 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM2B D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM2B2 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM2C D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM2C2 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM2D D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM2D2 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM1C D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM1C2 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM1D D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7
XM1D2 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=8.75 pd=51.4 ps=25.7

* DUMMIES
* One finger on its own diffusion at each end, every terminal on VSS, so the end gates see a gate beside them.
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=17.5 pd=51.4 ps=51.4
XMD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=17.5 as=17.5 pd=51.4 ps=51.4
.ends bandgap_pair

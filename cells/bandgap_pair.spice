.subckt bandgap_pair D1 D2 G1 G2 TAIL VSS

* COMMON-CENTROID QUAD
* Each device is two fingers of 50/4, 400 um2 in all: 0.27 mV sigma of VT, and the gds that sets A1.
XM1A D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM2A D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM2B D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM1B D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

* DUMMIES
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
.ends bandgap_pair

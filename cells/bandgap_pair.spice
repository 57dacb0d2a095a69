.subckt bandgap_pair D1 D2 G1 G2 TAIL VSS

* COMMON-CENTROID QUAD
* Each device is two fingers of 25/4, 200 um2 in all, for a 0.39 mV sigma of VT each.
XM1A D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2A D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2B D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1B D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58

* DUMMIES
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
.ends bandgap_pair

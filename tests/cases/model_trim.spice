.subckt bandgap_trim_mux IN0 IN1 OUT S SB VDD VSS
XN0 IN0 SB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XN1 IN1 S OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends bandgap_trim_mux

.subckt bandgap_trim VBG RTL TRIM1 TRIM0 TAP VDD VSS

* STRING, OUT OF ORDER
XRT03 n2    n3    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT01 RTL   n1    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT06 VBG   n5    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8 $ turned round
XRT02 n1    n2    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT04 n3    n4    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT05 n4    n5    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8

* TREE
XM0_0 n2 n3 m0 TRIM0 TRIM0B VDD VSS bandgap_trim_mux
XM0_1 n4 n5 m1 TRIM0 TRIM0B VDD VSS bandgap_trim_mux
XM1_0 m0 m1 TAP TRIM1 TRIM1B VDD VSS bandgap_trim_mux
.ends bandgap_trim

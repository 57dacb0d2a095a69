.subckt bandgap_core VBG RTL VB VBE1 VY VR3 VE3 VSS

* RS AND RG
XRS01 VBG   RTL   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRS02 RTL   VB    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG01 VB    g1    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG02 g1    g2    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG03 g2    VSS   VSS sky130_fd_pr__res_high_po w=1.41 l=15

* R0, ONE UNIT OF EACH TYPE
XR001 VB    a1    VSS sky130_fd_pr__res_high_po w=1.41 l=15 $ a comment after the size
XR002 a1    A     VSS sky130_fd_pr__res_generic_nd w=1 l=10

* R1 AND R2
XR101 A     x1    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR102 x1    x2    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR103 x2    VBE1  VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR201 A     y1    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR202 y1    y2    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR203 y2    VY    VSS sky130_fd_pr__res_high_po w=1.41 l=15

* R3
XR301 VY    VR3   VSS sky130_fd_pr__res_high_po w=1.41 l=15

* RC
XRCX01 VBE1 cx1   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX02 cx1  VE3   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY01 VY   cy1   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY02 cy1  VE3   VSS sky130_fd_pr__res_high_po w=1.41 l=15

* DUMMIES
XRD01 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XQD01 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40

* PNP
XQ1_1 VSS VSS VBE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_2 VSS VSS VBE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_01 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_02 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_03 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_04 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 VSS VSS VE3 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends bandgap_core

.subckt bandgap_core VBG VBE1 VY VR3 VSS
.param lu=15

* R0, SUMMED CURRENT PATH
* Sets the PTAT gain apart from R1/R3: G = (R1 + 2 R0) / R3.
XR001 VBG   a1    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR002 a1    a2    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR003 a2    a3    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR004 a3    a4    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR005 a4    a5    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR006 a5    a6    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR007 a6    A     VSS sky130_fd_pr__res_high_po w=1.41 l={lu}

* R1, UNIT BRANCH
XR101 A     x1    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR102 x1    x2    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR103 x2    x3    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR104 x3    x4    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR105 x4    x5    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR106 x5    x6    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR107 x6    x7    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR108 x7    x8    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR109 x8    x9    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR110 x9    x10   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR111 x10   x11   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR112 x11   x12   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR113 x12   x13   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR114 x13   x14   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR115 x14   x15   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR116 x15   x16   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR117 x16   x17   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR118 x17   x18   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR119 x18   x19   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR120 x19   x20   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR121 x20   x21   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR122 x21   x22   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR123 x22   x23   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR124 x23   VBE1  VSS sky130_fd_pr__res_high_po w=1.41 l={lu}

* R2, 8X BRANCH
XR201 A     y1    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR202 y1    y2    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR203 y2    y3    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR204 y3    y4    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR205 y4    y5    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR206 y5    y6    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR207 y6    y7    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR208 y7    y8    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR209 y8    y9    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR210 y9    y10   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR211 y10   y11   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR212 y11   y12   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR213 y12   y13   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR214 y13   y14   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR215 y14   y15   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR216 y15   y16   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR217 y16   y17   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR218 y17   y18   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR219 y18   y19   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR220 y19   y20   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR221 y20   y21   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR222 y21   y22   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR223 y22   y23   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR224 y23   VY    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}

* R3, DELTA-VBE RESISTOR
* Four units, the smallest unit the array allows.
XR301 VY    r1    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR302 r1    r2    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR303 r2    r3    VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XR304 r3    VR3   VSS sky130_fd_pr__res_high_po w=1.41 l={lu}

* RESISTOR DUMMIES
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l={lu}
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l={lu}

* Q1
XQ1 VSS VSS VBE1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, EIGHT UNITS AROUND Q1
XQ2_1 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* PNP DUMMY RING
XQD01 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD02 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD03 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD04 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD05 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD06 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD07 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD08 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD09 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends bandgap_core

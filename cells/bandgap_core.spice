.subckt bandgap_core VBG VBE1 VY VR3 VSS

* R0, SUMMED CURRENT PATH
* R0 sets the PTAT gain apart from R1/R3, G = (R1 + 2 R0) / R3 = (24 + 14) / 4, and the later trim acts on it alone.
XR001 VBG   a1    VSS sky130_fd_pr__res_high_po w=1.41 l=15 $ 3.7 kohm unit: 3.6 uA a branch, where G = 9.5 nulls the slope
XR002 a1    a2    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR003 a2    a3    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR004 a3    a4    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR005 a4    a5    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR006 a5    a6    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR007 a6    A     VSS sky130_fd_pr__res_high_po w=1.41 l=15

* R1, UNIT BRANCH
XR101 A     x1    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR102 x1    x2    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR103 x2    x3    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR104 x3    x4    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR105 x4    x5    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR106 x5    x6    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR107 x6    x7    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR108 x7    x8    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR109 x8    x9    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR110 x9    x10   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR111 x10   x11   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR112 x11   x12   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR113 x12   x13   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR114 x13   x14   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR115 x14   x15   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR116 x15   x16   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR117 x16   x17   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR118 x17   x18   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR119 x18   x19   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR120 x19   x20   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR121 x20   x21   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR122 x21   x22   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR123 x22   x23   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR124 x23   VBE1  VSS sky130_fd_pr__res_high_po w=1.41 l=15

* R2, 8X BRANCH
XR201 A     y1    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR202 y1    y2    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR203 y2    y3    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR204 y3    y4    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR205 y4    y5    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR206 y5    y6    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR207 y6    y7    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR208 y7    y8    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR209 y8    y9    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR210 y9    y10   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR211 y10   y11   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR212 y11   y12   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR213 y12   y13   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR214 y13   y14   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR215 y14   y15   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR216 y15   y16   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR217 y16   y17   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR218 y17   y18   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR219 y18   y19   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR220 y19   y20   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR221 y20   y21   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR222 y21   y22   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR223 y22   y23   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR224 y23   VY    VSS sky130_fd_pr__res_high_po w=1.41 l=15

* R3, DELTA-VBE RESISTOR
* Four units, so no unit is smaller than R3/4.
XR301 VY    r1    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR302 r1    r2    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR303 r2    r3    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR304 r3    VR3   VSS sky130_fd_pr__res_high_po w=1.41 l=15

* RESISTOR DUMMIES
* One at each end of every row of the drawn array.
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD3 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD4 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD5 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD6 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15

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

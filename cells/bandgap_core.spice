.subckt bandgap_core VBG RTL VB VBE1 VY VR3 VE3 VSS

* RS AND RG, OUTPUT SCALING
* VBG = VB (1 + Rs/Rg) + Rs (I1 + I2). The curvature term lowers the core's own null, and the ratio of like units
* lifts it back to 1.23 V. RT, the two units at VBG, carries the trim string, and the middle tap sits one unit
* below VBG, so the tap sees the six units of the untrimmed design.
XRS01 VBG   s1    VSS sky130_fd_pr__res_high_po w=1.41 l=15 $ 7 units: one more than the null needs, for the tap's half of RT
XRS02 s1    RTL   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRS03 RTL   s3    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRS04 s3    s4    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRS05 s4    s5    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRS06 s5    s6    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRS07 s6    VB    VSS sky130_fd_pr__res_high_po w=1.41 l=15

XRG01 VB    g1    VSS sky130_fd_pr__res_high_po w=1.41 l=15 $ about 3 uA at 27 C
XRG02 g1    g2    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG03 g2    g3    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG04 g3    g4    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG05 g4    g5    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG06 g5    g6    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG07 g6    g7    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG08 g7    g8    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG09 g8    g9    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG10 g9    g10   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG11 g10   g11   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG12 g11   g12   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG13 g12   g13   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG14 g13   g14   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG15 g14   g15   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG16 g15   g16   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG17 g16   g17   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG18 g17   g18   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG19 g18   g19   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG20 g19   g20   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG21 g20   g21   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG22 g21   g22   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG23 g22   g23   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG24 g23   g24   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG25 g24   g25   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG26 g25   g26   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG27 g26   g27   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG28 g27   g28   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG29 g28   g29   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG30 g29   g30   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG31 g30   g31   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG32 g31   g32   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG33 g32   g33   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG34 g33   g34   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG35 g34   g35   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG36 g35   g36   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG37 g36   g37   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG38 g37   g38   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG39 g38   g39   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG40 g39   g40   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG41 g40   g41   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG42 g41   g42   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG43 g42   g43   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG44 g43   g44   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG45 g44   g45   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG46 g45   g46   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG47 g46   g47   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG48 g47   g48   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG49 g48   g49   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG50 g49   g50   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG51 g50   g51   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG52 g51   g52   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG53 g52   g53   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG54 g53   g54   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG55 g54   g55   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG56 g55   g56   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG57 g56   g57   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG58 g57   g58   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG59 g58   g59   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG60 g59   g60   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG61 g60   g61   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG62 g61   g62   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG63 g62   g63   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG64 g63   g64   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG65 g64   g65   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG66 g65   g66   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG67 g66   g67   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG68 g67   g68   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG69 g68   g69   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG70 g69   g70   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG71 g70   g71   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG72 g71   g72   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG73 g72   g73   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG74 g73   g74   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG75 g74   g75   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG76 g75   g76   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG77 g76   g77   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG78 g77   g78   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG79 g78   g79   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG80 g79   g80   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG81 g80   g81   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG82 g81   g82   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG83 g82   g83   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG84 g83   g84   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG85 g84   g85   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG86 g85   g86   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG87 g86   g87   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRG88 g87   VSS   VSS sky130_fd_pr__res_high_po w=1.41 l=15

* R0, SUMMED CURRENT PATH
XR001 VB    a1    VSS sky130_fd_pr__res_high_po w=1.41 l=15 $ with Rs, the PTAT gain that nulls the slope
XR002 a1    A     VSS sky130_fd_pr__res_high_po w=1.41 l=15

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
* Four units, so that no unit is smaller than R3/4.
XR301 VY    r1    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR302 r1    r2    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR303 r2    r3    VSS sky130_fd_pr__res_high_po w=1.41 l=15
XR304 r3    VR3   VSS sky130_fd_pr__res_high_po w=1.41 l=15

* RC, CURVATURE INJECTION
* Equal strings from X and Y to the emitter of Q3 carry the same current in both branches, so the pnp currents
* stay PTAT and equal, and VBE1 - VE3, a VT ln T term, adds to the branch current that R1, R0 and Rs carry.
XRCX01 VBE1  cx1   VSS sky130_fd_pr__res_high_po w=1.41 l=15 $ 16 units: each string loads X and Y, and lowers the loop's feedback factor
XRCX02 cx1   cx2   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX03 cx2   cx3   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX04 cx3   cx4   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX05 cx4   cx5   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX06 cx5   cx6   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX07 cx6   cx7   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX08 cx7   cx8   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX09 cx8   cx9   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX10 cx9   cx10  VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX11 cx10  cx11  VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX12 cx11  cx12  VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX13 cx12  cx13  VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX14 cx13  cx14  VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX15 cx14  cx15  VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCX16 cx15  VE3   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY01 VY    cy1   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY02 cy1   cy2   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY03 cy2   cy3   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY04 cy3   cy4   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY05 cy4   cy5   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY06 cy5   cy6   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY07 cy6   cy7   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY08 cy7   cy8   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY09 cy8   cy9   VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY10 cy9   cy10  VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY11 cy10  cy11  VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY12 cy11  cy12  VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY13 cy12  cy13  VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY14 cy13  cy14  VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY15 cy14  cy15  VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRCY16 cy15  VE3   VSS sky130_fd_pr__res_high_po w=1.41 l=15

* RESISTOR DUMMIES
* One at each end of every row of the drawn array.
XRD01 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD02 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD03 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD04 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD05 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD06 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD07 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD08 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD09 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD10 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD11 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD12 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD13 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15
XRD14 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15

* Q1, TWO UNITS
* Two units on either side of Q3, so that Q1, Q2 and Q3 share one centroid.
XQ1_1 VSS VSS VBE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_2 VSS VSS VBE1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, SIXTEEN UNITS
XQ2_01 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_02 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_03 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_04 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_05 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_06 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_07 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_08 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_09 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 VSS VSS VR3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q3, CURVATURE PNP
XQ3 VSS VSS VE3 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit at about 7 uA, so its emitter sits above VBE1

* PNP DUMMIES
* Two at the ends of the middle row, and the outer ring.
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
XQD17 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD18 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD19 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD20 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD21 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD22 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD23 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD24 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD25 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD26 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends bandgap_core

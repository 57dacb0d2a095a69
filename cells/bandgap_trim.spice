.subckt bandgap_trim VBG RTL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAP VDD VSS

* STRING
* Seventy units across RT. The six next to RTL carry no tap, so the middle tap (code 0, node n38) sits one Rs unit
* above RTL, where the untrimmed design took VREF, and the 64 taps above it step by 0.92 mV at 27 C.
XRT01 RTL   n1    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8 $ the string is 12 RT: it loads RT to 0.92, which sets the step under 1 mV
XRT02 n1    n2    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT03 n2    n3    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT04 n3    n4    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT05 n4    n5    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT06 n5    n6    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT07 n6    n7    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT08 n7    n8    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT09 n8    n9    VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT10 n9    n10   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT11 n10   n11   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT12 n11   n12   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT13 n12   n13   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT14 n13   n14   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT15 n14   n15   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT16 n15   n16   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT17 n16   n17   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT18 n17   n18   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT19 n18   n19   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT20 n19   n20   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT21 n20   n21   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT22 n21   n22   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT23 n22   n23   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT24 n23   n24   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT25 n24   n25   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT26 n25   n26   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT27 n26   n27   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT28 n27   n28   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT29 n28   n29   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT30 n29   n30   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT31 n30   n31   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT32 n31   n32   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT33 n32   n33   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT34 n33   n34   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT35 n34   n35   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT36 n35   n36   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT37 n36   n37   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT38 n37   n38   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT39 n38   n39   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT40 n39   n40   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT41 n40   n41   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT42 n41   n42   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT43 n42   n43   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT44 n43   n44   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT45 n44   n45   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT46 n45   n46   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT47 n46   n47   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT48 n47   n48   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT49 n48   n49   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT50 n49   n50   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT51 n50   n51   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT52 n51   n52   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT53 n52   n53   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT54 n53   n54   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT55 n54   n55   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT56 n55   n56   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT57 n56   n57   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT58 n57   n58   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT59 n58   n59   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT60 n59   n60   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT61 n60   n61   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT62 n61   n62   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT63 n62   n63   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT64 n63   n64   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT65 n64   n65   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT66 n65   n66   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT67 n66   n67   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT68 n67   n68   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT69 n68   n69   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8
XRT70 n69   VBG   VSS sky130_fd_pr__res_high_po w=1.41 l=3.8

* SELECT BUFFERS
* Standard threshold and L = 0.5 um, because they sit on the supply in power-down too. At L = 0.15 um the twelve
* leaked 390 nA at ff, 2.0 V, 100 C.
XIB0 TRIM0B TRIM0 VDD VSS bandgap_trim_inverter
XIT0 TRIM0T TRIM0B VDD VSS bandgap_trim_inverter
XIB1 TRIM1B TRIM1 VDD VSS bandgap_trim_inverter
XIT1 TRIM1T TRIM1B VDD VSS bandgap_trim_inverter
XIB2 TRIM2B TRIM2 VDD VSS bandgap_trim_inverter
XIT2 TRIM2T TRIM2B VDD VSS bandgap_trim_inverter
XIB3 TRIM3B TRIM3 VDD VSS bandgap_trim_inverter
XIT3 TRIM3T TRIM3B VDD VSS bandgap_trim_inverter
XIB4 TRIM4B TRIM4 VDD VSS bandgap_trim_inverter
XIT4 TRIM4T TRIM4B VDD VSS bandgap_trim_inverter
XIB5 TRIM5B TRIM5 VDD VSS bandgap_trim_inverter
XIT5 TRIM5T TRIM5B VDD VSS bandgap_trim_inverter

* TREE, LEVEL 0
* Each level picks one of two nodes on its bit, the least significant next to the string. An off gate sees only the
* taps between its two sides, so its leakage moves VREF by microvolts even at ff and 100 C.
XM0_00 n6    n7    m1_0  TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1 $ 64 gates: the narrowest that keeps the tree near 22 kohm at ss
XM0_01 n8    n9    m1_1  TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_02 n10   n11   m1_2  TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_03 n12   n13   m1_3  TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_04 n14   n15   m1_4  TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_05 n16   n17   m1_5  TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_06 n18   n19   m1_6  TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_07 n20   n21   m1_7  TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_08 n22   n23   m1_8  TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_09 n24   n25   m1_9  TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_10 n26   n27   m1_10 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_11 n28   n29   m1_11 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_12 n30   n31   m1_12 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_13 n32   n33   m1_13 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_14 n34   n35   m1_14 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_15 n36   n37   m1_15 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_16 n38   n39   m1_16 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_17 n40   n41   m1_17 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_18 n42   n43   m1_18 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_19 n44   n45   m1_19 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_20 n46   n47   m1_20 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_21 n48   n49   m1_21 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_22 n50   n51   m1_22 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_23 n52   n53   m1_23 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_24 n54   n55   m1_24 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_25 n56   n57   m1_25 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_26 n58   n59   m1_26 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_27 n60   n61   m1_27 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_28 n62   n63   m1_28 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_29 n64   n65   m1_29 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_30 n66   n67   m1_30 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1
XM0_31 n68   n69   m1_31 TRIM0T TRIM0B VDD VSS bandgap_trim_mux w=1

* TREE, LEVEL 1
XM1_00 m1_0  m1_1  m2_0  TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_01 m1_2  m1_3  m2_1  TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_02 m1_4  m1_5  m2_2  TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_03 m1_6  m1_7  m2_3  TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_04 m1_8  m1_9  m2_4  TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_05 m1_10 m1_11 m2_5  TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_06 m1_12 m1_13 m2_6  TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_07 m1_14 m1_15 m2_7  TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_08 m1_16 m1_17 m2_8  TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_09 m1_18 m1_19 m2_9  TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_10 m1_20 m1_21 m2_10 TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_11 m1_22 m1_23 m2_11 TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_12 m1_24 m1_25 m2_12 TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_13 m1_26 m1_27 m2_13 TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_14 m1_28 m1_29 m2_14 TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5
XM1_15 m1_30 m1_31 m2_15 TRIM1T TRIM1B VDD VSS bandgap_trim_mux w=1.5

* TREE, LEVEL 2
XM2_00 m2_0  m2_1  m3_0  TRIM2T TRIM2B VDD VSS bandgap_trim_mux w=2
XM2_01 m2_2  m2_3  m3_1  TRIM2T TRIM2B VDD VSS bandgap_trim_mux w=2
XM2_02 m2_4  m2_5  m3_2  TRIM2T TRIM2B VDD VSS bandgap_trim_mux w=2
XM2_03 m2_6  m2_7  m3_3  TRIM2T TRIM2B VDD VSS bandgap_trim_mux w=2
XM2_04 m2_8  m2_9  m3_4  TRIM2T TRIM2B VDD VSS bandgap_trim_mux w=2
XM2_05 m2_10 m2_11 m3_5  TRIM2T TRIM2B VDD VSS bandgap_trim_mux w=2
XM2_06 m2_12 m2_13 m3_6  TRIM2T TRIM2B VDD VSS bandgap_trim_mux w=2
XM2_07 m2_14 m2_15 m3_7  TRIM2T TRIM2B VDD VSS bandgap_trim_mux w=2

* TREE, LEVEL 3
XM3_00 m3_0  m3_1  m4_0  TRIM3T TRIM3B VDD VSS bandgap_trim_mux w=3
XM3_01 m3_2  m3_3  m4_1  TRIM3T TRIM3B VDD VSS bandgap_trim_mux w=3
XM3_02 m3_4  m3_5  m4_2  TRIM3T TRIM3B VDD VSS bandgap_trim_mux w=3
XM3_03 m3_6  m3_7  m4_3  TRIM3T TRIM3B VDD VSS bandgap_trim_mux w=3

* TREE, LEVEL 4
XM4_00 m4_0  m4_1  m5_0  TRIM4T TRIM4B VDD VSS bandgap_trim_mux w=4
XM4_01 m4_2  m4_3  m5_1  TRIM4T TRIM4B VDD VSS bandgap_trim_mux w=4

* TREE, LEVEL 5
* The code is two's complement and the tap index is code + 32, so the upper half is taken while TRIM5 is low.
XM5_00 m5_0  m5_1  TAP   TRIM5B TRIM5T VDD VSS bandgap_trim_mux w=6 $ widest where the fewest gates are, so the path is short and the load small
.ends bandgap_trim

* TRANSMISSION-GATE SELECTOR
* OUT takes IN1 while S is high. At 1.6 V the NMOS half barely conducts at 1.23 V, so the low-threshold PMOS half
* carries the signal.
.subckt bandgap_trim_mux IN0 IN1 OUT S SB VDD VSS w=1
XP0 IN0 S  OUT VDD sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XN0 IN0 SB OUT VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XP1 IN1 SB OUT VDD sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XN1 IN1 S  OUT VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends bandgap_trim_mux

* SELECT BUFFER
.subckt bandgap_trim_inverter OUT IN VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bandgap_trim_inverter

.subckt bandgap_test_mux TM1 TM0 EN VBE1 VR3 NBIAS ATEST VDD VSS

* PULL-DOWNS
* L stays at 15 because the ss model of W=0.42 L=20 does not converge at Vds=0, the state of an idle pin.
XMtm1_pd1 TM1 VDD tm1_pd1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight of W=0.42 L=15 in series sink 0.35 to 0.56 uA with the pin high
XMtm1_pd2 tm1_pd1 VDD tm1_pd2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm1_pd3 tm1_pd2 VDD tm1_pd3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm1_pd4 tm1_pd3 VDD tm1_pd4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm1_pd5 tm1_pd4 VDD tm1_pd5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm1_pd6 tm1_pd5 VDD tm1_pd6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm1_pd7 tm1_pd6 VDD tm1_pd7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm1_pd8 tm1_pd7 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMtm0_pd1 TM0 VDD tm0_pd1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm0_pd2 tm0_pd1 VDD tm0_pd2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm0_pd3 tm0_pd2 VDD tm0_pd3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm0_pd4 tm0_pd3 VDD tm0_pd4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm0_pd5 tm0_pd4 VDD tm0_pd5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm0_pd6 tm0_pd5 VDD tm0_pd6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm0_pd7 tm0_pd6 VDD tm0_pd7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm0_pd8 tm0_pd7 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT BUFFERS
XMtm1_n1 tm1_n TM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 in all logic to keep its off-leakage in pA at ff, 100 C
XMtm1_p1 tm1_n TM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtm1_n2 tm1_buf tm1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm1_p2 tm1_buf tm1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XMtm0_n1 tm0_n TM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm0_p1 tm0_n TM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtm0_n2 tm0_buf tm0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtm0_p2 tm0_buf tm0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DECODE 01 (VBE1)
XMvbe1_na sel_vbe1_n EN vbe1_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvbe1_nb vbe1_s1 tm1_n vbe1_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvbe1_nc vbe1_s2 tm0_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvbe1_pa sel_vbe1_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvbe1_pb sel_vbe1_n tm1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvbe1_pc sel_vbe1_n tm0_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvbe1_ni sel_vbe1 sel_vbe1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvbe1_pi sel_vbe1 sel_vbe1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DECODE 10 (VR3)
XMvr3_na sel_vr3_n EN vr3_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvr3_nb vr3_s1 tm1_buf vr3_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvr3_nc vr3_s2 tm0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvr3_pa sel_vr3_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvr3_pb sel_vr3_n tm1_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvr3_pc sel_vr3_n tm0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvr3_ni sel_vr3 sel_vr3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvr3_pi sel_vr3 sel_vr3_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DECODE 11 (NBIAS)
XMnbias_na sel_nbias_n EN nbias_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnbias_nb nbias_s1 tm1_buf nbias_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnbias_nc nbias_s2 tm0_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnbias_pa sel_nbias_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnbias_pb sel_nbias_n tm1_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnbias_pc sel_nbias_n tm0_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnbias_ni sel_nbias sel_nbias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnbias_pi sel_nbias sel_nbias_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* VBE1 PATH
XRvbe1_1 VBE1 vbe1_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ four units of about 200 kohm
XRvbe1_2 vbe1_r1 vbe1_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRvbe1_3 vbe1_r2 vbe1_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRvbe1_4 vbe1_r3 vbe1_mid VSS sky130_fd_pr__res_high_po w=0.35 l=200
XMvbe1_gn vbe1_mid sel_vbe1 ATEST VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest lvt model, 41 kohm at ss and 0.8 V, and the least junction on ATEST
XMvbe1_gp vbe1_mid sel_vbe1_n ATEST VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, because it barely conducts at 0.8 V and below

* VR3 PATH
XRvr3_1 VR3 vr3_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRvr3_2 vr3_r1 vr3_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRvr3_3 vr3_r2 vr3_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRvr3_4 vr3_r3 vr3_mid VSS sky130_fd_pr__res_high_po w=0.35 l=200
XMvr3_gn vr3_mid sel_vr3 ATEST VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvr3_gp vr3_mid sel_vr3_n ATEST VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NBIAS PATH
XRnbias_1 NBIAS nbias_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRnbias_2 nbias_r1 nbias_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRnbias_3 nbias_r2 nbias_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRnbias_4 nbias_r3 nbias_mid VSS sky130_fd_pr__res_high_po w=0.35 l=200
XMnbias_gn nbias_mid sel_nbias ATEST VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnbias_gp nbias_mid sel_nbias_n ATEST VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bandgap_test_mux

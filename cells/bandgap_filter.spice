.subckt bandgap_filter TAP VREF VSS

* RD0
* Rd0 (C1 + 2 pF DAC load) is about 1 us at typical. Five series segments of 34 um fold the 170 um.
XRD0_1 TAP  rd1  VSS sky130_fd_pr__res_high_po w=0.69 l=34
XRD0_2 rd1  rd2  VSS sky130_fd_pr__res_high_po w=0.69 l=34
XRD0_3 rd2  rd3  VSS sky130_fd_pr__res_high_po w=0.69 l=34
XRD0_4 rd3  rd4  VSS sky130_fd_pr__res_high_po w=0.69 l=34
XRD0_5 rd4  VREF VSS sky130_fd_pr__res_high_po w=0.69 l=34

* C1
* Four 35 x 35 um units in parallel make the 70 x 70 um, with the top plates on VREF.
XC1A VREF VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC1B VREF VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC1C VREF VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC1D VREF VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends bandgap_filter

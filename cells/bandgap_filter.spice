.subckt bandgap_filter TAP VREF VSS

* Rd0 (C1 + 2 pF DAC load) is about 1 us at typical.
XRD0 TAP VREF VSS sky130_fd_pr__res_high_po w=0.69 l=170
XC1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends bandgap_filter

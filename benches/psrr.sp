bandgap supply rejection

* SUPPLY
VSUP vsup 0 dc {vdd} ac 1

* INPUTS
VPD pd_drive 0 0
VTM1 tm1_drive 0 0
VTM0 tm0_drive 0 0

.include dut.spice

* ANALYSIS
.save v(vref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata psrr_op.txt v(vref)
ac dec 20 10 10meg
wrdata psrr.txt v(vref)
.endc
.end

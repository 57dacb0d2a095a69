bandgap supply current, active and powered down

* SUPPLY
VSUP vsup 0 pwl(0 0 10u {vdd})

* INPUTS
VPD pd_drive 0 pwl(0 0 80u 0 80.001u {vdd})
VTM1 tm1_drive 0 0
VTM0 tm0_drive 0 0

.include dut.spice

* ANALYSIS
* Gear integration, because the trapezoidal rule rings in the supply current at the nanoamp level of power-down.
.option method=gear
.tran 20n 160u 0 100n
.save v(pd_drive) v(vref) i(vsup)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata supply.txt v(pd_drive) v(vref) i(vsup)
.endc
.end

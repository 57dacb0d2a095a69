bandgap wake-up from power-down

* SUPPLY
VSUP vsup 0 pwl(0 0 10u {vdd})

* INPUTS
* Started once from the ramp, powered down for 40 us, then released at 100 us.
VPD pd_drive 0 pwl(0 0 60u 0 60.001u {vdd} 100u {vdd} 100.001u 0)
VTM1 tm1_drive 0 0
VTM0 tm0_drive 0 0

.include dut.spice

* ANALYSIS
.tran 20n 160u 0 100n
.save v(pd_drive) v(vref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wakeup.txt v(pd_drive) v(vref)
.endc
.end

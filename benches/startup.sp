bandgap start-up from a supply ramp

* OPTIONS
.param ramp_us=10

* SUPPLY
VSUP vsup 0 pwl(0 0 {ramp_us*1u} {vdd})

* INPUTS
VPD pd_drive 0 0
VTM1 tm1_drive 0 0
VTM0 tm0_drive 0 0

.include dut.spice

* ANALYSIS
* t_start_us counts from the supply reaching its final value. A slow ramp can settle VREF before that, and it is then printed as 0.
.tran 20n {ramp_us*1u + 100u} 0 100n
.save v(vsup) v(vref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(vsup) v(vref)
.endc
.end

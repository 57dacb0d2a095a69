bandgap output noise

* SUPPLY
* .noise needs an AC value on its input source. Without one it aborts with a misleading convergence error.
VSUP vsup 0 dc {vdd} ac 1

* INPUTS
VPD pd_drive 0 0
VTM1 tm1_drive 0 0
VTM0 tm0_drive 0 0

.include dut.spice

* ANALYSIS
* The sweep ends about two decades past the Rd0/C1 corner so that the roll-off of the filter is seen. The solver
* stays at its default, because KLU breaks .noise. There is no .save, because .noise writes nothing when only
* node voltages are saved.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata noise_op.txt v(vref)
noise v(vref) VSUP dec 20 0.1 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end

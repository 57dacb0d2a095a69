bandgap VREF over supply

* SUPPLY
VSUP vsup 0 {vdd}

* INPUTS
VPD pd_drive 0 0
VTM1 tm1_drive 0 0
VTM0 tm0_drive 0 0

.include dut.spice

* ANALYSIS
* A DC operating point can land in the core's zero state, so the measurement refuses any point off the working
* window or with VY off VBE1.
.save v(vref) v(xdut.xbody.vbe1) v(xdut.xbody.vy)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsup 1.6 2.0 0.01
wrdata linereg.txt v(vref) v(xdut.xbody.vbe1) v(xdut.xbody.vy)
.endc
.end

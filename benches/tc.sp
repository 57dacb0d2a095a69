bandgap VREF over temperature

* SUPPLY
VSUP vsup 0 {vdd}

* INPUTS
VPD pd_drive 0 0
VTM1 tm1_drive 0 0
VTM0 tm0_drive 0 0

.include dut.spice

* ANALYSIS
* The sweep runs from the cold end, where the start-up branch has the least headroom.
* VBE1 and VY are kept so that the measurement can tell a closed loop from a stuck one.
.dc temp -20 100 5
.save v(vref) v(xdut.xbody.vbe1) v(xdut.xbody.vy)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata tc.txt v(vref) v(xdut.xbody.vbe1) v(xdut.xbody.vy)
.endc
.end

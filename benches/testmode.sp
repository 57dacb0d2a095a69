bandgap test modes

* SUPPLY
VSUP vsup 0 pwl(0 0 10u {vdd})

* INPUTS
* Codes 01 11 01 10 00 from 100 us, each held 100 us. ATEST starts at 0 V.
VPD pd_drive 0 0
VTM1 tm1_drive 0 pwl(0 0 200u 0 200.001u {vdd} 300u {vdd} 300.001u 0 400u 0 400.001u {vdd} 500u {vdd} 500.001u 0)
VTM0 tm0_drive 0 pwl(0 0 100u 0 100.001u {vdd} 400u {vdd} 400.001u 0)

.include dut.spice

* ANALYSIS
.tran 20n 600u 0 100n
.save v(tm1_drive) v(tm0_drive) v(vref) v(atest) v(xdut.vbg) v(xdut.xbody.vbe1) v(xdut.xbody.vr3) v(xdut.xbody.nbias)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata testmode.txt v(tm1_drive) v(tm0_drive) v(vref) v(atest) v(xdut.vbg) v(xdut.xbody.vbe1) v(xdut.xbody.vr3) v(xdut.xbody.nbias)
.endc
.end

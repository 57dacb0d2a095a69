bandgap loop gain with Tian's probe at the op-amp output

* OPTIONS
.param tm=0

* SUPPLY
VSUP vsup 0 {vdd}

* INPUTS
VPD pd_drive 0 0
VTM1 tm1_drive 0 {vdd*floor(tm/2)}
VTM0 tm0_drive 0 {vdd*(tm - 2*floor(tm/2))}

* DUT
* The body with its op-amp output apart from VBG, so that the probe sits between them.
.include ../cells/bandgap.spice
.include ../cells/bandgap_opamp.spice
XDUT vdd_pin 0 pd tm1 tm0 trim5 trim4 trim3 trim2 trim1 trim0 vref atest drive load bandgap_body
VPROBE drive load dc 0 ac 1
IPROBE 0 load dc 0 ac 0

.include harness.spice

* ANALYSIS
.save v(vref) v(load) i(vprobe) v(xdut.xamp.n1) v(xdut.vbe1) v(xdut.vy)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata loop_op.txt v(vref)
ac dec 20 10 1g
wrdata loop_v.txt v(load) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1g
wrdata loop_i.txt v(load) i(vprobe) v(xdut.xamp.n1) v(xdut.vbe1) v(xdut.vy)
.endc
.end

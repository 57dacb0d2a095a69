bandgap trim codes written through the register as the flow's standard cells

* OPTIONS
* Each frame is followed by a hold of about fifteen filter time constants at ss.
.param first=40u spacing=25u

* SUPPLY
VSUP vsup 0 pwl(0 0 10u {vdd})

* INPUTS
* RSTN is released once the supply has settled, with SCK low.
VPD pd_drive 0 0
VTM1 tm1_drive 0 0
VTM0 tm0_drive 0 0
VRSTN rstn_drive 0 pwl(0 0 12u 0 12.003u {vdd})

* SERIAL FRAMES
* The frames' sources sit in series on each line. Codes -32, +31 and 0, then 25, -22 and -12, chosen so that a swap
* of any two tree levels' select lines puts at least one of them on a wrong tap. Frame 6 shifts only the four bits
* 0101 before its load edge, so -22 must stay in force, and frame 8 only reads back.
XFRAME1 sck_drive sck1 sdi_drive sdi1 sld_drive sld1 tester_frame code=-32 at={first}
XFRAME2 sck1 sck2 sdi1 sdi2 sld1 sld2 tester_frame code=31 at={first + spacing}
XFRAME3 sck2 sck3 sdi2 sdi3 sld2 sld3 tester_frame code=0 at={first + 2*spacing}
XFRAME4 sck3 sck4 sdi3 sdi4 sld3 sld4 tester_frame code=25 at={first + 3*spacing}
XFRAME5 sck4 sck5 sdi4 sdi5 sld4 sld5 tester_frame code=-22 at={first + 4*spacing}
XFRAME6 sck5 sck6 sdi5 sdi6 sld5 sld6 tester_frame code=20 bits=4 at={first + 5*spacing}
XFRAME7 sck6 sck7 sdi6 sdi7 sld6 sld7 tester_frame code=-12 at={first + 6*spacing}
XFRAME8 sck7 0 sdi7 0 sld7 0 tester_frame code=0 load=0 at={first + 7*spacing}

* TESTER FRAME
* SCK idles low at 10 MHz. SDI sends the code's bits MSB first and SLD rises for the load edge, each changing at a
* falling SCK edge, so both have 50 ns of setup and hold.
.subckt tester_frame sck_in sck_out sdi_in sdi_out sld_in sld_out code=0 at=0 bits=6 load=1
.param word={code + 64 - 64*floor((code + 64)/64)}
.param b5={floor(word/32) - 2*floor(word/64)}
.param b4={floor(word/16) - 2*floor(word/32)}
.param b3={floor(word/8) - 2*floor(word/16)}
.param b2={floor(word/4) - 2*floor(word/8)}
.param b1={floor(word/2) - 2*floor(word/4)}
.param b0={word - 2*floor(word/2)}
VSCK sck_in sck_out pulse(0 {vdd} {at + 50n} 3n 3n 47n 100n {bits + load})
VSDI sdi_in sdi_out pwl(0 0 3n {vdd*b5} 100n {vdd*b5} 103n {vdd*b4} 200n {vdd*b4} 203n {vdd*b3} 300n {vdd*b3}
+ 303n {vdd*b2} 400n {vdd*b2} 403n {vdd*b1} 500n {vdd*b1} 503n {vdd*b0} 600n {vdd*b0} 603n 0) td={at}
VSLD sld_in sld_out pulse(0 {vdd*load} {at + bits*100n} 3n 3n 97n 1 1)
.ends tester_frame

.include dut_register.spice

* ANALYSIS
* At ff and reltol = 1e-4, ngspice accepted time points at which the flops' latches flipped while their clock
* stood still, with either integration method, so this deck tightens reltol. KLU halves the run.
.option reltol=1e-5 klu
.tran 20n {first + 7*spacing + 1u} 0 100n
.save v(rstn_drive) v(sck_drive) v(sdi_drive) v(sld_drive) v(sdo) v(vref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata trim_write.txt v(rstn_drive) v(sck_drive) v(sdi_drive) v(sld_drive) v(sdo) v(vref)
.endc
.end

bandgap core alone, the code-0 tap at the null over temperature

* OPTIONS
.param rout=3k

* SUPPLY
* The core has no supply pin. VBG is driven instead, through about the op-amp's output resistance.
VDRIVE drive 0 1.25
RDRIVE drive vbg {rout}

* INPUTS
* temper in a B source puts the sweep temperature beside every point.
BTEMP temperature 0 v=temper

* CURVATURE CURRENT
* The curvature cell forces node B across RZ and feeds four times that current into the emitter of Q3. Here EZ copies
* VB across the same sixteen kit resistors and FQ3 mirrors its current four times into VE3, an ideal stand-in for the
* cell.
EZ z 0 vb 0 1
VZ z zr 0
XRZ01 zr zs1 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ02 zs1 zs2 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ03 zs2 zs3 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ04 zs3 zs4 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ05 zs4 zs5 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ06 zs5 zs6 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ07 zs6 zs7 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ08 zs7 zs8 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ09 zs8 zs9 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ10 zs9 zs10 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ11 zs10 zs11 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ12 zs11 zs12 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ13 zs12 zs13 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ14 zs13 zs14 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ15 zs14 zs15 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ16 zs15 0 0 sky130_fd_pr__res_high_po w=0.69 l=79
FQ3 0 ve3 VZ 4

* TRIM STRING
* The string across RT as two kit resistors of its length below and above the middle tap, where code 0 takes VREF.
* VBG itself sits 32 steps above that tap, so the row judges the tap.
XSTRL rtl tap 0 sky130_fd_pr__res_high_po w=1.41 l=144.4
XSTRH tap vbg 0 sky130_fd_pr__res_high_po w=1.41 l=121.6

* DUT
XDUT vbg rtl vb vbe1 vy vr3 ve3 0 bandgap_core

* ANALYSIS
* VBG in 0.5 mV steps over a window that holds the null at every corner, then temperature in 5 C steps.
* The crossing of VY and VBE1 is linear in VBG across one step, so interpolation gives it well below a step.
.dc VDRIVE 1.1 1.4 0.5m temp -20 100 5

* MEASURES
* measure.py core interpolates the tap's null at each temperature from core.txt and prints tc_ppm by the box method.
* A temperature with no crossing in the window gives no figure.
.save v(temperature) v(vbg) v(tap) v(vbe1) v(vy)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata core.txt v(temperature) v(vbg) v(tap) v(vbe1) v(vy)
.endc
.end

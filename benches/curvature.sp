curvature cell alone, I3 against four times the current in RZ over temperature

* OPTIONS
* Node B of the core on the schematic macro at tt (tc bench, rerun with VB saved): 1.046 V at -20 C,
* 1.024 V at 27 C and 0.984 V at 100 C, close to a line.
.param vb27=1.0245
.param vb_slope=-0.517m

* SUPPLY
VSUP vdd 0 {vdd}

* INPUTS
BVB vb 0 v={vb27 + vb_slope*(temper - 27)}
VEN en 0 {vdd}
VENB enb 0 0

* NBIAS
* A stand-in for the bias cell: its design branch current into its two diode-connected units.
IREF vdd nbias 1.8u
XMN1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DUT
XDUT vb ve3 nbias en enb vdd 0 bandgap_curvature

* LOADS
* Q3 as in the core, one pnp unit, holds VE3 at its VBE. VI3 reads I3 on its way in.
VI3 ve3 e3 0
XQ3 0 0 e3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* RZ COPY
* RZ has no port and a device probe would not survive extraction, so its current is read from a copy of its sixteen
* segments held at v(xdut.z), which sees the same corner and temperature.
BZ zc 0 v=v(xdut.z)
VIZ zc zr 0
XRZ01 zr   zc1  0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ02 zc1  zc2  0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ03 zc2  zc3  0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ04 zc3  zc4  0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ05 zc4  zc5  0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ06 zc5  zc6  0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ07 zc6  zc7  0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ08 zc7  zc8  0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ09 zc8  zc9  0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ10 zc9  zc10 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ11 zc10 zc11 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ12 zc11 zc12 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ13 zc12 zc13 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ14 zc13 zc14 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ15 zc14 zc15 0 sky130_fd_pr__res_high_po w=0.69 l=79
XRZ16 zc15 0    0 sky130_fd_pr__res_high_po w=0.69 l=79

* ANALYSIS
.dc temp -20 100 5
.save i(vi3) i(viz) v(xdut.z) v(ve3)
.control
set num_threads=1
run
let error_pct = abs(i(vi3) / (4 * i(viz)) - 1) * 100
let i3_ua = i(vi3)[9] * 1e6
let irz_ua = i(viz)[9] * 1e6
echo "operating point at 25 C: I3 $&i3_ua uA, RZ $&irz_ua uA"

* MEASURES
meas dc ratio_error_pct max error_pct
.endc
.end

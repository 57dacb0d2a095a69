bandgap op-amp unity-gain frequency, open loop at the loop's operating point

* OPTIONS
* Each corner has its own temperature, so the loop's operating point is tabled against temperature: VBE1, VBG, the
* NBIAS branch current of the bias cell, and the load on VBG. The values come from an operating point and an AC run
* of the schematic macro at tt 27 C, ss -20 C and ff 100 C, with a second body whose VBG was driven and whose
* op-amp output was left open. The load is the admittance at 1 kHz with a Thevenin source that gives the static
* current at VBG (75 kohm to 0.56 V at tt), and 1 pF, the largest capacitance at 1 MHz (0.90 to 1.00 pF).

* SUPPLY
VSUP vdd 0 {vdd}

* INPUTS
* Both inputs sit at VBE1. In the loop both follow VBG through the core, VY by more than VBE1, so their common mode
* moves 1.28 times their difference and the other way (AC run of the schematic macro, the same at tt, ss and ff).
* VCM drives that share and VDIFF the difference, half each way. The first AC run drives both, as the core does. The
* second drives the difference alone, which the mirror's pole-zero pair near 2 MHz halves above it. INP adds the
* servo's correction, which holds OUT at VBG for the operating point. The servo reads OUT through 1 MH into 1 F, so
* it is open for AC.
BVBE1 vbe1 0 v = pwl(temper, -20, 0.7787, 27, 0.6953, 100, 0.5601)
BVBG vbg 0 v = pwl(temper, -20, 1.2594, 27, 1.2627, 100, 1.2670)
VDIFF difference 0 dc 0 ac 1
VCM common 0 dc 0 ac -1.28
BINP inp 0 v = v(vbe1) + v(vbg) - v(hold) + v(common) + 0.5 * v(difference)
BINN inn 0 v = v(vbe1) + v(common) - 0.5 * v(difference)
LSERVO out hold 1meg
CSERVO hold 0 1

* BIAS
* Two NBIAS units as the bias cell's diode, fed the bias cell's branch current.
BREF vdd nbias i = pwl(temper, -20, 1.54u, 27, 2.03u, 100, 2.85u)
XMN1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DUT
XDUT inn inp out nbias 0 vdd 0 vdd 0 bandgap_opamp

* LOADS
BTHEV thevenin 0 v = pwl(temper, -20, 0.6359, 27, 0.5589, 100, 0.4339)
BLOAD out thevenin i = (v(out) - v(thevenin)) * pwl(temper, -20, 12.07u, 27, 13.35u, 100, 14.89u)
CLOAD out 0 1p

* ANALYSIS
.save v(out) v(xdut.n1)
.control
set num_threads=1
op
let out_voltage = v(out)
let n1_voltage = v(xdut.n1)
echo "operating point: OUT $&out_voltage V, N1 $&n1_voltage V"
ac dec 50 10k 100meg

* MEASURES
meas ac ugf when vdb(out)=0 fall=1
let ugf_mhz = ugf / 1e6
print ugf_mhz
alter vcm acmag=0
ac dec 50 10k 100meg
let ugf = 0
meas ac ugf when vdb(out)=0 fall=1
let ugf_differential_mhz = ugf / 1e6
print ugf_differential_mhz
.endc
.end

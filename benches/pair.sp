bandgap input pair offset at its design tail current

* OPTIONS
* VBE1 at 27 C serves every corner. The op-amp's cascodes hold both drains near 0.6 V at every corner, about 0.3 V above the tail.
.param vcm=0.72
.param vdrain=0.61

* SUPPLY
VSUP vdd 0 {vdd}

* INPUTS
* G1 and G2 sit symmetrically about the common mode. VDIFF is the difference G1 - G2 in mV, so the search prints in mV.
VCM cm 0 {vcm}
VDIFF diff 0 0
EG1 g1 cm diff 0 0.5m
EG2 g2 cm diff 0 -0.5m

* TAIL
* Two NBIAS units as the diode and five as the tail, the share of the op-amp's six tail units that reaches the pair. 1.85 uA gives its 4.5 uA at tt.
IREF vdd nbias 1.85u
XMN1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DUT
.include ../cells/bandgap_pair.spice
XDUT d1 d2 g1 g2 tail 0 bandgap_pair

* LOADS
* Both drains held where the cascodes hold them, and their currents read here.
VD1 d1 0 {vdrain}
VD2 d2 0 {vdrain}

* ANALYSIS
.save i(vd1) i(vd2) v(tail)
.control
set num_threads=1
op
let tail_current = -(i(vd1) + i(vd2)) * 1e6
let tail_voltage = v(tail)
echo "operating point: tail $&tail_current uA, tail node $&tail_voltage V"
dc vdiff -20 20 0.05
let imbalance = i(vd1) - i(vd2)

* MEASURES
* The search interpolates the balance point between sweep steps. Where the currents never cross, the measure fails and no figure is printed.
meas dc offset_mv when imbalance=0
.endc
.end

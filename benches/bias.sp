bandgap bias cell alone, NBIAS branch current after a supply ramp from zero

* OPTIONS
.param ramp=1u
.param vbg_work=1.26

* SUPPLY
VSUP vdd_src 0 pwl(0 0 {ramp} {vdd})
RSUP vdd_src vdd 1

* INPUTS
* With PD low the driver holds EN at VDD and ENB at VSS. VBG follows the supply up to its working value, as the
* core's output does once the macro has started.
REN vdd en 1k
RENB enb 0 1k
BVBG vbg_src 0 v = min(v(vdd), {vbg_work})
RVBG vbg_src vbg 1k

* DUT
XDUT en enb nbias kick vbg vdd 0 bandgap_bias

* LOADS
* Wiring as cells/bandgap.spice estimates it, the NBIAS gates of the op-amp and the curvature cell as one device
* (58 um at L = 4), and the op-amp's start-up pull-down on KICK.
CWEN en 0 40f
CWENB enb 0 40f
CWNB nbias 0 30f
CWKICK kick 0 10f
XLNB 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=58 l=4 ad=16.82 as=16.82 pd=116.58 ps=116.58
XLKICK 0 kick 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CURRENT COPY
* Two units equal to the NBIAS diode, with their drain held at NBIAS by ECOPY, carry exactly the diode branch's
* current, which VCOPY reads.
ECOPY copy 0 nbias 0 1
VCOPY copy copy_drain 0
XMC1 copy_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 copy_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ANALYSIS
.save i(vcopy) v(kick)
.control
set num_threads=1
tran 10n 10u

* MEASURES
* The diode branch current in uA, averaged over the last 2 us. The branch settles within 2 us of the ramp's end at
* every corner, and KICK near 0 V shows that the start-up branch has let go.
let copy_ua = i(vcopy) * 1e6
meas tran nbias_ua avg copy_ua from=8u to=10u
meas tran kick_v find v(kick) at=10u
.endc
.end

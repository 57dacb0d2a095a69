bandgap power-down driver, supply current with PD high and with PD low

* OPTIONS
* The currents read here are picoamps at tt, so abstol sits well below them.
.options abstol=1e-16

* SUPPLY
* The driver has a supply source of its own, so only its current is read. The loads sit on VLOAD.
VDRV vdd_drv 0 {vdd}
VLOAD vdd_load 0 {vdd}

* INPUTS
* PD high for the first 4 us, low after.
VPD pd_src 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
RPD pd_src pd 1k

* DUT
XDUT pd en enb vdd_drv 0 bandgap_pd_driver

* LOADS
* Wiring as cells/bandgap.spice estimates it, and every gate that EN and ENB drive in the macro, with the gates of
* one kind and length merged into one device: on EN four PMOS switches and the test decoder's gates, on ENB five
* NMOS switches, the start-up PMOS resistors and the op-amp's header.
CWEN en 0 40f
CWENB enb 0 40f
XLEN1 vdd_load en vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=5.26 l=0.5 ad=1.5254 as=1.5254 pd=11.1 ps=11.1
XLEN2 0 en 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XLENB1 0 enb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLENB2 vdd_load enb vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.24 as=0.24 pd=2.84 ps=2.84
XLENB3 vdd_load enb vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ANALYSIS
.save i(vdrv)
.control
set num_threads=1
tran 2n 8u

* MEASURES
* Supply current of the driver in nA, averaged over 2 us at the end of each state, and the worse of the two.
let idd_na = -i(vdrv) * 1e9
meas tran high_na avg idd_na from=1.9u to=3.9u
meas tran low_na avg idd_na from=6u to=8u
let leak_na = high_na
if low_na > high_na
  let leak_na = low_na
end
print leak_na
.endc
.end

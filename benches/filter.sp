output filter alone, time constant of a step at TAP into VREF

* SUPPLY
* The filter has no supply pin and is linear, so the step's height does not bear on the figure. TAP steps to the
* supply because every deck feeds its cell from {vdd}.
VSUP vdd 0 {vdd}

* INPUTS
* An ideal source steps TAP in 1 ns.
VTAP tap 0 pwl(0 0 1n {vdd})

* DUT
XDUT tap vref 0 bandgap_filter

* LOADS
* The DAC reference input, as the macro's benches load VREF.
XCDAC vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ANALYSIS
.save v(tap) v(vref) v(vdd)
.control
set num_threads=1
tran 5n 10u 0 5n

* MEASURES
* From the middle of the step at TAP to 63.2 % of the settled level at VREF.
let half = 0.5 * v(vdd)[0]
let settled = 0.632 * v(vdd)[0]
meas tran delay trig v(tap) val=$&half rise=1 targ v(vref) val=$&settled rise=1
let tau_us = delay * 1e6
echo "tau_us = $&tau_us"
.endc
.end

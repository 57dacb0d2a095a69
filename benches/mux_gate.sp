mux_gate: on-resistance of the test multiplexer's transmission gates

* OPTIONS
.param step=10m $ 10 mV across a path leaves about 0.5 mV on the gate, which reads its small-signal resistance
.csparam supply={vdd}

* SUPPLY
Vdd vdd 0 {vdd}

* INPUTS
Vpd pd 0 0
Vtm1 tm1 0 0
Vtm0 tm0 0 0
Vlevel atest 0 0.6
Vvbe1 vbe1 atest {step}
Vvr3 vr3 atest {step}
Vnbias nbias atest {step}

* DUT
Xdrv pd en enb vdd 0 bandgap_pd_driver
Xmux tm1 tm0 en vbe1 vr3 nbias atest vdd 0 bandgap_test_mux

* ANALYSIS
.control
set num_threads=1

alter vtm1 dc=0
alter vtm0 dc=$&supply
dc vlevel 0.4 0.8 0.01
let rgate_vbe1 = (v(xmux.vbe1_mid) - v(atest)) / -i(vvbe1) / 1k
let rseries = (v(vbe1) - v(xmux.vbe1_mid)) / -i(vvbe1) / 1k
let rgate_vbe1_kohm = vecmax(rgate_vbe1)
let rseries_kohm = mean(rseries)

alter vtm1 dc=$&supply
alter vtm0 dc=0
dc vlevel 0.4 0.8 0.01
let rgate_vr3 = (v(xmux.vr3_mid) - v(atest)) / -i(vvr3) / 1k
let rgate_vr3_kohm = vecmax(rgate_vr3)

alter vtm1 dc=$&supply
alter vtm0 dc=$&supply
dc vlevel 0.4 0.8 0.01
let rgate_nbias = (v(xmux.nbias_mid) - v(atest)) / -i(vnbias) / 1k
let rgate_nbias_kohm = vecmax(rgate_nbias)

* MEASURES
print dc1.rgate_vbe1_kohm
print dc2.rgate_vr3_kohm
print dc3.rgate_nbias_kohm
print dc1.rseries_kohm
.endc

.end

* DUT
.include ../cells/bandgap.spice
.include ../cells/bandgap_opamp.spice
XDUT vdd_pin 0 pd tm1 tm0 trim5 trim4 trim3 trim2 trim1 trim0 vref atest bandgap

.include harness.spice

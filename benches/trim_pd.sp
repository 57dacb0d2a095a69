bandgap and trim register supply current in power-down

* SUPPLY
VSUP vsup 0 pwl(0 0 10u {vdd})

* INPUTS
* The register is reset through the ramp and released at 12 us with the serial port idle, so it holds code 0 when
* PD rises at 80 us.
VPD pd_drive 0 pwl(0 0 80u 0 80.001u {vdd})
VTM1 tm1_drive 0 0
VTM0 tm0_drive 0 0
VRSTN rstn_drive 0 pwl(0 0 12u 0 12.003u {vdd})
VSCK sck_drive 0 0
VSDI sdi_drive 0 0
VSLD sld_drive 0 0

* DUT
.include ../cells/bandgap.spice
.include ../cells/bandgap_opamp.spice
.include ../build/flow/bandgap_trim_reg.spice
XDUT vdd_pin 0 pd tm1 tm0 trim5 trim4 trim3 trim2 trim1 trim0 vref atest bandgap
* The register's supply runs through a 0 V source of its own, which reads its share.
VREGSUP vdd_pin reg_vdd 0
XREG rstn sck sdi sld sdo trim5 trim4 trim3 trim2 trim1 trim0 reg_vdd 0 bandgap_trim_reg
CWTRIM5 trim5 0 20f
CWTRIM4 trim4 0 20f
CWTRIM3 trim3 0 20f
CWTRIM2 trim2 0 20f
CWTRIM1 trim1 0 20f
CWTRIM0 trim0 0 20f

* SOURCE IMPEDANCES
RSUP vsup vdd_pin 1
RPD pd_drive pd 1k
RTM1 tm1_drive tm1 1k
RTM0 tm0_drive tm0 1k
RRSTN rstn_drive rstn 1k
RSCK sck_drive sck 1k
RSDI sdi_drive sdi 1k
RSLD sld_drive sld 1k

* LOADS
XCDAC vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
CATEST atest 0 10p
RATEST atest 0 1G
CSDO sdo 0 50f

* ANALYSIS
* Gear integration, because the trapezoidal rule rings in the supply current at the nanoamp level of power-down.
* reltol as in trim_write, where the register's latches flipped at ff under 1e-4.
.option method=gear reltol=1e-5 klu
.tran 20n 160u 0 100n
.save i(vsup) i(vregsup)
.control
set num_threads=1
run
meas tran supply_current avg i(vsup) from=140u to=160u
meas tran register_current avg i(vregsup) from=140u to=160u
let ipd_total_na = -supply_current*1e9
let ipd_register_na = register_current*1e9
let ipd_macro_na = ipd_total_na - ipd_register_na
print ipd_total_na ipd_register_na ipd_macro_na
.endc
.end

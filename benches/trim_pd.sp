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

.include dut_register.spice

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

* DUT
* TRIM comes from the register on the macro's own supply, with the flow's 20 fF of wire on each bit. The register's
* supply runs through a 0 V source of its own, which reads its share.
.include ../cells/bandgap.spice
.include ../cells/bandgap_opamp.spice
.include ../build/flow/bandgap_trim_reg.spice
XDUT vdd_pin 0 pd tm1 tm0 trim5 trim4 trim3 trim2 trim1 trim0 vref atest bandgap
VREGSUP vdd_pin reg_vdd 0
XREG rstn sck sdi sld sdo trim5 trim4 trim3 trim2 trim1 trim0 reg_vdd 0 bandgap_trim_reg
CWTRIM5 trim5 0 20f
CWTRIM4 trim4 0 20f
CWTRIM3 trim3 0 20f
CWTRIM2 trim2 0 20f
CWTRIM1 trim1 0 20f
CWTRIM0 trim0 0 20f

* SERIAL PORT
* SDO carries the flow's 50 fF, the wire to the chip's test controller or a pad buffer.
RRSTN rstn_drive rstn 1k
RSCK sck_drive sck 1k
RSDI sdi_drive sdi 1k
RSLD sld_drive sld 1k
CSDO sdo 0 50f

.include pins.spice

CONFIG := signoff/bandgap.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: sim test pytest signoff headroom opamp-ac mux-gate supply-open

# Start-up bench at typical: prints the settled VREF
sim:
	signoff sim $(CONFIG) startup --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# DESIGN RUNS, NOT LOCKED
headroom:
	signoff sim $(CONFIG) headroom --corner $(CORNER)
	grep vds_minus_vdsat build/signoff/bandgap.sim.headroom/spec/headroom/$(CORNER)/run.log

opamp-ac:
	signoff sim $(CONFIG) loop --corner $(CORNER) --at tm=0

mux-gate:
	signoff sim $(CONFIG) mux_gate --corner $(CORNER)

supply-open:
	signoff sim $(CONFIG) supply --corner $(CORNER) --at tm_open=1

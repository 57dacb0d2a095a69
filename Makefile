CONFIG := signoff/bandgap.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: sim test pytest signoff layout flow model model-typical headroom opamp-ac mux-gate supply-open crossings noise spread tc-spread figures linereg trim-taps trim-spread model-trim model-trim-spread trim-write trim-pd

# Start-up bench at typical: prints the settled VREF
sim: layout flow
	signoff sim $(CONFIG) startup --corner tt --samples 0

# The noise bench reads nothing of the sign-off, so it runs beside it at the lowest priority, each target's output
# kept together.
test: layout flow pytest
	@$(MAKE) --no-print-directory -j 2 --output-sync=target signoff noise NOISE_PRIORITY="$(BESIDE)"

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole. The macro's own checks keep every core busy at first and then leave most of them
# idle, so the drawn blocks' configurations run beside it on two cores at the lowest priority, which puts them in
# that idle time. The macro's report is printed once it ends.
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
BESIDE := nice -n 19

signoff: layout flow
	@mkdir -p build; status=0; \
	signoff run $(CONFIG) > build/signoff-macro.log 2>&1 & macro=$$!; \
	for config in $(BLOCK_CONFIGS); do $(BESIDE) signoff run -j 2 $$config || status=1; done; \
	wait $$macro || status=1; cat build/signoff-macro.log; exit $$status

# One script a drawn cell, each writing build/gds/CELL.gds
LAYOUT_SCRIPTS := $(filter-out layout/primitives.py,$(wildcard layout/*.py))

layout:
	@for script in $(LAYOUT_SCRIPTS); do $(PYTHON_EXE) $$script build/gds || exit 1; done

# The trim register through the stock OpenROAD flow, then its routed netlist as the kit's standard cells in SPICE.
# It reruns only when one of its sources has changed.
FLOW_NETLIST := build/flow/bandgap_trim_reg.spice
flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): rtl/bandgap_trim_reg.sv flow/config.mk flow/constraint.sdc flow/run.sh flow/write_spice.py
	mkdir -p build && bash flow/run.sh > build/flow.log 2>&1 || { tail -40 build/flow.log; exit 1; }
	$(PYTHON) flow/write_spice.py

# The model bench at the three corners, against the extracted core and pair
model: layout
	signoff sim $(CONFIG) model --corner tt,ss,ff -j 3

# The model's nominal die alone at typical, on the kit and the schematics, failing when Vref at 27 C leaves the nominal
# window. The spread and the noise bear on no part of that check, so they are left out.
model-typical:
	$(PYTHON) -m model --standalone build/model/typical --nominal --window 1205 1265

# DESIGN RUNS, NOT LOCKED
# No row reads the noise bench, so signoff run leaves it out, and CI runs it here.
noise: layout
	$(NOISE_PRIORITY) signoff sim $(CONFIG) noise --corner tt,ss,ff --samples 0 -j 2 --out build/noise

# On the schematic, because the bench reads devices by their schematic names.
headroom: layout
	signoff sim $(CONFIG) headroom --corner $(CORNER) --schematic
	grep -e vds_minus_vdsat -e gm2ro2_db build/signoff/bandgap.sim.headroom/spec/headroom/$(CORNER)/run.log

opamp-ac: layout
	signoff sim $(CONFIG) loop --corner $(CORNER) --at tm=0

mux-gate: layout
	signoff sim $(CONFIG) mux_gate --corner $(CORNER)

supply-open: layout
	signoff sim $(CONFIG) supply --corner $(CORNER) --at tm_open=1

# VREF over a 1.6 to 2.0 V supply at 27 C, with each corner's process and passives. signoff refuses a deck that
# sets its own temperature, so 27 C is given here.
linereg: layout
	signoff sim $(CONFIG) linereg --corner tt,ss,ff --samples 0 -j 3 --at temp=27 --out build/linereg

# The tapped string at each corner: step at 27 C, range, straightness against the end codes, the filter's time
# constant at codes -32, 0 and +31, and the procedure's slope constants.
trim-taps: layout
	signoff sim $(CONFIG) trim_taps --corner tt,ss,ff --samples 0 -j 3 --out build/trim_taps

# The tester's serial frames through the routed register at tt, ss and ff: code_errors, step and read-back.
trim-write: layout flow
	signoff sim $(CONFIG) trim_write --corner tt,ss,ff --samples 0 -j 3 --out build/trim_write

# Power-down current of the macro with the register beside it at ff, 2.0 V, 100 C, and the register's own share.
trim-pd: layout flow
	signoff sim $(CONFIG) trim_pd --corner ff --samples 0 --out build/trim_pd

# CORNER CROSSINGS, OUTSIDE CI
# Every bench runs even when one before it fails, so that each crossing gets its figures. The curvature cell's loop
# also runs at ss, 2.0 V, -20 C, where its margin is least.
CROSSINGS := crossings/bandgap_crossings.toml
CROSSING_CORNERS := ss_cold_low,ff_hot_low,ss_passives_low,ff_passives_high

crossings: layout
	@status=0; \
	for run in "startup --at ramp_us=1" "loop --at tm=0" psrr tc wakeup testmode supply trim "headroom --schematic"; do \
		bench=$${run%% *}; \
		signoff sim $(CROSSINGS) $$run --corner $(CROSSING_CORNERS) --samples 0 -j 2 --out build/crossings/$$bench || status=1; \
	done; \
	signoff sim $(CROSSINGS) curvature_loop --corner $(CROSSING_CORNERS),ss_cold_high --samples 0 -j 2 --out build/crossings/curvature_loop || status=1; \
	for cell in core pair opamp bias curvature filter pd_driver; do \
		signoff sim crossings/bandgap_$${cell}_crossings.toml $$cell --corner $(CROSSING_CORNERS) --samples 0 -j 2 --out build/crossings/$$cell || status=1; \
	done; exit $$status

# MISMATCH SPREAD AND DATASHEET FIGURES, OUTSIDE CI
SPREAD_SAMPLES := 200
SPREAD_JOBS ?= 4

# The 200 samples are those of the vref_sigma row at tt, 27 C. The nominal run and the two ramp runs of the other start-up rows come along.
spread: layout
	signoff sim $(CONFIG) startup --corner tt --samples $(SPREAD_SAMPLES) -j $(SPREAD_JOBS) --out build/spread
	$(PYTHON) benches/spread.py build/spread $(SPREAD_SAMPLES)

# Box TC of the tc bench over the same 200 mismatch samples at tt, 1.8 V, on the extracted core and pair.
tc-spread: layout
	signoff sim $(CONFIG) tc --corner tt --samples $(SPREAD_SAMPLES) -j $(SPREAD_JOBS) --out build/tc_spread
	$(PYTHON) benches/spread.py build/tc_spread $(SPREAD_SAMPLES) tc

# Needs matplotlib and the runs of make signoff, make noise, make spread and make tc-spread
figures:
	$(PYTHON) doc/make_figures.py

# The trim bench over the same 200 mismatch samples at tt: codes chosen, untrimmed and trimmed TC, samples near either end.
trim-spread: layout
	signoff sim $(CONFIG) trim --corner tt --samples $(SPREAD_SAMPLES) -j $(SPREAD_JOBS) --out build/trim_spread
	$(PYTHON) benches/spread.py build/trim_spread $(SPREAD_SAMPLES) trim

# The model's own 1000 mismatch draws at typical, on the kit and the schematics, each trimmed as the trim bench does.
model-trim:
	$(PYTHON) -m model --standalone build/model/trim --trim-samples 1000

# The model bench over the trim bench's 200 seeds: each sample's code predicted from its own device values in the
# macro, then set against the codes of make trim-spread.
model-trim-spread: layout
	signoff sim $(CONFIG) model --corner tt --samples $(SPREAD_SAMPLES) -j $(SPREAD_JOBS) --out build/model_trim_spread
	$(PYTHON) -m model.compare build/model_trim_spread build/trim_spread

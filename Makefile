# Flacap: build, main job and tests.
#   make channel   the whole channel at typical (transistors), its figures and build/channel_tt.png
#   make test      the project's own tests, then `signoff run` on each configuration in signoff/
# Longer runs, recorded in doc/ when made:
#   make wakeup-clock-stopped   the wake-up bench with the clock stopped in power-down (R3)
#   make selftest-mismatch      30 mismatch samples of the self-test at typical (R6)
#   make latch-offset           30 mismatch samples of one comparator latch's offset (R6)
#   make -j3 crossings          each block's shortest bench at the five corner crossings (doc/crossings.md)
#   make flow                   the sequencer through the stock OpenROAD flow, and its layout picture
#   make model-linearity        the model's 121-point sweep over +/-60 fF at typical (datasheet)
#   make model-noise            a long noise record of the model at typical, with its spectrum (datasheet)
#   make datasheet              the datasheet's plots and table and the README's results table from the last make test
#   make selftest-rest          the self-test at typical with the sensor at rest offsets (datasheet)
#   make rest-capacitance       the channel and its model at typical with 450 and 550 fF sensors (datasheet)
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/flacap.toml

PYTHON_EXE ?= python3

# Every target that simulates the channel needs the drawn core's GDS, which signoff extracts.
CORE_GDS := build/layout/ca_core.gds

.PHONY: all rtl layout pydeps channel test pytest signoff wakeup-clock-stopped selftest-mismatch latch-offset crossings flow selftest-rest rest-capacitance model-linearity model-noise datasheet clean

all: rtl

# Python packages that the plot script and the tests import, installed when missing.
pydeps:
	$(PYTHON) -c 'import matplotlib, pytest' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib pytest

# The sequencer, compiled for ngspice's d_cosim (Icarus through ivlng).
rtl: build/rtl/sequencer.vvp
build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The drawn core: GDS into build/ (never committed), its picture into doc/.
layout: build/layout/ca_core.gds doc/ca_core_layout.png
build/layout/ca_core.gds: layout/ca_core.tcl spice/ota.spice spice/cmfb.spice
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/ca_core.tcl
doc/ca_core_layout.png: build/layout/ca_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py core $< $@

channel: rtl $(CORE_GDS) pydeps
	$(SIM) channel --corner tt --out build/channel
	$(PYTHON) scripts/plot_channel.py build/channel/spec/channel/tt/run.log build/channel_tt.png \
	  "channel bench, tt, extracted core (make channel)"

pytest: rtl pydeps
	$(PYTHON) -m pytest -q tests

signoff: rtl $(CORE_GDS)
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

test: pytest signoff

wakeup-clock-stopped: rtl $(CORE_GDS)
	$(SIM) wakeup --corner tt --at clkstop=1 --out build/wakeup_clock_stopped

selftest-mismatch: rtl $(CORE_GDS)
	$(SIM) selftest --corner tt --samples 30 --out build/selftest_mismatch

# The model's long records, with parameters from one model bench run at typical
MODEL_PARAMS := build/model_tt/spec/model/tt/model_params.svh
$(MODEL_PARAMS): build/rtl/sequencer.vvp $(CORE_GDS)
	$(SIM) model --corner tt --out build/model_tt
model-linearity: $(MODEL_PARAMS) pydeps
	$(PYTHON) scripts/model_records.py linearity $(MODEL_PARAMS) build/model_linearity.txt build/model_linearity.png
model-noise: $(MODEL_PARAMS) pydeps
	$(PYTHON) scripts/model_records.py noise $(MODEL_PARAMS) build/model_noise.txt build/model_noise.png

# The datasheet's plots and table from the whole run that make test leaves in build/signoff;
# name that run in RUN (for example RUN="the whole run of commit abc1234").
RUN ?= the whole signoff run in build/signoff/flacap
datasheet: model-linearity model-noise
	$(PYTHON) scripts/datasheet_plots.py build/signoff/flacap/spec build/datasheet build/model_linearity.txt
	for plot in transfer settling wakeup corners; do cp build/datasheet/$$plot.png doc/datasheet_$$plot.png; done
	cp build/model_noise.png doc/datasheet_noise.png
	$(PYTHON) scripts/datasheet_table.py build/signoff/flacap/spec/values.csv doc/datasheet.md "$(RUN)" --readme README.md

selftest-rest: rtl $(CORE_GDS)
	$(SIM) selftest --corner tt --at rest=-10,-8,-7,5,6,7,10 --out build/selftest_rest

rest-capacitance: rtl $(CORE_GDS) $(MODEL_PARAMS)
	$(SIM) channel --corner tt --at c0ff=450,550 --out build/rest_capacitance
	$(PYTHON) scripts/model_records.py rest $(MODEL_PARAMS) build/rest_capacitance_model.txt

# The latch bench has no row of its own: a configuration written to build/ lists it.
latch-offset:
	mkdir -p build
	printf '%s\n' 'include = "signoff/flacap.limits.toml"' 'name = "latch_offset"' '[library]' \
	  'cells = ["latch"]' 'schematic = "spice/{cell}.spice"' '[spice]' 'options = "method=gear reltol=1e-4 rshunt=1e12"' \
	  '[[bench]]' 'name = "latch_offset"' 'deck = "benches/latch_offset.sp"' > build/latch_offset.toml
	signoff sim build/latch_offset.toml latch_offset --corner tt --samples 30 --out build/latch_offset

# The crossings are no corners of the specification, so their configuration is written to build/
# (make test runs every signoff/*.toml). Cells (the extracted core among them) and options are
# copied from signoff/flacap.toml.
CROSS_CORNERS := ss_hot ff_low_vdd ff_cold ss_cold_rc_bcs ff_hot_rc_wcs
CROSS_BENCHES := bias loops clock latch_offset selftest channel
CROSS_LOGS := $(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSS_CORNERS),build/crossings/$(bench)/$(corner).log))

crossings: rtl $(CORE_GDS)
	rm -rf build/crossings
	mkdir -p build/crossings
	{ printf '%s\n' 'include = "signoff/flacap.limits.toml"' 'name = "crossings"'; \
	  awk '/^\[/ { keep = ($$0 == "[library]" || $$0 == "[spice]" || $$0 == "[[cell]]") } keep && !/^#/ && NF' signoff/flacap.toml; \
	  printf '[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\nparams = {vref = 0.9}\n' \
	    ss_hot ss 1.08 85  ff_low_vdd ff 1.08 85  ff_cold ff 1.32 -40; \
	  printf '[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\nres = "%s"\ncap = "%s"\nhbt = "%s"\nparams = {vref = 0.9}\n' \
	    ss_cold_rc_bcs ss 1.08 -40 bcs bcs bcs  ff_hot_rc_wcs ff 1.32 85 wcs wcs wcs; \
	  for bench in $(CROSS_BENCHES); do printf '[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\n' $$bench $$bench; \
	    if [ $$bench = channel ]; then printf '%s\n' 'as_printed = ["memory_mv", "memory_up_mv", "memory_down_mv"]'; fi; done; \
	} > build/crossings/crossings.toml
	$(MAKE) --no-print-directory $(CROSS_LOGS)
	@failed=0; for log in $(CROSS_LOGS); do \
	  echo "== $$log"; grep -E '^(row |[a-z_]+ [a-z_]+: |crossings: FAILED)' $$log || true; \
	  if grep -q '^crossings: FAILED' $$log; then failed=1; fi; \
	done; exit $$failed

# One bench at one crossing; a failed run is marked in its log, so that the others still run.
build/crossings/%.log:
	@mkdir -p $(@D)
	@echo "crossings: $(*D) at $(*F)"
	signoff sim build/crossings/crossings.toml $(*D) --corner $(*F) --out build/crossings/$* > $@ 2>&1 \
	  || echo "crossings: FAILED with exit $$?" >> $@

# The sequencer through the stock OpenROAD flow (flow/run.sh): its figures, and the routed layout's
# picture in doc/. The GDS stays in build/.
FLOW_GDS := build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds
flow: doc/sequencer_layout.png
$(FLOW_GDS): rtl/sequencer.sv $(wildcard flow/*.sh flow/*.mk flow/*.sdc flow/*.tcl) flow/figures.py
	flow/run.sh build/flow || { rm -f $@; exit 1; }
doc/sequencer_layout.png: $(FLOW_GDS) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py block $< $@

clean:
	rm -rf build spec

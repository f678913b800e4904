#------------------------------------------------------------------------------
# Makefile   blechop simulation, tests and sign-off
#------------------------------------------------------------------------------

CONFIG    := signoff/blechop.toml
CORE_CONFIG := signoff/blechop_core.toml
CROSSINGS := benches/crossings.toml
PYTHON    ?= python3
SIGNOFF   ?= signoff
CORNER    ?= tt

# shortest bench of each block, the start-up and the whole-circuit rows
# that the crossings test, at each crossing
CROSSING_CORNERS := ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := bias_block dac_block release startup coregain loop noise clkgen_block holdtiming function
JOBS             ?= $(shell nproc)

.PHONY: sim model bench logic flow flow-plot test measure-tests signoff times pending crossings devices noise-table layout layout-plot clean

# function bench at one corner, step and supply power
sim: layout | build
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER) | tee build/sim.log
	@grep -E 'step_v|power_mw' build/sim.log

build:
	mkdir -p build

# model bench at one corner: block runs, transistor step, model step and SNR
model: layout | build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# the drawn core, from its klayout.db script
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_PATH   ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS            := build/gds/blechop_core.gds

layout: $(GDS)

$(GDS): layout/blechop_core.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT_PYTHON) layout/blechop_core.py $@

# picture of the drawn core for the datasheet
layout-plot: $(GDS)
	$(PYTHON) layout/plot_layout.py $(GDS) doc/plots/blechop_core_layout.png

# the controller through the stock OpenROAD flow, into build/flow
flow:
	flow/run_flow.sh

# picture of the routed controller for the datasheet
flow-plot:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT_PYTHON) flow/plot_flow.py \
	  build/flow/results/ihp-sg13g2/blechop_ctrl/base/6_final.gds doc/plots/blechop_ctrl_layout.png

# controller testbench and reset test in Icarus
logic: | build
	$(PYTHON) tb/run_logic.py build/logic

# one bench at one corner: make bench BENCH=loop CORNER=ss_hot
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# device voltages and nodes outside the rails of the whole circuit, clocked,
# at ff_cold and at the crossing ff_hot_wcs
DEVICES_COLD := build/signoff/blechop.sim.devices/spec/devices/ff_cold
DEVICES_HOT  := build/signoff/crossings.sim.devices/spec/devices/ff_hot_wcs
devices: layout
	$(SIGNOFF) sim $(CONFIG) devices --corner ff_cold
	$(SIGNOFF) sim $(CROSSINGS) devices --corner ff_hot_wcs
	$(PYTHON) benches/device_voltages.py doc/device_voltages.rst $(DEVICES_COLD) $(DEVICES_HOT)

# largest noise contributors at tt and at the worst corner or crossing
NOISE_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
noise-table: layout | build
	rm -rf build/noise
	mkdir -p build/noise
	for corner in $(NOISE_CORNERS); do echo "$(CONFIG) $$corner"; done > build/noise.jobs
	for corner in $(CROSSING_CORNERS); do echo "$(CROSSINGS) $$corner"; done >> build/noise.jobs
	xargs -P $(JOBS) -L 1 sh -c '$(SIGNOFF) sim $$0 noise --corner $$1 --out build/noise/$$1 \
	  > build/noise/$$1.log 2>&1 || { cat build/noise/$$1.log; exit 1; }' < build/noise.jobs
	grep -h "^noise " build/noise/*.log
	$(PYTHON) benches/noise_contributors.py doc/noise_contributors.rst 8 \
	  $(foreach corner,$(NOISE_CORNERS) $(CROSSING_CORNERS),$(corner)=build/noise/$(corner)/spec/noise/$(corner))

measure-tests: layout
	$(PYTHON) -m pytest -q tests

signoff: layout
	$(SIGNOFF) run $(CORE_CONFIG); status=$$?; $(SIGNOFF) run $(CONFIG) || status=1; exit $$status

# run time of every bench of the last whole run
times:
	@echo "== run time of each bench, build/signoff/blechop_core and build/signoff/blechop"
	@$(PYTHON) benches/run_times.py build/signoff/blechop_core build/signoff/blechop

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: measure-tests
	$(SIGNOFF) run $(CORE_CONFIG); status=$$?; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(MAKE) --no-print-directory times || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# outside CI: results are recorded in doc/crossings.rst
crossings: layout | build
	rm -rf build/crossings build/crossings.log
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "$$bench $$corner"; done; done | \
	xargs -P $(JOBS) -L 1 sh -c 'mkdir -p build/crossings && \
	  $(SIGNOFF) sim $(CROSSINGS) $$0 --corner $$1 --out build/crossings/$$0_$$1 \
	  > build/crossings/$$0_$$1.log 2>&1'; status=$$?; \
	cat build/crossings/*.log > build/crossings.log; grep -E "^[a-z_]+ [a-z_]+:" build/crossings.log; \
	exit $$status

clean:
	rm -rf build

# outside CI: BIAS_RDY and the gate lines on 1 ms and 10 ms supply ramps
SLOW_RAMP     := benches/slow_ramp.toml
SLOW_CORNERS  := tt ss_hot ss_cold ff_cold ff_hot
SLOW_JOBS     ?= 2

.PHONY: slow-ramp
slow-ramp: | build
	rm -rf build/slow_ramp build/slow_ramp.log
	mkdir -p build/slow_ramp
	( for corner in $(SLOW_CORNERS); do echo "$(SLOW_RAMP) $$corner"; done; \
	  for corner in $(CROSSING_CORNERS); do echo "$(CROSSINGS) $$corner"; done ) | \
	xargs -P $(SLOW_JOBS) -L 1 sh -c '$(SIGNOFF) sim $$0 slow_ramp --corner $$1 \
	  --out build/slow_ramp/$$1 > build/slow_ramp/$$1.log 2>&1'; status=$$?; \
	cat build/slow_ramp/*.log > build/slow_ramp.log; grep -E "^slow_ramp [a-z_]+:" build/slow_ramp.log; \
	exit $$status

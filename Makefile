# nenbias build and checks

PYTHON ?= python3
CONFIG := signoff/nenbias.toml
CORNER ?= typical
JOBS ?= 8

.PHONY: all python rtl model flow gmid layout plots states bench mismatch-long mismatch-corners tempco-mismatch model-corners noise crossings yield test signoff check clean

all: rtl model

# the Python packages of requirements.txt, installed once for each build folder
python: build/python.stamp

build/python.stamp: requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt
	touch $@

rtl: build/rtl/phase_register.vvp

build/rtl/phase_register.vvp: rtl/phase_register.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the Verilog-A model, compiled for ngspice
model: build/model/nenbias.osdi

build/model/nenbias.osdi: model/nenbias.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the register through the kit's OpenROAD flow, with its slacks and the pin timing of phase
flow:
	signoff sim $(CONFIG) flow

gmid: python
	$(PYTHON) -m nenbias.gmid build --corner tt --temp 27

# the whole generator at one corner, with the 16-state table
states: rtl layout
	signoff sim $(CONFIG) states --corner $(CORNER)
	@cat build/signoff/nenbias.sim.states/spec/states/$(CORNER)/post.log

# any one bench, for example: make bench BENCH=loop CORNER=slow_cold
bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# outside CI: the mismatch bench and the full-scale split over 300 fixed-seed samples at typical
mismatch-long: rtl layout
	signoff sim extra/mismatch_long.toml mismatch split --samples 300 --corner typical -j $(JOBS) --out build/mismatch-long

# outside CI: the mismatch and compliance benches over 30 fixed-seed samples at the two extreme
# corners, for the output stack's margins and the worst-state 3 sigma away from typical
mismatch-corners: rtl layout
	signoff sim $(CONFIG) mismatch compliance --samples 30 --corner slow_cold -j $(JOBS) --out build/mismatch-corners/slow_cold
	signoff sim $(CONFIG) mismatch compliance --samples 30 --corner fast_hot -j $(JOBS) --out build/mismatch-corners/fast_hot

# outside CI: full-scale tracking over 30 fixed-seed samples at typical, where the OTA's offset
# moves the PTAT current away from T/300
tempco-mismatch: layout
	signoff sim $(CONFIG) tempco --samples 30 --corner typical -j $(JOBS) --out build/tempco-mismatch

# outside CI: the model bench over 30 fixed-seed samples at the two extreme corners, where CI
# judges the samples at typical alone
model-corners: python model layout
	signoff sim $(CONFIG) model --samples 30 --corner slow_cold -j $(JOBS) --out build/model-corners/slow_cold
	signoff sim $(CONFIG) model --samples 30 --corner fast_hot -j $(JOBS) --out build/model-corners/fast_hot

# outside CI: the delivered noise at word 1, 1 Hz to 10 MHz, at the three corners
noise: layout
	for corner in typical slow_cold fast_hot; do \
	  signoff sim $(CONFIG) noise --corner $$corner --out build/noise/$$corner || exit 1; \
	done

# outside CI: each block's shortest bench at the crossings of the specification's ranges, and at
# the three sign-off corners, so that every row runs only where it belongs
crossings: rtl layout
	signoff sim extra/crossings.toml release loop compliance tempco states -j $(JOBS) --out build/crossings

# outside CI: the model's phase-error yield over 1000 fixed-seed mismatch draws, its split by
# effect and its full-scale tracking in 1 C steps, at typical
yield: python rtl model layout
	signoff sim $(CONFIG) model --corner typical --samples 0 --out build/yield/model
	signoff sim $(CONFIG) mismatch --samples 30 --corner typical -j $(JOBS) --out build/yield/mismatch
	$(PYTHON) -m nenbias.yield build/yield/model/spec/model/typical build/yield/mismatch/spec/mismatch \
	  build/yield/run --draws 1000 --seed 2026 --plot doc/plots/yield.png
	$(PYTHON) -m nenbias.yield split build/yield/model/spec/model/typical build/yield/mismatch/spec/mismatch \
	  build/yield/split --draws 1000 --seed 2026

# the drawn blocks: each block's kit devices through KLayout, then its floor plan
DRAWN := sink_array ptat_core ota startup array_bias seg_drivers
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/shapes.py layout/kit_devices.py build/python.stamp
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kit_devices.py \
	  -rd block=$* -rd out=build/gds/$*_devices.gds
	$(PYTHON) layout/$*.py build/gds/$*_devices.gds $@

# the README's plots, from the last whole run of signoff/nenbias.toml and the drawn blocks
plots: layout
	$(PYTHON) -m nenbias.plots build/signoff/nenbias/spec doc/plots
	for block in $(DRAWN); do $(PYTHON) layout/plot.py build/gds/$$block.gds doc/plots/$$block.png || exit 1; done

test: python model
	$(PYTHON) -m pytest -q tests

# The blocks' own configurations run beside the whole generator's, each into its own log, which
# is printed once all have finished. Their DRC, LVS and extraction run on one thread, so they use
# what the generator's benches leave idle.
BLOCK_CONFIGS := $(filter-out signoff/nenbias.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl model layout
	@mkdir -p build/logs; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; signoff run signoff/nenbias.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# the test command: pending rows are printed whatever the verdict
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

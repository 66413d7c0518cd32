# nenbias build and checks

PYTHON ?= python3
CONFIG := signoff/nenbias.toml
CORNER ?= typical

.PHONY: all rtl gmid states bench test signoff check clean

all: rtl

rtl: build/rtl/phase_register.vvp

build/rtl/phase_register.vvp: rtl/phase_register.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

gmid:
	$(PYTHON) -m nenbias.gmid build --corner tt --temp 27

# the whole generator at one corner, with the 16-state table
states: rtl
	signoff sim $(CONFIG) states --corner $(CORNER)
	@cat build/signoff/nenbias.sim.states/spec/states/$(CORNER)/post.log

# any one bench, for example: make bench BENCH=loop CORNER=slow_cold
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# the test command: pending rows are printed whatever the verdict
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

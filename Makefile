# ensign-upmix: benches, tests and sign-off
CONFIG := signoff/upmix.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
GDS := build/gds/mixer_core.gds

.PHONY: setup test function bench signoff ci fsm clean comparator-faults plots crossings model

setup:
	python3 -m pip install --quiet --disable-pip-version-check numpy pytest

test: setup model
	python3 -m pytest -q tests

# the Verilog-A model; every bench that runs it compiles its own copy into its run folder
model: build/model/upmix_tx.osdi

build/model/upmix_tx.osdi: model/upmix_tx.va
	mkdir -p build/model
	openvaf model/upmix_tx.va -o $@

# the whole transmitter with the FSM in d_cosim at the typical corner
function: setup $(GDS)
	signoff sim $(CONFIG) function --corner tt

# one bench at one corner, e.g. make bench BENCH=gain CORNER=ss_cold
bench: setup $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

fsm: setup
	python3 benches/fsm_bench.py

signoff: setup $(GDS)
	signoff run $(CONFIG) -j $(JOBS)

ci:
	bash .ci/run

clean:
	rm -rf build

# function bench at tt with the comparator stuck low, stuck high and swapped (about 70 min each)
comparator-faults: setup $(GDS)
	python3 benches/comparator_faults.py

# the shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS := ss_hot,ff_cold,ff_low,ss_passive_bcs,ff_passive_wcs
crossings: setup $(GDS)
	signoff sim crossings/upmix.toml gain current startup stability detector -j $(JOBS) --corner $(CROSSINGS)

# datasheet plots from the gain and function runs at tt that `make bench` and `make function` leave
plots: setup
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/plots.py build/signoff/upmix.sim.gain/spec/gain/tt build/signoff/upmix.sim.function/spec/function/tt

.PHONY: layout layout-png
# mixer core from the kit's PCells; every target that simulates the whole circuit needs it
$(GDS): layout/mixer_core.py
	$(KLAYOUT) -r layout/mixer_core.py

# a fault's build redraws the core from its patched script, so this one always draws
layout:
	$(KLAYOUT) -r layout/mixer_core.py

# doc/mixer_core.png from the drawn core
layout-png: $(GDS)
	$(KLAYOUT) -r layout/mixer_core_png.py

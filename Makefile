# ensign-upmix: benches, tests and sign-off
CONFIG := signoff/upmix.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
GDS := build/gds/mixer_core.gds

.PHONY: setup test function bench signoff ci fsm flow flow-missing-report clean comparator-faults plots crossings model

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

# the FSM through the stock OpenROAD flow in build/flow, timed at slow and fast with a 5 % derate
flow:
	python3 flow/run.py

# the flow script on a copy of build/flow with the router's report removed; it must fail
flow-missing-report:
	rm -rf build/flow-missing-report
	cp -r build/flow build/flow-missing-report
	rm build/flow-missing-report/reports/ihp-sg13g2/cal_fsm/base/5_route_drc.rpt
	! python3 flow/run.py --read build/flow-missing-report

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
	signoff sim crossings/upmix.toml gain current startup stability detector trim_range -j $(JOBS) --corner $(CROSSINGS)

# datasheet plots from the runs that `make signoff` leaves; RUN names them in each footnote
RUN ?= make signoff
plots: setup
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/plots.py build/signoff/upmix/spec "$(RUN)"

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

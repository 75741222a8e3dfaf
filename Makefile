# mikfibertx: 16 Gb/s NRZ transmitter slice on ASAP7

SHELL := bash
PYTHON := .venv/bin/python
CELLS := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/tx16.toml

.PHONY: all setup netlists ami mismatch leg-skew-seeds lane lane-profile step-study training-plot zq-rounding crossed bathtub-plot training-trace check test signoff clean lint logic flow flow-plot

all: setup netlists

setup: .venv/done

.venv/done: requirements.txt
	/usr/bin/python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# xschem writes a top-level .subckt without its parameters, so each cell is
# netlisted through a one-instance wrapper, which gives the .subckt line with them.
# The wrapper leaves the cell's pins open, so xschem exits non-zero by design and
# the result is checked by its content instead.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/cells/%.sch xschem/cells/%.sym $(wildcard xschem/devices/*.sym) xschem/xschemrc
	@mkdir -p build/xschem/wrap $(HOME)/.xschem
	printf 'v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $* > build/xschem/wrap/top_$*.sch
	rm -f build/xschem/wrap/top_$*.spice
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem/wrap build/xschem/wrap/top_$*.sch || true
	sed '1,/^\.ends/d' build/xschem/wrap/top_$*.spice > $@
	grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@

# IBIS-AMI model of the FFE, built from source for the lane's AMI eye
ami: build/ami/tx16_ffe.so

build/ami/tx16_ffe.so: ami/tx16_ffe.cpp
	@mkdir -p build/ami
	g++ -O2 -fPIC -shared -Wall -Wextra -o $@ $<

# Typical lane with its figures and eye plot. Other rows that signoff prints
# as missed are listed but leave the status to the lane's own bit count.
lane: setup netlists ami
	$(PYTHON) benches/lane_make.py --corner tt --copy build/lane

# Lane cost by device group, from a short trial lane at tt (doc/lane_profile.rst)
lane-profile: setup netlists
	$(PYTHON) benches/lane_profile.py

# The typical lane at 1 ps and at the lane's own step (or STEP, in seconds),
# one after the other, and the record of the two
STEP ?=
step-study: setup netlists
	$(PYTHON) benches/lane_make.py --out build/step_study/reference --options "--step 1e-12"
	$(PYTHON) benches/lane_make.py --out build/step_study/lane $(if $(STEP),--options "--step $(STEP)")
	$(PYTHON) benches/step_study.py build/step_study/reference build/step_study/lane --output doc/step_study.rst

# LMS training plot (doc/img/training.png) from a driver characterisation, for example
# DRIVER=build/signoff/tx16.sim.model/spec/model/tt/driver.json after the model bench at tt
training-plot: setup
	@test -n "$(DRIVER)" || { echo "give DRIVER=path/to/driver.json"; exit 1; }
	$(PYTHON) benches/model_bench.py --driver $(DRIVER) --plot

# Block benches once at each crossed corner (corners/tx16_crossed.toml), two at a
# time, and their table in doc/crossed_corners_table.rst. CI never runs them.
# REUSE=1 keeps the runs that already printed their figures.
crossed: setup netlists
	$(PYTHON) benches/crossed_run.py $(if $(REUSE),--reuse)

# Model bathtub (doc/img/bathtub_<corner>.png) from a model bench run, for example
# DRIVER=build/signoff/tx16.sim.model/spec/model/ss_105/driver.json after
# signoff sim signoff/tx16.toml model --corner ss_105
bathtub-plot: setup
	@test -n "$(DRIVER)" || { echo "give DRIVER=path/to/driver.json"; exit 1; }
	$(PYTHON) benches/bathtub_plot.py --driver $(DRIVER)

# Bring-up trace of tx_ctrl on the model (doc/img/training_trace_<corner>.json and .png)
# from the branch curves of a model or driver bench run, for example
# RUN=build/signoff/tx16.sim.model/spec/model/ss_105 after that corner's model bench
training-trace: setup
	@test -n "$(MODELS)" -a -n "$(CORNER)" || { echo "give MODELS=path/to/logic/run/models CORNER=name"; exit 1; }
	trace=$$($(PYTHON) benches/training_trace.py --models $(MODELS) --corner $(CORNER) | sed -n 's/^generated //p') && \
	test -n "$$trace" && $(PYTHON) benches/training_trace_plot.py $$trace

# Replica bench at every corner, one after the other, each run kept in
# build/replica/CORNER, then the rounding figure doc/img/zq_rounding.png
REPLICA_CORNERS := tt ss_m40 ss_105 ff_m40 ff_105
zq-rounding: setup netlists
	@for corner in $(REPLICA_CORNERS); do \
	  signoff sim $(CONFIG) replica --corner $$corner || exit 1; \
	  rm -rf build/replica/$$corner; mkdir -p build/replica; \
	  cp -r build/signoff/tx16.sim.replica/spec/replica/$$corner build/replica/$$corner || exit 1; \
	done
	$(PYTHON) benches/replica_bench.py --plot $(REPLICA_CORNERS:%=build/replica/%) --output doc/img/zq_rounding.png

# Mismatch bench at one corner (CORNER=tt by default), ten seeds, as CI runs
# it; the log goes to build/mismatch/
CORNER ?= tt
mismatch: setup netlists
	@mkdir -p build/mismatch
	signoff sim $(CONFIG) mismatch --corner $(CORNER) 2>&1 | tee build/mismatch/$(CORNER).log

# leg_skew bench at ff_m40 without mismatch and over mismatch seeds 11 to 20, two
# runs at a time, and their table in doc/leg_skew_seeds.rst. CI never runs it.
# REUSE=1 rewrites the table from the runs in build/leg_skew_seeds.
leg-skew-seeds: setup netlists
	$(PYTHON) benches/leg_skew_seeds.py $(if $(REUSE),--reuse)

# Logic lint, one top at a time
lint:
	verilator --lint-only -Wall --top-module tx_ctrl rtl/tx_ctrl.sv rtl/code_search.sv rtl/prbs_gen.sv
	verilator --lint-only -Wall --top-module tx_ser32 rtl/tx_ser32.sv
	verilator --lint-only -Wall --top-module tx_logic rtl/tx_logic.sv rtl/tx_ctrl.sv rtl/code_search.sv rtl/prbs_gen.sv rtl/tx_ser32.sv

# Logic bench: the cocotb cases on every corner's branch curves, and the reset test
logic: setup netlists
	signoff sim $(CONFIG) logic

# Flow bench alone: tx_logic through the ORFS asap7 flow, timed at the slow and fast corners
flow: setup
	signoff sim $(CONFIG) flow

# Routed layout (doc/img/flow_layout.png) from a flow bench run, for example
# RUN=build/signoff/tx16.sim.flow/spec/flow/tt after make flow
flow-plot:
	@test -n "$(RUN)" || { echo "give RUN=path/to/flow/run"; exit 1; }
	@test -f $(RUN)/results/asap7/tx_logic/base/6_final.gds || { echo "$(RUN) holds no final GDS"; exit 1; }
	klayout -zz -r benches/flow_layout_plot.py -rd gds=$(RUN)/results/asap7/tx_logic/base/6_final.gds \
	  -rd out=doc/img/flow_layout.png -rd title="tx_logic routed by the ORFS asap7 flow, flow bench run at commit $$(cat $(RUN)/commit.txt)"

test: setup netlists ami
	$(PYTHON) -m pytest -q tests

signoff: setup netlists ami
	signoff run $(CONFIG)

# The project's own tests, the list of open items, then signoff whole
check: lint test ami
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build

# kapok-duplex: the two commands of the README, and the pieces behind them.
#   make lane    the whole lane at the typical corner (bench/lane.py lane, by hand)
#   make test    the project's tests: signoff's run of signoff/lane.toml, then
#                the pending list; what .ci/run calls
#   make crossed the crossed corners (bench/crossed.py), by hand only: never in CI
#   make flow    the logic's OpenROAD flow bench (bench/flow.py) into build/hand/flow
#   make layout_plot  doc/img/logic_layout.png from that run's routed layout
PYTHON ?= python3
CORNER ?= tt

.PHONY: lane blocks offset logic model units channel test plots crossed flow layout_plot

lane:
	KD_CORNER=$(CORNER) $(PYTHON) bench/lane.py lane --work build/hand/lane_$(CORNER)

blocks:
	KD_CORNER=$(CORNER) $(PYTHON) bench/lane.py blocks --work build/hand/blocks_$(CORNER)

offset:
	KD_CORNER=$(CORNER) $(PYTHON) bench/offset.py --work build/hand/offset_$(CORNER)

logic:
	$(PYTHON) bench/logic.py --work build/hand/logic

# kd_top through the stock OpenROAD flow on asap7 and its own final timing (two cores)
flow:
	$(PYTHON) bench/flow.py --work build/hand/flow

# the routed kd_top drawn into doc/img/logic_layout.png (flow/plot_layout.py, KLayout's
# Python module) from the final GDS of the run that `make flow` left in build/hand/flow;
# by hand only, never in CI
layout_plot:
	$(MAKE) -C flow WORK=../build/hand/flow/orfs gds
	$${PYTHON_EXE:?PYTHON_EXE: a Python with the klayout module} flow/plot_layout.py build/hand/flow/orfs

model:
	$(PYTHON) bench/trigger.py

units:
	$(PYTHON) -m unittest discover -s tests/model -t .

channel:
	$(PYTHON) bench/channel.py

# the crossed corners: the blocks and offset benches at four crossings of the
# specification's ranges, one after another, two ngspice processes at a time;
# run by hand, never by CI or signoff (about 45 CPU minutes and 26 minutes on
# 8 shared cores: the first look, bench/crossed.py at be3173a, 2026-12-20)
crossed:
	$(PYTHON) bench/crossed.py --work build/hand/crossed

# the committed plots (doc/img) are written only here, never in CI
plots:
	KD_PLOTS=1 $(PYTHON) bench/channel.py
	KD_PLOTS=1 KD_CORNER=tt $(PYTHON) bench/lane.py lane --work build/hand/lane_tt
	KD_PLOTS=1 KD_CORNER=ss $(PYTHON) bench/lane.py lane --work build/hand/lane_ss
	$(PYTHON) bench/training_plot.py --work build/hand/training

test:
	$(PYTHON) tests/run_signoff.py

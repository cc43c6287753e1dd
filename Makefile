# kapok-duplex: the two commands of the README, and the pieces behind them.
#   make lane    the whole lane at the typical corner (bench/lane.py lane, by hand)
#   make test    the project's tests: signoff's run of signoff/lane.toml, then
#                the pending list; what .ci/run calls
PYTHON ?= python3
CORNER ?= tt

.PHONY: lane blocks offset logic model units channel test plots

lane:
	KD_CORNER=$(CORNER) $(PYTHON) bench/lane.py lane --work build/hand/lane_$(CORNER)

blocks:
	KD_CORNER=$(CORNER) $(PYTHON) bench/lane.py blocks --work build/hand/blocks_$(CORNER)

offset:
	KD_CORNER=$(CORNER) $(PYTHON) bench/offset.py --work build/hand/offset_$(CORNER)

logic:
	$(PYTHON) bench/logic.py --work build/hand/logic

model:
	$(PYTHON) bench/trigger.py

units:
	$(PYTHON) -m unittest discover -s tests/model -t .

channel:
	$(PYTHON) bench/channel.py

# the committed plots (doc/img) are written only here, never in CI
plots:
	KD_PLOTS=1 $(PYTHON) bench/channel.py
	KD_PLOTS=1 KD_CORNER=tt $(PYTHON) bench/lane.py lane --work build/hand/lane_tt

test:
	$(PYTHON) tests/run_signoff.py

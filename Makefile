CONFIG := signoff/robslip.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all model layout lane blocks skip channel slicer test unit tables plots clean rtl reset-test train-test model-speed params drift logic crossed flow

all: model

model:
	$(MAKE) -C model -j $(JOBS)

# the drawn clock block, build/gds/div2.gds and build/gds/skip_sel.gds
layout:
	$(PYTHON) layout/clock.py

# the lane at one corner, schematic with the drawn clock block extracted
lane: model layout
	signoff sim $(CONFIG) lane --corner $(CORNER)

blocks: model layout
	signoff sim $(CONFIG) blocks --corner $(CORNER)

skip channel slicer: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

unit: model
	$(MAKE) -C model -j $(JOBS) test
	$(PYTHON) -m pytest -q tests

# every configuration, whole, even when one fails; they run side by side, each into its own log,
# and the logs are printed one after the other. signoff shares its runs among the planted faults
# of a configuration, so nine let the three faults of the lane's configuration run their three
# corners at once
SIGNOFF_RUNS ?= 9
test: unit layout
	@mkdir -p build
	status=0; pids=; for config in $(CONFIGS); do \
	  signoff run $$config -j $(SIGNOFF_RUNS) > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; exit $$status

rtl reset-test train-test:
	$(MAKE) -C rtl $@

model-speed: model
	$(MAKE) -C model model-speed

# model parameters at the three corners, from the blocks bench
params: model layout
	$(PYTHON) benches/make_params.py

# the clock path's drift tables, tests/cases/drift_<corner>.txt, from the drift bench at 15 points
# of temperature and supply a corner, each table copied into its corner's parameter file; the
# bench needs the model (drift_table) and the drawn clock block's GDS, so model and layout come first
DRIFT_JOBS ?= 3
drift: model layout
	$(PYTHON) benches/make_drift.py -j $(DRIFT_JOBS)

logic: model layout
	signoff sim $(CONFIG) logic

# the logic through the OpenROAD flow, timed at the slow and fast Liberty corners
flow:
	signoff sim $(CONFIG) flow

# the short block decks at the crossed corners, outside CI
crossed: layout
	signoff extract signoff/clock.toml div2 skip_sel
	$(PYTHON) benches/crossed.py

tables:
	$(PYTHON) tables/generate.py

# LANE_RUN and BLOCKS_RUN are run folders of the lane and blocks benches with one folder a corner
LANE_RUN ?= build/signoff/robslip/spec/lane
BLOCKS_RUN ?= build/signoff/robslip/spec/blocks

plots: layout model
	$(PYTHON) doc/plots/channel_loss.py
	$(PYTHON) doc/plots/layout_clock.py
	$(PYTHON) doc/plots/deskew_codes.py tests/cases
	$(PYTHON) doc/plots/training_trace.py tests/cases/params_typical.txt
	$(PYTHON) doc/plots/eye.py $(LANE_RUN)
	$(PYTHON) doc/plots/bathtub.py $(BLOCKS_RUN)/slow/bathtub.txt
	$(PYTHON) doc/plots/margin_scan.py $(BLOCKS_RUN)/slow/margin_scans.txt
	$(PYTHON) doc/plots/slicer_resolution.py $(BLOCKS_RUN)/slow/slicer_resolution.txt

clean:
	$(MAKE) -C model clean
	rm -rf build

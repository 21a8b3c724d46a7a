CONFIG := signoff/robslip.toml
CORNER ?= typical
PYTHON ?= python3

.PHONY: all model lane blocks skip channel slicer test unit tables plots clean rtl reset-test train-test model-speed params logic crossed

all: model

model:
	$(MAKE) -C model

# the lane at one corner, schematic
lane: model
	signoff sim $(CONFIG) lane --corner $(CORNER)

blocks: model
	signoff sim $(CONFIG) blocks --corner $(CORNER)

skip channel slicer:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

unit: model
	$(MAKE) -C model test
	$(PYTHON) -m pytest -q tests

test: unit
	signoff run $(CONFIG)

rtl reset-test train-test:
	$(MAKE) -C rtl $@

model-speed: model
	$(MAKE) -C model model-speed

# model parameters at the three corners, from the blocks bench
params: model
	$(PYTHON) benches/make_params.py

logic: model
	signoff sim $(CONFIG) logic

# the short block decks at the crossed corners, outside CI
crossed:
	$(PYTHON) benches/crossed.py

tables:
	$(PYTHON) tables/generate.py

plots:
	$(PYTHON) doc/plots/channel_loss.py

clean:
	$(MAKE) -C model clean
	rm -rf build

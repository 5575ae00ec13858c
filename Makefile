# Gamlow build and sign-off

PYTHON ?= python3
CONFIG := signoff/gamlow.toml
CORNERS := tt slow fast

.PHONY: all cells signoff test pytest pending core-sweep device-noise bipolar-share clean

all: signoff

cells: cells/gamlow_core.sp

cells/gamlow_core.sp: cells/gamlow_core.py
	$(PYTHON) cells/gamlow_core.py $@

signoff: cells
	signoff run $(CONFIG)

pytest: cells
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest pending signoff

# Design runs outside CI; their results are recorded in doc/design_notes.rst
core-sweep: cells
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) core_sweep --corner $$corner --samples 0 --out build/core_sweep_$$corner || exit 1; \
	done

device-noise: cells
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) device_noise --corner $$corner --samples 0 --out build/device_noise_$$corner || exit 1; \
	done

bipolar-share: cells
	$(PYTHON) scripts/bipolar_share.py

clean:
	rm -rf build

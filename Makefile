# Gamlow build and sign-off

PYTHON ?= python3
CONFIG := signoff/gamlow.toml
LAYOUT_CONFIG := signoff/gamlow_layout.toml
CORNERS := tt slow fast
BLOCKS := gamlow_core gamlow_mirror gamlow_amp gamlow_startup gamlow_enable gamlow_trim gamlow_clock

EXTRACTED := build/extracted

.PHONY: all cells gds extracted rules signoff test pytest pending plots crossings noise-breakdown \
	core-sweep device-noise margins bipolar-share wiring chop-statistics clean

all: signoff

cells: cells/gamlow_core.sp

cells/gamlow_core.sp: cells/gamlow_core.py
	$(PYTHON) cells/gamlow_core.py $@

# Every script runs each time: a planted fault patches a script in a copy of
# the project, where file times say nothing about which GDS is stale.
gds: cells
	for block in $(BLOCKS); do $(PYTHON) layout/$$block.py || exit 1; done
	$(PYTHON) layout/gamlow.py

# The kit's self-heating makes the operating point fail at the slow corner
# (NaN in the thermal limiter), so the core and the top are simulated from
# their extractions with selft=0 put back, as in the schematic.
extracted: gds
	signoff extract layout/extract.toml gamlow_core gamlow
	for cell in gamlow_core gamlow; do \
		$(PYTHON) scripts/no_self_heating.py $(EXTRACTED)/$$cell.spice $(EXTRACTED)/$${cell}_selft0.spice || exit 1; \
	done

rules: gds
	$(PYTHON) layout/rules.py build/gds/gamlow.gds --nofill

signoff: extracted
	signoff run $(CONFIG)
	signoff run $(LAYOUT_CONFIG)

pytest: cells
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest pending rules signoff

# Design runs outside CI; their results are recorded in doc/. The datasheet
# plots come from the extracted reference, one run folder a bench and corner.
PLOT_RUNS := build/plots

plots: extracted
	for bench in tempco noise psrr; do \
		for corner in $(CORNERS); do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 -j 3 \
				--out $(PLOT_RUNS)/$${bench}_$$corner || exit 1; \
		done; \
	done
	signoff sim $(CONFIG) startup --corner tt --samples 0 --at t_ramp=10u -j 3 \
		--out $(PLOT_RUNS)/startup_tt
	signoff sim $(CONFIG) enable --corner tt --samples 0 -j 3 --out $(PLOT_RUNS)/enable_tt
	signoff sim $(CONFIG) startup --corner tt --samples 30 -j 3 \
		--out $(PLOT_RUNS)/startup_mismatch_tt
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --samples 0 -j 3 \
			--out $(PLOT_RUNS)/model_$$corner || exit 1; \
	done
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) chop_noise --corner $$corner --samples 0 -j 3 \
			--out $(PLOT_RUNS)/chop_noise_$$corner || exit 1; \
	done
	signoff sim $(CONFIG) chop_ripple --corner tt --samples 0 -j 3 --out $(PLOT_RUNS)/chop_ripple_tt
	$(PYTHON) scripts/plots.py $(PLOT_RUNS) doc
	$(PYTHON) scripts/plot_layout.py build/gds/gamlow.gds doc/gamlow_layout.png 600x900
	$(PYTHON) scripts/plot_layout.py build/gds/gamlow_core.gds doc/gamlow_core.png 450x1000

crossings: gds
	$(PYTHON) scripts/crossings.py doc/crossings.rst

# One design bench at every corner on the schematic, into build/BENCH_CORNER
design_bench = for corner in $(CORNERS); do \
		signoff sim $(CONFIG) $(1) --corner $$corner --samples 0 --schematic \
			--out build/$(1)_$$corner || exit 1; \
	done

noise-breakdown: cells
	$(call design_bench,noise_breakdown)

core-sweep: cells
	$(call design_bench,core_sweep)

device-noise: cells
	$(call design_bench,device_noise)

# Saturation margins at the three corners and the four crossings
CROSSINGS := cold_high hot_low ss_fast_passives ff_slow_passives

margins: cells
	$(call design_bench,margins)
	for corner in $(CROSSINGS); do \
		signoff sim scripts/crossings.toml margins --corner $$corner --samples 0 --schematic \
			--out build/margins_$$corner || exit 1; \
	done

bipolar-share: cells
	$(PYTHON) scripts/bipolar_share.py

# VREF and its box coefficient from the RC extraction of the top beside the
# C-only one, at tt, slow and fast
wiring: extracted
	$(PYTHON) scripts/wiring.py

# Chopped ripple and mean VREF over all 30 mismatch samples at CLK 2 MHz, too
# long for CI, into build/chop_statistics_CORNER
chop-statistics: extracted
	for corner in $(CORNERS); do \
		signoff sim scripts/chop_statistics.toml chop_ripple_30 --corner $$corner --samples 0 -j 2 \
			--out build/chop_statistics_$$corner || exit 1; \
	done

clean:
	rm -rf build

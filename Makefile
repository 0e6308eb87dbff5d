PYTHON ?= python3
CONFIG := signoff/frontamp.toml
BENCHES := ac noise hd3 function power testmode testmode_open testmode_floating stability startup dc model
CROSSINGS := ss_cold_rlow,ss_hot_rlow,ff_hot_low,ff_cold_rhigh
SPLIT_CORNERS := tt,ss_hot,ss_cold,ff_hot_low
CROSSING_BENCHES := ac noise hd3 function dc testmode
MISMATCH_BENCHES := ac dc testmode
SIGNOFF_FLAGS ?=

.PHONY: setup typical test pytest signoff stages gmid crossings mismatch split plots layout layout-plots

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# WHOLE CIRCUIT AT TYPICAL
typical: setup layout
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 | head -n 1; done

# TESTS AND SIGN-OFF
test: pytest stages signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@signoff run $(CONFIG); status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

stages: layout
	signoff run signoff/vg_stage1.toml $(SIGNOFF_FLAGS)
	signoff run signoff/vg_stage2.toml $(SIGNOFF_FLAGS)

# DESIGN AIDS
gmid:
	$(PYTHON) -m vitrogain.gmid --out build/gmid --plot doc/figures/ft_gmid.png

crossings: layout
	@mkdir -p build
	signoff sim crossings/frontamp_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--samples 0 --out build/signoff/crossings | tee build/crossings.log

mismatch: layout
	@mkdir -p build
	signoff sim $(CONFIG) $(MISMATCH_BENCHES) --corner tt --samples 100 \
		--out build/signoff/mismatch | tee build/mismatch.log

split: layout
	@mkdir -p build
	signoff sim crossings/frontamp_crossings.toml split --corner $(SPLIT_CORNERS) \
		--samples 0 --out build/signoff/split | tee build/split.log

plots:
	$(PYTHON) -m vitrogain.datasheet

# LAYOUT
layout:
	$(PYTHON) layout/vg_stages.py

layout-plots: layout
	$(PYTHON) layout/plot.py

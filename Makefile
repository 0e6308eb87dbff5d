PYTHON ?= python3
CONFIG := signoff/frontamp.toml
BENCHES := ac noise hd3 function power testmode testmode_open testmode_floating stability startup dc
CROSSINGS := ss_cold_rlow ss_hot_rlow ff_hot_low ff_cold_rhigh
SIGNOFF_FLAGS ?=

.PHONY: setup typical test pytest signoff stages gmid crossings plots layout layout-plots

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# WHOLE CIRCUIT AT TYPICAL
typical: setup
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

crossings:
	@for corner in $(CROSSINGS); do for bench in dc ac function testmode; do \
		signoff sim crossings/frontamp_crossings.toml $$bench --corner $$corner --samples 0 | head -n 1; \
	done; done | tee build/crossings.log

plots:
	$(PYTHON) -m vitrogain.datasheet

# LAYOUT
layout:
	$(PYTHON) layout/vg_stages.py

layout-plots: layout
	$(PYTHON) layout/plot.py

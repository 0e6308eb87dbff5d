PYTHON ?= python3
CONFIG := signoff/frontamp.toml
BENCHES := ac noise hd3 function compression power testmode testmode_open testmode_floating testmode_sequence \
	stability psrr startup dc model logic flow
CROSSINGS := ss_cold_rlow,ss_hot_rlow,ff_hot_rlow,ff_hot_low,ff_cold_rhigh,ss_cold_vhigh
SPLIT_CORNERS := tt,ss_hot,ss_cold,ff_hot_low
CROSSING_BENCHES := ac noise hd3 function dc testmode
MISMATCH_BENCHES := ac dc testmode
LOCK_CORNERS := tt,ss_hot,ss_cold,ff_cold
RC_BENCHES := ac noise power dc
RC := build/rc
SIGNOFF_FLAGS ?=
JOBS ?= $(shell nproc)
RUN ?= build/signoff/frontamp
FIGURES ?= doc/figures
# Outside doc/figures the table goes beside the figures, so that no committed file is touched.
ELECTRICAL ?= $(if $(filter doc/figures,$(FIGURES)),doc/electrical.rst,$(FIGURES)/electrical.rst)

.PHONY: setup typical test pytest signoff stages gmid crossings mismatch split bias-tilt detector-law plots layout layout-plots logic flow sequence-sim sequence-settling \
	extracted-rc noise-breakdown tone-block crossings-noise

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# WHOLE CIRCUIT AT TYPICAL
typical: setup layout sequence-sim
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/signoff/typical

# TESTS AND SIGN-OFF
test: pytest stages signoff crossings-noise
	$(MAKE) plots FIGURES=build/figures

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout sequence-sim
	@signoff run $(CONFIG); status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

stages: layout
	signoff run signoff/vg_stage1.toml $(SIGNOFF_FLAGS)
	signoff run signoff/vg_stage2.toml $(SIGNOFF_FLAGS)

# TEST-MODE CONTROLLER
# The sequence transient co-simulates the controller with the tester's procedure.
sequence-sim:
	@mkdir -p build/sim
	iverilog -g2012 -o build/sim/testmode_sequence benches/testmode_sequence.sv rtl/vg_testctl.sv

# The detector's settling after each change, with waits of 30 us in place of the count
# and 20 us after the tone.
# It builds its own controller image, and sequence-sim restores the product's.
sequence-settling: setup layout
	@mkdir -p build/sim
	iverilog -g2012 -Ptestmode_sequence.SETTLE_OVERRIDE=1500 -Ptestmode_sequence.TONE_WAIT_NS=20000 \
		-o build/sim/testmode_sequence benches/testmode_sequence.sv rtl/vg_testctl.sv
	signoff sim $(CONFIG) testmode_sequence --corner tt,ss_cold --samples 0 -j 2 \
		--at count_cycles=1500 --at tone_wait=20u --out build/signoff/settling
	$(PYTHON) -m vitrogain.sequence --settling build/signoff/settling/spec/testmode_sequence/*/ \
		> build/settling.log && cat build/settling.log
	$(MAKE) sequence-sim

# The whole sequence at the product's count with a 10 nF tone DC block in place of 1 nF.
tone-block: setup layout sequence-sim
	@mkdir -p build
	@signoff sim $(CONFIG) testmode_sequence --corner tt,ss_cold --samples 0 -j 2 --at tone_block=10n \
		--out build/signoff/tone_block > build/tone_block.log; \
		status=$$?; cat build/tone_block.log; exit $$status

logic:
	bash tests/logic/run.sh

flow:
	bash flow/run.sh

# DESIGN AIDS
gmid:
	$(PYTHON) -m vitrogain.gmid --out build/gmid --plot doc/figures/ft_gmid.png

crossings: layout
	@mkdir -p build
	signoff sim crossings/frontamp_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--samples 0 --out build/signoff/crossings | tee build/crossings.log

# The noise figure at every crossing, the one crossing row that CI holds, since
# the hot ones with low resistors have the least margin of any corner.
crossings-noise: layout
	signoff sim crossings/frontamp_crossings.toml noise --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/signoff/crossings_noise

mismatch: layout
	@mkdir -p build
	signoff sim $(CONFIG) $(MISMATCH_BENCHES) --corner tt --samples 100 \
		--out build/signoff/mismatch | tee build/mismatch.log

split: layout
	@mkdir -p build
	signoff sim crossings/frontamp_crossings.toml split --corner $(SPLIT_CORNERS) \
		--samples 0 --out build/signoff/split | tee build/split.log

bias-tilt:
	@mkdir -p build
	signoff sim crossings/frontamp_crossings.toml bias_tilt --corner tt,ss_hot,ss_cold,ff_cold \
		--samples 0 --out build/signoff/bias_tilt | tee build/bias_tilt.log

detector-law: layout
	@mkdir -p build
	signoff sim $(CONFIG) testmode --corner tt --samples 0 --at tone_emf=0.5,0.75,1.0 \
		--out build/signoff/detector_law | tee build/detector_law.log

# RESISTANCE
# signoff sim fails on any missed row, and the crossings miss some, so its status is
# left to the comparison, which fails on any figure that a run did not give. The tone
# runs come last and apart, because with resistance each takes over 30 minutes, so
# the other figures are kept if they are stopped.
extracted-rc: layout
	@mkdir -p $(RC)
	$(PYTHON) -m vitrogain.resistance configs --models $(CONFIG) --crossings crossings/frontamp_crossings.toml --out $(RC)
	-signoff sim $(RC)/frontamp_crossings_rc.toml $(RC_BENCHES) --corner $(LOCK_CORNERS),$(CROSSINGS) \
		--samples 0 -j $(JOBS) --out $(RC)/with_r > $(RC)/with_r.log
	-signoff sim crossings/frontamp_crossings.toml $(RC_BENCHES) hd3 --corner $(LOCK_CORNERS),$(CROSSINGS) \
		--samples 0 -j $(JOBS) --out $(RC)/c_only > $(RC)/c_only.log
	-signoff sim $(RC)/frontamp_crossings_rc.toml hd3 --corner $(LOCK_CORNERS),$(CROSSINGS) \
		--samples 0 -j $(JOBS) --out $(RC)/with_r_tone > $(RC)/with_r_tone.log
	@$(PYTHON) -m vitrogain.resistance compare --rc $(RC)/with_r $(RC)/with_r_tone --c $(RC)/c_only \
		--rc-config $(RC)/frontamp_crossings_rc.toml --crossings $(CROSSINGS) > build/extracted-rc.txt; \
		status=$$?; cat build/extracted-rc.txt; exit $$status

# Each device's share of the output noise on the schematic stages, with the heads and
# straps that make layout records written in, and the current that the straps cost.
BREAKDOWN := build/breakdown
noise-breakdown: layout
	$(PYTHON) -m vitrogain.breakdown write --config $(CONFIG) --out $(BREAKDOWN)
	-signoff sim $(BREAKDOWN)/with_straps/frontamp_breakdown.toml noise breakdown_op --corner tt,ss_hot \
		--samples 0 -j 2 --out $(BREAKDOWN)/with_straps/run > $(BREAKDOWN)/with_straps.log
	-signoff sim $(BREAKDOWN)/without_straps/frontamp_breakdown.toml breakdown_op --corner tt,ss_hot \
		--samples 0 -j 2 --out $(BREAKDOWN)/without_straps/run > $(BREAKDOWN)/without_straps.log
	@$(PYTHON) -m vitrogain.breakdown report --config $(CONFIG) \
		--noise $(BREAKDOWN)/with_straps/run/spec/noise/tt $(BREAKDOWN)/with_straps/run/spec/noise/ss_hot \
		--with-straps $(BREAKDOWN)/with_straps/run/spec/breakdown_op/tt $(BREAKDOWN)/with_straps/run/spec/breakdown_op/ss_hot \
		--without-straps $(BREAKDOWN)/without_straps/run/spec/breakdown_op/tt \
		$(BREAKDOWN)/without_straps/run/spec/breakdown_op/ss_hot > build/noise-breakdown.txt; \
		status=$$?; cat build/noise-breakdown.txt; exit $$status

# A figure that can't be drawn still lets the others and the table be drawn, and fails the target.
plots:
	@status=0; \
	$(PYTHON) -m vitrogain.datasheet --run $(RUN) --out $(FIGURES) || status=1; \
	$(PYTHON) -m vitrogain.electrical --run $(RUN) --out $(ELECTRICAL) || status=1; \
	exit $$status

# LAYOUT
layout:
	$(PYTHON) layout/vg_stages.py

layout-plots: layout
	$(PYTHON) layout/plot.py

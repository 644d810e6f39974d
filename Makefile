# =============================================================================
# Makefile    build, tests, runs and plots of hemmer-tap
# =============================================================================
SHELL := /bin/bash
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build measure unit touchstone channel-test signoff release test lane lane-short blocks plots review-runs clean layout layout-png

all: build

setup:
	@bash tools/setup.sh

measure: setup
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/model -j 4

build: measure

unit: build
	ctest --test-dir $(BUILD)/model --output-on-failure

channel-test: touchstone
	python3 tests/test_channel.py --touchstone $(BUILD)/channel

# the channels' 4-port S-parameters, build/channel/long.s4p and short.s4p
touchstone: setup
	python3 channel/touchstone.py --out $(BUILD)/channel

signoff: build layout
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$rc

# the release bars on every configuration: nothing may stand open
release: build layout
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c --release"; signoff run $$c --release || rc=1; \
	done; exit $$rc

test: unit channel-test signoff

# the bench's progress lines shown as it runs, its figures at the end
SIM := $(BUILD)/signoff/hemmer_tap.sim
lane: build layout
	bash benches/follow.sh $(SIM).lane/spec/lane/tt/command.log \
	  signoff sim signoff/hemmer_tap.toml lane --corner tt

blocks: build layout
	bash benches/follow.sh $(SIM).blocks/spec/blocks/tt/command.log \
	  signoff sim signoff/hemmer_tap.toml blocks --corner tt

# the same transistor lane over the short channel at the short preset, trained
# on the model and closed by the logic in d_cosim; CORNER=slow or fast for
# another corner (outside the check: 27 to 32 CPU-minutes a corner in run C2)
CORNER ?= tt
lane-short: build layout
	LANE_CHANNEL=short bash benches/follow.sh $(SIM).lane_short_$(CORNER)/spec/lane/$(CORNER)/command.log \
	  signoff sim signoff/hemmer_tap.toml lane --corner $(CORNER) --out $(SIM).lane_short_$(CORNER)

# the filter's layout: the GDS, Magic's extraction, and the extraction with its
# parallel unit copies folded, which the configurations name
LAYOUT := $(BUILD)/layout
layout: $(LAYOUT)/ctf_folded.spice

$(LAYOUT)/ctf.gds: layout/ctf.py analog/ctf.spice | setup
	@mkdir -p $(LAYOUT)
	$(PYTHON_EXE) layout/ctf.py analog/ctf.spice $@

$(LAYOUT)/ctf_folded.spice: $(LAYOUT)/ctf.gds layout/fold.py signoff/ctf.toml
	signoff extract signoff/ctf.toml ctf -D folded= --to $(LAYOUT)/magic --out $(LAYOUT)/extract
	python3 layout/fold.py $(LAYOUT)/magic/ctf.spice $@

# the drawn filter's picture
layout-png: $(LAYOUT)/ctf.gds
	klayout -zz -r layout/png.py -rd gds=$(LAYOUT)/ctf.gds -rd png=doc/ctf_layout.png

# every committed PNG from the runs that made them, on a fresh machine too:
# a run that is missing is made first (the tt lanes and blocks bench about
# 20 CPU-minutes each, the flow about 24)
LANE_TT   := $(SIM).lane/spec/lane/tt/lane_data/lane.txt
SHORT_TT  := $(SIM).lane_short_tt/spec/lane/tt/lane_data/lane.txt
BLOCKS_TT := $(SIM).blocks/spec/blocks/tt/trace_long_+300.txt
PARAMS_TT := $(SIM).blocks/spec/blocks/tt/model_params
PLOTS     := $(BUILD)/plots
# the runs' names in the plots' titles
LANE_RUN   ?= make lane
SHORT_RUN  ?= make lane-short
BLOCKS_RUN ?= make blocks

$(LANE_TT):
	$(MAKE) lane
$(SHORT_TT):
	$(MAKE) lane-short CORNER=tt
$(BLOCKS_TT):
	$(MAKE) blocks

plots: build layout $(LANE_TT) $(SHORT_TT) $(BLOCKS_TT)
	@mkdir -p $(PLOTS)
	bash tools/corner_header.sh $(PLOTS)/header_tt.spice tt 1.8 27 nom nom
	HEADER=$(PLOTS)/header_tt.spice CELLS=/dev/null \
	  bash benches/run_deck.sh benches/blocks/channel_loss.sp $(PLOTS)/channel_loss >/dev/null
	python3 channel/plot_loss.py $(PLOTS)/channel_loss doc/channel_loss.png
	python3 benches/plot_eye.py $(dir $(LANE_TT)) \
	  "Slicer inputs, long channel, tt, extracted filter, logic's phase loop, run $(LANE_RUN)" doc/eye_tt.png
	python3 benches/plot_eye.py $(dir $(SHORT_TT)) \
	  "Slicer inputs, short channel, tt, extracted filter, logic's phase loop, run $(SHORT_RUN)" doc/eye_short_tt.png
	python3 benches/plot_training.py $(BLOCKS_TT) doc/training_tt.png \
	  --title "Training on the link model, long channel, +300 ppm, tt block folder of run $(BLOCKS_RUN)"
	for ch in long short; do \
	  $(BUILD)/model/bin/link train --params $(PARAMS_TT) --channel $$ch --ppm +300 --bits 1000000 --seed 1 \
	    --bathtub $(PLOTS)/bathtub_$$ch.txt > $(PLOTS)/bathtub_$$ch.log || exit 1; \
	done
	python3 benches/plot_bathtub.py $(PLOTS)/bathtub_long.txt $(PLOTS)/bathtub_short.txt --out doc/bathtub_tt.png \
	  --title "Bathtubs on the link model, tt block folder of run $(BLOCKS_RUN), +300 ppm, 2 ps rms jitter"
	$(MAKE) layout-png
	test -f $(BUILD)/flow/results/sky130hd/hemmer_tap_logic/base/6_final.gds || $(MAKE) flow
	python3 flow/flow.py --picture doc/logic_routed.png

# the review's runs that no row reads (deserialiser setup and hold),
# recorded with their failures
review-runs: layout
	bash tools/review_runs.sh

clean:
	rm -rf $(BUILD)

# logic
LOGIC_SOURCES := $(sort $(wildcard logic/*.sv))
LOGIC_BUILD   := $(BUILD)/logic

.PHONY: logic-lint logic-reset logic-units logic-training

logic-lint:
	verilator --lint-only -Wall --top-module hemmer_tap_logic $(LOGIC_SOURCES)
	yosys -q -p "read_slang $(LOGIC_SOURCES) --top hemmer_tap_logic; synth -top hemmer_tap_logic; check -assert"
	@echo "logic-lint: clean"

logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -Wall -o $(LOGIC_BUILD)/reset_tb.vvp logic/tests/reset_tb.sv $(LOGIC_SOURCES)
	@set -o pipefail; vvp -n $(LOGIC_BUILD)/reset_tb.vvp | grep '^reset_unknown' | tee $(LOGIC_BUILD)/reset.txt
	@grep -qx 'reset_unknown = 0' $(LOGIC_BUILD)/reset.txt

logic-units:
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -Wall -o $(LOGIC_BUILD)/prbs_tb.vvp logic/tests/prbs_tb.sv logic/prbs.sv
	@set -o pipefail; vvp -n $(LOGIC_BUILD)/prbs_tb.vvp | grep -v '\$$finish'
	@iverilog -g2012 -Wall -o $(LOGIC_BUILD)/termcal_tb.vvp logic/tests/termcal_tb.sv logic/termcal.sv logic/level_synchroniser.sv
	@set -o pipefail; vvp -n $(LOGIC_BUILD)/termcal_tb.vvp | grep -v '\$$finish'
	@iverilog -g2012 -Wall -o $(LOGIC_BUILD)/lock_tb.vvp logic/tests/lock_tb.sv $(LOGIC_SOURCES)
	@set -o pipefail; vvp -n $(LOGIC_BUILD)/lock_tb.vvp | grep -v '\$$finish'

# whole training on a behavioural ring and line, one case a core
LOGIC_CASES := typical:+scale=1.0 far_end_low:+ppm=-300 slow_ring:+scale=0.68 fast_ring:+scale=1.5 \
               ring_short_of_500MHz:+scale=0.55 reference_outside_trim:+target=40 \
               range_at_top_code:+low=20+high=31 no_clean_code:+low=40+high=50 silent_line:+silent=1

logic-training:
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -Wall -o $(LOGIC_BUILD)/training_tb.vvp logic/tests/training_tb.sv $(LOGIC_SOURCES)
	@for c in $(LOGIC_CASES); do \
	  name=$${c%%:*}; args=$$(echo $${c#*:} | sed 's/+/ +/g'); \
	  vvp -n $(LOGIC_BUILD)/training_tb.vvp $$args > $(LOGIC_BUILD)/training_$$name.txt & \
	done; wait; \
	for c in $(LOGIC_CASES); do \
	  name=$${c%%:*}; echo "== $$name"; grep -v '\$$finish' $(LOGIC_BUILD)/training_$$name.txt; \
	done

# cosim
.PHONY: cosim

cosim:
	bash benches/cosim/build.sh $(BUILD)/cosim/lib

# cross corners
.PHONY: cross-corners

cross-corners: measure layout
	python3 tools/cross_corners.py

# drift
.PHONY: drift

drift: measure layout
	python3 tools/drift.py

# logic flow
.PHONY: flow

flow: setup
	python3 flow/flow.py

# old and new phase loop side by side in Verilator, outside the check: the
# loop of CDR_BASE renamed cdr_old, four seeds of 200,000 drawn words
.PHONY: cdr-compare

CDR_BASE    ?= 4e48837
CDR_SEEDS   ?= 1 2 3 4
CDR_WORDS   ?= 200000
CDR_COMPARE := $(BUILD)/cdr_compare

cdr-compare:
	@mkdir -p $(CDR_COMPARE)
	git show $(CDR_BASE):logic/cdr.sv | sed 's/^module cdr /module cdr_old /' > $(CDR_COMPARE)/cdr_old.sv
	verilator --cc --exe --build -j 1 -O3 -Wno-fatal --top-module cdr_compare_top \
	  -Mdir $(CDR_COMPARE)/obj -o cdr_compare \
	  -y logic logic/tests/cdr_compare_top.sv logic/cdr.sv $(CDR_COMPARE)/cdr_old.sv logic/tests/cdr_compare.cpp >/dev/null
	@for s in $(CDR_SEEDS); do \
	  echo "== seed $$s"; \
	  $(CDR_COMPARE)/obj/cdr_compare --seed $$s --words $(CDR_WORDS) | tee $(CDR_COMPARE)/seed_$$s.txt || exit 1; \
	done

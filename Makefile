# hemmer-tap: build, tests and runs.
#   make lane    the typical-corner lane: block runs, then PRBS7 over the long
#                channel through the whole analog top on transistors
#   make test    unit tests, the channel test, then `signoff run` on every
#                configuration in signoff/, and the pending list (CI runs this)
SHELL := /bin/bash
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all setup build measure unit channel-test signoff test lane blocks plots clean

all: build

setup:
	@bash tools/setup.sh

measure: setup
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/model -j 4

build: measure

unit: build
	ctest --test-dir $(BUILD)/model --output-on-failure

channel-test: setup
	python3 tests/test_channel.py

signoff: build
	@rc=0; for c in $(CONFIGS); do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$rc

test: unit channel-test signoff

lane: build
	signoff sim signoff/hemmer_tap.toml lane --corner tt

blocks: build
	signoff sim signoff/hemmer_tap.toml blocks --corner tt

clean:
	rm -rf $(BUILD)

# logic
LOGIC_SOURCES := $(sort $(wildcard logic/*.sv))
LOGIC_BUILD   := $(BUILD)/logic

.PHONY: logic-lint logic-reset logic-units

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

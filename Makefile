# hemmer-tap: build, tests and runs.
#   make lane    the typical-corner lane: block runs, then PRBS7 over the long
#                channel through the whole analog top on transistors
#   make test    unit tests, the channel test, then `signoff run` on every
#                configuration in signoff/, and the pending list (CI runs this)
SHELL := /bin/bash
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all setup measure unit channel-test signoff test lane blocks clean

all: measure

setup:
	@bash tools/setup.sh

measure: setup
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/model -j 4

unit: measure
	ctest --test-dir $(BUILD)/model --output-on-failure

channel-test: setup
	python3 tests/test_channel.py

signoff: measure
	@rc=0; for c in $(CONFIGS); do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$rc

test: unit channel-test signoff

lane: measure
	signoff sim signoff/hemmer_tap.toml lane --corner tt

blocks: measure
	signoff sim signoff/hemmer_tap.toml blocks --corner tt

clean:
	rm -rf $(BUILD)

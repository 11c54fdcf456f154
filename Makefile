# stagerect: the single entry point.
#   make tag     build the generator, write the tag netlists, run the hand analysis (milestone 1)
#   make test    cargo tests + pytest (CI runs this via .ci/run)
SHELL := /bin/bash
PY    := .venv/bin/python
BIN   := target/release/stagerect
export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must point at the open PDKs holding ihp-sg13g2)
endif

.PHONY: all setup tag tag-netlist hand sweeps test test-rust test-py clean

all: tag

.venv/.stamp: requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -r requirements.txt
	touch $@

$(BIN): $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml
	cargo build --release --quiet

setup: .venv/.stamp $(BIN)

tag-netlist: setup
	$(BIN) netlist variants/tag.toml -o build/tag

hand: setup
	$(PY) -m analysis.handcalc

sweeps: setup
	$(PY) -m analysis.sweeps

# milestone 1: netlists + hand analysis summary (sweeps take ~15 min on 8 cores)
tag: tag-netlist hand sweeps

test: setup test-rust test-py

test-rust:
	cargo test --release --quiet

test-py:
	$(PY) -m pytest -q tests

clean:
	rm -rf build

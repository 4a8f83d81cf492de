# Views go to build/, which is never committed.
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3
CARGO ?= cargo
BIN := target/release/ibaprim

.PHONY: all views compare test-rust test-compare pending signoff check clean

all: views

views:
	$(CARGO) build --release --locked
	$(BIN) views build

compare: views
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r scripts/pcell_compare.py -rd list=build/pcell_compare.tsv

test-rust:
	$(CARGO) test --locked

test-compare:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m pytest -q -p no:cacheprovider tests

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

signoff: views
	signoff run signoff/primitives.toml

check: test-rust compare test-compare pending signoff

clean:
	rm -rf build

# Views, samples and constants go to build/, which is never committed.
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KIT_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
KIT_SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
FLOW_HOME ?= /opt/orfs/flow
TECH_LEF := $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
PYTHON ?= python3
CARGO ?= cargo
JOBS ?= $(shell nproc)
TARGET_DIR := $(or $(CARGO_TARGET_DIR),target)
BIN := $(TARGET_DIR)/release/ibaprim
EXAMPLE := $(TARGET_DIR)/release/examples/pair_and_cap

CHAR_DECKS := $(sort $(wildcard characterisation/mos_w*.cir characterisation/rhigh_w*.cir characterisation/cmim_w*.cir characterisation/noise_w*.cir))
CHAR_RUNS := $(CHAR_DECKS:characterisation/%.cir=build/characterisation/%/done)
CHECK_RUNS := build/characterisation/check_gm_id/ngspice.log build/characterisation/check_flicker/ngspice.log

.SECONDARY:

.PHONY: all views lef lef-read rings centroid latchup wide-metal compare fmt-check clippy test-rust test-python doc example bin samples sample-runs fit constants constants-check pending signoff check clean

all: views

bin:
	$(CARGO) build --release --locked

views: bin
	$(BIN) views build

# Writes the committed LEF, which signoff's rebuilt check holds equal to the built one.
lef: views
	rm -f lef/*.lef
	cp build/lef/*.lef lef/

lef-read: views
	$(PYTHON) scripts/lef_read.py --tech $(TECH_LEF) --gds build/gds --run build/lef_read/built build/lef/*.lef
	$(PYTHON) scripts/lef_read.py --tech $(TECH_LEF) --gds build/gds --run build/lef_read/committed lef/*.lef

# The cells come from the sign-off configuration, never from the generator.
rings: views
	$(PYTHON) scripts/rings_dummies.py --config signoff/primitives.toml

centroid: views
	$(PYTHON) scripts/centroid.py --config signoff/primitives.toml --groups data/centroid.toml

latchup: views
	$(PYTHON) scripts/latchup_reach.py --config signoff/primitives.toml

wide-metal: views
	$(PYTHON) scripts/wide_metal.py --config signoff/primitives.toml

# The kit's PCell library writes its preprocessed modules into TMPDIR under fixed names, so the
# run takes a folder of its own.
compare: views
	rm -rf build/pcell_compare_tmp && mkdir -p build/pcell_compare_tmp
	TMPDIR=$(CURDIR)/build/pcell_compare_tmp KLAYOUT_PATH=$(KLAYOUT_PATH) \
		klayout -zz -r scripts/pcell_compare.py -rd list=build/pcell_compare.tsv

fmt-check:
	$(CARGO) fmt --check

clippy:
	$(CARGO) clippy --all-targets --locked -- -D warnings

test-rust:
	$(CARGO) test --locked

doc:
	RUSTDOCFLAGS="-D warnings" $(CARGO) doc --no-deps --locked

# The example program writes its views and the deck simulates them with the kit.
example:
	$(CARGO) build --release --locked --examples
	rm -rf build/example && mkdir -p build/example
	$(EXAMPLE) build/example
	{ cat $(KIT_SPICEINIT); echo 'set num_threads=1'; } > build/example/.spiceinit
	cd build/example && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ngspice -b $(CURDIR)/examples/pair_and_cap.cir > ngspice.log 2>&1 \
		|| { tail -20 ngspice.log; exit 1; }
	grep -q '^example: PASS' build/example/ngspice.log || { tail -20 build/example/ngspice.log; exit 1; }
	grep '^example:' build/example/ngspice.log

# One test reads the built first-stage pair.
test-python: views
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m pytest -q -p no:cacheprovider tests

# Each deck runs in a folder of its own with one ngspice thread and the kit's .spiceinit.
build/characterisation/%/ngspice.log: characterisation/%.cir $(wildcard characterisation/*.inc)
	rm -rf $(@D) && mkdir -p $(@D)
	{ cat $(KIT_SPICEINIT); echo 'set num_threads=1'; } > $(@D)/.spiceinit
	cd $(@D) && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ngspice -b $(CURDIR)/$< > ngspice.log.part 2>&1 \
		|| { tail -20 ngspice.log.part; exit 1; }
	mv $(@D)/ngspice.log.part $@

build/characterisation/%/done: build/characterisation/%/ngspice.log
	$(BIN) samples characterisation/$*.cir $(@D) build/samples
	touch $@

sample-runs: $(CHAR_RUNS) $(CHECK_RUNS)

samples: bin
	rm -rf build/samples build/characterisation
	$(MAKE) -j$(JOBS) sample-runs

fit: samples
	$(BIN) fit build/samples build/data/constants.toml

# Writes the committed constants and the sample tables that the tests read.
constants: fit
	cp build/data/constants.toml data/constants.toml
	rm -f tests/cases/constants/*.tsv
	cp build/samples/*.tsv tests/cases/constants/

constants-check: fit
	$(PYTHON) scripts/constants_check.py --samples build/samples --constants build/data/constants.toml \
		--kit $(KIT_MODELS) --gm-id build/characterisation/check_gm_id/ngspice.log \
		--flicker build/characterisation/check_flicker/ngspice.log

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

# A fault run patches a copy, so the tree must hold no patch leftovers afterwards. The copies
# build without CARGO_TARGET_DIR, because a shared target folder would let a patched binary
# replace ours.
signoff: views fit
	env -u CARGO_TARGET_DIR signoff run signoff/primitives.toml
	@leftovers="$$(find . \( -path ./target -o -path ./build -o -path ./.git \) -prune -o \( -name '*.orig' -o -name '*.rej' \) -print)"; \
	if [ -n "$$leftovers" ]; then echo "patch leftovers in the tree: $$leftovers"; exit 1; fi

check: fmt-check clippy test-rust doc example compare lef-read rings centroid latchup wide-metal test-python constants-check pending signoff

clean:
	rm -rf build

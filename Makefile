# ARLEQ top level. Read README.md first.
#   make setup   install what the project uses (tools/setup.sh: apt-get, pip, Debian's Rust where
#                rustup has none; checks Magic, Netgen, OpenROAD, ORFS, sky130A), build arleq
#   make check   build ARLEQ_RH_SKY130A from source, sign it off, simulate it, run arleq check on it
#   make test    every gate CI runs (.ci/run calls setup, then exactly this); prints reports/unmet.md last
#   make flow    a block of our cells through OpenROAD-flow-scripts, routed, DRC-clean (in test)
#   make synth   ORFS's gcd synthesised onto our tt Liberty (area and speed ABC scripts), proven equal (in test)
#   make bench   arleq speed on the kit's sky130_fd_sc_hd (a benchmark, not a test)

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
LIB      := ARLEQ_RH_SKY130A
JOBS     ?= $(shell nproc 2>/dev/null || echo 2)
ARLEQ    := target/release/arleq
# rustup's cargo keeps its toolchains under $HOME and does not run where HOME is new and empty:
# then Debian's cargo and rustc (make setup installs them) are called directly.
CARGO    := $(if $(shell cargo --version 2>/dev/null),cargo,env RUSTC=/usr/bin/rustc RUSTDOC=/usr/bin/rustdoc /usr/bin/cargo)
# Caches and tool state live under build/, never under $HOME (yosys keeps its history in
# XDG_STATE_HOME, KLayout its folders in KLAYOUT_HOME).
export CARGO_HOME := $(CURDIR)/build/cargo
export XDG_CACHE_HOME := $(CURDIR)/build/cache
export XDG_STATE_HOME := $(CURDIR)/build/state
export KLAYOUT_HOME := $(CURDIR)/build/klayout-home

.PHONY: setup check test library sim liberty verilog cargo-test layout-test arleq bench flow synth unmet fuzz
setup:
	@CARGO="$(CARGO)" bash tools/setup.sh
	$(CARGO) build --release --locked
	@echo "setup: tools installed and found, arleq built"

arleq:
	$(CARGO) build --release --locked

# The library: generated views equal the committed ones; GDS, DRC (Magic full and
# the kit's KLayout deck, each cell between taps and the abutment array), LVS, LPE.
library:
	$(MAKE) -C work -j$(JOBS) all

sim: library
	$(MAKE) -C sim -j$(JOBS) all

verilog:
	$(MAKE) -C verilog test

cargo-test:
	$(CARGO) test --release --locked

layout-test:
	python3 -m unittest discover -s layout/tests
	python3 -m unittest discover -s sim/tools -p "test_*.py"
	python3 -m unittest discover -s tools -p "test_*.py"
	python3 -m unittest discover -s flow -p "test_*.py"

# Liberty: regenerate every corner from the extracted cells and compare with lib/;
# re-simulation accuracy; OpenSTA/Yosys read the files; Verilog specify delays.
liberty: library
	$(MAKE) -C char -j$(JOBS) test

# arleq's geometric checks, and its spec check over the fresh bench results; every view of our
# library exists here, so a skipped check fails (--deny-skipped)
check: arleq library sim
	$(ARLEQ) check --deny-skipped design/$(LIB)

# A block of our cells placed and routed by ORFS (tap checkerboard from the template), its
# GDS DRC-clean in Magic drc(full) and the kit's KLayout deck (flow/README in flow/Makefile)
flow: library
	$(MAKE) -C flow check

# Real RTL (ORFS's gcd) through Yosys + ABC onto the committed tt Liberty, proven equal to the RTL
# by yosys-abc dsec, beside sky130hs; with its must-fail cases (synth/Makefile)
synth:
	$(MAKE) -C synth check

test: cargo-test layout-test verilog check liberty synth flow
	$(MAKE) -C seu check JOBS=$(JOBS)
	@echo "make test: all gates passed"
	@$(MAKE) --no-print-directory unmet

# The one list of figures not yet met and cells left out of a gate, printed last.
unmet:
	@python3 tools/unmet.py reports/unmet.md

bench: arleq
	@bash tools/bench.sh

# The .mag reader's fuzz target: a fixed seed, a count of runs, a fresh corpus each time (so a run
# repeats). cargo-fuzz needs a nightly toolchain (rustup's, under $HOME): not part of make test.
fuzz:
	test -x $(CARGO_HOME)/bin/cargo-fuzz || cargo install --locked cargo-fuzz
	rm -rf build/fuzz && mkdir -p build/fuzz/corpus
	cd fuzz && cargo +nightly fuzz run mag_read ../build/fuzz/corpus -- -seed=1 -runs=200000

# Single-event critical-charge sweeps (issue 7). Run from seu/ or with make -C seu.
#   make check    CI: every DICE cell and the guard-gate latch, tt and ss: no flip from a single-node strike at the
#                 charge stated in stated.yaml (every node, state, phase); a strike on each
#                 sensitive pair flips it within the sweep range. Voters (MAJ3, MAJ3D): no excursion
#                 of the struck output through VDD/2 at its stated charge (every output, driven level)
#   make sweep    full bisection (DICE nodes and pairs, MAJ3/MAJ3D outputs, the kit's dlxtp_1)
#                 -> ../reports/seu.md, plots and decks in ../build/seu/ (a folder per session)
#   make unit     the unit tests (test_seu.py), after building every netlist they read
# Netlists: the Magic extraction with parasitics (../build/pex, make -C ../work lpe) for
# every cell whose layout exists, otherwise the xschem netlist (../build/xschem).
PY    ?= python3
JOBS  ?= $(shell nproc 2>/dev/null || echo 2)
B     := $(abspath ../build)
D     := ../design/ARLEQ_RH_SKY130A
# every one is in the library: a missing view fails the netlist build, never drops the cell
DICE  := RH_DICE_DLATCH_P_X1 RH_DICE_DLATCH_N_X1 RH_DICE_DLATCHR_P_X1 RH_DICE_DLATCHR_N_X1 RH_DICE_DFF_X1 RH_DICE_DFFR_X1 RH_GG_DLATCH_X1 RH_QUATRO_DLATCH_X1
VOTER := RH_MAJ3_X1 RH_MAJ3_X2 RH_MAJ3D_X1
net = $(if $(wildcard $(D)/$(1).mag),$(B)/pex/$(1).spice,$(B)/xschem/$(1).spice)

.PHONY: check sweep unit netlists-dice netlists-all netlists-test
netlists-dice:
	$(MAKE) -C ../work $(foreach c,$(DICE),$(call net,$(c)))
netlists-all: netlists-dice
	$(MAKE) -C ../work $(foreach c,$(VOTER),$(call net,$(c)))
# the unit tests also read the schematic netlists of the latches (the net names there are the
# ring labels): every file the tests read is built first, a missing one fails a test
netlists-test: netlists-all
	$(MAKE) -C ../work $(foreach c,$(DICE),$(B)/xschem/$(c).spice)

unit: netlists-test
	$(PY) -m unittest discover -s . -q

check: unit
	$(PY) seu.py check -j $(JOBS) --cells $(DICE) $(VOTER)

sweep: netlists-all
	$(PY) seu.py sweep -j $(JOBS)

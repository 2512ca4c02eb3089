# synth/: real RTL synthesised onto our library and proven equal to it (seconds, 2 cores).
#
#   make -C synth check [LIB=<tt Liberty>] [MODELS="<Verilog models>"] [TASKSET="taskset -c 4,5"]
#
# ORFS's gcd ($FLOW_HOME/designs/src/gcd/gcd.v, read where it lies) through Yosys + ABC in the order
# of ORFS's synth.tcl (synth.tcl here), once with ORFS's abc_area.script and once with its
# abc_speed.script, onto
#   rh  our tt Liberty (LIB, default lib/ARLEQ_RH_SKY130A__tt_025C_1v80.lib)
#   hs  sky130hs's tt Liberty (the comparison column; proves the harness on a complete library)
# Fails unless, for each of the four runs (build/synth/<rh|hs>-<area|speed>/):
#   - yosys exits 0 and ABC completed;
#   - every instance is a cell of that Liberty (RH_* / sky130_fd_sc_hs__*), no Yosys $-cell left;
#     ours uses RH_NAND2_* or RH_NOR2_* and every combinational cell it uses has a model in MODELS;
#   - yosys-abc dsec proves the netlist equal to the RTL ("Networks are equivalent").
# Must-fail cases, in the same check (each gate rejects a defect made for it):
#   - mutant-swap: our area netlist with one RH_NAND2 turned into an RH_NOR2: dsec NOT EQUIVALENT;
#     mutant-foreign/unmapped/no2in/nomodel/clock: a kit cell, a Yosys cell, no NAND2/NOR2, a
#     missing model, a flip-flop on another clock: each rejected by its own check (below);
#   - stripped: LIB without its RH_NAND2/RH_NOR2 cells (made in build/synth/stripped/) is rejected,
#               with either script: ABC does not complete, or no RH_NAND2/RH_NOR2 is used.
# Then writes REPORT (reports/synth_gcd.md: cells, area, histograms beside hs; deterministic) and
# prints the time. A missing input (FLOW_HOME, a Liberty, the models, a tool) fails, naming it.

REPO      := $(abspath $(CURDIR)/..)
B         := $(REPO)/build/synth
FLOW_HOME ?= /opt/orfs/flow
TASKSET   ?=
LIB       ?= $(REPO)/lib/ARLEQ_RH_SKY130A__tt_025C_1v80.lib
MODELS    ?= $(REPO)/verilog/ARLEQ_RH_SKY130A.v
REPORT    ?= $(REPO)/reports/synth_gcd.md

HS_LIB    := $(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
DESIGN_V  := $(FLOW_HOME)/designs/src/gcd/gcd.v
SDC       := $(FLOW_HOME)/designs/sky130hs/gcd/constraint.sdc
TOP       := gcd
CLOCK     := clk
NEED_2IN  := RH_NAND2_|RH_NOR2_
STRIPPED  := $(B)/stripped/ARLEQ_RH_SKY130A__tt_025C_1v80_no_nand2_nor2.lib

# per library: Liberty, platform config (driver, load, tie cells, buffer), cell prefix, checks
lib_rh    := $(LIB)
cfg_rh    := $(REPO)/flow/platform/config.mk
pre_rh    := RH_
chk_rh    := --require '$(NEED_2IN)' --models $(MODELS)
mod_rh    := $(MODELS)
lib_hs    := $(HS_LIB)
cfg_hs    := $(FLOW_HOME)/platforms/sky130hs/config.mk
pre_hs    := sky130_fd_sc_hs__
lib_stripped := $(STRIPPED)
$(foreach v,cfg pre chk mod,$(eval $(v)_stripped := $$($(v)_rh)))

# a value of a platform config.mk: $(call cfg,FILE,VARIABLE)
cfg = $(strip $(shell sed -nE 's/^export $(2)[ ?:]*= *//p' $(1) 2>/dev/null))
# abc -D: the gcd SDC's clk_period (1.4, ns) exactly as ORFS's variables.mk extracts it into
# ABC_CLOCK_PERIOD_IN_PS and synth.tcl passes it; ORFS's two scripts hold no {D}, so -D does
# not change their netlists (measured here: byte-identical netlists with -D 1.4, 1400 and 5.0).
PERIOD    := $(shell sed -nE "s/^set\s+clk_period\s+(\S+).*|.*-period\s+(\S+).*/\1\2/p" $(SDC) 2>/dev/null | head -1 | awk '{print $$1}')

YOSYS     := TASKSET="$(TASKSET)" $(CURDIR)/yosys.sh
ABC       := $(TASKSET) yosys-abc
CHECK     := python3 $(CURDIR)/synthcheck.py
RUNS      := rh-area rh-speed hs-area hs-speed
# the run folder's library and ABC script: build/synth/<lib>-<script>/
L          = $(word 1,$(subst -, ,$*))
S          = $(word 2,$(subst -, ,$*))

.PHONY: check inputs proofs must-fail report clean
# keep every file of a run (no intermediate-file deletion); one step at a time (seconds in all,
# and the report reads what the runs before it wrote)
.SECONDARY:
.NOTPARALLEL:
check: inputs
	@rm -rf $(B)/rtl $(addprefix $(B)/,$(RUNS) $(addprefix mutant-,$(MUTANTS)) stripped stripped-area stripped-speed)
	@t0=$$(date +%s); $(MAKE) --no-print-directory proofs must-fail report; rc=$$?; \
	  echo "synth: $$(test $$rc -eq 0 && echo passed || echo FAILED) in $$(( $$(date +%s) - t0 )) s"; exit $$rc

inputs:
	@test -n "$(LIB)" || { echo "synth: FAIL: LIB is empty"; exit 1; }
	@test -n "$(strip $(MODELS))" || { echo "synth: FAIL: MODELS is empty (the proof needs our cells' Verilog models)"; exit 1; }
	@for f in $(DESIGN_V) $(SDC) $(FLOW_HOME)/scripts/abc_area.script $(FLOW_HOME)/scripts/abc_speed.script \
	    $(FLOW_HOME)/platforms/common/lcu_kogge_stone.v $(HS_LIB) $(cfg_hs) $(cfg_rh) $(LIB) $(MODELS); do \
	  test -r $$f || { echo "synth: FAIL: missing $$f (FLOW_HOME=$(FLOW_HOME))"; exit 1; }; done
	@for t in yosys yosys-abc python3; do \
	  command -v $$t > /dev/null || { echo "synth: FAIL: $$t not on PATH"; exit 1; }; done
	@test -n "$(PERIOD)" || { echo "synth: FAIL: no clk_period in $(SDC)"; exit 1; }
	@for v in ABC_DRIVER_CELL ABC_LOAD_IN_FF TIEHI_CELL_AND_PORT TIELO_CELL_AND_PORT MIN_BUF_CELL_AND_PORTS; do \
	  for f in $(cfg_rh) $(cfg_hs); do \
	    grep -qE "^export $$v[ ?:]*= *[^ ]" $$f || { echo "synth: FAIL: no $$v in $$f"; exit 1; }; done; done

# the four runs proven equal to the RTL
proofs: $(addsuffix /proved,$(addprefix $(B)/,$(RUNS)))

# reports/synth_gcd.md from the runs of proofs and must-fail
report:
	@$(CHECK) report --out $(REPORT) --repo $(REPO) --flow-home $(FLOW_HOME) --build $(B) --design $(DESIGN_V) \
	  --lib $(LIB) --hs-lib $(HS_LIB) --models $(MODELS) --period $(PERIOD) \
	  --rh-driver $(call cfg,$(cfg_rh),ABC_DRIVER_CELL) --rh-load $(call cfg,$(cfg_rh),ABC_LOAD_IN_FF) \
	  --hs-driver $(call cfg,$(cfg_hs),ABC_DRIVER_CELL) --hs-load $(call cfg,$(cfg_hs),ABC_LOAD_IN_FF)

# ---- one synthesis: build/synth/<lib>-<script>/netlist.v (+ stat.json, yosys.log)
$(B)/%/netlist.v:
	@rm -rf $(@D) && mkdir -p $(@D)
	@echo "synth: $*: yosys -c synth.tcl, LIB=$(lib_$L), abc_$S.script"
	@cd $(@D) && DESIGN_V=$(DESIGN_V) TOP=$(TOP) FLOW_HOME=$(FLOW_HOME) LIB=$(lib_$L) \
	  ABC_SCRIPT=$(FLOW_HOME)/scripts/abc_$S.script ABC_PERIOD=$(PERIOD) \
	  ABC_DRIVER_CELL="$(call cfg,$(cfg_$L),ABC_DRIVER_CELL)" ABC_LOAD_IN_FF="$(call cfg,$(cfg_$L),ABC_LOAD_IN_FF)" \
	  TIEHI_CELL_AND_PORT="$(call cfg,$(cfg_$L),TIEHI_CELL_AND_PORT)" \
	  TIELO_CELL_AND_PORT="$(call cfg,$(cfg_$L),TIELO_CELL_AND_PORT)" \
	  MIN_BUF_CELL_AND_PORTS="$(call cfg,$(cfg_$L),MIN_BUF_CELL_AND_PORTS)" \
	  $(YOSYS) -c $(CURDIR)/synth.tcl > yosys.log 2>&1; rc=$$?; \
	if grep -q "ABC script did not complete\|ABC failed\|Assertion .* failed" yosys.log; then \
	  echo "synth: FAIL: $*: ABC did not complete with abc_$S.script on $(lib_$L):"; \
	  grep -h "ABC: Warnings: genlib\|ABC: Error\|Assertion\|^ERROR" yosys.log | uniq | sed 's/^/  /'; exit 1; fi; \
	test $$rc -eq 0 || { echo "synth: FAIL: $*: yosys exit $$rc ($(@D)/yosys.log):"; grep -h "^ERROR" yosys.log | sed 's/^/  /'; exit 1; }

# ---- its cells: only the Liberty's, no $-cell, (ours) a NAND2/NOR2 and a model for each
$(B)/%/cells.ok: $(B)/%/netlist.v
	@$(CHECK) cells $< $(lib_$L) $(@D)/stat.json --prefix $(pre_$L) $(chk_$L)
	@touch $@

# ---- the RTL as AIGER (Yosys's own gates), once
$(B)/rtl/rtl.aig:
	@mkdir -p $(@D)
	@cd $(@D) && DESIGN_V=$(DESIGN_V) TOP=$(TOP) CLOCK=$(CLOCK) $(YOSYS) -c $(CURDIR)/rtl_aig.tcl > yosys.log 2>&1 \
	  || { echo "synth: FAIL: RTL to AIGER ($(@D)/yosys.log):"; grep -h "^ERROR" $(@D)/yosys.log; exit 1; }

# ---- the netlist with its cells' models as AIGER, the same ports, and dsec against the RTL
$(B)/%/proof.log: $(B)/%/cells.ok $(B)/rtl/rtl.aig
	@cd $(@D) && NETLIST=netlist.v TOP=$(TOP) CLOCK=$(CLOCK) LIB=$(lib_$L) MODELS="$(mod_$L)" \
	  SEQ_CELLS="$$(test -z '$(mod_$L)' || $(CHECK) seqcells $(lib_$L))" $(YOSYS) -c $(CURDIR)/netlist_aig.tcl > aig.log 2>&1 \
	  || { echo "synth: FAIL: $*: netlist to AIGER ($(@D)/aig.log):"; grep -h "^ERROR" $(@D)/aig.log; exit 1; }
	@$(CHECK) iomap $(B)/rtl/rtl.map $(@D)/netlist.map
	@cd $(@D) && $(ABC) -c "dsec $(B)/rtl/rtl.aig netlist.aig" > proof.log 2>&1; \
	  echo "synth: $*: dsec: $$(grep -h 'Networks are' proof.log || echo '(no verdict)')"

$(B)/%/proved: $(B)/%/proof.log
	@grep -q "Networks are equivalent" $< || { echo "synth: FAIL: $*: netlist not proven equal to the RTL ($<)"; exit 1; }
	@touch $@

# ---- must-fail cases: every gate above rejects a defect made for it
MUTANTS   := swap foreign unmapped no2in nomodel clock
must-fail: $(addsuffix /rejected.txt,$(addprefix $(B)/mutant-,$(MUTANTS))) \
  $(B)/stripped-area/rejected.txt $(B)/stripped-speed/rejected.txt

# our area netlist with one defect (synthcheck.py mutate), through the same checks and proof:
#   swap      one RH_NAND2 (two different input nets) made the RH_NOR2 of its drive: dsec refutes it
#   foreign   one RH_NAND2/NOR2 made the kit's nand2_1          -> not a cell of our Liberty
#   unmapped  one RH_NAND2/NOR2 made Yosys's $_NAND_           -> a Yosys cell left
#   no2in     every RH_NAND2/NOR2 renamed to an RH_INV         -> no RH_NAND2/RH_NOR2 used
#   nomodel   the netlist as it is, MODELS without the module of a NAND2/NOR2 it uses -> no model
#   clock     one flip-flop clocked by another input port      -> refused before AIGER (one clock)
expect_swap     := Networks are NOT EQUIVALENT
expect_foreign  := cells that are not RH_* cells of
expect_unmapped := Yosys cells left unmapped
expect_no2in    := no RH_NAND2_/RH_NOR2_ used
expect_nomodel  := no Verilog model in
expect_clock    := flip-flops not clocked by the rising edge of port $(CLOCK)
$(foreach v,lib cfg pre chk mod,$(eval $(v)_mutant := $$($(v)_rh)))
$(B)/mutant-%/rejected.txt: $(B)/rh-area/cells.ok
	@rm -rf $(@D) && mkdir -p $(@D) && cp $(B)/rh-area/stat.json $(@D)/
	@$(if $(filter nomodel,$*),cp $(B)/rh-area/netlist.v $(@D)/ && $(CHECK) dropmodel $(@D)/netlist.v $(@D)/models.v $(MODELS), \
	  $(CHECK) mutate $(B)/rh-area/netlist.v $(LIB) $(@D)/netlist.v $* --clock $(CLOCK)) > $(@D)/mutation.txt
	@if $(MAKE) --no-print-directory $(@D)/proved $(if $(filter nomodel,$*),MODELS=$(@D)/models.v) > $(@D)/run.out 2>&1; then \
	  cat $(@D)/run.out; echo "synth: FAIL: mutant-$* ($$(cat $(@D)/mutation.txt)) was accepted"; exit 1; fi
	@grep -qF "$(expect_$*)" $(@D)/run.out || { cat $(@D)/run.out; \
	  echo "synth: FAIL: mutant-$* was rejected, but not with \"$(expect_$*)\""; exit 1; }
	@grep -hF "$(expect_$*)" $(@D)/run.out | head -1 | sed 's|$(REPO)/||g; s|$(FLOW_HOME)|$$FLOW_HOME|g; s/^synth: //; s/ *Time = .*//; s/^ERROR: TCL interpreter returned an error: //; s/ *[$$]auto[$$].*//' > $@
	@printf 'synth: mutant-%s: %s: rejected as it must be: %s\n' $* "$$(cat $(@D)/mutation.txt)" "$$(cat $@)"

$(STRIPPED): inputs
	@mkdir -p $(@D)
	@$(CHECK) strip $(LIB) $@ '$(NEED_2IN)'

# LIB without its RH_NAND2/RH_NOR2 cells through the same synthesis and checks: rejected, because
# ABC does not complete or (a library with other two-input gates) no RH_NAND2/RH_NOR2 is used
$(B)/stripped-%/rejected.txt: $(STRIPPED)
	@if $(MAKE) --no-print-directory $(B)/stripped-$*/cells.ok > $(B)/stripped/$*.out 2>&1; then \
	  cat $(B)/stripped/$*.out; echo "synth: FAIL: a Liberty without RH_NAND2/RH_NOR2 was accepted ($*)"; exit 1; fi
	@if grep -q "ABC did not complete" $(B)/stripped/$*.out; then \
	  echo "ABC did not complete: $$(grep -h -m1 -o 'genlib library reader cannot detect[^.]*\|[A-Za-z]*\.c:[0-9]*: .*Assertion .* failed' \
	    $(B)/stripped/$*.out | tr '`' "'")" > $@; \
	elif grep -q "no RH_NAND2_/RH_NOR2_ used" $(B)/stripped/$*.out; then echo "no RH_NAND2/RH_NOR2 used" > $@; \
	else cat $(B)/stripped/$*.out; echo "synth: FAIL: the stripped Liberty ($*) was rejected for another reason"; exit 1; fi
	@echo "synth: stripped-$*: rejected as it must be: $$(cat $@)"

clean:
	rm -rf $(B)/rtl $(addprefix $(B)/,$(RUNS) $(addprefix mutant-,$(MUTANTS)) stripped stripped-area stripped-speed)

# ARLEQ_RH_SKY130A characterisation: extracted netlists (build/pex) in ngspice.
#   make -C sim -j2 all       one ngspice session per cell and corner (tt, ss), then the checks;
#                             fails when any spec, functional or DC check fails
#   make -C sim report        reports/row_cells.md and the datasheets' Measured sections
#   make -C sim benches       regenerate sim/<CELL>/tran.spi|tran.meas from cells.yaml
#   make -C sim CELLS=RH_INV_X1 all    one cell only
#   make -C sim standin-all    the DICE cells on the xschem netlists (stand-in before their layouts
#                              exist): build/standin/pex/<CELL>.spice, results in build/sim-standin/
# Output: ../build/sim/<CELL>/<corner>/{tran.cir,ngspice.log,results.yaml}
B       := $(abspath ../build)
S       := $(B)/sim
PY      ?= python3
ALL_CELLS := RH_INV_X1 RH_INV_X2 RH_INV_X4 RH_BUF_X2 RH_BUF_X4 RH_NAND2_X1 RH_NAND2_X2 RH_NOR2_X1 RH_NOR2_X2 \
             RH_MAJ3_X1 RH_MAJ3_X2 RH_MAJ3D_X1 RH_TIEHI RH_TIELO RH_TAP RH_FILL1 RH_FILL2 RH_FILL4 RH_FILL8 RH_DECAP RH_DIODE
# DICE, Quatro and guard-gate sequential cells (kind seq), all drawn: a missing layout fails the build
DICE_CELLS := RH_DICE_DLATCH_P_X1 RH_DICE_DLATCH_N_X1 RH_DICE_DLATCHR_P_X1 RH_DICE_DLATCHR_N_X1 RH_DICE_DFF_X1 RH_DICE_DFFR_X1 RH_GG_DLATCH_X1 RH_QUATRO_DLATCH_X1
ALL_CELLS += $(DICE_CELLS)
CELLS   ?= $(ALL_CELLS)
# netlists simulated: extracted (default) or a stand-in folder (standin-all)
PEX     ?= $(B)/pex
export ARLEQ_PEX_DIR := $(PEX)
LPE_DEP ?= lpe
CORNERS := tt ss
TOOLS   := tools/run.py cells.yaml ../char/arleqchar/spiceinit.py
RUNS    := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(S)/$(c)/$(k)/results.yaml))

.SECONDARY:
.PHONY: all sim check lpe report benches benches-check clean standin-all
all: check

sim: $(RUNS)

check: $(RUNS) benches-check
	$(PY) tools/check.py $(S) $(CELLS)

# extracted netlists (with parasitics) come from the sign-off Makefile
lpe:
	$(MAKE) -C ../work lpe
$(B)/pex/%.spice: | lpe ;

benches:
	$(PY) tools/mkbench.py $(CELLS)
benches-check: | $(LPE_DEP)
	$(PY) tools/mkbench.py --check $(CELLS)

$(S)/%/expected.yaml: ../verilog/ARLEQ_RH_SKY130A.v cells.yaml tools/expect.py
	$(PY) tools/expect.py $* $@

define corner_rule
$(S)/%/$(1)/results.yaml: $(PEX)/%.spice %/tran.spi %/tran.meas %/tran.yaml $(S)/%/expected.yaml $(TOOLS)
	$(PY) tools/run.py $$* $(1) $$(@D)
endef
$(foreach k,$(CORNERS),$(eval $(call corner_rule,$(k))))

# the report shows FAIL where a check fails; it does not stop at the first failure
report: $(RUNS)
	$(PY) tools/report.py $(S)

# stand-in: the xschem netlist (no parasitics) in place of build/pex, for the DICE cells
$(B)/standin/pex/%.spice: ../design/ARLEQ_RH_SKY130A/%.sch ../design/ARLEQ_RH_SKY130A/%.sym
	$(MAKE) -C ../work $(B)/xschem/$*.spice
	@mkdir -p $(@D)
	{ echo "* STAND-IN for build/pex/$*.spice: xschem netlist, no parasitics"; cat $(B)/xschem/$*.spice; } > $@
standin-all:
	$(MAKE) PEX=$(B)/standin/pex S=$(B)/sim-standin LPE_DEP= CELLS="$(DICE_CELLS)" \
	  $(addprefix $(B)/standin/pex/,$(addsuffix .spice,$(DICE_CELLS))) check

clean:
	rm -rf $(S)

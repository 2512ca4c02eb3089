# ARLEQ_RH_SKY130A characterisation: extracted netlists (build/pex) in ngspice.
#   make -C sim -j2 all       one ngspice session per cell and corner (tt, ss), then the checks;
#                             fails when any spec, functional or DC check fails
#   make -C sim report        reports/row_cells.md and the datasheets' Measured sections
#   make -C sim benches       regenerate sim/<CELL>/tran.spi|tran.meas from cells.yaml
#   make -C sim CELLS=RH_INV_X1 all    one cell only
# Output: ../build/sim/<CELL>/<corner>/{tran.cir,ngspice.log,results.yaml}
B       := $(abspath ../build)
S       := $(B)/sim
PY      ?= python3
ALL_CELLS := RH_INV_X1 RH_INV_X2 RH_INV_X4 RH_BUF_X2 RH_BUF_X4 RH_MAJ3_X1 RH_MAJ3_X2 RH_TIEHI RH_TIELO \
             RH_TAP RH_FILL1 RH_FILL2 RH_FILL4 RH_FILL8 RH_DECAP
CELLS   ?= $(ALL_CELLS)
CORNERS := tt ss
TOOLS   := tools/run.py cells.yaml
RUNS    := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(S)/$(c)/$(k)/results.yaml))

.SECONDARY:
.PHONY: all sim check lpe report benches benches-check clean
all: check

sim: $(RUNS)

check: $(RUNS) benches-check
	$(PY) tools/check.py $(S) $(CELLS)

# extracted netlists (with parasitics) come from the sign-off Makefile
lpe:
	$(MAKE) -C ../work lpe
$(B)/pex/%.spice: | lpe ;

benches:
	$(PY) tools/mkbench.py
benches-check: | lpe
	$(PY) tools/mkbench.py --check

$(S)/%/expected.yaml: ../verilog/ARLEQ_RH_SKY130A.v cells.yaml tools/expect.py
	$(PY) tools/expect.py $* $@

define corner_rule
$(S)/%/$(1)/results.yaml: $(B)/pex/%.spice %/tran.spi %/tran.meas %/tran.yaml $(S)/%/expected.yaml $(TOOLS)
	$(PY) tools/run.py $$* $(1) $$(@D)
endef
$(foreach k,$(CORNERS),$(eval $(call corner_rule,$(k))))

# the report shows FAIL where a check fails; it does not stop at the first failure
report: $(RUNS)
	$(PY) tools/report.py $(S)

clean:
	rm -rf $(S)

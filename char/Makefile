# ARLEQ characteriser: extracted netlists (build/pex) -> lib/ARLEQ_RH_SKY130A__<corner>.lib
#   make -C char -j2 all        characterise every cell x corner, write ../lib/*.lib
#   make -C char -j2 check      regenerate into ../build/char/lib and diff with ../lib (CI)
#   make -C char -j2 accuracy   independent re-simulation, one arc per cell, tt and ss, 10 %
#   make -C char drive          cells stating `drive: REF` in cells.yaml drive their load as REF does (10 %)
#   make -C char tools          OpenSTA + Yosys read every lib; STA times an inv/buf chain
#   make -C char verilog        specify delays of verilog/ match lib/ (tt); Icarus -gspecify test
#   make -C char report         ../reports/liberty.md (ours vs sky130_fd_sc_hs/hd at 50 ps, 5 fF)
#   make -C char unit           python3 -m unittest (parser/writer)
#   make -C char test           unit, then check (timed), then accuracy tools verilog (CI)
#   make -C char -j2 seqdev     sequential cells from SEQ_NETDIR (xschem/stand-in) -> build/char/dev/lib
#   make -C char seqdev-tools   OpenSTA/Yosys checks on those development libs
# One ngspice session per cell and corner: build/char/<corner>/<CELL>.json (+ run dir).
B        := $(abspath ../build)
C        := $(B)/char
PY       ?= python3
LIBNAME  := ARLEQ_RH_SKY130A
CORNERS  := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
COMB     := RH_INV_X1 RH_INV_X2 RH_INV_X4 RH_BUF_X2 RH_BUF_X4 RH_NAND2_X1 RH_NAND2_X2 RH_NOR2_X1 RH_NOR2_X2 \
            RH_MAJ3_X1 RH_MAJ3_X2 RH_MAJ3D_X1 RH_TIEHI RH_TIELO RH_DECAP RH_DIODE
# Sequential cells are characterised from build/pex, the extracted netlist, like every cell (a
# cell without its layout fails the build, never drops out of the libs); `make seqdev`
# characterises them from SEQ_NETDIR (default: the xschem netlists) into build/char/dev.
SEQ      := RH_DICE_DLATCH_P_X1 RH_DICE_DLATCH_N_X1 RH_DICE_DLATCHR_P_X1 RH_DICE_DLATCHR_N_X1 RH_DICE_DFF_X1 RH_DICE_DFFR_X1 RH_GG_DLATCH_X1 RH_QUATRO_DLATCH_X1
CELLS    := $(COMB) $(SEQ)
SEQ_SRC  := arleqchar/seq.py arleqchar/seqmodel.py
SEQ_NETDIR ?= $(B)/xschem
LEF      := ../lef/$(LIBNAME).lef
SIM_SRC  := cells.yaml arleqchar/__init__.py arleqchar/run.py arleqchar/spiceinit.py arleqchar/spice.py arleqchar/logic.py
LIB_SRC  := cells.yaml arleqchar/writelib.py arleqchar/liberty.py arleqchar/lef.py
GEN      := $(foreach k,$(CORNERS),$(C)/lib/$(LIBNAME)__$(k).lib)
DEV      := $(foreach k,$(CORNERS),$(C)/dev/lib/$(LIBNAME)__$(k).lib)

.SECONDARY:
.DELETE_ON_ERROR:
.PHONY: all check accuracy drive tools verilog report unit test lpe clean seqdev seqdev-tools
all: $(GEN)
	mkdir -p ../lib
	cp $(GEN) ../lib/

check: $(GEN)
	@rc=0; for k in $(CORNERS); do \
	  if diff -q ../lib/$(LIBNAME)__$$k.lib $(C)/lib/$(LIBNAME)__$$k.lib >/dev/null; then echo "check: $$k equal"; \
	  else echo "check: $$k DIFFERS from committed lib/ (diff ../lib/$(LIBNAME)__$$k.lib $(C)/lib/$(LIBNAME)__$$k.lib)"; rc=1; fi; done; exit $$rc

lpe:
	$(MAKE) -C ../work lpe
$(B)/pex/%.spice: | lpe ;

define corner_rules
$(C)/$(1)/%.json: $(B)/pex/%.spice $(SIM_SRC)
	@mkdir -p $$(@D)
	$(PY) -m arleqchar.run cells.yaml $$* $(1) $$< $$@
$(foreach c,$(SEQ),$(C)/$(1)/$(c).json): $(SEQ_SRC)
$(C)/lib/$(LIBNAME)__$(1).lib: $(foreach c,$(CELLS),$(C)/$(1)/$(c).json) $(LEF) $(LIB_SRC)
	$(PY) -m arleqchar.writelib cells.yaml $(LEF) $(1) $$@ $$(filter %.json,$$^)
$(C)/dev/$(1)/%.json: $(SEQ_NETDIR)/%.spice $(SIM_SRC) $(SEQ_SRC)
	@mkdir -p $$(@D)
	$(PY) -m arleqchar.run cells.yaml $$* $(1) $$< $$@
$(C)/dev/lib/$(LIBNAME)__$(1).lib: $(foreach c,$(COMB),$(C)/$(1)/$(c).json) $(foreach c,$(SEQ),$(C)/dev/$(1)/$(c).json) $(LEF) $(LIB_SRC)
	$(PY) -m arleqchar.writelib cells.yaml $(LEF) $(1) $$@ $$(filter %.json,$$^)
endef
$(foreach k,$(CORNERS),$(eval $(call corner_rules,$(k))))

seqdev: $(DEV)
seqdev-tools: $(DEV)
	bash checks/tools.sh $(C)/dev/lib $(C)/dev/tools

accuracy: | lpe
	$(PY) checks/accuracy.py -j 2 --out $(C)/accuracy ../lib

tools:
	bash checks/tools.sh ../lib $(C)/tools

drive:
	$(PY) checks/drive.py cells.yaml ../lib

report:
	$(PY) checks/report.py ../lib ../reports/liberty.md checks/report_notes.md

unit:
	$(PY) -m unittest discover -s tests -t .

V := ../verilog/$(LIBNAME).v
verilog:
	$(PY) checks/specify.py ../lib --check $(V)
	@mkdir -p $(C)/verilog
	iverilog -g2012 -gspecify -Wall -o $(C)/verilog/tb_specify.vvp $(V) ../verilog/tests/tb_specify.v
	vvp -n $(C)/verilog/tb_specify.vvp > $(C)/verilog/tb_specify.log 2>&1; rc=$$?; cat $(C)/verilog/tb_specify.log; test $$rc -eq 0
	@grep -q '^PASS' $(C)/verilog/tb_specify.log
	yosys -q -p "read_verilog -specify $(V); hierarchy -check" > $(C)/verilog/yosys.log 2>&1 || { cat $(C)/verilog/yosys.log; exit 1; }

# the regeneration first, on every job slot (its time is the issue's figure: printed), then the rest
test: unit
	@t0=$$(date +%s); $(MAKE) --no-print-directory check && \
	  echo "liberty regeneration and compare: $$(( $$(date +%s) - t0 )) s"
	$(MAKE) --no-print-directory accuracy drive tools verilog

clean:
	rm -rf $(C)

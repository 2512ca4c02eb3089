# Icarus functional test of verilog/ARLEQ_RH_SKY130A.v
# make -C verilog test   -> runs the truth-table bench with and without USE_POWER_PINS
BUILD ?= ../build
OUT := $(BUILD)/verilog
IVERILOG ?= iverilog
VVP ?= vvp
SRC := ARLEQ_RH_SKY130A.v tests/tb_ARLEQ_RH_SKY130A.v

.PHONY: test test-nopwr test-pwr clean
test: test-nopwr test-pwr

test-nopwr: $(SRC)
	@mkdir -p $(OUT)
	$(IVERILOG) -g2012 -Wall -o $(OUT)/tb_nopwr.vvp $(SRC)
	$(VVP) -n $(OUT)/tb_nopwr.vvp > $(OUT)/tb_nopwr.log 2>&1; rc=$$?; cat $(OUT)/tb_nopwr.log; test $$rc -eq 0
	@grep -q '^PASS' $(OUT)/tb_nopwr.log

test-pwr: $(SRC)
	@mkdir -p $(OUT)
	$(IVERILOG) -g2012 -Wall -DUSE_POWER_PINS -o $(OUT)/tb_pwr.vvp $(SRC)
	$(VVP) -n $(OUT)/tb_pwr.vvp > $(OUT)/tb_pwr.log 2>&1; rc=$$?; cat $(OUT)/tb_pwr.log; test $$rc -eq 0
	@grep -q '^PASS' $(OUT)/tb_pwr.log

clean:
	rm -rf $(OUT)

# ARLEQ_RH_SKY130A sign-off flow. Run from work/.
#
#   make gds  CELL=RH_INV_X1     one cell's GDS                 -> ../build/gds/
#   make drc  CELL=RH_INV_X1     Magic drc(full) + KLayout deck, cell between two RH_TAP
#   make lvs  CELL=RH_INV_X1     netgen: Magic extraction vs xschem netlist
#   make lpe  CELL=RH_INV_X1     extracted netlist with parasitics -> ../build/pex/
#   make lef                     rewrite the committed ../lef/ARLEQ_RH_SKY130A.lef
#   make all                     every gate for every cell, plus the abutment array
#   make check-generated         regenerated .mag and LEF equal the committed ones
#   make png                     a picture of each cell -> ../build/png/
#
# Every gate leaves <name>.ok beside its report only when it passed, so make
# stops at the first failing gate and a rerun redoes only what changed.

LIB      := ARLEQ_RH_SKY130A
TLIB     := ARLEQ_RH_TEST_SKY130A
D        := ../design/$(LIB)
BUILD    ?= ../build
B        := $(abspath $(BUILD))
override BUILD := $(B)
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
KLDRC    := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
PY       ?= python3

# The test library (each cell between two RH_TAP, ABUT_ARRAY, TAP_PITCH) is generated
# test data, written into the build by layout/arrays.py: not a design library.
T        := $(B)/arrays/$(TLIB)
CELLS  := $(basename $(notdir $(wildcard $(D)/*.mag)))
CELL   ?= $(CELLS)
MAGS   := $(wildcard $(D)/*.mag)

include xschem.mk

.SECONDARY:
.DELETE_ON_ERROR:

.PHONY: all gds lef drc lvs lpe png check-generated clean
all: check-generated gds drc lvs lpe $(foreach a,ABUT_ARRAY TAP_PITCH,$(B)/drc/$(a).magic.ok $(B)/drc/$(a).klayout.ok)
gds: $(patsubst %,$(B)/gds/%.gds,$(CELL)) $(B)/gds/$(LIB).gds
drc: $(foreach c,$(CELL),$(B)/drc/TT_$(c).magic.ok $(B)/drc/TT_$(c).klayout.ok)
lvs: $(patsubst %,$(B)/lvs/%.ok,$(CELL))
lpe: $(patsubst %,$(B)/pex/%.spice,$(CELL))
png: $(patsubst %,$(B)/png/%.png,$(CELL))

# ---- The test arrays, from the cells' widths (FIXED_BBOX) and the template
$(T)/.written: ../layout/arrays.py ../layout/cells.yaml ../layout/composites.yaml ../tech/template.yaml $(MAGS)
	@mkdir -p $(T)
	$(PY) ../layout/arrays.py --out $(T)
	@touch $@
$(T)/%.mag: $(T)/.written ;

# ---- GDS: Magic per cell; KLayout assembles the library and the test arrays
$(B)/gds/%.gds: $(D)/%.mag
	@mkdir -p $(@D)
	cd $(@D) && MAG=$(abspath $(basename $<)) OUT=$@ $(MAGIC) $(CURDIR)/magic/gds.tcl > $*.gds.log 2>&1
	@test -s $@ || { echo "gds: $@ not written (see $(@D)/$*.gds.log)"; exit 1; }

$(B)/gds/$(LIB).gds: $(patsubst %,$(B)/gds/%.gds,$(CELLS))
	klayout -b -r klayout/assemble.py -rd gdsdir=$(B)/gds -rd out=$@ -rd cells="$(CELLS)"

$(B)/gds/test/%.gds: $(T)/%.mag $(patsubst %,$(B)/gds/%.gds,$(CELLS))
	@mkdir -p $(@D)
	klayout -b -r klayout/assemble.py -rd gdsdir=$(B)/gds -rd out=$@ -rd mag=$(abspath $<)

# ---- DRC: Magic drc(full), flattened, and the kit's KLayout deck with FEOL/BEOL/offgrid
$(B)/drc/%.magic.ok: $(T)/%.mag $(MAGS)
	@mkdir -p $(@D)
	cd $(@D) && MAG=$(abspath $(basename $<)) OUT=$*.magic.rpt $(MAGIC) $(CURDIR)/magic/drc.tcl > $*.magic.log 2>&1
	@# a use line whose path does not resolve leaves an empty placeholder, which passes DRC
	@! grep "couldn't be read" $(@D)/$*.magic.log || { echo "DRC FAIL (magic) $*: subcell not found (use path)"; exit 1; }
	@grep -q '^errors 0$$' $(@D)/$*.magic.rpt || { cat $(@D)/$*.magic.rpt; echo "DRC FAIL (magic) $*"; exit 1; }
	@echo "DRC magic $*: 0 errors" | tee $@

$(B)/drc/%.klayout.ok: $(B)/gds/test/%.gds
	@mkdir -p $(@D)
	@rm -f $(@D)/$*.lyrdb
	klayout -b -r $(KLDRC) -rd input=$< -rd top_cell=$* -rd report=$(@D)/$*.lyrdb \
	  -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 > $(@D)/$*.klayout.log 2>&1
	@test -s $(@D)/$*.lyrdb || { echo "DRC FAIL (klayout) $*: no report"; exit 1; }
	@n=$$(grep -c '<item>' $(@D)/$*.lyrdb); \
	  if [ "$$n" != 0 ]; then grep -o '<category>[^<]*</category>' $(@D)/$*.lyrdb | sort | uniq -c; \
	  echo "DRC FAIL (klayout) $*: $$n items"; exit 1; fi
	@echo "DRC klayout $*: 0 items" | tee $@

# ---- Extraction and LVS
$(B)/ext/%.lvs.spice $(B)/ext/%.pex.spice: $(D)/%.mag
	@mkdir -p $(B)/ext/$*
	cd $(B)/ext/$* && MAG=$(abspath $(basename $<)) LVS=$(B)/ext/$*.lvs.spice PEX=$(B)/ext/$*.pex.spice \
	  $(MAGIC) $(CURDIR)/magic/ext.tcl > ../$*.ext.log 2>&1
	@test -s $(B)/ext/$*.lvs.spice

# a composite (a .mag with `use` lines) loses its port-short resistors (tools/pex_ports.py says why);
# then any netlist with a diode (RH_DIODE, or a composite holding one) gets its diode area/perim in
# the units ngspice simulates (tools/pex_diode.py)
$(B)/pex/%.spice: $(B)/ext/%.pex.spice tools/pex_ports.py tools/pex_diode.py
	@mkdir -p $(@D)
	if grep -q '^use ' $(D)/$*.mag; then $(PY) tools/pex_ports.py $< $@.tmp; else cp $< $@.tmp; fi
	if grep -q ' sky130_fd_pr__diode_' $@.tmp; then $(PY) tools/pex_diode.py $@.tmp $@ && rm $@.tmp; else mv $@.tmp $@; fi

$(B)/lvs/%.ok: $(B)/ext/%.lvs.spice $(B)/xschem/%.spice
	@mkdir -p $(@D)
	@# a cell holding its own RH_TAP is compared one level up (tools/lvs_wrap.py says why)
	cd $(@D) && if [ $* != RH_TAP ] && $(PY) $(CURDIR)/tools/lvs_wrap.py --has-tap $* $(B)/xschem/$*.spice; then \
	  top=$$($(PY) $(CURDIR)/tools/lvs_wrap.py $* $(B)/ext/$*.lvs.spice $*.wrap.lay.spice) && \
	  $(PY) $(CURDIR)/tools/lvs_wrap.py $* $(B)/xschem/$*.spice $*.wrap.sch.spice > /dev/null && \
	  netgen -batch lvs "$*.wrap.lay.spice $$top" "$*.wrap.sch.spice $$top" $(NETGEN_SETUP) $*.lvs.out > $*.netgen.log 2>&1; \
	else netgen -batch lvs "$(B)/ext/$*.lvs.spice $*" "$(B)/xschem/$*.spice $*" \
	  $(NETGEN_SETUP) $*.lvs.out > $*.netgen.log 2>&1; fi
	@if grep -q 'Circuits match uniquely' $(@D)/$*.lvs.out && ! grep -q 'Property errors' $(@D)/$*.lvs.out; then \
	  echo "LVS $*: match" | tee $@; \
	elif grep -q 'has no elements' $(@D)/$*.lvs.out && ! grep -q 'sky130_fd_pr' $(B)/xschem/$*.spice; then \
	  echo "LVS $*: no devices on either side (fill)" | tee $@; \
	else tail -30 $(@D)/$*.lvs.out; echo "LVS FAIL $*"; exit 1; fi

# ---- LEF (committed) from Magic; one file for the library
$(B)/lef/$(LIB).lef: $(MAGS) tools/lef_body_pins.py magic/lef.tcl
	@mkdir -p $(@D)
	cd $(@D) && LIB=$(abspath $(D)) CELLS="$(CELLS)" $(MAGIC) $(CURDIR)/magic/lef.tcl > lef.log 2>&1
	$(PY) tools/lef_body_pins.py $(@D)/lef_top.lef $@

lef: $(B)/lef/$(LIB).lef
	cp $< ../lef/$(LIB).lef

# ---- The committed generated files must equal what the generators write now
check-generated: $(B)/lef/$(LIB).lef
	$(PY) ../layout/gen.py --check
	$(PY) ../layout/composite.py --check
	diff -u ../lef/$(LIB).lef $<
	@echo "generated .mag and LEF equal the committed ones"

# ---- Pictures (not committed)
$(B)/png/%.png: $(B)/gds/%.gds
	@mkdir -p $(@D)
	klayout -zz -r klayout/png.py -rd gds=$< -rd cell=$* -rd out=$@ > /dev/null 2>&1

clean:
	rm -rf $(B)/gds $(B)/drc $(B)/ext $(B)/lvs $(B)/pex $(B)/lef $(B)/png $(B)/arrays $(B)/xschem

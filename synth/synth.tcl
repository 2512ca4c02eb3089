# One synthesis of a design onto one Liberty with one ABC script, in the order of ORFS's
# $FLOW_HOME/scripts/synth.tcl (flat, no wrapped operators, no adder map: gcd's own ORFS config
# empties ADDER_MAP_FILE). Run by synth/Makefile in the run folder, with (environment):
#   DESIGN_V TOP      the RTL (read where it lies) and its top module
#   LIB               the Liberty: flip-flops (dfflibmap), ABC's cells, stat's areas
#   ABC_SCRIPT        $FLOW_HOME/scripts/abc_area.script or abc_speed.script
#   ABC_DRIVER_CELL ABC_LOAD_IN_FF TIEHI_CELL_AND_PORT TIELO_CELL_AND_PORT MIN_BUF_CELL_AND_PORTS
#                     as the platform's config.mk states them
#   ABC_PERIOD        passed to abc -D as ORFS passes it (see synth/Makefile)
# Writes netlist.v, stat.json, abc.constr into the current folder.
yosys -import

# ---- read (ORFS synth_canonicalize.tcl; synth_stdcells.tcl reads the cells as blackboxes first,
#      so that check knows their pin directions)
read_liberty -overwrite -setattr liberty_cell -lib $::env(LIB)
read_verilog -defer -sv $::env(DESIGN_V)
hierarchy -check -top $::env(TOP)
opt_clean -purge

# ---- generic synthesis, flattened (ORFS synth.tcl: coarse, then fine)
set extra_map [list -extra-map $::env(FLOW_HOME)/platforms/common/lcu_kogge_stone.v]
synth -flatten -run :fine {*}$extra_map
synth -top $::env(TOP) -run fine: {*}$extra_map
chformal -remove
delete t:\$print
renames -wire
opt -purge

# ---- flip-flops onto the Liberty's ff cells
dfflibmap -liberty $::env(LIB)
opt
setundef -zero

# ---- ABC onto the Liberty's combinational cells, as ORFS calls it
set constr [open abc.constr w]
puts $constr "set_driving_cell $::env(ABC_DRIVER_CELL)"
puts $constr "set_load $::env(ABC_LOAD_IN_FF)"
close $constr
abc -script $::env(ABC_SCRIPT) -liberty $::env(LIB) -constr [pwd]/abc.constr -D $::env(ABC_PERIOD)

splitnets
opt_clean -purge

# ---- constants onto tie cells, pass-through ports buffered (ORFS SYNTH_INSBUF default 1)
hilomap -singleton -hicell {*}$::env(TIEHI_CELL_AND_PORT) -locell {*}$::env(TIELO_CELL_AND_PORT)
insbuf -buf {*}$::env(MIN_BUF_CELL_AND_PORTS)
setundef -zero
opt_clean -purge

# ---- every cell a Liberty cell (ORFS: check -assert -mapped), then write
check -assert -mapped
tee -q -o stat.json stat -json -liberty $::env(LIB)
write_verilog -noattr -noexpr -nohex -nodec netlist.v

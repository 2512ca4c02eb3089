# Extract one cell (env: MAG, LVS = netlist for LVS, PEX = netlist with parasitics).
# Run in a build folder: extraction writes its .ext files into the cwd.
# "short resistor": a cell whose ports are shorted (RH_TAP: VPB=VPWR, VNB=VGND)
# keeps all four ports, joined by 0-ohm resistors, as its schematic draws them.
locking disable
drc off
load $::env(MAG)
extract do local
extract all
ext2spice lvs
ext2spice short resistor
ext2spice -o $::env(LVS)
ext2spice cthresh 0
ext2spice -o $::env(PEX)
quit -noprompt

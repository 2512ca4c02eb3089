# Write one cell's GDS (env: MAG = .mag path without extension, OUT = .gds path).
locking disable
drc off
load $::env(MAG)
gds write $::env(OUT)
quit -noprompt

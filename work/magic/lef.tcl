# One LEF file with every cell of the library (env: LIB = library folder,
# CELLS = cell names, OUT = LEF path). A scratch top holds one instance of
# each cell; `lef writeall -notop` then writes the children only.
locking disable
drc off
cellname create lef_top
load lef_top
set x 0
foreach c $::env(CELLS) {
    box $x 0 $x 0
    getcell $::env(LIB)/$c
    incr x 4000
}
select top cell
lef writeall -notop
quit -noprompt

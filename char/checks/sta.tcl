# OpenSTA: read one Liberty file (any warning fails, see tools.sh), time checks/chain.v.
# Run: LIB=<file> sta -no_init -exit checks/sta.tcl
read_liberty $::env(LIB)
read_verilog $::env(CHAIN)
link_design chain
create_clock -name vclk -period 2.0
set_input_delay 0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [get_ports out]
set_input_transition 0.05 [get_ports in]
set_load 0.005 [get_ports out]
report_checks -from [get_ports in] -to [get_ports out] -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -from [get_ports in] -to [get_ports out] -path_delay min -digits 4

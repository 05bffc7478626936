# Writes the SDF of $::env(TOP) at the corner of $::env(LIBERTY) into $::env(SDF).

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set_units -time ns -capacitance pF
read_sdc $::env(SDC)
# At the default three digits every delay is rounded to 1 ps
write_sdf -include_typ -digits 6 $::env(SDF)

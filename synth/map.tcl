# Maps $::env(DESIGN) onto the cells of $::env(LIBERTY) and writes $::env(NETLIST) as structural Verilog.
yosys -import

read_liberty -lib $::env(LIBERTY)
read_verilog $::env(DESIGN)
synth -top $::env(TOP) -flatten
abc -liberty $::env(LIBERTY)
opt_clean -purge
stat -liberty $::env(LIBERTY)
write_verilog -noattr -noexpr -nohex -nodec $::env(NETLIST)

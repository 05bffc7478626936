epsilon-sheet inv_1 fanout chains at $corner
* the chains lie side by side and switch together, one rising and one falling edge each
.include $header
.include $netlist
.temp $temp
.options $options
.options $step_control
.param vdd=$vdd
vvpwr VPWR 0 {vdd}
vvpb VPB 0 {vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
$chains
.save $saved
.control
tran $step $stop 0 $step
write $raw $saved
.endc
.end

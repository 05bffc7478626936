epsilon-sheet $stages-stage inv_1 ring oscillator at $corner
* each stage drives the next alone, so every stage is at a fanout of one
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
$ring
.ic v($kicked)=0
.save v($kicked)
.control
tran $step $stop 0 $step
write $raw v($kicked)
.endc
.end

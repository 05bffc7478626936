epsilon-sheet timed paths of $top at $corner
* one transient per vector, each with its held levels and one input ramp from start to start + ramp
.include $header
.include $netlist
.temp $temp
.options $options
.options $step_control
.param vdd=$vdd start=$start ramp=$ramp $levels
vvpwr VPWR 0 {vdd}
vvpb VPB 0 {vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
$sources
$instances
$loads
.save $saved
.control
set appendwrite
$points
.endc
.end

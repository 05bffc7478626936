epsilon-sheet $edge transitions of $cell at $corner
* one straight input ramp per point, from start to start + ramp
.include $header
.include $netlist
.temp $temp
.options $options
.options $step_control
.param vdd=$vdd start=$start ramp=$ramp load=$load $levels
vvpwr VPWR 0 {vdd}
vvpb VPB 0 {vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
$sources
xdut $ports $cell
cload $output 0 {load}
.save $saved
.control
set appendwrite
$points
.endc
.end

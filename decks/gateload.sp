epsilon-sheet gate-loaded $edge outputs of $cell at $corner
* a straight input ramp, and a load of inv_1 gates alone, each of which drives the load of a chain stage
.include $header
.include $netlist
.temp $temp
.options $options
.options $step_control
.param vdd=$vdd start=$start ramp=$ramp loads=1 tails=1 $levels
vvpwr VPWR 0 {vdd}
vvpb VPB 0 {vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
$sources
xdut $ports $cell
$loads
.save $saved
.control
set appendwrite
$points
.endc
.end

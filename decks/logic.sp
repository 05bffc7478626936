epsilon-sheet logic and leakage of $cell at $corner
* one operating point per input vector
.include $header
.include $netlist
.temp $temp
.options $options
.param vdd=$vdd $levels
vvpwr VPWR 0 {vdd}
vvpb VPB 0 {vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
$sources
xdut $ports $cell
.save $saved
.control
set appendwrite
$points
.endc
.end

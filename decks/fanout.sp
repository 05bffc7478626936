epsilon-sheet fanout of $cell pin $pin from $driver_name with the $weight load at $corner
* a driver into copies of the pin at its side state, each copy carrying the light or heavy load of its grid
.include $header
.temp $temp
.options $options
.options $step_control
.param vdd=$vdd start=$start ramp=$ramp from=0 to=0 copies=1
vvpwr VPWR 0 {vdd}
vvpb VPB 0 {vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
vin in 0 pwl(0 {from} {start} {from} {start+ramp} {to})
$driver
$sides
$copies
cout out 0 {copies*$load}
.save v(in) v(fan) v(out)
.control
set appendwrite
$points
.endc
.end

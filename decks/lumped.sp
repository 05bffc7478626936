epsilon-sheet lumped loads of the $driver_name driver at $corner
* a driver of the fanout decks into a linear capacitor
.include $header
.temp $temp
.options $options
.options $step_control
.param vdd=$vdd start=$start ramp=$ramp from=0 to=0 load=1e-15
vvpwr VPWR 0 {vdd}
vvpb VPB 0 {vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
vin in 0 pwl(0 {from} {start} {from} {start+ramp} {to})
$driver
cload fan 0 {load}
.save v(in) v(fan)
.control
set appendwrite
$points
.endc
.end

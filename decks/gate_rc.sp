epsilon-sheet gate-resistance ladders of $cell at $corner
* every ladder has its own supply and an FO4 load, and the shorted ladder lies beside them
* the input rises at start and falls at second, so each run holds an output fall and an output rise
.include $header
.temp $temp
.options $options
.options $step_control
.param vdd=$vdd $links
vvload vload 0 {vdd}
vin in 0 pwl(0 0 $start 0 $rise_end {vdd} $second {vdd} $fall_end 0)
$ladders
.save $saved
.control
set appendwrite
$steps
.endc
.end

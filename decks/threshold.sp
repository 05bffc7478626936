epsilon-sheet threshold sweeps at $corner
* drain current against gate voltage at a drain voltage of $drain V, source and bulk on their rail
.include $header
.temp $temp
.options $options
.options abstol=$abstol
.param vdd=$vdd
$devices
.control
set appendwrite
$sweeps
.endc
.end

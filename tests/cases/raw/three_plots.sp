three_plots rc charge at three resistances
* three_plots.raw beside this deck was written by running it with ngspice 45 in batch mode (ngspice -b three_plots.sp).

.param rval=1k

vin in 0 pwl(0 0 100p 0 150p 1.8)
r1 in a {rval}
c1 a 0 100f

.control
* Write the first plot without appendwrite so that a rerun starts a fresh file rather than adding to the old one.
tran 20p 1.5n 0 20p
write three_plots.raw v(in) v(a) i(vin)
set appendwrite

alterparam rval=2k
reset
tran 20p 3n 0 20p
write three_plots.raw v(in) v(a) i(vin)

alterparam rval=4k
reset
tran 20p 6n 0 20p
write three_plots.raw v(in) v(a) i(vin)
.endc

.end

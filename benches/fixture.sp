* basil with its rails and transducer, powered up with 1 us ramps
.include driver.sp
.include ../cells/basil.sp

* rails, 1 us ramps, through the board's source resistance
vvdd vdd_src 0 pwl(0 0 100n 0 1.1u {vdd})
vvmid vmid_src 0 pwl(0 0 100n 0 1.1u {vmid})
vvhi vhi_src 0 pwl(0 0 100n 0 1.1u {vhi})
rvdd vdd_src vdd 1
rvmid vmid_src vmid 1
rvhi vhi_src vhi 1

* gear integration: with trapezoidal steps the current of the pull-up's own vhi pin rang at tens of
* microamperes for many steps after each turn-off, read as leg current
.option method=gear

* pulser and transducer
xdut up mid down out vdd vmid vhi vhi_pullup 0 basil
* the pull-up pair's own vhi pin, tied to vhi on the board; its current is the pull-up's
vpullup vhi vhi_pullup 0
vload out load 0
rload load 0 20k
cload load 0 15p

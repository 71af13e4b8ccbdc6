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

* pulser and transducer
xdut up mid down out vdd vmid vhi 0 basil
vload out load 0
rload load 0 20k
cload load 0 15p

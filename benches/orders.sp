* basil under every rail order: rails ramp one after another, each held before the next
.include driver.sp
.include ../cells/basil.sp

.include rails.sp

* the one-shots need a tight truncation-error bound, or the long steps of the ramps clip their pulses
.option trtol=1
* gear integration: with trapezoidal steps the current of the pull-up's own vhi pin rang at tens of
* microamperes for many steps after each turn-off, read as leg current
.option method=gear

* sequencer in reset: mid asserted whenever vdd is up
xbufup 0 up vdd 0 seq_buffer
xbufmid vdd mid vdd 0 seq_buffer
xbufdown 0 down vdd 0 seq_buffer

* pulser and transducer
xdut up mid down out vdd vmid vhi vhi_pullup 0 basil
* the pull-up pair's own vhi pin, tied to vhi on the board; its current is the pull-up's
vpullup vhi vhi_pullup 0
vload out load 0
rload load 0 20k
cload load 0 15p

* only what the power-up figures read
* each leg is probed at its switch, next to its rail: the cascodes are always on, and carry the charge of
* their own inner node whenever out moves; the drawn pull-up is read at its own vhi pin
.save out vdd_src vmid_src vhi_src i(vvdd) i(vvmid) i(vvhi) i(vload) i(vpullup)
+ @m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xlow.xpd.msky130_fd_pr__nfet_g5v0d10v5[id]


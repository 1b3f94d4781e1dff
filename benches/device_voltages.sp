* Okeweave device voltages over one N = 4 window

.include $ROOT/benches/common/supplies.sp
.model case_source filesource(file="$ROOT/build/stimulus/convert_n4.src" amploffset=[0 0 0 0] amplscale=[1 1 {vddd} {vddd}])

.control
set num_threads=1
set filetype=binary

* arming slot and window 0, which converts in slot 3
tran 1n 560n
write devices.raw
.endc
.end

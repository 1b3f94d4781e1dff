* Okeweave code shift under analog supply ripple

.include $ROOT/benches/common/supplies.sp
.model case_source filesource(file="$ROOT/build/stimulus/ripple.src" amploffset=[0 0 0 0] amplscale=[1 1 {vddd} {vddd}])

* The first run is quiet. The second puts 50 mVpp at 1.3 MHz on the analog
* rail, its trough reaching vdd - 25 mV during the conversions.
.control
set num_threads=1
tran 1n 930n
eprvcd valid code7 code6 code5 code4 code3 code2 code1 code0 signs3 signs2 signs1 signs0 > okeweave.vcd
alterparam ripple_amp=0.025
reset
tran 1n 930n
eprvcd valid code7 code6 code5 code4 code3 code2 code1 code0 signs3 signs2 signs1 signs0 > okeweave_ripple.vcd
.endc
.end

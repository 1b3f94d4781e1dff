* Okeweave whole converter for the model agreement, N = 2

.include $ROOT/benches/common/supplies.sp
.model case_source filesource(file="$ROOT/build/stimulus/agreement.src" amploffset=[0 0 0 0] amplscale=[1 1 {vddd} {vddd}])

.control
set num_threads=1
tran 1n 1730n
eprvcd valid code7 code6 code5 code4 code3 code2 code1 code0 signs3 signs2 signs1 signs0 > okeweave.vcd
.endc
.end

* Okeweave whole converter across modes

.include $ROOT/benches/common/supplies.sp
.model case_source filesource(file="$ROOT/build/stimulus/modes.src" amploffset=[0 0 0 0] amplscale=[1 1 {vddd} {vddd}])

.control
set num_threads=1
tran 1n 1630n
* delay from the launching clock edge to the first request at the macro pin
meas tran request_pin when v(cmp_req_pin)=v(half_vddd) rise=1
let launching_edge = floor((request_pin - 0.05n) / 6.25n) + 1
meas tran clock_edge when v(clk_bit)=v(half_vddd) rise=$&launching_edge
let clock_to_pin = (request_pin - clock_edge) * 1e9
echo "clock_to_pin_ns = $&clock_to_pin"
eprvcd valid code7 code6 code5 code4 code3 code2 code1 code0 signs3 signs2 signs1 signs0 > okeweave.vcd
.endc
.end

* Okeweave analog power at N = 1

.include $ROOT/benches/common/supplies.sp
.model case_source filesource(file="$ROOT/build/stimulus/power.src" amploffset=[0 0 0 0] amplscale=[1 1 {vddd} {vddd}])

* Average over slots 0 to 4, from one clk_sample edge to the fifth after it
.control
set num_threads=1
tran 1n 660n
meas tran vdda_volts avg v(vdda) from=146.925n to=646.925n
meas tran ivdda avg i(vvdda) from=146.925n to=646.925n
meas tran ivrefp avg i(vvrefp) from=146.925n to=646.925n
meas tran ivcm avg i(vvcm) from=146.925n to=646.925n
meas tran ivrefn avg i(vvrefn) from=146.925n to=646.925n
let vdda_amps = -ivdda
let vrefp_amps = -ivrefp
let vcm_amps = -ivcm
let vrefn_amps = -ivrefn
echo "VDDA $&vdda_volts $&vdda_amps" > power.txt
echo "VREFP 1.2 $&vrefp_amps" >> power.txt
echo "VCM 0.6 $&vcm_amps" >> power.txt
echo "VREFN 0 $&vrefn_amps" >> power.txt
* delay from the launching clock edge to the first request at the macro pin
meas tran request_pin when v(cmp_req_pin)=v(half_vddd) rise=1
let launching_edge = floor((request_pin - 0.05n) / 6.25n) + 1
meas tran clock_edge when v(clk_bit)=v(half_vddd) rise=$&launching_edge
let clock_to_pin = (request_pin - clock_edge) * 1e9
echo "clock_to_pin_ns = $&clock_to_pin"
eprvcd valid code7 code6 code5 code4 code3 code2 code1 code0 signs3 signs2 signs1 signs0 > okeweave.vcd
.endc
.end

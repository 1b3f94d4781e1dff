* input and sample gate tracking, one subset
.option num_threads=1

vdda vdda 0 {vdd}
vss vss 0 0
vrp vrefp 0 1.2
vcm vcm 0 0.6
vrn vrefn 0 0

* full-scale differential step from a 100 ohm source with a 100 ps edge
vip inp_src 0 pwl(0 0 2n 0 2.1n 1.2)
rip inp_src inp 100
vin inn_src 0 pwl(0 1.2 2n 1.2 2.1n 0)
rin inn_src inn 100

* sign and sample gates closed, top plates on VCM, so only these switches set the time
xin inp inn busp busn vdda vdda vss input_switch
xsp botp busp vdda 0 0 vrefp vcm vrefn vdda vss bottom_switch m=32
xsn botn busn vdda 0 0 vrefp vcm vrefn vdda vss bottom_switch m=32
xcp vcm botp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32
xcn vcm botn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32

* same subset with its W=1 top-plate switches on its own source, the sampled voltage is bottom minus top
vip1 inp1_src 0 pwl(0 0 2n 0 2.1n 1.2)
rip1 inp1_src inp1 100
vin1 inn1_src 0 pwl(0 1.2 2n 1.2 2.1n 0)
rin1 inn1_src inn1 100
xo1 inp1 inn1 o1p o1n vdda vdda vss input_switch
xs1p b1p o1p vdda 0 0 vrefp vcm vrefn vdda vss bottom_switch m=32
xs1n b1n o1n vdda 0 0 vrefp vcm vrefn vdda vss bottom_switch m=32
xc1p t1p b1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32
xc1n t1n b1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32
xt1p t1p vdda vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1n t1n vdda vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
c1p o1p 0 20f
c1n o1n 0 20f

* other two subsets' input switches on the input pins
xo2 inp inn o2p o2n 0 vdda vss input_switch
xo3 inp inn o3p o3n 0 vdda vss input_switch
co2p o2p 0 300f
co2n o2n 0 300f
co3p o3p 0 300f
co3n o3n 0 300f

* subset bus wiring
cbp busp 0 20f
cbn busn 0 20f

.tran 5p 40n
.control
set num_threads=1
run
meas tran p_end find v(botp) at=40n
meas tran n_end find v(botn) at=40n
let lsb10 = 0.1 * 9.375m
let hip = p_end - lsb10
let lon = n_end + lsb10
meas tran tp when v(botp)=$&hip cross=last
meas tran tn when v(botn)=$&lon cross=last
let track_p_ns = tp * 1e9 - 2.05
let track_n_ns = tn * 1e9 - 2.05
let track_ns = max(track_p_ns, track_n_ns)
let track_margin_ns = 28 - track_ns
let vs1 = v(b1p) - v(t1p)
meas tran s_end find vs1 at=40n
let hiw = s_end - lsb10
meas tran tw when vs1=$&hiw cross=last
let track_with_top_ns = tw * 1e9 - 2.05
print track_with_top_ns
print track_p_ns track_n_ns track_ns
.endc
.end

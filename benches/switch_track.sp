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

* straight path and sample gates closed, VCM and reference switches open, as in tracking
* subset with its W=4 top-plate switches, the sampled voltage is bottom minus top
xin inp inn busp busn vdda 0 0 vdda vdda vss input_switch
xsp botp busp vdda 0 vdda 0 vdda 0 vrefp vcm vrefn vdda vss bottom_switch m=32
xsn botn busn vdda 0 vdda 0 vdda 0 vrefp vcm vrefn vdda vss bottom_switch m=32
xcp topp botp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32
xcn topn botn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32
xtp topp vdda vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn topn vdda vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbp busp 0 20f
cbn busn 0 20f

* same subset with its top plates held at VCM on its own source, so only the bottom side sets the time
vip1 inp1_src 0 pwl(0 0 2n 0 2.1n 1.2)
rip1 inp1_src inp1 100
vin1 inn1_src 0 pwl(0 1.2 2n 1.2 2.1n 0)
rin1 inn1_src inn1 100
xo1 inp1 inn1 o1p o1n vdda 0 0 vdda vdda vss input_switch
xs1p b1p o1p vdda 0 vdda 0 vdda 0 vrefp vcm vrefn vdda vss bottom_switch m=32
xs1n b1n o1n vdda 0 vdda 0 vdda 0 vrefp vcm vrefn vdda vss bottom_switch m=32
xc1p vcm b1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32
xc1n vcm b1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32
c1p o1p 0 20f
c1n o1n 0 20f

* other two subsets' input switches on the input pins, crossed path closed
xo2 inp inn o2p o2n 0 vdda vdda 0 vdda vss input_switch
xo3 inp inn o3p o3n 0 vdda vdda 0 vdda vss input_switch
co2p o2p 0 300f
co2n o2n 0 300f
co3p o3p 0 300f
co3n o3n 0 300f

.save v(botp) v(botn) v(topp) v(topn) v(b1p) v(b1n)
.tran 5p 40n
.control
set num_threads=1
run
let lsb10 = 0.1 * 9.375m

* with the top-plate switches
let vsp = v(botp) - v(topp)
let vsn = v(botn) - v(topn)
meas tran sp_end find vsp at=40n
meas tran sn_end find vsn at=40n
let hip = sp_end - lsb10
let lon = sn_end + lsb10
meas tran tp when vsp=$&hip cross=last
meas tran tn when vsn=$&lon cross=last
let track_p_ns = tp * 1e9 - 2.05
let track_n_ns = tn * 1e9 - 2.05
let track_ns = max(track_p_ns, track_n_ns)
let track_margin_ns = 28 - track_ns

* top plates on VCM
meas tran p1_end find v(b1p) at=40n
meas tran n1_end find v(b1n) at=40n
let hip = p1_end - lsb10
let lon = n1_end + lsb10
meas tran tp1 when v(b1p)=$&hip cross=last
meas tran tn1 when v(b1n)=$&lon cross=last
let track_bottom_ns = max(tp1, tn1) * 1e9 - 2.05
print track_p_ns track_n_ns track_ns track_margin_ns track_bottom_ns
.endc
.end

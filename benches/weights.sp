* Okeweave subset weights on the array alone

* Each phase samples one subset with a 1 V differential step on its bottom
* plates while the others stay at VCM, then joins all four top plates. The
* first phase samples nothing and gives the baseline (switch injection).

.param dv=1.0 vcmv=0.6 tph=50n

* sub-millivolt figures, so a tighter tolerance than the whole-converter runs
.option reltol=1e-4

* References through their bench impedance
vvcm vcm_src 0 {vcmv}
rvcm vcm_src vcm 10
cvcm vcm 0 100p

* Bottom-plate drives, one per subset and side, 20 ohm each
vbpa bpa_src 0 pwl(0 {vcmv} 55n {vcmv} 55.2n {vcmv+dv/2} 77n {vcmv+dv/2} 77.2n {vcmv})
vbna bna_src 0 pwl(0 {vcmv} 55n {vcmv} 55.2n {vcmv-dv/2} 77n {vcmv-dv/2} 77.2n {vcmv})
vbpb bpb_src 0 pwl(0 {vcmv} 105n {vcmv} 105.2n {vcmv+dv/2} 127n {vcmv+dv/2} 127.2n {vcmv})
vbnb bnb_src 0 pwl(0 {vcmv} 105n {vcmv} 105.2n {vcmv-dv/2} 127n {vcmv-dv/2} 127.2n {vcmv})
vbpc bpc_src 0 pwl(0 {vcmv} 155n {vcmv} 155.2n {vcmv+dv/2} 177n {vcmv+dv/2} 177.2n {vcmv})
vbnc bnc_src 0 pwl(0 {vcmv} 155n {vcmv} 155.2n {vcmv-dv/2} 177n {vcmv-dv/2} 177.2n {vcmv})
vbpd bpd_src 0 pwl(0 {vcmv} 205n {vcmv} 205.2n {vcmv+dv/2} 227n {vcmv+dv/2} 227.2n {vcmv})
vbnd bnd_src 0 pwl(0 {vcmv} 205n {vcmv} 205.2n {vcmv-dv/2} 227n {vcmv-dv/2} 227.2n {vcmv})
rbpa bpa_src bpa 20
rbna bna_src bna 20
rbpb bpb_src bpb 20
rbnb bnb_src bnb 20
rbpc bpc_src bpc 20
rbnc bnc_src bnc 20
rbpd bpd_src bpd 20
rbnd bnd_src bnd 20

* Gate drives: tops open at 25 ns into a phase, reset opens at 30 ns, join
* closes at 31 ns and opens at 45 ns, reset and tops close again at 46 and 47 ns
.param t1=25n t2=30n t3=31n t4=45n t5=46n t6=47n tr=100p
vtop topg_src 0 pulse({vdd} 0 {t1} {tr} {tr} {t6-t1} {tph})
vrst rstg_src 0 pulse({vdd} 0 {t2} {tr} {tr} {t5-t2} {tph})
rtop topg_src topg 100
rrst rstg_src rstg 100

* Join gates as the macro's bootstrap drives them (doc/switches.md): while the
* join is closed, each side's gates sit kboost*VDDA above that side's TC and
* follow it, and they return to 0 when it opens. At slow the switch_driver
* bench measures 1.31 to 1.44 V of boost at 1.62 V, so kboost = 0.8, its low
* end. The source is the bootstrap's W=1 PMOS in series with the W=1 NMOS that
* holds the capacitor under TC, about 9 and 1.8 kohm at slow with the boost
* across them, so 10 kohm, after the driver's 0.3 ns edge. 10 fF is the gate
* line between the driver and the array.
.param kboost=0.8 rboot=10k trj=300p
vjctl jctl 0 pulse(0 1 {t3} {trj} {trj} {t4-t3} {tph})
bjoinp joinp_src 0 v = v(jctl) * (v(tcp) + {kboost*vdd})
bjoinn joinn_src 0 v = v(jctl) * (v(tcn) + {kboost*vdd})
rjoinp joinp_src joingp {rboot}
rjoinn joinn_src joingn {rboot}
cjoinp joingp 0 10f
cjoinn joingn 0 10f

xarray tcp tcn tpa tpb tpc tpd tna tnb tnc tnd
+ bpa bpa bpa bpa bpa bpb bpb bpb bpb bpb bpc bpc bpc bpc bpc bpd bpd bpd bpd bpd bpd
+ bna bna bna bna bna bnb bnb bnb bnb bnb bnc bnc bnc bnc bnc bnd bnd bnd bnd bnd bnd
+ topg topg topg topg joingp joingn rstg vcm 0 cdac_array

* Comparator input and wiring on each joined node
ctcp tcp 0 60f
ctcn tcn 0 60f

.control
set num_threads=1
tran 20p 250n
meas tran s0p avg v(tcp) from=42n to=44n
meas tran s0n avg v(tcn) from=42n to=44n
meas tran sap avg v(tcp) from=92n to=94n
meas tran san avg v(tcn) from=92n to=94n
meas tran sbp avg v(tcp) from=142n to=144n
meas tran sbn avg v(tcn) from=142n to=144n
meas tran scp avg v(tcp) from=192n to=194n
meas tran scn avg v(tcn) from=192n to=194n
meas tran sdp avg v(tcp) from=242n to=244n
meas tran sdn avg v(tcn) from=242n to=244n
let wa = (s0p - s0n) - (sap - san)
let wb = (s0p - s0n) - (sbp - sbn)
let wc = (s0p - s0n) - (scp - scn)
let wd = (s0p - s0n) - (sdp - sdn)
echo "A $&wa" > weights.txt
echo "B $&wb" >> weights.txt
echo "C $&wc" >> weights.txt
echo "D $&wd" >> weights.txt
print wa wb wc wd
.endc
.end

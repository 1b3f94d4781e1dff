Okeweave comparator offset and trim range

.param trim_code=0

* sub-millivolt figures, so a tighter tolerance than the whole-converter runs
.option reltol=1e-4
* A positive code sets T4 and raises V(INP) - V(INM), so the measured offset falls by one trim step a code.
.param vlimit=128m

* drive supply and references through their source impedance
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 1
cdda vdda 0 100p
vrefp refp_src 0 1.2
rrefp refp_src vrefp 50
crefp vrefp 0 20p
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 50
cvcm vcm 0 20p
vrefn refn_src 0 0
rrefn refn_src vrefn 50
crefn vrefn 0 20p

* hold the trim inputs static, set per code by the control block
vt4 t4_src 0 0
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k

* open the reset, step the trim, then compare once
vrst rst_src 0 pulse({vdd} 0 0.5n 100p 100p 20n 40n)
rrst rst_src rst 50
vstep ts_src 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)
rstep ts_src trim_step 50
vclk clk_src 0 pulse(0 {vdd} 3n 150p 150p 20n 40n)
rclk clk_src clk 50

* set the differential input
vpos in_p_src 0 0.6
vneg in_m_src 0 0.6
rpos in_p_src in_p 100
rneg in_m_src in_m 100

* load each input with the array, 128 units held at VCM by their drivers
xarp inp bot_p sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=128 m=128
xarm inm bot_m sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=128 m=128
rbotp vcm_src bot_p 100
rbotm vcm_src bot_m 100
cwp inp 0 40f
cwm inm 0 40f

* reset the top plates to the input
xrsp inp rst in_p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xrsm inm rst in_m 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* load the output with the controller input
xdut inp inm clk out trim_step t4 t3 t2 t1 t0 vrefp vcm vrefn vdda 0 comparator
cout out 0 10f

.csparam vsupply='vdd'
.csparam trim_code='trim_code'
.csparam vlimit='vlimit'

.control
set num_threads=1
save v(out)
set vlim = "$&vlimit"
set vsup = "$&vsupply"
set tcode = "$&trim_code"

* measure code 0, both ends, then the code under test if it is another
set codes = ( 0 15 -15 )
let extra = ($tcode ne 0) & ($tcode ne 15) & ($tcode ne -15)
if extra
  set codes = ( $codes $tcode )
end

foreach code $codes
  * set the trim inputs for this code
  let mag = abs($code)
  let sgn = ($code gt 0) * $vsup
  let b0 = $vsup * (floor(mag) - 2*floor(mag/2))
  let b1 = $vsup * (floor(mag/2) - 2*floor(mag/4))
  let b2 = $vsup * (floor(mag/4) - 2*floor(mag/8))
  let b3 = $vsup * (floor(mag/8) - 2*floor(mag/16))
  alter vt4 dc = $&sgn
  alter vt3 dc = $&b3
  alter vt2 dc = $&b2
  alter vt1 dc = $&b1
  alter vt0 dc = $&b0

  * bisect the input, one fresh frame a step
  * Bisection from a fresh operating point replaces a ramp, because it needs ten frames a code where a ramp needs hundreds.
  set lo = "-$vlim"
  set hi = "$vlim"
  repeat 10
    let mid = ($lo + $hi)/2
    let vp = 0.6 + mid/2
    let vn = 0.6 - mid/2
    set midv = "$&mid"
    alter vpos dc = $&vp
    alter vneg dc = $&vn
    tran 100p 6n
    let decision = v(out)[length(v(out)) - 1]
    if decision gt $vsup/2
      set hi = "$midv"
    else
      set lo = "$midv"
    end
  end

  * leave an offset at the edge of the search unset, so that its row fails
  let offset = 500*($lo + $hi)
  let inside = abs(offset) lt (1000*$vlim - 1)
  if inside
    echo code $code offset $&offset mV
    if $code eq 0
      set off_zero = "$&offset"
    end
    if $code eq 15
      set off_up = "$&offset"
    end
    if $code eq -15
      set off_down = "$&offset"
    end
    if $code eq $tcode
      set off_code = "$&offset"
    end
  else
    echo code $code offset outside the search range of $vlim V
  end
end

* print the figures
if $?off_zero
  echo offset_untrimmed_mv = $off_zero
end
if $?off_code
  echo offset_mv = $off_code
end
if $?off_zero & $?off_up & $?off_down
  let span_up = abs($off_up - $off_zero)
  let span_down = abs($off_down - $off_zero)
  let span = span_up
  if span_down lt span_up
    let span = span_down
  end
  echo trim_range_mv = $&span
end
.endc

.end

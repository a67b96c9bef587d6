ramp generator into the C-DAC load: differential top-plate ramp linearity, slope, pre-step, headroom

.param tpre=20n trun=24n tend=58n tedge=100p
.param tcode=8
.param t3={floor(tcode/8)} t2={floor(tcode/4)-2*floor(tcode/8)}
.param t1={floor(tcode/2)-2*floor(tcode/4)} t0={tcode-2*floor(tcode/2)}
.csparam vddv={vdd} tpre={tpre} trun={trun} tend={tend}

vdd vdda 0 {vdd}
vss vssa 0 0

* bench reference through its package and board
vrefs vrefs 0 0.77
rref vrefs vref1 50
lref vref1 vref 10n
xcref vref vssa cap_cmim w=81.6u l=81.6u

* phase and trim inputs through kit buffers
vpre pres 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd} {tend} {vdd} {tend+tedge} 0)
vrun runs 0 pwl(0 0 {trun} 0 {trun+tedge} {vdd} {tend} {vdd} {tend+tedge} 0)
xbpre pre pres vdda vssa sg13g2_buf_2
xbrun run runs vdda vssa sg13g2_buf_2
vt3 t3s 0 {t3*vdd}
vt2 t2s 0 {t2*vdd}
vt1 t1s 0 {t1*vdd}
vt0 t0s 0 {t0*vdd}
xbt3 trim3 t3s vdda vssa sg13g2_buf_2
xbt2 trim2 t2s vdda vssa sg13g2_buf_2
xbt1 trim1 t1s vdda vssa sg13g2_buf_2
xbt0 trim0 t0s vdda vssa sg13g2_buf_2

xdut vref pre run trim3 trim2 trim1 trim0 rampp rampn ib_cmp ib_tdc vdda vssa ramp

* comparator and TDC bias diodes
xdc dcmp dcmp vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
vicmp dcmp ib_cmp 0
xdt dtdc dtdc vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
vitdc dtdc ib_tdc 0

* C-DAC per side: 8C injection, 16C plus parasitic to ground
xip1 rampp topp cap_cmim w=7u l=7u
xip2 rampp topp cap_cmim w=7u l=7u
xip3 rampp topp cap_cmim w=7u l=7u
xip4 rampp topp cap_cmim w=7u l=7u
xip5 rampp topp cap_cmim w=7u l=7u
xip6 rampp topp cap_cmim w=7u l=7u
xip7 rampp topp cap_cmim w=7u l=7u
xip8 rampp topp cap_cmim w=7u l=7u
xgp1 topp vssa cap_cmim w=7u l=7u
xgp2 topp vssa cap_cmim w=7u l=7u
xgp3 topp vssa cap_cmim w=7u l=7u
xgp4 topp vssa cap_cmim w=7u l=7u
xgp5 topp vssa cap_cmim w=7u l=7u
xgp6 topp vssa cap_cmim w=7u l=7u
xgp7 topp vssa cap_cmim w=7u l=7u
xgp8 topp vssa cap_cmim w=7u l=7u
xgp9 topp vssa cap_cmim w=7u l=7u
xgp10 topp vssa cap_cmim w=7u l=7u
xgp11 topp vssa cap_cmim w=7u l=7u
xgp12 topp vssa cap_cmim w=7u l=7u
xgp13 topp vssa cap_cmim w=7u l=7u
xgp14 topp vssa cap_cmim w=7u l=7u
xgp15 topp vssa cap_cmim w=7u l=7u
xgp16 topp vssa cap_cmim w=7u l=7u
xpp topp vssa cparasitic C=37f
xin1 rampn topn cap_cmim w=7u l=7u
xin2 rampn topn cap_cmim w=7u l=7u
xin3 rampn topn cap_cmim w=7u l=7u
xin4 rampn topn cap_cmim w=7u l=7u
xin5 rampn topn cap_cmim w=7u l=7u
xin6 rampn topn cap_cmim w=7u l=7u
xin7 rampn topn cap_cmim w=7u l=7u
xin8 rampn topn cap_cmim w=7u l=7u
xgn1 topn vssa cap_cmim w=7u l=7u
xgn2 topn vssa cap_cmim w=7u l=7u
xgn3 topn vssa cap_cmim w=7u l=7u
xgn4 topn vssa cap_cmim w=7u l=7u
xgn5 topn vssa cap_cmim w=7u l=7u
xgn6 topn vssa cap_cmim w=7u l=7u
xgn7 topn vssa cap_cmim w=7u l=7u
xgn8 topn vssa cap_cmim w=7u l=7u
xgn9 topn vssa cap_cmim w=7u l=7u
xgn10 topn vssa cap_cmim w=7u l=7u
xgn11 topn vssa cap_cmim w=7u l=7u
xgn12 topn vssa cap_cmim w=7u l=7u
xgn13 topn vssa cap_cmim w=7u l=7u
xgn14 topn vssa cap_cmim w=7u l=7u
xgn15 topn vssa cap_cmim w=7u l=7u
xgn16 topn vssa cap_cmim w=7u l=7u
xpn topn vssa cparasitic C=37f

* top plates held at the ramp-phase common mode until just before PRE
vtcm tcm 0 0.11
vhold hold 0 pwl(0 1 {tpre-2n} 1 {tpre-2n+tedge} 0)
shp topp tcm hold 0 swhold
shn topn tcm hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=100 roff=1e14

.save v(topp) v(topn) v(run) v(pre) v(rampp) v(rampn) i(vdd) i(vicmp) i(vitdc)
.save @n.xdut.xmr1.nsg13_lv_nmos[vds] @n.xdut.xmr1.nsg13_lv_nmos[vdss]
.save @n.xdut.xmr2.nsg13_lv_nmos[vds] @n.xdut.xmr2.nsg13_lv_nmos[vdss]
.save @n.xdut.xmr9.nsg13_lv_nmos[vds] @n.xdut.xmr9.nsg13_lv_nmos[vdss]
.save @n.xdut.xmr10.nsg13_lv_nmos[vds] @n.xdut.xmr10.nsg13_lv_nmos[vdss]
.save @n.xdut.xmq5.nsg13_lv_pmos[vds] @n.xdut.xmq5.nsg13_lv_pmos[vdss]
.save @n.xdut.xmq6.nsg13_lv_pmos[vds] @n.xdut.xmq6.nsg13_lv_pmos[vdss]
.save @n.xdut.xmq13.nsg13_lv_pmos[vds] @n.xdut.xmq13.nsg13_lv_pmos[vdss]
.save @n.xdut.xmq14.nsg13_lv_pmos[vds] @n.xdut.xmq14.nsg13_lv_pmos[vdss]

.control

foreach code 0 15 8
  alterparam tcode=$code
  reset
  tran 10p 66n
  linearize
  let vd = v(topp) - v(topn)
  let half = vddv/2

  * RUN edge at the cell pin, then the 24-LSB window from the TDC start
  let wr = (time gt trun-2n)*(time lt trun+2n)
  let trx = trun - 2n + (mean(wr*(v(run) lt half))*length(time))*10p
  let t0 = trx + 1.5n
  let x = (time - t0)*1e9
  let tw = 19.2

  * least-squares line; the second pass spans exactly 24 LSB at the fitted slope
  repeat 2
    let w = (x ge 0)*(x le tw)
    let sw = (mean(w)*length(time))
    let sx = (mean(w*x)*length(time))
    let sy = (mean(w*vd)*length(time))
    let sxx = (mean(w*x*x)*length(time))
    let sxy = (mean(w*x*vd)*length(time))
    let b = (sw*sxy - sx*sy)/(sw*sxx - sx*sx)
    let a = (sy - b*sx)/sw
    let tw = 0.046875/abs(b)
  end
  let slope_now = b*1e3
  set slope$code = $&slope_now
end

let dev = w*(vd - a - b*x)
let inl = vecmax(abs(dev))*1e3
echo "inl_mv = $&inl"
let slope0 = $slope0
let slope8 = $slope8
let slope15 = $slope15
echo "slope_mv_per_ns = $&slope8"
echo "slope_trim0 = $&slope0"
echo "slope_trim15 = $&slope15"
let step_pct = 100*(slope15 - slope0)/(15*slope8)
let span_lo_pct = 100*(slope0/slope8 - 1)
let span_hi_pct = 100*(slope15/slope8 - 1)
echo "trim_step_pct = $&step_pct"
echo "trim_low_pct = $&span_lo_pct"
echo "trim_high_pct = $&span_hi_pct"
let window_ns = tw
echo "window_ns = $&window_ns"

* pre-step, differential at the top plates
let vrest = (mean((vd)*(time ge tpre-0.5n-5p)*(time lt tpre-0.5n+5p))*length(time))
let vpre = (mean((vd)*(time ge trx-0.1n-5p)*(time lt trx-0.1n+5p))*length(time))
let prestep = (vpre - vrest)*1e3
echo "pre_step_mv = $&prestep"
* 3 ns after the falling edge at the cell pins
let vback = (mean((vd)*(time ge tend+3.1n-5p)*(time lt tend+3.1n+5p))*length(time))
let rest_err = (vback - vrest)*1e3
echo "rest_error_mv = $&rest_err"

* headroom of cascodes and followers at the window start and at 30 ns of ramp
let ta = t0
let tb = trx + 30n
let hmin = 1e6
let ha = (mean((@n.xdut.xmr1.nsg13_lv_nmos[vds] - @n.xdut.xmr1.nsg13_lv_nmos[vdss])*(time ge ta-5p)*(time lt ta+5p))*length(time))*1e3
let hb = (mean((@n.xdut.xmr1.nsg13_lv_nmos[vds] - @n.xdut.xmr1.nsg13_lv_nmos[vdss])*(time ge tb-5p)*(time lt tb+5p))*length(time))*1e3
echo "headroom_mr1_start_mv = $&ha"
echo "headroom_mr1_end_mv = $&hb"
let hmin = min(hmin, min(ha, hb))
let ha = (mean((@n.xdut.xmr2.nsg13_lv_nmos[vds] - @n.xdut.xmr2.nsg13_lv_nmos[vdss])*(time ge ta-5p)*(time lt ta+5p))*length(time))*1e3
let hb = (mean((@n.xdut.xmr2.nsg13_lv_nmos[vds] - @n.xdut.xmr2.nsg13_lv_nmos[vdss])*(time ge tb-5p)*(time lt tb+5p))*length(time))*1e3
echo "headroom_mr2_start_mv = $&ha"
echo "headroom_mr2_end_mv = $&hb"
let hmin = min(hmin, min(ha, hb))
let ha = (mean((@n.xdut.xmr9.nsg13_lv_nmos[vds] - @n.xdut.xmr9.nsg13_lv_nmos[vdss])*(time ge ta-5p)*(time lt ta+5p))*length(time))*1e3
let hb = (mean((@n.xdut.xmr9.nsg13_lv_nmos[vds] - @n.xdut.xmr9.nsg13_lv_nmos[vdss])*(time ge tb-5p)*(time lt tb+5p))*length(time))*1e3
echo "headroom_mr9_start_mv = $&ha"
echo "headroom_mr9_end_mv = $&hb"
let hmin = min(hmin, min(ha, hb))
let ha = (mean((@n.xdut.xmr10.nsg13_lv_nmos[vds] - @n.xdut.xmr10.nsg13_lv_nmos[vdss])*(time ge ta-5p)*(time lt ta+5p))*length(time))*1e3
let hb = (mean((@n.xdut.xmr10.nsg13_lv_nmos[vds] - @n.xdut.xmr10.nsg13_lv_nmos[vdss])*(time ge tb-5p)*(time lt tb+5p))*length(time))*1e3
echo "headroom_mr10_start_mv = $&ha"
echo "headroom_mr10_end_mv = $&hb"
let hmin = min(hmin, min(ha, hb))
let ha = (mean((@n.xdut.xmq5.nsg13_lv_pmos[vds] - @n.xdut.xmq5.nsg13_lv_pmos[vdss])*(time ge ta-5p)*(time lt ta+5p))*length(time))*1e3
let hb = (mean((@n.xdut.xmq5.nsg13_lv_pmos[vds] - @n.xdut.xmq5.nsg13_lv_pmos[vdss])*(time ge tb-5p)*(time lt tb+5p))*length(time))*1e3
echo "headroom_mq5_start_mv = $&ha"
echo "headroom_mq5_end_mv = $&hb"
let hmin = min(hmin, min(ha, hb))
let ha = (mean((@n.xdut.xmq6.nsg13_lv_pmos[vds] - @n.xdut.xmq6.nsg13_lv_pmos[vdss])*(time ge ta-5p)*(time lt ta+5p))*length(time))*1e3
let hb = (mean((@n.xdut.xmq6.nsg13_lv_pmos[vds] - @n.xdut.xmq6.nsg13_lv_pmos[vdss])*(time ge tb-5p)*(time lt tb+5p))*length(time))*1e3
echo "headroom_mq6_start_mv = $&ha"
echo "headroom_mq6_end_mv = $&hb"
let hmin = min(hmin, min(ha, hb))
let ha = (mean((@n.xdut.xmq13.nsg13_lv_pmos[vds] - @n.xdut.xmq13.nsg13_lv_pmos[vdss])*(time ge ta-5p)*(time lt ta+5p))*length(time))*1e3
let hb = (mean((@n.xdut.xmq13.nsg13_lv_pmos[vds] - @n.xdut.xmq13.nsg13_lv_pmos[vdss])*(time ge tb-5p)*(time lt tb+5p))*length(time))*1e3
echo "headroom_mq13_start_mv = $&ha"
echo "headroom_mq13_end_mv = $&hb"
let hmin = min(hmin, min(ha, hb))
let ha = (mean((@n.xdut.xmq14.nsg13_lv_pmos[vds] - @n.xdut.xmq14.nsg13_lv_pmos[vdss])*(time ge ta-5p)*(time lt ta+5p))*length(time))*1e3
let hb = (mean((@n.xdut.xmq14.nsg13_lv_pmos[vds] - @n.xdut.xmq14.nsg13_lv_pmos[vdss])*(time ge tb-5p)*(time lt tb+5p))*length(time))*1e3
echo "headroom_mq14_start_mv = $&ha"
echo "headroom_mq14_end_mv = $&hb"
let hmin = min(hmin, min(ha, hb))
echo "headroom_min_mv = $&hmin"

* bias outputs and supply
let wa = (time ge 10n)*(time lt 60n)
let icmp = (mean(wa*i(vicmp))*length(time))/(mean(wa)*length(time))*1e6
let itdc = (mean(wa*i(vitdc))*length(time))/(mean(wa)*length(time))*1e6
let idd = -(mean(wa*i(vdd))*length(time))/(mean(wa)*length(time))*1e6
echo "i_cmp_ua = $&icmp"
echo "i_tdc_ua = $&itdc"
echo "idd_ua = $&idd"
.endc
.end

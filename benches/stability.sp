ramp generator loop gains: the V-to-I loop broken at RF, the VRN flipped follower broken at RV

vdd vdda 0 {vdd}
vss vssa 0 0
vrefs vrefs 0 0.789
rref vrefs vref1 50
lref vref1 vref 10n
xcref vref vssa cap_cmim w=81.6u l=81.6u

* converter at rest: PRE and RUN low, trim at the nominal code 22
vlo lo 0 0
vhi hi 0 {vdd}
xbpre pre lo vdda vssa sg13g2_buf_2
xbrun run lo vdda vssa sg13g2_buf_2
xbt5 trim5 lo vdda vssa sg13g2_buf_2
xbt4 trim4 hi vdda vssa sg13g2_buf_2
xbt3 trim3 lo vdda vssa sg13g2_buf_2
xbt2 trim2 hi vdda vssa sg13g2_buf_2
xbt1 trim1 hi vdda vssa sg13g2_buf_2
xbt0 trim0 lo vdda vssa sg13g2_buf_2

xdut vref pre run trim5 trim4 trim3 trim2 trim1 trim0 rampp rampn ib_cmp ib_tdc vdda vssa ramp

xdc dcmp dcmp vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
vicmp dcmp ib_cmp 0
xdt dtdc dtdc vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
vitdc dtdc ib_tdc 0
* C-DAC injection load, lumped: 8C in series with 16.5C
xlp rampp vssa cap_cmim w=14.8u l=14.8u
xln rampn vssa cap_cmim w=14.8u l=14.8u

* RF is opened by alter below; DC closes through lbreak, AC enters through cbreak
* (cbrk2 is 1 uF: with 1 F the VRN loop read garbage above 0.4 MHz at fast_hot, a pivoting
* trap; 1 uF is still below 0.2 ohm at 1 MHz against the 1 kH break)
lbreak xdut.x xdut.fb 1k
cbreak xdut.fb inj 1
vinj inj 0 dc 0 ac 1
* RV likewise; its source is off until the second run
lbrk2 xdut.va xdut.vag 1k
cbrk2 xdut.vag inj2 1u
vinj2 inj2 0 dc 0 ac 0

.control
* DC operating point from the solver alone, no supply ramp: the bias must land in its one state
op
let opicmp = i(vicmp)*1e6
let opidd = -i(vdd)*1e6
let opfb = (v(xdut.fb) - v(vref))*1e3
let oppg = v(xdut.pg)
echo "op_i_cmp_ua = $&opicmp"
echo "op_idd_ua = $&opidd"
echo "op_fb_error_mv = $&opfb"
echo "op_pg_v = $&oppg"
alter n.xdut.xrf.nr1 m=1e-12
ac dec 100 1k 10g
let loop = -v(xdut.x)/v(xdut.fb)
let mag = abs(loop)
let phdeg = cph(loop)*180/pi
let a0 = db(mag[0])
let above = mag ge 1
let pmv = 180 + phdeg + 1000*(1 - above)
let pm = vecmin(pmv)
let ugf = vecmax(frequency*above)/1e6
let pm1 = pm
set pmbias = $&pm
echo "loop_gain_db = $&a0"
echo "ugf_mhz = $&ugf"
echo "bias_phase_margin_deg = $&pm1"
alter n.xdut.xrf.nr1 m=1
alter n.xdut.xrv.nr1 m=1e-12
alter @vinj[acmag]=0
alter @vinj2[acmag]=1
ac dec 100 1k 10g
let loop = -v(xdut.va)/v(xdut.vag)
let mag = abs(loop)
let phdeg = cph(loop)*180/pi
let a0 = db(mag[0])
let above = mag ge 1
let pmv = 180 + phdeg + 1000*(1 - above)
let pm2 = vecmin(pmv)
let ugf = vecmax(frequency*above)/1e6
echo "vrn_loop_gain_db = $&a0"
echo "vrn_ugf_mhz = $&ugf"
echo "vrn_phase_margin_deg = $&pm2"
let pm1 = $pmbias
let pm = min(pm1, pm2)
echo "phase_margin_deg = $&pm"
.endc
.end

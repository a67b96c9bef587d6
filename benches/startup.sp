ramp generator bias start-up from a cold supply ramp

.param tramp=1u tstop=3u

* VDDA rises from 0 in 1 us, VREF is present from the start
vdd vdda 0 pwl(0 0 {tramp} {vdd})
vss vssa 0 0
vrefs vrefs 0 0.789
rref vrefs vref1 50
lref vref1 vref 10n
xcref vref vssa cap_cmim w=81.6u l=81.6u

* converter at rest, trim at the nominal code 22; the buffers ride on the same supply
vlo lo 0 0
xbpre pre lo vdda vssa sg13g2_buf_2
xbrun run lo vdda vssa sg13g2_buf_2
xbt5 trim5 lo vdda vssa sg13g2_buf_2
xbt4 trim4 vdda vdda vssa sg13g2_buf_2
xbt3 trim3 lo vdda vssa sg13g2_buf_2
xbt2 trim2 vdda vdda vssa sg13g2_buf_2
xbt1 trim1 vdda vdda vssa sg13g2_buf_2
xbt0 trim0 lo vdda vssa sg13g2_buf_2

xdut vref pre run trim5 trim4 trim3 trim2 trim1 trim0 rampp rampn ib_cmp ib_tdc vdda vssa ramp

xdc dcmp dcmp vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
vicmp dcmp ib_cmp 0
xdt dtdc dtdc vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
vitdc dtdc ib_tdc 0
xlp rampp vssa cap_cmim w=14.8u l=14.8u
xln rampn vssa cap_cmim w=14.8u l=14.8u

.csparam tramp={tramp}
.save i(vicmp) i(vitdc) v(xdut.su) v(xdut.pg) v(vdda)
.save @n.xdut.xmr1.nsg13_lv_nmos[ids] @n.xdut.xmq5.nsg13_lv_pmos[ids] @n.xdut.xmp0.nsg13_lv_pmos[ids]

.control
tran 1n 3u uic
linearize
let icmp = i(vicmp)
let itdc = i(vitdc)
let iramp_p = @n.xdut.xmr1.nsg13_lv_nmos[ids]
let iramp_n = abs(@n.xdut.xmq5.nsg13_lv_pmos[ids])
let iref = abs(@n.xdut.xmp0.nsg13_lv_pmos[ids])
* final value: mean of the last 100 ns; then the last instant more than 2% off it
let wend = time ge 2.9u
let last = 0
let final = mean(icmp*wend)/mean(wend)
let last = max(last, vecmax(time*(abs(icmp/final - 1) gt 0.02)))
let final = mean(itdc*wend)/mean(wend)
let last = max(last, vecmax(time*(abs(itdc/final - 1) gt 0.02)))
let final = mean(iramp_p*wend)/mean(wend)
let last = max(last, vecmax(time*(abs(iramp_p/final - 1) gt 0.02)))
let final = mean(iramp_n*wend)/mean(wend)
let last = max(last, vecmax(time*(abs(iramp_n/final - 1) gt 0.02)))
let final = mean(iref*wend)/mean(wend)
let last = max(last, vecmax(time*(abs(iref/final - 1) gt 0.02)))
let ready = max(last - tramp, 0)*1e9
let kick = vecmax(v(xdut.su))
let su_end = mean(v(xdut.su)*wend)/mean(wend)*1e3
let ib_end = mean(icmp*wend)/mean(wend)*1e6
let settle = last*1e9
echo "ready_ns = $&ready"
echo "settled_from_zero_ns = $&settle"
echo "startup_kick_v = $&kick"
echo "startup_idle_mv = $&su_end"
echo "i_cmp_final_ua = $&ib_end"
.endc
.end

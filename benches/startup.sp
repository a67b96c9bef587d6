ramp generator bias and TDC delay-locked loop start-up from a cold supply ramp, loop node from 0 and from the rail

.param tramp=1u tstop=2.6u

* VDDA rises from 0 in 1 us, VREF is present from the start
vdd vdda 0 pwl(0 0 {tramp} {vdd})
vss vssa 0 0
vrefs vrefs 0 0.789
rref vrefs vref1 50
lref vref1 vref 10n
xcref vref vssa cap_cmim w=81.6u l=81.6u

* converter at rest (SAMPLE high, tracking), trim at the nominal code 22; the buffers ride on the same supply
vlo lo 0 0
xbpre pre lo vdda vssa sg13g2_buf_2
xbrun run lo vdda vssa sg13g2_buf_2
xbsam sample vdda vdda vssa sg13g2_buf_2
xbt5 trim5 lo vdda vssa sg13g2_buf_2
xbt4 trim4 vdda vdda vssa sg13g2_buf_2
xbt3 trim3 lo vdda vssa sg13g2_buf_2
xbt2 trim2 vdda vdda vssa sg13g2_buf_2
xbt1 trim1 vdda vdda vssa sg13g2_buf_2
xbt0 trim0 lo vdda vssa sg13g2_buf_2

xdut vref pre run sample trim5 trim4 trim3 trim2 trim1 trim0 rampp rampn ib_cmp ib_tdc vdda vssa ramp

xdc dcmp dcmp vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
vicmp dcmp ib_cmp 0
* the TDC on the ramp's IB_TDC sink; CLK at 20 MHz through a kit buffer from the start; the TDC
* at rest (CLR high, START low) as between conversions
vitdc ib_tdc_t ib_tdc 0
vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p 24.9n 50n)
xbk clk clk_s vdda vssa sg13g2_buf_2
xtdc lo lo done vdda clk q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ib_tdc_t vdda vssa vdda tdc
xlp rampp vssa cap_cmim w=14.8u l=14.8u
xln rampn vssa cap_cmim w=14.8u l=14.8u

* the loop node's start: 0 with every node (first run), or the rail's final value (second run,
* through this source's switch, open after 1 ns)
vrail rail 0 {vdd}
vrh railh 0 0
.model hsw sw vt=0.5 vh=0 ron=1 roff=1e15
srail xtdc.vc rail railh 0 hsw

.csparam tramp={tramp} tstop={tstop}
.save i(vicmp) i(vitdc) v(xdut.su) v(xdut.pg) v(vdda)
.save v(xtdc.vc) v(xtdc.vbm) v(xtdc.vbr) v(xtdc.pt) v(xtdc.e) v(xtdc.rf) v(xtdc.pre)
.save @n.xdut.xmr1.nsg13_lv_nmos[ids] @n.xdut.xmq5.nsg13_lv_pmos[ids] @n.xdut.xmp0.nsg13_lv_pmos[ids]

.control
set num_threads=1
foreach start 0 1
  if $start eq 1
    alter @vrh[pwl] = [ 0 1 1n 1 1.1n 0 ]
  end
  * 1 ns maximum step: the lock is judged per 200 ns update and against 2% of Td (a 50 ps step
  * cost more than 18 CPU minutes a run)
  tran 1n 2.6u 0 1n uic
  linearize
  let icmp = i(vicmp)
  let itdc = i(vitdc)
  let iramp_p = @n.xdut.xmr1.nsg13_lv_nmos[ids]
  let iramp_n = abs(@n.xdut.xmq5.nsg13_lv_pmos[ids])
  let iref = abs(@n.xdut.xmp0.nsg13_lv_pmos[ids])
  * final value: mean of the last 100 ns; then the last instant more than 2% off it
  let wend = time ge (tstop - 100n)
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
  let last_ramp = last
  * TDC: the main line's starve bias within 4 mV of its final value (about 2% of Td at 4.85 /V),
  * and the replica's phase error below 1 ns (2% of the 50 ns it locks to) at every update after
  let vbm = v(xtdc.vbm)
  let final = mean(vbm*wend)/mean(wend)
  let tvbm = vecmax(time*(abs(vbm - final) gt 4e-3))
  meas tran trel when v(xtdc.pre)=0.6 fall=last
  let tlast_pe = trel
  * updates: rising edges of the detector's reference flop E; a replica edge missing until
  * the detector's reset reads as far
  let ev = v(xtdc.e) gt 0.6
  let nup = mean(ev[1,length(ev)-1] gt ev[0,length(ev)-2]) * (length(ev) - 1)
  let k = 1
  let pe_last = 0
  while k le nup
    meas tran te when v(xtdc.e)=0.6 rise=$&k
    if te lt (tstop - 150n)
      let tw = te - 55n
      let rfbefore = v(xtdc.rf)[floor(te / 1n) - 1]
      meas tran tr when v(xtdc.rf)=0.6 rise=1 td=$&tw
      let pe = tr - te
      let far = abs(pe) gt 1e-9
      let tlast_pe = tlast_pe + (te - tlast_pe) * far * (te gt tlast_pe)
      let ten = te*1e9
      let pen = pe*1e9
      let pe_last = pen
      echo "tdc update at $&ten ns: phase error $&pen ns"
    end
    let k = k + 1
  end
  let lock = max(max(tvbm, tlast_pe) - tramp, 0)*1e9
  let ready = max(max(last, max(tvbm, tlast_pe)) - tramp, 0)*1e9
  let rel = (trel - tramp)*1e9
  let vcend = mean(v(xtdc.vc)*wend)/mean(wend)
  if $start eq 0
    set lock0 = "$&lock"
    set ready0 = "$&ready"
    echo "tdc_lock_from_0_ns = $&lock"
    echo "tdc_preset_release_ns = $&rel"
    echo "tdc_last_pe_from_0_ns = $&pe_last"
    echo "vc_final_from_0_v = $&vcend"
    let kick = vecmax(v(xdut.su))
    let su_end = mean(v(xdut.su)*wend)/mean(wend)*1e3
    let ib_end = mean(icmp*wend)/mean(wend)*1e6
    let settle = last_ramp*1e9
    echo "settled_from_zero_ns = $&settle"
    echo "startup_kick_v = $&kick"
    echo "startup_idle_mv = $&su_end"
    echo "i_cmp_final_ua = $&ib_end"
  else
    echo "tdc_lock_from_rail_ns = $&lock"
    echo "tdc_last_pe_from_rail_ns = $&pe_last"
    echo "vc_final_from_rail_v = $&vcend"
    let ready = max(ready, $ready0)
    let lock = max(lock, $lock0)
    echo "tdc_lock_ns = $&lock"
    echo "ready_ns = $&ready"
  end
end
rusage time
.endc
.end

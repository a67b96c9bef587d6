ramp generator bias and TDC delay-locked loop start-up from a cold supply ramp, loop node from 0 and from the rail

.param tramp=1u tstop=1.9u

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

* the loop's nodes at the start: 0 with every node (first run), or at the rail (second run:
* VC, VBM and VBR tied to VDDA through these switches for the first 0.7 us of the supply ramp,
* so that the preset starts from the rail)
vrh railh 0 0
.model hsw sw vt=0.5 vh=0 ron=1 roff=1e15
src xtdc.vc vdda railh 0 hsw
srm xtdc.vbm vdda railh 0 hsw
srr xtdc.vbr vdda railh 0 hsw

* KLU; reltol 1e-3: the replica's 72-stage delay at a held VC reads 1.28 / 0.58 / -0.40 ns
* from T at reltol 1e-4 / 5e-4 / 1e-3 (204 / 101 / 59 CPU s for three launches), and the loop locks
* to the phase error of its own run, so the lock time is what this bench reads
.options klu reltol=1e-3
.csparam tramp={tramp} tstop={tstop}
.save i(vicmp) i(vitdc) v(xdut.su) v(vdda)
.save v(xtdc.vc) v(xtdc.vbm) v(xtdc.vbr) v(xtdc.e) v(xtdc.rf) v(xtdc.pre) v(xtdc.acq)
.save @n.xdut.xmr1.nsg13_lv_nmos[ids] @n.xdut.xmq5.nsg13_lv_pmos[ids] @n.xdut.xmp0.nsg13_lv_pmos[ids]

.control
set num_threads=1
foreach start 0 1
  if $start eq 1
    alter @vrh[pwl] = [ 0 1 0.7u 1 0.701u 0 ]
  end
  * 1 ns largest step: the loop acts once per 100 or 200 ns update and is judged against 2% of
  * its 50 ns; the step control still resolves each replica and clock edge
  tran 1n $&tstop 0 1n uic
  rusage time
  * updates, on the simulator's own points: rising edges of the detector's reference flop E;
  * a replica edge missing until the detector's reset reads as far
  meas tran trel when v(xtdc.pre)=0.6 fall=last
  meas tran tacq when v(xtdc.acq)=0.6 fall=last
  let tlast_pe = trel
  let ev = v(xtdc.e) gt 0.6
  let nrise = mean(ev[1,length(ev)-1] gt ev[0,length(ev)-2]) * (length(ev) - 1)
  let k = 1
  let pe_last = 100
  while k le nrise
    meas tran te when v(xtdc.e)=0.6 rise=$&k
    if te gt 0
      if te lt (tstop - 110n)
        let tw = te - 48n
        meas tran tr when v(xtdc.rf)=0.6 rise=1 td=$&tw
        let pe = tr - te
        let far = abs(pe) gt 1e-9
        let tlast_pe = tlast_pe + (te - tlast_pe) * far * (te gt tlast_pe)
        meas tran vcu find v(xtdc.vc) at=$&te
        meas tran vbmu find v(xtdc.vbm) at=$&te
        let ten = te*1e9
        let pen = pe*1e9
        echo "tdc update at $&ten ns: phase error $&pen ns, VC $&vcu V, VBM $&vbmu V"
        let pe_last = pen
      end
    end
    let te = 0
    let k = k + 1
  end
  * the linearized plot below holds no scalars: keep these as variables
  set tlast_pe_s = "$&tlast_pe"
  set pe_last_s = "$&pe_last"
  set trel_s = "$&trel"
  set tacq_s = "$&tacq"
  linearize
  * bias currents as their mean over one CLK period (50 points of the 1 ns grid), so that the
  * loop's switching edges, which kick IB_TDC through the pump mirrors' gates, are not read as
  * bias; final value: mean of the last 100 ns; then the last instant more than 2% off it
  let nt = length(time)
  let idx = vector(nt)
  let wend = time ge (tstop - 100n)
  let ta = time[50, nt - 1]
  let last = 0
  let lasti = 0
  foreach cur 1 2 3 4 5
    if $cur eq 1
      set cname = icmp
      let x = i(vicmp)
    end
    if $cur eq 2
      set cname = itdc
      let x = i(vitdc)
    end
    if $cur eq 3
      set cname = iramp_p
      let x = @n.xdut.xmr1.nsg13_lv_nmos[ids]
    end
    if $cur eq 4
      set cname = iramp_n
      let x = abs(@n.xdut.xmq5.nsg13_lv_pmos[ids])
    end
    if $cur eq 5
      set cname = iref
      let x = abs(@n.xdut.xmp0.nsg13_lv_pmos[ids])
    end
    let cs = avg(x) * (idx + 1)
    let xa = (cs[50, nt - 1] - cs[0, nt - 51]) / 50
    let final = mean(x*wend)/mean(wend)
    let lc = vecmax(ta*(abs(xa/final - 1) gt 0.02))
    let lci = vecmax(time*(abs(x/final - 1) gt 0.02))
    let last = max(last, lc)
    let lasti = max(lasti, lci)
    let lcn = lc*1e9
    let lcin = lci*1e9
    let fua = final*1e6
    echo "$cname: final $&fua uA, period mean within 2% from $&lcn ns, instantaneous from $&lcin ns"
  end
  let last_ramp = last
  * TDC: the main line's starve bias within 4 mV of its final value (about 2% of Td at 4.85 /V),
  * and the replica's phase error below 1 ns (2% of the 50 ns it locks to) at every update after
  * VBM is judged against the loop node's mean over the last 100 ns (the lock point: no DC
  * current flows in RM), not against its own, which may still be moving
  let vbm = v(xtdc.vbm)
  let final = mean(v(xtdc.vc)*wend)/mean(wend)
  let tvbm = vecmax(time*(abs(vbm - final) gt 4e-3))
  let tlast_pe = $tlast_pe_s
  let pe_last = $pe_last_s
  let trel = $trel_s
  let tacq = $tacq_s
  * a loop whose last update is still off by more than 1 ns has not locked: its lock time is the
  * whole run
  let unlocked = abs(pe_last) gt 1
  let lock = max(max(tvbm, tlast_pe) - tramp, 0)*1e9
  let lock = lock + (tstop*1e9 - lock) * unlocked
  let ready = max(max(last, max(tvbm, tlast_pe)) - tramp, 0)*1e9
  let ready = ready + (tstop*1e9 - ready) * unlocked
  let rel = (trel - tramp)*1e9
  let acqend = (tacq - tramp)*1e9
  let vcend = final
  let vbmend = mean(vbm*wend)/mean(wend)
  if $start eq 0
    set lock0 = "$&lock"
    set ready0 = "$&ready"
    echo "tdc_lock_from_0_ns = $&lock"
    echo "tdc_preset_release_ns = $&rel"
    echo "tdc_acq_end_ns = $&acqend"
    echo "tdc_last_pe_from_0_ns = $&pe_last"
    echo "vc_final_from_0_v = $&vcend"
    echo "vbm_final_from_0_v = $&vbmend"
    let kick = vecmax(v(xdut.su))
    let su_end = mean(v(xdut.su)*wend)/mean(wend)*1e3
    let ib_end = mean(i(vicmp)*wend)/mean(wend)*1e6
    let settle = (last_ramp - tramp)*1e9
    let settlei = (lasti - tramp)*1e9
    echo "settled_from_zero_ns = $&settle"
    echo "settled_instantaneous_from_zero_ns = $&settlei"
    echo "startup_kick_v = $&kick"
    echo "startup_idle_mv = $&su_end"
    echo "i_cmp_final_ua = $&ib_end"
  else
    echo "tdc_lock_from_rail_ns = $&lock"
    echo "tdc_acq_end_from_rail_ns = $&acqend"
    echo "tdc_last_pe_from_rail_ns = $&pe_last"
    echo "vc_final_from_rail_v = $&vcend"
    echo "vbm_final_from_rail_v = $&vbmend"
    let ready = max(ready, $ready0)
    let lock = max(lock, $lock0)
    echo "tdc_lock_ns = $&lock"
    echo "ready_ns = $&ready"
  end
  destroy
end
rusage time
.endc
.end

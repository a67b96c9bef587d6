tdc bench: DLL lock point, locked stage delay at the corner and at 1.2 V 27 C, split between conversions, codes, clear time, supply current

* supplies: cell rails, and a separate one for the bench logic so idd is the cell alone
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlog vlog 0 {vdd}

* KLU: from the all-zero start plain Newton fails at slow_cold, and the default sparse
* solver's gmin stepping then drives the rppd feeds past the r3_cmc model's vmax into NaN;
* KLU's gmin stepping converges
.options rshunt=1e12 klu

* ramp block sink on IB_TDC (ideal in a block bench)
iib IB_TDC 0 10u

* CLK at 20 MHz, rising at 2 ns + k x 50 ns; controls through kit buffers, 100 ps edges, 50 ns periods.
* The divider starts with A = B = 0, so the replica launches on the first CLK edge (period 0) and
* again in period 4; periods 1 to 3 are conversions without a launch.
* period 0: no STOP (overflow), START held past CLR so CLR alone clears the line
* period 1: STOP 11.9 ns after START; period 2: STOP before START (underflow)
* period 3: STOP 16.1 ns after START; both after tap 11 (five stages of start delay, then 12 of the line)
vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p 24.9n 50n)
vclr clr_s 0 pulse(0 {vdd} 0 100p 100p 15n 50n)
vstart start_s 0 pulse(0 {vdd} 20n 100p 100p 30.4n 50n)
vstop stop_s 0 pwl(0 0 81.9n 0 82.0n {vdd} 99.5n {vdd} 99.6n 0 112n 0 112.1n {vdd} 149.5n {vdd} 149.6n 0
+ 186.1n 0 186.2n {vdd} 199.5n {vdd} 199.6n 0)
xbk CLK clk_s vlog 0 sg13g2_buf_2
xbc CLR clr_s vlog 0 sg13g2_buf_2
xbs START start_s vlog 0 sg13g2_buf_2
xbp STOP stop_s vlog 0 sg13g2_buf_2

xdut START STOP DONE CLR CLK Q23 Q22 Q21 Q20 Q19 Q18 Q17 Q16 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 IB_TDC vdda 0 vddd tdc

* The loop node and the main line's bias node are held at VPC through a whole lock-finding run
* (HOLDALL high), the replica's bias node left on its feed from VC, so that the replica's own
* kick on it counts as in the loop (with it held too, the closed loop's first update read 0.5 ns
* off at fast_hot); all three are held for the first nanosecond of the closed-loop run (HOLD).
* The power-up preset is over (PT at the rail). The lock from a cold start is the startup bench's.
vpc pc 0 0.6
vhold hold 0 pwl(0 1 1n 1 1.1n 0)
vholdall holdall 0 1
.model hsw sw vt=0.5 vh=0 ron=1 roff=1e15
shc xdut.vc pc hold 0 hsw
shm xdut.vbm pc hold 0 hsw
shr xdut.vbr pc hold 0 hsw
sac xdut.vc pc holdall 0 hsw
sam xdut.vbm pc holdall 0 hsw
.ic v(xdut.pt)={vdd}

* next stage: one kit cell input on every output
xq0 nq0 Q0 vlog 0 sg13g2_inv_1
xq1 nq1 Q1 vlog 0 sg13g2_inv_1
xq2 nq2 Q2 vlog 0 sg13g2_inv_1
xq3 nq3 Q3 vlog 0 sg13g2_inv_1
xq4 nq4 Q4 vlog 0 sg13g2_inv_1
xq5 nq5 Q5 vlog 0 sg13g2_inv_1
xq6 nq6 Q6 vlog 0 sg13g2_inv_1
xq7 nq7 Q7 vlog 0 sg13g2_inv_1
xq8 nq8 Q8 vlog 0 sg13g2_inv_1
xq9 nq9 Q9 vlog 0 sg13g2_inv_1
xq10 nq10 Q10 vlog 0 sg13g2_inv_1
xq11 nq11 Q11 vlog 0 sg13g2_inv_1
xq12 nq12 Q12 vlog 0 sg13g2_inv_1
xq13 nq13 Q13 vlog 0 sg13g2_inv_1
xq14 nq14 Q14 vlog 0 sg13g2_inv_1
xq15 nq15 Q15 vlog 0 sg13g2_inv_1
xq16 nq16 Q16 vlog 0 sg13g2_inv_1
xq17 nq17 Q17 vlog 0 sg13g2_inv_1
xq18 nq18 Q18 vlog 0 sg13g2_inv_1
xq19 nq19 Q19 vlog 0 sg13g2_inv_1
xq20 nq20 Q20 vlog 0 sg13g2_inv_1
xq21 nq21 Q21 vlog 0 sg13g2_inv_1
xq22 nq22 Q22 vlog 0 sg13g2_inv_1
xq23 nq23 Q23 vlog 0 sg13g2_inv_1
xqd nqd DONE vlog 0 sg13g2_inv_1

.save v(START) v(CLR) v(DONE) i(vdda) i(vddd) v(vddd)
.save v(xdut.e) v(xdut.rf) v(xdut.vc) v(xdut.vbm) v(xdut.vbr) v(xdut.rin) v(xdut.rt[3]) v(xdut.rt[15])
.save v(nq0) v(xdut.tap[0]) v(xdut.x[0])
.save v(nq1) v(xdut.tap[1]) v(xdut.x[1])
.save v(nq2) v(xdut.tap[2]) v(xdut.x[2])
.save v(nq3) v(xdut.tap[3]) v(xdut.x[3])
.save v(nq4) v(xdut.tap[4]) v(xdut.x[4])
.save v(nq5) v(xdut.tap[5]) v(xdut.x[5])
.save v(nq6) v(xdut.tap[6]) v(xdut.x[6])
.save v(nq7) v(xdut.tap[7]) v(xdut.x[7])
.save v(nq8) v(xdut.tap[8]) v(xdut.x[8])
.save v(nq9) v(xdut.tap[9]) v(xdut.x[9])
.save v(nq10) v(xdut.tap[10]) v(xdut.x[10])
.save v(nq11) v(xdut.tap[11]) v(xdut.x[11])
.save v(nq12) v(xdut.tap[12]) v(xdut.x[12])
.save v(nq13) v(xdut.tap[13]) v(xdut.x[13])
.save v(nq14) v(xdut.tap[14]) v(xdut.x[14])
.save v(nq15) v(xdut.tap[15]) v(xdut.x[15])
.save v(nq16) v(xdut.tap[16]) v(xdut.x[16])
.save v(nq17) v(xdut.tap[17]) v(xdut.x[17])
.save v(nq18) v(xdut.tap[18]) v(xdut.x[18])
.save v(nq19) v(xdut.tap[19]) v(xdut.x[19])
.save v(nq20) v(xdut.tap[20]) v(xdut.x[20])
.save v(nq21) v(xdut.tap[21]) v(xdut.x[21])
.save v(nq22) v(xdut.tap[22]) v(xdut.x[22])
.save v(nq23) v(xdut.tap[23]) v(xdut.x[23])

.control
set num_threads=1
* Maximum step 50 ps in every run: with 1 ns the main line's Td came out 0.5% longer in the
* period with the replica running than in the others, with its bias node held by an ideal
* source, because the replica's edges set the time step there; at 50 ps the periods agree
* within 0.004% at the same CPU time (the replica's edges set the step anyway).

* ---- lock point, at the corner (pass 0) and at 1.2 V 27 C (pass 1). In a short run the
* loop's nodes are held at a trial VC, CLR is released after 1 ns and START rises at 2 ns, so
* the main line and the replica (launched on the first CLK edge) run at once. The replica's
* phase error at the update, pe = (72-stage delay) - T, is extrapolated from its first 16 taps
* (RIN to RT[3], then 68 stages at the mean delay of RT[3] to RT[15]): the launch and the
* reference edge pass through the same flop and buffer types, so their offsets cancel, and the
* closed-loop run below prints the phase error that is left. At the corner a trial at 0.6 V,
* one 40 mV towards lock, then two secant steps on the replica's relative speed T / (T + pe),
* near linear in the starve current; at test a trial at the corner's lock point, one 20 mV
* towards lock and one secant step. The main line runs in the last trial only; its Td at lock
* is that trial's, scaled by T / (T + pe).
let vd = @vdda[dc]
foreach pass 0 1
  if $pass eq 0
    set vk0 = 0.6
    set dv = 0.04
    set last = 3
  else
    alter vdda dc=1.2
    alter vddd dc=1.2
    alter vlog dc=1.2
    option temp=27
    let vd = 1.2
    set vk0 = "$vlock_corner"
    set dv = 0.02
    set last = 2
  end
  alter @vclr[pulse] = [ 0 $&vd 0 100e-12 100e-12 1e-9 50e-9 ]
  alter vholdall dc=1
  set vcur = "$vk0"
  foreach k 0 1 2 3
    if $k le $last
      if $k eq 1
        let vnew = $vk0 + $dv * (2 * ($pe0 gt 0) - 1)
        set vcur = "$&vnew"
      end
      if $k ge 2
        let s0 = 50e-9 / (50e-9 + $pe0)
        let s1 = 50e-9 / (50e-9 + $pe1)
        let vnew = $vk1 + (1 - s1) * ($vk1 - $vk0) / (s1 - s0)
        set vcur = "$&vnew"
      end
      alter vpc dc=$vcur
      * the main line runs in the last trial only, which also runs the whole replica to the
      * detector: its phase error is the flops' (E, RF), not extrapolated
      if $k eq $last
        alter @vstart[pulse] = [ 0 $&vd 2e-9 100e-12 100e-12 30.4e-9 50e-9 ]
        tran 5p 60n 0 50p
      else
        alter @vstart[pulse] = [ 0 $&vd 40e-9 100e-12 100e-12 30.4e-9 50e-9 ]
        tran 5p 22n 0 50p
      end
      let vth = v(vddd)[0] / 2
      meas tran t0 when v(xdut.rin)=$&vth rise=1
      meas tran t3 when v(xdut.rt[3])=$&vth rise=1
      meas tran t15 when v(xdut.rt[15])=$&vth rise=1
      let pe = (t3 - t0) + 68 * (t15 - t3) / 12 - 50e-9
      let pen = pe * 1e12
      echo "tdc lock search, pass $pass: VC = $vcur V, replica phase error $&pen ps (extrapolated)"
      if $k eq $last
        meas tran ta when v(xdut.tap[0])=$&vth rise=1
        meas tran tb when v(xdut.tap[23])=$&vth rise=1
        meas tran te when v(xdut.e)=$&vth rise=1
        meas tran tr when v(xdut.rf)=$&vth rise=1
        let tdk = (tb - ta) / 23
        set td1 = "$&tdk"
        * the whole line's phase error, and VC moved by it along the last secant slope
        let pefull = tr - te
        let slope = ($pe1 - $pe0) / ($vk1 - $vk0)
        let vfix = $vcur - pefull / slope
        let pen = pefull * 1e12
        echo "tdc lock search, pass $pass: VC = $vcur V, replica phase error $&pen ps (whole line)"
        set pe_full = "$&pefull"
        set v_fixed = "$&vfix"
      end
      if $k ge 1
        set vk0 = "$vk1"
        set pe0 = "$pe1"
      end
      set vk1 = "$vcur"
      set pe1 = "$&pe"
      if $k eq 0
        set pe0 = "$&pe"
      end
      destroy
    end
  end
  rusage time
  set vk2 = "$v_fixed"
  set pe2 = "$pe_full"
  set td2 = "$td1"
  let tdl = $td2 * 50e-9 / (50e-9 + $pe2) * 1e9
  let pel = $pe2 * 1e12
  if $pass eq 0
    set vlock_corner = "$vk2"
    set pe_corner = "$&pel"
    set td_corner = "$&tdl"

    * ---- closed loop at the corner from the lock point: released after 1 ns, the update
    * at the CLK edge of 52 ns, four conversions (periods 0 to 3, the replica running in 0) ----
    alter @vclr[pulse] = [ 0 $&vd 0 100e-12 100e-12 15e-9 50e-9 ]
    alter @vstart[pulse] = [ 0 $&vd 20e-9 100e-12 100e-12 30.4e-9 50e-9 ]
    alter vholdall dc=0
    alter vpc dc=$vlock_corner
    tran 5p 200n 0 50p
    let vth = v(vddd)[0] / 2
    * Td of each conversion over taps 0 to 11, before any STOP of the code pattern
    let tdp = unitvec(4)
    foreach p 0 1 2 3
      let tw = $p * 50e-9 + 19e-9
      meas tran ta when v(xdut.tap[0])=$&vth rise=1 td=$&tw
      meas tran tb when v(xdut.tap[11])=$&vth rise=1 td=$&tw
      let tdp[$p] = (tb - ta) / 11
    end
    let td_loop_ns = mean(tdp) * 1e9
    let td_even_ns = (tdp[0] + tdp[2]) / 2 * 1e9
    let td_odd_ns = (tdp[1] + tdp[3]) / 2 * 1e9
    * split: the four conversions less their straight-line trend (the bias nodes settling from
    * the held start, at most a few tenths of a percent over 200 ns; no pattern that repeats
    * with the launch cycle), then even against odd conversions and the replica's period against
    * the other three, the larger; td_spread_pct is the raw spread, trend included
    let ip = vector(4) - 1.5
    let tdm = mean(tdp)
    let slope = mean(ip * (tdp - tdm)) * 4 / 5
    let res = tdp - tdm - slope * ip
    let sp_eo = abs((res[0] + res[2]) / 2 - (res[1] + res[3]) / 2)
    let sp_launch = abs(res[0] - (res[1] + res[2] + res[3]) / 3)
    let td_split_pct = 100 * max(sp_eo, sp_launch) / tdm
    let td_spread_pct = 100 * (vecmax(tdp) - vecmin(tdp)) / tdm
    let td_trend_pct = 100 * slope / tdm
    let td_p0_ns = tdp[0] * 1e9
    let td_p1_ns = tdp[1] * 1e9
    let td_p2_ns = tdp[2] * 1e9
    let td_p3_ns = tdp[3] * 1e9
    meas tran te when v(xdut.e)=$&vth rise=1 td=40n
    meas tran tr when v(xdut.rf)=$&vth rise=1 td=40n
    let pe_loop_ps = (tr - te) * 1e12
    let vc_end = v(xdut.vc)[length(time) - 1]
    let vbm_end = v(xdut.vbm)[length(time) - 1]
    let vbr_end = v(xdut.vbr)[length(time) - 1]

    echo "td_p0_ns = $&td_p0_ns"
    echo "td_p1_ns = $&td_p1_ns"
    echo "td_p2_ns = $&td_p2_ns"
    echo "td_p3_ns = $&td_p3_ns"
    echo "td_loop_ns = $&td_loop_ns"
    echo "td_even_ns = $&td_even_ns"
    echo "td_odd_ns = $&td_odd_ns"
    echo "td_split_pct = $&td_split_pct"
    echo "td_spread_pct = $&td_spread_pct"
    echo "td_trend_pct_per_period = $&td_trend_pct"
    echo "pe_loop_ps = $&pe_loop_ps"
    echo "vc_end_v = $&vc_end"
    echo "vbm_end_v = $&vbm_end"
    echo "vbr_end_v = $&vbr_end"
    * codes, clear time and current on a 5 ps grid
    linearize
    let vth = v(vddd)[0] / 2
    let step = 5e-12
    let tcross = unitvec(24)
    let i1 = 20e-9 / step
    let i2 = 49e-9 / step
    foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
      let vt = "xdut.tap[$j]"
      let tcross[$j] = 20e-9 + mean(vt[i1,i2] lt vth) * (i2 - i1) * step
    end
    let dly = tcross[1,23] - tcross[0,22]
    let td_min_ns = vecmin(dly) * 1e9
    let td_max_ns = vecmax(dly) * 1e9
    let tstart = 20e-9 + mean(v(START)[i1,i2] lt vth) * (i2 - i1) * step
    let tdone = 20e-9 + mean(v(DONE)[i1,i2] lt vth) * (i2 - i1) * step
    let done_ns = (tdone - tstart) * 1e9
    * codes: count of Q high just before each CLR
    let f_over = 0
    let f_mid = 0
    let f_under = 0
    let f_hi = 0
    foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
      let vq = "nq$j"
      let f_over = f_over + (vq[49.8e-9 / step] lt vth)
      let f_mid = f_mid + (vq[99.8e-9 / step] lt vth)
      let f_under = f_under + (vq[149.8e-9 / step] lt vth)
      let f_hi = f_hi + (vq[199.8e-9 / step] lt vth)
    end
    * clear: CLR at 50 ns with START still high; last of DONE, Q and stage nodes back
    let j1 = 50e-9 / step
    let j2 = 60e-9 / step
    let tclr = 50e-9 + mean(v(CLR)[j1,j2] lt vth) * (j2 - j1) * step
    let tlast = 50e-9 + mean(v(DONE)[j1,j2] gt vth) * (j2 - j1) * step
    foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
      let vq = "nq$j"
      let vx = "xdut.x[$j]"
      let tq = 50e-9 + mean(vq[j1,j2] lt vth) * (j2 - j1) * step
      let tx = 50e-9 + mean(vx[j1,j2] lt vth) * (j2 - j1) * step
      let tlast = tlast + (tq - tlast) * (tq gt tlast)
      let tlast = tlast + (tx - tlast) * (tx gt tlast)
    end
    let clr_ns = (tlast - tclr) * 1e9
    * supply current of the cell, VDDA and VDDD, over one whole launch cycle (periods 0 to 3)
    let k1 = 2e-9 / step
    let k2 = 199e-9 / step
    let idd_ua = -mean(i(vdda)[k1,k2] + i(vddd)[k1,k2]) * 1e6
    echo "td_min_ns = $&td_min_ns"
    echo "td_max_ns = $&td_max_ns"
    echo "done_ns = $&done_ns"
    echo "f_under = $&f_under"
    echo "f_mid = $&f_mid"
    echo "f_hi = $&f_hi"
    echo "f_over = $&f_over"
    echo "clr_ns = $&clr_ns"
    echo "idd_ua = $&idd_ua"
  else
    set vlock_test = "$vk2"
    set pe_test = "$&pel"
    set td_test = "$&tdl"
  end
end
let td_ns = $td_corner
let td_test_ns = $td_test
let td_drift_pct = 100 * (td_ns / td_test_ns - 1)
echo "vlock_v = $vlock_corner"
echo "vlock_test_v = $vlock_test"
echo "pe_lock_ps = $pe_corner"
echo "pe_lock_test_ps = $pe_test"
echo "td_ns = $&td_ns"
echo "td_test_ns = $&td_test_ns"
echo "td_drift_pct = $&td_drift_pct"
rusage time
.endc
.end

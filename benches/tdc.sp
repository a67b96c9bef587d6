tdc bench: locked stage delay at the corner and at 1.2 V 27 C, conversion split by replica launch, codes, clear time, supply current

* supplies: cell rails, and a separate one for the bench logic so idd is the cell alone
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlog vlog 0 {vdd}

* the ss operating point does not converge without a DC path on every node
* KLU: at slow_cold the default sparse solver ends the operating point in NaN (the DLL's
* loop node and resistor feeds); KLU converges
.options rshunt=1e12 klu

* ramp block sink on IB_TDC (ideal in a block bench)
iib IB_TDC 0 10u

* CLK at 20 MHz, rising at 2 ns + k x 50 ns; controls through kit buffers, 100 ps edges, 50 ns periods
* period 0: no STOP (overflow), START held past CLR so CLR alone clears the line
* period 1: STOP 8.4 ns after START; period 2: STOP before START (underflow)
* period 3: STOP 12.6 ns after START; period 4: no STOP
* the replica launches on one of the four CLK edges (the divider's phase comes from the operating point)
vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p 24.9n 50n)
vclr clr_s 0 pulse(0 {vdd} 0 100p 100p 15n 50n)
vstart start_s 0 pulse(0 {vdd} 20n 100p 100p 30.4n 50n)
vstop stop_s 0 pwl(0 0 78.4n 0 78.5n {vdd} 99.5n {vdd} 99.6n 0 112n 0 112.1n {vdd} 149.5n {vdd} 149.6n 0
+ 182.6n 0 182.7n {vdd} 199.5n {vdd} 199.6n 0)
xbk CLK clk_s vlog 0 sg13g2_buf_2
xbc CLR clr_s vlog 0 sg13g2_buf_2
xbs START start_s vlog 0 sg13g2_buf_2
xbp STOP stop_s vlog 0 sg13g2_buf_2

xdut START STOP DONE CLR CLK Q23 Q22 Q21 Q20 Q19 Q18 Q17 Q16 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 IB_TDC vdda 0 vddd tdc

* the loop starts at its lock point: the loop node and both line bias nodes are held at the values
* of a locked run (the DLL's own lock from the preset is in benches/startup.sp) for the first
* nanosecond, then released; the power-up preset is over (PT at the rail)
.param vtt=0.5760 vss=0.6550 vff=0.5090 vss27=0.6150 vff27=0.4900
.param vlock={vdd < 1.14 ? vss : (vdd > 1.26 ? vff : vtt)}
.param vlock27={vdd < 1.14 ? vss27 : (vdd > 1.26 ? vff27 : vtt)}
.csparam vlock27={vlock27}
vpc pc 0 {vlock}
vpm pm 0 {vlock}
vpr pr 0 {vlock}
vhold hold 0 pwl(0 1 1n 1 1.1n 0)
.model hsw sw vt=0.5 vh=0 ron=1 roff=1e15
shc xdut.vc pc hold 0 hsw
shm xdut.vbm pm hold 0 hsw
shr xdut.vbr pr hold 0 hsw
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
.save v(xdut.rin) v(xdut.e) v(xdut.rf) v(xdut.vc) v(xdut.vbm) v(xdut.vbr)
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
* ---- at this corner's supply and temperature ----
* 0.5 ns maximum step: edges are held by the truncation-error control, the 5 ps linearized grid
* serves only the code, clear and current measures below
tran 5p 260n 0 1n
linearize
let vth = v(vddd)[0] / 2

* locked stage delay in periods 1 to 4 (period 0 follows the release of the held nodes), from
* crossings interpolated on the grid
let tdp = unitvec(4)
foreach p 0 1 2 3
  let tw = $p * 50e-9 + 69e-9
  meas tran ta when v(xdut.tap[0])=$&vth rise=1 td=$&tw
  meas tran tb when v(xdut.tap[23])=$&vth rise=1 td=$&tw
  let tdp[$p] = (tb - ta) / 23
end
* the period in which the replica runs: the launch at the CLK edge 2 ns into it
meas tran tl when v(xdut.rin)=$&vth rise=1 td=50n
let lp = floor((tl - 51e-9) / 50e-9)
let tdl = tdp[lp]
* worst difference to a period without a launch
let dw = 0
foreach p 0 1 2 3
  let d = (tdl - tdp[$p]) * (lp ne $p)
  let dw = dw + (d - dw) * (abs(d) gt abs(dw))
end
let td_ns = mean(tdp) * 1e9
let td_split_pct = 100 * dw / (tdl - dw)
* phase error at that launch's update: replica edge minus reference edge
let tw = tl + 20n
meas tran tre when v(xdut.e)=$&vth rise=1 td=$&tw
meas tran trf when v(xdut.rf)=$&vth rise=1 td=$&tw
let pe_ps = (trf - tre) * 1e12
let lp_echo = lp + 1

* codes, clear time and current on the 5 ps grid
let step = 5e-12
let tcross = unitvec(24)
let i1 = 20e-9 / step
let i2 = 49e-9 / step
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let vt = "xdut.tap[$k]"
  let tcross[$k] = 20e-9 + mean(vt[i1,i2] lt vth) * (i2 - i1) * step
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
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let vq = "nq$k"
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
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let vq = "nq$k"
  let vx = "xdut.x[$k]"
  let tq = 50e-9 + mean(vq[j1,j2] lt vth) * (j2 - j1) * step
  let tx = 50e-9 + mean(vx[j1,j2] lt vth) * (j2 - j1) * step
  let tlast = tlast + (tq - tlast) * (tq gt tlast)
  let tlast = tlast + (tx - tlast) * (tx gt tlast)
end
let clr_ns = (tlast - tclr) * 1e9

* supply current of the cell, VDDA and VDDD, over one whole launch cycle (periods 1 to 4)
let k1 = 52e-9 / step
let k2 = 252e-9 / step
let idd_ua = -mean(i(vdda)[k1,k2] + i(vddd)[k1,k2]) * 1e6
let vc_end = v(xdut.vc)[length(time) - 1]
let vbm_end = v(xdut.vbm)[length(time) - 1]
let vbr_end = v(xdut.vbr)[length(time) - 1]
set tdcorner = "$&td_ns"
echo "td_split_pct = $&td_split_pct"
echo "launch_period = $&lp_echo"
echo "pe_ps = $&pe_ps"
echo "td_min_ns = $&td_min_ns"
echo "td_max_ns = $&td_max_ns"
echo "done_ns = $&done_ns"
echo "f_under = $&f_under"
echo "f_mid = $&f_mid"
echo "f_hi = $&f_hi"
echo "f_over = $&f_over"
echo "clr_ns = $&clr_ns"
echo "idd_ua = $&idd_ua"
echo "vc_end_v = $&vc_end"
echo "vbm_end_v = $&vbm_end"
echo "vbr_end_v = $&vbr_end"

* ---- the same cell at 1.2 V and 27 C, this corner's process, from its own lock point ----
alter vdda dc=1.2
alter vddd dc=1.2
alter vlog dc=1.2
alter vpc dc=$&vlock27
alter vpm dc=$&vlock27
alter vpr dc=$&vlock27
option temp=27
tran 5p 256n 0 1n
let tdq = unitvec(4)
foreach p 0 1 2 3
  let tw = $p * 50e-9 + 69e-9
  meas tran ta when v(xdut.tap[0])=0.6 rise=1 td=$&tw
  meas tran tb when v(xdut.tap[23])=0.6 rise=1 td=$&tw
  let tdq[$p] = (tb - ta) / 23
end
meas tran tl when v(xdut.rin)=0.6 rise=1 td=50n
let tw = tl + 20n
meas tran tre when v(xdut.e)=0.6 rise=1 td=$&tw
meas tran trf when v(xdut.rf)=0.6 rise=1 td=$&tw
let pe_test_ps = (trf - tre) * 1e12
let td_test_ns = mean(tdq) * 1e9
let td_ns = $tdcorner
let td_drift_pct = 100 * (td_ns / td_test_ns - 1)
let vc27_end = v(xdut.vc)[length(time) - 1]

echo "td_ns = $&td_ns"
echo "td_test_ns = $&td_test_ns"
echo "td_drift_pct = $&td_drift_pct"
echo "pe_test_ps = $&pe_test_ps"
echo "vc27_end_v = $&vc27_end"
.endc
.end

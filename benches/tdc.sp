tdc bench: stage delay, codes at known START-to-STOP intervals, clear time and supply current

* supplies: cell rails, and a separate one for the bench logic so idd is the cell alone
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlog vlog 0 {vdd}

* the ss operating point does not converge without a DC path on every node
.options rshunt=1e12

* ramp block sink on IB_TDC (ideal in a block bench)
iib IB_TDC 0 10u

* controls through kit buffers, 100 ps edges, 50 ns periods
* period 1: no STOP (overflow), START held past CLR so CLR alone clears the line
* period 2: STOP 8.4 ns after START; period 3: STOP before START (underflow)
* period 4: STOP 12.6 ns after START
vclr clr_s 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 50n 0 50.1n {vdd} 65n {vdd} 65.1n 0
+ 100n 0 100.1n {vdd} 115n {vdd} 115.1n 0 150n 0 150.1n {vdd} 165n {vdd} 165.1n 0)
vstart start_s 0 pwl(0 0 20n 0 20.1n {vdd} 50.5n {vdd} 50.6n 0 70n 0 70.1n {vdd} 99n {vdd} 99.1n 0
+ 120n 0 120.1n {vdd} 149n {vdd} 149.1n 0 170n 0 170.1n {vdd} 199n {vdd} 199.1n 0)
vstop stop_s 0 pwl(0 0 78.4n 0 78.5n {vdd} 99.5n {vdd} 99.6n 0 112n 0 112.1n {vdd} 149.5n {vdd} 149.6n 0
+ 182.6n 0 182.7n {vdd} 199.5n {vdd} 199.6n 0)
xbc CLR clr_s vlog 0 sg13g2_buf_2
xbs START start_s vlog 0 sg13g2_buf_2
xbp STOP stop_s vlog 0 sg13g2_buf_2

xdut START STOP DONE CLR Q23 Q22 Q21 Q20 Q19 Q18 Q17 Q16 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 IB_TDC vdda 0 vddd tdc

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
tran 5p 200n
linearize
* 5 ps grid: index = t / 5 ps
let vth = v(vddd)[100] / 2
let step = 5e-12

* stage delays, overflow period (taps rise once after START at 20 ns)
let i1 = 20e-9 / step
let i2 = 49e-9 / step
let tcross = unitvec(24)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let vt = "xdut.tap[$k]"
  let tcross[$k] = 20e-9 + mean(vt[i1,i2] lt vth) * (i2 - i1) * step
end
let dly = tcross[1,23] - tcross[0,22]
let td_ns = (tcross[23] - tcross[0]) / 23 * 1e9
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

* supply current of the cell, VDDA and VDDD, over the mid-code period
let k1 = 50e-9 / step
let k2 = 100e-9 / step
let idd_ua = -mean(i(vdda)[k1,k2] + i(vddd)[k1,k2]) * 1e6

echo "td_ns = $&td_ns"
echo "td_min_ns = $&td_min_ns"
echo "td_max_ns = $&td_max_ns"
echo "done_ns = $&done_ns"
echo "f_under = $&f_under"
echo "f_mid = $&f_mid"
echo "f_hi = $&f_hi"
echo "f_over = $&f_over"
echo "clr_ns = $&clr_ns"
echo "idd_ua = $&idd_ua"
.endc
.end

ramp generator into the C-DAC load with the comparator and the TDC on it: recovery from the SAR kicks at rest, handover, differential top-plate ramp linearity over the converter's fine window, slope per trim code, slope drift, trim search over R x C, pre-step, headroom

.param tpre=22n tend=64n tedge=100p
.param thold=5n tk3=7n tk2=10n tk1=13n tk0=16n
.param tclk=2n tclr=3n
* nominal code 22: 78 base units + 22 = 100 units of 1 percent each
.param tcode=22
* top plates sampled 24 LSB apart: with the pre-step the ramp crosses zero about 3 LSB past the
* 24-LSB span, so the comparator's input sweeps the span's range and it decides after the span
.param vres=46.875m
.csparam vddv={vdd} tpre={tpre} tend={tend}
.csparam tk3={tk3} tk2={tk2} tk1={tk1} tk0={tk0}

* ramp and stand-in on VDDA; comparator and TDC on their own rails so that idd stays the ramp's
vdd vdda 0 {vdd}
vss vssa 0 0
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}

* bench reference through its package and board; 0.789 V as at the top level
vrefs vrefs 0 0.789
rref vrefs vref1 50
lref vref1 vref 10n
xcref vref vssa cap_cmim w=81.6u l=81.6u

* PRE, RUN and START as the control logic makes them
vpre pres 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd} {tend} {vdd} {tend+tedge} 0)
vconv convs 0 {vdd}
xbpre prel pres vddd vssa sg13g2_buf_2
xbconv conv convs vddd vssa sg13g2_buf_2
xapre pre conv prel vddd vssa sg13g2_and2_1
xdr1 run1 pre vddd vssa sg13g2_dlygate4sd3_1
xdr2 run2 run1 vddd vssa sg13g2_dlygate4sd3_1
xdr3 run run2 vddd vssa sg13g2_dlygate4sd3_1
xw run 0 cparasitic c=10f
xds runl run vddd vssa sg13g2_dlygate4sd1_1
xast start runl run vddd vssa sg13g2_and2_1
* SAMPLE low: the SAR kicks and the ramp are converting phases
vsam sams 0 0
xbsam sample sams vdda vssa sg13g2_buf_2
* one code source, so that a DC sweep walks all 64 codes; bit k of the code drives TRIM[k]
vcode code 0 {tcode}
bt5 t5s 0 v={vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bt4 t4s 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bt3 t3s 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bt2 t2s 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bt1 t1s 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bt0 t0s 0 v={vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
xbt5 trim5 t5s vdda vssa sg13g2_buf_2
xbt4 trim4 t4s vdda vssa sg13g2_buf_2
xbt3 trim3 t3s vdda vssa sg13g2_buf_2
xbt2 trim2 t2s vdda vssa sg13g2_buf_2
xbt1 trim1 t1s vdda vssa sg13g2_buf_2
xbt0 trim0 t0s vdda vssa sg13g2_buf_2

xdut vref pre run sample trim5 trim4 trim3 trim2 trim1 trim0 rampp rampn ibc ibt vdda vssa ramp

* R x C of this corner against tt at 27 C: a copy of R0 on 0.789 V, one 7x7 ramp-cap unit on AC
xrt rt vssa vssa rppd w=0.5u l=151u
vrt rt 0 0.789
xct ct vssa cap_cmim w=7.0e-6 l=7.0e-6
vct ct 0 dc 0 ac 1

* bias currents into the comparator and the TDC
vicmp ib_cmp ibc 0
vitdc ib_tdc ibt 0

* comparator on the top plates, latch idle; CT_OUT is the TDC's STOP
vlow low 0 0
xcmp topp topn low sample outp outn valid ct_out ib_cmp vddc vssa comparator
xwct ct_out 0 cparasitic c=10f

* TDC: CLR before PRE, CLK at 20 MHz launching the replica on its first edge, every output into a gate
vclk clks 0 pulse(0 {vdd} {tclk} 100p 100p 24.9n 50n)
vclr clrs 0 pwl(0 0 {tclr} 0 {tclr+tedge} {vdd} {tclr+2n} {vdd} {tclr+2n+tedge} 0)
xbclk clk clks vddd vssa sg13g2_buf_2
xbclr clr clrs vddd vssa sg13g2_buf_2
xtdc start ct_out done clr clk q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3
+ q2 q1 q0 ib_tdc vddc vssa vddd tdc
xq0 nq0 q0 vddd vssa sg13g2_inv_1
xq1 nq1 q1 vddd vssa sg13g2_inv_1
xq2 nq2 q2 vddd vssa sg13g2_inv_1
xq3 nq3 q3 vddd vssa sg13g2_inv_1
xq4 nq4 q4 vddd vssa sg13g2_inv_1
xq5 nq5 q5 vddd vssa sg13g2_inv_1
xq6 nq6 q6 vddd vssa sg13g2_inv_1
xq7 nq7 q7 vddd vssa sg13g2_inv_1
xq8 nq8 q8 vddd vssa sg13g2_inv_1
xq9 nq9 q9 vddd vssa sg13g2_inv_1
xq10 nq10 q10 vddd vssa sg13g2_inv_1
xq11 nq11 q11 vddd vssa sg13g2_inv_1
xq12 nq12 q12 vddd vssa sg13g2_inv_1
xq13 nq13 q13 vddd vssa sg13g2_inv_1
xq14 nq14 q14 vddd vssa sg13g2_inv_1
xq15 nq15 q15 vddd vssa sg13g2_inv_1
xq16 nq16 q16 vddd vssa sg13g2_inv_1
xq17 nq17 q17 vddd vssa sg13g2_inv_1
xq18 nq18 q18 vddd vssa sg13g2_inv_1
xq19 nq19 q19 vddd vssa sg13g2_inv_1
xq20 nq20 q20 vddd vssa sg13g2_inv_1
xq21 nq21 q21 vddd vssa sg13g2_inv_1
xq22 nq22 q22 vddd vssa sg13g2_inv_1
xq23 nq23 q23 vddd vssa sg13g2_inv_1
xqd nqd done vddd vssa sg13g2_inv_1
* loop node held at the lock point found below; VBM and VBR follow it through their resistors
vvc xtdc.vc 0 0.6

* C-DAC stand-in, one side: 8C injection from RAMP, 8C 4C 2C 1C switched from VREF to VSSA,
* 1C flip held at VSSA, 0.5C top-plate parasitic; every unit its own instance
.subckt kload top ramp k3 k2 k1 k0 vref vdda vssa
xc1 ramp top cap_cmim w=7u l=7u
xc2 ramp top cap_cmim w=7u l=7u
xc3 ramp top cap_cmim w=7u l=7u
xc4 ramp top cap_cmim w=7u l=7u
xc5 ramp top cap_cmim w=7u l=7u
xc6 ramp top cap_cmim w=7u l=7u
xc7 ramp top cap_cmim w=7u l=7u
xc8 ramp top cap_cmim w=7u l=7u
xc9 b3 top cap_cmim w=7u l=7u
xc10 b3 top cap_cmim w=7u l=7u
xc11 b3 top cap_cmim w=7u l=7u
xc12 b3 top cap_cmim w=7u l=7u
xc13 b3 top cap_cmim w=7u l=7u
xc14 b3 top cap_cmim w=7u l=7u
xc15 b3 top cap_cmim w=7u l=7u
xc16 b3 top cap_cmim w=7u l=7u
xc17 b2 top cap_cmim w=7u l=7u
xc18 b2 top cap_cmim w=7u l=7u
xc19 b2 top cap_cmim w=7u l=7u
xc20 b2 top cap_cmim w=7u l=7u
xc21 b1 top cap_cmim w=7u l=7u
xc22 b1 top cap_cmim w=7u l=7u
xc23 b0 top cap_cmim w=7u l=7u
xc24 vssa top cap_cmim w=7u l=7u
xcp top vssa cparasitic C=37f
* bottom-plate switches as in the C-DAC: 3u PMOS to VREF, 1.5u NMOS to VSSA a unit
xi3 g3 k3 vdda vssa sg13g2_inv_4
xmp3 b3 g3 vref vref sg13_lv_pmos w=24u l=0.13u ng=8 m=1
xmn3 b3 g3 vssa vssa sg13_lv_nmos w=12.0u l=0.13u ng=8 m=1
xi2 g2 k2 vdda vssa sg13g2_inv_4
xmp2 b2 g2 vref vref sg13_lv_pmos w=12u l=0.13u ng=4 m=1
xmn2 b2 g2 vssa vssa sg13_lv_nmos w=6.0u l=0.13u ng=4 m=1
xi1 g1 k1 vdda vssa sg13g2_inv_4
xmp1 b1 g1 vref vref sg13_lv_pmos w=6u l=0.13u ng=2 m=1
xmn1 b1 g1 vssa vssa sg13_lv_nmos w=3.0u l=0.13u ng=2 m=1
xi0 g0 k0 vdda vssa sg13g2_inv_4
xmp0 b0 g0 vref vref sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xmn0 b0 g0 vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
.ends

* SAR steps at rest, both sides at once: 8C, 4C, 2C, 1C bottom plates from VREF to VSSA
vk3 k3 0 pwl(0 {vdd} {tk3} {vdd} {tk3+tedge} 0)
vk2 k2 0 pwl(0 {vdd} {tk2} {vdd} {tk2+tedge} 0)
vk1 k1 0 pwl(0 {vdd} {tk1} {vdd} {tk1+tedge} 0)
vk0 k0 0 pwl(0 {vdd} {tk0} {vdd} {tk0+tedge} 0)
xlp topp rampp k3 k2 k1 k0 vref vdda vssa kload
xln topn rampn k3 k2 k1 k0 vref vdda vssa kload

* top plates sampled about 0.58 V, so that after the 15 units they sit at the ramp-phase CM
vtcp tcp 0 {0.58+vres/2}
vtcn tcn 0 {0.58-vres/2}
vhold hold 0 pwl(0 1 {thold} 1 {thold+tedge} 0)
shp topp tcp hold 0 swhold
shn topn tcn hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=100 roff=1e14

.save v(xdut.ns1) v(xdut.nsd) v(xdut.vcp) v(topp) v(topn) v(run) v(pre) v(rampp) v(rampn) i(vdd) i(vicmp) i(vitdc) v(xdut.cp) v(xdut.cn) v(xdut.vrn)
.save v(ct_out) v(xtdc.tap[0]) v(xtdc.tap[23]) v(xtdc.rin) v(xtdc.rt[3]) v(xtdc.rt[15]) v(xtdc.e) v(xtdc.rf)
.save @n.xdut.xmr1.nsg13_lv_nmos[ids] @n.xdut.xmq5.nsg13_lv_pmos[ids] i(vrt) i(vct)
.save @n.xdut.xmr1.nsg13_lv_nmos[vds] @n.xdut.xmr1.nsg13_lv_nmos[vdss]
.save @n.xdut.xmr2.nsg13_lv_nmos[vds] @n.xdut.xmr2.nsg13_lv_nmos[vdss]
.save @n.xdut.xmr9.nsg13_lv_nmos[vds] @n.xdut.xmr9.nsg13_lv_nmos[vdss]
.save @n.xdut.xmr10.nsg13_lv_nmos[vds] @n.xdut.xmr10.nsg13_lv_nmos[vdss]
.save @n.xdut.xmq5.nsg13_lv_pmos[vds] @n.xdut.xmq5.nsg13_lv_pmos[vdss]
.save @n.xdut.xmq6.nsg13_lv_pmos[vds] @n.xdut.xmq6.nsg13_lv_pmos[vdss]
.save @n.xdut.xmq13.nsg13_lv_nmos[vds] @n.xdut.xmq13.nsg13_lv_nmos[vdss]
.save @n.xdut.xmq14.nsg13_lv_nmos[vds] @n.xdut.xmq14.nsg13_lv_nmos[vdss]

* KLU: the sparse solver takes twice its CPU time with the TDC in the netlist; rshunt lets
* the DC sweep converge at slow_cold (it stopped at code 28 without)
.options klu rshunt=1e12

.control
set vcorner = $&vddv
set havepew = 0
* ---- R x C of this corner: a copy of R0 at the operating point, one ramp-cap unit at 1 MHz
op
let rc_r = 0.789/abs(i(vrt))
set rc_r = $&rc_r
ac lin 1 1meg 1meg
let rc_c = abs(imag(i(vct)))/(2*pi*1e6)
set rc_c = $&rc_c

* ---- ramp current at every trim code, DC, with RUN low (current in the dump): P sink MR1 plus
* N source MQ5; the transient slopes below calibrate it and check that slope follows it
dc vcode 0 63 1
set dcplot = $curplot
let idc = abs(@n.xdut.xmr1.nsg13_lv_nmos[ids]) + abs(@n.xdut.xmq5.nsg13_lv_pmos[ids])

* ---- lock point of the TDC's loop at this corner, as the whole-circuit benches find it: the
* loop node held at a trial VC and the replica launched on the first CLK edge; its phase error
* at the update, pe = (72-stage delay) - T, extrapolated from RIN, RT[3] and RT[15]. A trial at
* 0.6 V, one 40 mV towards lock, secant steps on the replica's relative speed T / (T + pe) (a
* fourth trial where the third misses by more than 100 ps), then the lock point from a last
* secant step. Every run below has the same 50 ps largest step: the line's delay moves 0.5%
* between 10 and 50 ps. The nominal run checks the main line against T/72.
set vk0 = 0.6
set vcur = 0.6
set trial = 1
foreach k 0 1 2 3
  if $k eq 3
    let far = abs($pe1) gt 100e-12
    set trial = "$&far"
  end
  if $trial = 1
    if $k eq 1
      let vnew = $vk0 + 0.04*(2*($pe0 gt 0) - 1)
      set vcur = "$&vnew"
    end
    if $k ge 2
      let s0 = 50e-9/(50e-9 + $pe0)
      let s1 = 50e-9/(50e-9 + $pe1)
      let vnew = $vk1 + (1 - s1)*($vk1 - $vk0)/(s1 - s0)
      set vcur = "$&vnew"
    end
    alter vvc dc=$vcur
    tran 10p 22n 0 50p
    let vth = $vcorner/2
    let t0 = -1
    let t3 = -1
    let t15 = -1
    meas tran t0 when v(xtdc.rin)=$&vth rise=1
    meas tran t3 when v(xtdc.rt[3])=$&vth rise=1
    meas tran t15 when v(xtdc.rt[15])=$&vth rise=1
    if t15 le t3
      echo "ramp: the replica's edge does not reach RT[15] in the trial at VC = $vcur V"
      quit 1
    end
    if t3 le t0
      echo "ramp: the replica does not launch in the trial at VC = $vcur V"
      quit 1
    end
    let pe = (t3 - t0) + 68*(t15 - t3)/12 - 50e-9
    let pen = pe*1e12
    echo "lock search: VC = $vcur V, phase error $&pen ps (extrapolated)"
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
let s0 = 50e-9/(50e-9 + $pe0)
let s1 = 50e-9/(50e-9 + $pe1)
if abs(s1 - s0) lt 1e-6
  echo "ramp: the last two lock trials give the same phase error"
  quit 1
end
let vlock = $vk1 + (1 - s1)*($vk1 - $vk0)/(s1 - s0)
if abs(vlock - $vk1) gt 0.04
  echo "ramp: the lock search does not converge (last step to $&vlock V)"
  quit 1
end
set vlock = "$&vlock"
echo "tdc_vc_v = $vlock"

* ---- transient slope at codes 0 and 63, at the nominal code 22 (kept for the kick,
* handover, INL and headroom figures), and at code 22 again at 1.2 V and 27 C (99), where the
* loop node stays at this corner's lock point: the window's start moves by a fraction of an LSB
foreach code 0 63 22 99
  set vnow = $vcorner
  if $code = 99
    * CPU time so far; reset clears it
    rusage time
    alterparam vdd=1.2
    reset
    option temp=27
    alter vvc dc=$vlock
    set vnow = 1.2
  else
    alter vcode dc=$code
    alter vvc dc=$vlock
  end
  * PRE falls at tend; at TRIM 0 at slow_cold the top plates cross zero about 36 ns after
  * RUN, and CT_OUT rises 2 ns later, before PRE and RUN fall
  if $code = 22
    tran 10p 72n 0 50p
  else
    tran 10p 66n 0 50p
  end
  let half = $vnow/2
  let vd = v(topp) - v(topn)

  * RUN at the cell pin; tap 0 of the TDC, the differential top plate through zero, CT_OUT
  let trx = -1
  let trf = -1
  let ttap0 = -1
  let tz = -1
  let tct = -1
  meas tran trx when v(run)=$&half rise=1
  * only the nominal run follows RUN's fall; the others end while RUN is high
  if $code = 22
    meas tran trf when v(run)=$&half fall=1 td=$&trx
  else
    let trf = time[length(time)-1]
  end
  meas tran ttap0 when v(xtdc.tap[0])=$&half rise=1 td=$&trx
  meas tran tz when vd=0 fall=1 td=$&trx
  meas tran tct when v(ct_out)=$&half rise=1 td=$&trx
  if trx lt 0
    echo "ramp: code $code, RUN does not rise"
    quit 1
  end
  if trf le trx
    echo "ramp: code $code, RUN does not fall in the run"
    quit 1
  end
  if ttap0 le trx
    echo "ramp: code $code, tap 0 of the TDC does not rise"
    quit 1
  end
  if tz le trx
    echo "ramp: code $code, the differential top plate does not cross zero"
    quit 1
  end
  if tct le tz
    echo "ramp: code $code, CT_OUT does not rise after the crossing"
    quit 1
  end
  * the code 0|1 boundary referred to the comparator input: tap 0 less the CT delay
  let ctd = tct - tz
  let tb = ttap0 - ctd
  set trx = "$&trx"
  set trf = "$&trf"
  set tz = "$&tz"
  set tb = "$&tb"
  if $code = 22
    set ctd = "$&ctd"
    * main line's stage delay against T/72; the replica's whole-line phase error
    let ttap23 = -1
    let tpe = -1
    let tpr = -1
    meas tran ttap23 when v(xtdc.tap[23])=$&half rise=1 td=$&trx
    meas tran tpe when v(xtdc.e)=$&half rise=1
    meas tran tpr when v(xtdc.rf)=$&half rise=1
    if ttap23 le ttap0
      echo "ramp: tap 23 of the TDC does not rise"
      quit 1
    end
    let tdm = (ttap23 - ttap0)/23
    set tdm = "$&tdm"
    * more than 0.5% off T/72 voids the window
    let td_err = 100*(tdm/(50e-9/72) - 1)
    if abs(td_err) gt 0.5
      echo "ramp: the TDC's stage delay is $&td_err percent off T/72 at VC = $vlock V"
      quit 1
    end
    if tpe gt 0
      if tpr gt 0
        let pew = (tpr - tpe)*1e12
        set pew = "$&pew"
        set havepew = 1
      end
    end
  end

  linearize
  let vd = v(topp) - v(topn)
  let tstop = time[length(time)-1]
  let trx = $trx
  let trf = $trf
  let t0 = $tb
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
  * the fitted span must lie inside the run
  let span_end = t0 + tw*1e-9 + 0.5n
  if span_end gt tstop
    echo "ramp: code $code, the 24-LSB span ends after the transient"
    quit 1
  end
  * the comparator decides after the span
  let cross_lsb = ($tz - t0)*1e9/tw*24
  if cross_lsb lt 24
    echo "ramp: code $code, the top plate crosses zero inside the span, at $&cross_lsb LSB"
    quit 1
  end
  if $code = 22
    set cross_lsb = "$&cross_lsb"
  end
  let slope_now = abs(b)*1e3
  set slope$code = $&slope_now
  * headroom (Vds - Vdsat) of cascodes and followers at both ends of the span that the TDC
  * uses: the window start and the end of the 24-LSB span plus 2 LSB of over-range. The
  * voltage excursion, not a time, sets it, so every run counts; the nominal code's are printed
  let hta = t0
  let htb = t0 + tw*1e-9*26/24
  if htb gt trf
    echo "ramp: code $code, the span end lies after RUN falls or the run ends"
    quit 1
  end
  let hmin_now = 1e6
  let ha = (mean((@n.xdut.xmr1.nsg13_lv_nmos[vds] - @n.xdut.xmr1.nsg13_lv_nmos[vdss])*(time ge hta-5p)*(time lt hta+5p))*length(time))*1e3
  let hb = (mean((@n.xdut.xmr1.nsg13_lv_nmos[vds] - @n.xdut.xmr1.nsg13_lv_nmos[vdss])*(time ge htb-5p)*(time lt htb+5p))*length(time))*1e3
  let hmin_now = min(hmin_now, min(ha, hb))
  if $code = 22
    set h_mr1_a = $&ha
    set h_mr1_b = $&hb
  end
  let ha = (mean((@n.xdut.xmr2.nsg13_lv_nmos[vds] - @n.xdut.xmr2.nsg13_lv_nmos[vdss])*(time ge hta-5p)*(time lt hta+5p))*length(time))*1e3
  let hb = (mean((@n.xdut.xmr2.nsg13_lv_nmos[vds] - @n.xdut.xmr2.nsg13_lv_nmos[vdss])*(time ge htb-5p)*(time lt htb+5p))*length(time))*1e3
  let hmin_now = min(hmin_now, min(ha, hb))
  if $code = 22
    set h_mr2_a = $&ha
    set h_mr2_b = $&hb
  end
  let ha = (mean((@n.xdut.xmr9.nsg13_lv_nmos[vds] - @n.xdut.xmr9.nsg13_lv_nmos[vdss])*(time ge hta-5p)*(time lt hta+5p))*length(time))*1e3
  let hb = (mean((@n.xdut.xmr9.nsg13_lv_nmos[vds] - @n.xdut.xmr9.nsg13_lv_nmos[vdss])*(time ge htb-5p)*(time lt htb+5p))*length(time))*1e3
  let hmin_now = min(hmin_now, min(ha, hb))
  if $code = 22
    set h_mr9_a = $&ha
    set h_mr9_b = $&hb
  end
  let ha = (mean((@n.xdut.xmr10.nsg13_lv_nmos[vds] - @n.xdut.xmr10.nsg13_lv_nmos[vdss])*(time ge hta-5p)*(time lt hta+5p))*length(time))*1e3
  let hb = (mean((@n.xdut.xmr10.nsg13_lv_nmos[vds] - @n.xdut.xmr10.nsg13_lv_nmos[vdss])*(time ge htb-5p)*(time lt htb+5p))*length(time))*1e3
  let hmin_now = min(hmin_now, min(ha, hb))
  if $code = 22
    set h_mr10_a = $&ha
    set h_mr10_b = $&hb
  end
  let ha = (mean((@n.xdut.xmq5.nsg13_lv_pmos[vds] - @n.xdut.xmq5.nsg13_lv_pmos[vdss])*(time ge hta-5p)*(time lt hta+5p))*length(time))*1e3
  let hb = (mean((@n.xdut.xmq5.nsg13_lv_pmos[vds] - @n.xdut.xmq5.nsg13_lv_pmos[vdss])*(time ge htb-5p)*(time lt htb+5p))*length(time))*1e3
  let hmin_now = min(hmin_now, min(ha, hb))
  if $code = 22
    set h_mq5_a = $&ha
    set h_mq5_b = $&hb
  end
  let ha = (mean((@n.xdut.xmq6.nsg13_lv_pmos[vds] - @n.xdut.xmq6.nsg13_lv_pmos[vdss])*(time ge hta-5p)*(time lt hta+5p))*length(time))*1e3
  let hb = (mean((@n.xdut.xmq6.nsg13_lv_pmos[vds] - @n.xdut.xmq6.nsg13_lv_pmos[vdss])*(time ge htb-5p)*(time lt htb+5p))*length(time))*1e3
  let hmin_now = min(hmin_now, min(ha, hb))
  if $code = 22
    set h_mq6_a = $&ha
    set h_mq6_b = $&hb
  end
  let ha = (mean((@n.xdut.xmq13.nsg13_lv_nmos[vds] - @n.xdut.xmq13.nsg13_lv_nmos[vdss])*(time ge hta-5p)*(time lt hta+5p))*length(time))*1e3
  let hb = (mean((@n.xdut.xmq13.nsg13_lv_nmos[vds] - @n.xdut.xmq13.nsg13_lv_nmos[vdss])*(time ge htb-5p)*(time lt htb+5p))*length(time))*1e3
  let hmin_now = min(hmin_now, min(ha, hb))
  if $code = 22
    set h_mq13_a = $&ha
    set h_mq13_b = $&hb
  end
  let ha = (mean((@n.xdut.xmq14.nsg13_lv_nmos[vds] - @n.xdut.xmq14.nsg13_lv_nmos[vdss])*(time ge hta-5p)*(time lt hta+5p))*length(time))*1e3
  let hb = (mean((@n.xdut.xmq14.nsg13_lv_nmos[vds] - @n.xdut.xmq14.nsg13_lv_nmos[vdss])*(time ge htb-5p)*(time lt htb+5p))*length(time))*1e3
  let hmin_now = min(hmin_now, min(ha, hb))
  if $code = 22
    set h_mq14_a = $&ha
    set h_mq14_b = $&hb
  end
  set hmin$code = $&hmin_now
  if $code = 22
    * the N cascode 30 ns into the ramp, the point used before the span end
    let t30 = trx + 30n
    let h30 = (mean((@n.xdut.xmq6.nsg13_lv_pmos[vds] - @n.xdut.xmq6.nsg13_lv_pmos[vdss])*(time ge t30-5p)*(time lt t30+5p))*length(time))*1e3
    set h_mq6_30 = $&h30
  end
  if $code = 22
    set nomplot = $curplot
  end
end
setplot $nomplot

* kick recovery at rest: each step timed from the top plate's half-way crossing,
* residue = largest |RAMPx - rest| from 1.2 ns after it to the next step
let wr0 = (time ge tk3-0.4n)*(time lt tk3-0.1n)
let rp0 = (mean(wr0*v(rampp))*length(time))/(mean(wr0)*length(time))
let rn0 = (mean(wr0*v(rampn))*length(time))/(mean(wr0)*length(time))
let resmax = 0
let wb = (time ge tk3-0.4n)*(time lt tk3-0.1n)
let tb = (mean(wb*v(topp))*length(time))/(mean(wb)*length(time))
let wa = (time ge tk3+1.5n)*(time lt tk3+1.8n)
let ta = (mean(wa*v(topp))*length(time))/(mean(wa)*length(time))
let ws = (time ge tk3)*(time lt tk3+1n)*(v(topp) gt (ta+tb)/2)
let th = tk3 + (mean(ws)*length(time))*10p
let wk = (time ge th+1.2n)*(time lt tk3+2.9n)
let rp = vecmax(wk*abs(v(rampp)-rp0))*1e3
let rn = vecmax(wk*abs(v(rampn)-rn0))*1e3
let resmax = max(resmax, max(rp, rn))
let kickp = rp
let kickn = rn
let kstep = (tb - ta)*1e3
let wb = (time ge tk2-0.4n)*(time lt tk2-0.1n)
let tb = (mean(wb*v(topp))*length(time))/(mean(wb)*length(time))
let wa = (time ge tk2+1.5n)*(time lt tk2+1.8n)
let ta = (mean(wa*v(topp))*length(time))/(mean(wa)*length(time))
let ws = (time ge tk2)*(time lt tk2+1n)*(v(topp) gt (ta+tb)/2)
let th = tk2 + (mean(ws)*length(time))*10p
let wk = (time ge th+1.2n)*(time lt tk2+2.9n)
let rp = vecmax(wk*abs(v(rampp)-rp0))*1e3
let rn = vecmax(wk*abs(v(rampn)-rn0))*1e3
let resmax = max(resmax, max(rp, rn))
let wb = (time ge tk1-0.4n)*(time lt tk1-0.1n)
let tb = (mean(wb*v(topp))*length(time))/(mean(wb)*length(time))
let wa = (time ge tk1+1.5n)*(time lt tk1+1.8n)
let ta = (mean(wa*v(topp))*length(time))/(mean(wa)*length(time))
let ws = (time ge tk1)*(time lt tk1+1n)*(v(topp) gt (ta+tb)/2)
let th = tk1 + (mean(ws)*length(time))*10p
let wk = (time ge th+1.2n)*(time lt tk1+2.9n)
let rp = vecmax(wk*abs(v(rampp)-rp0))*1e3
let rn = vecmax(wk*abs(v(rampn)-rn0))*1e3
let resmax = max(resmax, max(rp, rn))
let wb = (time ge tk0-0.4n)*(time lt tk0-0.1n)
let tb = (mean(wb*v(topp))*length(time))/(mean(wb)*length(time))
let wa = (time ge tk0+1.5n)*(time lt tk0+1.8n)
let ta = (mean(wa*v(topp))*length(time))/(mean(wa)*length(time))
let ws = (time ge tk0)*(time lt tk0+1n)*(v(topp) gt (ta+tb)/2)
let th = tk0 + (mean(ws)*length(time))*10p
let wk = (time ge th+1.2n)*(time lt tk0+2.9n)
let rp = vecmax(wk*abs(v(rampp)-rp0))*1e3
let rn = vecmax(wk*abs(v(rampn)-rn0))*1e3
let resmax = max(resmax, max(rp, rn))
echo "kick_step_mv = $&kstep"
echo "kick_residue_p_mv = $&kickp"
echo "kick_residue_n_mv = $&kickn"
echo "kick_residue_max_mv = $&resmax"

* handover: follower VGS at rest against the follower VGS after PRE, before RUN
let wbh = (time ge tpre-0.5n)*(time lt tpre-0.2n)
let wah = (time ge trx-0.4n)*(time lt trx-0.1n)
let vgp_b = (mean(wbh*(v(xdut.cp)-v(rampp)))*length(time))/(mean(wbh)*length(time))
let vgp_a = (mean(wah*(v(xdut.cp)-v(rampp)))*length(time))/(mean(wah)*length(time))
let vgn_b = (mean(wbh*(v(xdut.cn)-v(rampn)))*length(time))/(mean(wbh)*length(time))
let vgn_a = (mean(wah*(v(xdut.cn)-v(rampn)))*length(time))/(mean(wah)*length(time))
let hop = (vgp_b - vgp_a)*1e3
let hon = (vgn_b - vgn_a)*1e3
let hom = max(abs(hop), abs(hon))
echo "handover_p_mv = $&hop"
echo "handover_n_mv = $&hon"
echo "handover_step_mv = $&hom"

* the fine window: the code 0|1 boundary referred to the comparator input, then 24 LSB
let dev = w*(vd - a - b*x)
let inl = vecmax(abs(dev))*1e3
echo "inl_mv = $&inl"
let ctd_ns = $ctd*1e9
echo "ct_delay_ns = $&ctd_ns"
let wst = (t0 - trx)*1e9
echo "window_start_after_run_ns = $&wst"
echo "crossing_lsb = $cross_lsb"
* the main line at the lock point, and the replica's whole-line phase error at the update
let td_ns = $tdm*1e9
let td_err = 100*($tdm/(50e-9/72) - 1)
echo "tdc_td_ns = $&td_ns"
echo "tdc_td_error_pct = $&td_err"
if $havepew = 1
  echo "tdc_replica_pe_ps = $pew"
end
let slope0 = $slope0
let slope63 = $slope63
let slope22 = $slope22
let slope_ref = $slope99
echo "slope_mv_per_ns = $&slope22"
echo "slope_trim0 = $&slope0"
echo "slope_trim63 = $&slope63"
let step_pct = 100*(slope63 - slope0)/(63*slope22)
let span_lo_pct = 100*(slope0/slope22 - 1)
let span_hi_pct = 100*(slope63/slope22 - 1)
echo "trim_step_pct = $&step_pct"
echo "trim_low_pct = $&span_lo_pct"
echo "trim_high_pct = $&span_hi_pct"
let window_ns = tw
echo "window_ns = $&window_ns"
* drift: same code, this corner's supply and temperature against 1.2 V and 27 C
let drift = 100*(slope22/slope_ref - 1)
echo "slope_ref_mv_per_ns = $&slope_ref"
echo "slope_drift_pct = $&drift"

* pre-step, differential at the top plates
let vrest = (mean((vd)*(time ge tpre-0.5n-5p)*(time lt tpre-0.5n+5p))*length(time))
let vpre = (mean((vd)*(time ge trx-0.1n-5p)*(time lt trx-0.1n+5p))*length(time))
let prestep = (vpre - vrest)*1e3
echo "pre_step_mv = $&prestep"
* 3 ns after RUN falls at the cell pin
let vback = (mean((vd)*(time ge trf+3n-5p)*(time lt trf+3n+5p))*length(time))
let rest_err = (vback - vrest)*1e3
echo "rest_error_mv = $&rest_err"

* headroom: the nominal code at both span ends, and the least over codes 0, 22 and 63
echo "headroom_mr1_start_mv = $h_mr1_a"
echo "headroom_mr1_end_mv = $h_mr1_b"
echo "headroom_mr2_start_mv = $h_mr2_a"
echo "headroom_mr2_end_mv = $h_mr2_b"
echo "headroom_mr9_start_mv = $h_mr9_a"
echo "headroom_mr9_end_mv = $h_mr9_b"
echo "headroom_mr10_start_mv = $h_mr10_a"
echo "headroom_mr10_end_mv = $h_mr10_b"
echo "headroom_mq5_start_mv = $h_mq5_a"
echo "headroom_mq5_end_mv = $h_mq5_b"
echo "headroom_mq6_start_mv = $h_mq6_a"
echo "headroom_mq6_end_mv = $h_mq6_b"
echo "headroom_mq13_start_mv = $h_mq13_a"
echo "headroom_mq13_end_mv = $h_mq13_b"
echo "headroom_mq14_start_mv = $h_mq14_a"
echo "headroom_mq14_end_mv = $h_mq14_b"
echo "headroom_mq6_30ns_mv = $h_mq6_30"
let hm0 = $hmin0
let hm63 = $hmin63
let hm22 = $hmin22
let hmin = min(min(hm0, hm63), hm22)
echo "headroom_code0_min_mv = $&hm0"
echo "headroom_code63_min_mv = $&hm63"
echo "headroom_min_mv = $&hmin"
let tb = htb
* N ramp source stack at the ramp's top: VDDA - CN less both saturation voltages
let vs5 = (mean(@n.xdut.xmq5.nsg13_lv_pmos[vdss]*(time ge tb-5p)*(time lt tb+5p))*length(time))
let vs6 = (mean(@n.xdut.xmq6.nsg13_lv_pmos[vdss]*(time ge tb-5p)*(time lt tb+5p))*length(time))
let vcn = (mean(v(xdut.cn)*(time ge tb-5p)*(time lt tb+5p))*length(time))
let comp = (vddv - vcn - abs(vs5) - abs(vs6))*1e3
let vcn_mv = vcn*1e3
echo "cn_top_mv = $&vcn_mv"
echo "compliance_n_mv = $&comp"

* bias outputs and supply
let wa = (time ge 30n)*(time lt 58n)
let icmp = (mean(wa*i(vicmp))*length(time))/(mean(wa)*length(time))*1e6
let itdc = (mean(wa*i(vitdc))*length(time))/(mean(wa)*length(time))*1e6
* average over a conversion: rest 60 percent, ramp phase 40 percent
let wz = (time ge 19n)*(time lt 21.5n)
* the ramp's own rail, with the bias currents it sinks (drawn from VDDA at the top level)
let iramp = -i(vdd) + i(vicmp) + i(vitdc)
let idd_rest = (mean(wz*iramp)*length(time))/(mean(wz)*length(time))*1e6
let idd_run = (mean(wa*iramp)*length(time))/(mean(wa)*length(time))*1e6
let idd = 0.6*idd_rest + 0.4*idd_run
echo "i_cmp_ua = $&icmp"
echo "i_tdc_ua = $&itdc"
echo "idd_rest_ua = $&idd_rest"
echo "idd_ramp_ua = $&idd_run"
echo "idd_ua = $&idd"

* ---- slope per code and trim search (in the DC sweep's plot)
setplot $dcplot
let cv = vector(64)
let i22 = idc[22]
let s22 = $slope22
let sc = s22*idc/i22
* the DC currents against the transient slopes at codes 0 and 63 (22 is the calibration)
let e0 = abs(sc[0]/$slope0 - 1)
let e63 = abs(sc[63]/$slope63 - 1)
let dcerr = 100*max(e0, e63)
echo "slope_dc_model_err_pct = $&dcerr"
* the trim search below rests on this model: a run where it misses by more than 0.5% fails
if dcerr gt 0.5
  echo "ramp: the DC current model misses the transient slope by more than 0.5 percent"
  quit 1
end
* slopes at the binary carries from the DC currents
let sd1 = sc[1]
let sd31 = sc[31]
let sd32 = sc[32]
let sd62 = sc[62]
echo "slope_trim1 = $&sd1"
echo "slope_trim31 = $&sd31"
echo "slope_trim32 = $&sd32"
echo "slope_trim62 = $&sd62"
* single-code steps in percent of the nominal slope: at the carries, and the largest and
* smallest of all 63 steps
let st01 = 100*(idc[1] - idc[0])/i22
let st3132 = 100*(idc[32] - idc[31])/i22
let st6263 = 100*(idc[63] - idc[62])/i22
echo "step_0_1_pct = $&st01"
echo "step_31_32_pct = $&st3132"
echo "step_62_63_pct = $&st6263"
let ds = 100*(idc[1,63] - idc[0,62])/i22
let stmax = vecmax(ds)
let stmin = vecmin(ds)
echo "step_max_pct = $&stmax"
echo "step_min_pct = $&stmin"
* g per code with the locked stage delay, 0.694 ns; 1 LSB = 1.953125 mV differential
let gcode = sc*0.694/1.953125
let g22 = gcode[22]
echo "g_nominal = $&g22"
* the corner's own R x C against tt at 27 C (151u rppd: 76.820 kOhm; 7x7 cap_cmim: 74.620 fF);
* the search spans R x C of -18 to +24 percent about tt, so this corner's curve is first
* brought back to tt's R x C: g(code, x) = g(code) (1 + xc) / (1 + x)
let rcr = $rc_r
let rcc = $rc_c
let xc = rcr*rcc/(76.8198e3*74.620e-15) - 1
let xc_pct = 100*xc
let rcr_k = rcr/1e3
echo "rc_r_kohm = $&rcr_k"
let rcc_ff = rcc*1e15
echo "rc_c_ff = $&rcc_ff"
echo "rc_dev_pct = $&xc_pct"
let gn = gcode*(1 + xc)
let gmin = 10
let gmax = 0
let wdist = -1
let wx = 0
let code_x0 = -1
let xi = -18
while xi le 24
  let gx = gn/(1 + xi/100)
  let dist = abs(gx - 0.9925)
  let m = vecmin(dist)
  let sel = dist le m
  let gsel = mean(sel*gx)/mean(sel)
  let csel = mean(sel*cv)/mean(sel)
  let gmin = min(gmin, gsel)
  let gmax = max(gmax, gsel)
  if m gt wdist
    let wdist = m
    let wx = xi
    let wcode = csel
    let wg = gsel
  end
  if xi = 0
    let code_x0 = csel
    let g_x0 = gsel
  end
  let xi = xi + 1
end
echo "trim_g_min = $&gmin"
echo "trim_g_max = $&gmax"
echo "trim_worst_x_pct = $&wx"
echo "trim_worst_code = $&wcode"
echo "trim_worst_g = $&wg"
echo "trim_code_x0 = $&code_x0"
echo "trim_g_x0 = $&g_x0"
rusage time
.endc
.end

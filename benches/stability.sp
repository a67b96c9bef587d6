ramp generator loop gains (the V-to-I loop broken at RF, the VRN flipped follower broken at RV, the followers' sink loops broken at RGP and RGN) and the TDC delay-locked loop

vdd vdda 0 {vdd}
vss vssa 0 0
vrefs vrefs 0 0.789
rref vrefs vref1 50
lref vref1 vref 10n
xcref vref vssa cap_cmim w=81.6u l=81.6u

* converter at rest: PRE and RUN low, SAMPLE high (tracking), trim at the nominal code 22
vlo lo 0 0
vhi hi 0 {vdd}
xbpre pre lo vdda vssa sg13g2_buf_2
xbrun run lo vdda vssa sg13g2_buf_2
xbsam sample hi vdda vssa sg13g2_buf_2
xbt5 trim5 lo vdda vssa sg13g2_buf_2
xbt4 trim4 hi vdda vssa sg13g2_buf_2
xbt3 trim3 lo vdda vssa sg13g2_buf_2
xbt2 trim2 hi vdda vssa sg13g2_buf_2
xbt1 trim1 hi vdda vssa sg13g2_buf_2
xbt0 trim0 lo vdda vssa sg13g2_buf_2

xdut vref pre run sample trim5 trim4 trim3 trim2 trim1 trim0 rampp rampn ib_cmp ib_tdc vdda vssa ramp

xdc dcmp dcmp vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
vicmp dcmp ib_cmp 0
xdt dtdc dtdc vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
vitdc dtdc ib_tdc 0
* KLU: with the TDC's loop in the deck the default solver's operating point fails at slow_cold
* (the rppd feeds past the r3_cmc model's vmax in gmin stepping, as in the tdc bench); with the
* acquisition switches in the cell it failed there with KLU as well, and rshunt (1e12, as in the
* tdc bench and the converter decks) lets it converge
.options klu rshunt=1e12
* the TDC at rest on its own ideal 10 uA IB_TDC sink, CLK low
iibt ib_tdc_t 0 10u
xtdc lo lo tdone hi lo q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ib_tdc_t vdda vssa vdda tdc
* DLL: the loop node held at its lock point for DC by a 1 MH choke; the AC test current enters it,
* and the replica's bias node answers: Z(f) = v(VBR) / i. The detector and pump are a sampled gain:
* pump current x phase error once per launch (every 4th 50 ns period), a half-period delay of the
* 200 ns update, and Kv = d(72 Td)/dV = 50 ns x gm/Id of a starve device at the lock bias (Td taken
* as C V / I, which overstates the gain: the tdc bench's lock search reads 239 ns/V at tt, against
* 50 ns x gm/Id)
* the lock point of each corner, from the tdc bench's lock search (build/sim/tdc2_*)
.param vtt=0.5775 vss=0.69 vff=0.51
vpvc pvc 0 {vdd < 1.14 ? vss : (vdd > 1.26 ? vff : vtt)}
vkg kvg 0 {vdd < 1.14 ? vss : (vdd > 1.26 ? vff : vtt)}
lvc pvc xtdc.vc 1e6
iinj 0 xtdc.vc dc 0 ac 0
* acquisition mode for the second DLL run: the timer node FT held low keeps ACQ high (launch
* every 2nd period, pump doubled, RM bypassed)
vftc ftc 0 0
.model ftsw sw vt=0.5 vh=0 ron=1 roff=1e15
sft xtdc.ft vssa ftc 0 ftsw
xkv kvd kvg vssa vssa sg13_lv_nmos w=1.2u l=2u ng=4 m=1
vkv kvd 0 0.6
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
* RGP and RGN likewise: each output's helper-sink loop (rest comparator, helper); at
* rest the helper idles below unit loop gain, so each loop is read with a DC current pushed into
* its output that the helper must sink (20, 100 and 300 uA, within what it sinks while recovering from a kick)
ikp vdda rampp dc 0
ikn vdda rampn dc 0
lbrkp xdut.gps xdut.gp 1k
cbrkp xdut.gp injp 1u
vinjp injp 0 dc 0 ac 0
lbrkn xdut.gns xdut.gn 1k
cbrkn xdut.gn injn 1u
vinjn injn 0 dc 0 ac 0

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
let dll_ip = 0.6 * 10e-6
let dll_gmid = @n.xkv.nsg13_lv_nmos[gm] / abs(@n.xkv.nsg13_lv_nmos[ids])
let dll_kv = 50e-9 * dll_gmid
let dll_g0 = dll_ip / 200e-9 * dll_kv
let ipua = dll_ip * 1e6
echo "dll_pump_ua = $&ipua"
echo "dll_gm_over_id = $&dll_gmid"
set g0s = "$&dll_g0"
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
set pmvrn = "$&pm2"
* helper-sink loops, P then N, each at three sunk currents; the smallest margin of each
alter n.xdut.xrv.nr1 m=1
alter @vinj2[acmag]=0
set pmsinkp = 1000
set pmsinkn = 1000
alter n.xdut.xrgp.nr1 m=1e-12
alter @vinjp[acmag]=1
foreach iload 20u 100u 300u
  alter @ikp[dc]=$iload
  ac dec 100 1k 10g
  let loop = -v(xdut.gps)/v(xdut.gp)
  let mag = abs(loop)
  let phdeg = cph(loop)*180/pi
  let a0 = db(mag[0])
  let above = mag ge 1
  let pmv = 180 + phdeg + 1000*(1 - above)
  let pmk = vecmin(pmv)
  let ugf = vecmax(frequency*above)/1e6
  echo "sinkp at $iload: loop gain $&a0 dB, UGF $&ugf MHz, phase margin $&pmk deg"
  let pmw = min($pmsinkp, pmk)
  set pmsinkp = "$&pmw"
end
alter @ikp[dc]=0
alter @vinjp[acmag]=0
alter n.xdut.xrgp.nr1 m=1
alter n.xdut.xrgn.nr1 m=1e-12
alter @vinjn[acmag]=1
foreach iload 20u 100u 300u
  alter @ikn[dc]=$iload
  ac dec 100 1k 10g
  let loop = -v(xdut.gns)/v(xdut.gn)
  let mag = abs(loop)
  let phdeg = cph(loop)*180/pi
  let a0 = db(mag[0])
  let above = mag ge 1
  let pmv = 180 + phdeg + 1000*(1 - above)
  let pmk = vecmin(pmv)
  let ugf = vecmax(frequency*above)/1e6
  echo "sinkn at $iload: loop gain $&a0 dB, UGF $&ugf MHz, phase margin $&pmk deg"
  let pmw = min($pmsinkn, pmk)
  set pmsinkn = "$&pmw"
end
alter @ikn[dc]=0
alter @vinjn[acmag]=0
alter n.xdut.xrgn.nr1 m=1
let pm4 = $pmsinkp
let pm5 = $pmsinkn
echo "sinkp_phase_margin_deg = $&pm4"
echo "sinkn_phase_margin_deg = $&pm5"
* DLL loop, tracking: the pump once per launch (every 4th period)
alter @iinj[acmag]=1
ac dec 100 1k 100meg
let ph = 2 * pi * real(frequency) * 100e-9
let dll_g0 = $g0s
let loop = dll_g0 * v(xtdc.vbr) * (cos(ph) - j(sin(ph)))
let mag = abs(loop)
let phdeg = cph(loop)*180/pi
let above = mag ge 1
let pmv = 180 + phdeg + 1e6*(1 - above)
let pm3 = vecmin(pmv)
let ugf = vecmax(real(frequency)*above)/1e3
echo "dll_ugf_khz = $&ugf"
echo "dll_phase_margin_deg = $&pm3"
set pmdll = "$&pm3"
* DLL in acquisition: four times the pump current once per 100 ns, a half-update delay of 50 ns
alter vftc dc=1
op
let acqv = v(xtdc.acq)
let vbmv = v(xtdc.vbm) - v(xtdc.vc)
echo "dll_acq_level_v = $&acqv"
echo "dll_acq_vbm_minus_vc_v = $&vbmv"
ac dec 100 1k 100meg
let ph = 2 * pi * real(frequency) * 50e-9
let dll_g0 = $g0s * 8
let loop = dll_g0 * v(xtdc.vbr) * (cos(ph) - j(sin(ph)))
let mag = abs(loop)
let phdeg = cph(loop)*180/pi
let above = mag ge 1
let pmv = 180 + phdeg + 1e6*(1 - above)
let pm4 = vecmin(pmv)
let ugf = vecmax(real(frequency)*above)/1e3
echo "dll_acq_ugf_khz = $&ugf"
echo "dll_acq_phase_margin_deg = $&pm4"
let pm3 = min($pmdll, pm4)
let pm1 = $pmbias
let pm2 = $pmvrn
let pm4 = $pmsinkp
let pm5 = $pmsinkn
let pm = min(min(min(pm1, pm2), pm3), min(pm4, pm5))
echo "phase_margin_deg = $&pm"
.endc
.end

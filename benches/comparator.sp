Thrumel comparator: latch and CT trip points, CT delay, preamp gain and stage taus, supply current

.param vcm=0.11 mode=0 wide=0 center=0 ctc=0 acm=0

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vdl vdl 0 {vdd}
* ideal 10 uA sink stands in for the ramp block's reference
iib ib vssa 10u

* first run (coarse): latch ramps up and down over +-16 mV (0.8 mV a decision), slow CT ramps up
* and down over +-16 mV, the 2.44 mV/ns ramp-phase slope, one 50 ns conversion with 5 decisions,
* then short ramps at CM 0.35, 0.45 and 0.07 V, then a 31.25 mV step at CM 0.35 V
vpw1 pw1 0 pwl(0 -16m 20n -16m 92n 16m 164n -16m 180n -16m 300n 16m 420n -16m
+ 430n 16m 450n 16m 463.115n -16m 475n -16m 476n 2m 530n 2m
+ 555n -6m 595n 6m 620n 6m 660n -6m 685n -6m 725n 6m
+ 730n 15.625m 745n 15.625m 745.1n -15.625m)
vcmin cm 0 pwl(0 {vcm} 530n {vcm} 535n 0.35 595n 0.35 600n 0.45 660n 0.45 665n 0.07
+ 725n 0.07 730n 0.35)
* second run (fine): latch ramps of 0.05 mV a decision over +-1.2 mV around the coarse latch trip
* point, 1 mV past it for the latch delay, then with the latch idle slow CT ramps of
* 0.033 mV/ns over +-1 mV around the coarse CT trip point;
* third run: latch ramps of 0.67 mV a decision at the first decision's CM
vpw2 pw2 0 pwl(0 {center-1.2m} 10n {center-1.2m} 96.4n {center+1.2m} 182.8n {center-1.2m}
+ 183.4n {center+1m} 192n {center+1m} 195n {ctc-1m} 255n {ctc+1m} 315n {ctc-1m})
vpw3 pw3 0 pwl(0 -8m 10n -8m 53.2n 8m 96.4n -8m)
* last: small-signal run at zero input for the stage bandwidths
vpwa pwa 0 dc 0 ac 1
bvid vid 0 v = (1 - acm) * ((1 - mode) * v(pw1) + mode * (1 - wide) * v(pw2) + mode * wide * v(pw3))
+ + acm * v(pwa)
ep inps cm vid 0 0.5
en inns cm vid 0 -0.5
rsp inps inp 100
rsn inns inn 100

* top plates: 24C of C-DAC as one plate, plus 0.5C of parasitic
xctp inp vssa cap_cmim w=34.3e-6 l=34.3e-6
xctn inn vssa cap_cmim w=34.3e-6 l=34.3e-6
xcpp inp vssa cparasitic C=37f
xcpn inn vssa cparasitic C=37f

* latch clock: 1.8 ns SAR period, gated while the clock is low, through kit cells
vck ckraw 0 pulse(0 {vdd} 0 100p 100p 0.9n 1.8n)
vcken1 cken1 0 pwl(0 0 21.05n 0 21.15n 1 165.05n 1 165.15n 0 480.05n 0 480.15n 1 489.05n 1 489.15n 0)
vcken2 cken2 0 pwl(0 0 10.25n 0 10.35n 1 190.25n 1 190.35n 0)
bcken ckon 0 v = vdd * (1 - acm) * ((1 - mode) * v(cken1) + mode * v(cken2))
xckg ckg ckraw ckon vdl 0 sg13g2_and2_1
xckb latch_clk ckg vdl 0 sg13g2_buf_2

* SAMPLE low: the input pair stays on its inputs, as through a whole conversion
xdut inp inn latch_clk vssa outp outn valid ct_out ib vdda vssa comparator

* loads: next-stage logic inputs, TDC stop wire
xlp lp outp vdl 0 sg13g2_inv_1
xln ln outn vdl 0 sg13g2_inv_1
xlv lv valid vdl 0 sg13g2_inv_1
xlc lc ct_out vdl 0 sg13g2_inv_1
xcs ct_out 0 cparasitic C=10f

.options method=gear reltol=1e-4
.save v(vdda) v(inp) v(inn) v(inps) v(inns) v(latch_clk) v(outp) v(outn) v(valid) v(ct_out) i(vdda)
+ v(xdut.a1p) v(xdut.a1n) v(xdut.a2p) v(xdut.a2n) v(xdut.ptail) v(xdut.qtail)

.control
* ---- first run: coarse trip points, CT delay, gains, current, kickback, recovery
tran 100p 760n
let vdiff = v(inp) - v(inn)
let vpa = v(xdut.a2p) - v(xdut.a2n)

* coarse latch trip: first P decision on the up ramp, first N decision on the down ramp
let step = 32m / 40
meas tran tp when v(outp)=0.6 rise=1 from=21n > /dev/null
let t1 = tp - 1.2n
meas tran tep when v(latch_clk)=0.6 rise=1 from=$&t1 > /dev/null
meas tran vp find vdiff at=$&tep > /dev/null
meas tran tn when v(outn)=0.6 rise=1 from=93n > /dev/null
let t2 = tn - 1.2n
meas tran ten when v(latch_clk)=0.6 rise=1 from=$&t2 > /dev/null
meas tran vn find vdiff at=$&ten > /dev/null
let coarse = ((vp - step / 2) + (vn + step / 2)) / 2

* coarse CT trip: falls on the up ramp, rises on the down ramp; the mean cancels the delay
meas tran tcf when v(ct_out)=0.6 fall=1 from=180n > /dev/null
meas tran vcf find vdiff at=$&tcf > /dev/null
meas tran tcr when v(ct_out)=0.6 rise=1 from=300n > /dev/null
meas tran vcr find vdiff at=$&tcr > /dev/null
let ctc = (vcf + vcr) / 2

* CT delay at the ramp-phase slope, from the input crossing the CT trip point
meas tran tx when vdiff=$&ctc fall=1 from=445n > /dev/null
meas tran tco when v(ct_out)=0.6 rise=1 from=445n > /dev/null

* preamp gain on the slow CT ramp (CM 0.11 V), +-2 mV about the CT trip point
let ga = ctc - 2m
let gb = ctc + 2m
meas tran tga when vdiff=$&ga rise=1 from=180n > /dev/null
meas tran tgb when vdiff=$&gb rise=1 from=180n > /dev/null
meas tran pa1 find vpa at=$&tga > /dev/null
meas tran pa2 find vpa at=$&tgb > /dev/null
meas tran s1a find v(xdut.a1p) at=$&tga > /dev/null
meas tran s1b find v(xdut.a1n) at=$&tga > /dev/null
meas tran s1c find v(xdut.a1p) at=$&tgb > /dev/null
meas tran s1d find v(xdut.a1n) at=$&tgb > /dev/null
* tails' source-drain headroom on the same ramp and at CM 0.35, 0.45, 0.07 V (+-2 mV, fixed times)
meas tran pt011 avg v(xdut.ptail) from=210n to=270n > /dev/null
meas tran qt011 avg v(xdut.qtail) from=210n to=270n > /dev/null
meas tran pb1 find vpa at=568.33n > /dev/null
meas tran pb2 find vpa at=581.67n > /dev/null
meas tran vb1 find vdiff at=568.33n > /dev/null
meas tran vb2 find vdiff at=581.67n > /dev/null
meas tran pt035 avg v(xdut.ptail) from=565n to=585n > /dev/null
meas tran pc1 find vpa at=633.33n > /dev/null
meas tran pc2 find vpa at=646.67n > /dev/null
meas tran vc1 find vdiff at=633.33n > /dev/null
meas tran vc2 find vdiff at=646.67n > /dev/null
meas tran pt045 avg v(xdut.ptail) from=630n to=650n > /dev/null
meas tran pd1 find vpa at=698.33n > /dev/null
meas tran pd2 find vpa at=711.67n > /dev/null
meas tran vd1 find vdiff at=698.33n > /dev/null
meas tran vd2 find vdiff at=711.67n > /dev/null
meas tran pt007 avg v(xdut.ptail) from=695n to=715n > /dev/null

* supply current over one 50 ns conversion with 5 decisions
meas tran iavg avg i(vdda) from=480n to=530n > /dev/null

* kickback: top-plate disturbance from its source during the same decisions
let kpn = abs(v(inp) - v(inps))
let knn = abs(v(inn) - v(inns))
let kdn = abs(vdiff - (v(inps) - v(inns)))
meas tran kp max kpn from=480n to=530n > /dev/null
meas tran kn max knn from=480n to=530n > /dev/null
meas tran kd max kdn from=480n to=530n > /dev/null

* preamp recovery: residue 1.2 ns after a 31.25 mV step, latch idle
meas tran ra find vpa at=744.9n > /dev/null
meas tran rb find vpa at=746.25n > /dev/null
meas tran rc find vpa at=759.9n > /dev/null

meas tran vddv avg v(vdda) from=0 to=10n > /dev/null
set center = $&coarse
set ctc = $&ctc
let ct_delay_ns = (tco - tx) * 1e9
set ct_delay_ns = $&ct_delay_ns
let preamp_gain = (pa2 - pa1) / 4m
set preamp_gain = $&preamp_gain
let stage1_gain = ((s1c - s1d) - (s1a - s1b)) / 4m
set stage1_gain = $&stage1_gain
let preamp_gain_cm035 = (pb2 - pb1) / (vb2 - vb1)
set preamp_gain_cm035 = $&preamp_gain_cm035
let preamp_gain_cm045 = (pc2 - pc1) / (vc2 - vc1)
set preamp_gain_cm045 = $&preamp_gain_cm045
let preamp_gain_cm007 = (pd2 - pd1) / (vd2 - vd1)
set preamp_gain_cm007 = $&preamp_gain_cm007
let tail_vsd_cm011_mv = (vddv - pt011) * 1000
set tail_vsd_cm011_mv = $&tail_vsd_cm011_mv
let tail2_vsd_cm011_mv = (vddv - qt011) * 1000
set tail2_vsd_cm011_mv = $&tail2_vsd_cm011_mv
let tail_vsd_cm035_mv = (vddv - pt035) * 1000
set tail_vsd_cm035_mv = $&tail_vsd_cm035_mv
let tail_vsd_cm045_mv = (vddv - pt045) * 1000
set tail_vsd_cm045_mv = $&tail_vsd_cm045_mv
let tail_vsd_cm007_mv = (vddv - pt007) * 1000
set tail_vsd_cm007_mv = $&tail_vsd_cm007_mv
let idd_ua = -iavg * 1e6
set idd_ua = $&idd_ua
let kickback_mv = 1000 * max(kp, kn)
set kickback_mv = $&kickback_mv
let kickback_diff_mv = 1000 * kd
set kickback_diff_mv = $&kickback_diff_mv
let preamp_residue = (rb - rc) / (ra - rc)
set preamp_residue = $&preamp_residue

* ---- second run: fine latch trip, latch delay, fine CT trip, same sample
alterparam mode = 1
alterparam center = $center
alterparam ctc = $ctc
reset
tran 100p 315n
let vdiff = v(inp) - v(inn)
let step = 2.4m / 48
meas tran tp when v(outp)=0.6 rise=1 from=10n > /dev/null
let t1 = tp - 1.2n
meas tran tep when v(latch_clk)=0.6 rise=1 from=$&t1 > /dev/null
meas tran vp find vdiff at=$&tep > /dev/null
meas tran tn when v(outn)=0.6 rise=1 from=97n > /dev/null
let t2 = tn - 1.2n
meas tran ten when v(latch_clk)=0.6 rise=1 from=$&t2 > /dev/null
meas tran vn find vdiff at=$&ten > /dev/null
let latch_trip = ((vp - step / 2) + (vn + step / 2)) / 2
* distance of the fine trip point from the coarse one: it must lie well inside the +-1.2 mV window
let latch_window_mv = abs(latch_trip - $center) * 1000
set latch_window_mv = $&latch_window_mv

* latch delay at 1 mV past the coarse trip point
meas tran tel when v(latch_clk)=0.6 rise=1 from=184.5n > /dev/null
meas tran tvl when v(valid)=0.6 rise=1 from=$&tel > /dev/null
let latch_delay_ns = (tvl - tel) * 1e9
set latch_delay_ns = $&latch_delay_ns
set latch_trip = $&latch_trip

* fine CT trip, latch idle
meas tran tcf when v(ct_out)=0.6 fall=1 from=195n > /dev/null
meas tran vcf find vdiff at=$&tcf > /dev/null
meas tran tcr when v(ct_out)=0.6 rise=1 from=255n > /dev/null
meas tran vcr find vdiff at=$&tcr > /dev/null
let ct_trip = (vcf + vcr) / 2
let ct_window_mv = abs(ct_trip - $ctc) * 1000
set ct_window_mv = $&ct_window_mv
set ct_trip = $&ct_trip

* ---- third run: latch trip at the first decision's CM
alterparam wide = 1
alterparam vcm = 0.35
reset
tran 100p 97n
let vdiff = v(inp) - v(inn)
let step = 16m / 24
meas tran tp when v(outp)=0.6 rise=1 from=10n > /dev/null
let t1 = tp - 1.2n
meas tran tep when v(latch_clk)=0.6 rise=1 from=$&t1 > /dev/null
meas tran vp find vdiff at=$&tep > /dev/null
meas tran tn when v(outn)=0.6 rise=1 from=54n > /dev/null
let t2 = tn - 1.2n
meas tran ten when v(latch_clk)=0.6 rise=1 from=$&t2 > /dev/null
meas tran vn find vdiff at=$&ten > /dev/null
let latch_trip_cm035 = ((vp - step / 2) + (vn + step / 2)) / 2
set latch_trip_cm035 = $&latch_trip_cm035

* ---- last: stage bandwidths at the ramp-phase CM, zero input, latch reset
alterparam acm = 1
alterparam vcm = 0.11
reset
ac dec 20 1e6 1e11
let h1 = mag((v(xdut.a1p) - v(xdut.a1n)) / (v(inp) - v(inn)))
let h2 = mag((v(xdut.a2p) - v(xdut.a2n)) / (v(xdut.a1p) - v(xdut.a1n)))
meas ac g1 find h1 at=1e6 > /dev/null
meas ac g2 find h2 at=1e6 > /dev/null
let g1c = g1 / sqrt(2)
let g2c = g2 / sqrt(2)
meas ac f1 when h1=$&g1c fall=1 > /dev/null
meas ac f2 when h2=$&g2c fall=1 > /dev/null
let tau1_ns = 1e9 / (2 * pi * f1)
let tau2_ns = 1e9 / (2 * pi * f2)
let preamp_gain_ac = g1 * g2

let offset_diff_mv = ($latch_trip - $ct_trip) * 1000
let latch_trip_mv = $latch_trip * 1000
let ct_trip_mv = $ct_trip * 1000
let latch_trip_cm035_mv = $latch_trip_cm035 * 1000
echo "offset_diff_mv = $&offset_diff_mv"
echo "latch_trip_mv = $&latch_trip_mv"
echo "latch_trip_cm035_mv = $&latch_trip_cm035_mv"
echo "ct_trip_mv = $&ct_trip_mv"
echo "latch_window_mv = $latch_window_mv"
echo "ct_window_mv = $ct_window_mv"
echo "ct_delay_ns = $ct_delay_ns"
echo "latch_delay_ns = $latch_delay_ns"
echo "preamp_gain = $preamp_gain"
echo "stage1_gain = $stage1_gain"
echo "preamp_gain_ac = $&preamp_gain_ac"
echo "stage1_tau_ns = $&tau1_ns"
echo "stage2_tau_ns = $&tau2_ns"
echo "preamp_gain_cm035 = $preamp_gain_cm035"
echo "preamp_gain_cm045 = $preamp_gain_cm045"
echo "preamp_gain_cm007 = $preamp_gain_cm007"
echo "tail_vsd_cm011_mv = $tail_vsd_cm011_mv"
echo "tail2_vsd_cm011_mv = $tail2_vsd_cm011_mv"
echo "tail_vsd_cm035_mv = $tail_vsd_cm035_mv"
echo "tail_vsd_cm045_mv = $tail_vsd_cm045_mv"
echo "tail_vsd_cm007_mv = $tail_vsd_cm007_mv"
echo "idd_ua = $idd_ua"
echo "preamp_residue = $preamp_residue"
echo "kickback_mv = $kickback_mv"
echo "kickback_diff_mv = $kickback_diff_mv"
.endc

.end

Thrumel comparator: latch and CT trip points, delays, preamp gain, supply current

.param vcm=0.11 mode=0 wide=0 center=0

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vdl vdl 0 {vdd}
* ideal 10 uA sink stands in for the ramp block's reference
iib ib vssa 10u

* first run: coarse latch ramps up and down (0.4 mV a decision), slow CT ramps up and
* down, the 2.44 mV/ns ramp-phase slope, one 50 ns conversion with 5 decisions, then
* short ramps at CM 0.35, 0.45 and 0.07 V, then a 31.25 mV step at CM 0.35 V
vpw1 pw1 0 pwl(0 -8m 20n -8m 92n 8m 164n -8m 180n -8m 300n 8m 420n -8m
+ 430n 16m 450n 16m 463.115n -16m 475n -16m 476n 2m 530n 2m
+ 555n -6m 595n 6m 620n 6m 660n -6m 685n -6m 725n 6m
+ 730n 15.625m 745n 15.625m 745.1n -15.625m)
vcmin cm 0 pwl(0 {vcm} 530n {vcm} 535n 0.35 595n 0.35 600n 0.45 660n 0.45 665n 0.07
+ 725n 0.07 730n 0.35)
* second run: fine latch ramps (0.05 mV a decision) around the coarse trip point, then 1 mV past it;
* third run: latch ramps of 0.33 mV a decision at the first decision's CM
vpw2 pw2 0 pwl(0 {center-0.6m} 10n {center-0.6m} 53.2n {center+0.6m} 96.4n {center-0.6m}
+ 97n {center+1m})
vpw3 pw3 0 pwl(0 -4m 10n -4m 53.2n 4m 96.4n -4m)
bvid vid 0 v = (1 - mode) * v(pw1) + mode * (1 - wide) * v(pw2) + mode * wide * v(pw3)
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
vcken2 cken2 0 pwl(0 0 10.25n 0 10.35n 1 109.25n 1 109.35n 0)
bcken ckon 0 v = vdd * ((1 - mode) * v(cken1) + mode * v(cken2))
xckg ckg ckraw ckon vdl 0 sg13g2_and2_1
xckb latch_clk ckg vdl 0 sg13g2_buf_2

xdut inp inn latch_clk outp outn valid ct_out ib vdda vssa comparator

* loads: next-stage logic inputs, TDC stop wire
xlp lp outp vdl 0 sg13g2_inv_1
xln ln outn vdl 0 sg13g2_inv_1
xlv lv valid vdl 0 sg13g2_inv_1
xlc lc ct_out vdl 0 sg13g2_inv_1
xcs ct_out 0 cparasitic C=10f

.options method=gear reltol=1e-4
.save v(vdda) v(inp) v(inn) v(inps) v(inns) v(latch_clk) v(outp) v(outn) v(valid) v(ct_out) i(vdda)
+ v(xdut.pap) v(xdut.pan) v(xdut.ptail)

.control
tran 100p 760n
let vdiff = v(inp) - v(inn)
let vpa = v(xdut.pap) - v(xdut.pan)

* coarse latch trip: first P decision on the up ramp, first N decision on the down ramp
let step = 16m / 40
meas tran tp when v(outp)=0.6 rise=1 from=21n > /dev/null
let t1 = tp - 1.2n
meas tran tep when v(latch_clk)=0.6 rise=1 from=$&t1 > /dev/null
meas tran vp find vdiff at=$&tep > /dev/null
meas tran tn when v(outn)=0.6 rise=1 from=93n > /dev/null
let t2 = tn - 1.2n
meas tran ten when v(latch_clk)=0.6 rise=1 from=$&t2 > /dev/null
meas tran vn find vdiff at=$&ten > /dev/null
let coarse = ((vp - step / 2) + (vn + step / 2)) / 2

* CT trip: falls on the up ramp, rises on the down ramp; the mean cancels the delay
meas tran tcf when v(ct_out)=0.6 fall=1 from=180n > /dev/null
meas tran vcf find vdiff at=$&tcf > /dev/null
meas tran tcr when v(ct_out)=0.6 rise=1 from=300n > /dev/null
meas tran vcr find vdiff at=$&tcr > /dev/null
let ct_trip = (vcf + vcr) / 2

* CT delay at the ramp-phase slope, from the input crossing the CT trip point
meas tran tx when vdiff=$&ct_trip fall=1 from=445n > /dev/null
meas tran tco when v(ct_out)=0.6 rise=1 from=445n > /dev/null

* preamp gain and tail headroom on the slow CT ramp (CM 0.11 V) and at CM 0.35, 0.45, 0.07 V
meas tran pa1 find vpa at=210n > /dev/null
meas tran pa2 find vpa at=270n > /dev/null
meas tran vi1 find vdiff at=210n > /dev/null
meas tran vi2 find vdiff at=270n > /dev/null
meas tran pt011 avg v(xdut.ptail) from=210n to=270n > /dev/null
meas tran pb1 find vpa at=565n > /dev/null
meas tran pb2 find vpa at=585n > /dev/null
meas tran vb1 find vdiff at=565n > /dev/null
meas tran vb2 find vdiff at=585n > /dev/null
meas tran pt035 avg v(xdut.ptail) from=565n to=585n > /dev/null
meas tran pc1 find vpa at=630n > /dev/null
meas tran pc2 find vpa at=650n > /dev/null
meas tran vc1 find vdiff at=630n > /dev/null
meas tran vc2 find vdiff at=650n > /dev/null
meas tran pt045 avg v(xdut.ptail) from=630n to=650n > /dev/null
meas tran pd1 find vpa at=695n > /dev/null
meas tran pd2 find vpa at=715n > /dev/null
meas tran vd1 find vdiff at=695n > /dev/null
meas tran vd2 find vdiff at=715n > /dev/null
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
set ct_trip = $&ct_trip
let ct_delay_ns = (tco - tx) * 1e9
set ct_delay_ns = $&ct_delay_ns
let preamp_gain = (pa2 - pa1) / (vi2 - vi1)
set preamp_gain = $&preamp_gain
let preamp_gain_cm035 = (pb2 - pb1) / (vb2 - vb1)
set preamp_gain_cm035 = $&preamp_gain_cm035
let preamp_gain_cm045 = (pc2 - pc1) / (vc2 - vc1)
set preamp_gain_cm045 = $&preamp_gain_cm045
let preamp_gain_cm007 = (pd2 - pd1) / (vd2 - vd1)
set preamp_gain_cm007 = $&preamp_gain_cm007
let tail_vsd_cm011_mv = (vddv - pt011) * 1000
set tail_vsd_cm011_mv = $&tail_vsd_cm011_mv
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

* fine latch trip, same sample, around the coarse one
alterparam mode = 1
alterparam center = $center
reset
tran 100p 110n
let vdiff = v(inp) - v(inn)
let step = 1.2m / 24
meas tran tp when v(outp)=0.6 rise=1 from=10n > /dev/null
let t1 = tp - 1.2n
meas tran tep when v(latch_clk)=0.6 rise=1 from=$&t1 > /dev/null
meas tran vp find vdiff at=$&tep > /dev/null
meas tran tn when v(outn)=0.6 rise=1 from=54n > /dev/null
let t2 = tn - 1.2n
meas tran ten when v(latch_clk)=0.6 rise=1 from=$&t2 > /dev/null
meas tran vn find vdiff at=$&ten > /dev/null
let latch_trip = ((vp - step / 2) + (vn + step / 2)) / 2

* latch delay at 1 mV past the coarse trip point
meas tran tel when v(latch_clk)=0.6 rise=1 from=105.5n > /dev/null
meas tran tvl when v(valid)=0.6 rise=1 from=$&tel > /dev/null
let latch_delay_ns = (tvl - tel) * 1e9
set latch_delay_ns = $&latch_delay_ns
set latch_trip = $&latch_trip

* latch trip at the first decision's CM
alterparam wide = 1
alterparam vcm = 0.35
reset
tran 100p 97n
let vdiff = v(inp) - v(inn)
let step = 8m / 24
meas tran tp when v(outp)=0.6 rise=1 from=10n > /dev/null
let t1 = tp - 1.2n
meas tran tep when v(latch_clk)=0.6 rise=1 from=$&t1 > /dev/null
meas tran vp find vdiff at=$&tep > /dev/null
meas tran tn when v(outn)=0.6 rise=1 from=54n > /dev/null
let t2 = tn - 1.2n
meas tran ten when v(latch_clk)=0.6 rise=1 from=$&t2 > /dev/null
meas tran vn find vdiff at=$&ten > /dev/null
let latch_trip_cm035_mv = ((vp - step / 2) + (vn + step / 2)) / 2 * 1000

let offset_diff_mv = (($latch_trip) - ($ct_trip)) * 1000
let latch_trip_mv = ($latch_trip) * 1000
let ct_trip_mv = ($ct_trip) * 1000
echo "offset_diff_mv = $&offset_diff_mv"
echo "latch_trip_mv = $&latch_trip_mv"
echo "latch_trip_cm035_mv = $&latch_trip_cm035_mv"
echo "ct_trip_mv = $&ct_trip_mv"
echo "ct_delay_ns = $ct_delay_ns"
echo "latch_delay_ns = $latch_delay_ns"
echo "preamp_gain = $preamp_gain"
echo "preamp_gain_cm035 = $preamp_gain_cm035"
echo "preamp_gain_cm045 = $preamp_gain_cm045"
echo "preamp_gain_cm007 = $preamp_gain_cm007"
echo "tail_vsd_cm011_mv = $tail_vsd_cm011_mv"
echo "tail_vsd_cm035_mv = $tail_vsd_cm035_mv"
echo "tail_vsd_cm045_mv = $tail_vsd_cm045_mv"
echo "tail_vsd_cm007_mv = $tail_vsd_cm007_mv"
echo "idd_ua = $idd_ua"
echo "preamp_residue = $preamp_residue"
echo "kickback_mv = $kickback_mv"
echo "kickback_diff_mv = $kickback_diff_mv"
.endc

.end

Thrumel comparator: latch and CT trip points, delays, preamp gain, supply current

.param vcm=0.11

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vdl vdl 0 {vdd}
* ideal 10 uA sink stands in for the ramp block's reference
iib ib vssa 10u

* differential input: two latch ramps (up, down), two slow CT ramps, the 2.44 mV/ns
* ramp-phase slope, a 5-decision conversion window, then ramps at CM 0.35, 0.45, 0.07 V
vpw vid 0 pwl(0 -6m 20n -6m 452n 6m 884n -6m 900n -6m 1020n 6m 1140n -6m
+ 1150n 16m 1170n 16m 1183.115n -16m 1195n -16m 1196n 2m 1250n 2m
+ 1275n -6m 1315n 6m 1340n 6m 1380n -6m 1405n -6m 1445n 6m)
vcmin cm 0 pwl(0 {vcm} 1250n {vcm} 1255n 0.35 1315n 0.35 1320n 0.45 1380n 0.45 1385n 0.07)
ep inps cm vid 0 0.5
en inns cm vid 0 -0.5
rsp inps inp 100
rsn inns inn 100

* top plates: 24C of C-DAC as one plate, plus 0.5C of parasitic
xctp inp vssa cap_cmim w=34.3e-6 l=34.3e-6
xctn inn vssa cap_cmim w=34.3e-6 l=34.3e-6
xcpp inp vssa cparasitic C=37f
xcpn inn vssa cparasitic C=37f

* latch clock: 1.8 ns SAR period, gated by the sequence, through kit cells
vck ckraw 0 pulse(0 {vdd} 0 100p 100p 0.8n 1.8n)
vckon ckon 0 pwl(0 0 21.05n 0 21.15n {vdd} 885.05n {vdd} 885.15n 0
+ 1200.05n 0 1200.15n {vdd} 1209.05n {vdd} 1209.15n 0)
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
.save v(inp) v(inn) v(latch_clk) v(outp) v(outn) v(valid) v(ct_out) i(vdda)
+ v(xdut.pap) v(xdut.pan) v(xdut.ptail)

.control
tran 20p 1450n

* latch trip: first P decision on the up ramp, first N decision on the down ramp
let step = 12m / 240
meas tran tp when v(outp)=0.6 rise=1 from=21n > /dev/null
let t1 = tp - 1.2n
meas tran tep when v(latch_clk)=0.6 rise=1 from=$&t1 > /dev/null
meas tran vp find v(inp,inn) at=$&tep > /dev/null
meas tran tn when v(outn)=0.6 rise=1 from=453n > /dev/null
let t2 = tn - 1.2n
meas tran ten when v(latch_clk)=0.6 rise=1 from=$&t2 > /dev/null
meas tran vn find v(inp,inn) at=$&ten > /dev/null
let latch_trip = ((vp - step / 2) + (vn + step / 2)) / 2

* CT trip: falls on the up ramp, rises on the down ramp; the mean cancels the delay
meas tran tcf when v(ct_out)=0.6 fall=1 from=900n > /dev/null
meas tran vcf find v(inp,inn) at=$&tcf > /dev/null
meas tran tcr when v(ct_out)=0.6 rise=1 from=1020n > /dev/null
meas tran vcr find v(inp,inn) at=$&tcr > /dev/null
let ct_trip = (vcf + vcr) / 2

* CT delay at the ramp-phase slope, from the input crossing the CT trip point
meas tran tx when v(inp,inn)=$&ct_trip fall=1 from=1165n > /dev/null
meas tran tco when v(ct_out)=0.6 rise=1 from=1165n > /dev/null

* latch delay at 1 mV past the trip point: 20 decisions after the flip
let t3 = tep + 20 * 1.8n - 0.5n
meas tran tel when v(latch_clk)=0.6 rise=1 from=$&t3 > /dev/null
meas tran tvl when v(valid)=0.6 rise=1 from=$&tel > /dev/null
meas tran vel find v(inp,inn) at=$&tel > /dev/null

* preamp gain and tail headroom on the slow CT ramp (CM 0.11 V) and at CM 0.35, 0.45, 0.07 V
meas tran pa1 find v(xdut.pap,xdut.pan) at=930n > /dev/null
meas tran pa2 find v(xdut.pap,xdut.pan) at=990n > /dev/null
meas tran vi1 find v(inp,inn) at=930n > /dev/null
meas tran vi2 find v(inp,inn) at=990n > /dev/null
meas tran pt011 avg v(xdut.ptail) from=930n to=990n > /dev/null
meas tran pb1 find v(xdut.pap,xdut.pan) at=1285n > /dev/null
meas tran pb2 find v(xdut.pap,xdut.pan) at=1305n > /dev/null
meas tran vb1 find v(inp,inn) at=1285n > /dev/null
meas tran vb2 find v(inp,inn) at=1305n > /dev/null
meas tran pt035 avg v(xdut.ptail) from=1285n to=1305n > /dev/null
meas tran pc1 find v(xdut.pap,xdut.pan) at=1350n > /dev/null
meas tran pc2 find v(xdut.pap,xdut.pan) at=1370n > /dev/null
meas tran vc1 find v(inp,inn) at=1350n > /dev/null
meas tran vc2 find v(inp,inn) at=1370n > /dev/null
meas tran pt045 avg v(xdut.ptail) from=1350n to=1370n > /dev/null
meas tran pd1 find v(xdut.pap,xdut.pan) at=1415n > /dev/null
meas tran pd2 find v(xdut.pap,xdut.pan) at=1435n > /dev/null
meas tran vd1 find v(inp,inn) at=1415n > /dev/null
meas tran vd2 find v(inp,inn) at=1435n > /dev/null
meas tran pt007 avg v(xdut.ptail) from=1415n to=1435n > /dev/null
let vddv = v(vdda)[0]

* supply current over one 50 ns conversion with 5 decisions
meas tran iavg avg i(vdda) from=1200n to=1250n > /dev/null

let offset_diff_mv = (latch_trip - ct_trip) * 1000
let latch_trip_mv = latch_trip * 1000
let ct_trip_mv = ct_trip * 1000
let ct_delay_ns = (tco - tx) * 1e9
let latch_delay_ns = (tvl - tel) * 1e9
let latch_overdrive_mv = (vel - latch_trip) * 1000
let preamp_gain = (pa2 - pa1) / (vi2 - vi1)
let preamp_gain_cm035 = (pb2 - pb1) / (vb2 - vb1)
let preamp_gain_cm045 = (pc2 - pc1) / (vc2 - vc1)
let preamp_gain_cm007 = (pd2 - pd1) / (vd2 - vd1)
let tail_vsd_cm011_mv = (vddv - pt011) * 1000
let tail_vsd_cm035_mv = (vddv - pt035) * 1000
let tail_vsd_cm045_mv = (vddv - pt045) * 1000
let tail_vsd_cm007_mv = (vddv - pt007) * 1000
let idd_ua = -iavg * 1e6
echo "offset_diff_mv = $&offset_diff_mv"
echo "latch_trip_mv = $&latch_trip_mv"
echo "ct_trip_mv = $&ct_trip_mv"
echo "ct_delay_ns = $&ct_delay_ns"
echo "latch_delay_ns = $&latch_delay_ns"
echo "latch_overdrive_mv = $&latch_overdrive_mv"
echo "preamp_gain = $&preamp_gain"
echo "preamp_gain_cm035 = $&preamp_gain_cm035"
echo "preamp_gain_cm045 = $&preamp_gain_cm045"
echo "preamp_gain_cm007 = $&preamp_gain_cm007"
echo "tail_vsd_cm011_mv = $&tail_vsd_cm011_mv"
echo "tail_vsd_cm035_mv = $&tail_vsd_cm035_mv"
echo "tail_vsd_cm045_mv = $&tail_vsd_cm045_mv"
echo "tail_vsd_cm007_mv = $&tail_vsd_cm007_mv"
echo "idd_ua = $&idd_ua"
.endc

.end

Thrumel residue linearity: samplers, C-DACs and comparator, ideal SAR codes, 15 DC inputs

* Two copies of the front end convert the same 15 DC inputs, one after the other in one
* transient: copy A with the comparator on its top plates, copy B without it. The D and
* FLIP pins of the C-DACs come from ideal sources that follow the ideal SAR decisions of
* each input, so both copies carry the same codes. The residue is read as the converter
* reads it, in charge: after the pre-step an ideal ramp on the injection caps brings the top
* plates' difference to zero, and the ramp's differential level at that crossing is the
* residue in ramp volts. Residue nonlinearity is what is left after a best fit of input
* gain, coarse step and offset, in LSB of input.

.param vref=0.789 vcm=0.35 lsb={1.0/512} per=40n
.options method=gear reltol=1e-5 vntol=1e-7

* supplies; VREF and the ramp outputs ideal, so only the front end's own charge shows
vdda vdda 0 {vdd}
vref vref 0 {vref}
iib ib 0 10u

* ramp outputs at 0.6 V; pre-step at 32 ns of about +8 LSB differential at the top plates,
* then from 33 to 39 ns P falls and N rises by 0.11 V each (about 36 LSB); rest at 39.5 ns
vprep rp1 0 pulse(0.6 0.625 32n 100p 100p 7.4n {per})
vrmpp rampp rp1 pulse(0 -0.11 33n 6n 100p 0.4n {per})
vpren rn1 0 pulse(0.6 0.575 32n 100p 100p 7.4n {per})
vrmpn rampn rn1 pulse(0 0.11 33n 6n 100p 0.4n {per})

* the 15 inputs in LSB, each held for one 40 ns period: -231.5 to +230.5 LSB in 33 LSB steps,
* so they spread over the whole range and their ideal residues over 0.5 to 15.5 LSB
vtgt tgt 0 pwl(0 -231.5 39.9n -231.5 40n -198.5 79.9n -198.5 80n -165.5 119.9n -165.5
+ 120n -132.5 159.9n -132.5 160n -99.5 199.9n -99.5 200n -66.5 239.9n -66.5 240n -33.5
+ 279.9n -33.5 280n -0.5 319.9n -0.5 320n 32.5 359.9n 32.5 360n 65.5 399.9n 65.5 400n 98.5
+ 439.9n 98.5 440n 131.5 479.9n 131.5 480n 164.5 519.9n 164.5 520n 197.5 559.9n 197.5
+ 560n 230.5)

* ideal monotonic SAR: after each decision the higher side's cap goes down (x2..x5 are the
* remaining differences in LSB); after decision 5 the N flip cap goes down when x5 < 0
bx2 x2 0 v = v(tgt) - 128 * (2 * u(v(tgt)) - 1)
bx3 x3 0 v = v(x2) - 64 * (2 * u(v(x2)) - 1)
bx4 x4 0 v = v(x3) - 32 * (2 * u(v(x3)) - 1)
bx5 x5 0 v = v(x4) - 16 * (2 * u(v(x4)) - 1)
bideal ideal 0 v = v(x5) + 16 * u(-v(x5))

* timing of each period: SAMPLE high from 2 to 22 ns, steps at 23, 25, 27, 29 ns, flip at
* 31 ns, ramp from 33 to 39 ns, every bottom plate back to VREF at 39.5 ns
vsam sample 0 pulse(0 {vdd} 2n 100p 100p 19.9n {per})
ve3 e3 0 pulse(0 1 23n 100p 100p 16.4n {per})
ve2 e2 0 pulse(0 1 25n 100p 100p 14.4n {per})
ve1 e1 0 pulse(0 1 27n 100p 100p 12.4n {per})
ve0 e0 0 pulse(0 1 29n 100p 100p 10.4n {per})
vef ef 0 pulse(0 1 31n 100p 100p 8.4n {per})
bdp3 dp3 0 v = {vdd} * v(e3) * u(v(tgt))
bdn3 dn3 0 v = {vdd} * v(e3) * u(-v(tgt))
bdp2 dp2 0 v = {vdd} * v(e2) * u(v(x2))
bdn2 dn2 0 v = {vdd} * v(e2) * u(-v(x2))
bdp1 dp1 0 v = {vdd} * v(e1) * u(v(x3))
bdn1 dn1 0 v = {vdd} * v(e1) * u(-v(x3))
bdp0 dp0 0 v = {vdd} * v(e0) * u(v(x4))
bdn0 dn0 0 v = {vdd} * v(e0) * u(-v(x4))
bfl flip 0 v = {vdd} * v(ef) * u(-v(x5))
vlow low 0 0

* differential input at CM 0.35 V through 100 ohm a side, one resistor a copy
ep inps 0 value = {vcm + 0.5 * lsb * v(tgt)}
en inns 0 value = {vcm - 0.5 * lsb * v(tgt)}
rpa inps vinpa 100
rna inns vinna 100
rpb inps vinpb 100
rnb inns vinnb 100

* copy A: front end with the comparator, latch idle (LATCH_CLK low)
xspa vinpa topa sample vdda 0 sampler
xsna vinna tona sample vdda 0 sampler
xdpa topa dp3 dp2 dp1 dp0 low rampp vref vdda 0 cdac
xdna tona dn3 dn2 dn1 dn0 flip rampn vref vdda 0 cdac
xcmp topa tona low sample outp outn valid ct_out ib vdda 0 comparator

* copy B: the same front end without the comparator
xspb vinpb topb sample vdda 0 sampler
xsnb vinnb tonb sample vdda 0 sampler
xdpb topb dp3 dp2 dp1 dp0 low rampp vref vdda 0 cdac
xdnb tonb dn3 dn2 dn1 dn0 flip rampn vref vdda 0 cdac

* the top plates float until SAMPLE first rises: hold them at the common mode for the
* operating point
.ic v(topa)=0.35 v(tona)=0.35 v(topb)=0.35 v(tonb)=0.35

.save v(tgt) v(ideal) v(topa) v(tona) v(topb) v(tonb) v(rampp) v(rampn)

.control
tran 20p 600n
let lsbv = 1 / 512
let da = v(topa) - v(tona)
let db = v(topb) - v(tonb)
let ur = v(rampn) - v(rampp)
let nin = 15
let xin = vector(nin)
let sdac = vector(nin)
let resa = vector(nin)
let resb = vector(nin)
* a crossing that is not found leaves its measure's old value, so each is cleared first and
* counted as missed; with any missed the figures are not printed
let missed = 0
let n = 0
while n < nin
  let tm = 31.5n + 40n * n
  let ta = 32.5n + 40n * n
  let tb = 39.2n + 40n * n
  meas tran mx find v(tgt) at=$&tm > /dev/null
  meas tran mi find v(ideal) at=$&tm > /dev/null
  let txa = 0
  let txb = 0
  meas tran txa when da=0 fall=1 from=$&ta to=$&tb > /dev/null
  meas tran txb when db=0 fall=1 from=$&ta to=$&tb > /dev/null
  if txa < ta
    let missed = missed + 1
  end
  if txb < ta
    let missed = missed + 1
  end
  meas tran ma find ur at=$&txa > /dev/null
  meas tran mb find ur at=$&txb > /dev/null
  let xin[n] = mx
  let sdac[n] = mx - mi
  let resa[n] = ma / lsbv
  let resb[n] = mb / lsbv
  let n = n + 1
end

* best fit r = a x - b s + c by the normal equations (Cramer's rule), for each copy
let one = xin * 0 + 1
let sxx = length(xin) * mean(xin * xin)
let sxs = length(xin) * mean(xin * sdac)
let sx = length(xin) * mean(xin)
let sss = length(xin) * mean(sdac * sdac)
let ss = length(xin) * mean(sdac)
let s1 = length(xin) * mean(one)
let det = sxx * (sss * s1 - ss * ss) - sxs * (sxs * s1 - ss * sx) + sx * (sxs * ss - sss * sx)
foreach copy a b
  let r = res$copy
  let rx = length(xin) * mean(r * xin)
  let rs = length(xin) * mean(r * sdac)
  let r1 = length(xin) * mean(r)
  let ka = (rx * (sss * s1 - ss * ss) - sxs * (rs * s1 - ss * r1) + sx * (rs * ss - sss * r1)) / det
  let kb = (sxx * (rs * s1 - ss * r1) - rx * (sxs * s1 - ss * sx) + sx * (sxs * r1 - rs * sx)) / det
  let kc = (sxx * (sss * r1 - ss * rs) - sxs * (sxs * r1 - rs * sx) + rx * (sxs * ss - sss * sx)) / det
  let fit = ka * xin + kb * sdac + kc
  let err$copy = (r - fit) / ka
  let res$copy = r / ka
  let nl$copy = vecmax(abs(err$copy))
  let step$copy = -kb / ka
end
let n = 0
while n < nin
  let px = xin[n]
  let pa = resa[n]
  let pb = resb[n]
  let pea = erra[n]
  let peb = errb[n]
  echo "input $&px LSB: residue $&pa with the comparator, $&pb without; off the fit $&pea, $&peb LSB"
  let n = n + 1
end
if missed > 0
  echo "residue: $&missed ramp crossings not found, no figures"
else
  echo "residue_nonlinearity_lsb = $&nla"
  echo "residue_nonlinearity_bare_lsb = $&nlb"
  echo "coarse_step_ratio = $&stepa"
  echo "coarse_step_ratio_bare = $&stepb"
end
.endc

.end

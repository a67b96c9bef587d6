* sampler: bootstrapped switches into the C-DAC, 64 coherent samples at 19/64 fs

.param vcm=0.35 vamp=0.2 fin={19/64*20e6} vref=0.77
.options method=gear reltol=2e-5 vntol=1e-7

* supplies, reference through its bond wire
vdda vdda 0 {vdd}
vref vrefx 0 {vref}
rref vrefx vrefl 50
lref vrefl vref 10n

* differential input through 100 ohm a side
vinp inpx 0 sin({vcm} {vamp} {fin} 0 0 0)
vinn innx 0 sin({vcm} {-vamp} {fin} 0 0 0)
rinp inpx inp 100
rinn innx inn 100

* SAMPLE from a kit buffer, falling every 50 ns, 15 ns of tracking
vclk clk 0 pulse(0 {vdd} 35n 100p 100p 14.8n 50n)
xbuf sample clk vdda 0 sg13g2_buf_2
vzero zero 0 0
xtie dlow zero vdda 0 sg13g2_buf_1

* ramp outputs at their rest level through the followers' output resistance
vrest rest 0 0.6
rrampp rest rampp 200
rrampn rest rampn 200

xsp inp topp sample vdda 0 sampler
xsn inn topn sample vdda 0 sampler
xdp topp dlow dlow dlow dlow dlow rampp vref vdda 0 cdac
xdn topn dlow dlow dlow dlow dlow rampn vref vdda 0 cdac

* comparator input pair and wiring
xcip topp 0 cparasitic c=20f
xcin topn 0 cparasitic c=20f

* the top plates float until the first SAMPLE rises at 35 ns: hold them at the input's
* common mode for the operating point, so it converges without a transient fallback
.ic v(topp)=0.35 v(topn)=0.35

.save v(topp) v(topn) v(inp) v(inn) v(xsp.g) v(xsp.gd) v(xsp.topb) v(xsp.botb) v(xsp.gp) v(vdda)

* the one transient runs here; a .tran line as well would simulate the deck twice
.control
tran 0.1n 3.35u
let held = v(topp) - v(topn)
wrdata held.txt held
* device stress: largest gate-oxide and drain-source pair of the P sampler
let vgs_switch = v(xsp.g) - v(topp)
let vgd_switch = v(xsp.g) - v(inp)
let vdg_cascode = v(xsp.g) - v(vdda)
let vds_cascode = v(xsp.g) - v(xsp.gd)
let vsg_pass = v(xsp.topb) - v(xsp.gp)
let vsd_pass = v(xsp.topb) - v(xsp.g)
let vcap = v(xsp.topb) - v(xsp.botb)
meas tran stress_vgs_switch max vgs_switch from=200n to=3.3u
meas tran stress_vgd_switch max vgd_switch from=200n to=3.3u
meas tran stress_vdg_cascode max vdg_cascode from=200n to=3.3u
meas tran stress_vds_cascode max vds_cascode from=200n to=3.3u
meas tran stress_vsg_pass max vsg_pass from=200n to=3.3u
meas tran stress_vsd_pass max vsd_pass from=200n to=3.3u
meas tran boot_v max vcap from=200n to=3.3u
meas tran gate_max_v max v(xsp.g) from=200n to=3.3u
.endc
.end

Summing node settling after an Fc tap edge

* Tap 0 rises at the falling clock edge 6 and falls at edge 12, driven by a
* falling-edge flop and a tap buffer as in the delay line. The comparator
* runs on the modulator clock, so its reset kick lands with the tap edge and
* the node must settle before the next rising edge samples it.
.param period=31.25n tfirst=20n

* supplies and references through their source impedance
vdd vdd 0 {vdd}
vvrefp vrefp_source 0 0.75
rvrefp vrefp_source vrefp 50
vvrefn vrefn_source 0 0.05
rvrefn vrefn_source vrefn 50
xcdrefp vrefp 0 cap_cmim w=36.5u l=36.5u
xcdrefn vrefn 0 cap_cmim w=36.5u l=36.5u

* resonator outputs held at 0.40 V
vout out_source 0 0.4
routp out_source outp 50
routn out_source outn 50
xcwp outp 0 cparasitic c=50f
xcwn outn 0 cparasitic c=50f

* clock through two buffers
vclk clksrc 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {period/2-100p} {period})
rclk clksrc clkin 50
xbufc1 clkbuf clkin vdd 0 sg13g2_buf_1
xbufc2 clk clkbuf vdd 0 sg13g2_buf_1

* tap 0 from a falling-edge flop, as in the delay line
vbit bitsrc 0 pwl(0 0 {tfirst+6.25*period} 0 {tfirst+6.25*period+100p} {vdd} {tfirst+12.25*period} {vdd} {tfirst+12.25*period+100p} 0)
rbit bitsrc bit 50
xbufclk clkr clk vdd 0 sg13g2_buf_4
xinvclk clkf clkr vdd 0 sg13g2_inv_2
xflop f0 f0b clkf bit vdd vdd 0 sg13g2_dfrbp_1
xbuft0 c0 f0 vdd 0 sg13g2_buf_2
xbuft0b c0b f0b vdd 0 sg13g2_buf_2
xcwclkr clkr 0 cparasitic c=10f
xcwclkf clkf 0 cparasitic c=5f

* taps 1 to 3 held low and high through their buffers
vlow lowsrc 0 0
rlow lowsrc low 50
vhigh highsrc 0 {vdd}
rhigh highsrc high 50
xbuft1 c1 low vdd 0 sg13g2_buf_2
xbuft1b c1b high vdd 0 sg13g2_buf_2
xbuft2 c2 high vdd 0 sg13g2_buf_2
xbuft2b c2b low vdd 0 sg13g2_buf_2
xbuft3 c3 low vdd 0 sg13g2_buf_2
xbuft3b c3b high vdd 0 sg13g2_buf_2

* device under test and its load
xfcdac c0 c1 c2 c3 c0b c1b c2b c3b outp outn sp sn vrefp vrefn vdd 0 bunif_fcdac
xcomp clk sp sn q qb vdd 0 bunif_comp
xcwsp sp 0 cparasitic c=10f
xcwsn sn 0 cparasitic c=10f

* next stages on q
xload qload qloadb clk q vdd vdd 0 sg13g2_dfrbp_1
xmux muxout q 0 0 vdd 0 sg13g2_mux2_1

.options method=gear reltol=1e-4

.control
save v(clk) v(c0) v(sp) v(sn) v(vdd)
tran 20p 620n

let half = 0.5 * v(vdd)[0]
let vdiff = v(sp) - v(sn)
let vcm = (v(sp) + v(sn)) / 2

* rising tap: edge, sampling instants before and after, and the final level
meas tran edge1 when v(c0)=$&half rise=1 from=100n
meas tran sample1 when v(clk)=$&half rise=1 from=$&edge1
let before1 = sample1 - 31.25n
let late1 = sample1 + 4 * 31.25n
meas tran vstart1 find vdiff at=$&before1
meas tran vfinal1 find vdiff at=$&late1
let step1 = vfinal1 - vstart1
let error1 = abs(vdiff - vfinal1) / abs(step1)
let level1 = vstart1 + 0.632 * step1
meas tran left1 find error1 at=$&sample1
meas tran settled1 when error1=0.01 fall=last from=$&edge1 to=$&sample1
meas tran tenth1 when error1=0.1 fall=last from=$&edge1 to=$&sample1
meas tran rise1 when vdiff=$&level1 cross=last from=$&edge1 to=$&sample1

* falling tap
meas tran edge2 when v(c0)=$&half fall=1 from=$&late1
meas tran sample2 when v(clk)=$&half rise=1 from=$&edge2
let before2 = sample2 - 31.25n
let late2 = sample2 + 4 * 31.25n
meas tran vstart2 find vdiff at=$&before2
meas tran vfinal2 find vdiff at=$&late2
let step2 = vfinal2 - vstart2
let error2 = abs(vdiff - vfinal2) / abs(step2)
let level2 = vstart2 + 0.632 * step2
meas tran left2 find error2 at=$&sample2
meas tran settled2 when error2=0.01 fall=last from=$&edge2 to=$&sample2
meas tran tenth2 when error2=0.1 fall=last from=$&edge2 to=$&sample2
meas tran rise2 when vdiff=$&level2 cross=last from=$&edge2 to=$&sample2

* steps and time constants
let step_rise_mv = step1 * 1000
let step_fall_mv = step2 * 1000
let tau_rise = (rise1 - edge1) * 1e9
let tau_fall = (rise2 - edge2) * 1e9
let tau_ns = max(tau_rise, tau_fall)
echo "summing_step_rise_mv = $&step_rise_mv"
echo "summing_step_fall_mv = $&step_fall_mv"
echo "summing_tau_rise_ns = $&tau_rise"
echo "summing_tau_fall_ns = $&tau_fall"
echo "summing_tau_ns = $&tau_ns"

* tail time constant from 10% to 1%, without the driver delay
let tail_rise = (settled1 - tenth1) / 2.302585 * 1e9
let tail_fall = (settled2 - tenth2) / 2.302585 * 1e9
let tail_ns = max(tail_rise, tail_fall)
echo "summing_tail_tau_ns = $&tail_ns"

* settling, printed only where the node is within 1% when it is sampled
let left_pct = max(left1, left2) * 100
echo "summing_left_pct = $&left_pct"
let settle_rise = (settled1 - edge1) * 1e9
let settle_fall = (settled2 - edge2) * 1e9
echo "summing_settle_rise_ns = $&settle_rise"
echo "summing_settle_fall_ns = $&settle_fall"
if left_pct < 1
  let settle_ns = max(settle_rise, settle_fall)
  echo "summing_settle_ns = $&settle_ns"
else
  echo "summing node not within 1% at the sampling edge"
end

* kickback over a steady cycle, against the sampled levels
let quiet = sample1 + 2 * 31.25n
let quietend = quiet + 31.25n
meas tran vquiet find vdiff at=$&quiet
meas tran cmquiet find vcm at=$&quiet
let kickdiff = abs(vdiff - vquiet)
let kickcm = abs(vcm - cmquiet)
meas tran kickpeak max kickdiff from=$&quiet to=$&quietend
meas tran kickcmpeak max kickcm from=$&quiet to=$&quietend
let kickback_mv = kickpeak * 1000
let kickback_cm_mv = kickcmpeak * 1000
echo "kickback_mv = $&kickback_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
.endc
.end

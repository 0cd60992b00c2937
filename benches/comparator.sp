Comparator decision time, offset, kickback and power

* Run 1 ramps the differential input from -40 mV to +40 mV over 200 cycles
* and reads the offset. Run 2 steps the input by +-1 mV about that offset
* on alternate cycles for the decision time, kickback and supply current.
.param period=31.25n tfirst=10n
.param rampstart=-40m rampend=40m pattern=0
.param tramp0={tfirst-period/2} tramp1={tfirst+199.5*period}

* supplies
vddc vddc 0 {vdd}
vdd vdd 0 {vdd}

* clock through two buffers
vclk clksrc 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {period/2-100p} {period})
rclk clksrc clkin 50
xbuf1 clkbuf clkin vdd 0 sg13g2_buf_1
xbuf2 clk clkbuf vdd 0 sg13g2_buf_1

* inputs at 0.40 V through the summing network
vcm cm 0 0.4
vrampp cm rp pwl(0 {-rampstart/2} {tramp0} {-rampstart/2} {tramp1} {-rampend/2})
vrampn rn cm pwl(0 {-rampstart/2} {tramp0} {-rampstart/2} {tramp1} {-rampend/2})
vpatp srcp rp pulse({pattern/2} {-pattern/2} {tfirst+period/2} 100p 100p {period-100p} {2*period})
vpatn rn srcn pulse({pattern/2} {-pattern/2} {tfirst+period/2} 100p 100p {period-100p} {2*period})
rsump srcp inp 19k
rsumn srcn inn 19k
csump inp 0 100f
csumn inn 0 100f

* device under test
xdut clk inp inn q qb vddc 0 bunif_comp

* next stage on q
xload qload qloadb clk q vdd vdd 0 sg13g2_dfrbp_1
xmux muxout q 0 0 vdd 0 sg13g2_mux2_1

.options method=gear reltol=1e-4

.control
save v(clk) v(q) v(inp) v(inn) v(srcp) v(srcn) v(vdd) i(vddc)

* find the offset from the ramp
tran 100p 6.4u
meas tran tflip when v(q)=0.6 rise=1 from=15n
let edge = floor((tflip - 10n) / 31.25n)
let offset = -40m + 0.4m * edge
let offset_mv = offset * 1000

* A flip at either end of the ramp only bounds the offset, so none is printed.
if edge > 0 & edge < 199
  echo "offset_mv = $&offset_mv"
else
  echo "offset beyond the ramp: q rose at edge $&edge"
end

* step +-1 mV about the offset
let ramphalf = offset
alterparam rampstart=$&ramphalf
alterparam rampend=$&ramphalf
alterparam pattern=1m
reset
tran 20p 400n

* decision time on a rising and a falling q
let vhigh = 0.9 * v(vdd)[0]
let vlow = 0.1 * v(vdd)[0]
meas tran edge4 when v(clk)=0.6 rise=5
meas tran edge5 when v(clk)=0.6 rise=6
meas tran qrise when v(q)=$&vhigh rise=1 from=$&edge4
meas tran qfall when v(q)=$&vlow fall=1 from=$&edge5
let resolve_rise = (qrise - edge4) * 1e9
let resolve_fall = (qfall - edge5) * 1e9
let resolve_ns = max(resolve_rise, resolve_fall)
echo "resolve_rise_ns = $&resolve_rise"
echo "resolve_fall_ns = $&resolve_fall"
echo "resolve_ns = $&resolve_ns"

* kickback at the pins and left at the next edge
let kick = (v(inp) - v(inn)) - (v(srcp) - v(srcn))
let kickabs = abs(kick)
let kickcm = abs((v(inp) + v(inn)) / 2 - 0.4)
meas tran kickpeak max kickabs from=$&edge4 to=$&edge5
meas tran kickcmpeak max kickcm from=$&edge4 to=$&edge5
let edge5early = edge5 - 0.2n
meas tran kickleft find kick at=$&edge5early
let kickback_mv = kickpeak * 1000
let kickback_cm_mv = kickcmpeak * 1000
let kickback_left_uv = abs(kickleft) * 1e6
echo "kickback_mv = $&kickback_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
echo "kickback_left_uv = $&kickback_left_uv"

* supply current over eight cycles
let window = edge4 + 8 * 31.25n
meas tran icomp avg i(vddc) from=$&edge4 to=$&window
let power_uw = -icomp * v(vdd)[0] * 1e6
echo "power_uw = $&power_uw"
.endc
.end

F and Fc DAC tap currents and settling

* Every tap is raised alone for 100 ns in turn, tap 0 first at 100 ns.
* The F DAC outputs sit on ideal 0.40 V virtual grounds that read the
* current. The Fc DAC drives the comparator inputs with the comparator held
* in reset, and the k0 resistors hang on 0.40 V resonator outputs.

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp 0 0.75
vrefn vrefn 0 0.05

* tap drive through buffers
vt0 s0 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
vt1 s1 0 pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0)
vt2 s2 0 pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
vt3 s3 0 pwl(0 0 400n 0 400.1n {vdd} 500n {vdd} 500.1n 0)
vt0b s0b 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 200n 0 200.1n {vdd})
vt1b s1b 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd})
vt2b s2b 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 400n 0 400.1n {vdd})
vt3b s3b 0 pwl(0 {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd})
xb0 t0 s0 vdd 0 sg13g2_buf_2
xb1 t1 s1 vdd 0 sg13g2_buf_2
xb2 t2 s2 vdd 0 sg13g2_buf_2
xb3 t3 s3 vdd 0 sg13g2_buf_2
xb0b t0b s0b vdd 0 sg13g2_buf_2
xb1b t1b s1b vdd 0 sg13g2_buf_2
xb2b t2b s2b vdd 0 sg13g2_buf_2
xb3b t3b s3b vdd 0 sg13g2_buf_2

* F DAC into virtual grounds
xfdac t0 t1 t2 t3 t0b t1b t2b t3b xp xn vrefp vrefn vdd 0 bunif_fdac
vxp xp 0 0.4
vxn xn 0 0.4

* Fc DAC into the comparator inputs
xfcdac t0 t1 t2 t3 t0b t1b t2b t3b outp outn sp sn vrefp vrefn vdd 0 bunif_fcdac
voutp outp 0 0.4
voutn outn 0 0.4
xcomp 0 sp sn q qb vdd 0 bunif_comp

.options method=gear reltol=1e-4

.control
save i(vxp) i(vxn) v(sp) v(sn)
tran 50p 560n

* F DAC tap currents, one resistor's share
let idiff = i(vxp) - i(vxn)
meas tran ibase find idiff at=95n
meas tran i0 find idiff at=195n
meas tran i1 find idiff at=295n
meas tran i2 find idiff at=395n
meas tran i3 find idiff at=495n
let tap0_ua = (i0 - ibase) / 4 * 1e6
let tap1_ua = (i1 - ibase) / 4 * 1e6
let tap2_ua = (i2 - ibase) / 4 * 1e6
let tap3_ua = (i3 - ibase) / 4 * 1e6
echo "tap0_ua = $&tap0_ua"
echo "tap1_ua = $&tap1_ua"
echo "tap2_ua = $&tap2_ua"
echo "tap3_ua = $&tap3_ua"
let taps = vector(4)
let taps[0] = abs(tap0_ua)
let taps[1] = abs(tap1_ua)
let taps[2] = abs(tap2_ua)
let taps[3] = abs(tap3_ua)
let tap_mismatch_pct = (maximum(taps) - minimum(taps)) / mean(taps) * 100
echo "tap_mismatch_pct = $&tap_mismatch_pct"

* F DAC current settling after the tap 0 edge
let i63 = ibase + 0.632 * (i0 - ibase)
let i99 = ibase + 0.99 * (i0 - ibase)
meas tran ti63 when idiff=$&i63 rise=1 from=100n
meas tran ti99 when idiff=$&i99 rise=1 from=100n
let fdac_tau_ns = (ti63 - 100n) * 1e9
let fdac_settle_ns = (ti99 - 100n) * 1e9
echo "fdac_tau_ns = $&fdac_tau_ns"
echo "fdac_settle_ns = $&fdac_settle_ns"

* Fc DAC steps at the summing nodes
let vdiff = v(sp) - v(sn)
meas tran vbase find vdiff at=95n
meas tran v0 find vdiff at=195n
meas tran v1 find vdiff at=295n
meas tran v2 find vdiff at=395n
meas tran v3 find vdiff at=495n
let fc_tap0_mv = (v0 - vbase) * 1000
let fc_tap1_mv = (v1 - vbase) * 1000
let fc_tap2_mv = (v2 - vbase) * 1000
let fc_tap3_mv = (v3 - vbase) * 1000
let fc_ratio_1_0 = fc_tap1_mv / fc_tap0_mv
let fc_ratio_2_0 = fc_tap2_mv / fc_tap0_mv
echo "fc_tap0_mv = $&fc_tap0_mv"
echo "fc_tap1_mv = $&fc_tap1_mv"
echo "fc_tap2_mv = $&fc_tap2_mv"
echo "fc_tap3_mv = $&fc_tap3_mv"
echo "fc_ratio_1_0 = $&fc_ratio_1_0"
echo "fc_ratio_2_0 = $&fc_ratio_2_0"

* summing node settling after the tap 0 edge, either sign
let v63 = vbase + 0.632 * (v0 - vbase)
let v99 = vbase + 0.99 * (v0 - vbase)
meas tran tv63 when vdiff=$&v63 cross=1 from=100n
meas tran tv99 when vdiff=$&v99 cross=1 from=100n
let sum_tau_ns = (tv63 - 100n) * 1e9
let sum_settle_ns = (tv99 - 100n) * 1e9
echo "sum_tau_ns = $&sum_tau_ns"
echo "sum_settle_ns = $&sum_settle_ns"
.endc
.end
